import numpy as np

from waveforms import WaveformError


def power_spectrum(samples):
    """One-sided power of each bin, with DC removed; a sine of amplitude a gives a*a/2 in its bin."""
    x = np.asarray(samples, float)
    if x.ndim != 1 or len(x) < 8 or len(x) % 2 or not np.all(np.isfinite(x)):
        raise WaveformError("a spectrum needs an even number (8 or more) of finite samples")
    n = len(x)
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2 / n**2
    power[1:-1] *= 2
    power[0] = 0.0
    return power


def sndr_db(samples, cycles):
    """SNDR of a coherent record whose input makes exactly `cycles` periods in it."""
    power = power_spectrum(samples)
    if not 0 < cycles < len(power) - 1:
        raise WaveformError(f"signal bin {cycles} is outside the record")
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise WaveformError("the record has no signal, or nothing but signal")
    return float(10 * np.log10(signal / rest))
