#!/usr/bin/env python3
"""frontend bench: the whole abbtrim at code 32 with +10 ps on phi1 and -10 ps on phi0."""
# CPU time at tt: see the run log line "frontend cpu"; about 3 x 6 minutes for the long runs.
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import edges, held, sine, waves  # noqa: E402

CLOCK = 100e6
PERIOD = 1 / CLOCK
TONE = 45e6
CODE = 32
SETTLE = 5
CYCLES = 100
PRERUN = 10
SEARCH = 3
INJECT = 10e-12
SIGN_READ = 4e-9
GRID_DEG = 9.0
TARGET_DEG = 4.5
FINE = os.environ.get("ABBTRIM_FINE") == "1"
RELTOL = 5e-6 if FINE else 1e-5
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


def deck(name, vdd, phase_deg, cycles, inject_net=None, inject_side=0.0):
    root = pathlib.Path.cwd()
    trim = "\n".join(f"Vtrim{k} trim{k} 0 {vdd if k < CODE else 0}" for k in range(63))
    ports = " ".join(f"trim{k}" for k in range(63))
    injection = ""
    if inject_net:
        injection = (f"XCINJ {inject_net} 0 sky130_fd_pr__cap_mim_m3_1 "
                     f"w={inject_side:.4f} l={inject_side:.4f} mult=1")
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

.option noinit reltol={RELTOL}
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
    time_axis = run["time"]
    start = SETTLE * PERIOD
    stop = start + cycles * PERIOD
    result = {}
    for channel in (0, 1):
        samples, fired, held_values = held.channel_samples(
            time_axis, run[f"gate{channel}"], run[f"fire{channel}"], run[f"hold{channel}p"],
            run[f"hold{channel}n"], vdd, start, stop, cycles)
        decided = edges.value_at(time_axis, run[f"sign{channel}"], samples + SIGN_READ) > vdd / 2
        result[channel] = {
            "instants": samples,
            "held": held_values,
            "errors": int(np.sum(decided != (held_values > 0))),
            "held_to_fire": float(np.min(fired - samples)),
        }
    phi = {}
    for channel in (0, 1):
        phi[f"fall{channel}"] = edges.crossings(time_axis, run[f"phi{channel}"], vdd / 2, "fall")
        phi[f"rise{channel}"] = edges.crossings(time_axis, run[f"phi{channel}"], vdd / 2, "rise")
    window = {key: value[(value >= start) & (value < stop)] for key, value in phi.items()}
    result["gap"] = edges.smallest_gap(window["fall0"], window["rise1"], window["fall1"],
                                       window["rise0"], PERIOD)
    inside = (time_axis >= start) & (time_axis <= stop)
    current = np.trapezoid(run["supply"][inside], time_axis[inside]) / (time_axis[inside][-1]
                                                                         - time_axis[inside][0])
    result["power"] = -current * vdd
    return result


def skew(result):
    return float(np.mean(result[1]["instants"] - result[0]["instants"]))


def phases(result):
    return [sine.fit(result[channel]["held"], TONE / CLOCK)[1] for channel in (0, 1)]


def search_side(workdir, vdd, phase_deg, net, channel, reference):
    """Secant search on the MIM side length for a 10 ps later edge on one channel."""
    def error(side):
        run = simulate(workdir, f"search_{net}_{side:.3f}".replace(".", "p"),
                       deck(f"search_{net}_{side:.3f}".replace(".", "p"), vdd, phase_deg, SEARCH,
                            net, side))
        later = analyse(run, vdd, SEARCH)[channel]["instants"] - reference[channel]["instants"]
        return float(np.mean(later)) - INJECT

    area = [0.0, 25.0]
    miss = [-INJECT, error(5.0)]
    for _ in range(5):
        if abs(miss[-1]) < 0.2e-12:
            return math.sqrt(area[-1])
        slope = (miss[-1] - miss[-2]) / (area[-1] - area[-2])
        if slope <= 0:
            raise BenchError(f"injection on {net} does not delay the edge")
        area.append(max(area[-1] - miss[-1] / slope, 1.0))
        miss.append(error(math.sqrt(area[-1])))
    if abs(miss[-1]) < 0.2e-12:
        return math.sqrt(area[-1])
    raise BenchError(f"secant search on {net} ended {miss[-1] * 1e12:.2f} ps from 10 ps")


def main():
    began = time.time()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # phase pre-run
    pre = analyse(simulate(workdir, "prerun", deck("prerun", vdd, 0.0, PRERUN)), vdd, PRERUN)
    theta = math.degrees(phases(pre)[0])
    phase_deg = (TARGET_DEG - theta) % GRID_DEG

    # injection sizing
    reference = analyse(simulate(workdir, "search_none", deck("search_none", vdd, phase_deg,
                                                               SEARCH)), vdd, SEARCH)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        late1 = pool.submit(search_side, workdir, vdd, phase_deg, "phi1", 1, reference)
        late0 = pool.submit(search_side, workdir, vdd, phase_deg, "phi0", 0, reference)
        sides = {"phi1": late1.result(), "phi0": late0.result()}

    # three long runs
    runs = {"none": ("none", None, 0.0), "phi1": ("phi1", "phi1", sides["phi1"]),
            "phi0": ("phi0", "phi0", sides["phi0"])}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {key: pool.submit(simulate, workdir, f"long_{name}",
                                    deck(f"long_{name}", vdd, phase_deg, CYCLES, net, side))
                   for key, (name, net, side) in runs.items()}
        results = {key: analyse(future.result(), vdd, CYCLES) for key, future in futures.items()}

    base_phase = phases(results["none"])
    base_skew = skew(results["none"])
    for key in ("phi1", "phi0"):
        moved = phases(results[key])
        fitted = (sine.instant_shift(base_phase[1], moved[1], TONE)
                  - sine.instant_shift(base_phase[0], moved[0], TONE))
        injected = skew(results[key]) - base_skew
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
    except (BenchError, edges.EdgeError, sine.SineError, waves.WaveError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        sys.exit(1)
