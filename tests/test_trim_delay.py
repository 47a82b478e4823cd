import numpy as np
import pytest

import trim_delay
from waveforms import WaveformError, read_table

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def case_log():
    return (CASES / "trim_run.log").read_text()


def figures_of(text):
    _, level, runs = trim_delay.read_log(text)
    delay, gains = trim_delay.delays(level, runs)
    return trim_delay.trim_figures(delay, runs), delay, gains


def swap_channels(text):
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] == "trimlevel":
            words[2], words[3] = words[3], words[2]
        elif words and words[0] == "trimrun":
            words[3], words[4] = words[4], words[3]
            words[5], words[6] = words[6], words[5]
        lines.append(" ".join(words))
    return "\n".join(lines)


def edit_run(text, direction, code, column, value):
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words[:3] == ["trimrun", str(direction), str(code)]:
            words[column] = value
        lines.append(" ".join(words))
    return "\n".join(lines)


def test_known_delays_and_figures():
    found, delay, gains = figures_of(case_log())
    assert gains["a"] == pytest.approx(0.94, abs=1e-4)
    assert gains["b"] == pytest.approx(0.92, abs=1e-4)
    assert delay["a"][0] == pytest.approx(101.0, abs=2e-3)
    assert delay["b"][31] == pytest.approx(99.5 - 1.125 * 31, abs=2e-3)
    assert found["range_ps"] == pytest.approx(1.125 * 31, abs=3e-3)
    assert found["step_max_ps"] == pytest.approx(1.25, abs=3e-3)
    assert found["step_min_ps"] == pytest.approx(1.125, abs=3e-3)
    assert found["edge_shift_ps"] == pytest.approx(0.05, abs=1e-6)


def test_swapped_ramps_give_negative_delays():
    rows = {tuple(line.split()[1:3]): line.split() for line in case_log().split("\n") if line.startswith("trimrun")}
    text = case_log()
    for code in range(32):
        rising, falling = rows[("1", str(code))], rows[("-1", str(code))]
        text = edit_run(text, 1, code, 3, falling[3])
        text = edit_run(text, -1, code, 3, rising[3])
    _, delay, _ = figures_of(text)
    assert delay["a"][0] == pytest.approx(-101.0, abs=2e-3)
    assert delay["b"][0] == pytest.approx(99.5, abs=2e-3)


def test_worse_channel_in_either_order():
    forward, _, _ = figures_of(case_log())
    backward, _, _ = figures_of(swap_channels(case_log()))
    assert forward == pytest.approx(backward, abs=3e-3)
    assert backward["range_ps"] == pytest.approx(1.125 * 31, abs=3e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_smallest_and_largest_step_from_either_channel(swap):
    text = case_log()
    # raise channel a's delay at code 10 by 2 ps: step 9 grows, step 10 turns negative
    for direction, sign in ((1, 1), (-1, -1)):
        line = next(l for l in text.split("\n") if l.startswith(f"trimrun {direction} 10 "))
        held = float(line.split()[3]) + sign * 0.94 * 375 * 2.0
        text = edit_run(text, direction, 10, 3, f"{held:g}")
    if swap:
        text = swap_channels(text)
    found, _, _ = figures_of(text)
    assert found["step_max_ps"] == pytest.approx(1.25 + 2.0, abs=3e-3)
    assert found["step_min_ps"] == pytest.approx(1.25 - 2.0, abs=3e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_edge_shift_from_either_channel(swap):
    text = edit_run(case_log(), -1, 20, 5, "67.4")
    if swap:
        text = swap_channels(text)
    found, _, _ = figures_of(text)
    assert found["edge_shift_ps"] == pytest.approx(0.399, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "twice", "no_gain", "flat_ramp", "no_mode", "bad_mode"])
def test_bad_logs_fail(damage):
    text = case_log()
    if damage == "no_mode":
        text = text.replace("trimmode 0\n", "")
    elif damage == "bad_mode":
        text = text.replace("trimmode 0\n", "trimmode 7\n")
    elif damage == "missing":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("trimrun -1 17 "))
    elif damage == "garbled":
        text = edit_run(text, 1, 3, 4, "12.3.4")
    elif damage == "twice":
        text += "\ntrimrun 1 3 1 1 67 67 0.375\n"
    elif damage == "no_gain":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("trimlevel"))
    else:
        text = edit_run(text, -1, 0, 7, "0.375")
    with pytest.raises(WaveformError):
        figures_of(text)


def carry_log(text, shift=0.0):
    """The case log cut to the carry codes, with channel a's codes 8 to 31 moved by shift ps."""
    lines = []
    for line in text.replace("trimmode 0", "trimmode 1").split("\n"):
        words = line.split()
        if words and words[0] == "trimrun":
            if int(words[2]) not in trim_delay.CARRY_CODES:
                continue
            if int(words[2]) >= 8:
                words[3] = f"{float(words[3]) + int(words[1]) * 0.94 * 375 * shift:g}"
        lines.append(" ".join(words))
    return "\n".join(lines)


def test_carry_steps_known_answer():
    mode, level, runs = trim_delay.read_log(carry_log(case_log(), shift=-3.0))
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
    (tmp_path / "run.log").write_text(edit_run(case_log(), 1, 3, 4, "nan?"))
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_node_files(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log())
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_log(tmp_path, capsys):
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_stress_run_fails_without_node_files(tmp_path, capsys):
    (tmp_path / "run.log").write_text("trimmode 2\ntrimlevel 0.1 -97000 -94500\ntrimstress 1 0\n")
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
        (folder / "run.log").write_text(carry_log(case_log(), shift=shift))
        folders.append(str(folder))
    assert trim_delay.main(["trim_delay.py", "carries", *folders]) == 0
    row = next(line for line in capsys.readouterr().out.split("\n") if line.startswith(" 7 to  8"))
    mean, sigma, lowest = map(float, row.split()[3:])
    assert mean == pytest.approx((2.25 + 4.25 + 1.125 * 2) / 4, abs=3e-3)
    assert lowest == pytest.approx(1.125, abs=3e-3)
    assert sigma == pytest.approx(np.std([2.25, 4.25, 1.125, 1.125], ddof=1), abs=3e-3)


def test_grid_known_answer():
    assert trim_delay.read_grid(case_log()) == pytest.approx((-70.0, 530.0))
    _, _, runs = trim_delay.read_log(case_log())
    trim_delay.check_grid(runs, (-70.0, 530.0))


@pytest.mark.parametrize("grid", [(-70.0, 90.0), (40.0, 530.0)])
def test_edge_outside_the_grid_fails(grid):
    _, _, runs = trim_delay.read_log(case_log())
    with pytest.raises(WaveformError):
        trim_delay.check_grid(runs, grid)


@pytest.mark.parametrize("line", ["", "trimgrid -70.0", "trimgrid -70.0 5x0", "trimgrid 10.0 530.0",
                                  "trimgrid -70.0 530.0\ntrimgrid -70.0 530.0"])
def test_bad_grid_lines_fail(line):
    text = case_log().replace("trimgrid -70.0 530.0", line)
    with pytest.raises(WaveformError):
        trim_delay.read_grid(text)


def test_main_fails_on_an_edge_outside_the_grid(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log().replace("trimgrid -70.0 530.0", "trimgrid -70.0 60.0"))
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert "grid" in capsys.readouterr().err


def test_ramp_known_answer():
    assert trim_delay.read_ramp(case_log()) == pytest.approx(-1370.0)
    _, _, runs = trim_delay.read_log(case_log())
    trim_delay.check_ramp(runs, -1370.0)


def test_edge_too_soon_after_the_ramp_fails():
    _, _, runs = trim_delay.read_log(case_log())
    with pytest.raises(WaveformError):
        trim_delay.check_ramp(runs, -900.0)


@pytest.mark.parametrize("line", ["", "trimramp", "trimramp -1e3x", "trimramp -1370.0 2",
                                  "trimramp -1370.0\ntrimramp -1370.0"])
def test_bad_ramp_lines_fail(line):
    with pytest.raises(WaveformError):
        trim_delay.read_ramp(case_log().replace("trimramp -1370.0", line))


def test_main_fails_on_a_late_ramp(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log().replace("trimramp -1370.0", "trimramp -500.0"))
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 1
    assert "ramp" in capsys.readouterr().err


def test_deck_is_written_from_the_circuits():
    text = trim_delay.DECK.read_text()
    assert trim_delay.deck_text(text, trim_delay.core_cells()) == text


def test_saved_nodes_follow_a_new_inner_node(tmp_path):
    cells = trim_delay.subcircuits(CASES / "trim_cells.spice")
    assert trim_delay.saved_nodes(cells, ("xcell",), ("probe",)) == ["probe", "top", "vin", "xcore.xcell_g"]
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


def part_deck(part=0, parts=2, mode=None, text=None):
    text = trim_delay.DECK.read_text() if text is None else text
    return trim_delay.bench_deck(text, "/corner/header.spice", "/corner/cells.spice", part, parts, mode)


def test_bench_deck_takes_the_corner_and_its_part():
    lines = part_deck(part=1, parts=2, mode=1).split("\n")
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert not [line for line in lines if line.startswith(".lib")]
    assert len([line for line in lines if line.startswith(".include")]) == 2
    assert ".param vdd=1.2 vref=0.8" not in lines
    assert ".param mode=1" in lines and ".param mode=0" not in lines
    assert "set runpart = 1" in lines and "set runparts = 2" in lines


def test_bench_deck_keeps_the_mode_unless_given():
    lines = part_deck().split("\n")
    assert ".param mode=0" in lines and "set runpart = 0" in lines


@pytest.mark.parametrize("line", ["set runpart = 0", "set runparts = 1", ".param mode=0"])
def test_bench_deck_without_its_lines_fails(line):
    text = trim_delay.DECK.read_text().replace(line + "\n", "")
    with pytest.raises(WaveformError):
        part_deck(text=text)


@pytest.mark.parametrize("part, parts", [(2, 2), (-1, 2)])
def test_bench_deck_of_no_such_part_fails(part, parts):
    with pytest.raises(WaveformError):
        part_deck(part=part, parts=parts)


def test_bench_deck_with_a_foreign_include_fails():
    text = trim_delay.DECK.read_text().replace(".include ../circuits/cdac.spice", ".include /elsewhere/cdac.spice")
    with pytest.raises(WaveformError):
        part_deck(text=text)


def split_log(text, parts=2):
    """The case log dealt into part logs as the deck's loop deals them."""
    shared = [line for line in text.split("\n") if line.split()[:1] and line.split()[0] in trim_delay.SHARED]
    runs = [line for line in text.split("\n") if line.split()[:1] == ["trimrun"]]
    return ["\n".join(shared + runs[part::parts]) + "\n" for part in range(parts)]


def test_merged_parts_give_the_whole_run():
    merged = trim_delay.merge_logs(split_log(case_log()))
    assert trim_delay.read_log(merged) == trim_delay.read_log(case_log())
    assert figures_of(merged)[0] == figures_of(case_log())[0]


def test_merge_keeps_stress_lines_of_later_parts():
    first = "trimmode 2\ntrimlevel 0.1 -97000 -94500\ntrimstress 1 0\n"
    second = "trimmode 2\ntrimlevel 0.1 -97000 -94500\ntrimstress -1 0\n"
    assert trim_delay.merge_logs([first, second]).count("trimstress") == 2


def test_parts_that_disagree_fail():
    first, second = split_log(case_log())
    second = second.replace("trimlevel 0.1", "trimlevel 0.2")
    with pytest.raises(WaveformError):
        trim_delay.merge_logs([first, second])


def test_a_missing_part_fails():
    first, _ = split_log(case_log())
    with pytest.raises(WaveformError):
        trim_delay.read_log(trim_delay.merge_logs([first]))
    with pytest.raises(WaveformError):
        trim_delay.merge_logs([])


def test_a_part_twice_fails():
    first, _ = split_log(case_log())
    with pytest.raises(WaveformError):
        trim_delay.read_log(trim_delay.merge_logs([first, first]))


def test_an_empty_first_part_fails():
    with pytest.raises(WaveformError):
        trim_delay.merge_logs(["", split_log(case_log())[1]])


def test_run_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_delay.main(["trim_delay.py", "run"]) == 1
    assert capsys.readouterr().out == ""


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{__import__('os').environ['PATH']}")
    for name in ("HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / f"{name.lower()}.spice"))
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


def test_each_part_gets_its_share(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(WaveformError):
        trim_delay.run_parts(run)
    decks = [(run / f"trim_{part}.sp").read_text().split("\n") for part in (1, 2)]
    assert "set runpart = 0" in decks[0] and "set runpart = 1" in decks[1]
    assert all("set runparts = 2" in deck for deck in decks)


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


def test_core_within_its_device_budget():
    assert trim_delay.mos_count(trim_delay.core_cells(), "core") <= 442
