import numpy as np
import pytest

from waveforms import WaveformError, crossings, finish_together, ngspice_trouble, read_table, value_at

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-6, 10001)
    value = np.sin(2 * np.pi * 1e6 * time)
    assert crossings(time, value, 0.5, rising=True) == pytest.approx([1 / 12 * 1e-6], abs=1e-10)
    assert crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 12 * 1e-6], abs=1e-10)


def test_value_at_outside_fails():
    with pytest.raises(WaveformError):
        value_at(np.array([0, 1.0]), np.array([0, 1.0]), [2.0])


def test_read_table():
    table = read_table(CASES / "wrdata_good.txt", ["v(a)"])
    assert table["v(a)"] == pytest.approx([0.0, 0.6, 1.2])
    assert table["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name)


def test_missing_column_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "wrdata_good.txt", ["v(b)"])


def test_ngspice_trouble_lines():
    log = "Warning: Model issue on line 366\nError on line 374\ntimestep too small; time = 1e-9\n  Reference value :  1e-9\nrun aborted\n"
    assert ngspice_trouble(log) == ["Error on line 374", "timestep too small; time = 1e-9", "run aborted"]
    assert ngspice_trouble("Total analysis time (seconds) = 20.6\n") == []


def test_finish_together_stops_the_others_on_a_failure():
    import subprocess
    started = [subprocess.Popen(["sleep", "30"]), subprocess.Popen(["sleep", "30"])]

    def finish(index, process):
        raise WaveformError(f"run {index} failed")

    with pytest.raises(WaveformError, match="run 0"):
        finish_together(started, finish)
    assert all(process.wait(timeout=5) != 0 for process in started)


def test_finish_together_keeps_the_order():
    import subprocess
    started = [subprocess.Popen(["true"]), subprocess.Popen(["true"])]
    assert finish_together(started, lambda index, process: (index, process.wait())) == [(0, 0), (1, 0)]
