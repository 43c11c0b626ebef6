import math

import numpy as np
import pytest

from measure import edges, frontend, sine

STEP = 2e-12
PERIOD = 10e-9
TONE = 45e6
START = PERIOD
CYCLES = 20
VDD = 1.8


def tone(instants):
    return 0.4 * np.cos(2 * math.pi * TONE * instants + 0.7) + 0.01


def record(delay0=0.0, delay1=0.0, gaps=(150e-12, 170e-12), fire_delays=(640e-12, 640e-12),
           supply=-0.5e-3, wrong_sign=None, drop=None):
    """Two channels sampling one tone, channel 1 half a period after channel 0.

    gaps are the times from phi0 falling to phi1 rising and from phi1 falling to phi0
    rising; wrong_sign is a (channel, sample) whose decision is inverted and drop a
    (channel, sample) whose gate never falls.
    """
    stop = START + (CYCLES + 1) * PERIOD
    time = np.arange(0, stop, STEP)
    run = {"time": time, "supply": np.full_like(time, supply)}
    instants = [START + PERIOD / 4 + np.arange(-1, CYCLES + 1) * PERIOD + delay0,
                START + 3 * PERIOD / 4 + np.arange(-1, CYCLES + 1) * PERIOD + delay1]
    instants = [moments[(moments > 1e-9) & (moments < stop - PERIOD / 2)] for moments in instants]
    for channel, moments in enumerate(instants):
        gate, fire, hold, sign = [(0, 2.6)], [(0, 0.0)], [(0, 0.0)], [(0, 0.0)]
        for k, moment in enumerate(moments):
            value = tone(moment)
            decision = VDD if value > 0 else 0.0
            if wrong_sign == (channel, k - 1):
                decision = VDD - decision
            fired = moment + fire_delays[channel]
            if drop != (channel, k - 1):
                gate += [(moment - 50e-12, 2.6), (moment + 50e-12, 0.0),
                         (moment + 4.8e-9, 0.0), (moment + 4.85e-9, 2.6)]
            fire += [(fired - 10e-12, 0.0), (fired + 10e-12, 1.8),
                     (moment + 4.8e-9, 1.8), (moment + 4.85e-9, 0.0)]
            hold += [(moment, hold[-1][1]), (moment + STEP, value)]
            sign += [(moment + 1e-9, sign[-1][1]), (moment + 1.05e-9, decision)]
        for name, points in (("gate", gate), ("fire", fire), ("hold", hold), ("sign", sign)):
            points.append((stop, points[-1][1]))
            run[f"{name}{channel}"] = np.interp(time, *zip(*points))
        run[f"hold{channel}p"] = 0.8 + run[f"hold{channel}"] / 2
        run[f"hold{channel}n"] = 0.8 - run.pop(f"hold{channel}") / 2

    # phi0 falls 100 ps before channel 0 samples, phi1 rises gaps[0] after that
    falls0 = np.arange(PERIOD / 4, stop, PERIOD) - 100e-12
    falls1 = falls0 + PERIOD / 2
    phi0, phi1 = [(0, 1.8)], [(0, 0.0)]
    for fall0, fall1 in zip(falls0, falls1):
        phi0 += [(fall0 - 20e-12, 1.8), (fall0 + 20e-12, 0.0),
                 (fall1 + gaps[1] - 20e-12, 0.0), (fall1 + gaps[1] + 20e-12, 1.8)]
        phi1 += [(fall0 + gaps[0] - 20e-12, 0.0), (fall0 + gaps[0] + 20e-12, 1.8),
                 (fall1 - 20e-12, 1.8), (fall1 + 20e-12, 0.0)]
    run["phi0"] = np.interp(time, *zip(*[point for point in phi0 if point[0] < stop]))
    run["phi1"] = np.interp(time, *zip(*[point for point in phi1 if point[0] < stop]))
    return run


def analyse(run):
    return frontend.analyse(run, VDD, START, PERIOD, CYCLES)


def test_samples_values_and_power_of_a_clean_record():
    result = analyse(record())
    expected = START + PERIOD / 4 + np.arange(CYCLES) * PERIOD
    assert result[0]["instants"] == pytest.approx(expected, abs=1e-15)
    assert result[1]["instants"] == pytest.approx(expected + PERIOD / 2, abs=1e-15)
    assert result[0]["held"] == pytest.approx(tone(expected), abs=1e-9)
    assert result[1]["held"] == pytest.approx(tone(expected + PERIOD / 2), abs=1e-9)
    assert result[0]["errors"] == 0 and result[1]["errors"] == 0
    assert result["power"] == pytest.approx(0.5e-3 * VDD, rel=1e-9)
    assert frontend.skew(result) == pytest.approx(PERIOD / 2, abs=1e-15)


@pytest.mark.parametrize("gaps", [(150e-12, 170e-12), (170e-12, 150e-12), (-50e-12, 170e-12),
                                  (170e-12, -50e-12)])
def test_gap_is_the_smallest_signed_one(gaps):
    assert analyse(record(gaps=gaps))["gap"] == pytest.approx(min(gaps), abs=1e-15)


@pytest.mark.parametrize("fire_delays", [(640e-12, 610e-12), (610e-12, 640e-12)])
def test_held_to_fire_per_channel(fire_delays):
    result = analyse(record(fire_delays=fire_delays))
    assert [result[c]["held_to_fire"] for c in (0, 1)] == pytest.approx(fire_delays, abs=1e-15)


@pytest.mark.parametrize("channel", [0, 1])
def test_a_wrong_decision_is_counted_on_its_channel(channel):
    result = analyse(record(wrong_sign=(channel, 7)))
    assert result[channel]["errors"] == 1
    assert result[1 - channel]["errors"] == 0


def test_injections_move_the_skew_both_ways():
    base = analyse(record())
    moved = {"phi1": analyse(record(delay1=10e-12)), "phi0": analyse(record(delay0=10e-12))}
    shifts = frontend.injected_shifts(base, moved, TONE, TONE / (1 / PERIOD))
    assert shifts["phi1"] == pytest.approx((10e-12, 10e-12), abs=1e-15)
    assert shifts["phi0"] == pytest.approx((-10e-12, -10e-12), abs=1e-15)


def test_both_capacitors_on_phi1_fail():
    base = analyse(record())
    slipped = analyse(record(delay1=10e-12))
    with pytest.raises(frontend.FrontendError):
        frontend.injected_shifts(base, {"phi1": slipped, "phi0": slipped}, TONE, 0.45)
    with pytest.raises(frontend.FrontendError):
        frontend.injected_shifts(base, {"phi1": analyse(record(delay0=10e-12)),
                                        "phi0": slipped}, TONE, 0.45)
    with pytest.raises(frontend.FrontendError):
        frontend.injected_shifts(base, {"phi1": slipped}, TONE, 0.45)


def test_a_missing_sample_or_vector_fails():
    with pytest.raises(edges.EdgeError):
        analyse(record(drop=(1, 4)))
    run = record()
    del run["sign1"]
    with pytest.raises(frontend.FrontendError):
        analyse(run)
    with pytest.raises(sine.SineError):
        frontend.phases({0: {"held": np.array([])}, 1: {"held": np.array([])}}, 0.45)
