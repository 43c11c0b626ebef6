import importlib.util
import pathlib
import re
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, slow_sdc="slow.sdc", fast_sdc="fast.sdc", log="route_clean.log", drc=None):
    """A flow work folder as flow/run.sh leaves it, from the report excerpts."""
    logs = tmp_path / "logs" / flow.RUN
    reports = tmp_path / "reports" / flow.RUN
    timing = tmp_path / "timing"
    for folder in (logs, reports, timing):
        folder.mkdir(parents=True)
    shutil.copy(CASES / log, logs / "5_2_route.log")
    if drc is None:
        (reports / "5_route_drc.rpt").write_text("")
    else:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"{corner}.rpt", timing / f"{corner}.rpt")
    shutil.copy(CASES / slow_sdc, timing / "slow.sdc")
    shutil.copy(CASES / fast_sdc, timing / "fast.sdc")
    return tmp_path


# timing reports

def test_timing_known_answer():
    slow = flow.timing(case("slow.rpt"), "slow")
    assert slow["setup"] == pytest.approx(-0.1678)
    assert slow["hold"] == pytest.approx(0.4514)
    assert slow["cells"] == 2396
    assert slow["area"] == pytest.approx(21441.8)
    assert slow["die"] == pytest.approx([191.93, 191.93])
    fast = flow.timing(case("fast.rpt"), "fast")
    assert fast["setup"] == pytest.approx(2.7594)
    assert fast["hold"] == pytest.approx(0.2035)


def test_timing_swapped_corner_fails():
    with pytest.raises(flow.FlowError, match="loaded"):
        flow.timing(case("slow.rpt").replace("corner slow", "corner fast"), "fast")
    with pytest.raises(flow.FlowError, match="corner"):
        flow.timing(case("slow.rpt"), "fast")


def test_timing_two_libraries_fail():
    text = case("slow.rpt").replace(
        "library sky130_fd_sc_hd__ss_100C_1v60",
        "library sky130_fd_sc_hd__ss_100C_1v60\nlibrary sky130_fd_sc_hd__ff_n40C_1v95")
    with pytest.raises(flow.FlowError, match="alone"):
        flow.timing(text, "slow")


@pytest.mark.parametrize("old, new", [
    ("setup_slack_ns -0.1678", "setup_slack_ns n/a"),
    ("hold_slack_ns 0.4514", "hold_slack_ns"),
    ("hold_slack_ns 0.4514\n", ""),
    ("die_um 191.93 191.93", "die_um 191.93"),
    ("check_setup_warnings 0\n", ""),
])
def test_timing_garbled_or_missing_line_fails(old, new):
    text = case("slow.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.timing(text.replace(old, new), "slow")


def test_timing_check_setup_warnings_fail():
    text = case("slow.rpt").replace("check_setup_warnings 0", "check_setup_warnings 3")
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.timing(text, "slow")


# derates

def test_derate_known_answer():
    assert flow.derate_pct(case("slow.sdc")) == pytest.approx(5)


def test_derate_mixed_takes_smallest():
    # cell early 5%, net early 3%, cell late 5%, 2% on data and 3% on one instance
    assert flow.derate_pct(case("mixed_derate.sdc")) == pytest.approx(2)


@pytest.mark.parametrize("early, late, expected", [
    ("0.9700", "1.0500", 3),
    ("0.9500", "1.0300", 3),
    ("0.9000", "1.0500", 5),
    ("0.9500", "1.1000", 5),
])
def test_derate_unequal_early_and_late(early, late, expected):
    text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow.derate_pct(text) == pytest.approx(expected)


def test_derate_cells_only_counts_zero():
    text = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    assert flow.derate_pct(text) == 0


def test_derate_none_counts_zero():
    assert flow.derate_pct(case("slow.sdc").replace("set_timing_derate", "# none")) == 0


def test_derate_garbled_line_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct("set_timing_derate -early\n")
    with pytest.raises(flow.FlowError):
        flow.derate_pct("set_timing_derate 0.95 1.05\n")


# route

def test_route_clean():
    assert flow.route_violations(case("route_clean.log"), "") == 0


def test_route_violations_known_answer():
    assert flow.route_violations(case("route_dirty.log"), case("route_dirty_drc.rpt")) == 3


def test_route_report_disagreeing_with_log_fails():
    with pytest.raises(flow.FlowError, match="lists"):
        flow.route_violations(case("route_dirty.log"), "")
    with pytest.raises(flow.FlowError, match="lists"):
        flow.route_violations(case("route_clean.log"), case("route_dirty_drc.rpt"))


def test_route_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="no violation"):
        flow.route_violations(case("route_dirty.log"), "something else\n")


def test_route_log_without_count_or_end_fails():
    log = case("route_clean.log")
    with pytest.raises(flow.FlowError, match="count"):
        flow.route_violations(log.replace("Number of violations", "Number of shapes"), "")
    with pytest.raises(flow.FlowError, match="finish"):
        flow.route_violations(log.replace("Complete detail routing", "Stopped"), "")


# whole work folder

def test_figures_known_answer(tmp_path):
    lines = flow.figures(work_folder(tmp_path))
    assert lines == [
        "route_violations = 0",
        "derate_pct = 5",
        "setup_slack_slow_ns = -0.1678",
        "hold_slack_slow_ns = 0.4514",
        "setup_slack_fast_ns = 2.7594",
        "hold_slack_fast_ns = 0.2035",
        "# 2396 cells without fill, tap and decap, 21442 um^2",
        "# die 191.93 um x 191.93 um",
    ]


@pytest.mark.parametrize("slow_sdc, fast_sdc", [
    ("slow.sdc", "mixed_derate.sdc"),
    ("mixed_derate.sdc", "fast.sdc"),
])
def test_figures_derate_is_the_smaller_corner(tmp_path, slow_sdc, fast_sdc):
    lines = flow.figures(work_folder(tmp_path, slow_sdc=slow_sdc, fast_sdc=fast_sdc))
    assert "derate_pct = 2" in lines


def test_figures_route_violations(tmp_path):
    lines = flow.figures(work_folder(tmp_path, log="route_dirty.log", drc="route_dirty_drc.rpt"))
    assert lines[0] == "route_violations = 3"


@pytest.mark.parametrize("missing", [
    "timing/fast.rpt", "timing/slow.sdc", "logs/sky130hd/skew_detector/base/5_2_route.log",
    "reports/sky130hd/skew_detector/base/5_route_drc.rpt",
])
def test_missing_report_fails(tmp_path, capsys, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(work)
    assert flow.main([str(work)]) == 1
    assert "missing" in capsys.readouterr().err


def test_corners_counting_different_cells_fail(tmp_path):
    work = work_folder(tmp_path)
    fast = work / "timing" / "fast.rpt"
    fast.write_text(fast.read_text().replace("cells 2396", "cells 2395"))
    with pytest.raises(flow.FlowError, match="different cells"):
        flow.figures(work)


def test_main_prints_figures_and_cpu(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path)), "--run-cpu"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "route_violations = 0"
    assert re.fullmatch(r"# flow cpu \d+\.\d\d min", out[-1])
