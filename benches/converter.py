#!/usr/bin/env python3
"""Usage: converter.py static|first|dynamic|power|clip|toggle"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import fingers
import flow
import skew_trim
from codes import code_error_lsb, dac_residue_lsb, disturbed_words, fold_back_codes, ideal_code, sampling_instants, words
from codes import BITS, LEVELS, line_fit, lsb, residue_by_bit, strobe_positions, strobes_after
from spectrum import sndr_db
from waveforms import WaveformError, crossings, figure, finish_together, ngspice_trouble, read_table, value_at

ROOT = Path(__file__).resolve().parents[1]
UPPER_LEVELS = ["channel", "skewtrim_adc"]
CLOCK = 4e-9
WORD = 20e-9
# the record starts at channel A's second sample, 76.7 ns at tt, and B's first lies near 57 ns
SETTLE = 64e-9
PHASE = 17

# The static record reads the codes, the top plates and the residue. Against a reltol 1e-5
# reference, 3e-4 kept every code and held those figures within their bars at ss_cold, ff_hot and
# mismatch sample 1, while 1e-3 moved two codes (doc/simulator_settings.rst, Static record against
# a converged reference). At 3e-4 mismatch sample 1 stopped at 47 ns with "timestep too small"
# (doc/failures.rst), and 1 Tohm from every node to ground (rshunt), which moves a held top plate
# by less than a microvolt over a conversion, lets it run through. The over-range record was not
# compared and stays at 1e-4.
RECORDS = {
    "static": {"samples": 32, "cycles": 2, "amplitude": 0.99, "reltol": 3e-4, "rshunt": 1e12},
    "dynamic": {"samples": 64, "cycles": 7, "amplitude": 0.95, "reltol": 1e-3},
    "power": {"samples": 8, "cycles": 7, "amplitude": 0.95, "reltol": 1e-3},
    "clip": {"samples": 16, "cycles": 3, "amplitude": 1.25, "reltol": 1e-4},
    "toggle": {"samples": 16, "cycles": 7, "amplitude": 0.95, "reltol": 1e-3},
    # The first words after reset near either end of full scale: a 1.5625 MHz sine at 99% of full
    # scale with its top, or its bottom, on channel A's first sampling instant, and channel B's first
    # sample 20 ns later at 97%. Each run stops after B's first word. It keeps the configuration's
    # reltol of 1e-4, since the static record's 3e-4 was judged on the record alone.
    "first": {"samples": 0, "frequency": 1.5625e6, "amplitude": 0.99, "reltol": 1e-4},
    # Each channel's conversion gain and offset for the model: the converter with a dc input, each
    # run stopping after both channels' first words. Against a reltol 1e-5 reference at tt, 1e-3 read
    # the offsets within 0.015 mV and the gains within 4e-5, under 0.01 LSB at full scale, in 0.24
    # times the CPU time (doc/simulator_settings.rst, Conversion gain and offset runs).
    "level": {"samples": 0, "reltol": 1e-3},
}

# dc inputs of the level runs, in LSB from mid-scale; each in the middle of a code, so that the
# last decision of its word lies half an LSB from its threshold
DC_LEVELS_LSB = (-80.5, 80.5)
# the top plates are read this long before the strobe of a decision, ahead of its kickback
READ_BEFORE = 0.1e-9

# channel A's first sampling instant (36.8 ns at ss_cold); at 1.5625 MHz a nanosecond either side
# moves the input by 0.02% of full scale at the top of the sine
FIRST_SAMPLE_A = 36.8e-9

# trim toggling: the two codes, the toggle offsets from a sampling edge, and the spread of the bits
TOGGLE_CODES = (15, 16)
TOGGLE_OFFSETS = (-0.25e-9, 0.25e-9)
BIT_SKEW = 50e-12
TRIM_EDGE = 50e-12
TOGGLE_REACH = 0.5e-9


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise WaveformError(f"SIGNOFF_{name} is not set; run this through signoff")
    return value


def input_frequency(kind):
    """Coherent input: exactly `cycles` periods in the record, one word every 20 ns; or the record's own frequency."""
    record = RECORDS[kind]
    if "frequency" in record:
        return record["frequency"]
    return record["cycles"] / (record["samples"] * WORD)


def end_phase(kind, top, instant=FIRST_SAMPLE_A):
    """Degrees at time 0 that put the top (or the bottom) of the input sine on `instant`."""
    return ((90 if top else 270) - 360 * input_frequency(kind) * instant) % 360


def input_phase(kind, first=0):
    """Degrees at time 0 that put sample `first` of the record on the record's first sampling edge."""
    return (PHASE + 360 * input_frequency(kind) * first * WORD) % 360


def stop_time(count):
    return SETTLE + count * WORD + 2 * WORD


def pieces(count, number):
    """(first sample, samples) of each piece; every piece starts on channel A, so its size is even."""
    pairs = count // 2
    if count % 2 or not 1 <= number <= pairs:
        raise WaveformError(f"{count} samples do not split into {number} pieces starting on channel A")
    sizes = [2 * (pairs // number + (index < pairs % number)) for index in range(number)]
    firsts = np.cumsum([0] + sizes[:-1])
    return [(int(first), size) for first, size in zip(firsts, sizes)]


def plate_nodes(channel):
    return [f"xadc.b{side}{channel}{bit}" for side in "pn" for bit in range(8, -1, -1)]


def logic_wrapper(folder):
    """The d_cosim wrapper with its compiled logic linked into the run folder, since ngspice lowers the case of sim_args."""
    compiled = ROOT / "build" / "logic" / "sar_ctrl_cosim.vvp"
    if not compiled.is_file():
        raise WaveformError(f"missing {compiled}; run make first")
    link = folder / "sar_ctrl_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)
    text = (ROOT / "circuits" / "sar_ctrl_cosim.spice").read_text()
    if "$ROOT/build/logic/sar_ctrl_cosim.vvp" not in text:
        raise WaveformError("circuits/sar_ctrl_cosim.spice no longer loads $ROOT/build/logic/sar_ctrl_cosim.vvp")
    (folder / "logic.spice").write_text(text.replace("$ROOT/build/logic/sar_ctrl_cosim.vvp", "./sar_ctrl_cosim.vvp"))
    return folder / "logic.spice"


def trim_sources(channel, steps, vdd):
    """PWL sources of one channel's trim pins from a code, or from (time, code) steps whose first time is 0.

    The pins rise with the supply to the first code by 10 ns. Each later step moves
    bit k at its time plus (k - 2) times BIT_SKEW, so a carry passes through other codes.
    """
    steps = [(0.0, steps)] if isinstance(steps, (int, np.integer)) else list(steps)
    times = [time for time, _ in steps]
    if not steps or times[0] != 0 or any(later - earlier <= 1e-9 for earlier, later in zip(times, times[1:])):
        raise WaveformError("trim steps must start at time 0 and lie more than 1 ns apart")
    if times[1:] and times[1] < 11e-9:
        raise WaveformError("a trim step comes before the supply is up")
    if any(not 0 <= code < 32 for _, code in steps):
        raise WaveformError("a trim code lies outside 0 to 31")
    lines = []
    for bit in range(5):
        def level(code):
            return vdd if code >> bit & 1 else 0
        points = [(0.0, 0), (10e-9, level(steps[0][1]))]
        for (_, old), (time, new) in zip(steps, steps[1:]):
            if level(old) != level(new):
                edge = time + (bit - 2) * BIT_SKEW
                points += [(edge, level(old)), (edge + TRIM_EDGE, level(new))]
        text = " ".join(f"{time:.12g} {value:g}" for time, value in points)
        lines.append(f"vtrim_{channel}{bit} trim_{channel}{bit} 0 pwl({text})")
    return lines


def toggle_steps(edges, codes=TOGGLE_CODES):
    """Steps that swap between the two codes near every other edge, alternately before and after it.

    The logic loads a channel's aux enables only from a code that has stood for two
    clocks, so a swap at a channel's own sampling edge misses that channel's next
    load, and a swap at every edge would leave each channel at one code. The swaps
    sit at the even edges in the first half and at the odd edges in the second, so
    each channel's own edges are toggled in one half and its code alternates from
    word to word in the other.
    """
    edges = sorted(edges)
    steps = [(0.0, codes[0])]
    for index, edge in enumerate(edges):
        if index % 2 == (2 * index >= len(edges)):
            steps.append((edge + TOGGLE_OFFSETS[(len(steps) - 1) % len(TOGGLE_OFFSETS)], codes[len(steps) % 2]))
    return steps


def input_sources(kind, vref, first, phase, level):
    """The two input sources: a sine of the record, or with `level` a differential dc input in V."""
    if level is not None:
        return [f"vinp vinp_src 0 dc {0.6 + level / 2:.9g}", f"vinn vinn_src 0 dc {0.6 - level / 2:.9g}"]
    fin = input_frequency(kind)
    phase = input_phase(kind, first) if phase is None else phase
    amplitude = RECORDS[kind]["amplitude"] * vref / 2
    return [f"vinp vinp_src 0 sin(0.6 {amplitude:g} {fin:.9g} 0 0 {phase:.9g})",
            f"vinn vinn_src 0 sin(0.6 {-amplitude:g} {fin:.9g} 0 0 {phase:.9g})"]


def deck(kind, corner, vdd, vref, trim_a, trim_b, folder, first=0, count=None, phase=None, level=None):
    record = RECORDS[kind]
    stop = stop_time(record["samples"] if count is None else count)
    pins = trim_sources("a", trim_a, vdd) + trim_sources("b", trim_b, vdd)
    saves = ["data%d" % bit for bit in range(8)] + ["valid", "channel", "vinp_src", "vinn_src", "xadc.smp_a", "xadc.smp_b"]
    measures = []
    if kind in ("static", "clip", "level"):
        saves += ["xadc.strobe_a", "xadc.strobe_b", "xadc.topp_a", "xadc.topn_a", "xadc.topp_b", "xadc.topn_b"]
    if kind == "static":
        saves += plate_nodes("a") + plate_nodes("b")
    if kind == "toggle":
        saves += [f"{pin}_{channel}{bit}" for pin in ("trim", "xadc.aux") for channel in "ab" for bit in range(5)]
    if kind == "power":
        start, end = SETTLE, SETTLE + 8 * WORD
        measures = [f"meas tran supply_a avg i(vsupply) from={start:g} to={end:g}",
                    f"meas tran reference_a avg i(vreference) from={start:g} to={end:g}"]
    includes = [setting("HEADER"), fingers.merged_copy(setting("NETLIST"), folder)]
    includes += [ROOT / "circuits" / f"{name}.spice" for name in UPPER_LEVELS]
    includes += [logic_wrapper(folder), ROOT / "build" / "logic" / f"bridges_{corner}.inc"]
    missing = [str(path) for path in includes if not Path(path).is_file()]
    if missing:
        raise WaveformError(f"missing {', '.join(missing)}; run make first")
    text = [f"* converter {kind} at {corner}"]
    text += [f'.include "{path}"' for path in includes]
    text += [
        "",
        "* supply ramp, references through 5 ohm, clock and input through 50 ohm",
        f"vsupply supply 0 pwl(0 0 1n 0 11n {vdd:g})",
        "rsupply supply vdd 0.5",
        f"vreference reference 0 pwl(0 0 1n 0 11n {vref:g})",
        "rreference reference vref 5",
        "vcommon common 0 pwl(0 0 1n 0 11n 0.6)",
        "rcommon common vcm 5",
        f"vclock clock 0 pulse(0 {vdd:g} 0.5n 40p 40p {CLOCK / 2 - 40e-12:g} {CLOCK:g})",
        "rclock clock clk 50",
        f"vreset reset 0 pwl(0 0 20n 0 20.1n {vdd:g})",
        "rreset reset rst_n 1k",
        *pins,
        *input_sources(kind, vref, first, phase, level),
        "rinp vinp_src vinp 50",
        "rinn vinn_src vinn 50",
        "xadc vinp vinn vref vcm clk rst_n " + " ".join(f"trim_a{bit}" for bit in range(4, -1, -1)) + " "
        + " ".join(f"trim_b{bit}" for bit in range(4, -1, -1)) + " " + " ".join(f"data{bit}" for bit in range(7, -1, -1))
        + " valid channel vdd 0 skewtrim_adc",
        "",
        ".control",
        "* ngspice tightens trtol to 1 for any a-device, which made the first converter runs 2.6 times slower",
        "set xtrtol=7",
        f"option reltol={record['reltol']:g}",
        *([f"option rshunt={record['rshunt']:g}"] if "rshunt" in record else []),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(f"v({node})" for node in saves) + (" i(vsupply) i(vreference)" if kind == "power" else ""),
        f"tran 100p {stop:g}",
        *measures,
        "wrdata waves.txt " + " ".join(f"v({node})" for node in saves),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def supplies():
    return float(setting("VDD")), float(setting("VREF", "0.8"))


def launch(kind, folder, first=0, count=None, trims=None, phase=None, level=None):
    vdd, vref = supplies()
    if trims is None:
        trims = int(os.environ.get("TRIM_A", "16")), int(os.environ.get("TRIM_B", "16"))
    trim_a, trim_b = trims
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "converter.sp").write_text(deck(kind, setting("CORNER"), vdd, vref, trim_a, trim_b, folder, first, count, phase, level))
    with open(folder / "converter.log", "w") as output:
        return subprocess.Popen(["ngspice", "-b", "converter.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)


def waves(folder):
    """The waveforms of a run, named as in the converter."""
    return {name.replace("v(", "").rstrip(")").replace("xadc.", ""): value for name, value in read_table(folder / "waves.txt").items()}


def collect(process, folder):
    status = process.wait()
    log = folder / "converter.log"
    text = log.read_text(errors="replace")
    trouble = ngspice_trouble(text)
    if status or trouble:
        print("\n".join(trouble[:20]))
        raise WaveformError(f"ngspice failed (exit {status}); see {log}")
    return waves(folder), text


def run_together(kind, runs):
    """Tables of runs of one record started at once, each given as (folder, launch options).

    If one run fails, the others are stopped.
    """
    started = [launch(kind, folder, **options) for folder, options in runs]
    return finish_together(started, lambda index, process: collect(process, runs[index][0])[0])


def simulate(kind):
    folder = Path(setting("DIR"))
    table, text = collect(launch(kind, folder), folder)
    return (table, text) + supplies()


def sampled_words(table, vdd):
    """Code, channel and sampling instant of every word, and which words belong to the record after the start-up."""
    times, codes, channels = words(table, vdd)
    instants = sampling_instants(table, vdd, times, channels)
    return codes, channels, instants, np.isfinite(instants) & (instants > SETTLE - 5e-9)


def converted(table, vdd, vref, count):
    codes, channels, instants, keep = sampled_words(table, vdd)
    codes, channels, instants = codes[keep], channels[keep], instants[keep]
    if len(codes) < count:
        raise WaveformError(f"only {len(codes)} words after the start-up, {count} needed")
    if np.any(channels[:-1] == channels[1:]):
        raise WaveformError("the channels do not alternate")
    vid = value_at(table["time"], table["vinp_src"] - table["vinn_src"], instants[:count])
    return codes[:count], channels[:count], instants[:count], vid


def first_words(table, vdd):
    """Code, channel, instant and input of the words before the record (every word of a run that stops
    before the record), which must be A's first word and then B's."""
    codes, channels, instants, recorded = sampled_words(table, vdd)
    early = np.cumsum(recorded) == 0
    if list(channels[early]) != [0, 1]:
        raise WaveformError(f"channels {list(channels[early])} before the record, where A's first word and B's were expected")
    if not np.all(np.isfinite(instants[early])):
        raise WaveformError("a first word has no sampling edge")
    vid = value_at(table["time"], table["vinp_src"] - table["vinn_src"], instants[early])
    return codes[early], channels[early], instants[early], vid


def static():
    table, _, vdd, vref = simulate("static")
    codes, channels, instants, vid = converted(table, vdd, vref, RECORDS["static"]["samples"])
    print_words(codes, channels, instants, vid, vref)
    figure("code_error_lsb", code_error_lsb(codes, vid, vref))
    first = first_words(table, vdd)
    print_words(*first, vref, label="first word")
    figure("first_word_error_lsb", code_error_lsb(first[0], first[3], vref))
    static_parts(codes, channels, vid, vref)
    time = table["time"]
    residue, by_bit = [], {}
    figure("top_min_v", lowest_top_plate(table, vdd))
    for channel in "ab":
        strobes, places = record_strobes(table, vdd, channel)
        sides = [np.column_stack([value_at(time, table[f"b{side}{channel}{bit}"], strobes) for bit in range(8, -1, -1)]) for side in "pn"]
        residue.append(dac_residue_lsb(sides[0], sides[1], vref))
        for bit, value in residue_by_bit(sides[0], sides[1], places, vref).items():
            by_bit[bit] = max(by_bit.get(bit, 0.0), value)
    figure("dac_residue_lsb", max(residue))
    if sorted(by_bit) != list(range(8)):
        raise WaveformError("some bit was never strobed")
    for bit in range(7, -1, -1):
        figure(f"dac_residue_bit{bit}_lsb", by_bit[bit])


def first():
    """Each channel's first word after reset from power-up, with channel A's first sample at the top of the
    input sine in one run and at its bottom in the next."""
    folder, (vdd, vref) = Path(setting("DIR")), supplies()
    errors = []
    for name, top in (("top", True), ("bottom", False)):
        where = folder / name
        table, _ = collect(launch("first", where, count=0, phase=end_phase("first", top)), where)
        found = first_words(table, vdd)
        print_words(*found, vref, label=f"first word at the {name}")
        errors.append(code_error_lsb(found[0], found[3], vref))
        figure(f"first_word_{name}_lsb", errors[-1])
    figure("first_word_error_lsb", max(errors))


def record_strobes(table, vdd, channel):
    time = table["time"]
    strobes = crossings(time, table[f"strobe_{channel}"], vdd / 2, rising=True)
    return strobes_after(strobes[strobes < time[-1]], SETTLE)


def lowest_top_plate(table, vdd):
    """Lowest top-plate voltage of either channel within 2 ns of a strobe after the start-up."""
    time = table["time"]
    lowest = []
    for channel in "ab":
        conversion = np.zeros_like(time, bool)
        for start in record_strobes(table, vdd, channel)[0]:
            conversion |= (time > start - 2e-9) & (time < start + 2e-9)
        lowest.append(min(table[f"topp_{channel}"][conversion].min(), table[f"topn_{channel}"][conversion].min()))
    return min(lowest)


def print_words(codes, channels, instants, vid, vref, label="word"):
    for code, channel, instant, value in zip(codes, channels, instants, vid):
        print(f"{label} {'ab'[channel]} {instant * 1e9:9.3f} ns  vid {value:+.4f} V  code {code:3d}  ideal {int(ideal_code(value, vref)):3d}")


def static_parts(codes, channels, vid, vref):
    """Each channel's offset and gain against the ideal line, and the largest error left after removing them."""
    rest = []
    for number, name in enumerate("ab"):
        chosen = channels == number
        offset, gain, left = line_fit(codes[chosen], vid[chosen], vref)
        figure(f"offset_{name}_lsb", offset)
        figure(f"offset_{name}_mv", offset * lsb(vref) * 1e3)
        figure(f"gain_{name}", gain)
        rest.append(left)
    figure("fit_error_lsb", max(rest))


def dynamic():
    """The record in one run, or with PIECES=N in N runs at once, each from its own start-up.

    The model's block runs go beside the record, and the model then converts the same record.
    """
    record = RECORDS["dynamic"]
    number = os.environ.get("PIECES", "1")
    if not number.isdigit():
        raise WaveformError(f"PIECES={number} is not a count")
    split = pieces(record["samples"], int(number))
    folder, (vdd, vref) = Path(setting("DIR")), supplies()
    folders = [folder] if len(split) == 1 else [folder / f"piece{index}" for index in range(len(split))]
    kelvin = float(setting("TEMP")) + 273.15
    with ThreadPoolExecutor(1) as pool:
        # one process for the block runs, so the record keeps its cores
        blocks = pool.submit(model_blocks, folder / "blocks")
        tables = run_together("dynamic", [(where, {"first": first, "count": count}) for where, (first, count) in zip(folders, split)])
        blocks.result()
    codes = []
    for table, (_, count) in zip(tables, split):
        codes += list(converted(table, vdd, vref, count)[0])
    print("codes " + " ".join(str(code) for code in codes))
    transistors = sndr_db(codes, record["cycles"])
    figure("sndr_db", transistors)
    blocks = skew_trim.read_blocks(folder / "blocks", vref, kelvin)
    model_dynamic(folder / "model", blocks, conversion_parts(folder / "blocks", blocks, vdd, vref), vref, transistors)


def trials(code):
    """The DAC word of each of the eight decisions that end in code, MSB first."""
    return [(int(code) >> (bit + 1) << (bit + 1)) | (1 << bit) for bit in range(BITS - 1, -1, -1)]


def held_input(table, vdd, vref, code, channel, instant, threshold):
    """The held input of one word in V, as the model holds it, from the top plates just before the strobes
    of its last two decisions.

    Before each strobe topn - topp is the top-plate gain times (held input - the trial's level), and the
    comparator keeps a trial when it reaches its threshold. The last two trials lie one LSB apart, so their
    two readings give the top-plate gain as the conversion meets it, and the last one the held input.
    """
    name = "ab"[channel]
    missing = [node for node in (f"strobe_{name}", f"topp_{name}", f"topn_{name}") if node not in table]
    if missing:
        raise WaveformError(f"the waveforms lack {', '.join(missing)}")
    time = table["time"]
    strobes = crossings(time, table[f"strobe_{name}"], vdd / 2, rising=True)
    later = strobes[strobes > instant][:BITS]
    if len(later) < BITS or list(strobe_positions(later)) != list(range(BITS)):
        raise WaveformError(f"channel {name}: no conversion of {BITS} strobes after the sample at {instant * 1e9:.3f} ns")
    before = value_at(time, table[f"topn_{name}"] - table[f"topp_{name}"], later[-2:] - READ_BEFORE)
    last = trials(code)[-2:]
    top_gain = (before[0] - before[1]) / ((last[1] - last[0]) * lsb(vref))
    if not 0.3 < top_gain < 1.2:
        raise WaveformError(f"channel {name}: top-plate gain {top_gain:.3g} over the last two decisions is implausible")
    held = (last[1] - LEVELS / 2) * lsb(vref) + (before[1] - threshold) / top_gain
    position = held / lsb(vref) + LEVELS / 2
    if not code - 0.1 <= position <= code + 1.1:
        raise WaveformError(f"channel {name}: the top plates hold {position:.3f} codes where the word reads {code}")
    return held


def conversion_line(points):
    """Gain and offset in V of held = gain * input + offset through (input, held) points at two or more inputs."""
    points = np.asarray(points, float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2 or not np.all(np.isfinite(points)):
        raise WaveformError("a conversion line needs two or more finite (input, held) points")
    if np.ptp(points[:, 0]) < 1e-3:
        raise WaveformError("the inputs of a conversion line lie less than 1 mV apart")
    gain, offset = np.polyfit(points[:, 0], points[:, 1], 1)
    return float(gain), float(offset)


def level_runs(folder):
    """The dc runs of each channel's conversion gain and offset, one after another, in folder."""
    vref = supplies()[1]
    for index, level in enumerate(DC_LEVELS_LSB):
        where = folder / f"level{index}"
        collect(launch("level", where, count=0, level=level * lsb(vref)), where)


def conversion_parts(folder, blocks, vdd, vref):
    """Each channel's conversion gain and offset from the dc runs in folder, as {channel: (gain, offset)}.

    The threshold is the noise deck's comparator's, which in a run of no mismatch sample is the
    channel's own.
    """
    threshold = blocks["noise_figures"]["comparator_offset_uv"] * 1e-6
    points = {name: [] for name in "ab"}
    for index in range(len(DC_LEVELS_LSB)):
        table = waves(folder / f"level{index}")
        for code, channel, instant, vid in zip(*first_words(table, vdd)):
            name = "ab"[channel]
            held = held_input(table, vdd, vref, code, channel, instant, threshold)
            print(f"level {name} vid {vid:+.6f} V  code {code:3d}  held {held:+.6f} V")
            points[name].append((vid, held))
    result = {}
    for name in "ab":
        result[name] = conversion_line(points[name])
        figure(f"conversion_gain_{name}", result[name][0])
        figure(f"conversion_offset_{name}_mv", result[name][1] * 1e3)
    return result


def model_blocks(folder):
    """The model's block runs, one process at a time: the delay table with each channel tracking while
    the other converts, as in operation, the noise deck, and the dc runs of the conversion gain and offset."""
    skew_trim.run_blocks(folder, 1, tracking="each")
    level_runs(folder)


def record_trims():
    """Trim codes of the converter records, as the transistor runs take them."""
    return int(os.environ.get("TRIM_A", "16")), int(os.environ.get("TRIM_B", "16"))


def model_dynamic(folder, blocks, conversion, vref, transistors):
    """Model SNDR of the dynamic record at the transistor run's trim codes, against the transistors with its
    noise off, and with its noise on. The transistors carry no noise in a transient."""
    record = RECORDS["dynamic"]
    table = skew_trim.code_table(blocks["delay"])
    pairs = skew_trim.model_parameters(blocks, table, conversion=conversion)
    compiled = skew_trim.compile_model(folder)
    amplitude, frequency = record["amplitude"] * vref, input_frequency("dynamic")
    jobs = [skew_trim.model_job(folder, compiled, name, pairs, record_trims(), amplitude, frequency, input_phase("dynamic"),
                                record["samples"], noise) for name, noise in (("quiet", False), ("noise", True))]
    quiet, noisy = skew_trim.run_models(jobs)
    print("model codes " + " ".join(str(code) for code in quiet))
    model = sndr_db(quiet, record["cycles"])
    figure("model_sndr_db", model)
    figure("model_delta_db", abs(model - transistors))
    figure("model_sndr_noise_db", sndr_db(noisy, record["cycles"]))


def power():
    table, text, vdd, vref = simulate("power")
    found = dict(re.findall(r"(?m)^(supply_a|reference_a)\s*=\s*(\S+)", text))
    if set(found) != {"supply_a", "reference_a"}:
        raise WaveformError("the supply or reference current was not measured")
    supply, reference = -float(found["supply_a"]), -float(found["reference_a"])
    figure("supply_mw", supply * vdd * 1e3)
    figure("reference_mw", reference * vref * 1e3)
    figure("transistor_mw", (supply * vdd + reference * vref) * 1e3)

    # the routed logic's power from the flow's report, made by the build
    try:
        logic = flow.logic_power_mw(ROOT / flow.FLOW / flow.POWER_REPORT)
    except flow.ReportError as error:
        raise WaveformError(f"no power of the routed logic: {error}; run make first") from None
    figure("logic_mw", logic)
    figure("total_mw", (supply * vdd + reference * vref) * 1e3 + logic)


def clip():
    """Input beyond full scale at both ends: the codes must stay at their rails."""
    table, _, vdd, vref = simulate("clip")
    codes, channels, instants, vid = converted(table, vdd, vref, RECORDS["clip"]["samples"])
    print_words(codes, channels, instants, vid, vref)
    figure("fold_back_codes", fold_back_codes(codes, vid, vref))
    figure("top_min_v", lowest_top_plate(table, vdd))


def sampling_edges(table, vdd, start, stop):
    edges = [crossings(table["time"], table[name], vdd / 2, rising=False) for name in ("smp_a", "smp_b")]
    edges = np.sort(np.concatenate(edges))
    return edges[(edges > start) & (edges < stop)]


def toggle_reach(table, vdd, edges):
    """Largest distance from a trim pin's crossing to the nearest sampling edge, and the number of crossings."""
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise WaveformError("no sampling edge to toggle at")
    crossed = [crossings(table["time"], table[f"trim_{channel}{bit}"], vdd / 2, rising=rising)
               for channel in "ab" for bit in range(5) for rising in (True, False)]
    crossed = np.concatenate(crossed)
    crossed = crossed[crossed > 11e-9]
    if crossed.size == 0:
        raise WaveformError("the trim pins never toggled")
    return float(np.max(np.min(np.abs(crossed[:, None] - edges[None, :]), axis=1))), int(crossed.size)


def aux_codes(table, vdd, channels, instants):
    """Code on each word's aux enables at its sampling instant."""
    codes = np.zeros(len(instants), int)
    for number, name in enumerate("ab"):
        chosen = np.asarray(channels) == number
        for bit in range(5):
            key = f"aux_{name}{bit}"
            if key not in table:
                raise WaveformError(f"the waveforms lack {key}")
            codes[chosen] += (value_at(table["time"], table[key], np.asarray(instants)[chosen]) > vdd / 2).astype(int) << bit
    return codes


def aux_switches(aux, channels, allowed=TOGGLE_CODES):
    """Words sampled at another aux code than the channel's word before, and words sampled at a code outside allowed."""
    aux, channels = np.asarray(aux, int), np.asarray(channels, int)
    switched = sum(int(np.count_nonzero(np.diff(aux[channels == number]))) for number in (0, 1))
    return switched, int(np.count_nonzero(~np.isin(aux, allowed)))


def toggle():
    """Words with the trim pins swapped near every sampling edge, against the same words at either fixed code."""
    count = RECORDS["toggle"]["samples"]
    folder, (vdd, vref) = Path(setting("DIR")), supplies()
    runs = [(folder / f"fixed{code}", {"trims": (code, code)}) for code in TOGGLE_CODES]
    tables = dict(zip(TOGGLE_CODES, run_together("toggle", runs)))
    fixed = {code: converted(tables[code], vdd, vref, count) for code in TOGGLE_CODES}

    # Toggles start at the record's first word. Channel B first loads its aux enables
    # just after the word before the record is sampled, and a swap at that edge skips
    # the load, so its first record word would be sampled at the reset code.
    first = fixed[TOGGLE_CODES[0]]
    edges = sampling_edges(tables[TOGGLE_CODES[0]], vdd, first[2][0] - 1e-9, first[2][-1] + 1e-9)
    steps = toggle_steps(edges)
    table = run_together("toggle", [(folder / "toggled", {"trims": (steps, steps)})])[0]
    codes, channels, instants, vid = converted(table, vdd, vref, count)
    for code, (other_codes, other_channels, other_instants, _) in fixed.items():
        if np.any(other_channels != channels) or np.max(np.abs(other_instants - instants)) > 1e-9:
            raise WaveformError(f"the words of the toggled run and the run at code {code} do not line up")
    reach, crossed = toggle_reach(table, vdd, sampling_edges(table, vdd, 0, np.inf))
    meant = 2 * sum(bin(old ^ new).count("1") for (_, old), (_, new) in zip(steps, steps[1:]))
    if reach > TOGGLE_REACH or crossed != meant:
        raise WaveformError(f"{crossed} trim pin crossings, the farthest {reach * 1e9:.3f} ns from a sampling edge; "
                            f"{meant} within {TOGGLE_REACH * 1e9:g} ns were meant")

    aux = aux_codes(table, vdd, channels, instants)
    print("code " + " ".join(f"{code:>3d}" for code in TOGGLE_CODES) + " toggled  aux")
    for number in range(count):
        print(f"word {'ab'[channels[number]]} {instants[number] * 1e9:9.3f} ns  "
              + " ".join(f"{fixed[code][0][number]:3d}" for code in TOGGLE_CODES) + f" {codes[number]:3d}      {aux[number]:3d}")
    disturbed, distance = disturbed_words(codes, *(fixed[code][0] for code in TOGGLE_CODES))
    switched, stray = aux_switches(aux, channels)
    figure("toggle_reach_ns", reach * 1e9)
    figure("aux_switched_words", switched)
    figure("aux_stray_words", stray)
    figure("fixed_code_spread", int(np.max(np.abs(fixed[TOGGLE_CODES[0]][0] - fixed[TOGGLE_CODES[1]][0]))))
    figure("disturbed_words", disturbed)
    figure("disturbed_codes", distance)


def main():
    benches = {"static": static, "first": first, "dynamic": dynamic, "power": power, "clip": clip, "toggle": toggle}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        benches[sys.argv[1]]()
    except (WaveformError, KeyError, OSError) as error:
        print(f"converter {sys.argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
