"""Figures of the calibration loop from the model's records."""
import math
import pathlib

import numpy as np

CODES = 64
SCALARS = ("start", "acquire", "track", "measure", "steps", "lowest", "highest", "switch_fault_clocks")


class LoopError(ValueError):
    pass


def read_record(path):
    """One case's record as written by model/run_model.cpp."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no record")
    record = {"trace": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            raise LoopError(f"{path}:{number}: empty line")
        key, values = words[0], words[1:]
        try:
            if key == "trace":
                clock, code, held = (int(value) for value in values)
                record["trace"].append((clock, code, held))
            elif key in SCALARS:
                (record[key],) = (int(value) for value in values)
            elif key == "final":
                record["final"], record["held"] = (int(value) for value in values)
            elif key == "first_step":
                record["first_step"], record["first_direction"] = (int(value) for value in values)
            elif key == "occupancy":
                record["occupancy"] = np.array([int(value) for value in values])
            elif key in ("before", "after"):
                record[key] = np.array([float(value) for value in values])
            elif key == "end":
                record["end"] = True
            else:
                raise LoopError(f"{path}:{number}: unknown line {key}")
        except ValueError as error:
            if isinstance(error, LoopError):
                raise
            raise LoopError(f"{path}:{number}: unreadable {key} line") from None
    missing = [key for key in SCALARS + ("final", "first_step", "occupancy", "before", "after", "end")
               if key not in record]
    if missing:
        raise LoopError(f"{path}: record without {', '.join(missing)}")
    if record["occupancy"].size != CODES or record["occupancy"].sum() != record["measure"]:
        raise LoopError(f"{path}: occupancy does not cover the measurement window")
    return record


def skew_ps(delay_ps, injected_ps):
    """Channel 1 late against channel 0 at each code."""
    delay = np.asarray(delay_ps, dtype=float)
    if delay.size != CODES or not np.all(np.isfinite(delay)):
        raise LoopError(f"a delay table of {CODES} finite values is needed")
    return injected_ps + delay


def best_code(delay_ps, injected_ps):
    return int(np.argmin(np.abs(skew_ps(delay_ps, injected_ps))))


def residual_ps(occupancy, delay_ps, injected_ps):
    """Time-averaged skew over the measurement window."""
    occupancy = np.asarray(occupancy, dtype=float)
    if occupancy.size != CODES or occupancy.sum() <= 0 or np.any(occupancy < 0):
        raise LoopError("empty or negative occupancy")
    return float(np.dot(occupancy, skew_ps(delay_ps, injected_ps)) / occupancy.sum())


def mean_code(occupancy):
    occupancy = np.asarray(occupancy, dtype=float)
    if occupancy.size != CODES or occupancy.sum() <= 0:
        raise LoopError("empty occupancy")
    return float(np.dot(occupancy, np.arange(CODES)) / occupancy.sum())


def within_one(occupancy, code):
    """Share of the measurement window spent within one code of a code."""
    occupancy = np.asarray(occupancy, dtype=float)
    near = occupancy[max(code - 1, 0):code + 2].sum()
    return float(near / occupancy.sum())


def converged(occupancy, best):
    """The time-averaged code lies within one code of the best code."""
    return abs(mean_code(occupancy) - best) <= 1.0


def update_sign_right(first_direction, start, best):
    """The first step the detector takes points at the best code; no step is wrong too."""
    if best == start:
        raise LoopError("the start is the best code, so no update sign is defined")
    return first_direction == (1 if best > start else -1)


def ran_away(mean, final, start, best, margin=2):
    """The settled word (its mean over the measurement window, and its last value) lies outside
    the span from its start to its best code by more than a margin. An excursion that a restore
    takes back does not count; reached_rail judges the whole record."""
    low, high = min(start, best) - margin, max(start, best) + margin
    return not (low <= mean <= high and low <= final <= high)


def reached_rail(lowest, highest, start):
    return (lowest == 0 and start != 0) or (highest == CODES - 1 and start != CODES - 1)


def _blackman_harris(count):
    k = np.arange(count)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * np.cos(2 * np.pi * k / count) + a[2] * np.cos(4 * np.pi * k / count)
            - a[3] * np.cos(6 * np.pi * k / count))


def tone_amplitude(samples, frequency, rate):
    """Amplitude at one frequency, from a Blackman-Harris windowed transform at that frequency."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 256 or not np.all(np.isfinite(samples)):
        raise LoopError("too few or non-finite samples for a spectrum")
    window = _blackman_harris(samples.size)
    phase = np.exp(-2j * np.pi * frequency / rate * np.arange(samples.size))
    return float(2 * abs(np.sum(samples * window * phase)) / np.sum(window))


def image_dbc(samples, frequency, rate):
    """Interleaving image at rate/2 - frequency against the carrier, dBc.

    samples are the interleaved held values, channel 0 first.
    """
    if not 0 < frequency < rate / 2:
        raise LoopError("the tone must lie between DC and half the rate")
    image = rate / 2 - frequency
    if abs(image - frequency) < 64 * rate / len(samples):
        raise LoopError("the image falls on the carrier")
    carrier = tone_amplitude(samples, frequency, rate)
    if carrier <= 0:
        raise LoopError("no carrier")
    return 20 * math.log10(max(tone_amplitude(samples, image, rate), 1e-300) / carrier)
