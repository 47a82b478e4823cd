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
    del table["xcore.xcell.g"]
    with pytest.raises(WaveformError):
        trim_delay.stress(table, cells, "core", ("xcell",))


def test_saved_nodes_cover_the_device_check():
    cells = trim_delay.subcircuits(CASES / "trim_cells.spice")
    deck = (CASES / "trim_save.sp").read_text()
    assert trim_delay.needed_nodes(cells, "core", ("xcell",)) == {"vin", "top", "xcore.xcell.g"}
    renamed = deck.replace("v(in) v(out)", "v(vin) v(top)")
    assert trim_delay.unsaved_nodes(renamed, cells, "core", ("xcell",)) == []
    assert trim_delay.unsaved_nodes(deck, cells, "core", ("xcell",)) == ["top", "vin"]
    dropped = renamed.replace("+ v(xcore.xcell.g)", "")
    assert trim_delay.unsaved_nodes(dropped, cells, "core", ("xcell",)) == ["xcore.xcell.g"]


def test_saved_nodes_of_a_bad_deck_fail():
    deck = (CASES / "trim_save.sp").read_text()
    with pytest.raises(WaveformError):
        trim_delay.saved_nodes(deck.replace(".save", "*save"))
    with pytest.raises(WaveformError):
        trim_delay.saved_nodes(deck.replace("v(out)", "v(out"))
    with pytest.raises(WaveformError):
        trim_delay.needed_nodes(trim_delay.subcircuits(CASES / "trim_cells.spice"), "core", ("xother",))


def test_trim_bench_saves_every_checked_node():
    deck = (trim_delay.ROOT / "benches" / "trim.sp").read_text()
    assert trim_delay.unsaved_nodes(deck, trim_delay.core_cells()) == []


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
