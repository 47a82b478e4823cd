#!/usr/bin/env python3
"""Usage: skew_trim.py run | check TRIM_FOLDER TABLE_FOLDER"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import trim_delay
from spectrum import sndr_db
from spur import image_dbc, read_words, record, worst_image, worst_sndr
from waveforms import WaveformError, figure, finish_together, ngspice_trouble, numbers

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / "skewtrim_model.sv", ROOT / "model" / "skewtrim_record.sv", ROOT / "rtl" / "sar_ctrl.sv"]
NOISE_DECK = ROOT / "benches" / "blocks" / "comparator_noise.sp"
CHANNELS = trim_delay.CHANNELS
CODES = trim_delay.CODES
BOLTZMANN = 1.380649e-23

# 4096-sample coherent record at 50 MS/s, 1967 cycles (24.01 MHz), image in bin 81
WORD_RATE = 50e6
SAMPLES = 4096
CYCLES = 1967
AMPLITUDE = 0.95
PHASE = 17.0
INJECTED_PS = tuple(range(-12, 13))
UNTRIMMED = (16, 16)
# words the testbench writes before the record, sampled during the start-up
LEAD_WORDS = 4
MODEL_PROCESSES = 2

# noise deck: the lines it replaces with the corner's header and cells, and the figures it echoes
NOISE_SUPPLY = ".param vdd=1.2 vref=0.8"
NOISE_FIGURES = ("noise_window_ps", "noise_drain_mv", "noise_density_nv", "comparator_noise_uv",
                 "comparator_offset_uv", "top_capacitance_p_ff", "top_capacitance_n_ff")


def code_table(table):
    """Delay in ps at every code of each channel: code 0 and the weight of each bit set, from codes 1 to 16."""
    result = {}
    for channel in CHANNELS:
        delays = table[channel]
        missing = [code for code in (0, 1, 2, 4, 8, 16) if code not in delays]
        if missing:
            raise WaveformError(f"channel {channel}: the table lacks code {missing[0]}")
        weights = [delays[1 << bit] - delays[0] for bit in range(5)]
        result[channel] = [delays[0] + sum(weights[bit] for bit in range(5) if code >> bit & 1) for code in range(CODES)]
    return result


def best_pair(table, injected):
    """Codes (a, b) and the skew left in ps that bring channel B, sampling `injected` ps late, closest to A.

    Channel B then samples injected + delay_a(a) - delay_b(b) ps after A. Equal residues go to the
    pair nearest the middle codes, then to the lower codes.
    """
    def rank(pair):
        code_a, code_b = pair
        left = injected + table["a"][code_a] - table["b"][code_b]
        return round(abs(left), 9), abs(code_a - UNTRIMMED[0]) + abs(code_b - UNTRIMMED[1]), code_a, code_b

    code_a, code_b = min(((code_a, code_b) for code_a in range(CODES) for code_b in range(CODES)), key=rank)
    return code_a, code_b, float(injected + table["a"][code_a] - table["b"][code_b])


def mismatch_skew(table, codes=UNTRIMMED):
    """ps by which channel B samples after A at the given codes, from the delay table."""
    return float(table["a"][codes[0]] - table["b"][codes[1]])


# block runs

def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise WaveformError(f"SIGNOFF_{name} is not set; run this through signoff")
    return value


def noise_deck(text, header, netlist):
    """The noise deck with the corner's header and cells in place of its own models, cells and supply."""
    lines = text.split("\n")
    result = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    found = 0
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".lib"]:
            continue
        if line == NOISE_SUPPLY:
            found += 1
            continue
        if words[:1] == [".include"]:
            if len(words) != 2 or not re.fullmatch(r"\.\./\.\./circuits/\w+\.spice", words[1]):
                raise WaveformError(f"unexpected include in the noise deck: {line}")
            continue
        result.append(line)
    if found != 1:
        raise WaveformError(f"the noise deck needs exactly one line '{NOISE_SUPPLY}'")
    return "\n".join(result)


def echoed(text, names):
    """Figures echoed as 'name = number' in a log, each exactly once."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0] in names and words[1] == "=":
            if words[0] in found or len(words) != 3:
                raise WaveformError(f"unreadable or repeated figure: {line.strip()[:80]}")
            found[words[0]] = numbers(words[2:], line)[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"the log lacks {', '.join(missing)}")
    return found


def start_noise(folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = noise_deck(NOISE_DECK.read_text(), setting("HEADER"), setting("NETLIST"))
    (folder / "noise.sp").write_text(deck)
    with open(folder / "noise.log", "w") as output:
        return subprocess.Popen(["ngspice", "-b", "noise.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)


def finish_noise(process, folder):
    status = process.wait()
    log = folder / "noise.log"
    text = log.read_text(errors="replace")
    trouble = ngspice_trouble(text)
    if status or trouble:
        print("\n".join(trouble[:20]), file=sys.stderr)
        raise WaveformError(f"ngspice failed in the noise deck (exit {status}); see {log}")
    return echoed(text, NOISE_FIGURES)


def noise_estimate(found, gains, kelvin):
    """Input-referred rms noise in V of each channel: the comparator's per decision and the sampled kT/C.

    The comparator figure is read at the top plates and the kT/C of both plates adds in the
    differential, so each is divided by the channel's top-plate gain.
    """
    plates = [found["top_capacitance_p_ff"] * 1e-15, found["top_capacitance_n_ff"] * 1e-15]
    if min(plates) <= 0 or found["comparator_noise_uv"] <= 0 or kelvin <= 0:
        raise WaveformError("the noise deck gave no capacitance or no noise")
    sampled = math.sqrt(sum(BOLTZMANN * kelvin / plate for plate in plates))
    compare = found["comparator_noise_uv"] * 1e-6
    return {channel: (compare / gains[channel], sampled / gains[channel]) for channel in CHANNELS}


def read_table_log(folder):
    """Mode, gain runs and ramp runs of both channels of a trim log, cut to the table's runs, and the log's text."""
    try:
        text = (Path(folder) / "run.log").read_text(errors="replace")
    except OSError as error:
        raise WaveformError(f"cannot read the trim log: {error}") from None
    mode, level, runs = trim_delay.read_log(text)
    trim_delay.check_grid(runs, trim_delay.read_grid(text))
    trim_delay.check_ramp(runs, trim_delay.read_ramp(text))
    missing = [channel for channel in CHANNELS if channel not in runs]
    if missing:
        raise WaveformError(f"the log of mode {mode} lacks channel {missing[0]}")
    wanted = trim_delay.mode_runs(3)
    if any(key not in runs[channel] for channel in CHANNELS for key in wanted):
        raise WaveformError(f"the log of mode {mode} lacks runs of the delay table")
    return mode, level, {channel: {key: runs[channel][key] for key in wanted} for channel in CHANNELS}, text


def sample_instant(text):
    """ps from the clock edge to the ramps' zero crossing, which both channels' runs must echo alike."""
    found = trim_delay.read_sample(text)
    missing = [channel for channel in CHANNELS if channel not in found]
    if missing:
        raise WaveformError(f"channel {missing[0]} echoes no sampling instant")
    values = [found[channel] for channel in CHANNELS]
    if max(values) - min(values) > 0.01:
        raise WaveformError(f"the channels' runs put the ramps' zero crossing at {values[0]:g} and {values[1]:g} ps")
    return values[0]


def run_blocks(folder, at_once=trim_delay.PARTS, tracking=None):
    """The delay-table runs of the trim deck, at_once processes at a time, then the noise deck, in folder.

    Unless told otherwise (tracking "each": each channel in turn while the other converts, one
    process a channel), both channels track at once in trim_delay.PARTS processes.
    """
    (folder / "table").mkdir(parents=True, exist_ok=True)
    trim_delay.run_parts(folder / "table", mode=3, at_once=at_once, tracking=tracking)
    finish_noise(start_noise(folder / "noise"), folder / "noise")


def read_blocks(folder, vref, kelvin):
    """Delay table, gains, offsets, sampling instant and noise of both channels from the block runs in folder.

    The offset is the comparator pair's threshold referred to the input. The trim deck's held value
    at the nominal edge is no converter offset, since its read-out moves both top plates far below
    the common mode of a conversion.
    """
    try:
        noise_log = (folder / "noise" / "noise.log").read_text(errors="replace")
    except OSError as error:
        raise WaveformError(f"cannot read the noise log: {error}") from None
    noise = echoed(noise_log, NOISE_FIGURES)
    _, level, runs, text = read_table_log(folder / "table")
    delay, gains, _ = trim_delay.table_delays(level, runs)
    threshold = noise["comparator_offset_uv"] * 1e-6
    return {
        "delay": delay,
        "gain": gains,
        "offset": {channel: -threshold / gains[channel] for channel in CHANNELS},
        "sample_ps": sample_instant(text),
        "noise": noise_estimate(noise, gains, kelvin),
        "noise_figures": noise,
        "vref": vref,
    }


def block_runs(folder):
    run_blocks(folder)
    return read_blocks(folder, float(setting("VREF", "0.8")), float(setting("TEMP")) + 273.15)


# model

def model_parameters(blocks, table, injected_ps=0.0, equal=False, conversion=None):
    """The model's parameter file as (name, value) pairs, in V and s.

    conversion gives each channel's conversion gain and offset as {channel: (gain, offset)}, from
    the converter's own runs. Without it the held charge is read through the DAC that converts it,
    so the gain of every channel is 1, and the offset is the noise deck's comparator threshold.
    equal=True gives both channels the mean of their gains and of their offsets.
    """
    if conversion is None:
        conversion = {channel: (1.0, blocks["offset"][channel]) for channel in CHANNELS}
    if sorted(conversion) != sorted(CHANNELS):
        raise WaveformError("the conversion gain and offset are not given for each channel")
    gains = {channel: conversion[channel][0] for channel in CHANNELS}
    offsets = {channel: conversion[channel][1] for channel in CHANNELS}
    if equal:
        gains = {channel: sum(gains.values()) / len(gains) for channel in CHANNELS}
        offsets = {channel: sum(offsets.values()) / len(offsets) for channel in CHANNELS}
    sample = blocks["sample_ps"] * 1e-12
    pairs = [("vref", blocks["vref"])]
    pairs += [(f"gain_{channel}", gains[channel]) for channel in CHANNELS]
    pairs += [(f"offset_{channel}", offsets[channel]) for channel in CHANNELS]
    pairs += [("skew_a", sample), ("skew_b", sample + injected_ps * 1e-12)]
    compare = max(blocks["noise"][channel][0] for channel in CHANNELS)
    sampled = max(blocks["noise"][channel][1] for channel in CHANNELS)
    pairs += [("noise_sample", sampled), ("noise_compare", compare)]
    pairs += [(f"delay_{channel}_{code}", table[channel][code] * 1e-12) for channel in CHANNELS for code in range(CODES)]
    return pairs


def write_parameters(path, pairs):
    values = [value for _, value in pairs]
    if not all(math.isfinite(value) for value in values):
        raise WaveformError("a model parameter is not finite")
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in pairs))


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", "skewtrim_record", *map(str, MODEL_SOURCES)],
                            capture_output=True, text=True)
    if result.returncode or not compiled.is_file():
        raise WaveformError(f"iverilog failed on the model: {(result.stderr or result.stdout).strip()[:400]}")
    return compiled


def model_arguments(compiled, parameters, words, trims, amplitude, frequency, phase, count, noise=False, seed=1):
    return ["vvp", "-n", str(compiled), f"+params={parameters}", f"+out={words}",
            f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+phase={phase:.12g}",
            f"+trim_a={trims[0]}", f"+trim_b={trims[1]}", f"+words={count + LEAD_WORDS}",
            f"+noise={int(noise)}", f"+seed={seed}"]


def model_job(folder, compiled, name, pairs, trims, amplitude, frequency, phase, count, noise=False, seed=1):
    """One model record as (arguments, words file, samples), with its parameter file written."""
    parameters = folder / f"params_{name}.txt"
    write_parameters(parameters, pairs)
    words = folder / f"words_{name}.txt"
    return model_arguments(compiled, parameters, words, trims, amplitude, frequency, phase, count, noise, seed), words, count


def run_models(jobs, processes=MODEL_PROCESSES):
    """Codes of each model record, jobs given as (arguments, words file, samples), a few at a time."""
    results = [None] * len(jobs)
    for first in range(0, len(jobs), processes):
        batch = list(range(first, min(first + processes, len(jobs))))
        started = [subprocess.Popen(jobs[index][0], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for index in batch]

        def finish(place, process):
            output = process.communicate()[0]
            arguments, words, count = jobs[batch[place]]
            if process.returncode or "FATAL" in output or "ERROR" in output:
                raise WaveformError(f"the model run for {words} failed: {output.strip()[-400:]}")
            return record(read_words(words), count)[0]

        for place, codes in enumerate(finish_together(started, finish)):
            results[batch[place]] = codes
    return results


def skew_runs(folder, blocks, table, vref):
    """(injected, code a, code b, residue, image before, image after, SNDR with noise) for each injected skew."""
    compiled = compile_model(folder)
    amplitude, frequency = AMPLITUDE * vref, CYCLES / SAMPLES * WORD_RATE
    jobs, plan = [], []
    for index, injected in enumerate(INJECTED_PS):
        pairs = model_parameters(blocks, table, injected, equal=True)
        code_a, code_b, left = best_pair(table, injected)
        plan.append((injected, code_a, code_b, left))
        for kind, trims, noise in (("before", UNTRIMMED, False), ("after", (code_a, code_b), False), ("noise", (code_a, code_b), True)):
            jobs.append(model_job(folder, compiled, f"{kind}_{injected}", pairs, trims, amplitude, frequency, PHASE, SAMPLES,
                                  noise, index + 1))
    codes = run_models(jobs)
    results = []
    for index, (injected, code_a, code_b, left) in enumerate(plan):
        before, after, noisy = codes[3 * index:3 * index + 3]
        results.append((injected, code_a, code_b, left, image_dbc(before, CYCLES), image_dbc(after, CYCLES), sndr_db(noisy, CYCLES)))
    return results


def print_blocks(blocks, table):
    for channel in CHANNELS:
        for code in trim_delay.TABLE_CODES:
            figure(f"delay{code}_{channel}_ps", blocks["delay"][channel][code])
        figure(f"gain_{channel}", blocks["gain"][channel])
        figure(f"offset_{channel}_mv", blocks["offset"][channel] * 1e3)
    figure("mismatch_skew_ps", mismatch_skew(table))
    for name in NOISE_FIGURES:
        figure(name, blocks["noise_figures"][name])
    compare = max(blocks["noise"][channel][0] for channel in CHANNELS)
    sampled = max(blocks["noise"][channel][1] for channel in CHANNELS)
    print("noise estimate from .noise and .ac, referred to the input:")
    figure("comparator_noise_input_uv", compare * 1e6)
    figure("ktc_noise_input_uv", sampled * 1e6)
    figure("noise_input_uv", math.hypot(compare, sampled) * 1e6)


def run():
    folder = Path(setting("DIR"))
    blocks = block_runs(folder)
    table = code_table(blocks["delay"])
    print_blocks(blocks, table)
    results = skew_runs(folder / "model", blocks, table, blocks["vref"])
    print("injected skew in ps, trim codes of A and B, image in dBc before and after trim:")
    for injected, code_a, code_b, left, before, after, _ in results:
        print(f"skewrun {injected} {code_a} {code_b} {before:.2f} {after:.2f}")
    figure("spur_untrimmed_dbc", worst_image([result[4] for result in results]))
    figure("residue_max_ps", max(abs(result[3]) for result in results))
    figure("spur_dbc", worst_image([result[5] for result in results]))
    figure("sndr_db", worst_sndr([result[6] for result in results]))


def check(trim_folder, table_folder):
    """Largest difference per channel between the table built from seven codes and the trim bench's 32 codes,
    for each channel that the trim run measured."""
    mode, level, runs, _ = read_table_log(table_folder)
    table = code_table(trim_delay.table_delays(level, runs)[0])
    try:
        text = (Path(trim_folder) / "run.log").read_text(errors="replace")
    except OSError as error:
        raise WaveformError(f"cannot read the trim log: {error}") from None
    mode, level, runs = trim_delay.read_log(text)
    if mode != 0:
        raise WaveformError(f"{trim_folder} holds no run of every code")
    measured = trim_delay.rising_delays(level, runs, range(CODES))[0]
    for channel in measured:
        errors = [table[channel][code] - measured[channel][code] for code in range(CODES)]
        worst = int(np.argmax(np.abs(errors)))
        print(f"channel {channel}: largest difference {errors[worst]:+.3f} ps at code {worst}")
        figure(f"table_error_{channel}_ps", abs(errors[worst]))


def main(argv):
    try:
        if argv[1:] == ["run"]:
            run()
        elif len(argv) == 4 and argv[1] == "check":
            check(argv[2], argv[3])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (WaveformError, OSError) as error:
        print(f"skew_trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
