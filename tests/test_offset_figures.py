import importlib.util
import pathlib

import numpy as np
import pytest

from measure import waves

spec = importlib.util.spec_from_file_location(
    "offset_post", pathlib.Path(__file__).resolve().parent.parent / "benches" / "offset_post.py")
offset_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_post)

VDD = 1.8
PERIOD = 10e-9
FIRST = 6e-9
STEP0 = 12e-3
CYCLES = offset_post.WARMUP + offset_post.DECISIONS


def search(offset, inverted=False):
    """Inputs and decisions of the bench's search for a comparator that flips at offset."""
    inputs, decided = [], []
    level = 0.0
    for cycle in range(CYCLES):
        high = level > offset
        inputs.append(level)
        decided.append(high != inverted)
        if cycle >= offset_post.WARMUP and cycle < CYCLES - 1:
            level += (-1 if decided[-1] else 1) * STEP0 / 2 ** (cycle - offset_post.WARMUP)
    return np.array(inputs), np.array(decided)


def record(inputs, decided, pedestal=0.5e-3, step=5e-12):
    """Waveforms of a search: phi falls at each sample, the clock fires 0.8 ns later."""
    time = np.arange(0, FIRST + CYCLES * PERIOD, step)
    phase = (time - FIRST + PERIOD) % PERIOD
    phi = np.where((phase > 5e-9) | (time < FIRST - 5e-9), VDD, 0.0)
    phi[time < 1e-9] = 0.0
    fire = np.where((phase > 0.8e-9) & (phase < 5e-9) & (time > FIRST), VDD, 0.0)
    # cycle k holds its input from 4.5 ns before to 4.5 ns after its sample
    index = np.clip(np.floor((time - FIRST + 5.5e-9) / PERIOD).astype(int), 0, CYCLES - 1)
    step_node = inputs[index]
    decision_index = np.clip(np.floor((time - FIRST - 1.5e-9) / PERIOD).astype(int), -1,
                             CYCLES - 1)
    sign = np.where(decision_index >= 0, decided[np.maximum(decision_index, 0)] * VDD, 0.0)
    holdp = 0.8 + (step_node + pedestal) / 2
    holdn = 0.8 - (step_node + pedestal) / 2
    return {"time": time, "v(phi)": phi, "v(sign)": sign, "v(step)": step_node,
            "v(holdp)": holdp, "v(holdn)": holdn, "v(xchannel.xcompare.clkc)": fire}


def write(folder, run, leave_out=()):
    names = [name for name in run if name != "time" and name not in leave_out]
    data = np.column_stack([run["time"]] + [run[name] for name in names])
    np.savetxt(folder / "offset.txt", data, header=" ".join(["time"] + names), comments="")


def figures(capsys, folder):
    offset_post.main(folder, VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("offset", [-2.3e-3, 7.05e-3, -19.4e-3])
def test_known_offset_and_its_sign(tmp_path, capsys, offset):
    write(tmp_path, record(*search(offset)))
    found = figures(capsys, tmp_path)
    assert found["offset_bracket_mv"] == pytest.approx(STEP0 / 64 * 1e3, abs=1e-9)
    assert abs(found["offset_mv"] - offset * 1e3) <= STEP0 / 128 * 1e3 + 1e-9
    assert found["comparator_offset_mv"] == pytest.approx(found["offset_mv"] + 0.5, abs=2e-4)


def test_bracket_is_the_same_in_both_orders():
    inputs = np.array([0.0, -3e-3, -1e-3, -2e-3, 2e-3])
    decided = np.array([True, False, True, False, True])
    low, high = offset_post.bracket(inputs, decided)
    back_low, back_high = offset_post.bracket(inputs[::-1], decided[::-1])
    assert (inputs[low], inputs[high]) == (-2e-3, -1e-3)
    assert (inputs[::-1][back_low], inputs[::-1][back_high]) == (-2e-3, -1e-3)


def test_inverted_decisions_fail(tmp_path, capsys):
    write(tmp_path, record(*search(-2.3e-3, inverted=True)))
    with pytest.raises(offset_post.OffsetError):
        figures(capsys, tmp_path)


def test_offset_outside_the_search_fails(tmp_path, capsys):
    write(tmp_path, record(*search(30e-3)))
    with pytest.raises(offset_post.OffsetError, match="outside"):
        figures(capsys, tmp_path)


def test_missing_vector_or_edge_fails(tmp_path, capsys):
    run = record(*search(1e-3))
    write(tmp_path, run, leave_out=("v(sign)",))
    with pytest.raises(waves.WaveError):
        figures(capsys, tmp_path)
    short = {name: value[run["time"] < FIRST + (CYCLES - 1.5) * PERIOD] for name, value in run.items()}
    write(tmp_path, short)
    with pytest.raises(offset_post.OffsetError, match="edges"):
        figures(capsys, tmp_path)


def test_undecided_sign_fails(tmp_path, capsys):
    run = record(*search(1e-3))
    run["v(sign)"] = np.full_like(run["time"], VDD / 2)
    write(tmp_path, run)
    with pytest.raises(offset_post.OffsetError, match="settled"):
        figures(capsys, tmp_path)
