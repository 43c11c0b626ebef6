"""Figures of the frontend bench: held samples of both channels and the injected skew."""
import numpy as np

from measure import edges, held, sine

SIGN_READ = 4e-9
VECTORS = ("time", "phi0", "phi1", "gate0", "gate1", "fire0", "fire1", "hold0p", "hold0n",
           "hold1p", "hold1n", "sign0", "sign1", "supply")


class FrontendError(ValueError):
    pass


def analyse(run, vdd, start, period, cycles):
    """Samples, held values, decision errors, non-overlap gap and power of one run.

    Only the cycles periods from start count. run maps the names in VECTORS to
    equal vectors; supply is the current into the supply source.
    """
    missing = [name for name in VECTORS if name not in run]
    if missing:
        raise FrontendError(f"run lacks {', '.join(missing)}")
    time_axis = run["time"]
    stop = start + cycles * period
    result = {}
    for channel in (0, 1):
        samples, fired, held_values = held.channel_samples(
            time_axis, run[f"gate{channel}"], run[f"fire{channel}"], run[f"hold{channel}p"],
            run[f"hold{channel}n"], vdd, start, stop, cycles)
        decided = edges.value_at(time_axis, run[f"sign{channel}"], samples + SIGN_READ) > vdd / 2
        result[channel] = {
            "instants": samples,
            "held": held_values,
            "errors": int(np.sum(decided != (held_values > 0))),
            "held_to_fire": float(np.min(fired - samples)),
        }
    result["gap"] = edges.smallest_phase_gap(time_axis, run["phi0"], run["phi1"], vdd / 2,
                                             start, stop, period)

    inside = (time_axis >= start) & (time_axis <= stop)
    span = time_axis[inside][-1] - time_axis[inside][0]
    current = np.trapezoid(run["supply"][inside], time_axis[inside]) / span
    result["power"] = -current * vdd
    return result


def skew(result):
    """Mean of channel 1's sampling instant less channel 0's (half a period included)."""
    return float(np.mean(result[1]["instants"] - result[0]["instants"]))


def phases(result, cycles_per_sample):
    return [sine.fit(result[channel]["held"], cycles_per_sample)[1] for channel in (0, 1)]


def injected_shifts(base, moved, tone_hz, cycles_per_sample):
    """Skew injected by each run against the base run, from the edges and from the fit.

    moved holds the run with the capacitor on phi1, which must delay channel 1 and
    move the skew up, and the run with it on phi0, which must move the skew down.
    Returns {name: (injected, fitted)} in seconds.
    """
    if set(moved) != {"phi1", "phi0"}:
        raise FrontendError(f"need the phi1 and phi0 runs, got {', '.join(sorted(moved))}")
    base_phase = phases(base, cycles_per_sample)
    shifts = {}
    for name, run in moved.items():
        phase = phases(run, cycles_per_sample)
        fitted = (sine.instant_shift(base_phase[1], phase[1], tone_hz)
                  - sine.instant_shift(base_phase[0], phase[0], tone_hz))
        shifts[name] = (skew(run) - skew(base), fitted)
    if shifts["phi1"][0] <= 0:
        raise FrontendError(f"the phi1 run moved the skew by {shifts['phi1'][0] * 1e12:+.3f} ps, "
                            f"not later")
    if shifts["phi0"][0] >= 0:
        raise FrontendError(f"the phi0 run moved the skew by {shifts['phi0'][0] * 1e12:+.3f} ps, "
                            f"not earlier")
    return shifts
