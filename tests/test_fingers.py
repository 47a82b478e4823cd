import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fingers
from fingers import NetlistError, merge, value

CORE = """* extracted core
.subckt core d g s b
X0 d g s b sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=0.13u
X1 s g d b sg13_lv_nmos ad=0.6p pd=6u as=0.8p ps=8u w=1u l=0.13u
X2 d g s b sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u
X3 d s g b sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
X4 d g s b sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
C0 d s 1f
.ends
.subckt other d g s b
X0 d g s b sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
X1 d g s b sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
.ends
"""


def instances(text, cell):
    found, inside = {}, False
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
        elif inside and words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], {k: v for k, v in (w.split("=") for w in words[6:])})
    return found


def test_values_with_suffixes():
    assert value("0.6327p") == pytest.approx(0.6327e-12)
    assert value("3.71u") == pytest.approx(3.71e-6)
    assert value("2meg") == pytest.approx(2e6)
    assert value("1e-3") == pytest.approx(1e-3)
    with pytest.raises(NetlistError):
        value("u3")


def test_two_fingers_with_swapped_diffusions_merge_into_one_of_m_2():
    text, before, after = merge(CORE)
    assert (before, after) == (5, 4)
    core = instances(text, "core")
    assert sorted(core) == ["X0", "X2", "X3", "X4"]
    nodes, parameters = core["X0"]
    assert nodes == ["d", "g", "s", "b", "sg13_lv_nmos"]
    assert parameters["m"] == "2"
    # X1's source area (0.8p) lies on X0's drain net, its drain area (0.6p) on the source net
    assert value(parameters["ad"]) == pytest.approx((0.2e-12 + 0.8e-12) / 2)
    assert value(parameters["as"]) == pytest.approx((0.4e-12 + 0.6e-12) / 2)
    assert value(parameters["pd"]) == pytest.approx((2e-6 + 8e-6) / 2)
    assert value(parameters["ps"]) == pytest.approx((4e-6 + 6e-6) / 2)
    assert parameters["w"] == "1u" and parameters["l"] == "0.13u"


def test_other_width_nets_or_model_stay_apart():
    core = instances(merge(CORE)[0], "core")
    for name in ("X2", "X3", "X4"):
        assert "m" not in core[name][1]


def test_only_the_core_is_merged_and_other_lines_are_kept():
    text = merge(CORE)[0]
    assert len(instances(text, "other")) == 2
    assert "C0 d s 1f" in text


def test_a_weighted_finger_counts_its_m():
    text = CORE.replace("X1 s g d b sg13_lv_nmos ad=0.6p pd=6u as=0.8p ps=8u w=1u l=0.13u",
                        "X1 d g s b sg13_lv_nmos ad=0.6p pd=6u as=0.8p ps=8u w=1u l=0.13u m=3")
    parameters = instances(merge(text)[0], "core")["X0"][1]
    assert parameters["m"] == "4"
    assert value(parameters["ad"]) == pytest.approx((0.2e-12 + 3 * 0.6e-12) / 4)


def test_continuation_lines_are_joined():
    text = CORE.replace("X1 s g d b sg13_lv_nmos ad=0.6p pd=6u as=0.8p ps=8u w=1u l=0.13u",
                        "X1 s g d b sg13_lv_nmos ad=0.6p pd=6u\n+ as=0.8p ps=8u w=1u l=0.13u")
    assert merge(text)[1:] == (5, 4)


@pytest.mark.parametrize("text", [
    CORE.replace(".subckt core", ".subckt nocore"),
    CORE.replace("ad=0.2p pd=2u as=0.4p ps=4u", "ad=0.2p pd=2u ps=4u"),
    CORE.replace("w=2u", "w=2u stray"),
    CORE.replace("as=0.4p", "as=0.4q"),
    CORE.split(".ends")[0],
])
def test_a_missing_core_or_garbled_device_fails(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_merged_copy_names_its_source(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    path = fingers.merged_copy(netlist, tmp_path)
    assert path.read_text().startswith(f"* written by benches/fingers.py from {netlist}: 5 instances of core merged into 4")
    with pytest.raises(NetlistError):
        fingers.merged_copy(tmp_path / "missing.spice", tmp_path)
