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


def half_swing_falls(time, value, detect, settle):
    """Falling crossings at half of each edge's own swing.

    Each edge is found where the waveform falls through detect; its high and low
    levels are read settle seconds before and after that point.
    """
    found = crossings(time, value, detect, "fall")
    found = found[(found - settle >= time[0]) & (found + settle <= time[-1])]
    result = []
    for moment in found:
        high, low = value_at(time, value, [moment - settle, moment + settle])
        if high - low <= 0:
            raise EdgeError(f"edge near {moment:.4e} s has no swing")
        window = (time >= moment - settle) & (time <= moment + settle)
        edge = crossings(time[window], value[window], 0.5 * (high + low), "fall")
        if edge.size != 1:
            raise EdgeError(f"edge near {moment:.4e} s crosses its half swing {edge.size} times")
        result.append(edge[0])
    return np.array(result)


def following(starts, candidates):
    """For each start, the first candidate after it (NaN where there is none)."""
    candidates = np.sort(np.asarray(candidates, dtype=float))
    index = np.searchsorted(candidates, starts, side="right")
    result = np.full(len(starts), np.nan)
    inside = index < candidates.size
    result[inside] = candidates[index[inside]]
    return result


def smallest_gap(falls_a, rises_b, falls_b, rises_a, period):
    """Smallest time from one phase falling to the other rising, both directions.

    Only gaps shorter than a period count, so a missing edge is an error rather
    than a large gap.
    """
    gaps = []
    for falls, rises in ((falls_a, rises_b), (falls_b, rises_a)):
        if len(falls) == 0:
            raise EdgeError("no falling edge to measure a gap from")
        after = following(falls, rises)
        after = after[np.isfinite(after)]
        if after.size == 0:
            raise EdgeError("no rising edge after a falling one")
        gap = after - np.asarray(falls)[: after.size]
        if np.any(gap > period):
            raise EdgeError("a phase rose more than a period after the other fell")
        gaps.append(gap.min())
    return min(gaps)
