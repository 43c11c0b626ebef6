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
# the abbtrim at each code, and its copy one code ahead
GATE = ("v(xdut.xchannel0.xswitchp.gate)", "v(xdut.xchannel1.xswitchp.gate)")
NEXT = ("v(xnext.xchannel0.xswitchp.gate)", "v(xnext.xchannel1.xswitchp.gate)")


def copy_instants(time_axis, run, gates, vdd):
    """Channel 1 sampling instants in the window against channel 0, less half a period.

    Each channel 1 sample is taken against the channel 0 sample before it, so a
    drift common to both channels drops out.
    """
    samples = [edges.half_swing_falls(time_axis, run[gate], detect=vdd / 2, settle=150e-12)
               for gate in gates]
    later = samples[1][(samples[1] >= WINDOW[0]) & (samples[1] < WINDOW[1])]
    if later.size != CODES:
        raise edges.EdgeError(f"{later.size} channel 1 samples of {gates[1]} for {CODES} codes")
    return later - edges.preceding(later, samples[0], PERIOD) - PERIOD / 2


def instants(path, vdd):
    """Instants at codes 0 to 63, steps to the next code, and the smallest gap.

    Each step is the copy at one code less the copy one code ahead in the same
    period, so both readings share the simulator's time points.
    """
    run = waves.read_wrdata(path, required=("v(phi0)", "v(phi1)") + GATE + NEXT)
    time_axis = run["time"]
    try:
        moments = copy_instants(time_axis, run, GATE, vdd)
        ahead = copy_instants(time_axis, run, NEXT, vdd)
    except edges.EdgeError as error:
        raise edges.EdgeError(f"{path}: {error}") from error
    gap = edges.smallest_phase_gap(time_axis, run["v(phi0)"], run["v(phi1)"], vdd / 2, *WINDOW,
                                   PERIOD)
    return moments, moments[:-1] - ahead[:-1], gap


def figures(moments, steps):
    """Steps and ranges signed in the trim direction: a higher code samples earlier."""
    moments = np.asarray(moments)
    steps = np.asarray(steps)
    if moments.size != CODES or steps.size != CODES - 1:
        raise ValueError(f"need {CODES} codes and {CODES - 1} steps, got {moments.size} and "
                         f"{steps.size}")
    return {
        "step_min_ps": steps.min() * 1e12,
        "step_max_ps": steps.max() * 1e12,
        "range_above_ps": (moments[MID] - moments[-1]) * 1e12,
        "range_below_ps": (moments[0] - moments[MID]) * 1e12,
    }


def main(folder, vdd):
    moments, steps, gap = instants(folder / "trim.txt", vdd)
    for name, value in figures(moments, steps).items():
        print(f"{name} = {value:.4f}")
    print(f"nonoverlap_ps = {gap * 1e12:.2f}")


if __name__ == "__main__":
    post.run(main, "trim")
