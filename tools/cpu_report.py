#!/usr/bin/env python3
"""Prints the CPU time of each bench of the last signoff run of every configuration, and the sum."""
import pathlib
import re
import sys

# Command benches print their own line, children included. Every deck ends its control
# block with "shell ps -o cputimes=ngspice_cpu_seconds -p $$", because ngspice's rusage
# gives wall time only.
OWN = re.compile(r"^# \w+ cpu (\S+) min")
DECK = "ngspice_cpu_seconds"


class ReportError(ValueError):
    pass


def command_minutes(text):
    found = [OWN.match(line) for line in text.splitlines()]
    found = [match.group(1) for match in found if match]
    if not found:
        raise ReportError("no '# BENCH cpu N min' line")
    try:
        return float(found[-1])
    except ValueError:
        raise ReportError(f"unreadable CPU minutes {found[-1]!r}") from None


def deck_minutes(text):
    lines = [line.strip() for line in text.splitlines()]
    marks = [k for k, line in enumerate(lines) if line == DECK]
    if not marks:
        raise ReportError(f"no {DECK} line")
    value = lines[marks[-1] + 1] if marks[-1] + 1 < len(lines) else ""
    if not value.isdigit():
        raise ReportError(f"unreadable CPU seconds {value!r} under {DECK}")
    return int(value) / 60


def point_minutes(point):
    command, log = point / "command.log", point / "run.log"
    try:
        if command.is_file():
            return command_minutes(command.read_text(errors="replace"))
        if log.is_file():
            return deck_minutes(log.read_text(errors="replace"))
    except ReportError as error:
        raise ReportError(f"{point}: {error}") from None
    raise ReportError(f"{point}: neither command.log nor run.log")


def report(configs, root):
    """Lines of the report and the total CPU minutes; any run without its CPU time fails."""
    if not configs:
        raise ReportError("no configuration given")
    lines = []
    total = 0.0
    for config in configs:
        name = pathlib.Path(config).stem
        spec = pathlib.Path(root) / name / "spec"
        benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
        if not benches:
            raise ReportError(f"{name}: no bench runs under {spec}")
        for bench in benches:
            minutes = [point_minutes(point) for point in sorted(bench.iterdir()) if point.is_dir()]
            if not minutes:
                raise ReportError(f"{name} {bench.name}: no runs under {bench}")
            total += sum(minutes)
            lines.append(f"{name} {bench.name}: {len(minutes)} runs, {sum(minutes):.1f} CPU-min, "
                         f"longest {max(minutes):.1f}")
    lines.append(f"total: {total:.1f} CPU-min")
    return lines, total


def main(configs):
    try:
        lines, _ = report(configs, "build/signoff")
    except ReportError as error:
        print(f"cpu report failed: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
