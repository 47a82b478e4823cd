import re
from pathlib import Path

import pytest

import logic_bench
import logic_reset

CASES = Path(__file__).parent / "cases"


def bench_log():
    return (CASES / "logic_bench_run.log").read_text()


def reset_log():
    return (CASES / "logic_reset_run.log").read_text()


def test_parameters_hold_every_name_once():
    lines = [line.split() for line in logic_bench.parameters().strip().split("\n")]
    names = [name for name, _ in lines]
    expected = {"vref", "noise_sample", "noise_compare"}
    for side in "ab":
        expected |= {f"gain_{side}", f"offset_{side}", f"skew_{side}"}
        expected |= {f"delay_{side}_{code}" for code in range(32)}
    assert len(names) == len(set(names)) == len(expected) == 73
    assert set(names) == expected
    assert all(len(line) == 2 for line in lines)


def test_parameters_are_ideal():
    values = {name: float(value) for name, value in (line.split() for line in logic_bench.parameters().strip().split("\n"))}
    assert values["vref"] == 0.8
    for side in "ab":
        assert values[f"gain_{side}"] == 1.0
        assert values[f"offset_{side}"] == values[f"skew_{side}"] == 0.0
        assert values[f"delay_{side}_0"] == pytest.approx(400e-12)
        assert values[f"delay_{side}_31"] == pytest.approx(90e-12)
        assert values[f"delay_{side}_15"] - values[f"delay_{side}_16"] == pytest.approx(10e-12)
    assert values["noise_sample"] == values["noise_compare"] == 0.0


def test_bench_log_known_answer():
    assert logic_bench.read_log(bench_log()) == {"words": 219, "failures": 22}


@pytest.mark.parametrize("edit", [
    ("failures = 22\n", ""),
    ("failures = 22\n", "failures = 22\nfailures = 0\n"),
    ("failures = 22", "failures = x"),
    ("words = 219", "words = 0"),
    ("$finish called", "FATAL"),
])
def test_bench_log_garbled_fails(edit):
    old, new = edit
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_log(bench_log().replace(old, new))


def test_bench_main_fails_without_sources(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "SOURCES", [str(tmp_path / "missing.sv")])
    assert logic_bench.main(["logic_bench.py", str(tmp_path)]) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_reset_log_known_answer():
    assert logic_reset.read_log(reset_log()) == {"checks": 126, "unknown_outputs": 1}


@pytest.mark.parametrize("edit", [
    ("unknown_outputs = 1\n", ""),
    ("checks = 126", "checks = 0"),
    ("unknown_outputs = 1", "unknown_outputs = 1\nunknown_outputs = 0"),
    ("$finish called", "FATAL"),
])
def test_reset_log_garbled_fails(edit):
    old, new = edit
    with pytest.raises(logic_reset.BenchError):
        logic_reset.read_log(reset_log().replace(old, new))


def test_reset_fails_without_netlist(tmp_path, capsys):
    with pytest.raises(logic_reset.BenchError, match="make flow"):
        logic_reset.run(tmp_path, tmp_path / "sar_ctrl_routed.v")


def test_reset_fails_without_kit(tmp_path, monkeypatch):
    netlist = tmp_path / "sar_ctrl_routed.v"
    netlist.write_text("module sar_ctrl; endmodule\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic_reset.BenchError, match="missing"):
        logic_reset.run(tmp_path, netlist)


def test_reset_bench_counts_every_output():
    text = (Path(__file__).resolve().parents[1] / "benches" / "logic" / "tb_reset.sv").read_text()
    assert "localparam int OUTPUTS = 42;" in text
    ports = re.search(r"assign outputs = \{([^}]*)\}", text).group(1)
    widths = {"win_a": 2, "win_b": 2, "sel_a": 8, "sel_b": 8, "aux_a": 5, "aux_b": 5, "data": 8}
    assert sum(widths.get(name.strip(), 1) for name in ports.split(",")) == 42
