import numpy as np
import pytest

from measure import edges, waves

STEP = 1e-12


def ramp_pulse(start, width, high=1.8, edge=50e-12, stop=4e-9):
    time = np.arange(0, stop, STEP)
    value = np.interp(time, [0, start, start + edge, start + width, start + width + edge, stop],
                      [0, 0, high, high, 0, 0])
    return time, value


def test_crossings_find_each_edge_once():
    time, value = ramp_pulse(1e-9, 1e-9)
    rises = edges.crossings(time, value, 0.9, "rise")
    falls = edges.crossings(time, value, 0.9, "fall")
    assert rises == pytest.approx([1.025e-9], abs=1e-15)
    assert falls == pytest.approx([2.025e-9], abs=1e-15)


def test_half_swing_follows_each_edge_level():
    time, value = ramp_pulse(1e-9, 1e-9, high=2.6, edge=100e-12)
    falls = edges.half_swing_falls(time, value, detect=0.9, settle=300e-12)
    assert falls == pytest.approx([2.05e-9], abs=1e-15)


def test_signed_gaps_see_an_overlap():
    falls = np.array([5e-9, 15e-9])
    assert edges.signed_gaps(falls, falls + 120e-12, 10e-9) == pytest.approx([120e-12] * 2)
    assert edges.signed_gaps(falls, falls - 50e-12, 10e-9) == pytest.approx([-50e-12] * 2)
    mixed = np.array([5e-9 + 120e-12, 15e-9 - 50e-12])
    assert edges.signed_gaps(falls, mixed, 10e-9) == pytest.approx([120e-12, -50e-12])


def test_signed_gaps_without_a_rise_fail():
    with pytest.raises(edges.EdgeError):
        edges.signed_gaps([5e-9, 15e-9], [5.12e-9], 10e-9)
    with pytest.raises(edges.EdgeError):
        edges.signed_gaps([], [1e-9], 10e-9)
    with pytest.raises(edges.EdgeError):
        edges.signed_gaps([5e-9], [], 10e-9)
    with pytest.raises(edges.EdgeError):
        edges.crossings([0, 1], [0, 1], 0.5, "up")


def test_preceding_takes_the_last_edge_before_each_end():
    candidates = [1e-9, 4e-9, 6e-9, 9e-9]
    assert edges.preceding([5e-9, 9.5e-9], candidates, 1e-9) == pytest.approx([4e-9, 9e-9])
    with pytest.raises(edges.EdgeError):
        edges.preceding([0.5e-9], candidates, 1e-9)
    with pytest.raises(edges.EdgeError):
        edges.preceding([8.5e-9], candidates, 1e-9)


def two_phases(gap_ab, gap_ba, periods=4, skip=None, period=10e-9, edge=20e-12):
    """Phase a falls at 5 ns, b rises gap_ab later and falls at 10 ns, a rises gap_ba later."""
    stop = (periods + 0.5) * period
    time = np.arange(0, stop, STEP)
    a_points, b_points = [(0, 1.8)], [(0, 0.0)]
    for k in range(periods):
        a_fall = k * period + period / 2
        b_fall = (k + 1) * period
        a_points += [(a_fall - edge / 2, 1.8), (a_fall + edge / 2, 0.0),
                     (b_fall + gap_ba - edge / 2, 0.0), (b_fall + gap_ba + edge / 2, 1.8)]
        if k != skip:
            b_points += [(a_fall + gap_ab - edge / 2, 0.0), (a_fall + gap_ab + edge / 2, 1.8),
                         (b_fall - edge / 2, 1.8), (b_fall + edge / 2, 0.0)]
    a_points.append((stop, a_points[-1][1]))
    b_points.append((stop, b_points[-1][1]))
    return time, np.interp(time, *zip(*a_points)), np.interp(time, *zip(*b_points))


@pytest.mark.parametrize("gap_ab, gap_ba, smallest", [
    (120e-12, 150e-12, 120e-12),
    (150e-12, 120e-12, 120e-12),
    (-50e-12, 150e-12, -50e-12),
    (150e-12, -50e-12, -50e-12),
])
def test_smallest_phase_gap_in_both_orders(gap_ab, gap_ba, smallest):
    time, a, b = two_phases(gap_ab, gap_ba)
    assert edges.smallest_phase_gap(time, a, b, 0.9, 2e-9, 40e-9, 10e-9) == pytest.approx(
        smallest, abs=1e-15)
    assert edges.smallest_phase_gap(time, b, a, 0.9, 2e-9, 40e-9, 10e-9) == pytest.approx(
        smallest, abs=1e-15)


def test_a_rise_just_past_the_window_counts():
    time, a, b = two_phases(130e-12, 150e-12)
    assert edges.smallest_phase_gap(time, a, b, 0.9, 2e-9, 35.1e-9, 10e-9) == pytest.approx(
        130e-12, abs=1e-15)


def test_smallest_phase_gap_with_a_missing_rise_fails():
    time, a, b = two_phases(120e-12, 150e-12, skip=2)
    with pytest.raises(edges.EdgeError):
        edges.smallest_phase_gap(time, a, b, 0.9, 2e-9, 40e-9, 10e-9)


def test_waveform_file_errors(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0.1\n1e-12 zz\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(garbled)
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(good, required=["v(b)"])
    assert waves.read_wrdata(good, required=["v(a)"])["v(a)"][1] == pytest.approx(0.2)


def test_refined_crossing_follows_the_bend_of_a_coarse_edge():
    # a bent edge, sampled the way an adaptive simulator steps through it
    time = np.cumsum(np.r_[0, np.linspace(9e-12, 5e-12, 20), np.linspace(5e-12, 9e-12, 20)])
    start, tau = time[10] + 1.3e-12, 40e-12
    value = 1.8 * np.exp(-np.clip((time - start) / tau, 0, None) ** 2)
    exact = start + tau * np.sqrt(np.log(2))
    linear = edges.crossings(time, value, 0.9, "fall")[0]
    falls = edges.half_swing_falls(time, value, detect=0.9, settle=100e-12)
    assert abs(falls[0] - exact) < 0.01e-12
    assert abs(linear - exact) > 0.03e-12


def test_refined_crossing_keeps_the_line_beside_a_long_step():
    time = np.array([0.0, 1e-9, 1.02e-9, 1.04e-9, 3e-9])
    value = np.array([1.8, 1.8, 1.0, 0.0, 0.0])
    assert edges.refined_crossing(time, value, 2, 0.9) == pytest.approx(
        edges.crossings(time, value, 0.9, "fall")[0], abs=1e-18)
