import numpy as np
import pytest

from codes import code_error_lsb, dac_residue_lsb, ideal_code, lsb, sampling_instants, words
from waveforms import WaveformError

VREF = 0.8


def test_lsb_of_full_scale():
    assert lsb(VREF) == pytest.approx(6.25e-3)


@pytest.mark.parametrize("vid, code", [(0.0, 128), (-1e-6, 127), (0.1, 144), (-0.1, 112), (-0.8, 0), (0.7999, 255), (0.95, 255), (-0.95, 0)])
def test_ideal_code(vid, code):
    assert ideal_code(vid, VREF) == code


def test_ideal_codes_err_by_half_an_lsb_at_most():
    vid = 0.99 * VREF * np.sin(np.linspace(0, 6.2, 200))
    error = code_error_lsb(ideal_code(vid, VREF), vid, VREF)
    assert 0.45 < error <= 0.5


def test_offset_of_three_codes():
    vid = np.array([0.0, 0.1, -0.2])
    codes = ideal_code(vid, VREF) + 3
    assert code_error_lsb(codes, vid, VREF) == pytest.approx(3.5)


def test_worst_sample_in_either_order():
    vid = np.array([0.0, 0.1])
    first = ideal_code(vid, VREF) + np.array([1, 3])
    second = ideal_code(vid, VREF) + np.array([3, 1])
    assert code_error_lsb(first, vid, VREF) == code_error_lsb(second, vid, VREF) == pytest.approx(3.5)


def test_swapped_input_sign_is_caught():
    vid = np.array([0.3, -0.3])
    assert code_error_lsb(ideal_code(-vid, VREF), vid, VREF) > 90


def test_mismatched_lengths_fail():
    with pytest.raises(WaveformError):
        code_error_lsb([128, 129], [0.0], VREF)


def bus(times, codes, channels, vdd=1.2, step=0.05e-9, width=4e-9):
    time = np.arange(0, times[-1] + 10e-9, step)
    table = {"time": time, "valid": np.zeros_like(time), "channel": np.zeros_like(time)}
    for bit in range(8):
        table[f"data{bit}"] = np.zeros_like(time)
    for when, code, channel in zip(times, codes, channels):
        inside = (time >= when) & (time < when + width)
        table["valid"][inside] = vdd
        table["channel"][inside] = vdd * channel
        for bit in range(8):
            table[f"data{bit}"][inside] = vdd * ((code >> bit) & 1)
    return table


def test_words_read_in_valid():
    table = bus([20e-9, 40e-9, 60e-9], [0, 200, 37], [0, 1, 0])
    middle, codes, channels = words(table, 1.2)
    assert list(codes) == [0, 200, 37]
    assert list(channels) == [0, 1, 0]
    assert middle[1] == pytest.approx(42e-9, abs=0.1e-9)


def test_words_need_every_bit():
    table = bus([20e-9], [5], [0])
    del table["data3"]
    with pytest.raises(WaveformError):
        words(table, 1.2)


def test_words_need_a_valid_pulse():
    table = bus([20e-9], [5], [0])
    table["valid"][:] = 0
    with pytest.raises(WaveformError):
        words(table, 1.2)


def test_sampling_instant_is_the_fall_before_the_word():
    time = np.arange(0, 100e-9, 0.01e-9)
    smp_a = np.where((time % 40e-9) < 8e-9, 1.2, 0.0)
    smp_b = np.where(((time - 20e-9) % 40e-9) < 8e-9, 1.2, 0.0)
    table = {"time": time, "smp_a": smp_a, "smp_b": smp_b}
    instants = sampling_instants(table, 1.2, np.array([72.5e-9, 92.5e-9]), np.array([0, 1]))
    assert instants == pytest.approx([40e-9 + 8e-9, 60e-9 + 8e-9], abs=0.02e-9)


def settled(code):
    plates = [0.0] + [VREF * ((code >> bit) & 1) for bit in range(7, -1, -1)]
    return np.array(plates)


def test_settled_plates_leave_no_residue():
    assert dac_residue_lsb(settled(0x95), settled(0x6A), VREF) == 0


def test_msb_plate_one_millivolt_short():
    plates_p = settled(0x80)
    plates_p[1] -= 1e-3
    assert dac_residue_lsb(plates_p, settled(0x7F), VREF) == pytest.approx(0.5 * 1e-3 / 6.25e-3)


def test_common_plate_error_cancels():
    plates_p, plates_n = settled(0x80), settled(0x80)
    plates_p[1] -= 1e-3
    plates_n[1] -= 1e-3
    assert dac_residue_lsb(plates_p, plates_n, VREF) == pytest.approx(0, abs=1e-12)


def test_worst_strobe_in_either_order():
    good, bad = settled(0x40), settled(0x40)
    bad[2] -= 2e-3
    rows_p, rows_n = np.vstack([good, bad]), np.vstack([settled(0x40)] * 2)
    first = dac_residue_lsb(rows_p, rows_n, VREF)
    second = dac_residue_lsb(rows_p[::-1], rows_n, VREF)
    assert first == second == pytest.approx(0.25 * 2e-3 / 6.25e-3)


def test_residue_needs_nine_plates():
    with pytest.raises(WaveformError):
        dac_residue_lsb(np.zeros(8), np.zeros(8), VREF)
