#!/usr/bin/env python3
"""Draws the datasheet plots from a signoff run folder.

Usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is build/signoff/abbtrim/spec.
"""
import json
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
from measure import held, loop, sine, waves  # noqa: E402

CLOCK = 10e-9
RATE = 200e6


def trim_curves(spec, out):
    """The extracted trim bench at the extreme points and at tt, and the model's table from the
    block simulations at the same corners (dashed)."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for point, vdd, corner in (("ss_temp_-40", 1.62, "ss"), ("tt_temp_27", 1.8, "tt"),
                               ("ff_temp_125", 1.98, "ff")):
        moments, steps, _ = trim_post.instants(spec / "trim" / point / "trim.txt", vdd)
        moved = (moments[trim_post.MID] - moments) * 1e12
        line, = left.plot(np.arange(trim_post.CODES), moved, label=point.replace("_temp_", ", ") + " C")
        right.plot(np.arange(1, trim_post.CODES), steps * 1e12, ".", markersize=3, color=line.get_color())
        delay = np.array(json.loads((spec / "model" / corner / "blocks.json").read_text())["delay_ps"])
        left.plot(np.arange(delay.size), -delay, "--", linewidth=0.8, color=line.get_color())
        right.plot(np.arange(1, delay.size), delay[:-1] - delay[1:], "-", linewidth=0.6,
                   color=line.get_color())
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


def loop_word(spec, out):
    folder = spec / "model" / "tt"
    delay = json.loads((folder / "blocks.json").read_text())["delay_ps"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for name, label in (("acquire_90_+10.3ps_from_0", "90 MHz from code 0"),
                        ("acquire_random_-9.6ps_from_63", "random from code 63"),
                        ("track_45_+10.3ps", "45 MHz from code 32"),
                        ("track_random_+10.3ps", "random from code 32")):
        record = loop.read_record(folder / "cases" / f"{name}.record")
        skew = float(name.split("_")[2].removesuffix("ps"))
        clocks, codes, _ = np.array(record["trace"]).T
        seconds = clocks * CLOCK
        left.step(seconds, codes, where="post", linewidth=0.9, label=label)
        right.step(seconds, loop.skew_ps(delay, skew)[codes], where="post", linewidth=0.9)
    left.set_xscale("symlog", linthresh=0.01)
    right.set_xscale("symlog", linthresh=0.01)
    left.set_xlabel("time (s)")
    left.set_ylabel("trim code")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.set_xlabel("time (s)")
    right.set_ylabel("skew, channel 1 late (ps)")
    right.set_ylim(-3, 12)
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_word.png", dpi=80)


def spectrum(spec, out):
    record = loop.read_record(spec / "model" / "tt" / "cases" / "track_90_+10.3ps.record")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for key, label in (("before", "at code 32, 10.3 ps of skew"), ("after", "after calibration")):
        samples = record[key]
        window = np.blackman(samples.size)
        power = np.abs(np.fft.rfft(samples * window)) ** 2
        power /= power.max()
        frequency = np.fft.rfftfreq(samples.size, 1 / RATE)
        axis.plot(frequency / 1e6, 10 * np.log10(np.maximum(power, 1e-20)), linewidth=0.6, label=label)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power against the carrier (dB)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum_90mhz.png", dpi=80)


def main():
    spec, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    trim_curves(spec, out)
    held_samples(spec, out)
    loop_word(spec, out)
    spectrum(spec, out)


if __name__ == "__main__":
    main()
