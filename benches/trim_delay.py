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
    """The gain run and the 64 ramp runs that the deck echoes, as (level, runs).

    level is (volts, held_a, held_b); runs maps (direction, code) to
    (held_a, held_b, edge_a, edge_b, slope). Held values are in uV, edges in ps, slopes in V/ns.
    """
    levels, runs = [], {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in ("trimlevel", "trimrun"):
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
    if len(levels) != 1:
        raise WaveformError(f"{len(levels)} gain runs where one is needed")
    missing = [key for key in ((d, c) for d in (1, -1) for c in range(CODES)) if key not in runs]
    if missing:
        raise WaveformError(f"{len(missing)} ramp runs are missing, first {missing[0]}")
    return levels[0], runs


def delays(level, runs):
    """Delay in ps of each channel at each code, and each channel's gain from input to held top plates.

    A held value is K - gain * vd(te) with vd the differential source and te the effective sampling
    instant. The rising and falling ramps cross zero at the nominal edge, so their sum gives K and their
    difference gives the delay, free of offset and charge injection.
    """
    volts = level[0]
    if abs(volts) < 1e-3:
        raise WaveformError("the gain run has no input level")
    result, gains = {}, {}
    for index, channel in enumerate(CHANNELS):
        rising = [runs[(1, code)] for code in range(CODES)]
        falling = [runs[(-1, code)] for code in range(CODES)]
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
        result[channel] = values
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


TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2, "cparasitic": 2}


def stress(table, cells, top, instances):
    """Largest voltage across two terminals of any device in the named instances of top, and across a MOS bulk pair.

    Node vectors are named as ngspice saves them: the top cell's ports by the nets of the same name
    (vss is ground) and inner nodes as xcore.INSTANCE.NODE.
    """
    worst, worst_bulk = 0.0, 0.0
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
            terminals = nodes[:TERMINALS[kind]]
            for first in range(len(terminals)):
                for second in range(first + 1, len(terminals)):
                    volts = float(np.max(np.abs(wave(terminals[first]) - wave(terminals[second]))))
                    if kind.startswith("sg13") and second == 3:
                        worst_bulk = max(worst_bulk, volts)
                    else:
                        worst = max(worst, volts)
    return worst, worst_bulk


def device_voltages(folder, cells):
    worst, worst_bulk = 0.0, 0.0
    for direction in (1, -1):
        for code in STRESS_CODES:
            table = read_table(Path(folder) / f"stress_{direction}_{code}.txt")
            volts, bulk = stress(table, cells, "core", ("xbootpa", "xbootna", "xtopa"))
            worst, worst_bulk = max(worst, volts), max(worst_bulk, bulk)
    return worst, worst_bulk


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        try:
            text = (folder / "run.log").read_text(errors="replace")
        except OSError as error:
            raise WaveformError(f"cannot read the bench log: {error}") from None
        level, runs = read_log(text)
        delay, gains = delays(level, runs)
        found = trim_figures(delay, runs)
        cells = subcircuits(*(ROOT / "circuits" / f"{name}.spice" for name in ("core", "bootswitch", "topswitch")))
        found["device_v_max"], found["device_bulk_v_max"] = device_voltages(folder, cells)
        for channel in CHANNELS:
            found[f"delay0_{channel}_ps"] = delay[channel][0]
            found[f"delay31_{channel}_ps"] = delay[channel][CODES - 1]
            found[f"gain_{channel}"] = gains[channel]
        for name, number in found.items():
            if not math.isfinite(number):
                raise WaveformError(f"{name} could not be measured")
    except WaveformError as error:
        print(f"trim_delay: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        figure(name, number)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
