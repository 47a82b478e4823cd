import math

import numpy as np
import pytest

import converter
from converter import WORD, input_frequency, input_phase, pieces, stop_time
from test_codes import bus
from waveforms import WaveformError


def test_dynamic_record_is_seven_periods_near_five_megahertz():
    assert input_frequency("dynamic") == pytest.approx(7 / 64 * 50e6)


def test_static_record_is_two_periods():
    assert input_frequency("static") == pytest.approx(3.125e6)


def test_whole_record_keeps_its_phase():
    assert input_phase("static") == pytest.approx(17)
    assert input_phase("dynamic") == pytest.approx(17)


@pytest.mark.parametrize("kind, first", [("static", 22), ("dynamic", 22), ("dynamic", 44)])
def test_piece_samples_meet_the_sine_where_the_whole_record_had_them(kind, first):
    frequency = input_frequency(kind)
    edge = 72.5e-9
    for sample in (0, 1, 9):
        piece = math.radians(input_phase(kind, first)) + 2 * math.pi * frequency * (edge + sample * WORD)
        whole = math.radians(input_phase(kind)) + 2 * math.pi * frequency * (edge + (first + sample) * WORD)
        assert math.sin(piece) == pytest.approx(math.sin(whole), abs=1e-9)
    assert input_phase(kind, first) != pytest.approx(input_phase(kind), abs=1)


def test_stop_leaves_two_words_after_the_record():
    assert stop_time(32) == pytest.approx(744e-9)
    assert stop_time(22) == pytest.approx(544e-9)


def test_pieces_start_on_channel_a_and_cover_the_record():
    assert pieces(64, 1) == [(0, 64)]
    assert pieces(64, 4) == [(0, 16), (16, 16), (32, 16), (48, 16)]
    assert pieces(64, 3) == [(0, 22), (22, 22), (44, 20)]


@pytest.mark.parametrize("count, number", [(64, 0), (64, 33), (63, 1)])
def test_impossible_split_fails(count, number):
    with pytest.raises(WaveformError):
        pieces(count, number)


@pytest.mark.parametrize("value", ["x", "-2", "", "0"])
def test_garbled_piece_count_fails(monkeypatch, value):
    monkeypatch.setenv("PIECES", value)
    with pytest.raises(WaveformError):
        converter.dynamic()


def pwl_levels(line, times):
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return np.interp(times, numbers[0::2], numbers[1::2])


def pin_code(lines, time):
    return sum(int(pwl_levels(line, [time])[0] > 0.6) << bit for bit, line in enumerate(lines))


def test_clip_record_is_two_volts_peak_to_peak():
    assert 2 * converter.RECORDS["clip"]["amplitude"] * 0.8 == pytest.approx(2.0)


def test_fixed_trim_pins_hold_their_code():
    lines = converter.trim_sources("a", 22, 1.2)
    assert [line.split()[0] for line in lines] == [f"vtrim_a{bit}" for bit in range(5)]
    assert pin_code(lines, 5e-9) == 0
    assert pin_code(lines, 10e-9) == pin_code(lines, 400e-9) == 22


def test_toggles_alternate_codes_on_both_sides_of_every_other_edge():
    edges = [100e-9 + 20e-9 * index for index in range(8)]
    steps = converter.toggle_steps(edges[::-1])
    assert [code for _, code in steps] == [15, 16, 15, 16, 15]
    assert [time for time, _ in steps[1:]] == pytest.approx([99.75e-9, 140.25e-9, 199.75e-9, 240.25e-9])
    lines = converter.trim_sources("b", steps, 1.2)
    assert [pin_code(lines, time) for time in (90e-9, 110e-9, 150e-9, 210e-9, 250e-9)] == [15, 16, 15, 16, 15]


def test_toggles_reach_both_channels_edges():
    edges = [100e-9 + 20e-9 * index for index in range(17)]
    changes = [round((time - 100e-9) / 20e-9) for time, _ in converter.toggle_steps(edges)[1:]]
    assert changes == [0, 2, 4, 6, 8, 9, 11, 13, 15]


def test_carry_passes_through_other_codes_within_half_a_nanosecond():
    lines = converter.trim_sources("a", [(0.0, 15), (100e-9, 16)], 1.2)
    crossings = [100e-9 + (bit - 2) * converter.BIT_SKEW + converter.TRIM_EDGE / 2 for bit in range(5)]
    passing = [pin_code(lines, time) for time in (99.8e-9, 99.97e-9, 100.06e-9, 100.12e-9, 100.2e-9)]
    assert passing == [15, 14, 8, 0, 16]
    for bit, line in enumerate(lines):
        assert pwl_levels(line, [crossings[bit]])[0] == pytest.approx(0.6)
    assert max(abs(time - 100e-9) for time in crossings) < 0.5e-9


@pytest.mark.parametrize("steps", [[(1e-9, 15)], [(0.0, 15), (5e-9, 16)], [(0.0, 15), (50e-9, 16), (50.5e-9, 15)],
                                   [(0.0, 15), (50e-9, 32)], [(0.0, -1)], []])
def test_impossible_trim_steps_fail(steps):
    with pytest.raises(WaveformError):
        converter.trim_sources("a", steps, 1.2)


def toggled_table(offset, edges=(100e-9, 120e-9)):
    time = np.arange(0, 200e-9, 10e-12)
    table = {"time": time}
    for channel in "ab":
        for bit, line in enumerate(converter.trim_sources(channel, converter.toggle_steps(np.add(edges, offset)), 1.2)):
            table[f"trim_{channel}{bit}"] = pwl_levels(line, time)
    return table


def test_toggle_reach_from_the_nearest_edge():
    reach, crossed = converter.toggle_reach(toggled_table(0.0), 1.2, [60e-9, 100e-9, 120e-9])
    assert crossed == 20
    assert reach == pytest.approx(0.25e-9 + 2 * converter.BIT_SKEW + converter.TRIM_EDGE / 2, abs=15e-12)


def test_toggle_far_from_an_edge_is_seen():
    reach, _ = converter.toggle_reach(toggled_table(2e-9), 1.2, [120e-9, 100e-9])
    assert reach > 1.5e-9


def test_toggle_reach_needs_edges_and_toggles():
    with pytest.raises(WaveformError):
        converter.toggle_reach(toggled_table(0.0), 1.2, [])
    with pytest.raises(WaveformError):
        converter.toggle_reach(toggled_table(0.0, edges=()), 1.2, [100e-9])


class Started:
    def __init__(self, trims):
        self.trims = trims

    def poll(self):
        return 0


def converter_table(trims, code_of, edge_shift=0.0):
    """Outputs of a 16-word run with the sampling edges 20 ns apart and each word 25 ns after its edge."""
    time = np.arange(0, converter.stop_time(16), 20e-12)
    table = {"time": time, "vinp_src": 0.6 + 0.3 * np.sin(2e7 * time)}
    table["vinn_src"] = 1.2 - table["vinp_src"]
    for name, first in (("smp_a", 62.3e-9), ("smp_b", 82.3e-9)):
        table[name] = np.where((time - first - edge_shift) % 40e-9 < 20e-9, 0.0, 1.2)
    table["valid"], table["channel"] = np.zeros_like(time), np.zeros_like(time)
    for bit in range(8):
        table[f"data{bit}"] = np.zeros_like(time)
    for word in range(17):
        inside = (time >= 87.3e-9 + word * 20e-9) & (time < 91.3e-9 + word * 20e-9)
        table["valid"][inside], table["channel"][inside] = 1.2, 1.2 * (word % 2)
        for bit in range(8):
            table[f"data{bit}"][inside] = 1.2 * (code_of(word) >> bit & 1)
    for channel, steps in zip("ab", trims):
        for bit, line in enumerate(converter.trim_sources(channel, steps, 1.2)):
            table[f"trim_{channel}{bit}"] = pwl_levels(line, time)
    for name, first in (("a", 62.3e-9), ("b", 82.3e-9)):
        code = 16
        aux = np.full(time.size, code)
        for load in np.arange(first + edge_shift + 8e-9, time[-1], 40e-9):
            now, before = (pin_code_of([pwl_levels_of(table, name, bit) for bit in range(5)], time, when)
                           for when in (load - 6e-9, load - 10e-9))
            code = now if now == before else code
            aux[time >= load] = code
        for bit in range(5):
            table[f"aux_{name}{bit}"] = 1.2 * (aux >> bit & 1)
    return table


def pwl_levels_of(table, channel, bit):
    return table[f"trim_{channel}{bit}"]


def pin_code_of(levels, time, when):
    return sum(int(np.interp(when, time, level) > 0.6) << bit for bit, level in enumerate(levels))


def run_toggle(monkeypatch, tmp_path, toggled_code, edge_shift=0.0):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(converter, "launch", lambda kind, folder, trims: Started(trims))

    def collect(started, folder):
        code = started.trims[0]
        if isinstance(code, int):
            return converter_table(started.trims, lambda word: 100 + word + (code == 16) * (word == 5)), ""
        return converter_table(started.trims, toggled_code, edge_shift), ""

    monkeypatch.setattr(converter, "collect", collect)
    converter.toggle()


def test_toggled_run_inside_the_fixed_runs_is_undisturbed(monkeypatch, tmp_path, capsys):
    run_toggle(monkeypatch, tmp_path, lambda word: 100 + word + (word == 5))
    printed = capsys.readouterr().out
    assert "disturbed_words = 0\n" in printed and "disturbed_codes = 0\n" in printed
    assert "fixed_code_spread = 1\n" in printed
    assert "aux_stray_words = 0\n" in printed
    assert int(printed.split("aux_switched_words = ")[1].split()[0]) >= 4
    assert float(printed.split("toggle_reach_ns = ")[1].split()[0]) < 0.5


def test_toggled_run_finds_a_word_two_codes_off(monkeypatch, tmp_path, capsys):
    run_toggle(monkeypatch, tmp_path, lambda word: 100 + word + 2 * (word == 7))
    printed = capsys.readouterr().out
    assert "disturbed_words = 1\n" in printed and "disturbed_codes = 2\n" in printed


def test_toggles_away_from_the_edges_fail(monkeypatch, tmp_path):
    with pytest.raises(WaveformError, match="crossings"):
        run_toggle(monkeypatch, tmp_path, lambda word: 100 + word, edge_shift=0.8e-9)


def test_toggled_words_that_do_not_line_up_fail(monkeypatch, tmp_path):
    with pytest.raises(WaveformError, match="line up"):
        run_toggle(monkeypatch, tmp_path, lambda word: 100 + word, edge_shift=3e-9)


def aux_table(codes_a, codes_b, loads):
    time = np.arange(0, 100e-9, 0.1e-9)
    table = {"time": time}
    for name, codes in (("a", codes_a), ("b", codes_b)):
        aux = np.select([time < load for load in loads], codes[:-1], codes[-1])
        for bit in range(5):
            table[f"aux_{name}{bit}"] = 1.2 * (aux >> bit & 1)
    return table


def test_aux_code_read_at_each_words_sampling_instant():
    table = aux_table([15, 16, 15], [16, 16, 31], [30e-9, 60e-9])
    aux = converter.aux_codes(table, 1.2, [0, 1, 0, 1, 0, 1], [10e-9, 20e-9, 40e-9, 50e-9, 70e-9, 80e-9])
    assert list(aux) == [15, 16, 16, 16, 15, 31]
    assert converter.aux_switches(aux, [0, 1, 0, 1, 0, 1]) == (3, 1)


def test_aux_switches_in_either_order():
    channels = [0, 1, 0, 1]
    assert converter.aux_switches([15, 16, 16, 16], channels) == converter.aux_switches([16, 16, 15, 16], channels) == (1, 0)


def test_aux_codes_need_every_enable():
    table = aux_table([15, 16, 15], [16, 16, 31], [30e-9, 60e-9])
    del table["aux_b3"]
    with pytest.raises(WaveformError):
        converter.aux_codes(table, 1.2, [0, 1], [10e-9, 20e-9])


def record_deck_lines(monkeypatch, tmp_path, kind, **options):
    """Lines of a record's deck, written with an empty header and core."""
    for name, text in (("HEADER", "* empty\n"), ("NETLIST", ".subckt core a b\n.ends\n")):
        (tmp_path / name).write_text(text)
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name))
    return converter.deck(kind, "tt", 1.2, 0.8, 16, 16, tmp_path, **options).split("\n")


@pytest.mark.parametrize("kind, reltol", [("static", "0.0003"), ("clip", "0.0001"), ("dynamic", "0.001"), ("power", "0.001")])
def test_each_record_sets_its_tolerance(monkeypatch, tmp_path, kind, reltol):
    lines = record_deck_lines(monkeypatch, tmp_path, kind)
    assert [line for line in lines if line.startswith("option reltol")] == [f"option reltol={reltol}"]


@pytest.mark.parametrize("kind, lines", [("static", ["option rshunt=1e+12"]), ("clip", []), ("dynamic", []), ("power", [])])
def test_only_the_static_record_sets_a_shunt(monkeypatch, tmp_path, kind, lines):
    deck = record_deck_lines(monkeypatch, tmp_path, kind)
    assert [line for line in deck if line.startswith("option rshunt")] == lines


def start_table(codes, vid=0.1, words=range(6), smp_a_first=36.5e-9):
    """Outputs from reset: A samples at 36.5 ns and B at 56.5 ns, every 40 ns, each word 32 ns after its edge."""
    words = list(words)
    table = bus([68.5e-9 + word * 20e-9 for word in words], [codes[word] for word in words], [word % 2 for word in words])
    time = table["time"]
    table["vinp_src"], table["vinn_src"] = np.full(time.size, 0.6 + vid / 2), np.full(time.size, 0.6 - vid / 2)
    for name, first in (("smp_a", smp_a_first), ("smp_b", 56.5e-9)):
        table[name] = np.where((time > first - 8e-9) & ((time - first) % 40e-9 > 32e-9), 1.2, 0.0)
    return table


@pytest.mark.parametrize("first, second", [(144, 147), (147, 144), (140, 144)])
def test_first_words_read_against_their_inputs(first, second):
    codes, channels, instants, vid = converter.first_words(start_table([first, second, 144, 144, 144, 144]), 1.2)
    assert list(codes) == [first, second] and list(channels) == [0, 1]
    assert instants == pytest.approx([36.5e-9, 56.5e-9], abs=30e-12)
    assert converter.code_error_lsb(codes, vid, 0.8) == pytest.approx(3.5)


def test_first_words_leave_the_record_alone():
    table = start_table([0, 255, 144, 145, 146, 147])
    assert list(converter.first_words(table, 1.2)[0]) == [0, 255]
    assert list(converter.converted(table, 1.2, 0.8, 4)[0]) == [144, 145, 146, 147]


@pytest.mark.parametrize("words", [[1, 2, 3, 4, 5], [0, 2, 3, 4, 5], [2, 3, 4, 5]])
def test_missing_first_word_fails(words):
    with pytest.raises(WaveformError, match="first word"):
        converter.first_words(start_table([144] * 6, words=words), 1.2)


def test_first_word_without_a_sampling_edge_fails():
    with pytest.raises(WaveformError, match="sampling edge"):
        converter.first_words(start_table([144] * 6, smp_a_first=76.5e-9), 1.2)


def test_full_scale_runs_are_slow():
    assert input_frequency("first") == pytest.approx(1.5625e6)


@pytest.mark.parametrize("top, sign", [(True, 1), (False, -1)])
@pytest.mark.parametrize("instant", [36.7e-9, 52e-9])
def test_end_phase_puts_the_top_or_the_bottom_on_the_instant(top, sign, instant):
    frequency = input_frequency("first")
    def sine(time):
        return math.sin(math.radians(converter.end_phase("first", top, instant)) + 2 * math.pi * frequency * time)
    assert sine(instant) == pytest.approx(sign, abs=1e-12)
    assert sign * sine(instant + 20e-9) == pytest.approx(math.cos(2 * math.pi * frequency * 20e-9))
    assert sign * sine(instant + 20e-9) < 0.99


def test_full_scale_deck_puts_the_top_on_a_first_sample(monkeypatch, tmp_path):
    phase = converter.end_phase("first", True)
    lines = record_deck_lines(monkeypatch, tmp_path, "first", count=0, phase=phase)
    assert f"vinp vinp_src 0 sin(0.6 0.396 1562500 0 0 {phase:.9g})" in lines
    assert "tran 100p 1.04e-07" in lines


def test_first_words_of_a_run_that_stops_before_the_record():
    table = start_table([251, 4], words=range(2))
    codes, channels, instants, _ = converter.first_words(table, 1.2)
    assert list(codes) == [251, 4] and list(channels) == [0, 1]
    assert instants == pytest.approx([36.5e-9, 56.5e-9], abs=30e-12)


@pytest.mark.parametrize("top, bottom", [((254, 254), (1, 1)), ((250, 254), (1, 1)), ((254, 254), (1, 5))])
def test_full_scale_bench_reports_the_worse_run(monkeypatch, capsys, tmp_path, top, bottom):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    codes = {"top": top, "bottom": bottom}
    sign = {"top": 1, "bottom": -1}
    monkeypatch.setattr(converter, "launch", lambda kind, where, **options: where.name)
    monkeypatch.setattr(converter, "collect", lambda name, where: (start_table(codes[name], vid=sign[name] * 0.7920,
                                                                               words=range(2)), ""))
    converter.first()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = {name: max(abs(code + 0.5 - (128 + sign[name] * 0.7920 / (1.6 / 256))) for code in codes[name]) for name in codes}
    assert float(printed["first_word_top_lsb"]) == pytest.approx(expected["top"], abs=1e-4)
    assert float(printed["first_word_bottom_lsb"]) == pytest.approx(expected["bottom"], abs=1e-4)
    assert float(printed["first_word_error_lsb"]) == pytest.approx(max(expected.values()), abs=1e-4)


LSB = 2 * 0.8 / 256


def level_table(codes, helds, vid=0.1, swap=False, strobes=8, top_gain=0.75, threshold=0.0):
    """A dc run's first words, each channel strobed every 4 ns from 2 ns after its sample, with
    topn - topp before each strobe at top_gain times (held input - trial level) plus the threshold."""
    table = start_table(codes, vid=vid, words=range(2))
    time = table["time"]
    for name, first, code, held in (("a", 36.5e-9, codes[0], helds[0]), ("b", 56.5e-9, codes[1], helds[1])):
        table[f"strobe_{name}"] = np.zeros_like(time)
        difference = np.zeros_like(time)
        for place, trial in enumerate(converter.trials(code)[:strobes]):
            at = first + 2e-9 + 4e-9 * place
            table[f"strobe_{name}"][(time >= at) & (time < at + 1e-9)] = 1.2
            difference[(time >= at - 3.5e-9) & (time < at + 0.5e-9)] = top_gain * (held - (trial - 128) * LSB) + threshold
        plates = (np.full(time.size, 0.43), 0.43 + difference)
        table[f"topp_{name}"], table[f"topn_{name}"] = plates[::-1] if swap else plates
    return table


def test_trials_of_a_word():
    assert converter.trials(0b10110011) == [128, 192, 160, 176, 184, 180, 178, 179]
    assert converter.trials(0) == [128, 64, 32, 16, 8, 4, 2, 1]


@pytest.mark.parametrize("code, position", [(101, 101.38), (100, 100.58), (255, 255.9), (0, 0.2)])
def test_held_input_from_the_top_plates(code, position):
    held = (position - 128) * LSB
    table = level_table([code, 128], [held, 0.5 * LSB], top_gain=0.74, threshold=0.1e-3)
    assert converter.held_input(table, 1.2, 0.8, code, 0, 36.5e-9, 0.1e-3) == pytest.approx(held, rel=1e-9)


def test_held_input_of_channel_b_reads_its_own_plates():
    table = level_table([101, 100], [-26.62 * LSB, -27.3 * LSB])
    assert converter.held_input(table, 1.2, 0.8, 100, 1, 56.5e-9, 0.0) == pytest.approx(-27.3 * LSB)


def test_held_input_on_swapped_top_plates_fails():
    table = level_table([101, 128], [-26.62 * LSB, 0.5 * LSB], swap=True)
    with pytest.raises(WaveformError, match="implausible"):
        converter.held_input(table, 1.2, 0.8, 101, 0, 36.5e-9, 0.0)


def test_held_input_of_a_word_that_its_plates_do_not_hold_fails():
    table = level_table([101, 128], [-26.62 * LSB, 0.5 * LSB])
    with pytest.raises(WaveformError, match="codes where the word reads"):
        converter.held_input(table, 1.2, 0.8, 101, 0, 36.5e-9, 5e-3)


def test_held_input_without_its_eighth_strobe_fails():
    table = level_table([101, 128], [-26.62 * LSB, 0.5 * LSB], strobes=7)
    with pytest.raises(WaveformError, match="strobes"):
        converter.held_input(table, 1.2, 0.8, 101, 0, 36.5e-9, 0.0)


def test_held_input_without_top_plates_fails():
    table = level_table([101, 128], [-26.62 * LSB, 0.5 * LSB])
    del table["topn_a"]
    with pytest.raises(WaveformError, match="topn_a"):
        converter.held_input(table, 1.2, 0.8, 101, 0, 36.5e-9, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_conversion_line_in_either_order(order):
    points = [(-0.5, -0.5 * 1.002 + 0.6e-3), (0.5, 0.5 * 1.002 + 0.6e-3)][::order]
    gain, offset = converter.conversion_line(points)
    assert gain == pytest.approx(1.002) and offset == pytest.approx(0.6e-3)


@pytest.mark.parametrize("points", [[(0.5, 0.5)], [(0.5, 0.5), (0.5, 0.6)], [(0.5, 0.5), (-0.5, float("nan"))], [(0.5,), (0.1,)]])
def test_conversion_line_without_two_inputs_fails(points):
    with pytest.raises(WaveformError):
        converter.conversion_line(points)


def write_waves(folder, table):
    folder.mkdir(parents=True)
    names = list(table)
    np.savetxt(folder / "waves.txt", np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


def test_conversion_parts_find_each_channels_gain_and_offset(tmp_path, capsys):
    """Words and top plates of channels whose held inputs follow a known line, at the two dc levels."""
    lines = {"a": (0.999, 0.6e-3), "b": (1.003, -0.4e-3)}
    blocks = {"noise_figures": {"comparator_offset_uv": 50.0}}
    for index, level in enumerate(converter.DC_LEVELS_LSB):
        vid = level * LSB
        helds = [lines[name][0] * vid + lines[name][1] for name in "ab"]
        codes = [int(np.floor(held / LSB + 128)) for held in helds]
        write_waves(tmp_path / f"level{index}", level_table(codes, helds, vid=vid, top_gain=0.76, threshold=50e-6))
    found = converter.conversion_parts(tmp_path, blocks, 1.2, 0.8)
    for name in "ab":
        assert found[name] == pytest.approx(lines[name], rel=1e-6, abs=1e-9)
    assert "conversion_offset_b_mv = -0.4" in capsys.readouterr().out


def test_level_deck_holds_a_dc_input_and_reads_the_top_plates(monkeypatch, tmp_path):
    lines = record_deck_lines(monkeypatch, tmp_path, "level", count=0, level=80.5 * LSB)
    assert "vinp vinp_src 0 dc 0.8515625" in lines and "vinn vinn_src 0 dc 0.3484375" in lines
    assert "option reltol=0.001" in lines
    assert any(line.startswith("save ") and "v(xadc.topn_b)" in line and "v(xadc.strobe_a)" in line for line in lines)
