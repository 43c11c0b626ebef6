#!/usr/bin/env python3
"""Skew sensitivity to one device's threshold (or one resistor's value) at a time.

Runs as a signoff command bench at tt: the skew deck once as it is, then once for each
device of channel 1's path with its threshold raised by 2 mV (a resistor by 1%), all in
one ngspice process. Each sensitivity is weighted by the kit's mismatch sigma for that
device, and channel 0's twin counts as a second equal term.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
THRESHOLD_STEP = 2e-3
RESISTOR_STEP = 0.01

# Threshold mismatch of the kit's device subcircuits: the constant from models_global
# over sqrt(w l mult). Only nfet_01v8 applies its geometry factors to the mismatch
# term as well; the others apply them to the corner shift alone.
CONSTANTS = {"nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
             "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
             "pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
             "res_high_po": "sw_mm_sky130_fd_pr__res_high_po"}

# (cell file, instance path, devices, twin in channel 0)
GROUPS = [
    ("dtsec", "xdut.xconverters.xconvert1", None, True),
    ("dtbg", "xdut.xbias", ["xmrep1", "xrrep1", "xmbase1", "xmu0", "xmrep0", "xrrep0", "xmbase0",
                            "xmmid0"], False),
    ("nonoverlap", "xdut.xgap", ["xp1r", "xp1e", "xn1r", "xn1e", "xp1b", "xn1b"], True),
    ("bootstrap_switch", "xdut.xchannel1.xswitchp",
     ["xphi_bar_n", "xphi_bar_p", "xpulldown", "xpulldown_cascode", "xkick_n", "xkick_p", "xmain",
      "xpass", "xpass_off", "xclamp"], True),
]
# the 32 units on at mid code mismatch independently and act alike
COUNTS = {"xdut.xbias.xmu0": 32}


class SensitivityError(RuntimeError):
    pass


def kit_constants(header):
    """Mismatch constants read from the models_global file that the header includes."""
    try:
        text = pathlib.Path(header).read_text()
        found = re.search(r"^\.include\s+(\S*models_global\.spice)", text, re.M)
        if not found:
            raise SensitivityError(f"{header} does not include models_global.spice")
        models = pathlib.Path(found.group(1)).read_text()
    except OSError as error:
        raise SensitivityError(str(error)) from None
    values = dict(re.findall(r"\+?\s*(sw_mm_\w+)\s*=\s*([0-9.eE+-]+)", models))
    try:
        return {kind: float(values[name]) for kind, name in CONSTANTS.items()}
    except KeyError as missing:
        raise SensitivityError(f"no {missing} in {found.group(1)}") from None


def sigma(kind, w, l, mult, constants):
    """One device's mismatch sigma: volts of threshold, or the resistor's relative value."""
    if kind == "res_high_po":
        return constants[kind] / math.sqrt(w * l * mult)
    shape = 1.0
    if kind == "nfet_01v8":
        shape = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return constants[kind] * shape / math.sqrt(w * l * mult)


def devices(path, cell):
    """Instance name to (kind, w, l, mult) for the kit devices of one subcircuit."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].lower().startswith("x"):
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            kind = model.removeprefix("sky130_fd_pr__")
            if kind not in CONSTANTS:
                continue
            sizes = dict(re.findall(r"\b(w|l|mult)=([0-9.eE+-]+)", line))
            found[words[0].lower()] = (kind, float(sizes.get("w", 1)), float(sizes.get("l", 1)),
                                       float(sizes.get("mult", 1)))
    return found


def targets():
    chosen = []
    for cell, prefix, names, twin in GROUPS:
        found = devices(ROOT / "spice" / f"{cell}.spice", cell)
        for name in names or sorted(found):
            if name not in found:
                raise SensitivityError(f"{cell} has no device {name}")
            chosen.append((f"{prefix}.{name}", found[name], twin))
    return chosen


def alteration(path, kind, raise_it):
    if kind == "res_high_po":
        value = f"@r.{path}.rbody[resistance]"
        factor = 1 + RESISTOR_STEP if raise_it else 1 / (1 + RESISTOR_STEP)
        return f"alter {value} = {factor}*{value}"
    shift = THRESHOLD_STEP if raise_it else 0
    if kind.startswith("pfet"):
        shift = -shift
    return f"alter @m.{path}.msky130_fd_pr__{kind}[delvto] = {shift}"


def deck(chosen, vectors):
    """The skew bench's circuit with one run per device in its control block."""
    text = (ROOT / "benches" / "skew.sp").read_text()
    circuit = text[text.index("\n") + 1:text.index(".control")].replace("$ROOT", str(ROOT))
    # The skew bench's own tolerance is too coarse for a 2 mV step.
    options = re.search(r"^\.option .*$", circuit, re.M)
    if options is None:
        raise SensitivityError("the skew bench has no .option line")
    circuit = circuit.replace(options.group(0), ".option noinit klu reltol=1e-5")
    runs = [f"tran 100p 56n\nwrdata run_base.txt {vectors}"]
    for index, (path, (kind, *_), _) in enumerate(chosen):
        runs.append(f"{alteration(path, kind, True)}\ntran 100p 56n\n"
                    f"wrdata run_{index}.txt {vectors}\n{alteration(path, kind, False)}")
    return (f"sensitivity bench\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{circuit}.control\nset num_threads=1\n"
            f"set wr_singlescale\nset wr_vecnames\nsave {vectors}\n" + "\n".join(runs)
            + "\n.endc\n.end\n")


def main():
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    chosen = targets()
    vectors = " ".join(_skew_post().VECTORS)
    (workdir / "sensitivity.sp").write_text(deck(chosen, vectors))
    with (workdir / "sensitivity.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "sensitivity.sp"], cwd=workdir, stdout=log,
                              stderr=subprocess.STDOUT, timeout=7200)
    if done.returncode != 0:
        raise SensitivityError("ngspice failed, see sensitivity.log")
    report(workdir, float(os.environ["SIGNOFF_VDD"]), kit_constants(os.environ["SIGNOFF_HEADER"]),
           chosen)


def report(workdir, vdd, constants, chosen):
    """Prints the table, largest term first, and the root sum of squares."""
    skew_post = _skew_post()

    def skew(name):
        run = waves.read_wrdata(workdir / f"run_{name}.txt", required=skew_post.VECTORS)
        return skew_post.figures(run, vdd)[0]["untrimmed_ps"]

    base = skew("base")
    rows, total = [], 0.0
    for index, (path, (kind, w, l, mult), twin) in enumerate(chosen):
        unit = "%" if kind == "res_high_po" else "mV"
        step = RESISTOR_STEP * 100 if kind == "res_high_po" else THRESHOLD_STEP * 1e3
        slope = (skew(index) - base) / step
        spread = sigma(kind, w, l, mult, constants) * (100 if unit == "%" else 1e3)
        term = abs(slope) * spread * math.sqrt(COUNTS.get(path, 1) * (2 if twin else 1))
        total += term ** 2
        rows.append((term, f"| {path} | {kind} {w:g}/{l:g} x{mult:g} | {slope:+.3f} ps/{unit} | "
                           f"{spread:.3f} {unit} | {term:.3f} |"))
    print("| Device | Size | Sensitivity | Sigma | Skew sigma, ps |")
    print("|---|---|---|---|---|")
    for _, row in sorted(rows, reverse=True):
        print(row)
    print(f"base_skew_ps = {base:.4f}")
    print(f"budget_sigma_ps = {math.sqrt(total):.4f}")


def _skew_post():
    import importlib.util
    spec = importlib.util.spec_from_file_location("skew_post", ROOT / "benches" / "skew_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


if __name__ == "__main__":
    try:
        main()
    except (SensitivityError, ValueError) as error:
        print(f"sensitivity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
