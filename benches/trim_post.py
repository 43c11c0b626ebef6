#!/usr/bin/env python3
"""trim bench figures: code steps, range about mid code and the non-overlap gap."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import edges, post, waves  # noqa: E402

CODES = 64
MID = 32
PERIOD = 10e-9
WINDOW = (100e-9, 740e-9)
GATE = ("v(xdut.xchannel0.xswitchp.gate)", "v(xdut.xchannel1.xswitchp.gate)")


def instants(path, vdd):
    """Channel 1 sampling instant at each code, and the smallest gap over the sweep."""
    run = waves.read_wrdata(path, required=("v(phi0)", "v(phi1)") + GATE)
    time_axis = run["time"]
    samples = edges.half_swing_falls(time_axis, run[GATE[1]], detect=vdd / 2, settle=150e-12)
    samples = samples[(samples >= WINDOW[0]) & (samples < WINDOW[1])]
    if samples.size != CODES:
        raise edges.EdgeError(f"{path}: {samples.size} channel 1 samples for {CODES} codes")
    crossing = {}
    for channel in (0, 1):
        phi = run[f"v(phi{channel})"]
        for direction in ("fall", "rise"):
            found = edges.crossings(time_axis, phi, vdd / 2, direction)
            crossing[f"{direction}{channel}"] = found[(found >= WINDOW[0]) & (found < WINDOW[1])]
    gap = edges.smallest_gap(crossing["fall0"], crossing["rise1"], crossing["fall1"],
                             crossing["rise0"], PERIOD)
    return samples - PERIOD * np.arange(CODES), gap


def figures(moments):
    """Steps and ranges signed in the trim direction: a higher code samples earlier."""
    moments = np.asarray(moments)
    if moments.size != CODES:
        raise ValueError(f"need {CODES} codes, got {moments.size}")
    steps = moments[:-1] - moments[1:]
    return {
        "step_min_ps": steps.min() * 1e12,
        "step_max_ps": steps.max() * 1e12,
        "range_above_ps": (moments[MID] - moments[-1]) * 1e12,
        "range_below_ps": (moments[0] - moments[MID]) * 1e12,
    }


def main(folder, vdd):
    moments, gap = instants(folder / "trim.txt", vdd)
    for name, value in figures(moments).items():
        print(f"{name} = {value:.4f}")
    print(f"nonoverlap_ps = {gap * 1e12:.2f}")


if __name__ == "__main__":
    post.run(main, "trim")
