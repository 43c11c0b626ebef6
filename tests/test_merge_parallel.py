import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import merge_parallel  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"
TOOL = ROOT / "tools" / "merge_parallel.py"


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_and_copies_merge_to_the_known_netlist():
    text, before, after = merge_parallel.convert((CASES / "fingers.spice").read_text())
    assert text == (CASES / "fingers_merged.spice").read_text()
    assert (before, after) == (11, 6)


def test_junction_areas_stay_on_their_nets():
    text, _, _ = merge_parallel.convert((CASES / "fingers.spice").read_text())
    pair = device_lines(text)[0].split()
    params = dict(word.split("=") for word in pair if "=" in word)
    # four fingers: 2.9 um2 on outp, 4.35 um2 on the tail, given per copy
    assert float(params["ad"]) * 4 == pytest.approx(2.9)
    assert float(params["as"]) * 4 == pytest.approx(4.35)
    assert pair[1:5] == ["outp", "inp", "tail", "vss"]


def test_devices_differing_in_nets_model_or_size_stay_apart():
    text, before, after = merge_parallel.convert((CASES / "distinct.spice").read_text())
    assert before == after == 10
    assert "m=" not in text


def test_merging_twice_changes_nothing():
    once, _, _ = merge_parallel.convert((CASES / "fingers.spice").read_text())
    twice, before, after = merge_parallel.convert(once)
    assert twice == once
    assert (before, after) == (11, 6)


def test_parallel_resistors_and_capacitors_are_kept_as_drawn():
    text, _, _ = merge_parallel.convert((CASES / "fingers.spice").read_text())
    devices = device_lines(text)
    assert "X8 tail vss vss sky130_fd_pr__res_high_po_5p73 l=10.2" in devices
    assert "X9 vss tail vss sky130_fd_pr__res_high_po_5p73 l=10.2" in devices
    assert sum(line.startswith("Cw") for line in text.splitlines()) == 3


def test_sizes_in_metres_stay_apart():
    text = (".subckt a d g s b\n"
            "X0 d g s b sky130_fd_pr__nfet_01v8 w=1e-06 l=1.5e-07\n"
            "X1 d g s b sky130_fd_pr__nfet_01v8 w=1e-06 l=1.8e-07\n"
            "X2 d g s b sky130_fd_pr__nfet_01v8 w=1e-06 l=1.5e-07\n"
            ".ends a\n")
    merged, before, after = merge_parallel.convert(text)
    assert (before, after) == (3, 2)
    assert "l=1.8e-07" in merged


def test_parallel_copies_are_counted_with_their_multiplier():
    text = (".subckt a d g s b\n"
            "X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 m=3\n"
            "X1 s g d b sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6\n"
            ".ends a\n")
    merged, before, after = merge_parallel.convert(text)
    assert (before, after) == (4, 1)
    assert device_lines(merged)[0].endswith("m=4 mult=4")


@pytest.mark.parametrize("line, message", [
    ("X9 outp inp", "at least two nets and a model"),
    ("X9 outp inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2x", "not a number"),
    ("X9 outp inp tail vss sky130_fd_pr__nfet_01v8 w=5", "four nets, w and l"),
    ("X9 outp inp tail sky130_fd_pr__nfet_01v8 w=5 l=0.25", "four nets, w and l"),
    ("X9 outp w=5 inp tail vss sky130_fd_pr__nfet_01v8 l=0.25", "parameters before the model"),
    ("Cw9 outp vss", "two nets and a value"),
    ("Q9 outp inp tail npn", "cannot read"),
])
def test_a_garbled_line_fails(line, message):
    text = (CASES / "fingers.spice").read_text().replace(".ends pair", line + "\n.ends pair")
    with pytest.raises(merge_parallel.NetlistError, match=message):
        merge_parallel.convert(text)


def test_a_netlist_without_its_end_fails():
    text = (CASES / "fingers.spice").read_text().replace(".ends pair\n", "")
    with pytest.raises(merge_parallel.NetlistError, match="no complete"):
        merge_parallel.convert(text)


def test_command_writes_the_merged_netlist_and_fails_on_a_missing_one(tmp_path):
    target = tmp_path / "merged" / "pair.spice"
    done = subprocess.run([sys.executable, str(TOOL), str(CASES / "fingers.spice"), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert target.read_text() == (CASES / "fingers_merged.spice").read_text()
    missing = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.spice"), str(target)],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    assert "merge_parallel" in missing.stderr
