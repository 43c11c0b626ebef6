import pathlib

import numpy as np
import pytest

from measure import stress

CELLS = pathlib.Path(__file__).parent / "cases" / "stress_cells.spice"
POINTS = 11


def level(value, spike=None, at=None):
    wave = np.full(POINTS, value)
    if spike is not None:
        wave[at] = spike
    return wave


def voltages():
    return {"vss": level(0.0), "vdd": level(1.8), "out": level(0.3), "nctl": level(0.8),
            "big": level(5.0), "ctl": level(1.0, 2.3, 3), "mid": level(0.5, -0.3, 6)}


def found_in(cell, window=None):
    devices = stress.thin_devices(stress.read_subcircuits(CELLS), cell)
    window = np.ones(POINTS, dtype=bool) if window is None else window
    return stress.worst(devices, voltages(), window)


def check(entry, volts, instance, first, second):
    assert entry[0] == pytest.approx(volts, abs=1e-12)
    assert entry[1:] == (instance, first, second)


def test_known_answer_and_thick_oxide_left_out():
    found = found_in("cell")
    check(found["gate-drain"], 2.0, "xn", "ctl", "out")
    check(found["gate-source"], 1.8, "xn", "ctl", "mid")
    check(found["drain-source"], 2.1, "xp", "mid", "vdd")
    check(found["bulk-drain"], 2.1, "xp", "vdd", "mid")
    check(found["bulk-source"], 0.5, "xn", "vss", "mid")
    oxide, junction = stress.figures(found)
    check(oxide, 2.1, "xp", "mid", "vdd")
    check(junction, 2.1, "xp", "vdd", "mid")


def test_window_limits_the_search():
    window = np.arange(POINTS) != 6
    oxide, _ = stress.figures(found_in("cell", window))
    check(oxide, 2.0, "xn", "ctl", "out")


def test_swapped_terminal_moves_the_stress():
    found = found_in("cell_swapped")
    check(found["gate-drain"], 1.8, "xn", "ctl", "mid")
    check(found["gate-source"], 2.0, "xn", "ctl", "out")


def test_worst_is_the_same_in_both_orders():
    forward, backward = found_in("cell"), found_in("cell_reversed")
    assert forward == backward
    assert stress.figures(dict(reversed(list(forward.items())))) == stress.figures(forward)


def test_ports_resolve_through_the_hierarchy():
    circuits = stress.read_subcircuits(CELLS)
    devices = stress.thin_devices(circuits, "cell")
    names = stress.vector_names(circuits, "xtop.xinner", devices)
    assert names == {"out": "v(output)", "ctl": "v(clock)", "mid": "v(xtop.xinner.mid)",
                     "vss": None, "nctl": "v(xtop.xinner.nctl)", "vdd": "v(supply)"}


def test_missing_node_fails():
    devices = stress.thin_devices(stress.read_subcircuits(CELLS), "cell")
    partial = voltages()
    del partial["mid"]
    with pytest.raises(stress.StressError, match="mid"):
        stress.worst(devices, partial, np.ones(POINTS, dtype=bool))


@pytest.mark.parametrize("cell", ["cell_unknown", "cell_ideal", "no_such_cell"])
def test_unknown_device_or_cell_fails(cell):
    with pytest.raises(stress.StressError):
        stress.thin_devices(stress.read_subcircuits(CELLS), cell)


def test_missing_netlist_and_instance_fail(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_subcircuits(tmp_path / "none.spice")
    circuits = stress.read_subcircuits(CELLS)
    with pytest.raises(stress.StressError):
        stress.instance_nets(circuits, "xtop.xother")
