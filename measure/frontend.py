"""Figures of the frontend bench: held samples of both channels, the injected skew and the logic."""
import pathlib

import numpy as np

from measure import edges, held, sine

SIGN_READ = 4e-9
SIGN_BEFORE = 20e-12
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


def read_vcd(path):
    """One-bit signals of a VCD file as {name: (change times, levels)}; x and z read as NaN."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FrontendError(f"{path}: no such VCD file")
    scale = None
    names = {}
    changes = {}
    now = None
    words = iter(path.read_text().split())
    for word in words:
        if word == "$timescale":
            value = next(words, "")
            if not value[-1:].isalpha():
                value += next(words, "")
            units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            number = value.rstrip("munpfs")
            if not number.isdigit() or value[len(number):] not in units:
                raise FrontendError(f"{path}: unreadable timescale {value!r}")
            scale = int(number) * units[value[len(number):]]
        elif word == "$var":
            fields = []
            for field in words:
                if field == "$end":
                    break
                fields.append(field)
            if len(fields) != 4 or fields[1] != "1":
                raise FrontendError(f"{path}: only one-bit variables are read, not {' '.join(fields)}")
            names[fields[2]] = fields[3].lower()
            changes[fields[2]] = []
        elif word in ("$date", "$version", "$comment", "$scope", "$upscope"):
            for field in words:
                if field == "$end":
                    break
        elif word == "$dumpvars":
            # ngspice writes the initial values with no time ahead of them
            now = 0 if now is None else now
        elif word in ("$enddefinitions", "$end"):
            continue
        elif word.startswith("#"):
            if not word[1:].isdigit():
                raise FrontendError(f"{path}: unreadable time {word!r}")
            now = int(word[1:])
        elif word[0] in "01xXzZ" and word[1:] in changes:
            if now is None:
                raise FrontendError(f"{path}: a value comes before the first time")
            changes[word[1:]].append((now, float(word[0]) if word[0] in "01" else np.nan))
        else:
            raise FrontendError(f"{path}: unreadable word {word!r}")
    if scale is None or not names:
        raise FrontendError(f"{path}: no timescale or no variables")
    if now is None:
        raise FrontendError(f"{path}: no values")
    record = {}
    for code, name in names.items():
        if not changes[code]:
            raise FrontendError(f"{path}: {name} has no value")
        times, levels = np.array(changes[code]).T
        record[name] = (times * scale, levels)
    return record


def level_at(record, moments):
    """Levels of a step record at the given moments; the last change at or before each counts."""
    times, levels = record
    index = np.searchsorted(times, moments, side="right") - 1
    if np.any(index < 0):
        raise FrontendError("a moment lies before the record's first value")
    found = levels[index]
    if not np.all(np.isfinite(found)):
        raise FrontendError("the record is unknown at a moment that is read")
    return found


def detector_signs(time, phi1, signs, registered, vdd, start):
    """Clocks after start on which the detector's registered signs differ from the comparators'.

    Each rise of phi1 through mid supply after start is one clock. The comparators'
    decisions are the levels of the sign nodes SIGN_BEFORE ahead of the rise, and the
    registered signs are the detector's outputs SIGN_BEFORE ahead of the next rise, so
    the last rise is not checked. signs and registered map channels 0 and 1 to analog
    vectors on time and to step records. Returns (errors, checks).
    """
    if set(signs) != {0, 1} or set(registered) != {0, 1}:
        raise FrontendError("need the signs and the registered signs of channels 0 and 1")
    rises = edges.crossings(time, phi1, vdd / 2, "rise")
    rises = rises[rises > start]
    if rises.size < 2:
        raise FrontendError(f"only {rises.size} clocks after {start:.3e} s")
    differ = np.zeros(rises.size - 1, dtype=bool)
    for channel in (0, 1):
        decided = edges.value_at(time, signs[channel], rises[:-1] - SIGN_BEFORE) > vdd / 2
        kept = level_at(registered[channel], rises[1:] - SIGN_BEFORE) > 0.5
        differ |= decided != kept
    return int(np.sum(differ)), int(differ.size)


def detector_codes(record, codes, start):
    """Smallest and largest code of the word from start on.

    record holds trimK and trim_nK for K below codes. The word is read after every
    change; each word must be a thermometer code and trim_n its inverse.
    """
    names = [f"trim{k}" for k in range(codes)] + [f"trim_n{k}" for k in range(codes)]
    missing = [name for name in names if name not in record]
    if missing:
        raise FrontendError(f"the record lacks {', '.join(missing[:4])}")
    moments = np.unique(np.concatenate([record[name][0] for name in names]))
    moments = np.concatenate([[start], moments[moments > start]])
    word = np.array([level_at(record[f"trim{k}"], moments) for k in range(codes)]) > 0.5
    inverse = np.array([level_at(record[f"trim_n{k}"], moments) for k in range(codes)]) > 0.5
    wrong = np.nonzero(np.any(word == inverse, axis=0))[0]
    if wrong.size:
        raise FrontendError(f"trim_n is not the inverse of trim at {moments[wrong[0]]:.4e} s")
    found = np.sum(word, axis=0)
    thermometer = np.arange(codes)[:, None] < found[None, :]
    broken = np.nonzero(np.any(word != thermometer, axis=0))[0]
    if broken.size:
        raise FrontendError(f"the word is no thermometer code at {moments[broken[0]]:.4e} s")
    return int(found.min()), int(found.max())
