import math

import numpy as np
import pytest

from measure import sine

TONE = 45e6
CLOCK = 100e6


def record(delay, count=100, amplitude=0.5, third=0.0):
    instants = np.arange(count) / CLOCK + delay
    angle = 2 * math.pi * TONE * instants + 0.3
    return amplitude * np.cos(angle) + third * np.cos(3 * angle) + 0.01


def test_fit_recovers_amplitude_and_offset():
    amplitude, _, offset = sine.fit(record(0.0), TONE / CLOCK)
    assert amplitude == pytest.approx(0.5, abs=1e-9)
    assert offset == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("delay", [10e-12, -10e-12, 3e-12])
def test_instant_shift_has_size_and_sign(delay):
    _, before, _ = sine.fit(record(0.0), TONE / CLOCK)
    _, after, _ = sine.fit(record(delay), TONE / CLOCK)
    assert sine.instant_shift(before, after, TONE) == pytest.approx(delay, abs=1e-15)


def test_instant_shift_in_both_orders():
    _, early, _ = sine.fit(record(-4e-12), TONE / CLOCK)
    _, late, _ = sine.fit(record(6e-12), TONE / CLOCK)
    assert sine.instant_shift(early, late, TONE) == pytest.approx(10e-12, abs=1e-15)
    assert sine.instant_shift(late, early, TONE) == pytest.approx(-10e-12, abs=1e-15)


def test_third_harmonic_level():
    samples = record(0.0, count=20, third=0.5e-3)
    assert sine.harmonic_dbc(samples, 9, 3) == pytest.approx(-60.0, abs=0.01)
    louder = record(0.0, count=20, third=1e-3)
    assert sine.harmonic_dbc(louder, 9, 3) == pytest.approx(-53.98, abs=0.01)


def test_missing_or_garbled_samples_fail():
    with pytest.raises(sine.SineError):
        sine.fit([], TONE / CLOCK)
    with pytest.raises(sine.SineError):
        sine.fit([0.1, float("nan"), 0.2, 0.3, 0.1], TONE / CLOCK)
    with pytest.raises(sine.SineError):
        sine.harmonic_dbc(np.zeros(20), 9, 3)
    with pytest.raises(sine.SineError):
        sine.harmonic_dbc(record(0.0, count=20), 10, 3)
