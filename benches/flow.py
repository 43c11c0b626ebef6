#!/usr/bin/env python3
"""flow figures: route violations, derate and worst slack of skew_detector at slow and fast."""
import argparse
import pathlib
import re
import resource
import sys

RUN = pathlib.Path("sky130hd") / "skew_detector" / "base"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(ValueError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def route_violations(log, report):
    """Violations left by the detailed router.

    The count is the router's last 'Number of violations' line, and the DRC report
    it wrote must list exactly as many.
    """
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.M)
    if not counts:
        raise FlowError("route log: no violation count")
    if "Complete detail routing" not in log:
        raise FlowError("route log: detailed routing did not finish")
    count = int(counts[-1])

    listed = len(re.findall(r"^violation type:", report, re.M))
    if report.strip() and not listed:
        raise FlowError("route DRC report: no violation could be read")
    if listed != count:
        raise FlowError(f"route DRC report lists {listed} violations, the log {count}")
    return count


def derate_pct(sdc):
    """Smallest derate, in percent, of cell and net delays, early and late, in a written SDC.

    A line without -cell_delay, -net_delay or -cell_check covers cell and net delays.
    A kind with no derate counts as 0%.
    """
    smallest = {(kind, edge): None for kind in ("cell_delay", "net_delay") for edge in ("early", "late")}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        edges = flags & {"early", "late"}
        if len(values) != 1 or len(edges) != 1:
            raise FlowError(f"derate line not understood: {line.strip()}")
        factor = float(values[0])
        edge = edges.pop()
        amount = 1 - factor if edge == "early" else factor - 1
        kinds = flags & {"cell_delay", "net_delay", "cell_check"} or {"cell_delay", "net_delay"}
        for kind in kinds & {"cell_delay", "net_delay"}:
            known = smallest[(kind, edge)]
            smallest[(kind, edge)] = amount if known is None else min(known, amount)
    return round(100 * min(0.0 if amount is None else amount for amount in smallest.values()), 6)


def timing(report, corner):
    """Worst setup and hold slack (ns), cell count, cell area and die of one corner's report."""
    fields = {}
    libraries = []
    for line in report.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "library":
            libraries.append(" ".join(words[1:]))
        else:
            fields[words[0]] = words[1:]

    if fields.get("corner") != [corner]:
        raise FlowError(f"{corner} report: corner line missing or wrong")
    if libraries != [CORNERS[corner]]:
        raise FlowError(f"{corner} report: loaded {libraries}, not {CORNERS[corner]} alone")

    def number(name, count=1):
        words = fields.get(name)
        if words is None or len(words) != count or not all(re.fullmatch(NUMBER, word) for word in words):
            raise FlowError(f"{corner} report: {name} missing or garbled")
        values = [float(word) for word in words]
        return values[0] if count == 1 else values

    warnings = number("check_setup_warnings")
    if warnings:
        raise FlowError(f"{corner} report: check_setup gave {int(warnings)} warnings")
    return {
        "setup": number("setup_slack_ns"),
        "hold": number("hold_slack_ns"),
        "cells": int(number("cells")),
        "area": number("cell_area_um2"),
        "die": number("die_um", 2),
    }


def figures(work):
    work = pathlib.Path(work)
    logs = work / "logs" / RUN
    reports = work / "reports" / RUN
    lines = [f"route_violations = {route_violations(read(logs / '5_2_route.log'), read(reports / '5_route_drc.rpt'))}"]

    derates = [derate_pct(read(work / "timing" / f"{corner}.sdc")) for corner in CORNERS]
    lines.append(f"derate_pct = {min(derates):g}")

    corners = {corner: timing(read(work / "timing" / f"{corner}.rpt"), corner) for corner in CORNERS}
    for corner, result in corners.items():
        lines.append(f"setup_slack_{corner}_ns = {result['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {result['hold']:.4f}")

    slow = corners["slow"]
    if any(result["cells"] != slow["cells"] for result in corners.values()):
        raise FlowError("the corners' reports count different cells")
    lines.append(f"# {slow['cells']} cells without fill, tap and decap, {slow['area']:.0f} um^2")
    lines.append(f"# die {slow['die'][0]:.2f} um x {slow['die'][1]:.2f} um")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder")
    parser.add_argument("--run-cpu", action="store_true",
                        help="also print the CPU time, user and system, of this process and every child it waited for")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.work)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if args.run_cpu:
        # flow/run.sh execs this script, and a process keeps its children's usage across exec
        used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        seconds = sum(usage.ru_utime + usage.ru_stime for usage in used)
        print(f"# flow cpu {seconds / 60:.2f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
