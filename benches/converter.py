#!/usr/bin/env python3
"""Usage: converter.py static|dynamic|power"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from codes import code_error_lsb, dac_residue_lsb, ideal_code, sampling_instants, words
from codes import line_fit, lsb, residue_by_bit, strobes_after
from spectrum import sndr_db
from waveforms import WaveformError, crossings, figure, read_table, value_at

ROOT = Path(__file__).resolve().parents[1]
UPPER_LEVELS = ["core", "channel", "skewtrim_adc"]
CLOCK = 4e-9
WORD = 20e-9
SETTLE = 60e-9
PHASE = 17

RECORDS = {
    "static": {"samples": 32, "cycles": 2, "amplitude": 0.99},
    "dynamic": {"samples": 64, "cycles": 7, "amplitude": 0.95},
    "power": {"samples": 8, "cycles": 7, "amplitude": 0.95},
}


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise WaveformError(f"SIGNOFF_{name} is not set; run this through signoff")
    return value


def input_frequency(kind):
    """Coherent input: exactly `cycles` periods in the record, one word every 20 ns."""
    record = RECORDS[kind]
    return record["cycles"] / (record["samples"] * WORD)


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


def deck(kind, corner, vdd, vref, trim_a, trim_b, folder, first=0, count=None):
    record = RECORDS[kind]
    fin = input_frequency(kind)
    phase = input_phase(kind, first)
    amplitude = record["amplitude"] * vref / 2
    stop = stop_time(record["samples"] if count is None else count)
    pins = []
    for channel, code in (("a", trim_a), ("b", trim_b)):
        for bit in range(5):
            level = vdd if code >> bit & 1 else 0
            pins.append(f"vtrim_{channel}{bit} trim_{channel}{bit} 0 pwl(0 0 10n {level:g})")
    saves = ["data%d" % bit for bit in range(8)] + ["valid", "channel", "vinp_src", "vinn_src", "xadc.smp_a", "xadc.smp_b"]
    measures = []
    if kind == "static":
        saves += ["xadc.strobe_a", "xadc.strobe_b", "xadc.topp_a", "xadc.topn_a", "xadc.topp_b", "xadc.topn_b"]
        saves += plate_nodes("a") + plate_nodes("b")
    if kind == "power":
        start, end = SETTLE, SETTLE + 8 * WORD
        measures = [f"meas tran supply_a avg i(vsupply) from={start:g} to={end:g}",
                    f"meas tran reference_a avg i(vreference) from={start:g} to={end:g}"]
    includes = [setting("HEADER"), setting("NETLIST")] + [ROOT / "circuits" / f"{name}.spice" for name in UPPER_LEVELS]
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
        f"vinp vinp_src 0 sin(0.6 {amplitude:g} {fin:.9g} 0 0 {phase:.9g})",
        f"vinn vinn_src 0 sin(0.6 {-amplitude:g} {fin:.9g} 0 0 {phase:.9g})",
        "rinp vinp_src vinp 50",
        "rinn vinn_src vinn 50",
        "xadc vinp vinn vref vcm clk rst_n " + " ".join(f"trim_a{bit}" for bit in range(4, -1, -1)) + " "
        + " ".join(f"trim_b{bit}" for bit in range(4, -1, -1)) + " " + " ".join(f"data{bit}" for bit in range(7, -1, -1))
        + " valid channel vdd 0 skewtrim_adc",
        "",
        ".control",
        "* ngspice tightens trtol to 1 for any a-device and the project's reltol is 1e-4; the converter runs",
        "* take ngspice's defaults (trtol 7, reltol 1e-3, 0.4 mV or 0.07 lsb on the top plates), 2.6 times faster",
        "set xtrtol=7",
        "option reltol=1e-3",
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


def launch(kind, folder, first=0, count=None):
    vdd, vref = supplies()
    trim_a, trim_b = int(os.environ.get("TRIM_A", "16")), int(os.environ.get("TRIM_B", "16"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "converter.sp").write_text(deck(kind, setting("CORNER"), vdd, vref, trim_a, trim_b, folder, first, count))
    with open(folder / "converter.log", "w") as output:
        return subprocess.Popen(["ngspice", "-b", "converter.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)


def collect(process, folder):
    status = process.wait()
    log = folder / "converter.log"
    text = log.read_text(errors="replace")
    trouble = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted|fatal", line)]
    if status or trouble:
        print("\n".join(trouble[:20]))
        raise WaveformError(f"ngspice failed (exit {status}); see {log}")
    table = {name.replace("v(", "").rstrip(")").replace("xadc.", ""): value for name, value in read_table(folder / "waves.txt").items()}
    return table, text


def simulate(kind):
    folder = Path(setting("DIR"))
    table, text = collect(launch(kind, folder), folder)
    return (table, text) + supplies()


def converted(table, vdd, vref, count):
    times, codes, channels = words(table, vdd)
    instants = sampling_instants(table, vdd, times, channels)
    keep = np.isfinite(instants) & (instants > SETTLE - 5e-9)
    times, codes, channels, instants = times[keep], codes[keep], channels[keep], instants[keep]
    if len(codes) < count:
        raise WaveformError(f"only {len(codes)} words after the start-up, {count} needed")
    if np.any(channels[:-1] == channels[1:]):
        raise WaveformError("the channels do not alternate")
    vid = value_at(table["time"], table["vinp_src"] - table["vinn_src"], instants[:count])
    return codes[:count], channels[:count], instants[:count], vid


def static():
    table, _, vdd, vref = simulate("static")
    codes, channels, instants, vid = converted(table, vdd, vref, RECORDS["static"]["samples"])
    for code, channel, instant, value in zip(codes, channels, instants, vid):
        print(f"word {'ab'[channel]} {instant * 1e9:9.3f} ns  vid {value:+.4f} V  code {code:3d}  ideal {int(ideal_code(value, vref)):3d}")
    figure("code_error_lsb", code_error_lsb(codes, vid, vref))
    static_parts(codes, channels, vid, vref)
    time = table["time"]
    lowest, residue, by_bit = [], [], {}
    for channel in "ab":
        strobes = crossings(time, table[f"strobe_{channel}"], vdd / 2, rising=True)
        strobes, places = strobes_after(strobes[strobes < time[-1]], SETTLE)
        conversion = np.zeros_like(time, bool)
        for start in strobes:
            conversion |= (time > start - 2e-9) & (time < start + 2e-9)
        lowest.append(min(table[f"topp_{channel}"][conversion].min(), table[f"topn_{channel}"][conversion].min()))
        sides = [np.column_stack([value_at(time, table[f"b{side}{channel}{bit}"], strobes) for bit in range(8, -1, -1)]) for side in "pn"]
        residue.append(dac_residue_lsb(sides[0], sides[1], vref))
        for bit, value in residue_by_bit(sides[0], sides[1], places, vref).items():
            by_bit[bit] = max(by_bit.get(bit, 0.0), value)
    figure("top_min_v", min(lowest))
    figure("dac_residue_lsb", max(residue))
    if sorted(by_bit) != list(range(8)):
        raise WaveformError("some bit was never strobed")
    for bit in range(7, -1, -1):
        figure(f"dac_residue_bit{bit}_lsb", by_bit[bit])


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
    """The record in one run, or with PIECES=N in N runs at once, each from its own start-up."""
    record = RECORDS["dynamic"]
    number = os.environ.get("PIECES", "1")
    if not number.isdigit():
        raise WaveformError(f"PIECES={number} is not a count")
    split = pieces(record["samples"], int(number))
    folder, (vdd, vref) = Path(setting("DIR")), supplies()
    folders = [folder] if len(split) == 1 else [folder / f"piece{index}" for index in range(len(split))]
    runs = [launch("dynamic", where, first, count) for where, (first, count) in zip(folders, split)]
    codes = []
    try:
        for process, where, (first, count) in zip(runs, folders, split):
            table, _ = collect(process, where)
            codes += list(converted(table, vdd, vref, count)[0])
    finally:
        for process in runs:
            if process.poll() is None:
                process.kill()
    print("codes " + " ".join(str(code) for code in codes))
    figure("sndr_db", sndr_db(codes, record["cycles"]))


def power():
    table, text, vdd, vref = simulate("power")
    found = dict(re.findall(r"(?m)^(supply_a|reference_a)\s*=\s*(\S+)", text))
    if set(found) != {"supply_a", "reference_a"}:
        raise WaveformError("the supply or reference current was not measured")
    supply, reference = -float(found["supply_a"]), -float(found["reference_a"])
    figure("supply_mw", supply * vdd * 1e3)
    figure("reference_mw", reference * vref * 1e3)
    figure("transistor_mw", (supply * vdd + reference * vref) * 1e3)


def main():
    benches = {"static": static, "dynamic": dynamic, "power": power}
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
