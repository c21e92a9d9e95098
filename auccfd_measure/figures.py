import numpy as np
from scipy.integrate import trapezoid

from .wave import MeasureError

ELECTRON = 1.602176634e-19


def spread(values):
    """Largest minus smallest of a set of times; every value must be there."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise MeasureError("a spread needs at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value of the spread is missing")
    return float(values.max() - values.min())


def rms_from_density(freq, density):
    """Integrated rms of a noise density (V/sqrt(Hz)) over its frequency grid."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.size != density.size:
        raise MeasureError("noise spectrum is empty or its columns differ in length")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("noise frequencies are not increasing")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return float(np.sqrt(trapezoid(density ** 2, freq)))


def shot_density(current):
    """Shot noise current density in A/sqrt(Hz) of a DC current."""
    if current < 0:
        raise MeasureError("a shot-noise current must not be negative")
    return float(np.sqrt(2 * ELECTRON * current))


def jitter(noise_rms, slope):
    """Timing jitter as the rms noise over the slope at the crossing."""
    if not np.isfinite(slope) or slope == 0:
        raise MeasureError("the crossing slope is zero or missing")
    return float(noise_rms / abs(slope))


def enc(noise_rms, peak, charge):
    """Equivalent noise charge in electrons: rms noise over the peak per electron."""
    if charge <= 0 or peak == 0:
        raise MeasureError("charge or peak is zero")
    per_electron = abs(peak) / (charge / ELECTRON)
    return float(noise_rms / per_electron)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (closed loop A/(1+T))."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.size < 2 or freq.size != loop_gain.size:
        raise MeasureError("loop gain is empty or its columns differ in length")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    # The first point of a negative-feedback loop has a phase within +-180 degrees of zero.
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    crossing = 10 ** (np.log10(freq[index - 1]) + share * (np.log10(freq[index]) - np.log10(freq[index - 1])))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180 + np.degrees(phase_at)), float(crossing)


def mean_power(t, current, vdd, start, stop):
    """Average of vdd times a supply current over a window, by time weighting."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("the power window holds fewer than two points")
    tw, iw = t[keep], current[keep]
    return float(vdd * trapezoid(iw, tw) / (tw[-1] - tw[0]))
