#!/usr/bin/env python3
"""switch bench: third-order term of one channel's sampling switches, the model's distortion."""
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import blocks, edges, sine, waves  # noqa: E402
import model_blocks  # noqa: E402


def main():
    began = time.time()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist, _ = model_blocks.environment()
    ledger = model_blocks.CpuLedger()
    model_blocks.simulate(workdir, "hd3", model_blocks.hd3_deck(vdd, header, netlist), ledger, "hd3",
                          ("hd3.txt",))
    figures, boost = model_blocks.read_hd3(workdir, vdd)
    print(f"hd3_dbc = {figures['hd3_dbc']:.3f}")
    print(f"k3_per_v2 = {figures['k3']:.6g}")
    print(f"gate_to_input_v = {boost:.4f}")
    cpu = time.process_time() + sum(os.times()[2:4])
    print(f"# switch cpu {cpu / 60:.2f} min, wall {(time.time() - began) / 60:.2f} min")


if __name__ == "__main__":
    try:
        main()
    except (model_blocks.BlocksBenchError, blocks.BlocksError, edges.EdgeError, sine.SineError,
            waves.WaveError, KeyError, OSError) as error:
        print(f"switch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
