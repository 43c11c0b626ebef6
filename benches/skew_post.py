#!/usr/bin/env python3
"""skew bench figures: channel 1 minus channel 0 sampling instant, and the trip points."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import edges, post, waves  # noqa: E402

PERIOD = 10e-9

# channel 0 samples of the settled pairs; channel 1 follows each by half a period
WINDOW = (35e-9, 55e-9)
PAIRS = round((WINDOW[1] - WINDOW[0]) / PERIOD)

GATES = ("v(xdut.xchannel0.xswitchp.gate)", "v(xdut.xchannel1.xswitchp.gate)")


def node(channel, name):
    """A converter node as the extracted pair names it (xconvert0/starved is xconvert0_starved)."""
    return f"v(xdut.xconverters.xconvert{channel}_{name})"


VECTORS = GATES + tuple(node(c, n) for c in (0, 1) for n in ("starved", "first", "tail", "deg")) + (
    "v(xdut.r0)", "v(xdut.r1)", "v(phi0)", "v(phi1)", "v(xdut.vcs0)", "v(xdut.vcs1)")


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def pair_skew(first, second):
    """Mean delay from each channel 0 edge to the next channel 1 edge, less half a period."""
    later = edges.following(first, second)
    if not np.all(later - first <= PERIOD):
        raise edges.EdgeError("a channel 0 edge has no channel 1 edge within a period after it")
    return float(np.mean(later - first)) - PERIOD / 2


def figures(run, vdd):
    """Figures of one run, and the skew of each pair in ps."""
    missing = [name for name in ("time",) + VECTORS if name not in run]
    if missing:
        raise edges.EdgeError(f"missing vectors {', '.join(missing)}")
    time = run["time"]

    # settled pairs
    found = [edges.half_swing_falls(time, run[gate], vdd / 2, 150e-12) for gate in GATES]
    samples = [found[0][(found[0] >= WINDOW[0]) & (found[0] < WINDOW[1])]]
    if samples[0].size != PAIRS:
        raise edges.EdgeError(f"channel 0 sampled {samples[0].size} times in the window, "
                              f"not {PAIRS}")
    samples.append(edges.following(samples[0], found[1]))
    result = {"untrimmed_ps": pair_skew(samples[0], samples[1]) * 1e12}

    # Each stage's interval, channel 1 minus channel 0. They add up to the skew, but a
    # device's mismatch can move more than one of them.
    falls = {}
    for label, vector in (("r", "v(xdut.r{})"), ("phi", "v(phi{})")):
        falls[label] = [edges.preceding(samples[c], edges.crossings(
            time, run[vector.format(c)], vdd / 2, "fall"), PERIOD / 2) for c in (0, 1)]

    def interval_difference(start, end):
        return float(np.mean((end[1] - start[1]) - (end[0] - start[0]))) * 1e12

    result["interval_clock_to_r_ps"] = (float(np.mean(falls["r"][1] - falls["r"][0]))
                                        - PERIOD / 2) * 1e12
    result["interval_r_to_phi_ps"] = interval_difference(falls["r"], falls["phi"])
    result["interval_phi_to_gate_ps"] = interval_difference(falls["phi"], samples)

    # Trip point: the first stage output rising through mid supply. The slope is given
    # as the starved node's fall rate, so a falling node reads positive.
    for channel in (0, 1):
        trips = edges.preceding(samples[channel], edges.crossings(
            time, run[node(channel, "first")], vdd / 2, "rise"), PERIOD / 2)
        slope = np.gradient(run[node(channel, "starved")], time)
        result[f"trip_slope{channel}_mv_per_ps"] = -float(np.mean(
            edges.value_at(time, slope, trips))) * 1e-9
        result[f"tail_at_trip{channel}_v"] = float(np.mean(
            edges.value_at(time, run[node(channel, "tail")], trips)))

    span = (samples[0][0] - PERIOD / 2, samples[1][-1])
    for name, vectors in (("vcs", ("v(xdut.vcs0)", "v(xdut.vcs1)")),
                          ("deg", (node(0, "deg"), node(1, "deg")))):
        levels = [average(time, run[vector], *span) for vector in vectors]
        result[f"{name}_difference_mv"] = (levels[1] - levels[0]) * 1e3
    return result, (samples[1] - samples[0] - PERIOD / 2) * 1e12


def main(folder, vdd):
    run = waves.read_wrdata(folder / "skew.txt", required=VECTORS)
    result, pairs = figures(run, vdd)
    print(f"# skew of each pair: {', '.join(f'{value:.4f}' for value in pairs)} ps")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    post.run(main, "skew")
