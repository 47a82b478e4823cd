"""Skew-trim figures of the trim bench: delay per code from held values, steps, edge shift and device voltages."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from waveforms import WaveformError, figure, finish_together, ngspice_trouble, numbers, read_table

CODES = 32
CHANNELS = ("a", "b")
STRESS_CODES = (0, 21, 31)
# codes on either side of the carries into bits 2, 3 and 4, with code 0 for the offset
CARRY_STEPS = (3, 7, 11, 15, 19, 23, 27)
CARRY_CODES = (0,) + tuple(sorted({code for step in CARRY_STEPS for code in (step, step + 1)}))
# codes of the skew search's delay table, each bit alone on top of code 0
TABLE_CODES = (0, 1, 2, 4, 8, 16, 31)
MODES = {0: tuple(range(CODES)), 1: CARRY_CODES, 2: (), 3: TABLE_CODES}
ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim.sp"

# device check of one channel, and the deck's own probes
CHECKED = ("xbootpa", "xbootna", "xenablea", "xtopa")
PROBES = ("inpsource", "innsource", "clocksource", "supply", "modeflag",
          "topp_a", "topn_a", "topp_b", "topn_b", "xcore.xtopa_gate", "xcore.xtopb_gate")
SAVES_BEGIN = "* saved nodes, written by python3 benches/trim_delay.py deck from the core's netlist"
SAVES_END = "* end of saved nodes"
CARRY_LINE = "  * carry codes, written by python3 benches/trim_delay.py deck"
# bootswitch devices of the aux bootstraps and switches carry their branch number, the main branches do not
AUX_DEVICE = re.compile(r"x(?!r?main)[a-z]+[0-4]")

# an edge must lie this far inside the deck's time-point grid
GRID_MARGIN_PS = 30.0
# A ramp started closer to the edge is read before the tracking network reaches its ramp lag,
# which made a delay 4.5 ps short at 0.5 ns.
RAMP_LEAD_PS = 1000.0

# processes of one bench run, and the deck lines that pick a process's share of the code loop
PARTS = 2
PART_LINES = ("set runpart = 0", "set runparts = 1")
SHARED = ("trimmode", "trimlevel", "trimgrid", "trimramp")
# the deck's own supply, which the corner's header sets instead
DECK_SUPPLY = ".param vdd=1.2 vref=0.8"


def mode_runs(mode):
    """(direction, code) of every ramp run of a mode. The table mode runs code 0 both ways and its other codes rising only."""
    if mode == 3:
        return [(1, code) for code in TABLE_CODES] + [(-1, 0)]
    return [(direction, code) for direction in (1, -1) for code in MODES[mode]]


def read_log(text):
    """The run mode, the gain run and the ramp runs that the deck echoes, as (mode, level, runs).

    level is (volts, held_a, held_b); runs maps (direction, code) to
    (held_a, held_b, edge_a, edge_b, slope). Held values are in uV, edges in ps, slopes in V/ns.
    """
    modes, levels, runs = [], [], {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in ("trimmode", "trimlevel", "trimrun"):
            continue
        if words[0] == "trimmode":
            if len(words) != 2:
                raise WaveformError(f"a mode line needs 1 number: {line.strip()[:80]}")
            modes.append(numbers(words[1:], line)[0])
            continue
        if words[0] == "trimlevel":
            if len(words) != 4:
                raise WaveformError(f"a gain line needs 3 numbers: {line.strip()[:80]}")
            levels.append(numbers(words[1:], line))
            continue
        if len(words) != 8:
            raise WaveformError(f"a ramp line needs 7 numbers: {line.strip()[:80]}")
        direction, code, *values = numbers(words[1:], line)
        key = (int(direction), int(code))
        if key[0] not in (1, -1) or not 0 <= key[1] < CODES or key[1] != code:
            raise WaveformError(f"no such run: direction {direction:g}, code {code:g}")
        if key in runs:
            raise WaveformError(f"run {key} appears twice")
        runs[key] = values
    if len(modes) != 1 or modes[0] not in MODES:
        raise WaveformError(f"the log names no single known run mode: {modes}")
    mode = int(modes[0])
    if len(levels) != 1:
        raise WaveformError(f"{len(levels)} gain runs where one is needed")
    expected = mode_runs(mode)
    missing = [key for key in expected if key not in runs]
    if missing:
        raise WaveformError(f"{len(missing)} ramp runs are missing, first {missing[0]}")
    extra = [key for key in runs if key not in expected]
    if extra:
        raise WaveformError(f"run {extra[0]} does not belong to mode {mode}")
    return mode, levels[0], runs


def read_grid(text):
    """Start and stop of the deck's time-point grid in ps from the clock edge."""
    grids = [line.split()[1:] for line in text.split("\n") if line.split()[:1] == ["trimgrid"]]
    if len(grids) != 1 or len(grids[0]) != 2:
        raise WaveformError(f"the log needs one grid line with 2 numbers, found {grids}")
    start, stop = numbers(grids[0], "trimgrid " + " ".join(grids[0]))
    if not start < 0 < stop:
        raise WaveformError(f"the grid from {start:g} to {stop:g} ps does not span the clock edge")
    return start, stop


def check_grid(runs, grid):
    """Fail if a sampling edge falls outside the time-point grid, or too near its end."""
    start, stop = grid
    for key, values in runs.items():
        for channel, edge in zip(CHANNELS, values[2:4]):
            if not start + GRID_MARGIN_PS <= edge <= stop - GRID_MARGIN_PS:
                raise WaveformError(f"run {key}, channel {channel}: edge at {edge:g} ps lies outside "
                                    f"the grid from {start:g} to {stop:g} ps")


def read_ramp(text):
    """Start of the input ramps in ps from the clock edge."""
    ramps = [line.split()[1:] for line in text.split("\n") if line.split()[:1] == ["trimramp"]]
    if len(ramps) != 1 or len(ramps[0]) != 1:
        raise WaveformError(f"the log needs one ramp line with 1 number, found {ramps}")
    return numbers(ramps[0], "trimramp " + " ".join(ramps[0]))[0]


def read_sample(text):
    """Time in ps from the clock edge to the instant at which the ramps cross zero, echoed in the table mode."""
    found = [line.split()[1:] for line in text.split("\n") if line.split()[:1] == ["trimsample"]]
    if len(found) != 1 or len(found[0]) != 1:
        raise WaveformError(f"the log needs one sample line with 1 number, found {found}")
    return numbers(found[0], "trimsample " + " ".join(found[0]))[0]


def check_ramp(runs, start):
    """Fail if a sampling edge comes less than RAMP_LEAD_PS after the start of the ramps."""
    for key, values in runs.items():
        for channel, edge in zip(CHANNELS, values[2:4]):
            if edge - start < RAMP_LEAD_PS:
                raise WaveformError(f"run {key}, channel {channel}: edge at {edge:g} ps comes {edge - start:g} ps "
                                    f"after the ramp starts, {RAMP_LEAD_PS:g} ps are needed")


def delays(level, runs):
    """Delay in ps of each channel at each code, and each channel's gain from input to held top plates.

    A held value is K - gain * vd(te) with vd the differential source and te the effective sampling
    instant. The rising and falling ramps cross zero at the nominal edge, so their sum gives K and their
    difference gives the delay, free of offset and charge injection.
    """
    volts = level[0]
    if abs(volts) < 1e-3:
        raise WaveformError("the gain run has no input level")
    codes = sorted(code for direction, code in runs if direction == 1)
    if not codes or codes[0] != 0:
        raise WaveformError("the ramp runs lack code 0")
    result, gains = {}, {}
    for index, channel in enumerate(CHANNELS):
        rising = [runs[(1, code)] for code in codes]
        falling = [runs[(-1, code)] for code in codes]
        offset = (rising[0][index] + falling[0][index]) / 2
        gain = (offset - level[1 + index]) * 1e-6 / volts
        if not 0.3 < gain < 1.2:
            raise WaveformError(f"channel {channel}: gain {gain:.3g} from input to top plates is implausible")
        gains[channel] = gain
        values = []
        for up, down in zip(rising, falling):
            swing = up[4] - down[4]
            if swing < 0.05:
                raise WaveformError(f"channel {channel}: ramp slopes {up[4]:g} and {down[4]:g} V/ns do not rise and fall")
            # uV / (V/ns) gives fs
            values.append((up[index] - down[index]) / (gain * swing) * 1e-3)
        result[channel] = dict(zip(codes, values))
    return result, gains


def table_delays(level, runs):
    """Delay in ps of each channel at the table codes from rising ramps alone, each channel's gain,
    and each channel's held value at the nominal edge in uV.

    Code 0's two ramps give the gain and K, the held value at the nominal edge, and K stands for
    every code, so a rising ramp gives its delay as (held - K) / (gain * slope).
    """
    zero = {key: values for key, values in runs.items() if key[1] == 0}
    if set(zero) != {(1, 0), (-1, 0)}:
        raise WaveformError("the table needs code 0 rising and falling")
    _, gains = delays(level, zero)
    result, held = {}, {}
    for index, channel in enumerate(CHANNELS):
        middle = (runs[(1, 0)][index] + runs[(-1, 0)][index]) / 2
        values = {}
        for code in TABLE_CODES:
            if (1, code) not in runs:
                raise WaveformError(f"the table lacks the rising ramp of code {code}")
            rising = runs[(1, code)]
            if rising[4] < 0.025:
                raise WaveformError(f"channel {channel}: the ramp of code {code} does not rise ({rising[4]:g} V/ns)")
            values[code] = (rising[index] - middle) / (gains[channel] * rising[4]) * 1e-3
        result[channel], held[channel] = values, middle
    return result, gains, held


def trim_figures(delay, runs):
    """range_ps, step_max_ps, step_min_ps and edge_shift_ps, the worst of both channels."""
    steps = [delay[channel][code] - delay[channel][code + 1] for channel in CHANNELS for code in range(CODES - 1)]
    shift = 0.0
    for index, channel in enumerate(CHANNELS):
        for direction in (1, -1):
            edges = [runs[(direction, code)][2 + index] for code in range(CODES)]
            shift = max(shift, max(edges) - min(edges))
    return {
        "range_ps": min(delay[channel][0] - delay[channel][CODES - 1] for channel in CHANNELS),
        "step_max_ps": max(steps),
        "step_min_ps": min(steps),
        "edge_shift_ps": shift,
    }


def carry_steps(delay):
    """Delay step in ps across each carry into bits 2, 3 and 4, per channel."""
    return {channel: {step: delay[channel][step] - delay[channel][step + 1] for step in CARRY_STEPS}
            for channel in CHANNELS}


def carry_summary(samples):
    """Mean and standard deviation of each carry step over samples, a list of carry_steps results."""
    if len(samples) < 2:
        raise WaveformError(f"{len(samples)} samples cannot give a spread")
    summary = {}
    for step in CARRY_STEPS:
        values = np.array([sample[channel][step] for sample in samples for channel in CHANNELS])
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


def vector_name(cells, top, instance, node):
    """Name of the vector that holds node of the given instance of top, or None for ground.

    ngspice saves the top cell's ports under the nets of the same name on the bench, and
    inner nodes as xcore.INSTANCE_NODE, the extracted core's flat names.
    """
    placed = {name: (nodes, model) for name, nodes, model in cells[top][1]}
    if instance not in placed:
        raise WaveformError(f"{top} has no instance {instance}")
    nets, model = placed[instance]
    outside = dict(zip(cells[model][0], nets))
    if node not in outside:
        return f"xcore.{instance}_{node}"
    net = outside[node]
    if net == "vss":
        return None
    return net if net in cells[top][0] else f"xcore.{net}"


def saved_nodes(cells, instances=CHECKED, probes=PROBES):
    """Vectors that the trim bench must save: its probes and every node of the checked core instances."""
    names = set(probes)
    placed = {name: model for name, _, model in cells["core"][1]}
    for instance in instances:
        if instance not in placed:
            raise WaveformError(f"core has no instance {instance}")
        for _, nodes, kind in cells[placed[instance]][1]:
            for node in nodes[:len(TERMINALS.get(kind, nodes))]:
                name = vector_name(cells, "core", instance, node)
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


def deck_text(text, cells):
    """The trim deck with its saved nodes and carry codes written afresh."""
    lines = text.split("\n")
    try:
        first = lines.index(SAVES_BEGIN) + 1
        last = lines.index(SAVES_END)
        carry = lines.index(CARRY_LINE) + 1
    except ValueError:
        raise WaveformError("the trim deck lacks the markers of its written parts") from None
    names = [f"v({name})" for name in saved_nodes(cells)]
    rows = [" ".join(names[start:start + 6]) for start in range(0, len(names), 6)]
    saves = [".save " + rows[0]] + ["+ " + row for row in rows[1:]]
    indent = lines[carry][:len(lines[carry]) - len(lines[carry].lstrip())]
    lines[carry] = indent + "set codes = ( " + " ".join(map(str, CARRY_CODES)) + " )"
    return "\n".join(lines[:first] + saves + lines[last:])


def device_stress(table, cells, top, instances, limit=math.inf):
    """Largest voltage across two terminals of each device in the named instances of top, and across its MOS bulk pairs.

    Returns {"INSTANCE.DEVICE": (worst, worst_bulk)}, each (volts, where, time, over): where names the
    instance, device and terminal pair, time is that of the peak in s, and over is how long in s that
    pair stays above limit. A device without a bulk terminal has (0, "", 0, 0) as its bulk pair.
    Node vectors are named as ngspice saves them: the top cell's ports by the nets of the same name
    (vss is ground) and inner nodes as xcore.INSTANCE_NODE, the extracted core's flat names.
    """
    found = {}
    placed = {name: model for name, _, model in cells[top][1]}
    for instance in instances:
        if instance not in placed:
            raise WaveformError(f"{top} has no instance {instance}")
        devices = cells[placed[instance]][1]

        def wave(node):
            name = vector_name(cells, top, instance, node)
            if name is None:
                return np.zeros_like(table["time"])
            if name not in table:
                raise WaveformError(f"the node file lacks {name}")
            return table[name]

        for device, nodes, kind in devices:
            if kind not in TERMINALS:
                raise WaveformError(f"{placed[instance]}.{device}: unknown device {kind}")
            names = TERMINALS[kind]
            terminals = nodes[:len(names)]
            worst, worst_bulk = (0.0, "", 0.0, 0.0), (0.0, "", 0.0, 0.0)
            for first in range(len(terminals)):
                for second in range(first + 1, len(terminals)):
                    across = np.abs(wave(terminals[first]) - wave(terminals[second]))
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


def device_voltages(folder, cells, prefix="stress", codes=STRESS_CODES):
    """Worst terminal pair and worst bulk pair of each node file, keyed by (direction, code).

    Time above the supply is counted against the highest supply voltage in the node file.
    """
    found = {}
    for direction in (1, -1):
        for code in codes:
            table = read_table(Path(folder) / f"{prefix}_{direction}_{code}.txt", ("vdd",))
            limit = float(np.max(table["vdd"]))
            found[(direction, code)] = stress(table, cells, "core", CHECKED, limit)
    return found


def core_cells():
    return subcircuits(*(ROOT / "circuits" / f"{name}.spice" for name in ("core", "bootswitch", "auxenable", "topswitch")))


def print_device(label, worst):
    volts, where, time, over = worst
    print(f"{label}: {volts:.4f} V across {where} at {time * 1e9:.4f} ns, {over * 1e12:.1f} ps above the supply")


def trim_run(folder, level, runs):
    delay, gains = delays(level, runs)
    if len(delay[CHANNELS[0]]) != CODES:
        raise WaveformError("the trim figures need every code")
    found = trim_figures(delay, runs)
    stresses = device_voltages(folder, core_cells())
    worst = max(pair[0] for pair in stresses.values())
    worst_bulk = max(pair[1] for pair in stresses.values())
    found["device_v_max"], found["device_bulk_v_max"] = worst[0], worst_bulk[0]
    for channel in CHANNELS:
        found[f"delay0_{channel}_ps"] = delay[channel][0]
        found[f"delay31_{channel}_ps"] = delay[channel][CODES - 1]
        found[f"gain_{channel}"] = gains[channel]
    return found, [("worst device", worst), ("worst bulk pair", worst_bulk)]


def table_run(level, runs):
    delay, gains, _ = table_delays(level, runs)
    found = {f"delay{code}_{channel}_ps": delay[channel][code] for channel in CHANNELS for code in TABLE_CODES}
    found.update({f"gain_{channel}": gains[channel] for channel in CHANNELS})
    return found, []


def carry_run(level, runs):
    delay, _ = delays(level, runs)
    steps = carry_steps(delay)
    found = {f"carry_{step}_{step + 1}_{channel}_ps": steps[channel][step]
             for channel in CHANNELS for step in CARRY_STEPS}
    return found, []


def aux_devices(cells, instances=CHECKED):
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


def mos_devices(cells, instances=CHECKED):
    """The MOS devices of the checked core instances."""
    placed = {name: model for name, _, model in cells["core"][1]}
    return {f"{instance}.{device}" for instance in instances
            for device, _, kind in cells[placed[instance]][1] if kind in ("sg13_lv_nmos", "sg13_lv_pmos")}


def stress_run(folder):
    cells = core_cells()
    names, transistors = aux_devices(cells), mos_devices(cells)
    found, lines, every = {}, [], []
    for code in STRESS_CODES:
        runs = []
        for direction in (1, -1):
            table = read_table(Path(folder) / f"dr7_{direction}_{code}.txt", ("vdd",))
            runs.append(device_stress(table, cells, "core", CHECKED, float(np.max(table["vdd"]))))
        worst = max(pair[0] for run in runs for pair in run.values())
        worst_mos = max(pair[0] for run in runs for name, pair in run.items() if name in transistors)
        found[f"dr7_code{code}_v"] = worst[0]
        found[f"dr7_code{code}_mos_v"] = worst_mos[0]
        lines.append((f"code {code} worst device", worst))
        lines.append((f"code {code} worst MOS", worst_mos))
        every += runs
    aux = worst_by_device(every, names)
    for name in sorted(names, key=lambda name: -aux[name][0]):
        lines.append((f"aux device {name}", aux[name]))
    found["dr7_aux_v_max"] = max(pair[0] for pair in aux.values())
    return found, lines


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


def bench_deck(text, header, netlist, part, parts, mode=None):
    """The trim deck as one part of a run: the corner's header and cells in place of the deck's own models and cells."""
    if not 0 <= part < parts:
        raise WaveformError(f"no part {part} of {parts}")
    lines = text.split("\n")
    found = {line: 0 for line in PART_LINES + (DECK_SUPPLY, ".param mode=0")}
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
        if line == ".param mode=0" and mode is not None:
            line = f".param mode={mode}"
        elif line == PART_LINES[0]:
            line = f"set runpart = {part}"
        elif line == PART_LINES[1]:
            line = f"set runparts = {parts}"
        result.append(line)
    missing = [line for line, count in found.items() if count != 1]
    if missing:
        raise WaveformError(f"the trim deck needs exactly one line '{missing[0]}'")
    return "\n".join(result)


def merge_logs(texts):
    """One log of a run from the logs of its parts.

    Every part echoes the same mode, gain run and grid, since each one runs the gain run
    on the same sample. The first part's log is kept whole and the others add their ramp
    and stress lines.
    """
    if not texts:
        raise WaveformError("no part logs to merge")
    def keyword(line):
        words = line.split()
        return words[0] if words else ""

    shared = [[line.strip() for line in text.split("\n") if keyword(line) in SHARED] for text in texts]
    if not shared[0]:
        raise WaveformError("the first part echoes no mode, gain run or grid")
    for index, lines in enumerate(shared[1:], 2):
        if lines != shared[0]:
            raise WaveformError(f"part {index} disagrees with part 1 on mode, gain run or grid")
    added = [line.strip() for text in texts[1:] for line in text.split("\n") if keyword(line) in ("trimrun", "trimstress")]
    return texts[0].rstrip("\n") + "\n" + "".join(line + "\n" for line in added)


def run_parts(folder, parts=PARTS, mode=None):
    """Run the parts of the trim deck at once in folder under signoff and write their merged run.log.

    The mode is the bench's mode parameter unless given.
    """
    header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST"))
    if not header or not netlist:
        raise WaveformError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this through signoff")
    if mode is None:
        mode = os.environ.get("SIGNOFF_MODE")
        mode = None if mode is None else int(float(mode))
    text = DECK.read_text()
    for part in range(parts):
        (folder / f"trim_{part + 1}.sp").write_text(bench_deck(text, header, netlist, part, parts, mode))
    started = []
    for part in range(1, parts + 1):
        with open(folder / f"trim_{part}.log", "w") as output:
            started.append(subprocess.Popen(["ngspice", "-b", f"trim_{part}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT))

    def finish(index, process):
        status = process.wait()
        log = folder / f"trim_{index + 1}.log"
        printed = log.read_text(errors="replace")
        trouble = ngspice_trouble(printed)
        if status or trouble:
            print("\n".join(trouble[:20]), file=sys.stderr)
            raise WaveformError(f"ngspice failed in part {index + 1} (exit {status}); see {log}")
        return printed

    (folder / "run.log").write_text(merge_logs(finish_together(started, finish)))


def main(argv):
    if len(argv) > 1 and argv[1] == "carries":
        try:
            summary = summarize(argv[2:])
        except WaveformError as error:
            print(f"trim_delay: {error}", file=sys.stderr)
            return 1
        print(f"carry steps over {len(argv) - 2} samples, both channels")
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
            found, lines = stress_run(folder)
        for name, number in found.items():
            if not math.isfinite(number):
                raise WaveformError(f"{name} could not be measured")
    except WaveformError as error:
        print(f"trim_delay: {error}", file=sys.stderr)
        return 1
    for label, worst in lines:
        print_device(label, worst)
    for name, number in found.items():
        figure(name, number)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
