"""Largest voltages across the terminals of a subcircuit's thin-oxide devices."""
import pathlib

import numpy as np

THIN_OXIDE = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
              "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
THICK_OXIDE = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
PASSIVE_PREFIXES = ("sky130_fd_pr__cap_mim_", "sky130_fd_pr__res_")

# terminal order of a kit MOS is d g s b
PAIRS = {"gate-drain": (1, 0), "gate-source": (1, 2), "drain-source": (0, 2),
         "bulk-drain": (3, 0), "bulk-source": (3, 2)}
JUNCTIONS = ("bulk-drain", "bulk-source")


class StressError(ValueError):
    pass


def _logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments removed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        for mark in (" $", ";"):
            text = text.split(mark, 1)[0].rstrip()
        if text.startswith("+"):
            if not lines:
                raise StressError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_subcircuits(*paths):
    """Subcircuits of the files, name -> (ports, elements), with the top level under None.

    Each element is (name, nets, model) for an X instance, or (name, tokens, None) otherwise.
    """
    circuits = {None: ([], [])}
    for path in paths:
        current = None
        for line in _logical_lines(path):
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise StressError(f"{path}: .subckt {tokens[1]} inside {current}")
                current = tokens[1]
                circuits[current] = ([t for t in tokens[2:] if "=" not in t], [])
            elif tokens[0] == ".ends":
                if current is None:
                    raise StressError(f"{path}: .ends outside a subcircuit")
                current = None
            elif tokens[0].startswith("."):
                continue
            elif tokens[0].startswith("x"):
                positional = [t for t in tokens[1:] if "=" not in t]
                if len(positional) < 2:
                    raise StressError(f"{path}: instance {tokens[0]} has no nets")
                circuits[current][1].append((tokens[0], positional[:-1], positional[-1]))
            else:
                circuits[current][1].append((tokens[0], tokens[1:], None))
        if current is not None:
            raise StressError(f"{path}: subcircuit {current} has no .ends")
    return circuits


def thin_devices(circuits, name):
    """Thin-oxide MOS devices of one subcircuit as (instance, model, (d, g, s, b)).

    Thick-oxide devices and the kit's capacitors and resistors are passed over; any other
    element fails, so that no new kind of device escapes the check.
    """
    if name not in circuits:
        raise StressError(f"no subcircuit {name}")
    devices = []
    for instance, nets, model in circuits[name][1]:
        if model in THIN_OXIDE or model in THICK_OXIDE:
            if len(nets) != 4:
                raise StressError(f"{instance}: a MOS needs four nets, not {len(nets)}")
            if model in THIN_OXIDE:
                devices.append((instance, model, tuple(nets)))
        elif model is None or not model.startswith(PASSIVE_PREFIXES):
            raise StressError(f"{instance}: device {model or 'element'} of unknown oxide")
    if not devices:
        raise StressError(f"subcircuit {name} has no thin-oxide device")
    return devices


def instance_nets(circuits, path):
    """Nets of the top level that the ports of a nested instance (x1.x2.x3) connect to.

    A net inside the hierarchy comes back by its hierarchical name (x1.net), ground as 0.
    """
    parent = None
    names = {}
    prefix = ""
    for instance in path.lower().split("."):
        found = [element for element in circuits[parent][1] if element[0] == instance]
        if len(found) != 1 or found[0][2] is None:
            raise StressError(f"no instance {prefix}{instance}")
        _, nets, child = found[0]
        if child not in circuits:
            raise StressError(f"{prefix}{instance}: no subcircuit {child}")
        ports = circuits[child][0]
        if len(ports) != len(nets):
            raise StressError(f"{prefix}{instance}: {len(nets)} nets for {len(ports)} ports")
        outer = {}
        for port, net in zip(ports, nets):
            if net == "0" or net == "gnd":
                outer[port] = "0"
            elif parent is not None and net in names:
                outer[port] = names[net]
            else:
                outer[port] = prefix + net
        names = outer
        prefix += instance + "."
        parent = child
    return names, prefix, parent


def vector_names(circuits, path, devices):
    """Net -> saved vector name (v(...)) for every net of the devices; ground maps to None."""
    ports, prefix, _ = instance_nets(circuits, path)
    result = {}
    for _, _, nets in devices:
        for net in nets:
            top = ports[net] if net in ports else prefix + net
            result[net] = None if top == "0" else f"v({top})"
    return result


def worst(devices, voltages, window):
    """Largest magnitude of each pair kind over the window.

    voltages maps each net to its waveform (ground to zeros); window selects the points.
    Returns kind -> (volts, instance, net a, net b).
    """
    result = {}
    for instance, _, nets in devices:
        for kind, (first, second) in PAIRS.items():
            a, b = nets[first], nets[second]
            if a == b:
                continue
            for net in (a, b):
                if net not in voltages:
                    raise StressError(f"{instance}: no waveform for net {net}")
            across = np.abs(np.asarray(voltages[a]) - np.asarray(voltages[b]))[window]
            if across.size == 0 or not np.all(np.isfinite(across)):
                raise StressError(f"{instance}: no finite points in the window")
            peak = float(across.max())
            if kind not in result or peak > result[kind][0]:
                result[kind] = (peak, instance, a, b)
    return result


def figures(found):
    """Largest oxide and channel voltage, and largest junction voltage, each with its place."""
    if not any(kind in found for kind in JUNCTIONS) or set(found) <= set(JUNCTIONS):
        raise StressError("no terminal pair was measured")
    oxide = max((found[k] for k in found if k not in JUNCTIONS), key=lambda entry: entry[0])
    junction = max((found[k] for k in found if k in JUNCTIONS), key=lambda entry: entry[0])
    return oxide, junction
