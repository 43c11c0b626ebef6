import importlib.util
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LINEAR = [-(code - 32) * 1.0 for code in range(64)]


@pytest.fixture(scope="module")
def bench():
    # the block simulations are not needed to judge records
    stand_in = types.ModuleType("model_blocks")
    stand_in.BlocksBenchError = RuntimeError
    saved = sys.modules.get("model_blocks")
    sys.modules["model_blocks"] = stand_in
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    yield module
    if saved is None:
        del sys.modules["model_blocks"]
    else:
        sys.modules["model_blocks"] = saved


def record(final, first_direction, occupied, lowest=None, highest=None):
    occupancy = np.zeros(64, dtype=int)
    for code, count in occupied.items():
        occupancy[code] = count
    codes = list(occupied)
    return {"final": final, "first_step": 10, "first_direction": first_direction,
            "occupancy": occupancy, "lowest": min(codes) if lowest is None else lowest,
            "highest": max(codes) if highest is None else highest}


def test_parameter_file_order(bench):
    item = bench.case("x", "track", [(45e6, 0.5, 10.0)], 10.3, offsets=(1e-3, -2e-3), input_offset=0.08,
                      seed=5)
    numbers = [float(line) for line in bench.parameter_text(item, LINEAR, -0.02, 1.3e-4).split()]
    assert numbers[:64] == LINEAR
    assert numbers[64:] == [-0.02, 1.3e-4, 10.3, 0.08, 1e-3, -2e-3, 5.0, 1.0, 45e6, 0.5, 10.0]


def test_sign_case_judged_by_its_net_move(bench):
    item = bench.case("s", "sign", [(45e6, 0.5, 0.0)], 4.0)
    assert bench.judge(item, record(36, 1, {36: 5}), LINEAR)["sign_error"] == 0
    assert bench.judge(item, record(30, 1, {30: 5}), LINEAR)["sign_error"] == 1
    assert bench.judge(item, record(32, 0, {32: 5}), LINEAR)["sign_error"] == 1
    item = bench.case("s", "sign", [(45e6, 0.5, 0.0)], -4.0)
    assert bench.judge(item, record(28, -1, {28: 5}), LINEAR)["sign_error"] == 0
    assert bench.judge(item, record(34, 1, {34: 5}), LINEAR)["sign_error"] == 1


def test_track_case_residual_and_convergence(bench):
    item = bench.case("t", "track", [(45e6, 0.5, 0.0)], 10.3)
    verdict = bench.judge(item, record(42, 1, {42: 3, 43: 1}), LINEAR)
    assert verdict["best"] == 42 and verdict["unconverged"] == 0 and verdict["sign_error"] == 0
    assert verdict["residual"] == pytest.approx((3 * 0.3 - 0.7) / 4)
    verdict = bench.judge(item, record(40, -1, {40: 4}), LINEAR)
    assert verdict["unconverged"] == 1 and verdict["sign_error"] == 1


def test_hold_case_runs_away_only_when_it_settles_away(bench):
    item = bench.case("h", "hold", [(45e6, 0.5, 0.0)], 10.3, start=32)
    # an excursion that a restore took back
    assert bench.judge(item, record(32, -1, {32: 4}, lowest=27), LINEAR)["runaway"] == 0
    assert bench.judge(item, record(27, -1, {27: 4}), LINEAR)["runaway"] == 1
    assert bench.judge(item, record(32, -1, {32: 4}, lowest=0), LINEAR)["runaway"] == 1


def test_rail_case_fails_only_at_a_rail(bench):
    item = bench.case("r", "rail", [(5.1e6, 0.5, 0.0)], 5.0, start=32)
    assert bench.judge(item, record(21, -1, {21: 4}), LINEAR)["runaway"] == 0
    assert bench.judge(item, record(21, -1, {21: 4}, lowest=0), LINEAR)["runaway"] == 1
    assert bench.judge(item, record(60, 1, {60: 4}, highest=63), LINEAR)["runaway"] == 1


def test_unknown_kind_fails(bench):
    item = bench.case("u", "other", [(45e6, 0.5, 0.0)], 1.0)
    with pytest.raises(bench.BenchError):
        bench.judge(item, record(32, 0, {32: 1}), LINEAR)


def test_case_list_covers_the_plan(bench):
    listed = bench.cases(3e-3)
    names = [item["name"] for item in listed]
    assert len(names) == len(set(names))
    kinds = {item["kind"] for item in listed}
    assert kinds == {"sign", "track", "acquire", "hold", "small", "rail"}
    assert {item["start"] for item in listed if item["kind"] == "acquire"} == {0, 63}
    assert any(item["skew"] > 0 for item in listed if item["kind"] == "sign")
    assert any(item["skew"] < 0 for item in listed if item["kind"] == "sign")
    assert sum(1 for item in listed if item["capture"]) == 2
