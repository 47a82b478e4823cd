import math

import pytest

import converter
from converter import WORD, input_frequency, input_phase, pieces, stop_time
from waveforms import WaveformError


def test_dynamic_record_is_seven_periods_near_five_megahertz():
    assert input_frequency("dynamic") == pytest.approx(7 / 64 * 50e6)


def test_static_record_is_two_periods():
    assert input_frequency("static") == pytest.approx(3.125e6)


def test_whole_record_keeps_its_phase():
    assert input_phase("static") == pytest.approx(17)
    assert input_phase("dynamic") == pytest.approx(17)


@pytest.mark.parametrize("kind, first", [("static", 22), ("dynamic", 22), ("dynamic", 44)])
def test_piece_samples_meet_the_sine_where_the_whole_record_had_them(kind, first):
    frequency = input_frequency(kind)
    edge = 72.5e-9
    for sample in (0, 1, 9):
        piece = math.radians(input_phase(kind, first)) + 2 * math.pi * frequency * (edge + sample * WORD)
        whole = math.radians(input_phase(kind)) + 2 * math.pi * frequency * (edge + (first + sample) * WORD)
        assert math.sin(piece) == pytest.approx(math.sin(whole), abs=1e-9)
    assert input_phase(kind, first) != pytest.approx(input_phase(kind), abs=1)


def test_stop_leaves_two_words_after_the_record():
    assert stop_time(32) == pytest.approx(740e-9)
    assert stop_time(22) == pytest.approx(540e-9)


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
