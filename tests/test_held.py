import numpy as np
import pytest

from measure import edges, held

STEP = 1e-12
PERIOD = 10e-9


def channel(count=3, fire_delay=0.8e-9, value=0.2):
    time = np.arange(0, count * PERIOD + 2e-9, STEP)
    falls = [k * PERIOD + 5e-9 for k in range(count)]
    gate_points = [(0, 2.6)]
    fire_points = [(0, 0.0)]
    for moment in falls:
        gate_points += [(moment - 50e-12, 2.6), (moment + 50e-12, 0.0),
                        (moment + 4.9e-9, 0.0), (moment + 4.95e-9, 2.6)]
        fire_points += [(moment + fire_delay - 25e-12, 0.0), (moment + fire_delay + 25e-12, 1.8),
                        (moment + 4.9e-9, 1.8), (moment + 4.95e-9, 0.0)]
    gate = np.interp(time, *zip(*gate_points))
    fire = np.interp(time, *zip(*fire_points))
    holdp = 0.8 + value * np.where(time < 15e-9, 1, -1)
    holdn = np.full_like(time, 0.8)
    return time, gate, fire, holdp, holdn


def test_instants_fire_and_values():
    time, gate, fire, holdp, holdn = channel()
    instants, fired, values = held.channel_samples(time, gate, fire, holdp, holdn, 1.8,
                                                   0, 3 * PERIOD, 3)
    assert instants == pytest.approx([5e-9, 15e-9, 25e-9], abs=1e-15)
    assert fired - instants == pytest.approx([0.8e-9] * 3, abs=1e-15)
    assert values == pytest.approx([0.2, -0.2, -0.2])


def test_missing_fire_or_sample_fails():
    time, gate, fire, holdp, holdn = channel()
    with pytest.raises(edges.EdgeError):
        held.channel_samples(time, gate, np.zeros_like(fire), holdp, holdn, 1.8, 0, 3 * PERIOD, 3)
    with pytest.raises(edges.EdgeError):
        held.channel_samples(time, gate, fire, holdp, holdn, 1.8, 0, 3 * PERIOD, 4)


def tracked_channel(fire_delay, count=3, slope=0.5e9, kick=0.04):
    """Hold node that follows a ramp until the gate has fallen and steps at the fire."""
    time = np.arange(0, count * PERIOD + 2e-9, STEP)
    held_values = [0.1, -0.15, 0.2]
    gate_points = [(0, 2.6)]
    fire_points = [(0, 0.0)]
    hold_points = [(0, 0.0)]
    for k in range(count):
        moment = k * PERIOD + 5e-9
        value = held_values[k]
        gate_points += [(moment - 50e-12, 2.6), (moment + 50e-12, 0.0),
                        (moment + 4.9e-9, 0.0), (moment + 4.95e-9, 2.6)]
        fire_points += [(moment + fire_delay - 5e-12, 0.0), (moment + fire_delay + 5e-12, 1.8),
                        (moment + 4.9e-9, 1.8), (moment + 4.95e-9, 0.0)]
        hold_points += [(moment - 1e-9, value - slope * 1.05e-9), (moment + 50e-12, value),
                        (moment + fire_delay - 5e-12, value),
                        (moment + fire_delay + 5e-12, value + kick),
                        (moment + 4.9e-9, value + kick)]
    gate = np.interp(time, *zip(*gate_points))
    fire = np.interp(time, *zip(*fire_points))
    holdp = 0.8 + np.interp(time, *zip(*hold_points))
    holdn = np.full_like(time, 0.8)
    return time, gate, fire, holdp, holdn, held_values


@pytest.mark.parametrize("fire_delay", [0.3e-9, 0.64e-9])
def test_held_value_is_read_between_the_gate_fall_and_the_kickback(fire_delay):
    time, gate, fire, holdp, holdn, expected = tracked_channel(fire_delay)
    _, _, values = held.channel_samples(time, gate, fire, holdp, holdn, 1.8, 0, 3 * PERIOD, 3)
    assert values == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("fire_delay", [50e-12, 200e-12])
def test_a_fire_too_soon_after_the_sample_fails(fire_delay):
    time, gate, fire, holdp, holdn, _ = tracked_channel(fire_delay)
    with pytest.raises(edges.EdgeError):
        held.channel_samples(time, gate, fire, holdp, holdn, 1.8, 0, 3 * PERIOD, 3)
