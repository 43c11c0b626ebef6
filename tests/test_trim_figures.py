import importlib.util
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "trim_post", pathlib.Path(__file__).resolve().parent.parent / "benches" / "trim_post.py")
trim_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_post)


def test_steps_and_ranges_in_trim_direction():
    steps = np.linspace(1.5e-12, 0.9e-12, 63)
    moments = 300e-12 - np.concatenate([[0], np.cumsum(steps)])
    figures = trim_post.figures(moments)
    assert figures["step_min_ps"] == pytest.approx(0.9)
    assert figures["step_max_ps"] == pytest.approx(1.5)
    assert figures["range_below_ps"] == pytest.approx(np.sum(steps[:32]) * 1e12)
    assert figures["range_above_ps"] == pytest.approx(np.sum(steps[32:]) * 1e12)


def moments_from(steps):
    return 300e-12 - np.concatenate([[0], np.cumsum(steps)])


@pytest.mark.parametrize("low, high", [(5, 50), (50, 5)])
def test_worst_steps_found_in_either_order(low, high):
    steps = np.full(63, 1.2e-12)
    steps[low], steps[high] = 0.7e-12, 1.9e-12
    figures = trim_post.figures(moments_from(steps))
    assert figures["step_min_ps"] == pytest.approx(0.7)
    assert figures["step_max_ps"] == pytest.approx(1.9)


def test_a_code_that_moves_the_wrong_way_gives_a_negative_step():
    steps = np.full(63, 1e-12)
    steps[39] = -1e-12
    assert trim_post.figures(moments_from(steps))["step_min_ps"] == pytest.approx(-1.0)
    reversed_word = trim_post.figures(moments_from(steps)[::-1])
    assert reversed_word["range_above_ps"] < 0 and reversed_word["range_below_ps"] < 0


def test_wrong_code_count_fails():
    with pytest.raises(ValueError):
        trim_post.figures(np.zeros(63))
