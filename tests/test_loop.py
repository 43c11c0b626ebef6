import math
import pathlib

import numpy as np
import pytest

from measure import loop

CASES = pathlib.Path(__file__).parent / "cases" / "loop"
# one picosecond a code, earlier with a higher code
LINEAR = [-(code - 32) * 1.0 for code in range(64)]


def test_record_fields():
    record = loop.read_record(CASES / "record.txt")
    assert record["start"] == 32 and record["final"] == 42 and record["held"] == 0
    assert record["first_step"] == 120 and record["first_direction"] == 1
    assert record["lowest"] == 32 and record["highest"] == 43
    assert record["occupancy"][41] == 300 and record["occupancy"][42] == 700
    assert record["trace"][1] == (1000, 40, 0)
    assert list(record["after"]) == [0.2, -0.2]


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_without_occupancy.txt",
                                  "record_cut.txt", "no_such_record.txt"])
def test_bad_records_fail(name):
    with pytest.raises(loop.LoopError):
        loop.read_record(CASES / name)


def test_best_code_follows_the_sign_of_the_skew():
    assert loop.best_code(LINEAR, 10.0) == 42
    assert loop.best_code(LINEAR, -10.0) == 22
    assert loop.best_code(LINEAR, 10.4) == 42
    assert loop.best_code(LINEAR, 10.6) == 43


def test_residual_is_the_time_weighted_skew():
    occupancy = np.zeros(64)
    occupancy[42] = 3
    occupancy[43] = 1
    # 10.6 ps late: 0.6 ps at code 42, -0.4 ps at code 43
    assert loop.residual_ps(occupancy, LINEAR, 10.6) == pytest.approx((3 * 0.6 - 0.4) / 4)
    occupancy[42], occupancy[43] = 1, 3
    assert loop.residual_ps(occupancy, LINEAR, 10.6) == pytest.approx((0.6 - 3 * 0.4) / 4)


def test_residual_of_bad_tables_fails():
    with pytest.raises(loop.LoopError):
        loop.residual_ps(np.zeros(64), LINEAR, 0.0)
    with pytest.raises(loop.LoopError):
        loop.residual_ps(np.ones(64), LINEAR[:63], 0.0)
    with pytest.raises(loop.LoopError):
        loop.residual_ps(np.ones(64), [math.nan] * 64, 0.0)


def test_convergence_is_within_one_code_on_average():
    occupancy = np.zeros(64)
    occupancy[40] = 1
    occupancy[42] = 1
    assert loop.mean_code(occupancy) == pytest.approx(41.0)
    assert loop.converged(occupancy, 42)
    assert loop.converged(occupancy, 40)
    assert not loop.converged(occupancy, 43)
    assert loop.within_one(occupancy, 41) == pytest.approx(1.0)
    assert loop.within_one(occupancy, 42) == pytest.approx(0.5)


def test_update_sign():
    assert loop.update_sign_right(1, 32, 42)
    assert not loop.update_sign_right(-1, 32, 42)
    assert loop.update_sign_right(-1, 32, 22)
    assert not loop.update_sign_right(1, 32, 22)
    assert not loop.update_sign_right(0, 32, 42)
    with pytest.raises(loop.LoopError):
        loop.update_sign_right(1, 32, 32)


def test_run_away_and_rails():
    assert not loop.ran_away(41.5, 42, 32, 42)
    assert not loop.ran_away(32.0, 32, 32, 42)
    assert loop.ran_away(29.5, 32, 32, 42)
    assert loop.ran_away(32.0, 45, 32, 42)
    assert loop.ran_away(44.5, 44, 32, 42)
    assert not loop.ran_away(30.5, 31, 42, 32)
    assert loop.ran_away(29.0, 29, 42, 32)
    assert loop.reached_rail(0, 40, 32)
    assert loop.reached_rail(10, 63, 32)
    assert not loop.reached_rail(0, 5, 0)
    assert not loop.reached_rail(1, 62, 32)


def interleaved(skew, frequency=90e6, rate=200e6, count=1 << 14, amplitude=0.5):
    m = np.arange(count // 2)
    period = 2 / rate
    samples = np.empty(count)
    samples[0::2] = amplitude * np.sin(2 * np.pi * frequency * m * period + 0.3)
    samples[1::2] = amplitude * np.sin(2 * np.pi * frequency * (m * period + period / 2 + skew) + 0.3)
    return samples


def test_image_of_a_known_skew():
    # the image of a skew tau is (omega tau / 2) of the carrier
    for skew in (1e-12, 2e-12, -1e-12):
        expected = 20 * math.log10(2 * math.pi * 90e6 * abs(skew) / 2)
        assert loop.image_dbc(interleaved(skew), 90e6, 200e6) == pytest.approx(expected, abs=0.05)
    assert loop.image_dbc(interleaved(2e-12), 90e6, 200e6) - loop.image_dbc(interleaved(1e-12), 90e6, 200e6) \
        == pytest.approx(6.02, abs=0.05)


def test_image_without_skew_is_low_and_amplitude_is_right():
    assert loop.image_dbc(interleaved(0.0), 90e6, 200e6) < -120
    assert loop.tone_amplitude(interleaved(0.0), 90e6, 200e6) == pytest.approx(0.5, rel=1e-3)


def test_spectrum_inputs_that_fail():
    with pytest.raises(loop.LoopError):
        loop.image_dbc(interleaved(1e-12)[:100], 90e6, 200e6)
    with pytest.raises(loop.LoopError):
        loop.image_dbc(interleaved(1e-12), 50e6, 200e6)
    with pytest.raises(loop.LoopError):
        loop.image_dbc(interleaved(1e-12), 120e6, 200e6)
    bad = interleaved(1e-12)
    bad[5] = math.nan
    with pytest.raises(loop.LoopError):
        loop.image_dbc(bad, 90e6, 200e6)
