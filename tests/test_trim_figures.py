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
    figures = trim_post.figures(moments, steps)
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
    figures = trim_post.figures(moments_from(steps), steps)
    assert figures["step_min_ps"] == pytest.approx(0.7)
    assert figures["step_max_ps"] == pytest.approx(1.9)


def test_a_code_that_moves_the_wrong_way_gives_a_negative_step():
    steps = np.full(63, 1e-12)
    steps[39] = -1e-12
    assert trim_post.figures(moments_from(steps), steps)["step_min_ps"] == pytest.approx(-1.0)
    reversed_word = trim_post.figures(moments_from(steps)[::-1], -steps[::-1])
    assert reversed_word["range_above_ps"] < 0 and reversed_word["range_below_ps"] < 0


def test_wrong_code_count_fails():
    with pytest.raises(ValueError):
        trim_post.figures(np.zeros(63), np.zeros(62))
    with pytest.raises(ValueError):
        trim_post.figures(np.zeros(64), np.zeros(64))


def write_sweep(path, offsets, drift=0.0, count=64, ahead=None):
    """A trim record: channel 0 samples at 8 ns, channel 1 at 3 ns plus its offset per code.

    The copy one code ahead takes offsets[code + 1] (the last code at the end) unless
    ahead gives its offsets. Every edge is a smooth step 20 ps wide, sampled every
    2 ps around it.
    """
    period = trim_post.PERIOD
    if ahead is None:
        ahead = [offsets[min(code + 1, len(offsets) - 1)] for code in range(len(offsets))]
    edges_of = {name: ([], []) for name in ("phi0", "phi1", "gate0", "gate1", "next0", "next1")}
    for index in range(count + 5):
        for channel, phase in ((0, 8e-9), (1, 3e-9)):
            code = index - 5
            moment = index * period + phase + drift * index * period
            shift = {"gate": 0.0, "next": 0.0}
            if channel == 1 and 0 <= code < len(offsets):
                shift = {"gate": offsets[code], "next": ahead[code]}
            for name, lead, copy in ((f"gate{channel}", 0.0, "gate"),
                                     (f"phi{channel}", 100e-12, "gate"),
                                     (f"next{channel}", 0.0, "next")):
                edges_of[name][0].append(moment + shift[copy] - lead)
                edges_of[name][1].append(moment + shift[copy] - lead + 5.17e-9)
    moments = np.concatenate([np.concatenate(pair) for pair in edges_of.values()])
    fine = (moments[:, None] + np.arange(-100e-12, 100e-12, 2e-12)[None, :]).ravel()
    axis = np.unique(np.concatenate([np.arange(0, moments.max() + 1e-9, 1e-9), fine]))
    axis = axis[axis >= 0]

    def smooth(center):
        return 0.5 * (1 + np.tanh((axis[:, None] - np.asarray(center)[None, :]) / 10e-12)).sum(1)

    columns = []
    for name, high in (("phi0", 1.8), ("phi1", 1.8), ("gate0", 2.6), ("gate1", 2.6),
                       ("next0", 2.6), ("next1", 2.6)):
        falls, rises = edges_of[name]
        columns.append(high * (1 - smooth(falls) + smooth(rises)))
    names = ("time v(phi0) v(phi1) v(xdut.xchannel0.xswitchp.gate) v(xdut.xchannel1.xswitchp.gate) "
             "v(xnext.xchannel0.xswitchp.gate) v(xnext.xchannel1.xswitchp.gate)")
    np.savetxt(path, np.column_stack([axis, *columns]), header=names, comments="")


def test_instants_follow_channel_1_against_channel_0(tmp_path):
    offsets = -np.arange(64) * 1.1e-12
    path = tmp_path / "trim.txt"
    write_sweep(path, offsets)
    moments, steps, gap = trim_post.instants(path, 1.8)
    assert moments - moments[0] == pytest.approx(offsets, abs=1e-15)
    assert steps * 1e12 == pytest.approx(np.full(63, 1.1), abs=1e-3)
    figures = trim_post.figures(moments, steps)
    assert figures["step_min_ps"] == pytest.approx(1.1, abs=1e-3)
    assert figures["range_above_ps"] == pytest.approx(31 * 1.1, abs=1e-3)
    assert gap * 1e12 == pytest.approx(170 - 63 * 1.1, abs=0.05)


def test_common_drift_of_both_channels_drops_out(tmp_path):
    offsets = -np.arange(64) * 1.1e-12
    path = tmp_path / "trim.txt"
    write_sweep(path, offsets, drift=1e-4)
    _, steps, _ = trim_post.instants(path, 1.8)
    assert steps * 1e12 == pytest.approx(np.full(63, 1.1), abs=0.01)


def test_steps_come_from_the_copy_ahead_in_the_same_period(tmp_path):
    offsets = -np.arange(64) * 1.1e-12
    ahead = [offsets[min(code + 1, 63)] - 0.3e-12 for code in range(64)]
    path = tmp_path / "trim.txt"
    write_sweep(path, offsets, ahead=ahead)
    _, steps, _ = trim_post.instants(path, 1.8)
    assert steps * 1e12 == pytest.approx(np.full(63, 1.4), abs=1e-3)


def test_a_copy_behind_reads_negative_steps(tmp_path):
    offsets = -np.arange(64) * 1.1e-12
    behind = [offsets[max(code - 1, 0)] for code in range(64)]
    path = tmp_path / "trim.txt"
    write_sweep(path, offsets, ahead=behind)
    _, steps, _ = trim_post.instants(path, 1.8)
    assert steps[1:] * 1e12 == pytest.approx(np.full(62, -1.1), abs=1e-3)


def test_a_record_without_the_copy_fails(tmp_path):
    path = tmp_path / "trim.txt"
    write_sweep(path, -np.arange(64) * 1e-12)
    lines = path.read_text().splitlines()
    kept = [" ".join(line.split()[:5]) for line in lines]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError):
        trim_post.instants(path, 1.8)


def test_a_missing_code_fails(tmp_path):
    path = tmp_path / "trim.txt"
    write_sweep(path, -np.arange(63) * 1e-12, count=63)
    with pytest.raises(ValueError):
        trim_post.instants(path, 1.8)
