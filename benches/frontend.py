#!/usr/bin/env python3
"""frontend bench: the whole abbtrim at code 32 with +10 ps on phi1 and -10 ps on phi0."""
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import edges, frontend, sine, waves  # noqa: E402

CLOCK = 100e6
PERIOD = 1 / CLOCK
TONE = 45e6
CODE = 32
SETTLE = 5
CYCLES = 100
PRERUN = 4
SEARCH = 3
INJECT = 10e-12
SEARCH_TOLERANCE = 0.5e-12
# first guess of the MIM side, um, from the sides found at ss and ff
FIRST_SIDE = 4.46
SIDE_PER_VOLT = 4.33
GRID_DEG = 9.0
TARGET_DEG = 4.5
# Tolerances from the convergence check: the normal run (reltol 3e-5, 100 ps step)
# against the fine one (1.5e-5, 50 ps).
FINE = os.environ.get("ABBTRIM_FINE") == "1"
RELTOL = 1.5e-5 if FINE else 3e-5
TIME_STEP = 50e-12 if FINE else 100e-12

PROBES = {
    "phi0": "v(phi0)",
    "phi1": "v(phi1)",
    "gate0": "v(xdut.xchannel0.xswitchp.gate)",
    "gate1": "v(xdut.xchannel1.xswitchp.gate)",
    "fire0": "v(xdut.xchannel0.xcompare.clkc)",
    "fire1": "v(xdut.xchannel1.xcompare.clkc)",
    "hold0p": "v(hold0p)",
    "hold0n": "v(hold0n)",
    "hold1p": "v(hold1p)",
    "hold1n": "v(hold1n)",
    "sign0": "v(sign0)",
    "sign1": "v(sign1)",
    "supply": "i(vdd)",
}


class BenchError(RuntimeError):
    pass


def deck(name, vdd, phase_deg, cycles, injections=None):
    """injections maps a clock net to the side of the MIM square that loads it."""
    root = pathlib.Path.cwd()
    trim = "\n".join(f"Vtrim{k} trim{k} 0 {vdd if k < CODE else 0}" for k in range(63))
    ports = " ".join(f"trim{k}" for k in range(63))
    injection = "\n".join(f"XCINJ{net} {net} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.4f} l={side:.4f} mult=1"
                          for net, side in (injections or {}).items())
    stop = (SETTLE + cycles + 1) * PERIOD
    edge = 50e-12 / 0.6
    return f"""frontend {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {root}/spice/channel.spice
.include {root}/spice/abbtrim.spice

* supply, bias and trim word
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
{trim}

* clock, 0.8 Vpp differential through 50 ohm
Vclockp clockp_source 0 pulse(0.9 1.3 {PERIOD / 4} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})
Vclockn clockn_source 0 pulse(1.3 0.9 {PERIOD / 4} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})
Rclockp clockp_source clkp 50
Rclockn clockn_source clkn 50

* input tone, 1 Vpp differential through 50 ohm per side
Vinputp inputp_source 0 sin(0.8 0.25 {TONE} 0 0 {phase_deg})
Vinputn inputn_source 0 sin(0.8 -0.25 {TONE} 0 0 {phase_deg})
Rinputp inputp_source inp 50
Rinputn inputn_source inn 50

Xdut vdd 0 inp inn clkp clkn ibias {ports}
+ sign0 sign1 phi0 phi1 hold0p hold0n hold1p hold1n abbtrim

* detector inputs
Csign0 sign0 0 5f
Csign1 sign1 0 5f
{injection}

.option noinit klu reltol={RELTOL}
.tran {TIME_STEP} {stop}
.control
set num_threads=1
save {' '.join(PROBES.values())}
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(PROBES.values())}
.endc
.end
"""


def simulate(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=3600)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {name}, see {log}")
    names = list(PROBES.values())
    data = waves.read_wrdata(workdir / f"{name}.txt", required=names)
    return {key: data[vector] for key, vector in PROBES.items()} | {"time": data["time"]}


def analyse(run, vdd, cycles):
    return frontend.analyse(run, vdd, SETTLE * PERIOD, PERIOD, cycles)


def search_sides(workdir, vdd, reference):
    """Secant search on the MIM side lengths for 10 ps later edges on both channels.

    Each search run loads phi1 and phi0 together; each capacitor delays the falling
    edge of its own channel, and the first guess follows the supply.
    """
    channels = {"phi0": 0, "phi1": 1}
    guess = FIRST_SIDE + SIDE_PER_VOLT * (vdd - 1.8)
    area = {net: [0.0, guess ** 2] for net in channels}
    miss = {net: [-INJECT] for net in channels}
    for attempt in range(6):
        sides = {net: math.sqrt(area[net][-1]) for net in channels}
        name = f"search_{attempt}"
        result = analyse(simulate(workdir, name, deck(name, vdd, 0.0, SEARCH, sides)), vdd, SEARCH)
        for net, channel in channels.items():
            later = result[channel]["instants"] - reference[channel]["instants"]
            miss[net].append(float(np.mean(later)) - INJECT)
        print(f"# search {attempt}: " + ", ".join(
            f"{net} side {sides[net]:.3f} um, {miss[net][-1] * 1e12:+.2f} ps" for net in channels))
        if all(abs(miss[net][-1]) < SEARCH_TOLERANCE for net in channels):
            return sides
        for net in channels:
            slope = (miss[net][-1] - miss[net][-2]) / (area[net][-1] - area[net][-2])
            if slope <= 0:
                raise BenchError(f"injection on {net} does not delay the edge")
            area[net].append(max(area[net][-1] - miss[net][-1] / slope, 1.0))
    raise BenchError("secant search ended " + ", ".join(
        f"{net} {miss[net][-1] * 1e12:+.2f} ps" for net in channels) + " from 10 ps")


def main():
    began = time.time()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # phase pre-run
    prerun = simulate(workdir, "prerun", deck("prerun", vdd, 0.0, PRERUN))
    theta = math.degrees(frontend.phases(analyse(prerun, vdd, PRERUN), TONE / CLOCK)[0])
    phase_deg = (TARGET_DEG - theta) % GRID_DEG

    # injection sizing, against the first cycles of the pre-run, at its phase
    reference = analyse(prerun, vdd, SEARCH)
    sides = search_sides(workdir, vdd, reference)

    # three long runs
    runs = {"none": None, "phi1": {"phi1": sides["phi1"]}, "phi0": {"phi0": sides["phi0"]}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {key: pool.submit(simulate, workdir, f"long_{key}",
                                    deck(f"long_{key}", vdd, phase_deg, CYCLES, injection))
                   for key, injection in runs.items()}
        results = {key: analyse(future.result(), vdd, CYCLES) for key, future in futures.items()}

    moved = {key: results[key] for key in ("phi1", "phi0")}
    shifts = frontend.injected_shifts(results["none"], moved, TONE, TONE / CLOCK)
    for key, (injected, fitted) in shifts.items():
        print(f"# {key}: MIM side {sides[key]:.3f} um, injected {injected * 1e12:+.3f} ps, "
              f"fitted {fitted * 1e12:+.3f} ps")
        print(f"injected_ps = {abs(injected) * 1e12:.4f}")
        print(f"shift_error_ps = {abs(fitted - injected) * 1e12:.4f}")

    every = [results[key][channel] for key in results for channel in (0, 1)]
    print(f"sign_errors = {sum(item['errors'] for item in every)}")
    print(f"power_mw = {results['none']['power'] * 1e3:.4f}")
    for key in results:
        print(f"nonoverlap_ps = {results[key]['gap'] * 1e12:.2f}")
    print(f"held_to_fire_ps = {min(item['held_to_fire'] for item in every) * 1e12:.2f}")
    print(f"held_min_mv = {min(np.min(np.abs(item['held'])) for item in every) * 1e3:.3f}")
    cpu = time.process_time() + sum(os.times()[2:4])
    print(f"# frontend cpu {cpu / 60:.1f} min, wall {(time.time() - began) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, frontend.FrontendError, edges.EdgeError, sine.SineError,
            waves.WaveError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        sys.exit(1)
