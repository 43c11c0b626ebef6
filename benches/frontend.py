#!/usr/bin/env python3
"""frontend bench: the whole abbtrim with its detector at code 32, +10 ps on phi1 and -10 ps on phi0."""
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
CODES = 63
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

# digital nodes of the detector, recorded as VCD in two files because eprvcd takes at most 93 nodes
LOGIC = "logic_"
RECORDS = {
    "word": ["clk", "rst_n", "sign0", "sign1", "registered0", "registered1", "held"]
            + [f"trim{k}" for k in range(CODES)],
    "inverse": [f"trim_n{k}" for k in range(CODES)],
}
LOGIC_TROUBLE = ("d_cosim failed", "Icarus shim failed", "Cannot open", "mismatched XSPICE",
                 "impossible delay", "eprvcd currently limited", "in the past")


class BenchError(RuntimeError):
    pass


def build_logic(workdir):
    root = pathlib.Path.cwd()
    target = workdir / "frontend_logic.vvp"
    sources = [root / "benches" / "frontend_logic.sv", root / "rtl" / "skew_detector.sv"]
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)],
                              capture_output=True, text=True, timeout=600)
    except OSError as error:
        raise BenchError(f"iverilog did not run: {error}") from None
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"the detector logic did not build:\n{done.stdout}{done.stderr}")
    return target


def word_nodes(prefix):
    """Digital nodes of one word in the order of the wrapper's three 21-bit ports.

    The Icarus shim hands each port to ngspice from its most significant bit down.
    """
    return " ".join(f"{LOGIC}{prefix}{base + bit}" for base in (0, 21, 42) for bit in range(20, -1, -1))


def deck(name, vdd, phase_deg, cycles, logic, injections=None):
    """logic is the compiled detector; injections maps a clock net to the side of the MIM square
    that loads it."""
    root = pathlib.Path.cwd()
    ports = " ".join(f"trim{k}" for k in range(CODES))
    injection = "\n".join(f"XCINJ{net} {net} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.4f} l={side:.4f} mult=1"
                          for net, side in (injections or {}).items())
    records = "\n".join(f"eprvcd {' '.join(LOGIC + node for node in nodes)} > {name}_{key}.vcd"
                        for key, nodes in RECORDS.items())
    stop = (SETTLE + cycles + 1) * PERIOD
    edge = 50e-12 / 0.6
    return f"""frontend {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {root}/spice/channel.spice
.include {root}/spice/abbtrim.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias ibias 0 10u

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

* detector logic in Icarus, reset from 0.1 ns to 2 ns
* The reset starts high because the shim sets every input before the logic's processes start,
* so a reset low from time zero would never be seen.
Vreset reset 0 pwl(0 {vdd} 100p {vdd} 150p 0 2n 0 2.05n {vdd})
Venable enable 0 {vdd}
Vgear gear 0 0
* The clock and the signs pass one bridge, so they share one delay, and it is 5 ps in place of the
* 1 ns default. sign0 changes within 1 ns of phi1 rising, so a clock later than the signs by as much
* would register the new sign.
Alogic_in [phi1 reset enable gear sign0 sign1]
+ [{LOGIC}clk {LOGIC}rst_n {LOGIC}enable {LOGIC}gear {LOGIC}sign0 {LOGIC}sign1] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=5p fall_delay=5p)
Alogic [{LOGIC}clk {LOGIC}rst_n {LOGIC}enable {LOGIC}gear {LOGIC}sign0 {LOGIC}sign1]
+ [{LOGIC}registered0 {LOGIC}registered1 {LOGIC}held {word_nodes("trim")} {word_nodes("trim_n")}] logic
.model logic d_cosim(simulation="ivlng" sim_args=["{logic}"] delay=5p)
* d_cosim holds every output low at the operating point. The units on after reset take their bit
* from trim_n through an inverting bridge, so the operating point is already at the reset word. From
* code 0 the bias of the trim units still moves both edges by 0.45 ps at 50 ns (tt).
Alogic_on [{" ".join(f"{LOGIC}trim_n{k}" for k in range(CODE))}]
+ [{" ".join(f"trim{k}" for k in range(CODE))}] logic_inverted
Alogic_off [{" ".join(f"{LOGIC}trim{k}" for k in range(CODE, CODES))}]
+ [{" ".join(f"trim{k}" for k in range(CODE, CODES))}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model logic_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)

.option noinit klu reltol={RELTOL}
.tran {TIME_STEP} {stop}
.control
set num_threads=1
* XSPICE devices cut trtol from 7 to 1, which doubles the time points, so the default is kept
set xtrtol=7
save {' '.join(PROBES.values())}
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(PROBES.values())}
{records}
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
    trouble = [line for line in log.read_text(errors="replace").splitlines()
               if any(phrase in line for phrase in LOGIC_TROUBLE)]
    if trouble:
        raise BenchError(f"the detector logic in {name} went wrong: {trouble[0].strip()}")
    names = list(PROBES.values())
    data = waves.read_wrdata(workdir / f"{name}.txt", required=names)
    run = {key: data[vector] for key, vector in PROBES.items()} | {"time": data["time"]}
    run["logic"] = {}
    for key, nodes in RECORDS.items():
        record = frontend.read_vcd(workdir / f"{name}_{key}.vcd")
        missing = [node for node in nodes if LOGIC + node not in record]
        if missing:
            raise BenchError(f"{name}_{key}.vcd lacks {', '.join(missing[:4])}")
        run["logic"] |= {node: record[LOGIC + node] for node in nodes}
    return run


def check_logic(run, vdd):
    """Sign errors, clocks checked and the smallest and largest code after the reset."""
    times, levels = run["logic"]["rst_n"]
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] == 1)]
    if rises.size != 1:
        raise BenchError(f"the detector's reset was released {rises.size} times")
    registered = {channel: run["logic"][f"registered{channel}"] for channel in (0, 1)}
    signs = {channel: run[f"sign{channel}"] for channel in (0, 1)}
    errors, checks = frontend.detector_signs(run["time"], run["phi1"], signs, registered, vdd,
                                             rises[0])
    return errors, checks, *frontend.detector_codes(run["logic"], CODES, rises[0])


def analyse(run, vdd, cycles):
    return frontend.analyse(run, vdd, SETTLE * PERIOD, PERIOD, cycles)


def search_sides(workdir, vdd, reference, logic, checked):
    """Secant search on the MIM side lengths for 10 ps later edges on both channels.

    Each search run loads phi1 and phi0 together; each capacitor delays the falling
    edge of its own channel, and the first guess follows the supply. The logic checks
    of each run are appended to checked.
    """
    channels = {"phi0": 0, "phi1": 1}
    guess = FIRST_SIDE + SIDE_PER_VOLT * (vdd - 1.8)
    area = {net: [0.0, guess ** 2] for net in channels}
    miss = {net: [-INJECT] for net in channels}
    for attempt in range(6):
        sides = {net: math.sqrt(area[net][-1]) for net in channels}
        name = f"search_{attempt}"
        run = simulate(workdir, name, deck(name, vdd, 0.0, SEARCH, logic, sides))
        checked.append(check_logic(run, vdd))
        result = analyse(run, vdd, SEARCH)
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
    logic = build_logic(workdir)

    # phase pre-run
    prerun = simulate(workdir, "prerun", deck("prerun", vdd, 0.0, PRERUN, logic))
    checked = [check_logic(prerun, vdd)]
    theta = math.degrees(frontend.phases(analyse(prerun, vdd, PRERUN), TONE / CLOCK)[0])
    phase_deg = (TARGET_DEG - theta) % GRID_DEG

    # injection sizing, against the first cycles of the pre-run, at its phase
    reference = analyse(prerun, vdd, SEARCH)
    sides = search_sides(workdir, vdd, reference, logic, checked)

    # three long runs
    runs = {"none": None, "phi1": {"phi1": sides["phi1"]}, "phi0": {"phi0": sides["phi0"]}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {key: pool.submit(simulate, workdir, f"long_{key}",
                                    deck(f"long_{key}", vdd, phase_deg, CYCLES, logic, injection))
                   for key, injection in runs.items()}
        long_runs = {key: future.result() for key, future in futures.items()}
    results = {key: analyse(run, vdd, CYCLES) for key, run in long_runs.items()}
    checked += [check_logic(run, vdd) for run in long_runs.values()]
    del long_runs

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

    # detector logic over every run
    low = min(item[2] for item in checked)
    high = max(item[3] for item in checked)
    print(f"# detector word after reset: codes {low} to {high} in {len(checked)} runs")
    if (low, high) != (CODE, CODE):
        raise BenchError(f"the detector's word left code {CODE} (codes {low} to {high})")
    print(f"detector_sign_errors = {sum(item[0] for item in checked)}")
    print(f"detector_checks = {sum(item[1] for item in checked)}")
    cpu = time.process_time() + sum(os.times()[2:4])
    print(f"# frontend cpu {cpu / 60:.1f} min, wall {(time.time() - began) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, frontend.FrontendError, edges.EdgeError, sine.SineError,
            waves.WaveError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        sys.exit(1)
