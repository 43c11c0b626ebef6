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
