"""Edge times, levels at given instants and non-overlap gaps from sampled waveforms."""
import numpy as np


class EdgeError(ValueError):
    pass


def crossings(time, value, level, direction):
    """Times where value passes level, rising or falling, by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise EdgeError(f"direction must be rise or fall, not {direction!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise EdgeError("time and value must be equal vectors of two points or more")
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise EdgeError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def refined_crossing(time, value, index, level):
    """Crossing of level between points index and index + 1 on the cubic through four points.

    The simulator's points lie on the waveform, but a straight line between two of
    them cuts the bend of a fast edge; the cubic through the neighbours follows it.
    Near the ends of the record, next to a step over four times longer (a corner
    of a piecewise linear source), or where the cubic leaves the interval, the
    straight line stands.
    """
    t0, t1 = time[index], time[index + 1]
    linear = t0 + (level - value[index]) * (t1 - t0) / (value[index + 1] - value[index])
    if index < 1 or index + 2 >= len(time):
        return linear
    if max(time[index] - time[index - 1], time[index + 2] - time[index + 1]) > 4 * (t1 - t0):
        return linear
    span = slice(index - 1, index + 3)
    scale = t1 - t0
    offsets = (time[span] - t0) / scale
    coefficients = np.polyfit(offsets, value[span] - level, 3)
    roots = np.roots(coefficients)
    roots = roots[np.abs(roots.imag) < 1e-9].real
    roots = roots[(roots >= 0) & (roots <= 1)]
    if roots.size != 1:
        return linear
    return t0 + roots[0] * scale


def half_swing_falls(time, value, detect, settle):
    """Falling crossings at half of each edge's own swing.

    Each edge is found where the waveform falls through detect; its high and low
    levels are read settle seconds before and after that point. The crossing lies
    on the cubic through the four points around it.
    """
    found = crossings(time, value, detect, "fall")
    found = found[(found - settle >= time[0]) & (found + settle <= time[-1])]
    result = []
    for moment in found:
        high, low = value_at(time, value, [moment - settle, moment + settle])
        if high - low <= 0:
            raise EdgeError(f"edge near {moment:.4e} s has no swing")
        level = 0.5 * (high + low)
        window = np.nonzero((time >= moment - settle) & (time <= moment + settle))[0]
        inside = value[window] >= level
        index = window[np.nonzero(inside[:-1] & ~inside[1:])[0]]
        if index.size != 1:
            raise EdgeError(f"edge near {moment:.4e} s crosses its half swing {index.size} times")
        result.append(refined_crossing(time, value, index[0], level))
    return np.array(result)


def following(starts, candidates):
    """For each start, the first candidate after it (NaN where there is none)."""
    candidates = np.sort(np.asarray(candidates, dtype=float))
    index = np.searchsorted(candidates, starts, side="right")
    result = np.full(len(starts), np.nan)
    inside = index < candidates.size
    result[inside] = candidates[index[inside]]
    return result


def preceding(ends, candidates, limit):
    """For each end, the last candidate before it, which must lie within limit."""
    candidates = np.sort(np.asarray(candidates, dtype=float))
    ends = np.asarray(ends, dtype=float)
    index = np.searchsorted(candidates, ends, side="left") - 1
    if np.any(index < 0):
        raise EdgeError(f"no edge before {ends[index < 0][0]:.4e} s")
    found = candidates[index]
    if np.any(ends - found > limit):
        late = ends[ends - found > limit][0]
        raise EdgeError(f"no edge within {limit:.3e} s before {late:.4e} s")
    return found


def signed_gaps(falls, rises, period):
    """Time from each fall of one phase to the nearest rise of the other.

    Negative where the other phase rose first, so both conducted together. Only
    rises within half a period count, and a fall without one is an error.
    """
    falls = np.asarray(falls, dtype=float)
    rises = np.sort(np.asarray(rises, dtype=float))
    if falls.size == 0:
        raise EdgeError("no falling edge to measure a gap from")
    if rises.size == 0:
        raise EdgeError("no rising edge of the other phase")
    index = np.searchsorted(rises, falls)
    before = rises[np.maximum(index - 1, 0)] - falls
    after = rises[np.minimum(index, rises.size - 1)] - falls
    gaps = np.where(np.abs(before) <= np.abs(after), before, after)
    lonely = np.abs(gaps) > period / 2
    if np.any(lonely):
        raise EdgeError(f"no rise of the other phase within half a period of the fall at "
                        f"{falls[lonely][0]:.4e} s")
    return gaps


def smallest_phase_gap(time, phase_a, phase_b, level, start, stop, period):
    """Smallest signed gap between two phases over the falls in [start, stop).

    Each phase's falls inside the window are paired with the other phase's rises
    anywhere in the record, so a rise just past the window still counts.
    """
    gaps = []
    for falling, rising in ((phase_a, phase_b), (phase_b, phase_a)):
        falls = crossings(time, falling, level, "fall")
        falls = falls[(falls >= start) & (falls < stop)]
        gaps.append(signed_gaps(falls, crossings(time, rising, level, "rise"), period).min())
    return float(min(gaps))
