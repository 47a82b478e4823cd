import shutil
import sys
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "synth"))
import power_liberty  # noqa: E402

REPORTS = {
    "checks.rpt": "flow_checks.rpt",
    "timing_slow.rpt": "flow_timing_slow.rpt",
    "timing_fast.rpt": "flow_timing_fast.rpt",
    "power_tt.rpt": "flow_power_tt.rpt",
}


def reports(folder, **edits):
    """The case reports under the names that make flow writes, each edited by a (old, new) pair."""
    for name, case in REPORTS.items():
        text = (CASES / case).read_text()
        if name in edits:
            old, new = edits[name]
            assert old in text
            text = text.replace(old, new)
        (folder / name).write_text(text)
    return folder


def test_known_answer(tmp_path):
    found = flow.figures(reports(tmp_path))
    assert found["violations"] == 5
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.2504)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.2566)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.7006)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1067)
    assert found["limit_violations"] == 2
    assert found["logic_power_mw"] == pytest.approx(1.082861)


@pytest.mark.parametrize("slow, fast, worst", [(2, 3, 3), (2, 1, 2)])
def test_limits_take_the_worse_corner(tmp_path, slow, fast, worst):
    found = flow.figures(reports(tmp_path, **{"timing_fast.rpt": ("limit_violations 0", f"limit_violations {fast}")}))
    assert slow == 2
    assert found["limit_violations"] == worst


def test_main_prints_the_figures(tmp_path, capsys):
    assert flow.main(["flow.py", str(reports(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "violations = 5\n" in out
    assert "hold_slack_fast_ns = 0.1067\n" in out


@pytest.mark.parametrize("early, late", [(0.97, 1.05), (0.95, 1.03)])
def test_derate_is_the_smaller_in_either_order(tmp_path, early, late):
    edit = ("derate early 0.95 late 1.05", f"derate early {early} late {late}")
    found = flow.figures(reports(tmp_path, **{"timing_fast.rpt": edit}))
    assert found["derate_pct"] == pytest.approx(3.0)


def test_negative_slack_is_kept(tmp_path):
    found = flow.figures(reports(tmp_path, **{"timing_slow.rpt": ("hold_slack 0.2566", "hold_slack -0.0310")}))
    assert found["hold_slack_slow_ns"] == pytest.approx(-0.031)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1067)


def test_swapped_corners_fail(tmp_path):
    reports(tmp_path)
    shutil.copy(tmp_path / "timing_fast.rpt", tmp_path / "timing_slow.rpt")
    with pytest.raises(flow.ReportError, match="timed with"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("name", list(REPORTS))
def test_missing_report_fails(tmp_path, name, capsys):
    (reports(tmp_path) / name).unlink()
    assert flow.main(["flow.py", str(tmp_path)]) == 1
    assert "No such file" in capsys.readouterr().err


@pytest.mark.parametrize("name, edit", [
    ("checks.rpt", ("antenna_nets 3", "antenna_nets")),
    ("checks.rpt", ("routing_drc 2", "routing_drc 2.5")),
    ("checks.rpt", ("routing_drc 2\n", "routing_drc 2\nrouting_drc 0\n")),
    ("timing_slow.rpt", ("setup_slack 0.2504", "setup_slack nan")),
    ("timing_slow.rpt", ("setup_slack 0.2504", "setup_slack 1e+30")),
    ("timing_fast.rpt", ("hold_slack 0.1067\n", "")),
    ("timing_fast.rpt", ("derate early", "derate")),
    ("timing_fast.rpt", ("limit_violations 0\n", "")),
    ("timing_slow.rpt", ("limit_violations 2", "limit_violations -1")),
    ("timing_fast.rpt", ("Startpoint", "Error: no paths\nStartpoint")),
    ("power_tt.rpt", ("unannotated     0", "unannotated     12")),
    ("power_tt.rpt", ("1.082861e-03", "2.082861e-03")),
    ("power_tt.rpt", ("_power.lib", ".lib")),
    ("power_tt.rpt", ("(Watts)", "(mW)")),
])
def test_garbled_report_fails(tmp_path, name, edit):
    with pytest.raises(flow.ReportError):
        flow.figures(reports(tmp_path, **{name: edit}))


def test_logic_power_of_a_report(tmp_path):
    path = reports(tmp_path) / "power_tt.rpt"
    assert flow.logic_power_mw(path) == pytest.approx(1.082861)
    with pytest.raises(flow.ReportError):
        flow.logic_power_mw(tmp_path / "nothing.rpt")


def test_power_liberty_conditions_the_default_group():
    text = (CASES / "power_liberty_cell.lib").read_text()
    mended, count = power_liberty.mend(text)
    assert count == 1
    assert 'when : "!((D) | (!D & Q))";' in mended
    clock = mended[mended.index("pin (CLK)"):mended.index("pin (D)")]
    assert clock.count("when :") == 3
    assert mended[mended.index("pin (D)"):].count("when :") == 1
    assert mended.replace('\n        when : "!((D) | (!D & Q))";', "") == text


def test_power_liberty_refuses_two_defaults():
    text = (CASES / "power_liberty_cell.lib").read_text()
    second = '      internal_power () {\n        rise_power (scalar) { values ("7"); }\n      }\n'
    text = text.replace(
        '      internal_power () {\n        rise_power (scalar) { values ("3"); }\n      }\n',
        '      internal_power () {\n        rise_power (scalar) { values ("3"); }\n      }\n' + second)
    with pytest.raises(power_liberty.LibertyError):
        power_liberty.mend(text)


def test_power_liberty_refuses_an_open_group():
    text = (CASES / "power_liberty_cell.lib").read_text().rstrip().rstrip("}")
    with pytest.raises(power_liberty.LibertyError):
        power_liberty.mend(text)
