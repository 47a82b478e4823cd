import math

import numpy as np
import pytest

import spur
from codes import ideal_code
from waveforms import WaveformError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SAMPLES, CYCLES, RATE = 4096, 1967, 50e6


def interleaved(skew_a=0.0, skew_b=0.0, amplitude=0.76, phase=0.3, samples=SAMPLES, cycles=CYCLES):
    """Samples of a coherent sine with channel A (even samples) and B (odd) late by their skews in s."""
    index = np.arange(samples)
    time = index / RATE + np.where(index % 2, skew_b, skew_a)
    return amplitude * np.sin(2 * np.pi * cycles / samples * RATE * time + phase)


def test_five_picoseconds_read_the_known_image():
    expected = 20 * math.log10(math.pi * CYCLES / SAMPLES * RATE * 5e-12)
    assert expected == pytest.approx(-68.5, abs=0.05)
    assert spur.image_dbc(interleaved(skew_b=5e-12), CYCLES) == pytest.approx(-68.5, abs=0.3)
    assert spur.image_dbc(interleaved(skew_b=10e-12), CYCLES) == pytest.approx(expected + 6.02, abs=0.05)


def test_zero_skew_reads_below_the_floor():
    assert spur.image_dbc(interleaved(), CYCLES) < -85


def test_swapped_channels_read_the_same_image():
    late_b = spur.image_dbc(interleaved(skew_b=5e-12), CYCLES)
    late_a = spur.image_dbc(interleaved(skew_a=5e-12), CYCLES)
    assert late_a == pytest.approx(late_b, abs=1e-6)


def test_image_is_relative_to_the_fundamental():
    record = interleaved(skew_b=5e-12)
    assert spur.image_dbc(2 * record + 3, CYCLES) == pytest.approx(spur.image_dbc(record, CYCLES), abs=1e-9)


def test_codes_of_a_skewed_record_read_near_the_known_image():
    record = ideal_code(interleaved(skew_b=5e-12, phase=17 * math.pi / 180), 0.8)
    assert spur.image_dbc(record, CYCLES) == pytest.approx(-68.5, abs=1.5)


@pytest.mark.parametrize("cycles", [1966, 0, 2048, 2049, 1967.5])
def test_no_odd_coherent_record_fails(cycles):
    with pytest.raises(WaveformError):
        spur.image_dbc(interleaved(), cycles)


def test_bad_records_fail():
    for record in ([], [1.0] * 7, [1.0, 2.0, float("nan"), 4.0] * 4, np.zeros(64)):
        with pytest.raises(WaveformError):
            spur.image_dbc(record, 7)


def test_words_are_read():
    times, channels, codes = spur.read_words(CASES / "model_words.txt")
    assert len(times) == 16
    assert times[2] == pytest.approx(104520.0)
    assert list(channels[:4]) == [0, 1, 0, 1]
    assert list(codes[2:6]) == [170, 88, 24, 7]


def test_record_starts_after_the_start_up_on_channel_a():
    codes, edges = spur.record(spur.read_words(CASES / "model_words.txt"), 12)
    assert edges[0] == pytest.approx(72520.0)
    assert list(codes[:4]) == [170, 88, 24, 7]
    codes, edges = spur.record(spur.read_words(CASES / "model_words.txt"), 12, start=80000.0)
    assert edges[0] == pytest.approx(112520.0) and codes[0] == 24


def test_short_record_fails():
    with pytest.raises(WaveformError):
        spur.record(spur.read_words(CASES / "model_words.txt"), 15)


def test_lost_word_fails(tmp_path):
    lines = (CASES / "model_words.txt").read_text().split("\n")
    (tmp_path / "words.txt").write_text("\n".join(lines[:6] + lines[7:]))
    with pytest.raises(WaveformError):
        spur.record(spur.read_words(tmp_path / "words.txt"), 10)


@pytest.mark.parametrize("line", ["word 1e5 0", "word 1e5 2 17", "word 1e5 0 256", "word 1e5 0 12.5", "word x 0 1",
                                  "words 1e5 0 17", "word 100 0 17"])
def test_garbled_words_fail(tmp_path, line):
    (tmp_path / "words.txt").write_text((CASES / "model_words.txt").read_text() + line + "\n")
    with pytest.raises(WaveformError):
        spur.read_words(tmp_path / "words.txt")


def test_missing_or_empty_words_fail(tmp_path):
    with pytest.raises(WaveformError):
        spur.read_words(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(WaveformError):
        spur.read_words(tmp_path / "empty.txt")


def test_worst_image_and_sndr_in_either_order():
    assert spur.worst_image([-80.0, -66.0]) == -66.0
    assert spur.worst_image([-66.0, -80.0]) == -66.0
    assert spur.worst_sndr([49.0, 46.5]) == 46.5
    assert spur.worst_sndr([46.5, 49.0]) == 46.5
    with pytest.raises(WaveformError):
        spur.worst_image([])
    with pytest.raises(WaveformError):
        spur.worst_sndr([])


def test_main_prints_and_fails(tmp_path, capsys):
    assert spur.main(["spur.py", str(CASES / "model_words.txt"), "7", "12"]) == 1
    assert spur.main(["spur.py", str(CASES / "model_words.txt"), "3", "12"]) == 0
    assert "image_dbc = " in capsys.readouterr().out
    assert spur.main(["spur.py", str(tmp_path / "none.txt"), "3", "12"]) == 1
