import os
import re
from pathlib import Path

import numpy as np
import pytest

import trim_delay
from waveforms import WaveformError, read_table

CASES = Path(__file__).parent / "cases"


def case_log():
    """A mismatch sample: channel a and channel b, each measured while the other converts."""
    return (CASES / "trim_run.log").read_text()


def corner_log(channel="a"):
    """The case cut to one channel, as a corner run measures it."""
    lines = [line for line in case_log().split("\n")
             if not re.match(r"trim(level|grid|ramp|run) ", line) or line.split()[1] == channel]
    return "\n".join(lines).replace("trimchannels a b", f"trimchannels {channel}")


def figures_of(text):
    _, level, runs = trim_delay.read_log(text)
    delay, gains, _ = trim_delay.rising_delays(level, runs, range(trim_delay.CODES))
    return trim_delay.trim_figures(delay, runs), delay, gains


def swap_channels(text):
    return re.sub(r"(?m)^(trim(?:level|grid|ramp|sample|run)) ([ab]) ",
                  lambda match: f"{match[1]} {'b' if match[2] == 'a' else 'a'} ", text)


def edit_run(text, channel, direction, code, column, value):
    """The log with one word of a ramp line replaced; column counts from the keyword."""
    lines, edited = [], 0
    for line in text.split("\n"):
        words = line.split()
        if words[:4] == ["trimrun", channel, str(direction), str(code)]:
            words[column] = value
            line = " ".join(words)
            edited += 1
        lines.append(line)
    assert edited == 1, f"the log holds {edited} runs {channel} {direction} {code}"
    return "\n".join(lines)


def test_known_delays_and_figures():
    found, delay, gains = figures_of(case_log())
    assert gains["a"] == pytest.approx(0.94, abs=1e-4)
    assert gains["b"] == pytest.approx(0.92, abs=1e-4)
    assert delay["a"][0] == pytest.approx(101.0, abs=2e-3)
    assert delay["b"][31] == pytest.approx(99.5 - 1.125 * 31, abs=2e-3)
    for code in range(32):
        assert delay["a"][code] == pytest.approx(101.0 - 1.25 * code, abs=2e-3)
        assert delay["b"][code] == pytest.approx(99.5 - 1.125 * code, abs=2e-3)
    assert found["range_ps"] == pytest.approx(1.125 * 31, abs=3e-3)
    assert found["step_max_ps"] == pytest.approx(1.25, abs=3e-3)
    assert found["step_min_ps"] == pytest.approx(1.125, abs=3e-3)
    assert found["edge_shift_ps"] == pytest.approx(0.05, abs=1e-6)


def test_a_corner_measures_one_channel():
    _, level, runs = trim_delay.read_log(corner_log())
    assert list(runs) == ["a"]
    found, delay, gains = figures_of(corner_log())
    assert list(delay) == ["a"] and list(gains) == ["a"]
    assert found["range_ps"] == pytest.approx(1.25 * 31, abs=3e-3)
    assert found["step_min_ps"] == pytest.approx(1.25, abs=3e-3)
    assert found["edge_shift_ps"] == pytest.approx(0.03, abs=1e-6)
    found, delay, _ = figures_of(corner_log("b"))
    assert list(delay) == ["b"]
    assert found["range_ps"] == pytest.approx(1.125 * 31, abs=3e-3)


def test_mode_runs():
    assert trim_delay.mode_runs(0) == [(1, code) for code in range(32)] + [(-1, 0)]
    assert trim_delay.mode_runs(3) == [(1, code) for code in trim_delay.TABLE_CODES] + [(-1, 0)]
    assert len(trim_delay.mode_runs(1)) == 2 * len(trim_delay.CARRY_CODES)
    assert (-1, 28) in trim_delay.mode_runs(1)


def test_deck_skips_the_falling_ramps_of_every_code_and_the_table():
    lines = trim_delay.DECK.read_text().split("\n")
    place = lines.index("    if $runmode = 0 or $runmode = 3")
    assert lines[place + 1] == "      if $direction lt 0 and $code gt 0"


def test_mirrored_ramps_give_negative_delays():
    # every held value of channel a mirrored about its value at the nominal edge, -3000 uV
    text = case_log()
    for direction, code in trim_delay.mode_runs(0):
        line = next(line for line in text.split("\n") if line.startswith(f"trimrun a {direction} {code} "))
        text = edit_run(text, "a", direction, code, 4, f"{-6000 - float(line.split()[4]):g}")
    _, delay, gains = figures_of(text)
    assert gains["a"] == pytest.approx(0.94, abs=1e-4)
    assert delay["a"][0] == pytest.approx(-101.0, abs=2e-3)
    assert delay["a"][31] == pytest.approx(-101.0 + 1.25 * 31, abs=2e-3)
    assert delay["b"][0] == pytest.approx(99.5, abs=2e-3)


def test_worse_channel_in_either_order():
    forward, _, _ = figures_of(case_log())
    backward, delay, _ = figures_of(swap_channels(case_log()))
    assert forward == pytest.approx(backward, abs=3e-3)
    assert delay["b"][0] == pytest.approx(101.0, abs=2e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_smallest_and_largest_step_from_either_channel(swap):
    text = case_log()
    # raise channel a's delay at code 10 by 2 ps: step 10 grows, step 9 turns negative
    line = next(line for line in text.split("\n") if line.startswith("trimrun a 1 10 "))
    text = edit_run(text, "a", 1, 10, 4, f"{float(line.split()[4]) + 0.94 * 375 * 2.0:g}")
    if swap:
        text = swap_channels(text)
    found, _, _ = figures_of(text)
    assert found["step_max_ps"] == pytest.approx(1.25 + 2.0, abs=3e-3)
    assert found["step_min_ps"] == pytest.approx(1.25 - 2.0, abs=3e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_edge_shift_from_either_channel(swap):
    text = edit_run(case_log(), "a", 1, 20, 5, "67.4")
    if swap:
        text = swap_channels(text)
    found, _, _ = figures_of(text)
    assert found["edge_shift_ps"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_falling_edge_of_code_0_gives_no_spread(swap):
    text = edit_run(case_log(), "a", -1, 0, 5, "67.4")
    if swap:
        text = swap_channels(text)
    found, _, _ = figures_of(text)
    assert found["edge_shift_ps"] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("channel", ["a", "b"])
def test_edge_shift_without_every_code_fails(channel):
    _, level, runs = trim_delay.read_log(case_log())
    delay, _, _ = trim_delay.rising_delays(level, runs, range(32))
    del runs[channel][(1, 17)]
    with pytest.raises(WaveformError):
        trim_delay.trim_figures(delay, runs)


def test_input_lag_known_answer():
    _, _, runs = trim_delay.read_log(case_log())
    lags = trim_delay.input_lags(runs)
    assert sorted(lags) == [("a", 1), ("b", 1)]
    assert lags[("a", 1)] == pytest.approx((59.0, 59.062))
    assert lags[("b", 1)] == pytest.approx((58.8, 58.893))
    # b rising spreads 0.093 ps; mixing a's directions would give 0.3
    assert trim_delay.input_lag_shift(runs) == pytest.approx(0.093, abs=1e-9)
    lines = trim_delay.lag_lines(runs)
    assert "channel a, rising ramps: input lag 59.0000 to 59.0620 ps over the codes" in lines
    assert "channel a, falling ramp of code 0: input lag 59.3000 ps" in lines


@pytest.mark.parametrize("swap", [False, True])
def test_input_lag_shift_of_the_worse_channel_and_direction(swap):
    text = edit_run(case_log(), "a", 1, 9, 7, "59.2")
    if swap:
        text = swap_channels(text)
    _, _, runs = trim_delay.read_log(text)
    assert trim_delay.input_lag_shift(runs) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_falling_lag_of_code_0_gives_no_spread(swap):
    text = edit_run(case_log(), "a", -1, 0, 7, "70.0")
    if swap:
        text = swap_channels(text)
    _, _, runs = trim_delay.read_log(text)
    assert trim_delay.input_lag_shift(runs) == pytest.approx(0.093, abs=1e-9)


@pytest.mark.parametrize("channel", ["a", "b"])
def test_input_lag_of_a_channel_without_every_code_fails(channel):
    _, _, runs = trim_delay.read_log(case_log())
    runs[channel] = {key: values for key, values in runs[channel].items() if key[1] == 0}
    with pytest.raises(WaveformError):
        trim_delay.input_lags(runs)


def test_input_lag_of_no_channel_fails():
    with pytest.raises(WaveformError):
        trim_delay.input_lags({})


@pytest.mark.parametrize("direction, code", [(-1, 0), (1, 3)])
@pytest.mark.parametrize("lag", ["-59.0", "0"])
def test_an_input_lag_that_is_not_positive_fails(lag, direction, code):
    _, _, runs = trim_delay.read_log(edit_run(case_log(), "b", direction, code, 7, lag))
    with pytest.raises(WaveformError):
        trim_delay.input_lag_shift(runs)


@pytest.mark.parametrize("damage", ["missing", "missing_falling", "falling", "garbled", "twice", "no_gain", "flat_ramp",
                                    "flat_rising", "no_mode", "bad_mode", "no_channels", "two_channel_lines",
                                    "unplanned", "missing_channel", "bad_channel", "short_line", "two_gains", "half_code"])
def test_bad_logs_fail(damage):
    text = case_log()
    if damage == "no_mode":
        text = text.replace("trimmode 0\n", "")
    elif damage == "bad_mode":
        text = text.replace("trimmode 0\n", "trimmode 7\n")
    elif damage == "missing":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("trimrun b 1 17 "))
    elif damage == "missing_falling":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("trimrun a -1 0 "))
    elif damage == "falling":
        # a falling ramp at a code other than 0
        text += "trimrun a -1 5 -36399.375 67.011 -0.375 59.305\n"
    elif damage == "garbled":
        text = edit_run(text, "a", 1, 3, 5, "12.3.4")
    elif damage == "twice":
        text += "\ntrimrun a 1 3 1 67 0.375 59\n"
    elif damage == "no_gain":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("trimlevel b"))
    elif damage == "no_channels":
        text = text.replace("trimchannels a b", "")
    elif damage == "two_channel_lines":
        text += "trimchannels a b\n"
    elif damage == "unplanned":
        text = text.replace("trimchannels a b", "trimchannels a")
    elif damage == "missing_channel":
        text = corner_log().replace("trimchannels a", "trimchannels a b")
    elif damage == "bad_channel":
        text = text.replace("trimrun b 1 4 ", "trimrun c 1 4 ")
    elif damage == "short_line":
        text = edit_run(text, "a", 1, 6, 7, "")
    elif damage == "two_gains":
        text += "trimlevel a 0.1 -97000\n"
    elif damage == "half_code":
        text = text.replace("trimrun a 1 6 ", "trimrun a 1 6.5 ")
    elif damage == "flat_rising":
        text = edit_run(text, "b", 1, 7, 6, "0.01")
    else:
        text = edit_run(text, "a", -1, 0, 6, "0.375")
    assert text != case_log()
    with pytest.raises(WaveformError):
        figures_of(text)


def carry_log(shift=0.0):
    """The carry case, both ramps at the carry codes, with channel a's codes 8 to 31 moved by shift ps."""
    lines = []
    for line in (CASES / "carry_run.log").read_text().split("\n"):
        words = line.split()
        if words[:2] == ["trimrun", "a"] and int(words[3]) >= 8:
            words[4] = f"{float(words[4]) + int(words[2]) * 0.94 * 375 * shift:g}"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def test_carry_steps_known_answer():
    mode, level, runs = trim_delay.read_log(carry_log(shift=-3.0))
    assert mode == 1
    steps = trim_delay.carry_steps(trim_delay.delays(level, runs)[0])
    assert steps["a"][7] == pytest.approx(1.25 + 3.0, abs=3e-3)
    assert steps["a"][15] == pytest.approx(1.25, abs=3e-3)
    assert steps["b"][7] == pytest.approx(1.125, abs=3e-3)


def test_carry_log_with_all_codes_fails():
    with pytest.raises(WaveformError):
        trim_delay.read_log(case_log().replace("trimmode 0", "trimmode 1"))


def test_carry_summary_known_answer():
    samples = [{"a": {step: 1.0 for step in trim_delay.CARRY_STEPS},
                "b": {step: 3.0 for step in trim_delay.CARRY_STEPS}} for _ in range(2)]
    samples[1]["b"][15] = -1.0
    summary = trim_delay.carry_summary(samples)
    mean, sigma, lowest = summary[15]
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(np.std([1, 3, 1, -1], ddof=1))
    assert lowest == pytest.approx(-1.0)
    assert summary[7] == pytest.approx((2.0, np.std([1, 3, 1, 3], ddof=1), 1.0))


def test_carry_summary_needs_two_samples():
    with pytest.raises(WaveformError):
        trim_delay.carry_summary([{"a": {}, "b": {}}])


def test_device_voltages_known_answer():
    cells = trim_delay.subcircuits(CASES / "trim_cells.spice")
    table = read_table(CASES / "trim_nodes.txt")
    worst, bulk = trim_delay.stress(table, cells, "core", ("xcell",))
    assert worst[:3] == pytest.approx((2.1, "xcell.xn g-s", 1e-9))
    assert bulk[:3] == pytest.approx((2.2, "xcell.xn g-b", 1e-9))


def test_device_voltages_of_the_schematic_names():
    cells = trim_delay.subcircuits(CASES / "trim_cells.spice")
    table = read_table(CASES / "trim_nodes.txt")
    table["xcore.xcell.g"] = table.pop("xcore.xcell_g")
    worst, bulk = trim_delay.stress(table, cells, "core", ("xcell",))
    assert worst[:3] == pytest.approx((2.1, "xcell.xn g-s", 1e-9))
    assert bulk[:3] == pytest.approx((2.2, "xcell.xn g-b", 1e-9))
    table["xcore.xcell_g"] = table["xcore.xcell.g"]
    with pytest.raises(WaveformError):
        trim_delay.stress(table, cells, "core", ("xcell",))


def test_device_voltages_worst_in_either_order(tmp_path):
    text = (CASES / "trim_cells.spice").read_text()
    device, capacitor = "xn a g b vss sg13_lv_nmos w=1u l=0.13u\n", "xc g a cap_cmim w=2u l=2u\n"
    (tmp_path / "cells.spice").write_text(text.replace(device + capacitor, capacitor + device))
    cells = trim_delay.subcircuits(tmp_path / "cells.spice")
    worst, _ = trim_delay.stress(read_table(CASES / "trim_nodes.txt"), cells, "core", ("xcell",))
    assert worst[:3] == pytest.approx((2.1, "xcell.xn g-s", 1e-9))


def test_time_above_the_limit():
    cells = trim_delay.subcircuits(CASES / "trim_cells.spice")
    table = read_table(CASES / "trim_nodes_long.txt")
    worst, _ = trim_delay.stress(table, cells, "core", ("xcell",), limit=1.2)
    assert worst[:2] == pytest.approx((2.1, "xcell.xn g-s"))
    assert worst[3] == pytest.approx(2e-9)


def test_device_voltages_missing_node_fails():
    cells = trim_delay.subcircuits(CASES / "trim_cells.spice")
    table = read_table(CASES / "trim_nodes.txt")
    del table["xcore.xcell_g"]
    with pytest.raises(WaveformError):
        trim_delay.stress(table, cells, "core", ("xcell",))


def test_main_fails_without_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(edit_run(case_log(), "a", 1, 3, 5, "nan?"))
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_node_files(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log())
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert "stress_a_1_0.txt" in capsys.readouterr().err


# node files that the run of every code writes for each channel
NODE_RUNS = [(1, 0), (1, 21), (1, 31), (-1, 0)]


def node_files(folder, peak=None):
    """Node files of both channels with every node at ground but the supply, and in the file of
    peak, a (channel, direction, code), that channel's aux gate 4 at 1.9 V for one time point."""
    cells = trim_delay.core_cells()
    time = np.array([0.0, 1e-9, 2e-9])
    for channel in trim_delay.CHANNELS:
        columns = ["time"] + sorted(set(trim_delay.saved_nodes(cells, trim_delay.checked(channel))) | {"vdd"})
        for direction, code in NODE_RUNS:
            table = {"time": time, "vdd": np.full_like(time, 1.2)}
            if peak == (channel, direction, code):
                table[f"xcore.xbootp{channel}_gate4"] = np.array([0.0, 1.9, 0.0])
            data = np.column_stack([table.get(name, np.zeros_like(time)) for name in columns])
            np.savetxt(folder / f"stress_{channel}_{direction}_{code}.txt", data, fmt="%.9e",
                       header=" ".join(columns), comments="")


def printed_figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.split("\n") if " = " in line)}


def test_main_known_answer(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log())
    node_files(tmp_path)
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    found = printed_figures(out)
    assert found["range_ps"] == pytest.approx(1.125 * 31, abs=3e-3)
    assert found["step_max_ps"] == pytest.approx(1.25, abs=3e-3)
    assert found["step_min_ps"] == pytest.approx(1.125, abs=3e-3)
    assert found["edge_shift_ps"] == pytest.approx(0.05, abs=1e-6)
    assert found["input_lag_shift_ps"] == pytest.approx(0.093, abs=1e-6)
    assert found["delay0_a_ps"] == pytest.approx(101.0, abs=2e-3)
    assert found["delay31_a_ps"] == pytest.approx(101.0 - 1.25 * 31, abs=2e-3)
    assert found["delay0_b_ps"] == pytest.approx(99.5, abs=2e-3)
    assert found["delay31_b_ps"] == pytest.approx(99.5 - 1.125 * 31, abs=2e-3)
    assert found["gain_a"] == pytest.approx(0.94, abs=1e-4)
    assert found["gain_b"] == pytest.approx(0.92, abs=1e-4)
    assert found["device_v_max"] == pytest.approx(1.2, abs=1e-6)
    assert "channel b, falling ramp of code 0: input lag 58.9000 ps" in out


@pytest.mark.parametrize("peak", [(channel, direction, code) for channel in "ab" for direction, code in NODE_RUNS])
def test_device_voltages_read_every_node_file_of_the_run(tmp_path, capsys, peak):
    (tmp_path / "run.log").write_text(case_log())
    node_files(tmp_path, peak)
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 0
    assert printed_figures(capsys.readouterr().out)["device_v_max"] == pytest.approx(1.9, abs=1e-6)


def test_device_voltages_of_the_planned_runs(tmp_path):
    node_files(tmp_path)
    found = trim_delay.device_voltages(tmp_path, trim_delay.core_cells(), ["b"])
    assert sorted(found) == sorted(("b", direction, code) for direction, code in NODE_RUNS)


@pytest.mark.parametrize("missing", [(channel, direction, code) for channel in "ab" for direction, code in NODE_RUNS])
def test_main_fails_without_a_planned_node_file(tmp_path, capsys, missing):
    (tmp_path / "run.log").write_text(case_log())
    node_files(tmp_path)
    name = "stress_{}_{}_{}.txt".format(*missing)
    (tmp_path / name).unlink()
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert name in captured.err and captured.out == ""


def test_main_fails_without_log(tmp_path, capsys):
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_stress_run_fails_without_node_files(tmp_path, capsys):
    (tmp_path / "run.log").write_text("trimmode 2\ntrimlevel a 0.1 -97000\ntrimstress a 1 0\ntrimchannels a\n")
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_carry_summary_fails_on_a_full_run(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log())
    assert trim_delay.main(["trim_delay.py", "carries", str(tmp_path), str(tmp_path)]) == 1
    assert "carry" not in capsys.readouterr().out


def test_carry_summary_of_two_runs(tmp_path, capsys):
    folders = []
    for index, shift in enumerate((-1.0, -3.0)):
        folder = tmp_path / f"sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text(carry_log(shift=shift))
        folders.append(str(folder))
    assert trim_delay.main(["trim_delay.py", "carries", *folders]) == 0
    row = next(line for line in capsys.readouterr().out.split("\n") if line.startswith(" 7 to  8"))
    mean, sigma, lowest = map(float, row.split()[3:])
    assert mean == pytest.approx((2.25 + 4.25 + 1.125 * 2) / 4, abs=3e-3)
    assert lowest == pytest.approx(1.125, abs=3e-3)
    assert sigma == pytest.approx(np.std([2.25, 4.25, 1.125, 1.125], ddof=1), abs=3e-3)


def test_grid_known_answer():
    grids = trim_delay.read_grid(case_log())
    assert grids == {"a": pytest.approx((-70.0, 530.0)), "b": pytest.approx((-70.0, 530.0))}
    _, _, runs = trim_delay.read_log(case_log())
    trim_delay.check_grid(runs, grids)


@pytest.mark.parametrize("grid", [(-70.0, 90.0), (40.0, 530.0)])
@pytest.mark.parametrize("channel", ["a", "b"])
def test_edge_outside_the_grid_fails(grid, channel):
    _, _, runs = trim_delay.read_log(case_log())
    grids = {"a": (-70.0, 530.0), "b": (-70.0, 530.0), channel: grid}
    with pytest.raises(WaveformError):
        trim_delay.check_grid(runs, grids)


@pytest.mark.parametrize("direction", [1, -1])
def test_edge_of_code_0_outside_the_grid_fails(direction):
    _, _, runs = trim_delay.read_log(edit_run(case_log(), "b", direction, 0, 5, "510.0"))
    with pytest.raises(WaveformError):
        trim_delay.check_grid(runs, trim_delay.read_grid(case_log()))


def test_a_channel_without_its_grid_fails():
    _, _, runs = trim_delay.read_log(case_log())
    with pytest.raises(WaveformError):
        trim_delay.check_grid(runs, {"a": (-70.0, 530.0)})


@pytest.mark.parametrize("line", ["", "trimgrid a -70.0", "trimgrid a -70.0 5x0", "trimgrid a 10.0 530.0",
                                  "trimgrid a -70.0 530.0\ntrimgrid a -70.0 530.0", "trimgrid c -70.0 530.0"])
def test_bad_grid_lines_fail(line):
    text = case_log().replace("trimgrid a -70.0 530.0", line).replace("trimgrid b -70.0 530.0", "")
    with pytest.raises(WaveformError):
        trim_delay.read_grid(text)


def test_main_fails_on_an_edge_outside_the_grid(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log().replace("trimgrid b -70.0 530.0", "trimgrid b -70.0 60.0"))
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert "grid" in capsys.readouterr().err


def test_ramp_known_answer():
    starts = trim_delay.read_ramp(case_log())
    assert starts == {"a": pytest.approx(-1370.0), "b": pytest.approx(-1370.0)}
    _, _, runs = trim_delay.read_log(case_log())
    trim_delay.check_ramp(runs, starts)


@pytest.mark.parametrize("channel", ["a", "b"])
def test_edge_too_soon_after_the_ramp_fails(channel):
    _, _, runs = trim_delay.read_log(case_log())
    starts = {"a": -1370.0, "b": -1370.0, channel: -900.0}
    with pytest.raises(WaveformError):
        trim_delay.check_ramp(runs, starts)


@pytest.mark.parametrize("line", ["", "trimramp a", "trimramp a -1e3x", "trimramp a -1370.0 2",
                                  "trimramp a -1370.0\ntrimramp a -1370.0", "trimramp -1370.0"])
def test_bad_ramp_lines_fail(line):
    text = case_log().replace("trimramp a -1370.0", line).replace("trimramp b -1370.0", "")
    with pytest.raises(WaveformError):
        trim_delay.read_ramp(text)


def test_main_fails_on_a_late_ramp(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log().replace("trimramp a -1370.0", "trimramp a -500.0"))
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert "ramp" in capsys.readouterr().err


def test_deck_is_written_from_the_circuits():
    text = trim_delay.DECK.read_text()
    assert trim_delay.deck_text(text, trim_delay.core_cells()) == text


def test_saved_nodes_follow_a_new_inner_node(tmp_path):
    cells = trim_delay.subcircuits(CASES / "trim_cells.spice")
    assert trim_delay.saved_nodes(cells, ("xcell",), ("probe",)) == ["probe", "top", "vin", "xcore.xcell_g"]
    assert trim_delay.saved_nodes(cells, ("xcell",), ("probe",), hierarchical=True) == ["probe", "top", "vin", "xcore.xcell.g"]
    text = (CASES / "trim_cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(text.replace(".ends cell", "xp g spare vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends cell"))
    cells = trim_delay.subcircuits(tmp_path / "cells.spice")
    assert "xcore.xcell_spare" in trim_delay.saved_nodes(cells, ("xcell",), ())
    with pytest.raises(WaveformError):
        trim_delay.saved_nodes(cells, ("xnone",), ())


def test_deck_without_markers_fails():
    text = trim_delay.DECK.read_text().replace(trim_delay.SAVES_END, "* nodes end")
    with pytest.raises(WaveformError):
        trim_delay.deck_text(text, trim_delay.core_cells())


def part_deck(part=0, parts=2, mode=None, text=None, channel="a", hierarchical=False):
    text = trim_delay.DECK.read_text() if text is None else text
    return trim_delay.bench_deck(text, "/corner/header.spice", "/corner/cells.spice", part, parts, mode, channel, hierarchical)


def saved(deck):
    """Vector names on the .save lines of a deck."""
    text = re.sub(r"\n\+", " ", deck)
    return {name for line in text.split("\n") if line.startswith(".save") for name in re.findall(r"v\(([^)]+)\)", line)}


def test_bench_deck_takes_the_corner_and_its_part():
    lines = part_deck(part=1, parts=2, mode=1).split("\n")
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert not [line for line in lines if line.startswith(".lib")]
    assert len([line for line in lines if line.startswith(".include")]) == 2
    assert ".param vdd=1.2 vref=0.8" not in lines
    assert ".param mode=1" in lines and ".param mode=0" not in lines
    assert ".param tracking=1" in lines
    assert "set runpart = 1" in lines and "set runparts = 2" in lines


def test_bench_deck_keeps_the_mode_unless_given():
    lines = part_deck().split("\n")
    assert ".param mode=0" in lines and "set runpart = 0" in lines


def test_bench_deck_of_channel_b_saves_its_nodes():
    deck = part_deck(channel="b")
    assert ".param tracking=2" in deck.split("\n") and ".param tracking=1" not in deck.split("\n")
    names = saved(deck)
    assert {"xcore.xbootpb_gate4", "xcore.xbootnb_bottom0", "xcore.xtopb_gate", "en_b", "trk_b", "vinp"} <= names
    assert not [name for name in names if name.startswith(("xcore.xbootpa", "xcore.xbootna", "xcore.xenablea"))]


def test_bench_deck_of_the_schematic_takes_its_names():
    deck = part_deck(hierarchical=True)
    names = saved(deck)
    assert {"xcore.xbootpa.gate4", "xcore.xtopa.gate", "xcore.xtopb.gate", "xcore.en_a0", "trk_a"} <= names
    assert not re.search(r"xcore\.x(boot|top|enable)\w*_", deck)
    vectors = re.findall(r"v\(([^)]+)\)", "\n".join(line for line in deck.split("\n") if line.startswith((".save", "+ "))))
    assert len(vectors) == len(set(vectors))
    assert "  set topgate = xcore.xtopa.gate" in deck.split("\n")
    assert "  set topgate = xcore.xtopa_gate" in part_deck().split("\n")


@pytest.mark.parametrize("line", ["set runpart = 0", "set runparts = 1", ".param mode=0", ".param tracking=1"])
def test_bench_deck_without_its_lines_fails(line):
    text = trim_delay.DECK.read_text().replace(line + "\n", "")
    with pytest.raises(WaveformError):
        part_deck(text=text)


@pytest.mark.parametrize("part, parts, channel", [(2, 2, "a"), (-1, 2, "a"), (0, 1, "c")])
def test_bench_deck_of_no_such_part_fails(part, parts, channel):
    with pytest.raises(WaveformError):
        part_deck(part=part, parts=parts, channel=channel)


def test_bench_deck_with_a_foreign_include_fails():
    text = trim_delay.DECK.read_text().replace(".include ../circuits/cdac.spice", ".include /elsewhere/cdac.spice")
    with pytest.raises(WaveformError):
        part_deck(text=text)


FLAT_CORE = """* core, extracted
.subckt core vin vdd vss
X0 xbootpa_gate vin xbootpa_node0 vss sg13_lv_nmos w=1u l=0.13u
X1 xbootpa_boost xbootpa_bottom cap_cmim w=2u l=2u
.ends core
.subckt cdac top vss
xc top vss cap_cmim w=2u l=2u
.ends cdac
"""


def test_netlist_form(tmp_path):
    (tmp_path / "flat.spice").write_text(FLAT_CORE)
    assert trim_delay.hierarchical_netlist(tmp_path / "flat.spice") is False
    schematic = "".join((trim_delay.ROOT / "circuits" / f"{name}.spice").read_text()
                        for name in ("core", "bootswitch", "auxenable", "topswitch", "cdac"))
    (tmp_path / "schematic.spice").write_text(schematic)
    assert trim_delay.hierarchical_netlist(tmp_path / "schematic.spice") is True


@pytest.mark.parametrize("text", [FLAT_CORE.replace(".subckt core", ".subckt kern").replace(".ends core", ".ends kern"),
                                  FLAT_CORE.replace("X1 xbootpa_boost xbootpa_bottom cap_cmim", "X1 a b mystery"),
                                  FLAT_CORE.replace("X1 xbootpa_boost xbootpa_bottom cap_cmim", "X1 a b bootswitch"),
                                  ".subckt core a\n.ends core\n"])
def test_netlist_of_no_known_form_fails(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(WaveformError):
        trim_delay.hierarchical_netlist(tmp_path / "cells.spice")
    with pytest.raises(WaveformError):
        trim_delay.hierarchical_netlist(tmp_path / "missing.spice")


@pytest.mark.parametrize("value, channel", [(None, None), ("", None), ("1", "a"), ("2.0", "b"), ("2", "b"),
                                            ("3", "ab"), ("4", "each")])
def test_tracking_channel(value, channel):
    assert trim_delay.tracking_channel(value) == channel


@pytest.mark.parametrize("value", ["5", "0", "1.5", "b", "nan"])
def test_tracking_of_no_channel_fails(value):
    with pytest.raises(WaveformError):
        trim_delay.tracking_channel(value)


def test_part_plan():
    assert trim_delay.part_plan(0, False) == [("a", 0, 2), ("a", 1, 2)]
    assert trim_delay.part_plan(2, False, "b") == [("b", 0, 2), ("b", 1, 2)]
    assert trim_delay.part_plan(0, True, "b") == [("b", 0, 2), ("b", 1, 2)]
    assert trim_delay.part_plan(0, True) == [("a", 0, 1), ("b", 0, 1)]
    assert trim_delay.part_plan(3, False) == [("ab", 0, 2), ("ab", 1, 2)]
    assert trim_delay.part_plan(3, True) == [("ab", 0, 2), ("ab", 1, 2)]
    assert trim_delay.part_plan(0, False, "ab") == [("ab", 0, 2), ("ab", 1, 2)]
    assert trim_delay.part_plan(3, False, "each") == [("a", 0, 1), ("b", 0, 1)]
    assert trim_delay.part_plan(0, True, "each") == [("a", 0, 1), ("b", 0, 1)]
    with pytest.raises(WaveformError):
        trim_delay.part_plan(4, False)


def part_logs(text, plan):
    """The case log dealt into part logs as the deck's loops deal them for a plan of (tracking, part,
    parts): each tracking channel's runs, the same turns of the loop for every channel."""
    logs = []
    for tracking, part, parts in plan:
        lines = [line for line in text.split("\n") if line.split()[:1] == ["trimmode"]]
        lines += [line for line in text.split("\n")
                  if line.split()[:1] and line.split()[0] in trim_delay.SHARED and line.split()[1] in tracking]
        for channel in tracking:
            runs = [line for line in text.split("\n") if line.split()[:2] == ["trimrun", channel]]
            lines += runs[part::parts]
        logs.append("\n".join(lines) + "\n")
    return logs


@pytest.mark.parametrize("tracking", ["each", "ab"])
def test_merged_parts_give_the_whole_run(tracking):
    plan = trim_delay.part_plan(0, True, tracking)
    merged = trim_delay.merge_logs(part_logs(case_log(), plan), [channel for key, _, _ in plan for channel in key])
    assert trim_delay.read_log(merged) == trim_delay.read_log(case_log())
    assert figures_of(merged)[0] == figures_of(case_log())[0]


def test_merged_parts_of_a_corner():
    plan = trim_delay.part_plan(0, False)
    merged = trim_delay.merge_logs(part_logs(corner_log(), plan), ["a", "a"])
    assert merged.rstrip().split("\n")[-1] == "trimchannels a"
    assert trim_delay.read_log(merged) == trim_delay.read_log(corner_log())


def test_merge_keeps_stress_lines_of_later_parts():
    first = "trimmode 2\ntrimlevel a 0.1 -97000\ntrimstress a 1 0\n"
    second = "trimmode 2\ntrimlevel a 0.1 -97000\ntrimstress a -1 0\n"
    assert trim_delay.merge_logs([first, second], ["a", "a"]).count("trimstress") == 2


@pytest.mark.parametrize("old, new", [("trimlevel a 0.1 -97000", "trimlevel a 0.2 -97000"),
                                      ("trimgrid a -70.0 530.0", "trimgrid a -70.0 520.0"),
                                      ("trimramp a -1370.0", "trimramp a -1300.0"),
                                      ("trimmode 0", "trimmode 1")])
def test_parts_of_one_channel_that_disagree_fail(old, new):
    first, second = part_logs(corner_log(), trim_delay.part_plan(0, False))
    with pytest.raises(WaveformError):
        trim_delay.merge_logs([first, second.replace(old, new)], ["a", "a"])
    with pytest.raises(WaveformError):
        trim_delay.merge_logs([first.replace(old, new), second], ["a", "a"])


def test_parts_of_two_channels_differ_in_their_gain_runs():
    first, second = part_logs(case_log(), trim_delay.part_plan(0, True, "each"))
    assert "trimlevel a 0.1 -97000" in first and "trimlevel b 0.1 -94500" in second
    merged = trim_delay.merge_logs([first, second], ["a", "b"])
    assert trim_delay.read_log(merged)[1] == {"a": (0.1, -97000.0), "b": (0.1, -94500.0)}
    with pytest.raises(WaveformError):
        trim_delay.merge_logs([first, second.replace("trimmode 0", "trimmode 3")], ["a", "b"])


def test_a_part_of_an_unplanned_channel_fails():
    first, second = part_logs(case_log(), trim_delay.part_plan(0, True, "each"))
    with pytest.raises(WaveformError):
        trim_delay.merge_logs([first, second], ["a"])
    with pytest.raises(WaveformError):
        trim_delay.merge_logs([first, second], [])


def test_a_missing_part_fails():
    first, _ = part_logs(case_log(), trim_delay.part_plan(0, True, "each"))
    with pytest.raises(WaveformError):
        trim_delay.read_log(trim_delay.merge_logs([first], ["a", "b"]))
    first, _ = part_logs(corner_log(), trim_delay.part_plan(0, False))
    with pytest.raises(WaveformError):
        trim_delay.read_log(trim_delay.merge_logs([first], ["a"]))
    with pytest.raises(WaveformError):
        trim_delay.merge_logs([], ["a"])


def test_a_part_twice_fails():
    first, _ = part_logs(corner_log(), trim_delay.part_plan(0, False))
    with pytest.raises(WaveformError):
        trim_delay.read_log(trim_delay.merge_logs([first, first], ["a"]))


def test_an_empty_first_part_fails():
    with pytest.raises(WaveformError):
        trim_delay.merge_logs(["", part_logs(corner_log(), trim_delay.part_plan(0, False))[1]], ["a"])


def test_run_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_delay.main(["trim_delay.py", "run"]) == 1
    assert capsys.readouterr().out == ""


def fake_ngspice(tmp_path, monkeypatch, script, seed="", tracking=None, mode=None):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text(FLAT_CORE)
    for name in ("HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / f"{name.lower()}.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    for name, value in (("TRACKING", tracking), ("MODE", mode)):
        if value is None:
            monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
        else:
            monkeypatch.setenv(f"SIGNOFF_{name}", value)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    return run


def test_a_failing_part_fails_the_run(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, 'case "$2" in trim_2.sp) echo "Error: no convergence"; exit 1;; esac\n')
    assert trim_delay.main(["trim_delay.py", "run"]) == 1
    assert capsys.readouterr().out == ""


def test_parts_with_an_error_line_fail(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, 'echo "timestep too small"\n')
    assert trim_delay.main(["trim_delay.py", "run"]) == 1
    assert capsys.readouterr().out == ""


def deck_settings(run, count=2):
    decks = [(run / f"trim_{part}.sp").read_text().split("\n") for part in range(1, count + 1)]
    assert not (run / f"trim_{count + 1}.sp").exists()
    return [[line for line in deck if line.startswith((".param tracking", ".param mode", "set runpart"))] for deck in decks]


def test_a_corner_deals_channel_a_to_two_parts(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(WaveformError):
        trim_delay.run_parts(run)
    assert deck_settings(run) == [[".param mode=0", ".param tracking=1", "set runpart = 0", "set runparts = 2"],
                                  [".param mode=0", ".param tracking=1", "set runpart = 1", "set runparts = 2"]]


def test_a_corner_of_channel_b(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "exit 0\n", tracking="2.0", mode="2.0")
    with pytest.raises(WaveformError):
        trim_delay.run_parts(run)
    assert deck_settings(run) == [[".param mode=2", ".param tracking=2", "set runpart = 0", "set runparts = 2"],
                                  [".param mode=2", ".param tracking=2", "set runpart = 1", "set runparts = 2"]]


@pytest.mark.parametrize("seed, mode", [("3", "3"), ("", "3")])
def test_the_table_measures_both_channels_at_once(tmp_path, monkeypatch, seed, mode):
    run = fake_ngspice(tmp_path, monkeypatch, "exit 0\n", seed=seed, mode=mode)
    with pytest.raises(WaveformError):
        trim_delay.run_parts(run)
    number = mode or "0"
    assert deck_settings(run) == [[f".param mode={number}", ".param tracking=3", "set runpart = 0", "set runparts = 2"],
                                  [f".param mode={number}", ".param tracking=3", "set runpart = 1", "set runparts = 2"]]


@pytest.mark.parametrize("seed, mode, tracking", [("3", None, None), ("3", "1", None), ("3", None, "4"),
                                                  ("", "3", "4"), ("", None, "4")])
def test_each_channel_in_turn_takes_a_process_a_channel(tmp_path, monkeypatch, seed, mode, tracking):
    run = fake_ngspice(tmp_path, monkeypatch, "exit 0\n", seed=seed, tracking=tracking, mode=mode)
    with pytest.raises(WaveformError):
        trim_delay.run_parts(run)
    number = mode or "0"
    assert deck_settings(run) == [[f".param mode={number}", ".param tracking=1", "set runpart = 0", "set runparts = 1"],
                                  [f".param mode={number}", ".param tracking=2", "set runpart = 0", "set runparts = 1"]]


def test_both_channels_at_a_corner(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "exit 0\n", tracking="3")
    with pytest.raises(WaveformError):
        trim_delay.run_parts(run)
    assert deck_settings(run) == [[".param mode=0", ".param tracking=3", "set runpart = 0", "set runparts = 2"],
                                  [".param mode=0", ".param tracking=3", "set runpart = 1", "set runparts = 2"]]


def test_a_bad_tracking_setting_fails(tmp_path, monkeypatch, capsys):
    run = fake_ngspice(tmp_path, monkeypatch, "exit 0\n", tracking="5")
    assert trim_delay.main(["trim_delay.py", "run"]) == 1
    assert not list(run.glob("trim_*.sp"))


ORDER_SCRIPT = 'echo "start $2" >> ../order.txt; sleep 0.3; echo "stop $2" >> ../order.txt\n'


@pytest.mark.parametrize("at_once", [1, 2])
def test_parts_one_at_a_time(tmp_path, monkeypatch, at_once):
    run = fake_ngspice(tmp_path, monkeypatch, ORDER_SCRIPT, mode="3")
    with pytest.raises(WaveformError):
        trim_delay.run_parts(run, at_once=at_once)
    order = (tmp_path / "order.txt").read_text().split("\n")[:4]
    if at_once == 1:
        assert order == ["start trim_1.sp", "stop trim_1.sp", "start trim_2.sp", "stop trim_2.sp"]
    else:
        assert sorted(order[:2]) == ["start trim_1.sp", "start trim_2.sp"]


AUX_CELLS = """.subckt core vin vdd vss
xbootpa vin g vdd vss bootswitch
xenablea g vdd vss auxenable
xtopa vin vdd vss topswitch
.ends core
.subckt bootswitch vin g vdd vss
xmain7 vin g n7 vss sg13_lv_nmos w=1u l=0.13u
xrmain7 n7 vss vss rppd w=1u l=1u
xcas vin vdd g vss sg13_lv_nmos w=1u l=0.13u
xcas4 vin vdd g vss sg13_lv_nmos w=1u l=0.13u
xaux0 vin g n0 vss sg13_lv_nmos w=1u l=0.13u
.ends bootswitch
.subckt auxenable g vdd vss
xtrkp4 g vss vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends auxenable
.subckt topswitch vin vdd vss
xcas4 vin vdd vss vss sg13_lv_nmos w=1u l=0.13u
.ends topswitch
"""


def aux_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(AUX_CELLS)
    return trim_delay.subcircuits(tmp_path / "cells.spice")


def test_aux_devices_known_answer(tmp_path):
    names = trim_delay.aux_devices(aux_cells(tmp_path), ("xbootpa", "xenablea", "xtopa"))
    assert names == ["xbootpa.xcas4", "xbootpa.xaux0", "xenablea.xtrkp4"]


def test_every_device_of_the_aux_bootstraps_is_checked():
    names = set(trim_delay.aux_devices(trim_delay.core_cells(), trim_delay.checked("a")))
    kinds = ("cap", "pre", "fol", "hold", "lift", "latch", "tie", "pgfol", "kcas", "kick", "cas", "off", "aux", "raux")
    for side in ("xbootpa", "xbootna"):
        for branch in range(5):
            for kind in kinds:
                assert f"{side}.x{kind}{branch}" in names
        assert not [name for name in names if name.startswith(side) and "main" in name]
        assert f"{side}.xcas" not in names and f"{side}.xoff" not in names
    assert [name for name in names if name.startswith("xenablea.")]
    assert not [name for name in names if name.startswith(("xtopa.", "xbootpb.", "xbootnb."))]


def test_no_aux_device_fails(tmp_path):
    with pytest.raises(WaveformError):
        trim_delay.aux_devices(aux_cells(tmp_path), ("xtopa",))
    with pytest.raises(WaveformError):
        trim_delay.aux_devices(aux_cells(tmp_path), ("xbootnb",))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_each_device_in_either_order(swap):
    quiet, none = (0.0, "", 0.0, 0.0), (0.0, "", 0.0, 0.0)
    first = {"x.a": ((1.3, "x.a d-s", 1e-9, 0.0), none), "x.b": ((0.9, "x.b g-s", 2e-9, 0.0), none)}
    second = {"x.a": ((1.1, "x.a d-s", 3e-9, 0.0), none), "x.b": ((1.2, "x.b d-g", 4e-9, 0.0), quiet)}
    runs = [second, first] if swap else [first, second]
    worst = trim_delay.worst_by_device(runs, ["x.a", "x.b"])
    assert worst["x.a"][:2] == (1.3, "x.a d-s")
    assert worst["x.b"][:2] == (1.2, "x.b d-g")


def test_worst_of_a_missing_device_fails():
    none = (0.0, "", 0.0, 0.0)
    with pytest.raises(WaveformError):
        trim_delay.worst_by_device([{"x.a": (none, none)}], ["x.a", "x.b"])
    with pytest.raises(WaveformError):
        trim_delay.worst_by_device([], ["x.a"])


def test_device_stress_per_device():
    cells = trim_delay.subcircuits(CASES / "trim_cells.spice")
    found = trim_delay.device_stress(read_table(CASES / "trim_nodes.txt"), cells, "core", ("xcell",))
    assert sorted(found) == ["xcell.xc", "xcell.xn"]
    assert found["xcell.xn"][0][:2] == pytest.approx((2.1, "xcell.xn g-s"))
    assert found["xcell.xc"][1] == (0.0, "", 0.0, 0.0)


def test_mos_devices_known_answer(tmp_path):
    found = trim_delay.mos_devices(aux_cells(tmp_path), ("xbootpa", "xenablea"))
    assert found == {"xbootpa.xmain7", "xbootpa.xcas", "xbootpa.xcas4", "xbootpa.xaux0", "xenablea.xtrkp4"}


def test_mos_count_known_answer(tmp_path):
    cells = aux_cells(tmp_path)
    assert trim_delay.mos_count(cells, "bootswitch") == 4
    assert trim_delay.mos_count(cells, "core") == 6


def test_mos_count_of_an_unknown_cell_fails(tmp_path):
    cells = aux_cells(tmp_path)
    with pytest.raises(WaveformError):
        trim_delay.mos_count(cells, "channel")
    (tmp_path / "cells.spice").write_text(AUX_CELLS.replace("xtopa vin vdd vss topswitch", "xtopa vin vdd vss switchbox"))
    with pytest.raises(WaveformError):
        trim_delay.mos_count(trim_delay.subcircuits(tmp_path / "cells.spice"), "core")


# turn-off at the end of tracking, on waveforms with known crossings: trk falls through vdd/2 at
# 1 ns and every other time is counted in ps from there

VDD = 1.2
END = 1e-9
TIME = np.arange(0, 2001) * 1e-12


def edge(start, stop, cross, level, duration=20e-12):
    """A straight edge from start to stop that passes level at cross."""
    begin = cross - duration * (level - start) / (stop - start)
    return np.interp(TIME, [0, begin, begin + duration, TIME[-1]], [start, start, stop, stop])


def falling_gate(top, ground_ps, vin):
    """An aux gate falling straight from top to 0, at 0.1 V ground_ps after trk falls, and its off time in ps."""
    cross = END + ground_ps * 1e-12
    duration = 100e-12
    off = ground_ps - 100 * (vin + trim_delay.OFF_V - trim_delay.GROUND_V) / top
    return edge(top, 0.0, cross, trim_delay.GROUND_V, duration), off


def turn_off_table(code, reverse=False, channel="a", hierarchical=False, inputs=(1.1, 0.1)):
    """Node waveforms of one run of the turn-off and the expected times in ps.

    Side p sits at inputs[0] and side n at inputs[1]. Bottom plate k reaches ground 40 + 2k ps after
    trk falls and aux gate k 50 + k ps (k counted down with reverse), the main gate 60 ps, hold
    crosses vdd/2 at 20, trkb at 15 and en at 300 ps.
    """
    table = {"time": TIME, "vdd": np.full_like(TIME, VDD)}
    table[f"trk_{channel}"] = edge(VDD, 0.0, END, VDD / 2)
    table[f"en_{channel}"] = edge(0.0, VDD, END + 300e-12, VDD / 2)
    expected = {}
    for side, vin in zip("pn", inputs):
        instance = f"xboot{side}{channel}"

        def name(node):
            return f"xcore.{instance}.{node}" if hierarchical else f"xcore.{instance}_{node}"

        table["vin" + side] = np.full_like(TIME, vin)
        table[name("hold")] = edge(0.0, VDD, END + 20e-12, VDD / 2)
        table[name("trkb")] = edge(0.0, VDD, END + 15e-12, VDD / 2)
        table[name("gate")] = edge(vin + VDD, 0.0, END + 60e-12, trim_delay.GROUND_V)
        for branch in range(5):
            place = 4 - branch if reverse else branch
            bottom_ps, gate_ps = 40 + 2 * place, 50 + place
            table[name(f"bottom{branch}")] = edge(vin, 0.0, END + bottom_ps * 1e-12, trim_delay.GROUND_V)
            top = vin + 0.9 * VDD if code >> branch & 1 else vin
            table[name(f"gate{branch}")], off = falling_gate(top, gate_ps, vin)
            expected[(instance, branch)] = (bottom_ps, gate_ps, off if code >> branch & 1 else None)
    return table, expected


def test_turn_off_known_answer():
    cells = trim_delay.core_cells()
    table, expected = turn_off_table(21)
    rows = trim_delay.turn_off(table, cells, "a", 21)
    assert len(rows) == 10
    for row in rows:
        bottom_ps, gate_ps, off_ps = expected[(row["instance"], row["branch"])]
        assert (row["hold"] - END) * 1e12 == pytest.approx(20.0, abs=1e-6)
        assert (row["trkb"] - END) * 1e12 == pytest.approx(15.0, abs=1e-6)
        assert (row["main"] - END) * 1e12 == pytest.approx(60.0, abs=1e-6)
        assert (row["en"] - END) * 1e12 == pytest.approx(300.0, abs=1e-6)
        assert row["on"] == row["bit"] == (off_ps is not None)
        if off_ps is not None:
            assert (row["off"] - END) * 1e12 == pytest.approx(off_ps, abs=1e-6)
        if row["instance"] == "xbootpa":
            assert (row["bottom"] - END) * 1e12 == pytest.approx(bottom_ps, abs=1e-6)
            assert (row["gate"] - END) * 1e12 == pytest.approx(gate_ps, abs=1e-6)
        else:
            assert row["bottom"] is None and row["gate"] is None
    assert [row["branch"] for row in rows if row["on"]] == [0, 2, 4, 0, 2, 4]
    assert trim_delay.turn_off_figures(rows)["dr7_latch_wrong"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_turn_off_margins_in_either_order(reverse):
    cells = trim_delay.core_cells()
    table, expected = turn_off_table(31, reverse)
    found = trim_delay.turn_off_figures(trim_delay.turn_off(table, cells, "a", 31))
    # the latest bottom plate (48 ps) against the main gate (60 ps) and its own gate (54 ps)
    assert found["dr7_bottom_before_main_ps"] == pytest.approx(12.0, abs=1e-6)
    assert found["dr7_bottom_before_gate_ps"] == pytest.approx(6.0, abs=1e-6)
    latest_off = max(off for _, _, off in expected.values())
    assert found["dr7_aux_off_before_en_ps"] == pytest.approx(300.0 - latest_off, abs=1e-6)


def test_turn_off_of_a_late_bottom_plate_is_negative():
    cells = trim_delay.core_cells()
    table, _ = turn_off_table(0)
    table["xcore.xbootpa_bottom3"] = edge(1.1, 0.0, END + 75e-12, trim_delay.GROUND_V)
    rows = trim_delay.turn_off(table, cells, "a", 0)
    found = {}
    for name, (later, earlier) in (("main", ("main", "bottom")), ("gate", ("gate", "bottom"))):
        found[name] = min((row[later] - row[earlier]) * 1e12 for row in rows if row["bottom"] is not None)
    assert found["main"] == pytest.approx(-15.0, abs=1e-6)
    assert found["gate"] == pytest.approx(53.0 - 75.0, abs=1e-6)
    # code 0 sets no aux, so no switch turns off
    with pytest.raises(WaveformError):
        trim_delay.turn_off_figures(rows)


def test_turn_off_of_the_schematic_names_and_channel_b():
    cells = trim_delay.core_cells()
    table, _ = turn_off_table(21, hierarchical=True, channel="b", inputs=(0.1, 1.1))
    rows = trim_delay.turn_off(table, cells, "b", 21)
    assert {row["instance"] for row in rows if row["bottom"] is not None} == {"xbootnb"}
    assert trim_delay.turn_off_figures(rows)["dr7_bottom_before_main_ps"] == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("code, wrong", [(23, 2), (17, 2), (16, 4), (21, 0)])
def test_latches_that_disagree_with_the_code_are_counted(code, wrong):
    # the waveforms hold aux 0, 2 and 4 set, code 21
    table, _ = turn_off_table(21)
    rows = trim_delay.turn_off(table, trim_delay.core_cells(), "a", code)
    assert trim_delay.turn_off_figures(rows)["dr7_latch_wrong"] == wrong


@pytest.mark.parametrize("damage", ["gate_stays_up", "no_en", "no_node", "en_falls_again", "no_trk"])
def test_bad_turn_off_fails(damage):
    cells = trim_delay.core_cells()
    code = 21
    table, _ = turn_off_table(code)
    if damage == "no_trk":
        table["trk_a"] = np.full_like(TIME, VDD)
    elif damage == "gate_stays_up":
        table["xcore.xbootpa_gate4"] = np.full_like(TIME, 2.2)
    elif damage == "no_en":
        del table["en_a"]
    elif damage == "no_node":
        del table["xcore.xbootna_hold"]
    else:
        table["en_a"] = edge(VDD, 0.0, END + 900e-12, VDD / 2) * (TIME > END + 800e-12) + table["en_a"] * (TIME <= END + 800e-12)
    with pytest.raises(WaveformError):
        trim_delay.turn_off(table, cells, "a", code)


def write_nodes(path, table, names):
    columns = ["time"] + names
    data = np.column_stack([table.get(name, np.zeros_like(TIME)) for name in columns])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(columns), comments="")


def test_stress_run_known_answer(tmp_path, capsys):
    cells = trim_delay.core_cells()
    names = trim_delay.saved_nodes(cells, trim_delay.checked("a"), trim_delay.PROBES)
    for code in trim_delay.STRESS_CODES:
        for direction in (1, -1):
            table, _ = turn_off_table(code, inputs=(1.1, 0.1) if direction > 0 else (0.1, 1.1))
            write_nodes(tmp_path / f"dr7_a_{direction}_{code}.txt", table, names)
    (tmp_path / "run.log").write_text("trimmode 2\ntrimlevel a 0.1 -97000\ntrimgrid a -70 530\n"
                                      "trimramp a -1370\ntrimchannels a\n")
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    found = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
    assert float(found["dr7_bottom_before_main_ps"]) == pytest.approx(12.0, abs=1e-3)
    assert float(found["dr7_bottom_before_gate_ps"]) == pytest.approx(6.0, abs=1e-3)
    assert float(found["dr7_aux_off_before_en_ps"]) > 200
    assert float(found["dr7_latch_wrong"]) == 0
    for kind in ("kick", "kcas", "tie", "lift", "latch", "pre", "cas", "off", "hold", "fol"):
        assert f"aux device xbootpa.x{kind}4:" in out
    assert "turn-off a +1 code 21 xbootpa (input 1.100 V)" in out


def test_core_within_its_device_budget():
    assert trim_delay.mos_count(trim_delay.core_cells(), "core") <= 470
