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
WINDOW = (50e-9, 690e-9)
GATE = ("v(xdut.xchannel0.xswitchp.gate)", "v(xdut.xchannel1.xswitchp.gate)")


def instants(path, vdd):
    """Channel 1 sampling instant at each code against channel 0, and the smallest gap.

    Each channel 1 sample is taken against the channel 0 sample before it, less half
    a period, so a drift common to both channels drops out.
    """
    run = waves.read_wrdata(path, required=("v(phi0)", "v(phi1)") + GATE)
    time_axis = run["time"]
    samples = [edges.half_swing_falls(time_axis, run[gate], detect=vdd / 2, settle=150e-12)
               for gate in GATE]
    later = samples[1][(samples[1] >= WINDOW[0]) & (samples[1] < WINDOW[1])]
    if later.size != CODES:
        raise edges.EdgeError(f"{path}: {later.size} channel 1 samples for {CODES} codes")
    earlier = edges.preceding(later, samples[0], PERIOD)
    gap = edges.smallest_phase_gap(time_axis, run["v(phi0)"], run["v(phi1)"], vdd / 2, *WINDOW,
                                   PERIOD)
    return later - earlier - PERIOD / 2, gap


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
