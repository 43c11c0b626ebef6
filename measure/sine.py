"""Sine fits of held samples and harmonic levels of coherent records."""
import math

import numpy as np
from adctoolbox import fit_sine_4param


class SineError(ValueError):
    pass


def _check(samples, least):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < least:
        raise SineError(f"need a vector of at least {least} samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise SineError("a sample is not a number")
    return samples


def fit(samples, cycles_per_sample):
    """Amplitude, phase (rad, cosine reference) and offset at a known frequency."""
    samples = _check(samples, 4)
    if not 0 < cycles_per_sample < 0.5:
        raise SineError("the tone must lie between DC and half the sample rate")
    result = fit_sine_4param(samples, frequency_estimate=cycles_per_sample, max_iterations=0)
    return float(result["amplitude"]), float(result["phase"]), float(result["dc_offset"])


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def instant_shift(phase_before, phase_after, tone_hz):
    """Shift of the sampling instant (s) that moves a fitted phase from one value to another.

    A later instant sees a larger phase of cos(w t + phi), so a positive shift is later.
    """
    return wrap(phase_after - phase_before) / (2 * math.pi * tone_hz)


def harmonic_dbc(samples, fundamental_bin, order):
    """Level of one harmonic against the fundamental in a coherent record."""
    samples = _check(samples, 2 * fundamental_bin + 1)
    count = samples.size
    if math.gcd(fundamental_bin, count) != 1:
        raise SineError("the fundamental bin and the record length must be coprime")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    folded = (order * fundamental_bin) % count
    folded = min(folded, count - folded)
    fundamental = spectrum[fundamental_bin]
    if fundamental == 0:
        raise SineError("the record has no fundamental")
    return 20 * math.log10(max(spectrum[folded], 1e-300) / fundamental)
