"""Skew-trim figures of the trim bench: delay per code from held values, steps, edge shift, input lag and device voltages."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import fingers
from waveforms import WaveformError, crossings, figure, finish_together, ngspice_trouble, numbers, read_table

CODES = 32
CHANNELS = ("a", "b")
# the deck's tracking parameter of the channels that track in a run: one channel while the other
# converts, or both at once
TRACKING = {"a": 1, "b": 2, "ab": 3}
# the bench's tracking setting 4 runs each channel in turn while the other converts
EACH = 4
# The delay table tracks both channels at once, which the comparison with the operating condition
# in doc/simulator_settings.rst (Both channels at once) allows for the skew search but not for the
# trim rows, so a mismatch sample of the trim rows runs each channel in turn.
TABLE_TRACKING = "ab"
SAMPLE_TRACKING = "each"
STRESS_CODES = (0, 21, 31)
# codes on either side of the carries into bits 2, 3 and 4, with code 0 for the offset
CARRY_STEPS = (3, 7, 11, 15, 19, 23, 27)
CARRY_CODES = (0,) + tuple(sorted({code for step in CARRY_STEPS for code in (step, step + 1)}))
# codes of the skew search's delay table, each bit alone on top of code 0
TABLE_CODES = (0, 1, 2, 4, 8, 16, 31)
MODES = {0: tuple(range(CODES)), 1: CARRY_CODES, 2: (), 3: TABLE_CODES}
ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim.sp"

# the deck's own probes, both channels, in the extracted core's flat names
PROBES = ("inpsource", "innsource", "clocksource", "supply", "modeflag", "trackingflag",
          "topp_a", "topn_a", "topp_b", "topn_b", "en_a", "en_b", "xcore.xtopa_gate", "xcore.xtopb_gate")
SAVES_BEGIN = "* saved nodes, written by python3 benches/trim_delay.py deck from the core's netlist"
SAVES_END = "* end of saved nodes"
CARRY_LINE = "  * carry codes, written by python3 benches/trim_delay.py deck"
# bootswitch devices of the aux bootstraps and switches carry their branch number, the main branches do not
AUX_DEVICE = re.compile(r"x(?!r?main)[a-z]+[0-4]")
AUX_BRANCHES = 5

# an edge must lie this far inside the deck's time-point grid
GRID_MARGIN_PS = 30.0
# A ramp started closer to the edge is read before the tracking network reaches its ramp lag,
# which made a delay 4.5 ps short at 0.5 ns.
RAMP_LEAD_PS = 1000.0

# turn-off at the end of tracking: a node is at ground below GROUND_V and an aux switch is off
# below OFF_V of gate drive; the latch state is read STATE_LEAD_S before trk falls
GROUND_V = 0.1
OFF_V = 0.3
STATE_LEAD_S = 100e-12
# A side whose input sits below this at the end of tracking has its plates near ground already,
# so their fall to ground is not timed there.
LOW_INPUT_V = 0.3

# processes of one bench run, and the deck lines that the bench command sets in each copy
PARTS = 2
PART_LINES = ("set runpart = 0", "set runparts = 1")
MODE_LINE = ".param mode=0"
TRACKING_LINE = ".param tracking=1"
# echoed once for each measured channel, and alike in every part that measures that channel
SHARED = ("trimlevel", "trimgrid", "trimramp", "trimsample")
# the deck's own supply, which the corner's header sets instead
DECK_SUPPLY = ".param vdd=1.2 vref=0.8"


def checked(channel):
    """Core instances of a channel, or of both channels ("ab"), whose devices the bench checks."""
    return tuple(name for one in channel for name in (f"xbootp{one}", f"xbootn{one}", f"xenable{one}", f"xtop{one}"))


def mode_runs(mode):
    """(direction, code) of every ramp run of a mode. The run of every code and the delay table run
    code 0 both ways and their other codes rising only."""
    if mode in (0, 3):
        return [(1, code) for code in MODES[mode]] + [(-1, 0)]
    return [(direction, code) for direction in (1, -1) for code in MODES[mode]]


def channel_word(word, line):
    if word not in CHANNELS:
        raise WaveformError(f"no channel '{word}' in: {line.strip()[:80]}")
    return word


def read_log(text):
    """The run mode and each measured channel's gain run and ramp runs, as (mode, level, runs).

    level maps a channel to (volts, held) and runs maps it to {(direction, code): (held, edge,
    slope, lag)}. Held values are in uV, edges and lags in ps, slopes in V/ns. The log names its
    channels on a trimchannels line, and each of them must hold every run of the mode.
    """
    modes, plans, levels, runs = [], [], {}, {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in ("trimmode", "trimchannels", "trimlevel", "trimrun"):
            continue
        if words[0] == "trimmode":
            if len(words) != 2:
                raise WaveformError(f"a mode line needs 1 number: {line.strip()[:80]}")
            modes.append(numbers(words[1:], line)[0])
        elif words[0] == "trimchannels":
            if len(words) < 2 or len(set(words[1:])) != len(words) - 1:
                raise WaveformError(f"a channel line needs distinct channels: {line.strip()[:80]}")
            plans.append(tuple(channel_word(word, line) for word in words[1:]))
        elif words[0] == "trimlevel":
            if len(words) != 4:
                raise WaveformError(f"a gain line needs a channel and 2 numbers: {line.strip()[:80]}")
            channel = channel_word(words[1], line)
            if channel in levels:
                raise WaveformError(f"channel {channel} has two gain runs")
            levels[channel] = tuple(numbers(words[2:], line))
        else:
            if len(words) != 8:
                raise WaveformError(f"a ramp line needs a channel and 6 numbers: {line.strip()[:80]}")
            channel = channel_word(words[1], line)
            direction, code, *values = numbers(words[2:], line)
            key = (int(direction), int(code))
            if key[0] not in (1, -1) or key[0] != direction or not 0 <= key[1] < CODES or key[1] != code:
                raise WaveformError(f"no such run: direction {direction:g}, code {code:g}")
            if key in runs.setdefault(channel, {}):
                raise WaveformError(f"run {key} of channel {channel} appears twice")
            runs[channel][key] = tuple(values)
    if len(modes) != 1 or modes[0] not in MODES:
        raise WaveformError(f"the log names no single known run mode: {modes}")
    mode = int(modes[0])
    if len(plans) != 1:
        raise WaveformError(f"the log needs one line naming its channels, found {len(plans)}")
    plan = plans[0]
    if mode == 3 and sorted(plan) != sorted(CHANNELS):
        raise WaveformError("the delay table needs both channels")
    stray = sorted((set(levels) | set(runs)) - set(plan))
    if stray:
        raise WaveformError(f"channel {stray[0]} is measured but not named on the channel line")
    expected = mode_runs(mode)
    for channel in plan:
        if channel not in levels:
            raise WaveformError(f"channel {channel} has no gain run")
        found = runs.get(channel, {})
        missing = [key for key in expected if key not in found]
        if missing:
            raise WaveformError(f"channel {channel}: {len(missing)} ramp runs are missing, first {missing[0]}")
        extra = [key for key in found if key not in expected]
        if extra:
            raise WaveformError(f"channel {channel}: run {extra[0]} does not belong to mode {mode}")
    return mode, {channel: levels[channel] for channel in plan}, {channel: runs.get(channel, {}) for channel in plan}


def channel_lines(text, keyword, count):
    """{channel: numbers} of the lines 'keyword CHANNEL n1 ... ncount', one for each channel."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words[:1] != [keyword]:
            continue
        if len(words) != count + 2:
            raise WaveformError(f"a {keyword} line needs a channel and {count} numbers: {line.strip()[:80]}")
        channel = channel_word(words[1], line)
        if channel in found:
            raise WaveformError(f"channel {channel} has two {keyword} lines")
        found[channel] = numbers(words[2:], line)
    if not found:
        raise WaveformError(f"the log has no {keyword} line")
    return found


def read_grid(text):
    """Start and stop of the deck's time-point grid in ps from the clock edge, for each channel."""
    grids = {}
    for channel, (start, stop) in channel_lines(text, "trimgrid", 2).items():
        if not start < 0 < stop:
            raise WaveformError(f"channel {channel}: the grid from {start:g} to {stop:g} ps does not span the clock edge")
        grids[channel] = (start, stop)
    return grids


def read_ramp(text):
    """Start of the input ramps in ps from the clock edge, for each channel."""
    return {channel: values[0] for channel, values in channel_lines(text, "trimramp", 1).items()}


def read_sample(text):
    """Time in ps from the clock edge to the instant at which the ramps cross zero, echoed in the table mode, for each channel."""
    return {channel: values[0] for channel, values in channel_lines(text, "trimsample", 1).items()}


def check_grid(runs, grids):
    """Fail if a sampling edge falls outside its channel's time-point grid, or too near its end."""
    for channel, found in runs.items():
        if channel not in grids:
            raise WaveformError(f"channel {channel} has no grid line")
        start, stop = grids[channel]
        for key, values in found.items():
            if not start + GRID_MARGIN_PS <= values[1] <= stop - GRID_MARGIN_PS:
                raise WaveformError(f"run {key}, channel {channel}: edge at {values[1]:g} ps lies outside "
                                    f"the grid from {start:g} to {stop:g} ps")


def check_ramp(runs, starts):
    """Fail if a sampling edge comes less than RAMP_LEAD_PS after the start of its channel's ramps."""
    for channel, found in runs.items():
        if channel not in starts:
            raise WaveformError(f"channel {channel} has no ramp line")
        for key, values in found.items():
            if values[1] - starts[channel] < RAMP_LEAD_PS:
                raise WaveformError(f"run {key}, channel {channel}: edge at {values[1]:g} ps comes "
                                    f"{values[1] - starts[channel]:g} ps after the ramp starts, {RAMP_LEAD_PS:g} ps are needed")


def channel_delays(channel, level, runs):
    """Delay in ps at each code of one channel, and its gain from input to held top plates.

    A held value is K - gain * vd(te) with vd the differential source and te the effective sampling
    instant. The rising and falling ramps cross zero at the nominal edge, so their sum gives K and their
    difference gives the delay, free of offset and charge injection.
    """
    volts, level_held = level
    if abs(volts) < 1e-3:
        raise WaveformError(f"channel {channel}: the gain run has no input level")
    codes = sorted(code for direction, code in runs if direction == 1)
    if not codes or codes[0] != 0:
        raise WaveformError(f"channel {channel}: the ramp runs lack code 0")
    rising = [runs[(1, code)] for code in codes]
    falling = [runs[(-1, code)] for code in codes]
    offset = (rising[0][0] + falling[0][0]) / 2
    gain = (offset - level_held) * 1e-6 / volts
    if not 0.3 < gain < 1.2:
        raise WaveformError(f"channel {channel}: gain {gain:.3g} from input to top plates is implausible")
    values = []
    for up, down in zip(rising, falling):
        swing = up[2] - down[2]
        if swing < 0.05:
            raise WaveformError(f"channel {channel}: ramp slopes {up[2]:g} and {down[2]:g} V/ns do not rise and fall")
        # uV / (V/ns) gives fs
        values.append((up[0] - down[0]) / (gain * swing) * 1e-3)
    return dict(zip(codes, values)), gain


def delays(level, runs):
    """Delay in ps of each measured channel at each code, and each channel's gain, as dicts by channel."""
    result, gains = {}, {}
    for channel in runs:
        result[channel], gains[channel] = channel_delays(channel, level[channel], runs[channel])
    return result, gains


def rising_delays(level, runs, codes):
    """Delay in ps of each channel at the given codes from rising ramps alone, each channel's gain,
    and each channel's held value at the nominal edge in uV.

    Code 0's two ramps give the gain and K, the held value at the nominal edge, and K stands for
    every code, so a rising ramp gives its delay as (held - K) / (gain * slope).
    """
    result, gains, held = {}, {}, {}
    for channel, found in runs.items():
        zero = {key: values for key, values in found.items() if key[1] == 0}
        if set(zero) != {(1, 0), (-1, 0)}:
            raise WaveformError(f"channel {channel}: the delays need code 0 rising and falling")
        gains[channel] = channel_delays(channel, level[channel], zero)[1]
        middle = (found[(1, 0)][0] + found[(-1, 0)][0]) / 2
        values = {}
        for code in codes:
            if (1, code) not in found:
                raise WaveformError(f"channel {channel}: the rising ramp of code {code} is missing")
            rising = found[(1, code)]
            if rising[2] < 0.025:
                raise WaveformError(f"channel {channel}: the ramp of code {code} does not rise ({rising[2]:g} V/ns)")
            values[code] = (rising[0] - middle) / (gains[channel] * rising[2]) * 1e-3
        result[channel], held[channel] = values, middle
    return result, gains, held


def table_delays(level, runs):
    """rising_delays at the codes of the skew search's delay table."""
    return rising_delays(level, runs, TABLE_CODES)


def sweeps(runs):
    """{(channel, direction): {code: values}} of each ramp direction that holds every code of its
    channel's runs, two codes at least. The falling ramp of code 0 alone, as in modes 0 and 3, is no sweep."""
    found = {}
    for channel, channel_runs in runs.items():
        codes = sorted({code for _, code in channel_runs})
        for direction in (1, -1):
            if len(codes) > 1 and all((direction, code) in channel_runs for code in codes):
                found[(channel, direction)] = {code: channel_runs[(direction, code)] for code in codes}
    return found


def trim_figures(delay, runs):
    """range_ps, step_max_ps, step_min_ps and edge_shift_ps, the worst of the measured channels.

    The edge shift is the spread of the sampling edge over the codes within one ramp direction
    that holds every code, one run a code.
    """
    if not delay:
        raise WaveformError("no channel was measured")
    steps = [delay[channel][code] - delay[channel][code + 1] for channel in delay for code in range(CODES - 1)]
    shifts = []
    found = sweeps(runs)
    for channel in runs:
        edges = [[values[1] for values in sweep.values()] for (name, _), sweep in found.items()
                 if name == channel and len(sweep) == CODES]
        if not edges:
            raise WaveformError(f"channel {channel}: no ramp direction holds every code, so the edge shift cannot be taken")
        shifts += [max(times) - min(times) for times in edges]
    return {
        "range_ps": min(delay[channel][0] - delay[channel][CODES - 1] for channel in delay),
        "step_max_ps": max(steps),
        "step_min_ps": min(steps),
        "edge_shift_ps": max(shifts),
    }


def input_lags(runs):
    """(lowest, highest) lag of the input node behind the source in ps over the codes, by (channel,
    direction), for each ramp direction that holds every code of its channel (sweeps).

    The lag is positive on both ramps, since the node trails the source either way, so a lag of
    zero or less fails on any run. A channel without such a direction fails, since a single code
    gives no spread.
    """
    if not runs:
        raise WaveformError("no input lag to compare")
    for channel, channel_runs in runs.items():
        for (direction, code), values in channel_runs.items():
            if values[3] <= 0:
                raise WaveformError(f"channel {channel}: an input lag of {values[3]:g} ps on the "
                                    f"{'rising' if direction > 0 else 'falling'} ramp of code {code} is not positive")
    found = {}
    for key, sweep in sweeps(runs).items():
        lags = [values[3] for values in sweep.values()]
        found[key] = (min(lags), max(lags))
    for channel in runs:
        if not any(name == channel for name, _ in found):
            raise WaveformError(f"channel {channel}: no ramp direction holds every code, so the input lag has no spread")
    return found


def input_lag_shift(runs):
    """Largest spread of the input lag over the codes, in ps, of any measured channel and ramp direction."""
    return max(highest - lowest for lowest, highest in input_lags(runs).values())


def carry_steps(delay):
    """Delay step in ps across each carry into bits 2, 3 and 4, per measured channel."""
    return {channel: {step: delay[channel][step] - delay[channel][step + 1] for step in CARRY_STEPS}
            for channel in delay}


def carry_summary(samples):
    """Mean, standard deviation and lowest value of each carry step over samples, a list of carry_steps results."""
    if len(samples) < 2:
        raise WaveformError(f"{len(samples)} samples cannot give a spread")
    summary = {}
    for step in CARRY_STEPS:
        values = np.array([sample[channel][step] for sample in samples for channel in sample])
        summary[step] = (float(values.mean()), float(values.std(ddof=1)), float(values.min()))
    return summary


def subcircuits(*paths):
    """{name: (ports, [(instance, nodes, model)])} of the given SPICE files."""
    cells, current = {}, None
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise WaveformError(f"cannot read {path}: {error}") from None
        text = re.sub(r"\n\+", " ", text)
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = ([word.lower() for word in words[2:]], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                cells[current][1].append((head, nodes[:-1], nodes[-1]))
    return cells


TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bulk"),
    "cap_cmim": ("1", "2"),
    "cparasitic": ("1", "2"),
}



def vector_names(cells, top, instance, node):
    """Names that the vector of a node of the given instance of top can have, () for ground.

    ngspice saves the top cell's ports under the bench nets of the same name, and an inner node
    as xcore.INSTANCE_NODE in the extracted core, whose nets are flat, or as xcore.INSTANCE.NODE
    in the schematic.
    """
    placed = {name: (nodes, model) for name, nodes, model in cells[top][1]}
    if instance not in placed:
        raise WaveformError(f"{top} has no instance {instance}")
    nets, model = placed[instance]
    outside = dict(zip(cells[model][0], nets))
    if node not in outside:
        return (f"xcore.{instance}_{node}", f"xcore.{instance}.{node}")
    net = outside[node]
    if net == "vss":
        return ()
    return (net,) if net in cells[top][0] else (f"xcore.{net}",)


def vector_name(cells, top, instance, node, hierarchical=False):
    """Name of the vector that holds a node of the given instance of top in one netlist form, or None for ground."""
    names = vector_names(cells, top, instance, node)
    if not names:
        return None
    return names[-1] if hierarchical else names[0]


def node_wave(table, cells, top, instance, node):
    """Waveform of a node of the given instance of top from a node file of either netlist form."""
    names = vector_names(cells, top, instance, node)
    if not names:
        return np.zeros_like(table["time"])
    present = [name for name in names if name in table]
    if len(present) != 1:
        raise WaveformError(f"the node file lacks {names[0]}" if not present else f"the node file holds both {' and '.join(present)}")
    return table[present[0]]


def saved_nodes(cells, instances=checked("a"), probes=PROBES, hierarchical=False):
    """Vectors that the trim bench must save: its probes and every node of the checked core instances."""
    names = set(probes)
    placed = {name: model for name, _, model in cells["core"][1]}
    for instance in instances:
        if instance not in placed:
            raise WaveformError(f"core has no instance {instance}")
        for _, nodes, kind in cells[placed[instance]][1]:
            for node in nodes[:len(TERMINALS.get(kind, nodes))]:
                name = vector_name(cells, "core", instance, node, hierarchical)
                if name:
                    names.add(name)
    return sorted(names)


def mos_count(cells, top):
    """MOS devices in top and every subcircuit below it."""
    if top not in cells:
        raise WaveformError(f"no subcircuit {top}")
    count = 0
    for _, _, model in cells[top][1]:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            count += 1
        elif model in cells:
            count += mos_count(cells, model)
        elif model not in TERMINALS:
            raise WaveformError(f"{top} places {model}, which is neither a device nor a subcircuit")
    return count


def save_lines(names):
    vectors = [f"v({name})" for name in names]
    rows = [" ".join(vectors[start:start + 6]) for start in range(0, len(vectors), 6)]
    return [".save " + rows[0]] + ["+ " + row for row in rows[1:]]


def saves_span(lines):
    """Index of the first saved-node line and of the end marker in the deck's lines."""
    try:
        return lines.index(SAVES_BEGIN) + 1, lines.index(SAVES_END)
    except ValueError:
        raise WaveformError("the trim deck lacks the markers of its saved nodes") from None


def deck_text(text, cells):
    """The trim deck with its saved nodes (channel a, extracted core) and carry codes written afresh."""
    lines = text.split("\n")
    first, last = saves_span(lines)
    try:
        carry = lines.index(CARRY_LINE) + 1
    except ValueError:
        raise WaveformError("the trim deck lacks the marker of its carry codes") from None
    indent = lines[carry][:len(lines[carry]) - len(lines[carry].lstrip())]
    lines[carry] = indent + "set codes = ( " + " ".join(map(str, CARRY_CODES)) + " )"
    return "\n".join(lines[:first] + save_lines(saved_nodes(cells)) + lines[last:])


def device_stress(table, cells, top, instances, limit=math.inf):
    """Largest voltage across two terminals of each device in the named instances of top, and across its MOS bulk pairs.

    Returns {"INSTANCE.DEVICE": (worst, worst_bulk)}, each (volts, where, time, over): where names the
    instance, device and terminal pair, time is that of the peak in s, and over is how long in s that
    pair stays above limit. A device without a bulk terminal has (0, "", 0, 0) as its bulk pair.
    Node vectors may have the names of the extracted core or of the schematic (vector_names).
    """
    found = {}
    placed = {name: model for name, _, model in cells[top][1]}
    for instance in instances:
        if instance not in placed:
            raise WaveformError(f"{top} has no instance {instance}")
        devices = cells[placed[instance]][1]
        for device, nodes, kind in devices:
            if kind not in TERMINALS:
                raise WaveformError(f"{placed[instance]}.{device}: unknown device {kind}")
            names = TERMINALS[kind]
            terminals = nodes[:len(names)]
            worst, worst_bulk = (0.0, "", 0.0, 0.0), (0.0, "", 0.0, 0.0)
            for first in range(len(terminals)):
                for second in range(first + 1, len(terminals)):
                    across = np.abs(node_wave(table, cells, top, instance, terminals[first])
                                    - node_wave(table, cells, top, instance, terminals[second]))
                    peak = int(np.argmax(across))
                    high = across > limit
                    over = float(np.sum(np.diff(table["time"])[high[:-1] & high[1:]]))
                    pair = (float(across[peak]), f"{instance}.{device} {names[first]}-{names[second]}",
                            float(table["time"][peak]), over)
                    if kind.startswith("sg13") and second == 3:
                        worst_bulk = max(worst_bulk, pair)
                    else:
                        worst = max(worst, pair)
            found[f"{instance}.{device}"] = (worst, worst_bulk)
    return found


def stress(table, cells, top, instances, limit=math.inf):
    """Largest voltage across two terminals of any device in the named instances of top, and across a MOS bulk pair."""
    found = device_stress(table, cells, top, instances, limit).values()
    return max(pair[0] for pair in found), max(pair[1] for pair in found)


def device_voltages(folder, cells, channels, mode=0):
    """Worst terminal pair and worst bulk pair of each node file, keyed by (channel, direction, code).

    The deck writes a node file at each run of the mode at codes 0, 21 and 31, and every one of them
    must be there. A node file holds the nodes of the channel that tracks in it, and time above the
    supply is counted against the highest supply voltage in the file.
    """
    found = {}
    for channel in channels:
        for direction, code in mode_runs(mode):
            if code not in STRESS_CODES:
                continue
            table = read_table(Path(folder) / f"stress_{channel}_{direction}_{code}.txt", ("vdd",))
            limit = float(np.max(table["vdd"]))
            found[(channel, direction, code)] = stress(table, cells, "core", checked(channel), limit)
    return found


def core_cells():
    return subcircuits(*(ROOT / "circuits" / f"{name}.spice" for name in ("core", "bootswitch", "auxenable", "topswitch")))


def device_line(label, worst):
    volts, where, time, over = worst
    return f"{label}: {volts:.4f} V across {where} at {time * 1e9:.4f} ns, {over * 1e12:.1f} ps above the supply"


def lag_lines(runs):
    spans, lines = input_lags(runs), []
    for channel, channel_runs in runs.items():
        for direction in (1, -1):
            ramp = "rising" if direction > 0 else "falling"
            if (channel, direction) in spans:
                lowest, highest = spans[(channel, direction)]
                lines.append(f"channel {channel}, {ramp} ramps: input lag {lowest:.4f} to {highest:.4f} ps over the codes")
                continue
            for code in sorted(code for sign, code in channel_runs if sign == direction):
                lines.append(f"channel {channel}, {ramp} ramp of code {code}: input lag {channel_runs[(direction, code)][3]:.4f} ps")
    return lines


def trim_run(folder, level, runs):
    delay, gains, _ = rising_delays(level, runs, range(CODES))
    found = trim_figures(delay, runs)
    found["input_lag_shift_ps"] = input_lag_shift(runs)
    stresses = device_voltages(folder, core_cells(), list(runs))
    worst = max(pair[0] for pair in stresses.values())
    worst_bulk = max(pair[1] for pair in stresses.values())
    found["device_v_max"], found["device_bulk_v_max"] = worst[0], worst_bulk[0]
    for channel in delay:
        found[f"delay0_{channel}_ps"] = delay[channel][0]
        found[f"delay31_{channel}_ps"] = delay[channel][CODES - 1]
        found[f"gain_{channel}"] = gains[channel]
    lines = lag_lines(runs) + [device_line("worst device", worst), device_line("worst bulk pair", worst_bulk)]
    return found, lines


def table_run(level, runs):
    delay, gains, _ = table_delays(level, runs)
    found = {f"delay{code}_{channel}_ps": delay[channel][code] for channel in delay for code in TABLE_CODES}
    found.update({f"gain_{channel}": gains[channel] for channel in gains})
    return found, lag_lines(runs)


def carry_run(level, runs):
    delay, _ = delays(level, runs)
    steps = carry_steps(delay)
    found = {f"carry_{step}_{step + 1}_{channel}_ps": steps[channel][step]
             for channel in steps for step in CARRY_STEPS}
    return found, []


def aux_devices(cells, instances=checked("a")):
    """Devices of the aux branches in the checked core instances: each device of an auxenable, and
    the bootswitch devices numbered by their aux branch."""
    placed = {name: model for name, _, model in cells["core"][1]}
    names = []
    for instance in instances:
        if instance not in placed:
            raise WaveformError(f"core has no instance {instance}")
        model = placed[instance]
        for device, _, _ in cells[model][1]:
            if model == "auxenable" or (model == "bootswitch" and AUX_DEVICE.fullmatch(device)):
                names.append(f"{instance}.{device}")
    if not names:
        raise WaveformError("the checked instances hold no aux device")
    return names


def worst_by_device(stresses, names):
    """Worst terminal pair of each named device over a list of device_stress results."""
    worst = {}
    for found in stresses:
        for name in names:
            if name not in found:
                raise WaveformError(f"no voltages of {name}")
            worst[name] = max(worst.get(name, found[name][0]), found[name][0])
    if len(worst) != len(names):
        raise WaveformError("no device voltages to compare")
    return worst


def mos_devices(cells, instances=checked("a")):
    """The MOS devices of the checked core instances."""
    placed = {name: model for name, _, model in cells["core"][1]}
    return {f"{instance}.{device}" for instance in instances
            for device, _, kind in cells[placed[instance]][1] if kind in ("sg13_lv_nmos", "sg13_lv_pmos")}


def last_crossing(time, value, level, rising, what):
    """Time of the last crossing of level in one direction, failing unless value stays past it to the end."""
    found = crossings(time, value, level, rising)
    if not len(found):
        raise WaveformError(f"{what} never {'rises above' if rising else 'falls below'} {level:g} V")
    if (value[-1] > level) != rising:
        raise WaveformError(f"{what} does not stay {'above' if rising else 'below'} {level:g} V to the end of the run")
    return float(found[-1])


def turn_off(table, cells, channel, code):
    """Turn-off at the end of tracking of each aux branch of a channel's two bootswitches, from one node file.

    Returns one dict per bootswitch and branch, with times in s: end (trk falls through vdd/2), en,
    hold and trkb (rising through vdd/2), main (main gate at ground), and for a side whose input
    is above LOW_INPUT_V, bottom and gate (aux bottom plate and aux gate at ground). bit is the
    branch's trim bit and on whether its switch conducts at the end of tracking (gate drive above
    OFF_V); off is the time at which the gate drive of a conducting switch falls below OFF_V.
    """
    time = table["time"]
    for name in (f"trk_{channel}", f"en_{channel}", "vdd"):
        if name not in table:
            raise WaveformError(f"the node file lacks {name}")
    half = float(np.mean(table["vdd"])) / 2
    end = last_crossing(time, table[f"trk_{channel}"], half, False, f"trk_{channel}")
    enable = last_crossing(time, table[f"en_{channel}"], half, True, f"en_{channel}")
    rows = []
    for instance in (f"xbootp{channel}", f"xbootn{channel}"):
        def wave(node):
            return node_wave(table, cells, "core", instance, node)

        vin = wave("vin")
        input_v = float(np.interp(end, time, vin))
        side = {
            "instance": instance, "input": input_v, "end": end, "en": enable,
            "hold": last_crossing(time, wave("hold"), half, True, f"{instance} hold"),
            "trkb": last_crossing(time, wave("trkb"), half, True, f"{instance} trkb"),
            "main": last_crossing(time, wave("gate"), GROUND_V, False, f"{instance} main gate"),
        }
        for branch in range(AUX_BRANCHES):
            gate = wave(f"gate{branch}")
            drive = gate - vin
            on = float(np.interp(end - STATE_LEAD_S, time, drive)) > OFF_V
            row = dict(side, branch=branch, bit=bool(code >> branch & 1), on=on, off=None, bottom=None, gate=None)
            if on:
                row["off"] = last_crossing(time, drive, OFF_V, False, f"{instance} aux {branch} gate drive")
            if input_v >= LOW_INPUT_V:
                row["bottom"] = last_crossing(time, wave(f"bottom{branch}"), GROUND_V, False, f"{instance} bottom{branch}")
                row["gate"] = last_crossing(time, gate, GROUND_V, False, f"{instance} gate{branch}")
            rows.append(row)
    return rows


def turn_off_figures(rows):
    """Smallest margins in ps over turn_off rows (main gate at ground less aux bottom plate at ground,
    aux gate at ground less aux bottom plate at ground, en rising less aux switch off), and the
    count of aux switches whose state at the end of tracking differs from their trim bit."""
    pairs = {
        "dr7_bottom_before_main_ps": ("main", "bottom"),
        "dr7_bottom_before_gate_ps": ("gate", "bottom"),
        "dr7_aux_off_before_en_ps": ("en", "off"),
    }
    found = {}
    for name, (later, earlier) in pairs.items():
        margins = [(row[later] - row[earlier]) * 1e12 for row in rows if row[earlier] is not None and row[later] is not None]
        if not margins:
            raise WaveformError(f"no turn-off gives {name}")
        found[name] = min(margins)
    found["dr7_latch_wrong"] = sum(row["on"] != row["bit"] for row in rows)
    return found


def turn_off_lines(label, rows):
    lines, sides = [], {}
    for row in rows:
        sides.setdefault(row["instance"], []).append(row)
    for instance, branches in sides.items():
        first = branches[0]

        def after(value):
            return f"{(value - first['end']) * 1e12:.1f}"

        lines.append(f"turn-off {label} {instance} (input {first['input']:.3f} V), ps after trk falls: "
                     f"hold {after(first['hold'])}, trkb {after(first['trkb'])}, main gate at ground {after(first['main'])}, "
                     f"en {after(first['en'])}")
        for row in branches:
            state = "on" if row["on"] else "off"
            parts = [f"aux {row['branch']} bit {int(row['bit'])}, {state} at the end of tracking"
                     + ("" if row["on"] == row["bit"] else " (wrong)") + ":"]
            if row["bottom"] is not None:
                parts.append(f"bottom at ground {after(row['bottom'])}, gate at ground {after(row['gate'])}")
            else:
                parts.append("input low, falls not timed")
            if row["off"] is not None:
                parts.append(f"off {after(row['off'])}")
            lines.append("  " + " ".join(parts))
    return lines


def stress_run(folder, channels):
    cells = core_cells()
    names, transistors = [], set()
    for channel in channels:
        names += aux_devices(cells, checked(channel))
        transistors |= mos_devices(cells, checked(channel))
    found, lines, every, timing, timing_lines = {}, [], [], [], []
    for code in STRESS_CODES:
        runs = []
        for channel in channels:
            for direction in (1, -1):
                table = read_table(Path(folder) / f"dr7_{channel}_{direction}_{code}.txt", ("vdd",))
                runs.append(device_stress(table, cells, "core", checked(channel), float(np.max(table["vdd"]))))
                rows = turn_off(table, cells, channel, code)
                timing += rows
                timing_lines += turn_off_lines(f"{channel} {direction:+d} code {code}", rows)
        worst = max(pair[0] for run in runs for pair in run.values())
        worst_mos = max(pair[0] for run in runs for name, pair in run.items() if name in transistors)
        found[f"dr7_code{code}_v"] = worst[0]
        found[f"dr7_code{code}_mos_v"] = worst_mos[0]
        lines.append(device_line(f"code {code} worst device", worst))
        lines.append(device_line(f"code {code} worst MOS", worst_mos))
        every += runs
    aux = worst_by_device(every, names)
    for name in sorted(names, key=lambda name: -aux[name][0]):
        lines.append(device_line(f"aux device {name}", aux[name]))
    found["dr7_aux_v_max"] = max(pair[0] for pair in aux.values())
    found.update(turn_off_figures(timing))
    return found, lines + timing_lines


def summarize(folders):
    """Mean and spread of each carry step over the carry runs in folders."""
    samples = []
    for folder in folders:
        try:
            text = (Path(folder) / "run.log").read_text(errors="replace")
        except OSError as error:
            raise WaveformError(f"cannot read the bench log: {error}") from None
        mode, level, runs = read_log(text)
        if mode != 1:
            raise WaveformError(f"{folder} holds no carry run")
        samples.append(carry_steps(delays(level, runs)[0]))
    return carry_summary(samples)


def hierarchical_netlist(path):
    """True if the core in a netlist places its bootswitch, auxenable and topswitch cells (the
    schematic), False if it holds devices alone (the extracted core, whose nets are flat)."""
    cells = subcircuits(path)
    if "core" not in cells:
        raise WaveformError(f"{path} holds no core")
    models = {model for _, _, model in cells["core"][1]}
    if models and models <= {"bootswitch", "auxenable", "topswitch"}:
        return True
    if models and models <= set(TERMINALS):
        return False
    raise WaveformError(f"the core in {path} is neither the schematic nor a flat extraction: {sorted(models)[:6]}")


def bench_deck(text, header, netlist, part, parts, mode=None, channel="a", hierarchical=False):
    """The trim deck as one part of a run: the corner's header and cells in place of the deck's own
    models and cells, the tracking channel, and the saved nodes and probes in the netlist's form."""
    if not 0 <= part < parts:
        raise WaveformError(f"no part {part} of {parts}")
    if channel not in TRACKING:
        raise WaveformError(f"no channel {channel}")
    cells = core_cells()
    instances = "|".join(name for name, _, _ in cells["core"][1])
    flat = re.compile(rf"\bxcore\.({instances})_(\w+)")

    def named(line):
        return flat.sub(r"xcore.\1.\2", line) if hierarchical else line

    lines = [named(line) for line in text.split("\n")]
    first, last = saves_span(lines)
    probes = [named(probe) for probe in PROBES]
    lines = lines[:first] + save_lines(saved_nodes(cells, checked(channel), probes, hierarchical)) + lines[last:]
    found = {line: 0 for line in PART_LINES + (DECK_SUPPLY, MODE_LINE, TRACKING_LINE)}
    result = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        words = line.split()
        if line in found:
            found[line] += 1
        if words[:1] == [".lib"] or line == DECK_SUPPLY:
            continue
        if words[:1] == [".include"]:
            if len(words) != 2 or not re.fullmatch(r"\.\./circuits/\w+\.spice", words[1]):
                raise WaveformError(f"unexpected include in the trim deck: {line}")
            continue
        if line == MODE_LINE and mode is not None:
            line = f".param mode={mode}"
        elif line == TRACKING_LINE:
            line = f".param tracking={TRACKING[channel]}"
        elif line == PART_LINES[0]:
            line = f"set runpart = {part}"
        elif line == PART_LINES[1]:
            line = f"set runparts = {parts}"
        result.append(line)
    missing = [line for line, count in found.items() if count != 1]
    if missing:
        raise WaveformError(f"the trim deck needs exactly one line '{missing[0]}'")
    return "\n".join(result)


def merge_logs(texts, channels):
    """One log of a run from the logs of its parts, closed by a line naming the measured channels.

    Every part echoes the mode, and the gain run, grid and ramp start of its channel. Parts that
    measure the same channel run its gain run on the same sample, so they must echo the same lines.
    The first part's log is kept whole and the others add the lines of a channel not seen yet and
    their ramp and stress lines.
    """
    if not texts:
        raise WaveformError("no part logs to merge")
    planned = list(dict.fromkeys(channels))
    if not planned or any(channel not in CHANNELS for channel in planned):
        raise WaveformError(f"no channels to merge: {channels}")

    def keyword(line):
        words = line.split()
        return words[0] if words else ""

    modes, shared, added = None, {}, []
    for index, text in enumerate(texts, 1):
        lines = [line.strip() for line in text.split("\n")]
        mode = [line for line in lines if keyword(line) == "trimmode"]
        echoed = {}
        for line in lines:
            if keyword(line) in SHARED:
                words = line.split()
                echoed.setdefault(words[1] if len(words) > 1 else "", []).append(line)
        if not mode or not echoed:
            raise WaveformError(f"part {index} echoes no mode or gain run")
        if modes is not None and mode != modes:
            raise WaveformError(f"part {index} disagrees with part 1 on the mode")
        modes = mode
        for channel, found in echoed.items():
            if channel not in planned:
                raise WaveformError(f"part {index} measures channel '{channel}', which the run does not plan")
            if channel in shared:
                if found != shared[channel]:
                    raise WaveformError(f"part {index} disagrees with an earlier part on the gain run, grid or "
                                        f"ramp start of channel {channel}")
            else:
                shared[channel] = found
                if index > 1:
                    added += found
        if index > 1:
            added += [line for line in lines if keyword(line) in ("trimrun", "trimstress")]
    return (texts[0].rstrip("\n") + "\n" + "".join(line + "\n" for line in added)
            + "trimchannels " + " ".join(planned) + "\n")


def tracking_channel(value):
    """Tracking named by the tracking setting: "a" (1), "b" (2), both at once "ab" (3), each channel
    in turn "each" (4), or None when it is not set."""
    if value is None or not value.strip():
        return None
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if number == EACH:
        return "each"
    for channel, tracking in TRACKING.items():
        if number == tracking:
            return channel
    raise WaveformError(f"tracking {value} names nothing; 1 is channel a, 2 channel b, 3 both at once "
                        f"and 4 each channel in turn")


def part_plan(mode, sample, tracking=None):
    """(tracking, part, parts) of each process of a run.

    Unless the tracking is set, a corner measures channel A while B converts, a mismatch sample
    each channel in turn and the delay table both channels at once. One channel, or both at once,
    has its runs dealt between PARTS processes. Each channel in turn takes a process a channel,
    which runs one gain run less than dealing both channels' runs between them.
    """
    if mode not in MODES:
        raise WaveformError(f"no run mode {mode}")
    if tracking is None:
        tracking = TABLE_TRACKING if mode == 3 else SAMPLE_TRACKING if sample else "a"
    if tracking == "each":
        return [(name, 0, 1) for name in CHANNELS]
    if tracking not in TRACKING:
        raise WaveformError(f"no tracking {tracking}")
    return [(tracking, part, PARTS) for part in range(PARTS)]


def run_parts(folder, mode=None, at_once=PARTS, tracking=None):
    """Run the parts of the trim deck in folder under signoff, at_once of them at a time, and write
    their merged run.log.

    The mode is the bench's mode parameter unless given, and the tracking ("a", "b", "ab" or
    "each") is the bench's tracking parameter unless given, which picks the channel of a corner run.
    """
    header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST"))
    if not header or not netlist:
        raise WaveformError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this through signoff")
    if mode is None:
        try:
            mode = int(float(os.environ.get("SIGNOFF_MODE", "0")))
        except ValueError:
            raise WaveformError(f"SIGNOFF_MODE {os.environ['SIGNOFF_MODE']} is no mode") from None
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    if tracking is None:
        tracking = tracking_channel(os.environ.get("SIGNOFF_TRACKING"))
    plan = part_plan(mode, sample, tracking)
    hierarchical = hierarchical_netlist(netlist)
    netlist = fingers.merged_copy(netlist, folder)
    text = DECK.read_text()
    for index, (channel, part, parts) in enumerate(plan, 1):
        deck = bench_deck(text, header, netlist, part, parts, mode, channel, hierarchical)
        (folder / f"trim_{index}.sp").write_text(deck)
    texts = []
    for first in range(1, len(plan) + 1, at_once):
        batch = list(range(first, min(first + at_once, len(plan) + 1)))
        started = []
        for index in batch:
            with open(folder / f"trim_{index}.log", "w") as output:
                started.append(subprocess.Popen(["ngspice", "-b", f"trim_{index}.sp"], cwd=folder,
                                                stdout=output, stderr=subprocess.STDOUT))

        def finish(place, process):
            status = process.wait()
            log = folder / f"trim_{batch[place]}.log"
            printed = log.read_text(errors="replace")
            trouble = ngspice_trouble(printed)
            if status or trouble:
                print("\n".join(trouble[:20]), file=sys.stderr)
                raise WaveformError(f"ngspice failed in part {batch[place]} (exit {status}); see {log}")
            return printed

        texts += finish_together(started, finish)
    (folder / "run.log").write_text(merge_logs(texts, [channel for tracking, _, _ in plan for channel in tracking]))


def main(argv):
    if len(argv) > 1 and argv[1] == "carries":
        try:
            summary = summarize(argv[2:])
        except WaveformError as error:
            print(f"trim_delay: {error}", file=sys.stderr)
            return 1
        print(f"carry steps over {len(argv) - 2} samples, every measured channel")
        print("step      mean ps   sigma ps   lowest ps")
        for step, (mean, sigma, lowest) in summary.items():
            print(f"{step:2d} to {step + 1:2d}  {mean:8.3f}  {sigma:9.3f}  {lowest:10.3f}")
        return 0
    if len(argv) > 1 and argv[1] == "deck":
        try:
            text = deck_text(DECK.read_text(), core_cells())
        except WaveformError as error:
            print(f"trim_delay: {error}", file=sys.stderr)
            return 1
        DECK.write_text(text)
        return 0
    running = argv[1:2] == ["run"]
    folder = Path(argv[1]) if argv[1:] and not running else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if running:
            run_parts(folder)
        try:
            text = (folder / "run.log").read_text(errors="replace")
        except OSError as error:
            raise WaveformError(f"cannot read the bench log: {error}") from None
        mode, level, runs = read_log(text)
        if mode != 2:
            check_grid(runs, read_grid(text))
            check_ramp(runs, read_ramp(text))
        if mode == 0:
            found, lines = trim_run(folder, level, runs)
        elif mode == 1:
            found, lines = carry_run(level, runs)
        elif mode == 3:
            found, lines = table_run(level, runs)
        else:
            found, lines = stress_run(folder, list(runs))
        for name, number in found.items():
            if not math.isfinite(number):
                raise WaveformError(f"{name} could not be measured")
    except WaveformError as error:
        print(f"trim_delay: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, number in found.items():
        figure(name, number)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
