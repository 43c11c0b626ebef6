#!/usr/bin/env python3
"""hd3 bench figures: third harmonic of 20 coherent held samples, the firing margin and switch stress."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import held, post, sine, stress, waves  # noqa: E402

PERIOD = 10e-9
SETTLE = 5
SAMPLES = 20
TONE_BIN = 9
VECTORS = ("v(xdut.xchannel0.xswitchp.gate)", "v(xdut.xchannel0.xcompare.clkc)",
           "v(hold0p)", "v(hold0n)")

# channel 0's p switch, as the deck instantiates it
NETLISTS = ("benches/include/abbtrim_supply.spice", "spice/abbtrim.spice", "spice/channel.spice",
            "spice/bootstrap_switch.spice")
SWITCH = "xdut.xchannel0.xswitchp"


def switch_stress(run, window):
    circuits = stress.read_subcircuits(*(ROOT / name for name in NETLISTS))
    devices = stress.thin_devices(circuits, "bootstrap_switch")
    names = stress.vector_names(circuits, SWITCH, devices)
    missing = sorted({name for name in names.values() if name and name not in run})
    if missing:
        raise waves.WaveError(f"hd3.txt: missing switch vectors {', '.join(missing)}")
    zero = np.zeros_like(run["time"])
    voltages = {net: zero if name is None else run[name] for net, name in names.items()}
    return stress.figures(stress.worst(devices, voltages, window))


def main(folder, vdd):
    run = waves.read_wrdata(folder / "hd3.txt", required=VECTORS)
    start = PERIOD / 4 + SETTLE * PERIOD
    stop = start + SAMPLES * PERIOD
    instants, fired, values = held.channel_samples(
        run["time"], *(run[name] for name in VECTORS), vdd, start, stop, SAMPLES)
    print(f"hd3_dbc = {sine.harmonic_dbc(values, TONE_BIN, 3):.2f}")
    print(f"held_to_fire_ps = {(fired - instants).min() * 1e12:.2f}")

    window = (run["time"] >= start) & (run["time"] < stop)
    oxide, junction = switch_stress(run, window)
    print(f"stress_v = {oxide[0]:.4f}")
    print(f"junction_v = {junction[0]:.4f}")
    print(f"# stress_v across {oxide[2]}-{oxide[3]} of {oxide[1]}, "
          f"junction_v across {junction[2]}-{junction[3]} of {junction[1]}")


if __name__ == "__main__":
    post.run(main, "hd3")
