#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# the measurement code lives beside the benches
sys.path.insert(0, str(ROOT / "benches"))

from codes import LEVELS
from converter import RECORDS, WORD, input_frequency
from spectrum import power_spectrum
from trim_delay import CHANNELS, CODES, read_log, rising_delays
from waveforms import WaveformError, numbers

LIMITS = ROOT / "signoff" / "skewtrim.limits.toml"
PLOTS = ("spectrum", "trim", "skew")
FILES = {"spectrum": "spectrum_5mhz.png", "trim": "trim_delay.png", "skew": "skew_spur.png"}

# lowest level drawn in the spectrum, below any bin of an 8-bit record
FLOOR_DBFS = -100.0
SKEW_FIELDS = 5

# 500 by 300 pixels keeps each PNG to a few tens of kB
SIZE = (5.0, 3.0)
DPI = 100


class PlotError(Exception):
    pass


# run folders

def specification(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the specification's limits in {path}: {error}") from None


def corners(path=LIMITS):
    """Name and temperature of each corner of the specification."""
    return {corner["name"]: float(corner["temp"]) for corner in specification(path).get("corner", [])}


def spur_limit(path=LIMITS):
    rows = [row for row in specification(path).get("spec", []) if row.get("name") == "skew_spur"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PlotError(f"{path} holds no single skew_spur row with a max")
    return float(rows[0]["max"])


def place(name, known):
    """(corner, {parameter: value}) of a run folder named CORNER[_KEY_VALUE...], such as ss_cold_temp_-40."""
    matches = [corner for corner in known if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise PlotError(f"run folder {name} names no corner of the specification")
    corner = max(matches, key=len)
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        raise PlotError(f"run folder {name} does not read as {corner} and key-value pairs")
    values = {"temp": known[corner]}
    for key, value in zip(words[::2], words[1::2]):
        try:
            values[key] = float(value)
        except ValueError:
            raise PlotError(f"run folder {name}: {key} is {value}, not a number") from None
    return corner, values


def order(known):
    """Sort key of (corner, values, ...): corners in the specification's order and by temperature, then the samples."""
    names = list(known)
    return lambda curve: ("sample" in curve[1], names.index(curve[0]), curve[1]["temp"], curve[1].get("sample", 0))


def label(corner, values):
    return f"{corner}, {values['temp']:g} C"


def bench_runs(folders, bench):
    """Run folders of a bench under every given run folder, failing when there is none."""
    found = []
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise PlotError(f"{folder} holds no spec folder; give the folder of a signoff run")
        found += sorted(path for path in (spec / bench).glob("*") if path.is_dir())
    if not found:
        raise PlotError(f"no {bench} run under {', '.join(str(folder) for folder in folders)}")
    return found


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


# dynamic record

def record_codes(text, count=RECORDS["dynamic"]["samples"]):
    """The codes of the record from the one 'codes ...' line of an adc_dynamic log."""
    lines = [line.split() for line in text.split("\n") if line.split()[:1] == ["codes"]]
    if len(lines) != 1:
        raise PlotError(f"the log holds {len(lines)} codes lines where one is needed")
    words = lines[0][1:]
    if len(words) != count:
        raise PlotError(f"the codes line holds {len(words)} codes where {count} are needed")
    if not all(word.isdigit() for word in words):
        raise PlotError(f"the codes line holds a word that is no code: {' '.join(words)[:80]}")
    codes = np.array([int(word) for word in words])
    if codes.max() >= LEVELS:
        raise PlotError(f"code {codes.max()} lies outside 0 to {LEVELS - 1}")
    return codes


def spectrum_dbfs(codes):
    """Frequency in MHz and level in dBFS of each bin from 1 to fs/2; a full-scale sine reads 0 dBFS."""
    power = power_spectrum(codes)
    full_scale = (LEVELS / 2) ** 2 / 2
    level = 10 * np.log10(np.maximum(power / full_scale, 10 ** (FLOOR_DBFS / 10)))
    frequency = np.arange(len(power)) / (len(codes) * WORD) / 1e6
    return frequency[1:], level[1:]


def dynamic_log(folders):
    runs = [run for run in bench_runs(folders, "adc_dynamic") if run.name == "tt"]
    if len(runs) != 1:
        raise PlotError(f"{len(runs)} adc_dynamic runs at tt where one is needed")
    return runs[0] / "command.log"


# trim delay

def trim_delays(run):
    """Delay in ps of each channel at each code, from the merged log of one trim run."""
    try:
        mode, level, ramps = read_log(read_text(run / "run.log"))
        if mode != 0:
            raise PlotError(f"{run} is a mode {mode} run, which does not sweep every code")
        found = rising_delays(level, ramps, range(CODES))[0]
    except WaveformError as error:
        raise PlotError(f"{run}: {error}") from None
    return found


# skew trim

def skew_runs(text):
    """Rows (injected ps, code a, code b, before dBc, after dBc) of the skewrun lines of a skew_trim log, by injected skew."""
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] != ["skewrun"]:
            continue
        if len(words) != SKEW_FIELDS + 1:
            raise PlotError(f"a skewrun line needs {SKEW_FIELDS} numbers: {line.strip()[:80]}")
        try:
            injected, code_a, code_b, before, after = numbers(words[1:], line)
        except WaveformError as error:
            raise PlotError(str(error)) from None
        for code in (code_a, code_b):
            if code != int(code) or not 0 <= code < CODES:
                raise PlotError(f"trim code {code:g} lies outside 0 to {CODES - 1}: {line.strip()[:80]}")
        rows.append((injected, int(code_a), int(code_b), before, after))
    if not rows:
        raise PlotError("the log holds no skewrun line")
    injected = [row[0] for row in rows]
    if len(set(injected)) != len(injected):
        raise PlotError("an injected skew appears twice")
    return sorted(rows)


# drawing

def figure(pyplot):
    plot, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return plot, axes


def save(pyplot, plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(plot)


def draw_spectrum(pyplot, codes, path):
    frequency, level = spectrum_dbfs(codes)
    fin = input_frequency("dynamic") / 1e6
    image = 1 / (2 * WORD) / 1e6 - fin
    plot, axes = figure(pyplot)
    axes.vlines(frequency, FLOOR_DBFS, level, linewidth=1.5)
    axes.plot(frequency, level, "o", markersize=2.5)
    for where, name in ((fin, "fin"), (image, "fs/2 - fin")):
        axes.annotate(name, (where, level[np.argmin(np.abs(frequency - where))]), textcoords="offset points",
                      xytext=(4, 4), fontsize=7)
    axes.set_xlim(0, frequency[-1] + 0.5)
    axes.set_ylim(FLOOR_DBFS, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    save(pyplot, plot, path)


def draw_trim(pyplot, curves, path):
    """curves: [(corner, values, {channel: {code: ps}})]"""
    plot, panels = pyplot.subplots(1, len(CHANNELS), figsize=SIZE, dpi=DPI, sharey=True)
    colours, samples = {}, 0
    for corner, values, delay in curves:
        sample = "sample" in values
        colour = "0.7" if sample else colours.setdefault((corner, values["temp"]), f"C{len(colours)}")
        name = label(corner, values)
        if sample:
            name = None if samples else "mismatch samples"
            samples += 1
        for axes, channel in zip(panels, CHANNELS):
            # the corners measure channel A alone
            if channel not in delay:
                continue
            codes = sorted(delay[channel])
            axes.plot(codes, [delay[channel][code] for code in codes], ".-", color=colour, markersize=2.5,
                      linewidth=0.6 if sample else 1.0, label=name)
    for axes, channel in zip(panels, CHANNELS):
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.set_title(f"channel {channel.upper()}", fontsize=8)
        axes.set_xlabel("trim code")
        axes.set_xlim(0, CODES - 1)
    panels[0].set_ylabel("delay (ps)")
    panels[-1].legend(fontsize=6, loc="upper right")
    save(pyplot, plot, path)


def draw_skew(pyplot, data, path):
    """data: (limit in dBc, [(corner, values, rows)])"""
    limit, curves = data
    plot, axes = figure(pyplot)
    colours = {}
    for corner, values, rows in curves:
        first = corner not in colours
        colour = colours.setdefault(corner, f"C{len(colours)}")
        injected = [row[0] for row in rows]
        axes.plot(injected, [row[3] for row in rows], ".--", color=colour, linewidth=0.7, markersize=3,
                  label=f"{corner}, before" if first else None)
        axes.plot(injected, [row[4] for row in rows], ".-", color=colour, linewidth=1.0, markersize=3,
                  label=f"{corner}, after" if first else None)
    axes.axhline(limit, color="k", linewidth=0.8, linestyle=":", label="specification")
    axes.set_xlabel("injected skew (ps)")
    axes.set_ylabel("spur at fs/2 - fin (dBc)")
    axes.legend(fontsize=6, ncol=2, loc="best")
    save(pyplot, plot, path)


# inputs of each plot, read before anything is drawn

def spectrum_input(folders):
    log = dynamic_log(folders)
    return [log], record_codes(read_text(log))


def trim_input(folders):
    known = corners()
    runs = bench_runs(folders, "trim")
    curves = [place(run.name, known) + (trim_delays(run),) for run in runs]
    return [run / "run.log" for run in runs], sorted(curves, key=order(known))


def skew_input(folders):
    known = corners()
    runs = bench_runs(folders, "skew_trim")
    curves = []
    for run in runs:
        try:
            rows = skew_runs(read_text(run / "command.log"))
        except PlotError as error:
            raise PlotError(f"{run}: {error}") from None
        curves.append(place(run.name, known) + (rows,))
    return [run / "command.log" for run in runs], (spur_limit(), sorted(curves, key=order(known)))


READERS = {"spectrum": spectrum_input, "trim": trim_input, "skew": skew_input}
DRAWERS = {"spectrum": draw_spectrum, "trim": draw_trim, "skew": draw_skew}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="PNG plots of the datasheet from signoff run folders")
    parser.add_argument("folders", nargs="+", type=Path,
                        help="folder of a signoff run (build/signoff/skewtrim) or the --out folder of a signoff sim")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", default=",".join(PLOTS))
    found = parser.parse_args(argv)
    found.only = [name for name in found.only.split(",") if name]
    unknown = [name for name in found.only if name not in PLOTS]
    if unknown or not found.only:
        parser.error(f"--only takes some of {','.join(PLOTS)}")
    return found


def main(argv):
    options = arguments(argv)
    try:
        inputs = {name: READERS[name](options.folders) for name in options.only}
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # the Agg backend needs no display
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    options.out.mkdir(parents=True, exist_ok=True)
    for name, (sources, data) in inputs.items():
        path = options.out / FILES[name]
        DRAWERS[name](pyplot, data, path)
        size = math.ceil(path.stat().st_size / 1024)
        print(f"{path} ({size} kB) from " + ", ".join(str(source) for source in sources))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
