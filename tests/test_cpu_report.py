import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cpu"

spec = importlib.util.spec_from_file_location("cpu_report", ROOT / "tools" / "cpu_report.py")
cpu_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_report)


def test_deck_and_command_lines():
    assert cpu_report.deck_minutes((CASES / "deck_run.log").read_text()) == pytest.approx(1.55)
    assert cpu_report.command_minutes(
        (CASES / "frontend_command.log").read_text()) == pytest.approx(78.4)


@pytest.mark.parametrize("case, reader", [
    ("deck_run_without_cpu.log", "deck_minutes"),
    ("deck_run_garbled.log", "deck_minutes"),
    ("frontend_command_without_cpu.log", "command_minutes"),
    ("frontend_command_garbled.log", "command_minutes"),
])
def test_a_missing_or_garbled_cpu_line_fails(case, reader):
    with pytest.raises(cpu_report.ReportError):
        getattr(cpu_report, reader)((CASES / case).read_text())


def build(tmp_path, runs):
    """A signoff tree with one config, abbtrim, holding the given run logs."""
    for (bench, point, log), case in runs.items():
        folder = tmp_path / "abbtrim" / "spec" / bench / point
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / log)
    return tmp_path


def test_report_sums_every_bench(tmp_path):
    root = build(tmp_path, {
        ("frontend", "tt", "command.log"): "frontend_command.log",
        ("skew", "tt_sample_1", "run.log"): "deck_run.log",
        ("skew", "tt_sample_2", "run.log"): "deck_run.log",
    })
    lines, total = cpu_report.report(["signoff/abbtrim.toml"], root)
    assert total == pytest.approx(78.4 + 2 * 1.55)
    assert lines[0] == "abbtrim frontend: 1 runs, 78.4 CPU-min, longest 78.4"
    assert lines[1] == "abbtrim skew: 2 runs, 3.1 CPU-min, longest 1.6"
    assert lines[-1] == "total: 81.5 CPU-min"


def test_one_run_without_its_line_fails_the_report(tmp_path):
    root = build(tmp_path, {
        ("skew", "tt_sample_1", "run.log"): "deck_run.log",
        ("skew", "tt_sample_2", "run.log"): "deck_run_without_cpu.log",
    })
    with pytest.raises(cpu_report.ReportError, match="tt_sample_2"):
        cpu_report.report(["signoff/abbtrim.toml"], root)


def test_no_runs_fail_the_report(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(["signoff/abbtrim.toml"], tmp_path)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report([], tmp_path)
    (tmp_path / "abbtrim" / "spec" / "skew" / "tt").mkdir(parents=True)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(["signoff/abbtrim.toml"], tmp_path)
