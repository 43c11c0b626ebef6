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


# detector logic against the comparators
CLOCKS = 12
DECISIONS = {0: [1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1], 1: [0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1]}
SIGN_DELAYS = {0: 0.9e-9, 1: 6e-9}


def clocked(shift=0, sample_delay=0.0, swap=False):
    """phi1 rising every period from 2 ns, sign nodes changing after each rise, and the
    registered signs as step records of the sign levels sample_delay after each rise,
    shift clocks late."""
    rises = 2e-9 + np.arange(CLOCKS) * PERIOD
    time = np.arange(0, rises[-1] + PERIOD, STEP)
    phi1_points = [(0, 0.0)]
    for rise in rises:
        phi1_points += [(rise - 20e-12, 0.0), (rise + 20e-12, VDD), (rise + PERIOD / 2 - 20e-12, VDD),
                        (rise + PERIOD / 2 + 20e-12, 0.0)]
    phi1 = np.interp(time, *zip(*phi1_points))
    signs, registered = {}, {}
    for channel in (0, 1):
        points = [(0, 0.0)]
        for rise, level in zip(rises, DECISIONS[channel]):
            moment = rise + SIGN_DELAYS[channel]
            points += [(moment, points[-1][1]), (moment + 30e-12, VDD * level)]
        signs[channel] = np.interp(time, *zip(*points))
        taken = (np.interp(rises + sample_delay - 1e-12, time, signs[channel]) > VDD / 2).astype(float)
        kept = np.concatenate([np.zeros(shift), taken[:CLOCKS - shift]])
        registered[channel] = (np.concatenate([[0.0], rises + sample_delay + 10e-12]),
                               np.concatenate([[0.0], kept]))
    if swap:
        registered = {0: registered[1], 1: registered[0]}
    return time, phi1, signs, registered


def test_registered_signs_that_follow_the_comparators():
    time, phi1, signs, registered = clocked()
    assert frontend.detector_signs(time, phi1, signs, registered, VDD, 1e-9) == (0, CLOCKS - 1)
    assert frontend.detector_signs(time, phi1, signs, registered, VDD, 30e-9) == (0, CLOCKS - 4)
    flipped = {0: registered[0], 1: (registered[1][0], registered[1][1].copy())}
    flipped[1][1][5] = 1 - flipped[1][1][5]
    assert frontend.detector_signs(time, phi1, signs, flipped, VDD, 1e-9) == (1, CLOCKS - 1)


def test_swapped_channels_and_a_late_clock_are_counted():
    # rise k (0 to 10 are checked) sees the decisions made after rise k - 1, and zero at rise 0
    seen = {channel: [0] + levels[:-1] for channel, levels in DECISIONS.items()}
    swapped = sum(seen[0][k] != seen[1][k] for k in range(CLOCKS - 1))
    late = sum(seen[0][k] != seen[0][k - 1] or seen[1][k] != seen[1][k - 1] for k in range(1, CLOCKS - 1))
    time, phi1, signs, registered = clocked(swap=True)
    assert frontend.detector_signs(time, phi1, signs, registered, VDD, 1e-9) == (swapped, CLOCKS - 1)
    time, phi1, signs, registered = clocked(shift=1)
    assert frontend.detector_signs(time, phi1, signs, registered, VDD, 1e-9) == (late, CLOCKS - 1)
    assert swapped > 2 and late > 2


def test_signs_registered_on_the_falling_edge_are_counted():
    # channel 0 then holds the decision of its own clock, channel 1 still the one before
    changes = sum(a != b for a, b in zip(DECISIONS[0][:CLOCKS - 1], [0] + DECISIONS[0][:CLOCKS - 2]))
    time, phi1, signs, registered = clocked(sample_delay=PERIOD / 2)
    assert frontend.detector_signs(time, phi1, signs, registered, VDD, 1e-9) == (changes, CLOCKS - 1)


def test_missing_or_unknown_registered_signs_fail():
    time, phi1, signs, registered = clocked()
    with pytest.raises(frontend.FrontendError):
        frontend.detector_signs(time, phi1, signs, {0: registered[0]}, VDD, 1e-9)
    with pytest.raises(frontend.FrontendError):
        frontend.detector_signs(time, phi1, {1: signs[1]}, registered, VDD, 1e-9)
    late_start = {channel: (times[3:], levels[3:]) for channel, (times, levels) in registered.items()}
    with pytest.raises(frontend.FrontendError):
        frontend.detector_signs(time, phi1, signs, late_start, VDD, 1e-9)
    unknown = {0: registered[0], 1: (registered[1][0], registered[1][1].copy())}
    unknown[1][1][4] = np.nan
    with pytest.raises(frontend.FrontendError):
        frontend.detector_signs(time, phi1, signs, unknown, VDD, 1e-9)
    with pytest.raises(frontend.FrontendError):
        frontend.detector_signs(time, phi1, signs, registered, VDD, time[-1] - PERIOD / 2)


def word_record(codes_at):
    """trimK and trim_nK as step records holding each (time, code) of codes_at."""
    record = {}
    times = np.array([moment for moment, _ in codes_at])
    for k in range(63):
        levels = np.array([float(k < code) for _, code in codes_at])
        record[f"trim{k}"] = (times, levels)
        record[f"trim_n{k}"] = (times, 1 - levels)
    return record


def test_codes_after_the_start():
    record = word_record([(0.0, 0), (1e-9, 32)])
    record = {name: (times, np.where(times == 0, 0.0, levels))
              for name, (times, levels) in record.items()}
    assert frontend.detector_codes(record, 63, 2e-9) == (32, 32)
    assert frontend.detector_codes(word_record([(0.0, 32), (5e-9, 33), (9e-9, 31)]), 63, 1e-9) == (31, 33)
    assert frontend.detector_codes(word_record([(0.0, 32), (5e-9, 31), (9e-9, 33)]), 63, 1e-9) == (31, 33)
    assert frontend.detector_codes(word_record([(0.0, 40), (5e-9, 32)]), 63, 6e-9) == (32, 32)


def test_a_broken_word_fails():
    stuck = word_record([(0.0, 32), (5e-9, 33)])
    stuck["trim_n32"] = (stuck["trim_n32"][0], np.ones(2))
    with pytest.raises(frontend.FrontendError, match="inverse"):
        frontend.detector_codes(stuck, 63, 1e-9)
    straight = word_record([(0.0, 32)])
    reversed_bits = {f"{name}{k}": straight[f"{name}{62 - k}"] for name in ("trim", "trim_n") for k in range(63)}
    with pytest.raises(frontend.FrontendError, match="thermometer"):
        frontend.detector_codes(reversed_bits, 63, 1e-9)
    missing = word_record([(0.0, 32)])
    del missing["trim_n17"]
    with pytest.raises(frontend.FrontendError):
        frontend.detector_codes(missing, 63, 1e-9)


VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! logic_clk $end
$var wire 1 " logic_registered0 $end
$enddefinitions $end
$dumpvars
1!
0"
$end
#2929100
0!
#8136600
1!
#8141600
x"
1"
"""


def test_vcd_steps(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    record = frontend.read_vcd(path)
    assert record["logic_clk"][0] == pytest.approx([0, 2.9291e-9, 8.1366e-9], abs=1e-21)
    assert list(record["logic_clk"][1]) == [1, 0, 1]
    assert frontend.level_at(record["logic_registered0"], [1e-9, 8.2e-9]).tolist() == [0, 1]


@pytest.mark.parametrize("text", [VCD.replace("#8136600", "#81x6600"), VCD.replace("1!\n#8141600", "1?\n#8141600"),
                                  VCD.replace("$timescale 1 fs $end", ""), VCD.replace("wire 1 !", "wire 2 !"),
                                  VCD.split("$dumpvars")[0], ""])
def test_a_garbled_vcd_fails(tmp_path, text):
    path = tmp_path / "run.vcd"
    path.write_text(text)
    with pytest.raises(frontend.FrontendError):
        frontend.read_vcd(path)
    with pytest.raises(frontend.FrontendError):
        frontend.read_vcd(tmp_path / "none.vcd")
