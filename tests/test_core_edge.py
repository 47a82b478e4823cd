import re
from pathlib import Path

import pytest

import core_edge
from waveforms import WaveformError

CASES = Path(__file__).parent / "cases"
DECK = Path(__file__).resolve().parents[1] / "benches" / "core_edge.sp"


def case_log():
    return (CASES / "core_edge_run.log").read_text()


def edit_run(text, code, line):
    return re.sub(rf"(?m)^edgerun a {code} .*$", line, text)


def test_known_answer():
    channel, grid, edges = core_edge.read_log(case_log())
    assert channel == "a"
    assert grid == (-70.0, 530.0)
    assert len(edges) == 32
    assert edges[7] == 376.70
    assert core_edge.edge_shift(edges) == pytest.approx(0.25, abs=1e-9)


def test_span_names_the_codes():
    _, _, edges = core_edge.read_log(case_log())
    assert core_edge.span(edges) == pytest.approx((7, 376.70, 22, 376.95))


@pytest.mark.parametrize("reverse", [False, True])
def test_span_in_either_order_of_the_codes(reverse):
    _, _, edges = core_edge.read_log(case_log())
    if reverse:
        edges = {31 - code: edge for code, edge in edges.items()}
    first, earliest, last, latest = core_edge.span(edges)
    assert (first, last) == ((24, 9) if reverse else (7, 22))
    assert latest - earliest == pytest.approx(0.25, abs=1e-9)


def test_channel_b_reads_alike():
    text = case_log().replace("edgerun a ", "edgerun b ")
    channel, _, edges = core_edge.read_log(text)
    assert channel == "b"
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
    (tmp_path / "run.log").write_text(text[:text.index("edgerun a 20 ")])
    assert core_edge.main(["core_edge.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_log_cut_inside_a_line_fails():
    text = case_log()
    with pytest.raises(WaveformError):
        core_edge.read_log(text[:text.index("edgerun a 31 ") + len("edgerun a 31 ")])


@pytest.mark.parametrize("line", [
    "edgerun a 5",
    "edgerun a 5 376.8x7",
    "edgerun a 5 nan",
    "edgerun a 5 376.83 376.827",
    "edgerun a 5.5 376.83",
    "edgerun a 32 376.83",
    "edgerun a 4 376.83",
    "edgerun c 5 376.83",
    "edgerun b 5 376.83",
    "edgerun 5 376.83",
    "edgerun",
])
def test_garbled_edge_lines_fail(line):
    with pytest.raises(WaveformError):
        core_edge.read_log(edit_run(case_log(), 5, line))


def test_duplicated_code_fails():
    text = case_log().replace("edgerun a 9 ", "edgerun a 9 376.81\nedgerun a 9 ", 1)
    with pytest.raises(WaveformError):
        core_edge.read_log(text)


@pytest.mark.parametrize("line", ["", "edgegrid -70", "edgegrid -70 5x0", "edgegrid 10 530",
                                  "edgegrid -70 530\nedgegrid -70 530"])
def test_bad_grid_lines_fail(line):
    with pytest.raises(WaveformError):
        core_edge.read_log(case_log().replace("edgegrid -70 530", line))


@pytest.mark.parametrize("grid", [(-70.0, 400.0), (376.0, 530.0)])
def test_edge_outside_the_grid_fails(grid):
    _, _, edges = core_edge.read_log(case_log())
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


def test_deck_tracks_one_channel():
    text = DECK.read_text()
    assert ".param tracking=1" in text.split("\n")
    assert "vtrackb tracksourceb 0 pwl(0 {vdd*trackb} 2.45n {vdd*trackb} 2.53n 0)" in text
    assert "rwinb0 tracksourceb win_b0 1k" in text and "rwina0 tracksourcea win_a0 1k" in text


def bench_lines(text=None):
    deck = core_edge.bench_deck(DECK.read_text() if text is None else text, "/run/header.spice", "/run/cells_merged.spice",
                                root=Path("/project"))
    return deck.split("\n")


def test_bench_deck_puts_the_corner_and_the_merged_core_in_place():
    lines = bench_lines()
    assert lines[0] == DECK.read_text().split("\n")[0]
    assert lines[1] == '.include "/run/header.spice"'
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == ['.include "/run/header.spice"', '.include "/run/cells_merged.spice"',
                        '.include "/project/circuits/cdac.spice"', '.include "/project/circuits/phasegen.spice"']
    assert not [line for line in lines if line.startswith(".lib")]
    assert core_edge.DECK_SUPPLY not in lines
    assert ".param tracking=1" in lines and "foreach code " + " ".join(map(str, range(32))) in lines


def test_bench_deck_keeps_everything_else():
    text = DECK.read_text()
    dropped = [line for line in text.split("\n") if line.startswith((".lib", ".include")) or line == core_edge.DECK_SUPPLY]
    assert len(bench_lines()) == len(text.split("\n")) - len(dropped) + 4


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(core_edge.CORE_INCLUDE + "\n", ""),
    lambda text: text.replace(core_edge.DECK_SUPPLY + "\n", ""),
    lambda text: text.replace(core_edge.DECK_SUPPLY, core_edge.DECK_SUPPLY + "\n" + core_edge.DECK_SUPPLY),
    lambda text: text.replace(".include $ROOT/circuits/cdac.spice", ".include /elsewhere/cdac.spice"),
])
def test_bench_deck_refuses_a_changed_deck(edit):
    with pytest.raises(WaveformError):
        bench_lines(edit(DECK.read_text()))


def test_run_fails_outside_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(case_log())
    assert core_edge.main(["core_edge.py", "run"]) == 1
    assert capsys.readouterr().out == ""


def test_run_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_such_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(case_log())
    assert core_edge.main(["core_edge.py", "run"]) == 1
    assert "no_such_cells" in capsys.readouterr().err


def test_bench_deck_names_the_probes_of_a_flat_core():
    flat = core_edge.bench_deck(DECK.read_text(), "h", "n", root=Path("/project"), hierarchical=False)
    schematic = "\n".join(bench_lines())
    assert "v(xcore.xtopa.gate)" in schematic and "v(xcore.xtopb.gate)" in schematic
    assert "xcore.xtopa.gate" not in flat and "xcore.xtopb.gate" not in flat
    assert flat.count("v(xcore.xtopa_gate)") == schematic.count("v(xcore.xtopa.gate)") > 0
    assert flat.count("v(xcore.xtopb_gate)") == schematic.count("v(xcore.xtopb.gate)") > 0
