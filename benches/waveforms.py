import math
import re

import numpy as np

NGSPICE_TROUBLE = re.compile(r"(?i)^\s*error|timestep too small|aborted|fatal")


class WaveformError(ValueError):
    pass


def numbers(words, line):
    """Floats of an echoed log line, failing on a word that is no finite number."""
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise WaveformError(f"not a number in: {line.strip()[:80]}") from None
    if not all(map(math.isfinite, values)):
        raise WaveformError(f"a value is not finite in: {line.strip()[:80]}")
    return values


def ngspice_trouble(log):
    """Lines of an ngspice log that void its run."""
    return [line for line in log.split("\n") if NGSPICE_TROUBLE.search(line)]


def finish_together(started, finish):
    """finish(index, process) for each of processes started at once; if one fails, the others are stopped."""
    try:
        return [finish(index, process) for index, process in enumerate(started)]
    finally:
        for process in started:
            if process.poll() is None:
                process.kill()


def read_table(path, needed=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if "time" not in table or np.any(np.diff(table["time"]) < 0):
        raise WaveformError(f"{path} has no rising time column")
    missing = [name for name in needed if name.lower() not in table]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return table


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated linearly."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instants):
    instants = np.atleast_1d(np.asarray(instants, float))
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def figure(name, number):
    if number is None or not math.isfinite(number):
        raise WaveformError(f"{name} could not be measured")
    print(f"{name} = {number:.6g}")
