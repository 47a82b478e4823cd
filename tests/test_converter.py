import math

import pytest

import converter
from converter import FIRST_EDGE, RESET, SETTLE, WORD, input_frequency, input_phase, pieces, stop_time
from waveforms import WaveformError


def test_dynamic_record_is_seven_periods_near_five_megahertz():
    assert input_frequency("dynamic") == pytest.approx(7 / 64 * 50e6)


def test_static_record_is_two_periods():
    assert input_frequency("static") == pytest.approx(3.125e6)


def test_static_input_phase():
    assert input_phase("static") == pytest.approx(30.5)


@pytest.mark.parametrize("kind", ["static", "dynamic"])
@pytest.mark.parametrize("first", [0, 22, 48])
def test_samples_meet_the_sine_where_the_longer_start_up_had_them(kind, first):
    frequency = input_frequency(kind)
    for sample in (0, 1, 9):
        here = math.radians(input_phase(kind, first)) + 2 * math.pi * frequency * (FIRST_EDGE + sample * WORD)
        before = math.radians(17) + 2 * math.pi * frequency * (72.5e-9 + (first + sample) * WORD)
        assert math.sin(here) == pytest.approx(math.sin(before), abs=1e-9)


def test_record_starts_with_the_second_conversion_of_a():
    b_first = RESET + 32.5e-9
    assert b_first < SETTLE - 5e-9 < FIRST_EDGE
    assert FIRST_EDGE == pytest.approx(60.5e-9)


def test_stop_follows_the_last_valid_pulse():
    assert stop_time(32) == pytest.approx(718.5e-9)
    assert 36e-9 < stop_time(64) - (FIRST_EDGE + 63 * WORD) < 40e-9


def test_pieces_start_on_channel_a_and_cover_the_record():
    assert pieces(64, 1) == [(0, 64)]
    assert pieces(64, 4) == [(0, 16), (16, 16), (32, 16), (48, 16)]
    assert pieces(64, 3) == [(0, 22), (22, 22), (44, 20)]


@pytest.mark.parametrize("count, number", [(64, 0), (64, 33), (63, 1)])
def test_impossible_split_fails(count, number):
    with pytest.raises(WaveformError):
        pieces(count, number)


@pytest.mark.parametrize("value", ["x", "-2", "", "0"])
def test_garbled_piece_count_fails(monkeypatch, value):
    monkeypatch.setenv("PIECES", value)
    with pytest.raises(WaveformError):
        converter.dynamic()
