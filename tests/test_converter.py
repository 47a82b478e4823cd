import pytest

from converter import input_frequency


def test_dynamic_record_is_seven_periods_near_five_megahertz():
    assert input_frequency("dynamic") == pytest.approx(7 / 64 * 50e6)


def test_static_record_is_two_periods():
    assert input_frequency("static") == pytest.approx(3.125e6)
