import importlib.util
import pathlib

import numpy as np
import pytest

from measure import edges

spec = importlib.util.spec_from_file_location(
    "skew_post", pathlib.Path(__file__).resolve().parent.parent / "benches" / "skew_post.py")
skew_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(skew_post)


@pytest.mark.parametrize("late", [7e-12, -7e-12])
def test_pair_skew_has_size_and_sign(late):
    first = np.array([28e-9, 38e-9])
    second = np.array([23e-9, 33e-9, 43e-9]) + late
    assert skew_post.pair_skew(first, second) == pytest.approx(late, abs=1e-16)


def test_pair_skew_without_a_following_edge_fails():
    with pytest.raises(edges.EdgeError):
        skew_post.pair_skew(np.array([38e-9]), np.array([23e-9, 33e-9]))


STEP = 1e-12
PERIOD = 10e-9


def pulse_points(falls, low, high, width=40e-12, stay=4e-9):
    """Points of a signal that falls through mid swing at each instant and recovers later."""
    points = [(0, high)]
    for moment in falls:
        points += [(moment - width / 2, high), (moment + width / 2, low),
                   (moment + stay, low), (moment + stay + width, high)]
    return points


def converter_record(skews=(1e-12, 3e-12), delays=(0.0, 0.0, 0.0), slopes=(0.8, 1.2),
                     tails=(0.28, 0.31), vcs=(0.85, 0.852), deg=(0.13, 0.1305), drop=None):
    """Both channels from trip to gate fall, channel 1 half a period after channel 0.

    Channel 1's pairs in the window come late by skews, the pair before them by 20 ps,
    and delays lengthen channel 1's clock-to-r, r-to-phi and phi-to-gate intervals.
    """
    count = 8
    stop = (count + 1) * PERIOD
    time = np.arange(0, stop, STEP)
    run = {"time": time}
    base = 8.2e-9 + np.arange(count) * PERIOD
    shifts = np.zeros(count)
    first_pair = int(np.searchsorted(base, skew_post.WINDOW[0]))
    shifts[first_pair:first_pair + len(skews)] = skews
    shifts[first_pair - 1] = 20e-12
    for channel in (0, 1):
        trip = base + channel * PERIOD / 2 + channel * shifts
        r = trip + 100e-12 + channel * delays[0]
        phi = r + 200e-12 + channel * delays[1]
        gate = phi + 200e-12 + channel * delays[2]
        if drop == channel:
            gate = np.delete(gate, first_pair + 1)
        run[f"v(xdut.xchannel{channel}.xswitchp.gate)"] = pulse_points(gate, 0.0, 2.6)
        run[f"v(xdut.r{channel})"] = pulse_points(r, 0.0, 1.8)
        run[f"v(phi{channel})"] = pulse_points(phi, 0.0, 1.8)
        run[f"v(xdut.xconverters.xconvert{channel}_first)"] = pulse_points(trip, 1.8, 0.0)
        fall = slopes[channel] * 1e9
        starved, tail = [(0, 1.0)], [(0, 0.5)]
        for moment in trip:
            starved += [(moment - 300e-12, 0.32 + fall * 300e-12),
                        (moment + 100e-12, 0.32 - fall * 100e-12),
                        (moment + 4e-9, 0.32 - fall * 100e-12), (moment + 4.1e-9, 1.0)]
            tail += [(moment - 60e-12, 0.5), (moment - 50e-12, tails[channel]),
                     (moment + 50e-12, tails[channel]), (moment + 60e-12, 0.5)]
        run[f"v(xdut.xconverters.xconvert{channel}_starved)"] = starved
        run[f"v(xdut.xconverters.xconvert{channel}_tail)"] = tail
        run[f"v(xdut.xconverters.xconvert{channel}_deg)"] = [(0, deg[channel])]
        run[f"v(xdut.vcs{channel})"] = [(0, vcs[channel])]
    for name, points in run.items():
        if name != "time":
            points.append((stop, points[-1][1]))
            run[name] = np.interp(time, *zip(*points))
    return run


def test_settled_pairs_are_averaged():
    result, pairs = skew_post.figures(converter_record(), 1.8)
    assert skew_post.PAIRS == 2
    assert pairs == pytest.approx([1.0, 3.0], abs=1e-6)
    assert result["untrimmed_ps"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("delays", [(3e-12, 0, 0), (0, 3e-12, 0), (0, 0, 3e-12), (0, 0, -3e-12)])
def test_intervals_land_on_their_stage_with_sign(delays):
    result, _ = skew_post.figures(converter_record(skews=(0, 0, 0), delays=delays), 1.8)
    names = ("interval_clock_to_r_ps", "interval_r_to_phi_ps", "interval_phi_to_gate_ps")
    assert [result[name] for name in names] == pytest.approx([d * 1e12 for d in delays],
                                                             abs=1e-6)
    assert result["untrimmed_ps"] == pytest.approx(sum(delays) * 1e12, abs=1e-6)


@pytest.mark.parametrize("slopes, tails", [((0.8, 1.2), (0.28, 0.31)), ((1.2, 0.8), (0.31, 0.28))])
def test_trip_slope_and_tail_per_channel(slopes, tails):
    result, _ = skew_post.figures(converter_record(slopes=slopes, tails=tails), 1.8)
    for channel in (0, 1):
        assert result[f"trip_slope{channel}_mv_per_ps"] == pytest.approx(slopes[channel], abs=1e-6)
        assert result[f"tail_at_trip{channel}_v"] == pytest.approx(tails[channel], abs=1e-9)
    assert result["vcs_difference_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["deg_difference_mv"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("channel", [0, 1])
def test_a_missing_sample_in_the_window_fails(channel):
    with pytest.raises(edges.EdgeError):
        skew_post.figures(converter_record(drop=channel), 1.8)


def test_a_missing_vector_fails():
    run = converter_record()
    del run["v(xdut.xconverters.xconvert1_tail)"]
    with pytest.raises(edges.EdgeError):
        skew_post.figures(run, 1.8)


def test_pair_skew_with_one_missing_edge_fails():
    with pytest.raises(edges.EdgeError):
        skew_post.pair_skew(np.array([28e-9, 38e-9, 48e-9]), np.array([33e-9, 53e-9]))
