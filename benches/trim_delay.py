"""Skew-trim figures of the trim bench: delay per code from held values, steps, edge shift and device voltages."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from waveforms import WaveformError, figure, read_table

CODES = 32
CHANNELS = ("a", "b")
STRESS_CODES = (0, 21, 31)
CHECKED = ("xbootpa", "xbootna", "xtopa")
# codes on either side of the carries into bits 2, 3 and 4, with code 0 for the offset
CARRY_STEPS = (3, 7, 11, 15, 19, 23, 27)
CARRY_CODES = (0,) + tuple(sorted({code for step in CARRY_STEPS for code in (step, step + 1)}))
MODES = {0: tuple(range(CODES)), 1: CARRY_CODES, 2: ()}
ROOT = Path(__file__).resolve().parents[1]


def _numbers(words, line):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise WaveformError(f"not a number in: {line.strip()[:80]}") from None
    if not all(map(math.isfinite, values)):
        raise WaveformError(f"a value is not finite in: {line.strip()[:80]}")
    return values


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
            modes.append(_numbers(words[1:], line)[0])
            continue
        if words[0] == "trimlevel":
            if len(words) != 4:
                raise WaveformError(f"a gain line needs 3 numbers: {line.strip()[:80]}")
            levels.append(_numbers(words[1:], line))
            continue
        if len(words) != 8:
            raise WaveformError(f"a ramp line needs 7 numbers: {line.strip()[:80]}")
        direction, code, *values = _numbers(words[1:], line)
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
    missing = [key for key in ((d, c) for d in (1, -1) for c in MODES[mode]) if key not in runs]
    if missing:
        raise WaveformError(f"{len(missing)} ramp runs are missing, first {missing[0]}")
    extra = [key for key in runs if key[1] not in MODES[mode]]
    if extra:
        raise WaveformError(f"run {extra[0]} does not belong to mode {mode}")
    return mode, levels[0], runs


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


def stress(table, cells, top, instances, limit=math.inf):
    """Largest voltage across two terminals of any device in the named instances of top, and across a MOS bulk pair.

    Each result is (volts, where, time, over): where names the instance, device and terminal pair, time is
    that of the peak in s, and over is how long in s that pair stays above limit.
    Node vectors are named as ngspice saves them: the top cell's ports by the nets of the same name
    (vss is ground) and inner nodes as xcore.INSTANCE.NODE.
    """
    worst, worst_bulk = (0.0, "", 0.0, 0.0), (0.0, "", 0.0, 0.0)
    top_ports = cells[top][0]
    placed = {name: (nodes, model) for name, nodes, model in cells[top][1]}
    for instance in instances:
        if instance not in placed:
            raise WaveformError(f"{top} has no instance {instance}")
        nets, model = placed[instance]
        ports, devices = cells[model]
        outside = dict(zip(ports, nets))

        def wave(node):
            if node in outside:
                net = outside[node]
                if net == "vss":
                    return np.zeros_like(table["time"])
                name = net if net in top_ports else f"xcore.{net}"
            else:
                name = f"xcore.{instance}.{node}"
            if name not in table:
                raise WaveformError(f"the node file lacks {name}")
            return table[name]

        for device, nodes, kind in devices:
            if kind not in TERMINALS:
                raise WaveformError(f"{model}.{device}: unknown device {kind}")
            names = TERMINALS[kind]
            terminals = nodes[:len(names)]
            for first in range(len(terminals)):
                for second in range(first + 1, len(terminals)):
                    across = np.abs(wave(terminals[first]) - wave(terminals[second]))
                    peak = int(np.argmax(across))
                    high = across > limit
                    over = float(np.sum(np.diff(table["time"])[high[:-1] & high[1:]]))
                    found = (float(across[peak]), f"{instance}.{device} {names[first]}-{names[second]}",
                             float(table["time"][peak]), over)
                    if kind.startswith("sg13") and second == 3:
                        worst_bulk = max(worst_bulk, found)
                    else:
                        worst = max(worst, found)
    return worst, worst_bulk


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


def needed_nodes(cells, top, instances):
    """Node vectors that stress() reads for the named instances of top."""
    top_ports = cells[top][0]
    placed = {name: (nodes, model) for name, nodes, model in cells[top][1]}
    needed = set()
    for instance in instances:
        if instance not in placed:
            raise WaveformError(f"{top} has no instance {instance}")
        nets, model = placed[instance]
        ports, devices = cells[model]
        outside = dict(zip(ports, nets))
        for device, nodes, kind in devices:
            if kind not in TERMINALS:
                raise WaveformError(f"{model}.{device}: unknown device {kind}")
            for node in nodes[:len(TERMINALS[kind])]:
                net = outside.get(node)
                if net == "vss":
                    continue
                if net is None:
                    needed.add(f"xcore.{instance}.{node}")
                else:
                    needed.add(net if net in top_ports else f"xcore.{net}")
    return needed


def saved_nodes(deck):
    """Node names of the .save lines of a deck, lower case."""
    text = re.sub(r"\n\+", " ", deck)
    lines = [line for line in text.split("\n") if line.lower().startswith(".save")]
    if not lines:
        raise WaveformError("the deck has no .save line")
    names = set()
    for line in lines:
        for word in line.split()[1:]:
            match = re.fullmatch(r"v\(([^()]+)\)", word.lower())
            if not match:
                raise WaveformError(f"cannot read the saved vector {word}")
            names.add(match.group(1))
    return names


def unsaved_nodes(deck, cells, top="core", instances=CHECKED):
    """Nodes that the device check needs and the deck does not save, sorted."""
    return sorted(needed_nodes(cells, top, instances) - saved_nodes(deck))


def core_cells():
    return subcircuits(*(ROOT / "circuits" / f"{name}.spice" for name in ("core", "bootswitch", "topswitch")))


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


def carry_run(level, runs):
    delay, _ = delays(level, runs)
    steps = carry_steps(delay)
    found = {f"carry_{step}_{step + 1}_{channel}_ps": steps[channel][step]
             for channel in CHANNELS for step in CARRY_STEPS}
    return found, []


def stress_run(folder):
    cells = core_cells()
    stresses = device_voltages(folder, cells, prefix="dr7")
    found, lines = {}, []
    for code in STRESS_CODES:
        worst = max(stresses[(direction, code)][0] for direction in (1, -1))
        found[f"dr7_code{code}_v"] = worst[0]
        lines.append((f"code {code} worst device", worst))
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
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        try:
            text = (folder / "run.log").read_text(errors="replace")
        except OSError as error:
            raise WaveformError(f"cannot read the bench log: {error}") from None
        mode, level, runs = read_log(text)
        if mode == 0:
            found, lines = trim_run(folder, level, runs)
        elif mode == 1:
            found, lines = carry_run(level, runs)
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
