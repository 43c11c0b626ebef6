#!/usr/bin/env python3
"""Merges parallel devices of an extracted netlist into one instance each.

Usage: merge_parallel.py EXTRACTED.spice MERGED.spice

Magic gives one device per drawn finger and per m copy. Transistors of one
model with the same length, the same finger width and the same nets (drain
and source in either order) become one instance with m and mult set to their
count. Resistors, capacitors and every other device are kept as they are:
the fixed-width poly resistors are wrappers around res_high_po in the kit's
combined models, and ngspice drops an m given to such a wrapper.
"""
import collections
import dataclasses
import pathlib
import re
import sys

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_")
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12, "mil": 25.4e-6}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict
    count: int
    line: str


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value, suffix = match.groups()
    return float(value) * SCALE[suffix.lower()] if suffix else float(value)


def parse_device(line, where):
    line = line.strip()
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if len(names) < 3:
        raise NetlistError(f"{where}: a device needs at least two nets and a model")
    if words[1 + len(names):] != params:
        raise NetlistError(f"{where}: parameters before the model")
    values = {}
    for word in params:
        key, _, text = word.partition("=")
        if not key or key.lower() in values:
            raise NetlistError(f"{where}: bad or repeated parameter '{word}'")
        values[key.lower()] = number(text, where)
    model = names[-1]
    if TRANSISTOR.match(model):
        if len(names) != 5 or not {"w", "l"} <= set(values):
            raise NetlistError(f"{where}: a transistor needs four nets, w and l")
    count = values.pop("m", 1.0)
    values.pop("mult", None)
    if count != int(count) or count < 1:
        raise NetlistError(f"{where}: m must be a positive whole number")
    return Device(words[0], names[:-1], model, values, int(count), line)


def key(device):
    """Transistors in parallel share a key; any other device has one of its own."""
    if not TRANSISTOR.match(device.model):
        return ("kept", id(device))
    drain, gate, source, body = device.nets
    sizes = tuple(sorted((name, float(f"{value:.6g}")) for name, value in device.params.items() if name not in AREAS))
    return (device.model, (*sorted((drain, source)), gate, body), sizes)


def merge(devices):
    """Groups parallel transistors. Junction areas and perimeters go to the net they touch, then per copy."""
    groups = collections.OrderedDict()
    for device in devices:
        groups.setdefault(key(device), []).append(device)
    merged = []
    for group, members in groups.items():
        if group[0] == "kept":
            merged.append(members[0].line)
            continue
        model, (drain, source, gate, body), sizes = group
        count = sum(member.count for member in members)
        params = dict(sizes)
        on = collections.defaultdict(float)
        for member in members:
            for net, area, perimeter in ((member.nets[0], "ad", "pd"), (member.nets[2], "as", "ps")):
                on[(net, "a")] += member.params.get(area, 0.0) * member.count
                on[(net, "p")] += member.params.get(perimeter, 0.0) * member.count
        share = 0.5 if drain == source else 1.0
        params["ad"] = on[(drain, "a")] * share / count
        params["pd"] = on[(drain, "p")] * share / count
        params["as"] = on[(source, "a")] * share / count
        params["ps"] = on[(source, "p")] * share / count
        words = [members[0].name, drain, gate, source, body, model]
        words += [f"{name}={value:.6g}" for name, value in params.items()]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(words))
    return merged


def convert(text):
    """The merged netlist, with the device counts before and after."""
    header, devices, capacitors, footer = [], [], [], []
    inside = done = False
    for index, raw in enumerate(text.splitlines(), 1):
        where = f"line {index}"
        line = raw.strip()
        if not line or line.startswith("*"):
            if not inside and not done:
                header.append(raw)
            continue
        first = line.split()[0].lower()
        if done:
            raise NetlistError(f"{where}: '{line}' after .ends")
        if first == ".subckt":
            if inside:
                raise NetlistError(f"{where}: nested .subckt")
            inside = True
            header.append(raw)
        elif first == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            inside, done = False, True
            footer.append(raw)
        elif not inside:
            raise NetlistError(f"{where}: '{line}' outside the subcircuit")
        elif first.startswith("x"):
            devices.append(parse_device(line, where))
        elif first.startswith("c"):
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value")
            number(words[3], where)
            capacitors.append(raw)
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if not done:
        raise NetlistError("no complete .subckt ... .ends")
    if not devices:
        raise NetlistError("no devices")

    merged = merge(devices)
    lines = header + merged + capacitors
    lines += footer
    return "\n".join(lines) + "\n", sum(device.count for device in devices), len(merged)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    source, target = map(pathlib.Path, argv[1:])
    try:
        text, before, after = convert(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_parallel: {source.name}: {before} devices, {after} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
