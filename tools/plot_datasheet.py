#!/usr/bin/env python3
"""Draws the datasheet plots from a signoff run folder.

Usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is build/signoff/abbtrim/spec.
"""
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import trim_post  # noqa: E402
from measure import held, sine, waves  # noqa: E402


def trim_curves(spec, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for point, vdd in (("ss_temp_-40", 1.62), ("tt_temp_27", 1.8), ("ff_temp_125", 1.98)):
        moments, steps, _ = trim_post.instants(spec / "trim" / point / "trim.txt", vdd)
        moved = (moments[trim_post.MID] - moments) * 1e12
        left.plot(np.arange(trim_post.CODES), moved, label=point.replace("_temp_", ", ") + " C")
        right.plot(np.arange(1, trim_post.CODES), steps * 1e12, ".", markersize=3)
    left.set_xlabel("trim code")
    left.set_ylabel("sampling instant earlier than code 32 (ps)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.set_xlabel("trim code")
    right.set_ylabel("step (ps)")
    right.axhline(0.6, color="grey", linewidth=0.8)
    right.axhline(2.0, color="grey", linewidth=0.8)
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "trim_curve.png", dpi=80)


def held_samples(spec, out):
    folder = spec / "frontend" / "tt"
    run = waves.read_wrdata(folder / "long_none.txt")
    names = ("v(xdut.xchannel{}.xswitchp.gate)", "v(xdut.xchannel{}.xcompare.clkc)",
             "v(hold{}p)", "v(hold{}n)")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for channel in (0, 1):
        vectors = [run[name.format(channel)] for name in names]
        _, _, values = held.channel_samples(run["time"], *vectors, 1.8, 50e-9, 1050e-9, 100)
        amplitude, phase, offset = sine.fit(values, 0.45)
        index = np.arange(values.size)
        axis.plot(index, values * 1e3, ".", markersize=4, label=f"channel {channel}")
        dense = np.linspace(0, values.size - 1, 2000)
        axis.plot(dense, 1e3 * (amplitude * np.cos(2 * math.pi * 0.45 * dense + phase) + offset),
                  linewidth=0.3, color="grey")
    axis.set_xlim(0, 20)
    axis.set_xlabel("sample of each channel")
    axis.set_ylabel("held value (mV)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "held_samples.png", dpi=80)


def main():
    spec, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    trim_curves(spec, out)
    held_samples(spec, out)


if __name__ == "__main__":
    main()
