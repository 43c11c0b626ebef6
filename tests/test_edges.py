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


def test_smallest_gap_in_both_orders():
    period = 10e-9
    a_falls = np.array([0.0, 10e-9]) + 5e-9
    b_rises = a_falls + 120e-12
    b_falls = np.array([0.0, 10e-9]) + 10e-9
    a_rises = b_falls + 150e-12
    assert edges.smallest_gap(a_falls, b_rises, b_falls, a_rises, period) == pytest.approx(120e-12)
    assert edges.smallest_gap(b_falls, a_rises, a_falls, b_rises, period) == pytest.approx(120e-12)
    later = b_rises + 60e-12
    assert edges.smallest_gap(a_falls, later, b_falls, a_rises, period) == pytest.approx(150e-12)


def test_missing_edge_fails():
    with pytest.raises(edges.EdgeError):
        edges.smallest_gap([], [1e-9], [2e-9], [3e-9], 10e-9)
    with pytest.raises(edges.EdgeError):
        edges.crossings([0, 1], [0, 1], 0.5, "up")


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
