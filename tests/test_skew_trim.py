import math
import re

import pytest

import skew_trim
import trim_delay
from waveforms import WaveformError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
TABLE = {"a": {0: 100.0, 1: 99.0, 2: 98.0, 4: 96.0, 8: 92.0, 16: 84.0},
         "b": {0: 90.0, 1: 91.0, 2: 88.5, 4: 86.0, 8: 81.0, 16: 74.0}}


def table_log():
    return (CASES / "table_run.log").read_text()


def test_code_table_adds_bit_weights_on_code_0():
    table = skew_trim.code_table(TABLE)
    assert table["a"][31] == pytest.approx(69.0)
    assert table["a"][5] == pytest.approx(95.0)
    assert table["b"][1] == pytest.approx(91.0)
    assert table["b"][3] == pytest.approx(89.5)
    assert table["b"][31] == pytest.approx(90 + 1 - 1.5 - 4 - 9 - 16)


def test_code_table_without_a_bit_fails():
    with pytest.raises(WaveformError):
        skew_trim.code_table({"a": {0: 1.0, 1: 1.0}, "b": TABLE["b"]})


def linear_table(step_a=1.0, step_b=1.0):
    return {"a": [100 - step_a * code for code in range(32)], "b": [100 - step_b * code for code in range(32)]}


def test_best_pair_gives_the_late_channel_the_longer_delay():
    code_a, code_b, left = skew_trim.best_pair(linear_table(), 3.0)
    assert (code_a, code_b, left) == (16, 13, 0.0)
    code_a, code_b, left = skew_trim.best_pair(linear_table(), -3.0)
    assert (code_a, code_b, left) == (13, 16, 0.0)


def test_best_pair_of_a_fine_and_a_coarse_channel_in_either_order():
    table = linear_table(1.0, 2.5)
    code_a, code_b, left = skew_trim.best_pair(table, 0.7)
    assert abs(left) == pytest.approx(0.2, abs=1e-9)
    assert left == pytest.approx(0.7 + table["a"][code_a] - table["b"][code_b])
    swapped = {"a": table["b"], "b": table["a"]}
    code_a, code_b, left = skew_trim.best_pair(swapped, -0.7)
    assert left == pytest.approx(-0.2, abs=1e-9)


def test_best_pair_at_zero_skew_keeps_the_middle_codes():
    assert skew_trim.best_pair(linear_table(), 0.0) == (16, 16, 0.0)


def test_mismatch_skew_is_channel_b_late():
    table = linear_table()
    table["b"] = [value + 2.0 for value in table["b"]]
    assert skew_trim.mismatch_skew(table) == pytest.approx(-2.0)
    assert skew_trim.mismatch_skew({"a": table["b"], "b": table["a"]}) == pytest.approx(2.0)


def test_table_log_gives_the_known_delays():
    mode, level, runs = trim_delay.read_log(table_log())
    assert mode == 3
    delay, gains, held = trim_delay.table_delays(level, runs)
    assert gains["a"] == pytest.approx(0.94, abs=1e-4)
    assert gains["b"] == pytest.approx(0.92, abs=1e-4)
    assert held["a"] == pytest.approx(-3000.0)
    assert held["b"] == pytest.approx(-2500.0)
    for code in trim_delay.TABLE_CODES:
        assert delay["a"][code] == pytest.approx(101.0 - 1.25 * code, abs=2e-3)
        assert delay["b"][code] == pytest.approx(99.5 - 1.125 * code, abs=2e-3)


def swap_channels(text):
    return re.sub(r"(?m)^(trim(?:level|grid|ramp|sample|run)) ([ab]) ",
                  lambda match: f"{match[1]} {'b' if match[2] == 'a' else 'a'} ", text)


def test_table_delays_of_swapped_channels():
    _, level, runs = trim_delay.read_log(swap_channels(table_log()))
    delay, gains, _ = trim_delay.table_delays(level, runs)
    assert gains["a"] == pytest.approx(0.92, abs=1e-4)
    assert delay["a"][16] == pytest.approx(99.5 - 1.125 * 16, abs=2e-3)
    assert delay["b"][16] == pytest.approx(101.0 - 1.25 * 16, abs=2e-3)


def channel_cut(text, channel):
    """The table log without the lines of one channel."""
    lines = [line for line in text.split("\n") if not re.match(rf"trim(?:level|grid|ramp|sample|run) {channel} ", line)]
    return "\n".join(lines).replace("trimchannels a b", f"trimchannels {'b' if channel == 'a' else 'a'}")


@pytest.mark.parametrize("damage", ["no_falling", "extra_falling", "extra_code", "garbled", "one_channel", "no_channel_b"])
def test_bad_table_logs_fail(damage):
    text = table_log()
    if damage == "no_falling":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("trimrun b -1 0 "))
    elif damage == "extra_falling":
        text += "trimrun a -1 16 -31552.5 67.001 -0.375 59.3\n"
    elif damage == "extra_code":
        text += "trimrun b 1 5 30840 67 0.375 58.8\n"
    elif damage == "garbled":
        text = text.replace("trimrun a 1 8 29077.5", "trimrun a 1 8 29077.5.1")
    elif damage == "one_channel":
        text = channel_cut(text, "b")
    else:
        text = text.replace("trimchannels a b", "trimchannels a")
    with pytest.raises(WaveformError):
        _, level, runs = trim_delay.read_log(text)
        trim_delay.table_delays(level, runs)


@pytest.mark.parametrize("channel", ["a", "b"])
def test_flat_table_ramp_fails(channel):
    text = re.sub(rf"(?m)^(trimrun {channel} 1 8 \S+ \S+) 0.375", r"\1 0.01", table_log())
    assert text != table_log()
    _, level, runs = trim_delay.read_log(text)
    with pytest.raises(WaveformError):
        trim_delay.table_delays(level, runs)


def test_sample_line():
    assert trim_delay.read_sample(table_log()) == {"a": pytest.approx(230.0), "b": pytest.approx(230.0)}
    assert skew_trim.sample_instant(table_log()) == pytest.approx(230.0)
    for text in (table_log().replace("trimsample a 230.0\n", "").replace("trimsample b 230.0\n", ""),
                 table_log() + "trimsample a 231\n",
                 table_log().replace("trimsample a 230.0", "trimsample a 2x0"),
                 table_log().replace("trimsample a 230.0", "trimsample 230.0")):
        with pytest.raises(WaveformError):
            trim_delay.read_sample(text)


@pytest.mark.parametrize("text", [table_log().replace("trimsample b 230.0", "trimsample b 231.0"),
                                  table_log().replace("trimsample a 230.0", "trimsample a 229.0"),
                                  table_log().replace("trimsample b 230.0\n", "")])
def test_sampling_instants_that_disagree_or_lack_a_channel_fail(text):
    with pytest.raises(WaveformError):
        skew_trim.sample_instant(text)


def test_table_mode_prints_the_delays(tmp_path, capsys):
    (tmp_path / "run.log").write_text(table_log())
    assert trim_delay.main(["trim_delay.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "delay16_b_ps = 81.5" in out and "gain_a = 0.94" in out


def trim_folders(tmp_path, trim_text):
    (tmp_path / "trim").mkdir()
    (tmp_path / "table").mkdir()
    (tmp_path / "table" / "run.log").write_text(table_log())
    lines = []
    for line in trim_text.split("\n"):
        words = line.split()
        # code 5 of channel b 0.5 ps later
        if words[:2] == ["trimrun", "b"] and words[3] == "5":
            words[4] = f"{float(words[4]) - int(words[2]) * 0.92 * 375 * 0.5:g}"
            line = " ".join(words)
        lines.append(line)
    (tmp_path / "trim" / "run.log").write_text("\n".join(lines))


def test_table_of_seven_codes_against_every_code(tmp_path, capsys):
    trim_folders(tmp_path, (CASES / "trim_run.log").read_text())
    skew_trim.check(tmp_path / "trim", tmp_path / "table")
    out = capsys.readouterr().out
    found = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
    assert float(found["table_error_a_ps"]) < 1e-3
    assert float(found["table_error_b_ps"]) == pytest.approx(0.5, abs=1e-3)
    assert "channel b: largest difference +0.500 ps at code 5" in out


def test_table_against_a_corner_run_of_channel_b(tmp_path, capsys):
    text = (CASES / "trim_run.log").read_text()
    lines = [line for line in text.split("\n") if not re.match(r"trim(?:level|grid|ramp|run) a ", line)]
    trim_folders(tmp_path, "\n".join(lines).replace("trimchannels a b", "trimchannels b"))
    skew_trim.check(tmp_path / "trim", tmp_path / "table")
    out = capsys.readouterr().out
    found = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
    assert list(found) == ["table_error_b_ps"]
    assert float(found["table_error_b_ps"]) == pytest.approx(0.5, abs=1e-3)


def test_check_needs_a_run_of_every_code(tmp_path):
    (tmp_path / "run.log").write_text(table_log())
    with pytest.raises(WaveformError):
        skew_trim.check(tmp_path, tmp_path)


def test_noise_deck_takes_the_corner():
    text = skew_trim.noise_deck(skew_trim.NOISE_DECK.read_text(), "/corner/header.spice", "/corner/cells.spice")
    lines = text.split("\n")
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert not any(line.startswith(".lib") or "../../circuits" in line for line in lines)
    assert skew_trim.NOISE_SUPPLY not in lines
    assert any("sparse" in line for line in lines if line.startswith(".option"))


def test_noise_deck_without_its_supply_or_with_a_foreign_include_fails():
    text = skew_trim.NOISE_DECK.read_text()
    with pytest.raises(WaveformError):
        skew_trim.noise_deck(text.replace(skew_trim.NOISE_SUPPLY, ".param vdd=1.2"), "h", "n")
    with pytest.raises(WaveformError):
        skew_trim.noise_deck(text + "\n.include other.spice\n", "h", "n")


def test_noise_log_is_read():
    found = skew_trim.echoed((CASES / "noise_run.log").read_text(), skew_trim.NOISE_FIGURES)
    assert found["comparator_noise_uv"] == pytest.approx(324.211)
    assert found["top_capacitance_n_ff"] == pytest.approx(615.132)


@pytest.mark.parametrize("damage", ["missing", "twice", "garbled", "empty"])
def test_bad_noise_logs_fail(damage):
    text = (CASES / "noise_run.log").read_text()
    if damage == "missing":
        text = text.replace("noise_window_ps", "window")
    elif damage == "twice":
        text += "comparator_noise_uv = 1\n"
    elif damage == "garbled":
        text = text.replace("= 324.211", "= 324.2.1")
    else:
        text = text.replace("= 324.211", "= ")
    with pytest.raises(WaveformError):
        skew_trim.echoed(text, skew_trim.NOISE_FIGURES)


def test_noise_estimate_known_answer():
    found = {"top_capacitance_p_ff": 600.0, "top_capacitance_n_ff": 600.0, "comparator_noise_uv": 320.0}
    noise = skew_trim.noise_estimate(found, {"a": 0.8, "b": 0.4}, 300.0)
    sampled = math.sqrt(2 * 1.380649e-23 * 300.0 / 600e-15)
    assert noise["a"] == pytest.approx((400e-6, sampled / 0.8))
    assert noise["b"] == pytest.approx((800e-6, sampled / 0.4))
    with pytest.raises(WaveformError):
        skew_trim.noise_estimate(dict(found, top_capacitance_p_ff=0.0), {"a": 0.8, "b": 0.8}, 300.0)


def blocks():
    return {"delay": TABLE, "gain": {"a": 0.8, "b": 0.8}, "offset": {"a": 1e-3, "b": -3e-3}, "sample_ps": 230.0,
            "noise": {"a": (4e-4, 1.4e-4), "b": (5e-4, 1.5e-4)}, "vref": 0.8}


def test_model_parameters():
    table = skew_trim.code_table(TABLE)
    pairs = dict(skew_trim.model_parameters(blocks(), table, injected_ps=-5.0))
    assert len(pairs) == 9 + 64
    assert pairs["offset_a"] == 1e-3 and pairs["offset_b"] == -3e-3
    assert pairs["skew_a"] == pytest.approx(230e-12)
    assert pairs["skew_b"] - pairs["skew_a"] == pytest.approx(-5e-12)
    assert pairs["delay_b_31"] == pytest.approx(table["b"][31] * 1e-12)
    assert pairs["noise_compare"] == 5e-4 and pairs["noise_sample"] == 1.5e-4
    assert pairs["gain_a"] == pairs["gain_b"] == 1.0
    equal = dict(skew_trim.model_parameters(blocks(), table, equal=True))
    assert equal["offset_a"] == equal["offset_b"] == pytest.approx(-1e-3)


def test_model_parameters_take_each_channels_conversion_gain_and_offset():
    table = skew_trim.code_table(TABLE)
    conversion = {"a": (0.998, 0.4e-3), "b": (1.004, -0.2e-3)}
    pairs = dict(skew_trim.model_parameters(blocks(), table, conversion=conversion))
    assert (pairs["gain_a"], pairs["offset_a"]) == (0.998, 0.4e-3)
    assert (pairs["gain_b"], pairs["offset_b"]) == (1.004, -0.2e-3)
    equal = dict(skew_trim.model_parameters(blocks(), table, equal=True, conversion=conversion))
    assert equal["gain_a"] == equal["gain_b"] == pytest.approx(1.001)
    assert equal["offset_a"] == equal["offset_b"] == pytest.approx(0.1e-3)
    with pytest.raises(WaveformError):
        skew_trim.model_parameters(blocks(), table, conversion={"a": (1.0, 0.0)})


def test_parameter_file_refuses_a_number_that_is_not_finite(tmp_path):
    pairs = skew_trim.model_parameters(blocks(), skew_trim.code_table(TABLE))
    skew_trim.write_parameters(tmp_path / "params.txt", pairs)
    assert (tmp_path / "params.txt").read_text().split("\n")[0] == "vref 0.8"
    with pytest.raises(WaveformError):
        skew_trim.write_parameters(tmp_path / "bad.txt", pairs + [("skew_a", float("nan"))])


def test_main_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert skew_trim.main(["skew_trim.py", "run"]) == 1
    assert skew_trim.main(["skew_trim.py"]) == 2
