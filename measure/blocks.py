"""Measurements of the block simulations that give the real-number model its parameters."""
import math

import numpy as np

from measure import edges

# half-swing edges: levels read 150 ps either side of the crossing
EDGE_SETTLE = 150e-12


class BlocksError(ValueError):
    pass


def _vector(values, name, least=1, dtype=float):
    values = np.asarray(values, dtype=dtype)
    if values.ndim != 1 or values.size < least:
        raise BlocksError(f"{name}: need a vector of at least {least} values, got shape "
                          f"{values.shape}")
    if not np.all(np.isfinite(values)):
        raise BlocksError(f"{name}: a value is not a number")
    return values


def port_network(frequency, injected1, injected0, band):
    """Two-port equivalent of the bias generator's outputs vcs0 and vcs1.

    injected1 holds the complex voltages (at vcs1, at vcs0) for a unit current into
    vcs1, injected0 the same for a unit current into vcs0. The pi network has a
    shunt resistor and capacitor at each port and one capacitor between them. The
    resistors are the shunt conductances at the lowest frequency, which must lie
    three decades below the band; the capacitors are the mean susceptances over
    band (low, high) in hertz, where the clock edges kick the ports.
    """
    frequency = _vector(frequency, "frequency", least=2)
    if np.any(np.diff(frequency) <= 0):
        raise BlocksError("frequency must rise")
    z11, z01 = (_vector(values, "injected1", least=frequency.size, dtype=complex)
                for values in injected1)
    z10, z00 = (_vector(values, "injected0", least=frequency.size, dtype=complex)
                for values in injected0)
    if not all(values.size == frequency.size for values in (z11, z01, z10, z00)):
        raise BlocksError("every response needs one value per frequency")
    low, high = band
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise BlocksError(f"fewer than three frequencies in {low:.3g} to {high:.3g} Hz")
    if frequency[0] > low / 1000:
        raise BlocksError(f"lowest frequency {frequency[0]:.3g} Hz is not three decades below "
                          f"the band")

    impedance = np.empty((frequency.size, 2, 2), dtype=complex)
    impedance[:, 0, 0], impedance[:, 0, 1] = z00, z01
    impedance[:, 1, 0], impedance[:, 1, 1] = z10, z11
    admittance = np.linalg.inv(impedance)
    omega = 2 * math.pi * frequency
    shunt0 = admittance[:, 0, 0] + admittance[:, 0, 1]
    shunt1 = admittance[:, 1, 1] + admittance[:, 1, 0]
    couple = -0.5 * (admittance[:, 0, 1] + admittance[:, 1, 0])

    result = {
        "rout0_ohm": float(z00[0].real),
        "rout1_ohm": float(z11[0].real),
        "rshunt0_ohm": float(1 / shunt0[0].real),
        "rshunt1_ohm": float(1 / shunt1[0].real),
        "cshunt0_f": float(np.mean(shunt0[inside].imag / omega[inside])),
        "cshunt1_f": float(np.mean(shunt1[inside].imag / omega[inside])),
        "ccouple_f": float(np.mean(couple[inside].imag / omega[inside])),
    }
    bad = [name for name, value in result.items() if not value > 0]
    if bad:
        raise BlocksError(f"non-positive {', '.join(bad)}")
    return result


def clock_delays(time, clock_p, clock_n, phase, edge, vdd, start, stop, within=2e-9):
    """Delay from each clock crossing in [start, stop) to the next fall of phase.

    The crossing is clock_p - clock_n passing zero in the given direction ("rise"
    for the channel on the swapped clock), the fall is taken at half the phase's own
    swing. A crossing with no fall within the given time is an error.
    """
    time = _vector(time, "time", least=2)
    crossings = edges.crossings(time, np.asarray(clock_p) - np.asarray(clock_n), 0.0, edge)
    crossings = crossings[(crossings >= start) & (crossings < stop)]
    if crossings.size == 0:
        raise BlocksError(f"no {edge} clock crossing in {start:.4e} to {stop:.4e} s")
    falls = edges.half_swing_falls(time, np.asarray(phase, dtype=float), detect=vdd / 2,
                                   settle=EDGE_SETTLE)
    delays = edges.following(crossings, falls) - crossings
    late = ~np.isfinite(delays) | (delays > within)
    if np.any(late):
        raise BlocksError(f"no falling phase within {within:.3e} s of the clock crossing at "
                          f"{crossings[late][0]:.4e} s")
    return delays


def copy_skews(time, phi0, phi1, vdd, start, stop, period):
    """Channel 1's falls in [start, stop) less channel 0's fall before each, less half a period."""
    time = _vector(time, "time", least=2)
    falls0, falls1 = (edges.half_swing_falls(time, np.asarray(phase, dtype=float),
                                             detect=vdd / 2, settle=EDGE_SETTLE)
                      for phase in (phi0, phi1))
    falls1 = falls1[(falls1 >= start) & (falls1 < stop)]
    if falls1.size == 0:
        raise BlocksError(f"no channel 1 fall in {start:.4e} to {stop:.4e} s")
    return falls1 - edges.preceding(falls1, falls0, period) - period / 2


def delay_curve(points_vcs, points_delay, codes_vcs, mid, degree=4, tolerance=0.02e-12):
    """Delay at each code, relative to code mid, from a polynomial in vcs.

    The polynomial of the given degree is fitted by least squares through the
    simulated points, and no point may lie further than tolerance (s) from it. The
    result must fall at every code, because a higher code samples earlier.
    """
    points_vcs = _vector(points_vcs, "points_vcs", least=degree + 2)
    points_delay = _vector(points_delay, "points_delay", least=degree + 2)
    codes_vcs = _vector(codes_vcs, "codes_vcs", least=2)
    if points_vcs.size != points_delay.size:
        raise BlocksError("one delay per vcs point")
    if np.unique(points_vcs).size != points_vcs.size:
        raise BlocksError("two points share one vcs")
    if codes_vcs.min() < points_vcs.min() or codes_vcs.max() > points_vcs.max():
        raise BlocksError("the codes' vcs reach outside the simulated points")
    if not 0 <= mid < codes_vcs.size:
        raise BlocksError(f"mid code {mid} outside 0 to {codes_vcs.size - 1}")
    fit = np.polynomial.Polynomial.fit(points_vcs, points_delay, degree)
    residual = np.abs(fit(points_vcs) - points_delay).max()
    if residual > tolerance:
        raise BlocksError(f"a point lies {residual * 1e12:.4f} ps from the fitted curve")
    delays = fit(codes_vcs)
    delays = delays - delays[mid]
    rising = np.nonzero(np.diff(delays) >= 0)[0]
    if rising.size:
        raise BlocksError(f"code {rising[0] + 1} does not sample earlier than code {rising[0]}")
    return delays


def step_error_pct(model, extracted):
    """Largest of |model - extracted| / extracted over the codes, in percent, and its code."""
    if not model or set(model) != set(extracted):
        raise BlocksError("model and extracted steps must cover the same codes")
    worst, code = -1.0, None
    for key in sorted(extracted):
        reference = float(extracted[key])
        value = float(model[key])
        if not (math.isfinite(value) and math.isfinite(reference)):
            raise BlocksError(f"step at code {key} is not a number")
        if reference <= 0:
            raise BlocksError(f"extracted step at code {key} is {reference:.4g}, not positive")
        error = abs(value - reference) / reference * 100
        if error > worst:
            worst, code = error, key
    return worst, code


def third_harmonic(samples, fundamental_bin):
    """Fundamental and third harmonic of a coherent record of held samples.

    The record is fitted by least squares with a constant and both phases of the
    fundamental and third harmonic, so the other harmonics, which fall in other bins
    of a coherent record, leave the fit alone. k3 is the coefficient of y = x + k3 x^3
    whose third harmonic has the measured amplitude (|k3| A^3 / 4), with the sign of
    the harmonic's component in phase with that of the memoryless cubic. phase_deg is
    the harmonic's angle from the memoryless term of a positive k3, so 0 or 180
    degrees means a memoryless cubic and +-90 a third harmonic made by memory.
    """
    samples = _vector(samples, "samples", least=7)
    count = samples.size
    if not 0 < fundamental_bin < count / 2:
        raise BlocksError(f"fundamental bin {fundamental_bin} outside 1 to {(count - 1) // 2}")
    # coprime with seven samples or more, the third harmonic folds onto neither DC,
    # the fundamental nor Nyquist
    if math.gcd(fundamental_bin, count) != 1:
        raise BlocksError("the fundamental bin and the record length must be coprime")
    angle = 2 * math.pi * fundamental_bin * np.arange(count) / count
    basis = np.column_stack([np.ones(count), np.cos(angle), np.sin(angle),
                             np.cos(3 * angle), np.sin(3 * angle)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = math.hypot(coefficients[1], coefficients[2])
    if amplitude == 0:
        raise BlocksError("the record has no fundamental")
    phase = math.atan2(coefficients[1], coefficients[2])
    harmonic = math.hypot(coefficients[3], coefficients[4])
    harmonic_phase = math.atan2(coefficients[3], coefficients[4])
    # a positive k3 gives -k3 A^3 / 4 sin(3 (angle + phase))
    relative = harmonic_phase - 3 * phase - math.pi
    relative = (relative + math.pi) % (2 * math.pi) - math.pi
    magnitude = 4 * harmonic / amplitude ** 3
    return {
        "amplitude": amplitude,
        "k3": magnitude if math.cos(relative) >= 0 else -magnitude,
        "hd3_dbc": 20 * math.log10(max(harmonic, 1e-300) / amplitude),
        "phase_deg": math.degrees(relative),
    }


def integrated_rms(frequency, density, tail=0.05):
    """rms of a noise density (per root hertz) integrated over its frequency range.

    The points are taken as log-spaced, so the integral runs over ln f. The top
    decade may hold at most the fraction tail of the power, or the range is too short.
    Above a first-order corner the power beyond the range is about a tenth of the
    top decade's, so 5% leaves at most 0.5% of the power out.
    """
    frequency = _vector(frequency, "frequency", least=2)
    density = _vector(density, "density", least=frequency.size)
    if density.size != frequency.size:
        raise BlocksError("one density per frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BlocksError("frequency must be positive and rise")
    if np.any(density < 0):
        raise BlocksError("a noise density is negative")
    power = density ** 2 * frequency
    total = np.trapezoid(power, np.log(frequency))
    if total <= 0:
        raise BlocksError("no noise power")
    top = frequency >= frequency[-1] / 10
    if top.sum() >= 2 and np.trapezoid(power[top], np.log(frequency[top])) > tail * total:
        raise BlocksError("more than the allowed tail of the power lies in the top decade")
    return math.sqrt(total)


def sample_sigma(values, least=3):
    """Standard deviation of mismatch samples about their mean (n - 1 in the denominator)."""
    values = _vector(values, "values", least=least)
    return float(np.std(values, ddof=1))
