import numpy as np

from waveforms import WaveformError, crossings, value_at

BITS = 8
LEVELS = 1 << BITS


def lsb(vref):
    """Differential LSB: full scale is 2 vref peak to peak."""
    return 2 * vref / LEVELS


def ideal_position(vid, vref):
    """Input in codes, so that the ideal code is its floor (code k spans [k, k + 1))."""
    return np.clip(np.asarray(vid, float) / lsb(vref) + LEVELS / 2, 0, LEVELS)


def ideal_code(vid, vref):
    return np.minimum(np.floor(ideal_position(vid, vref)), LEVELS - 1).astype(int)


def code_error_lsb(codes, vid, vref):
    """Largest distance from each code's centre to the input, in LSB. An ideal quantiser gives 0.5."""
    codes = np.asarray(codes, float)
    position = ideal_position(vid, vref)
    if codes.shape != position.shape or codes.size == 0:
        raise WaveformError("codes and inputs differ in number, or there are none")
    return float(np.max(np.abs(codes + 0.5 - position)))


def words(table, vdd, prefix="data"):
    """(time, code, channel) of every word, read at the middle of each valid pulse."""
    missing = [name for name in ("time", "valid", "channel", *(f"{prefix}{bit}" for bit in range(BITS))) if name not in table]
    if missing:
        raise WaveformError(f"the outputs lack {', '.join(missing)}")
    half = vdd / 2
    time = table["time"]
    starts = crossings(time, table["valid"], half, rising=True)
    ends = crossings(time, table["valid"], half, rising=False)
    ends = ends[ends > starts[0]] if len(starts) else ends
    count = min(len(starts), len(ends))
    if count == 0:
        raise WaveformError("valid never pulses")
    middle = (starts[:count] + ends[:count]) / 2
    codes = np.zeros(count, int)
    for bit in range(BITS):
        codes += (value_at(time, table[f"{prefix}{bit}"], middle) > half).astype(int) << bit
    channel = (value_at(time, table["channel"], middle) > half).astype(int)
    return middle, codes, channel


def sampling_instants(table, vdd, word_times, channels, names=("smp_a", "smp_b")):
    """For each word, the last fall of its channel's smp before the word appeared."""
    if any(name not in table for name in names):
        raise WaveformError(f"the waveforms lack {' or '.join(names)}")
    falls = [crossings(table["time"], table[name], vdd / 2, rising=False) for name in names]
    instants = []
    for when, channel in zip(word_times, channels):
        earlier = falls[channel][falls[channel] < when - 20e-9]
        instants.append(earlier[-1] if len(earlier) else np.nan)
    return np.array(instants)


def dac_residue_lsb(plates_p, plates_n, vref, attenuation=1.0):
    """Top-plate error left by unsettled bottom plates, from each plate's distance to the rail it heads for.

    plates_p and plates_n hold one row per strobe and one column per capacitor (b8 .. b0).
    """
    weights = np.array([1] + [1 << bit for bit in range(BITS - 1, -1, -1)], float)
    plates_p, plates_n = np.atleast_2d(plates_p), np.atleast_2d(plates_n)
    if plates_p.shape != plates_n.shape or plates_p.shape[1] != len(weights):
        raise WaveformError("bottom-plate samples need nine columns on each side")
    def error(plates):
        return plates - np.where(plates > vref / 2, vref, 0.0)
    residue = (error(plates_p) - error(plates_n)) @ weights / weights.sum()
    return float(np.max(np.abs(residue)) * attenuation / lsb(vref))


def line_fit(codes, vid, vref):
    """Offset (LSB at mid-scale) and gain of the codes against the ideal line, and the largest error left after removing both."""
    codes = np.asarray(codes, float)
    vid = np.asarray(vid, float)
    if codes.shape != vid.shape or codes.size < 3:
        raise WaveformError("a line fit needs three or more codes, each with its input")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(vid))):
        raise WaveformError("a code or an input is not finite")
    position = ideal_position(vid, vref) - LEVELS / 2
    if np.ptp(position) < 1:
        raise WaveformError("the inputs span less than one code, so the gain is undefined")
    error = codes + 0.5 - LEVELS / 2
    gain, offset = np.polyfit(position, error, 1)
    rest = float(np.max(np.abs(error - gain * position - offset)))
    return float(offset), float(gain), rest


def strobe_positions(strobes, gap=6e-9):
    """Place of each strobe within its conversion (0 for the MSB), counted from the last pause longer than gap."""
    strobes = np.asarray(strobes, float)
    if strobes.size == 0 or np.any(np.diff(strobes) <= 0):
        raise WaveformError("strobe times are missing or not rising")
    place = np.zeros(strobes.size, int)
    for index in range(1, strobes.size):
        place[index] = 0 if strobes[index] - strobes[index - 1] > gap else place[index - 1] + 1
    if place.max() >= BITS:
        raise WaveformError(f"{place.max() + 1} strobes in one conversion, {BITS} expected")
    return place


def strobes_after(strobes, start, gap=6e-9):
    """Strobes later than start and their places, counted from the start of the conversion that holds the first of them."""
    strobes = np.asarray(strobes, float)
    first = int(np.searchsorted(strobes, start, side="right"))
    if first >= strobes.size:
        raise WaveformError("no strobe after the start-up")
    begin = first
    while begin > 0 and strobes[begin] - strobes[begin - 1] <= gap:
        begin -= 1
    places = strobe_positions(strobes[begin:], gap)
    later = strobes[begin:] > start
    return strobes[begin:][later], places[later]


def residue_by_bit(plates_p, plates_n, places, vref):
    """Largest residue at the strobes that decide each bit, as {bit: LSB}, MSB at place 0."""
    places = np.asarray(places, int)
    plates_p, plates_n = np.atleast_2d(plates_p), np.atleast_2d(plates_n)
    if len(places) != len(plates_p):
        raise WaveformError("one place is needed for each strobe")
    found = {}
    for place in range(BITS):
        chosen = places == place
        if np.any(chosen):
            found[BITS - 1 - place] = dac_residue_lsb(plates_p[chosen], plates_n[chosen], vref)
    return found


def whole_codes(codes):
    """Codes as integers, refusing anything that is not a whole number from 0 to 255."""
    values = np.asarray(codes, float)
    if values.ndim != 1 or values.size == 0:
        raise WaveformError("a record of codes is empty or not a list")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)) or np.any((values < 0) | (values >= LEVELS)):
        raise WaveformError("a code is not a whole number from 0 to 255")
    return values.astype(int)


def fold_back_codes(codes, vid, vref):
    """Largest distance from its rail of a code whose input lies beyond full scale (0 when every such code clips)."""
    codes = whole_codes(codes)
    vid = np.asarray(vid, float)
    if codes.shape != vid.shape or not np.all(np.isfinite(vid)):
        raise WaveformError("codes and inputs differ in number, or an input is not finite")
    position = vid / lsb(vref) + LEVELS / 2
    high, low = position >= LEVELS, position < 0
    if not (high.any() and low.any()):
        raise WaveformError("the record does not pass full scale at both ends")
    return int(max(np.max(LEVELS - 1 - codes[high]), np.max(codes[low])))


def disturbed_words(toggled, *fixed):
    """Words of the toggled run outside the span of the same word in the fixed-code runs, and the farthest one's distance."""
    toggled = whole_codes(toggled)
    if not fixed:
        raise WaveformError("no fixed-code run to compare with")
    runs = [whole_codes(codes) for codes in fixed]
    if any(codes.shape != toggled.shape for codes in runs):
        raise WaveformError("the runs differ in number of words")
    runs = np.array(runs)
    distance = np.maximum(runs.min(axis=0) - toggled, toggled - runs.max(axis=0)).clip(min=0)
    return int(np.count_nonzero(distance)), int(distance.max())
