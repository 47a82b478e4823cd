import re
from pathlib import Path

import pytest

import core_edge
from waveforms import WaveformError

CASES = Path(__file__).parent / "cases"
DECK = Path(__file__).resolve().parents[1] / "benches" / "core_edge.sp"


def case_log():
    return (CASES / "core_edge_run.log").read_text()


def swap_channels(text):
    return re.sub(r"(?m)^edgerun (\S+) (\S+) (\S+)$", r"edgerun \1 \3 \2", text)


def edit_run(text, code, line):
    return re.sub(rf"(?m)^edgerun {code} .*$", line, text)


def test_known_answer():
    grid, edges = core_edge.read_log(case_log())
    assert grid == (-70.0, 530.0)
    assert len(edges) == 32
    assert edges[7] == (376.70, 376.83)
    assert core_edge.edge_shift(edges) == pytest.approx(0.25, abs=1e-9)


def test_spans_name_the_codes():
    _, edges = core_edge.read_log(case_log())
    found = core_edge.spans(edges)
    assert found["a"] == pytest.approx((7, 376.70, 22, 376.95))
    assert found["b"] == pytest.approx((3, 376.78, 28, 376.88))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_channel_in_either_order(swap):
    text = swap_channels(case_log()) if swap else case_log()
    _, edges = core_edge.read_log(text)
    found = core_edge.spans(edges)
    wide, narrow = ("b", "a") if swap else ("a", "b")
    assert found[wide][3] - found[wide][1] == pytest.approx(0.25, abs=1e-9)
    assert found[narrow][3] - found[narrow][1] == pytest.approx(0.10, abs=1e-9)
    assert core_edge.edge_shift(edges) == pytest.approx(0.25, abs=1e-9)


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(case_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_edge.main(["core_edge.py"]) == 0
    assert "edge_shift_ps = 0.25\n" in capsys.readouterr().out


def test_main_fails_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_edge.main(["core_edge.py"]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert core_edge.main(["core_edge.py"]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_log_fails(tmp_path, capsys):
    text = case_log()
    (tmp_path / "run.log").write_text(text[:text.index("edgerun 20 ")])
    assert core_edge.main(["core_edge.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_log_cut_inside_a_line_fails():
    text = case_log()
    with pytest.raises(WaveformError):
        core_edge.read_log(text[:text.index("edgerun 31 ") + len("edgerun 31 376.8")])


@pytest.mark.parametrize("line", [
    "edgerun 5 376.83",
    "edgerun 5 376.83 376.8x7",
    "edgerun 5 nan 376.827",
    "edgerun 5 376.83 376.827 1.0",
    "edgerun 5.5 376.83 376.827",
    "edgerun 32 376.83 376.827",
    "edgerun 4 376.83 376.827",
    "edgerun",
])
def test_garbled_edge_lines_fail(line):
    with pytest.raises(WaveformError):
        core_edge.read_log(edit_run(case_log(), 5, line))


def test_duplicated_code_fails():
    text = case_log().replace("edgerun 9 ", "edgerun 9 376.81 376.833\nedgerun 9 ", 1)
    with pytest.raises(WaveformError):
        core_edge.read_log(text)


@pytest.mark.parametrize("line", ["", "edgegrid -70", "edgegrid -70 5x0", "edgegrid 10 530",
                                  "edgegrid -70 530\nedgegrid -70 530"])
def test_bad_grid_lines_fail(line):
    with pytest.raises(WaveformError):
        core_edge.read_log(case_log().replace("edgegrid -70 530", line))


@pytest.mark.parametrize("grid", [(-70.0, 400.0), (376.0, 530.0)])
def test_edge_outside_the_grid_fails(grid):
    _, edges = core_edge.read_log(case_log())
    with pytest.raises(WaveformError):
        core_edge.check_grid(edges, grid)


def test_main_fails_on_an_edge_outside_the_grid(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log().replace("edgegrid -70 530", "edgegrid -70 390"))
    assert core_edge.main(["core_edge.py", str(tmp_path)]) == 1
    assert "grid" in capsys.readouterr().err


def test_main_fails_on_an_ngspice_error(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case_log().replace("edgegrid -70 530", "edgegrid -70 530\nError: timestep too small"))
    assert core_edge.main(["core_edge.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_deck_runs_every_code():
    loops = [line.split()[2:] for line in DECK.read_text().split("\n") if line.split()[:2] == ["foreach", "code"]]
    assert loops == [[str(code) for code in range(core_edge.CODES)]]
