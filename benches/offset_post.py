#!/usr/bin/env python3
"""offset bench figures: the input at which the channel's sign decision changes."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import edges, post, waves  # noqa: E402

WARMUP = 1
DECISIONS = 8
READ_AFTER = 3e-9
READ_BEFORE_FIRE = 100e-12
RESOLUTION = 0.2e-3
VECTORS = ("v(phi)", "v(sign)", "v(step)", "v(holdp)", "v(holdn)", "v(xchannel.xcompare.clkc)")


class OffsetError(ValueError):
    pass


def decisions(time, phi, sign, step, holdp, holdn, fire, vdd):
    """Input, held value and decision of each search cycle.

    A cycle starts where phi falls through mid supply. Its input is the step node there,
    its held value the differential hold voltage 100 ps before the comparator clock rises,
    and its decision the sign output 3 ns after the start, which must sit near a rail.
    """
    instants = edges.crossings(time, phi, vdd / 2, "fall")
    if instants.size != WARMUP + DECISIONS:
        raise OffsetError(f"found {instants.size} sampling edges where "
                          f"{WARMUP + DECISIONS} were due")
    instants = instants[WARMUP:]
    levels = edges.value_at(time, sign, instants + READ_AFTER)
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise OffsetError("a decision had not settled 3 ns after its sample")
    fired = edges.following(instants, edges.crossings(time, fire, vdd / 2, "rise"))
    if np.any(~np.isfinite(fired)) or np.any(fired - instants > READ_AFTER):
        raise OffsetError("the comparator did not fire within 3 ns of a sample")
    held = edges.value_at(time, np.asarray(holdp) - np.asarray(holdn), fired - READ_BEFORE_FIRE)
    return edges.value_at(time, step, instants), held, levels > vdd / 2


def bracket(inputs, decided):
    """Largest input decided low and smallest decided high, which must lie above it."""
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if not np.any(decided) or np.all(decided):
        raise OffsetError("every decision was the same, so the offset is outside the search")
    low = np.flatnonzero(~decided)[np.argmax(inputs[~decided])]
    high = np.flatnonzero(decided)[np.argmin(inputs[decided])]
    if inputs[high] <= inputs[low]:
        raise OffsetError("an input decided high lies at or below one decided low")
    return low, high


def main(folder, vdd):
    run = waves.read_wrdata(folder / "offset.txt", required=VECTORS)
    inputs, held, decided = decisions(run["time"], *(run[name] for name in VECTORS), vdd)
    low, high = bracket(inputs, decided)
    width = inputs[high] - inputs[low]
    if width > RESOLUTION:
        raise OffsetError(f"the bracket is {width * 1e3:.3f} mV wide")
    print(f"offset_mv = {(inputs[low] + inputs[high]) / 2 * 1e3:.4f}")
    print(f"offset_bracket_mv = {width * 1e3:.4f}")
    print(f"comparator_offset_mv = {(held[low] + held[high]) / 2 * 1e3:.4f}")


if __name__ == "__main__":
    post.run(main, "offset")
