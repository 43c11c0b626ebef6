#!/usr/bin/env python3
"""hd3 bench figures: third harmonic of 20 coherent held samples and the firing margin."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import held, post, sine, waves  # noqa: E402

PERIOD = 10e-9
SETTLE = 5
SAMPLES = 20
TONE_BIN = 9
VECTORS = ("v(xdut.xchannel0.xswitchp.gate)", "v(xdut.xchannel0.xcompare.clkc)",
           "v(hold0p)", "v(hold0n)")


def main(folder, vdd):
    run = waves.read_wrdata(folder / "hd3.txt", required=VECTORS)
    start = PERIOD / 4 + SETTLE * PERIOD
    instants, fired, values = held.channel_samples(
        run["time"], *(run[name] for name in VECTORS), vdd, start, start + SAMPLES * PERIOD,
        SAMPLES)
    print(f"hd3_dbc = {sine.harmonic_dbc(values, TONE_BIN, 3):.2f}")
    print(f"held_to_fire_ps = {(fired - instants).min() * 1e12:.2f}")


if __name__ == "__main__":
    post.run(main, "hd3")
