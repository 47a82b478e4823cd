import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots

CASES = Path(__file__).parent / "cases"
KNOWN = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 85.0}


def sine_codes(amplitude=0.95, cycles=7, count=64):
    n = np.arange(count)
    return np.floor(128 + 128 * amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3)).astype(int)


def codes_log(codes):
    return "word a 72.700 ns\ncodes " + " ".join(map(str, codes)) + "\nsndr_db = 49.9\n"


def run_folder(root, bench, place, name, text):
    folder = root / "spec" / bench / place
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


def whole_run(root):
    run_folder(root, "adc_dynamic", "tt", "command.log", codes_log(sine_codes()))
    run_folder(root, "trim", "ss_cold_temp_-40", "run.log", (CASES / "trim_run.log").read_text())
    run_folder(root, "skew_trim", "tt_sample_1", "command.log", (CASES / "plots_skewrun.log").read_text())
    return root


# run folders

@pytest.mark.parametrize("name, corner, values", [
    ("tt", "tt", {"temp": 27.0}),
    ("tt_temp_27.0", "tt", {"temp": 27.0}),
    ("ss_cold_temp_-40", "ss_cold", {"temp": -40.0}),
    ("ff_hot_temp_85", "ff_hot", {"temp": 85.0}),
    ("tt_sample_3", "tt", {"temp": 27.0, "sample": 3.0}),
    ("tt_mode_1.0_temp_27.0_sample_6", "tt", {"temp": 27.0, "mode": 1.0, "sample": 6.0}),
])
def test_run_folder_names(name, corner, values):
    assert plots.place(name, KNOWN) == (corner, values)


@pytest.mark.parametrize("name", ["nokit_temp_27", "ss", "tt_temp", "tt_temp_hot", "ttx"])
def test_unknown_run_folder_fails(name):
    with pytest.raises(plots.PlotError):
        plots.place(name, KNOWN)


@pytest.mark.parametrize("names", [
    ["ff_hot_temp_85", "tt_sample_2", "ss_cold_temp_-40", "tt_temp_85", "tt_sample_1", "tt_temp_-40"],
    ["tt_temp_-40", "tt_sample_1", "tt_temp_85", "ss_cold_temp_-40", "tt_sample_2", "ff_hot_temp_85"],
])
def test_corners_in_the_specification_order_then_samples(names):
    curves = sorted((plots.place(name, KNOWN) for name in names), key=plots.order(KNOWN))
    assert [(corner, values["temp"], values.get("sample")) for corner, values in curves] == [
        ("tt", -40, None), ("tt", 85, None), ("ss_cold", -40, None), ("ff_hot", 85, None), ("tt", 27, 1), ("tt", 27, 2)]


def test_corners_of_the_specification():
    assert plots.corners() == KNOWN
    assert plots.spur_limit() == -65


# dynamic record

def test_codes_line_read_in_order():
    codes = sine_codes()
    assert list(plots.record_codes(codes_log(codes))) == list(codes)


def test_spectrum_of_a_known_sine():
    frequency, level = plots.spectrum_dbfs(sine_codes(amplitude=0.5))
    assert len(frequency) == 32
    assert frequency[6] == pytest.approx(7 * 50 / 64)
    assert frequency[-1] == pytest.approx(25.0)
    assert level[6] == pytest.approx(20 * np.log10(0.5), abs=0.05)
    assert np.max(np.delete(level, 6)) < -35


def test_spectrum_full_scale_reads_zero():
    _, level = plots.spectrum_dbfs(128 + 128 * np.sin(2 * np.pi * 7 * np.arange(64) / 64))
    assert level[6] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("text", [
    "sndr_db = 49.9\n",
    codes_log(sine_codes()) + codes_log(sine_codes()),
    codes_log(sine_codes()[:63]),
    codes_log(list(sine_codes()[:63]) + [256]),
    codes_log(list(sine_codes()[:63]) + [-1]),
    codes_log(list(sine_codes()[:63]) + ["12x"]),
    codes_log(list(sine_codes()[:63]) + [3.5]),
])
def test_garbled_or_missing_codes_fail(text):
    with pytest.raises(plots.PlotError):
        plots.record_codes(text)


# trim delay

def test_trim_delays_of_the_case(tmp_path):
    run = run_folder(tmp_path, "trim", "tt_temp_27.0", "run.log", (CASES / "trim_run.log").read_text())
    delay = plots.trim_delays(run)
    assert delay["a"][0] == pytest.approx(101.0, abs=2e-3)
    assert delay["b"][31] == pytest.approx(99.5 - 1.125 * 31, abs=2e-3)
    assert delay["a"][16] == pytest.approx(101.0 - 1.25 * 16, abs=2e-3)
    assert delay["a"][0] > delay["a"][31]


def test_trim_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "trim" / "tt_temp_27.0").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.trim_input([tmp_path])


def test_garbled_trim_log_fails(tmp_path):
    text = (CASES / "trim_run.log").read_text().replace("trimrun a 1 5 ", "trimrun a 1 5 x", 1)
    run = run_folder(tmp_path, "trim", "tt", "run.log", text)
    with pytest.raises(plots.PlotError, match="tt"):
        plots.trim_delays(run)


def test_carry_run_is_refused(tmp_path):
    run = run_folder(tmp_path, "trim", "tt", "run.log", (CASES / "carry_run.log").read_text())
    with pytest.raises(plots.PlotError, match="mode 1"):
        plots.trim_delays(run)


# skew trim

def test_skew_lines_of_the_case():
    rows = plots.skew_runs((CASES / "plots_skewrun.log").read_text())
    assert len(rows) == 9
    assert rows[0] == (-12.0, 4, 27, -62.03, -92.63)
    assert rows[-1] == (12.0, 27, 4, -59.85, -93.51)
    assert [row[0] for row in rows] == sorted(row[0] for row in rows)


def test_skew_lines_sorted_by_injected_skew():
    lines = (CASES / "plots_skewrun.log").read_text().split("\n")
    forward = plots.skew_runs("\n".join(lines))
    assert plots.skew_runs("\n".join(reversed(lines))) == forward


@pytest.mark.parametrize("line", [
    "skewrun -12 4 27 -62.03",
    "skewrun -12 4 27 -62.03 -92.63 1",
    "skewrun -12 4 27 -62.03 low",
    "skewrun -12 4 32 -62.03 -92.63",
    "skewrun -12 -1 27 -62.03 -92.63",
    "skewrun -12 4.5 27 -62.03 -92.63",
    "skewrun nan 4 27 -62.03 -92.63",
    "skewrun 12 4 27 -62.03 -92.63",
])
def test_garbled_skew_line_fails(line):
    text = (CASES / "plots_skewrun.log").read_text() + line + "\n"
    with pytest.raises(plots.PlotError):
        plots.skew_runs(text)


def test_log_without_skew_lines_fails():
    with pytest.raises(plots.PlotError, match="no skewrun"):
        plots.skew_runs("spur_dbc = -80\n")


def test_skew_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "skew_trim" / "tt_sample_2").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="tt_sample_2"):
        plots.skew_input([tmp_path])


# whole script

def test_plots_written_small(tmp_path):
    root = whole_run(tmp_path / "run")
    assert plots.main([str(root), "--out", str(tmp_path / "out")]) == 0
    for name in plots.FILES.values():
        size = (tmp_path / "out" / name).stat().st_size
        assert 5_000 < size < 80_000


@pytest.mark.parametrize("bench", ["adc_dynamic", "trim", "skew_trim"])
def test_missing_input_fails_without_plots(tmp_path, capsys, bench):
    root = whole_run(tmp_path / "run")
    shutil.rmtree(root / "spec" / bench)
    assert plots.main([str(root), "--out", str(tmp_path / "out")]) == 1
    assert f"no {bench} run" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_only_the_named_plots(tmp_path):
    root = whole_run(tmp_path / "run")
    shutil.rmtree(root / "spec" / "skew_trim")
    assert plots.main([str(root), "--out", str(tmp_path / "out"), "--only", "spectrum,trim"]) == 0
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["spectrum_5mhz.png", "trim_delay.png"]


def test_folder_that_is_no_run_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path)]) == 1
    assert "no spec folder" in capsys.readouterr().err


def channel_a_only(text):
    kept = []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["trimchannels"]:
            line = "trimchannels a"
        elif len(words) > 1 and words[0].startswith("trim") and words[1] == "b":
            continue
        kept.append(line)
    return "\n".join(kept)


def test_corner_run_of_channel_a_alone_is_drawn(tmp_path):
    root = whole_run(tmp_path / "run")
    text = channel_a_only((CASES / "trim_run.log").read_text())
    run = run_folder(root, "trim", "ff_hot_temp_85", "run.log", text)
    assert set(plots.trim_delays(run)) == {"a"}
    assert plots.main([str(root), "--out", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / plots.FILES["trim"]).stat().st_size > 5_000
