#!/usr/bin/env python3
"""Prints the simulation time of each bench of the last signoff run of each configuration.

ngspice runs on one thread, so a deck run's wall time is its CPU time on an idle core;
the frontend bench prints its own CPU time, children included.
"""
import pathlib
import re
import sys

OWN = re.compile(r"^# (\w+) cpu ([0-9.]+) min")


def point_minutes(point):
    command = point / "command.log"
    if command.is_file():
        for line in command.read_text(errors="replace").splitlines():
            found = OWN.match(line)
            if found:
                return float(found.group(2)), "cpu"
        start = point / "command.log.cmd"
        return (command.stat().st_mtime - start.stat().st_mtime) / 60, "wall"
    log, deck = point / "run.log", point / "run.sp"
    if log.is_file() and deck.is_file():
        return (log.stat().st_mtime - deck.stat().st_mtime) / 60, "wall"
    return None


def main(configs):
    found = False
    for config in configs:
        name = pathlib.Path(config).stem
        spec = pathlib.Path("build/signoff") / name / "spec"
        if not spec.is_dir():
            print(f"{name}: no spec runs under {spec}")
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            points = [point_minutes(point) for point in sorted(bench.iterdir()) if point.is_dir()]
            points = [point for point in points if point]
            if not points:
                continue
            found = True
            total = sum(minutes for minutes, _ in points)
            kinds = "/".join(sorted({kind for _, kind in points}))
            print(f"{name} {bench.name}: {len(points)} runs, {total:.1f} min ({kinds}), "
                  f"longest {max(minutes for minutes, _ in points):.1f} min")
    if not found:
        print("cpu report: no bench runs found", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
