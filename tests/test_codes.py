import numpy as np
import pytest

from codes import (code_error_lsb, dac_residue_lsb, disturbed_words, fold_back_codes, ideal_code, line_fit, lsb,
                   residue_by_bit, sampling_instants, strobe_positions, strobes_after, words)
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


def sine_codes(offset=0.0, gain=1.0, count=32):
    vid = 0.99 * VREF * np.sin(2 * np.pi * np.arange(count) / count + 0.1)
    shifted = gain * vid + offset * lsb(VREF)
    return ideal_code(shifted, VREF), vid


def test_fit_finds_an_offset_of_two_codes():
    codes, vid = sine_codes(offset=2.0)
    offset, gain, rest = line_fit(codes, vid, VREF)
    assert offset == pytest.approx(2.0, abs=0.2)
    assert gain == pytest.approx(1.0, abs=0.003)
    assert 0.4 < rest < 0.6


def test_fit_keeps_the_sign_of_a_negative_offset():
    codes, vid = sine_codes(offset=-3.0)
    assert line_fit(codes, vid, VREF)[0] == pytest.approx(-3.0, abs=0.2)


def test_fit_finds_a_gain_of_two_percent():
    codes, vid = sine_codes(gain=0.98)
    offset, gain, rest = line_fit(codes, vid, VREF)
    assert gain == pytest.approx(0.98, abs=0.003)
    assert offset == pytest.approx(0.0, abs=0.1)
    assert rest < 0.6


def test_fit_error_shows_one_wrong_code():
    codes, vid = sine_codes()
    codes[5] += 4
    assert line_fit(codes, vid, VREF)[2] > 3


def test_fit_needs_matching_finite_inputs():
    codes, vid = sine_codes()
    with pytest.raises(WaveformError):
        line_fit(codes[:-1], vid, VREF)
    with pytest.raises(WaveformError):
        line_fit(codes[:2], vid[:2], VREF)
    vid[3] = np.nan
    with pytest.raises(WaveformError):
        line_fit(codes, vid, VREF)


def test_fit_needs_a_spread_of_inputs():
    with pytest.raises(WaveformError):
        line_fit([128, 128, 128], [0.0, 0.001, 0.002], VREF)


def burst(start, count=8, step=4e-9):
    return start + step * np.arange(count)


def test_strobe_places_restart_after_each_pause():
    strobes = np.concatenate([burst(62e-9), burst(102e-9), burst(142e-9, 3)])
    places = strobe_positions(strobes)
    assert list(places[:8]) == list(range(8))
    assert list(places[8:16]) == list(range(8))
    assert list(places[16:]) == [0, 1, 2]


def test_strobe_places_refuse_nine_in_a_row_or_none():
    with pytest.raises(WaveformError):
        strobe_positions(burst(62e-9, 9))
    with pytest.raises(WaveformError):
        strobe_positions(np.array([]))


def test_residue_lands_on_the_bit_being_decided():
    rows_p = np.vstack([settled(0x80)] * 8)
    rows_n = np.vstack([settled(0x7F)] * 8)
    rows_p[2, 3] -= 2e-3
    found = residue_by_bit(rows_p, rows_n, np.arange(8), VREF)
    assert found[5] == pytest.approx(0.125 * 2e-3 / 6.25e-3)
    assert max(value for bit, value in found.items() if bit != 5) == pytest.approx(0, abs=1e-12)


def test_residue_by_bit_keeps_the_worst_strobe_in_either_order():
    rows_p = np.vstack([settled(0x80)] * 2)
    rows_n = np.vstack([settled(0x7F)] * 2)
    rows_p[1, 1] -= 1e-3
    first = residue_by_bit(rows_p, rows_n, [0, 0], VREF)[7]
    second = residue_by_bit(rows_p[::-1], rows_n, [0, 0], VREF)[7]
    assert first == second == pytest.approx(0.5 * 1e-3 / 6.25e-3)


def test_residue_by_bit_needs_a_place_for_each_strobe():
    with pytest.raises(WaveformError):
        residue_by_bit(np.vstack([settled(1)] * 3), np.vstack([settled(1)] * 3), [0, 1], VREF)


def test_places_count_from_a_conversion_that_began_before_the_start():
    strobes = np.concatenate([burst(34.9e-9), burst(74.9e-9)])
    kept, places = strobes_after(strobes, 60e-9)
    assert kept[0] == pytest.approx(62.9e-9)
    assert list(places) == [7] + list(range(8))


def test_places_need_a_strobe_after_the_start():
    with pytest.raises(WaveformError):
        strobes_after(burst(10e-9), 60e-9)


def overrange():
    vid = 1.0 * np.sin(2 * np.pi * np.arange(16) / 16 + 0.3)
    return ideal_code(vid, VREF), vid


def test_clipped_sine_folds_back_by_nothing():
    codes, vid = overrange()
    assert {0, 255} <= set(codes)
    assert fold_back_codes(codes, vid, VREF) == 0


@pytest.mark.parametrize("rail, shift", [(255, -3), (0, 3)])
def test_code_off_its_rail_by_three(rail, shift):
    codes, vid = overrange()
    beyond = np.nonzero(codes == rail)[0]
    codes[beyond[1]] += shift
    assert fold_back_codes(codes, vid, VREF) == 3


def test_worst_fold_back_in_either_order():
    codes, vid = overrange()
    high, low = np.nonzero(codes == 255)[0], np.nonzero(codes == 0)[0]
    first, second = codes.copy(), codes.copy()
    first[high[0]], first[low[0]] = 250, 2
    second[high[0]], second[low[0]] = 253, 5
    assert fold_back_codes(first, vid, VREF) == fold_back_codes(second, vid, VREF) == 5


def test_code_below_full_scale_is_not_judged():
    codes, vid = overrange()
    inside = np.nonzero(np.abs(vid) < 0.5)[0]
    codes[inside[0]] = 128
    assert fold_back_codes(codes, vid, VREF) == 0


def test_input_exactly_at_the_lower_edge_is_within_full_scale():
    vid = np.array([-0.8, -0.9, 0.9])
    assert fold_back_codes([5, 0, 255], vid, VREF) == 0


def test_swapped_input_sign_is_a_full_fold_back():
    codes, vid = overrange()
    assert fold_back_codes(codes, -vid, VREF) == 255


@pytest.mark.parametrize("codes, vid", [
    ([0, 255], [-0.9, 0.7]),
    ([0, 255], [-0.9]),
    ([0, 255], [-0.9, np.nan]),
    ([0, 256], [-0.9, 0.9]),
    ([0, 254.5], [-0.9, 0.9]),
    ([], []),
])
def test_fold_back_of_a_bad_record_fails(codes, vid):
    with pytest.raises(WaveformError):
        fold_back_codes(codes, vid, VREF)


def test_toggled_words_equal_to_either_run_are_undisturbed():
    low, high = [10, 20, 30, 40], [10, 21, 30, 42]
    assert disturbed_words([10, 21, 30, 40], low, high) == (0, 0)
    assert disturbed_words([10, 20, 30, 41], low, high) == (0, 0)


def test_toggled_word_outside_both_runs():
    low, high = [10, 20, 30, 40], [10, 21, 30, 42]
    assert disturbed_words([10, 23, 29, 40], low, high) == (2, 2)
    assert disturbed_words([10, 23, 29, 40], high, low) == (2, 2)


def test_worst_disturbed_word_in_either_order():
    fixed = [100] * 4
    assert disturbed_words([103, 100, 99, 100], fixed, fixed) == disturbed_words([99, 100, 103, 100], fixed, fixed) == (2, 3)


@pytest.mark.parametrize("toggled, fixed", [
    ([1, 2, 3], [[1, 2, 3], [1, 2]]),
    ([1, 2], [[1, 2, 3]]),
    ([1, 2, 3], []),
    ([1, -2, 3], [[1, 2, 3]]),
    ([1, 2.5, 3], [[1, 2, 3]]),
    ([1, 2, 3], [[1, np.nan, 3]]),
    ([], [[]]),
])
def test_bad_runs_fail(toggled, fixed):
    with pytest.raises(WaveformError):
        disturbed_words(toggled, *fixed)
