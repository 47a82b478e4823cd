#!/usr/bin/env python3
"""Usage: spur.py WORDS CYCLES SAMPLES"""

import math
import sys

import numpy as np

from spectrum import power_spectrum, sndr_db
from waveforms import WaveformError, numbers

CLOCK_PS = 4000.0
# a word comes out at the rising edge that starts cycle 8 of its conversion, eight clocks after its sample
WORD_LATENCY_PS = 8 * CLOCK_PS
# words sampled before this instant belong to the start-up, as on the converter records
RECORD_START_PS = 55000.0


def image_dbc(samples, cycles):
    """Interleaving image at fs/2 - fin against the fundamental, in dBc, of a coherent record.

    The record is projected onto both frequencies, which for a coherent record are the bins
    `cycles` and N/2 - `cycles` of its spectrum.
    """
    power = power_spectrum(samples)
    half = len(power) - 1
    if cycles != int(cycles) or int(cycles) % 2 == 0 or not 0 < cycles < half:
        raise WaveformError(f"{cycles} cycles in {2 * half} samples is no odd coherent record")
    signal, image = power[int(cycles)], power[half - int(cycles)]
    if signal <= 0:
        raise WaveformError("the record holds no fundamental")
    if image <= 0:
        return -math.inf
    return float(10 * np.log10(image / signal))


def read_words(path):
    """(edge in ps, channel, code) of every word in a record written by the model's testbench."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] != "word" or len(words) != 4:
            raise WaveformError(f"{path}:{number}: not a word line: {line.strip()[:60]}")
        time, channel, code = numbers(words[1:], line)
        if channel not in (0, 1) or code != int(code) or not 0 <= code < 256:
            raise WaveformError(f"{path}:{number}: no such channel or code: {line.strip()[:60]}")
        rows.append((time, int(channel), int(code)))
    if not rows:
        raise WaveformError(f"{path} holds no words")
    times = np.array([row[0] for row in rows])
    if np.any(np.diff(times) <= 0):
        raise WaveformError(f"{path}: the words do not come in order")
    return times, np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def record(words, count, start=RECORD_START_PS):
    """Codes and clock edges (ps) of the first `count` words sampled after start, from channel A on."""
    times, channels, codes = words
    edges = times - WORD_LATENCY_PS
    chosen = np.nonzero(edges > start)[0]
    if len(chosen) and channels[chosen[0]] != 0:
        chosen = chosen[1:]
    if len(chosen) < count:
        raise WaveformError(f"only {len(chosen)} words after the start-up, {count} needed")
    chosen = chosen[:count]
    if np.any(channels[chosen][:-1] == channels[chosen][1:]):
        raise WaveformError("the channels do not alternate")
    if np.any(np.abs(np.diff(edges[chosen]) - 5 * CLOCK_PS) > 1e-3):
        raise WaveformError("the words do not come every 20 ns")
    return codes[chosen], edges[chosen]


def worst_image(images):
    """Highest image of a list, the worst spur."""
    if not images:
        raise WaveformError("no image to compare")
    return max(images)


def worst_sndr(values):
    """Lowest SNDR of a list."""
    if not values:
        raise WaveformError("no SNDR to compare")
    return min(values)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        cycles, count = int(argv[2]), int(argv[3])
        codes, _ = record(read_words(argv[1]), count)
        print(f"image_dbc = {image_dbc(codes, cycles):.6g}")
        print(f"sndr_db = {sndr_db(codes, cycles):.6g}")
    except (WaveformError, ValueError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
