import pytest

import crossed

DECK = """bench title
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/comparator.spice
.param vdd=1.2
"""


@pytest.fixture
def blocks(tmp_path, monkeypatch):
    (tmp_path / "benches" / "blocks").mkdir(parents=True)
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    return tmp_path / "benches" / "blocks"


def test_deck_takes_the_crossing(blocks):
    (blocks / "sample.sp").write_text(DECK)
    text = crossed.deck("sample", "ss", 1.08, 85, "bcs")
    lines = text.split("\n")
    assert lines[0] == "bench title" and lines[1] == ".temp 85"
    assert "cornerMOSlv.lib mos_ss\n" in text and "cornerRES.lib res_bcs\n" in text and "cornerCAP.lib cap_bcs\n" in text
    assert "mos_tt" not in text and "_typ" not in text
    assert ".param vdd=1.08\n" in text and "1.2" not in text
    assert f"{blocks.parent.parent}/circuits/comparator.spice" in text


def test_mismatch_section_stays_mismatch(blocks):
    (blocks / "sample.sp").write_text(DECK.replace("mos_tt\n", "mos_tt_mismatch\n"))
    assert "cornerMOSlv.lib mos_ff_mismatch\n" in crossed.deck("sample", "ff", 1.32, -40, "wcs")


def test_deck_without_supply_parameter_fails(blocks):
    (blocks / "sample.sp").write_text(DECK.replace(".param vdd=1.2\n", ""))
    with pytest.raises(crossed.CrossingError):
        crossed.deck("sample", "ss", 1.08, 85, "bcs")


def test_deck_without_corner_library_fails(blocks):
    (blocks / "sample.sp").write_text("title\n.param vdd=1.2\n")
    with pytest.raises(crossed.CrossingError):
        crossed.deck("sample", "ss", 1.08, 85, "bcs")


def test_judge_against_both_bounds():
    assert [verdict for _, _, verdict in crossed.judge("bitcells_loop", {"code_normal": 178, "code_undecided": 93})] == ["ok", "ok"]
    assert [verdict for _, _, verdict in crossed.judge("bitcells_loop", {"code_normal": 179, "code_undecided": 92})] == ["MISS", "MISS"]
    assert [verdict for _, _, verdict in crossed.judge("top_resistance", {"top_diff_ohms": 49.9})] == ["ok"]
    assert [verdict for _, _, verdict in crossed.judge("top_resistance", {"top_diff_ohms": 100.0})] == ["MISS"]


def test_missing_figure_is_a_miss():
    verdicts = crossed.judge("cdac_settle", {"residue_first_lsb": 0.01})
    assert verdicts[1] == ("residue_swap_lsb", None, "missing")


def test_figures_read_from_echo_and_print_lines():
    log = "code_normal = 178\n  top_diff_ohms = 3.3355e+01\nnot a figure = x\n"
    assert dict(crossed.FIGURE.findall(log)) == {"code_normal": "178", "top_diff_ohms": "3.3355e+01"}
