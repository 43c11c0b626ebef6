#!/usr/bin/env python3
"""skew bench figures: channel 1 minus channel 0 sampling instant, and its budget terms."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import edges, post, waves  # noqa: E402

PERIOD = 10e-9
WINDOW = (22e-9, 42e-9)


def node(channel, name):
    return f"v(xdut.xconvert{channel}.{name})"


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def pair_skew(first, second):
    """Mean delay from each channel 0 edge to the next channel 1 edge, less half a period."""
    later = edges.following(first, second)
    if not np.any(np.isfinite(later)):
        raise edges.EdgeError("no channel 1 edge follows a channel 0 edge")
    return np.nanmean(later - first) - PERIOD / 2


def main(folder, vdd):
    gates = [f"v(xdut.xchannel{channel}.xswitchp.gate)" for channel in (0, 1)]
    names = gates + [node(c, n) for c in (0, 1) for n in ("starved", "first", "deg")]
    names += ["v(xdut.r0)", "v(xdut.r1)", "v(phi0)", "v(phi1)"]
    run = waves.read_wrdata(folder / "skew.txt", required=names + ["v(xdut.vcs0)", "v(xdut.vcs1)"])
    time = run["time"]

    instants = []
    thresholds = []
    for channel in (0, 1):
        falls = edges.half_swing_falls(time, run[gates[channel]], vdd / 2, 150e-12)
        falls = falls[(falls >= WINDOW[0]) & (falls < WINDOW[1])]
        if falls.size != 2:
            raise edges.EdgeError(f"channel {channel} sampled {falls.size} times in two periods")
        instants.append(falls)
        flips = edges.crossings(time, run[node(channel, "first")], vdd / 2, "rise")
        flips = flips[(flips >= WINDOW[0]) & (flips < WINDOW[1])]
        if flips.size != 2:
            raise edges.EdgeError(f"channel {channel} first stage switched {flips.size} times")
        thresholds.append(edges.value_at(time, run[node(channel, "starved")], flips).mean())

    # Channel 1 samples half a period after channel 0.
    skew = pair_skew(instants[0], instants[1])
    stages = {}
    for label, vector in (("converter", "v(xdut.r{})"), ("nonoverlap", "v(phi{})")):
        falls = []
        for channel in (0, 1):
            found = edges.crossings(time, run[vector.format(channel)], vdd / 2, "fall")
            falls.append(found[(found >= WINDOW[0] - 2e-9) & (found < WINDOW[1])])
        stages[label] = pair_skew(*falls)
    tail = [average(time, run[node(c, "deg")], *WINDOW) for c in (0, 1)]
    vcs = [average(time, run[f"v(xdut.vcs{c})"], *WINDOW) for c in (0, 1)]
    print(f"untrimmed_ps = {skew * 1e12:.4f}")
    print(f"term_converter_ps = {stages['converter'] * 1e12:.4f}")
    print(f"term_nonoverlap_ps = {(stages['nonoverlap'] - stages['converter']) * 1e12:.4f}")
    print(f"term_switch_ps = {(skew - stages['nonoverlap']) * 1e12:.4f}")
    print(f"term_threshold_mv = {(thresholds[1] - thresholds[0]) * 1e3:.4f}")
    print(f"term_tail_pct = {(tail[1] / tail[0] - 1) * 100:.4f}")
    print(f"term_vcs_mv = {(vcs[1] - vcs[0]) * 1e3:.4f}")


if __name__ == "__main__":
    post.run(main, "skew")
