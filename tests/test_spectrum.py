import numpy as np
import pytest

from spectrum import power_spectrum, sndr_db
from waveforms import WaveformError

N = 64
n = np.arange(N)


def tone(amplitude, cycles, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * n / N + phase)


def test_one_spur_forty_db_below():
    assert sndr_db(tone(1, 7) + tone(0.01, 13), 7) == pytest.approx(40.0, abs=0.01)


def test_twice_the_spur_is_six_db_worse():
    assert sndr_db(tone(1, 7) + tone(0.02, 13), 7) == pytest.approx(33.98, abs=0.01)


def test_nyquist_bin_counts_once():
    nyquist = 0.01 * np.cos(np.pi * n)
    assert sndr_db(tone(1, 7) + nyquist, 7) == pytest.approx(36.99, abs=0.01)


def test_sine_power_in_its_bin():
    power = power_spectrum(tone(0.5, 7) + 0.2)
    assert power[7] == pytest.approx(0.125, rel=1e-9)
    assert power[0] == 0


def test_ideal_eight_bit_quantiser():
    samples = np.floor(tone(127.99, 7) + 128)
    assert 48.5 < sndr_db(samples, 7) < 51.5


def test_wrong_bin_reads_low():
    assert sndr_db(tone(1, 7) + tone(0.01, 13), 13) < -30


@pytest.mark.parametrize("samples", [np.full(64, np.nan), np.ones(63), np.ones(4), np.ones((8, 8))])
def test_garbled_record_fails(samples):
    with pytest.raises(WaveformError):
        sndr_db(samples, 3)


def test_signal_bin_outside_record_fails():
    with pytest.raises(WaveformError):
        sndr_db(tone(1, 7), 40)


def test_silent_record_fails():
    with pytest.raises(WaveformError):
        sndr_db(np.zeros(64), 7)
