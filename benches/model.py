#!/usr/bin/env python3
"""model bench: block simulations at the corner, then the calibration loop's records in Verilator."""
import concurrent.futures
import json
import os
import pathlib
import random
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import blocks as block_figures, loop  # noqa: E402
import model_blocks  # noqa: E402

RATE = 200e6
FULL_SCALE = 0.5
TH_ACQUIRE = 2048
TH_TRACK = 32768
WORKERS = 3
CAPTURE = 8192
SOURCES = ["model/public.vlt", "rtl/skew_detector.sv", "model/abbtrim_model.sv", "model/run_model.cpp"]

# non-coherent tones, and a sum of eight tones at random frequencies up to 95 MHz
TONE_45 = 45.1234e6
TONE_90 = 90.0713e6
RANDOM_TONES = 8


class BenchError(RuntimeError):
    pass


def random_input(seed=7):
    draw = random.Random(seed)
    amplitude = FULL_SCALE / 4 / np.sqrt(RANDOM_TONES / 2)
    return [(draw.uniform(1e6, 95e6), amplitude, draw.uniform(0, 360)) for _ in range(RANDOM_TONES)]


def case(name, kind, tones, skew, start=32, offsets=(0.0, 0.0), input_offset=0.0,
         acquire=15_000_000, track=5_000_000, measure=5_000_000, capture=0, seed=1):
    return {"name": name, "kind": kind, "tones": tones, "skew": skew, "start": start,
            "offsets": offsets, "input_offset": input_offset, "acquire": acquire, "track": track,
            "measure": measure, "capture": capture, "seed": seed}


def cases(sigma):
    """Every case of the model bench; sigma is the comparator offset sigma in volts.

    kind: "sign" judges the net update, "track" the first step, the convergence and the residual
    after a long tracking record, "acquire" the first step and the convergence from a rail, "hold"
    that the word does not run away, "small" the same, with whether it calibrated, and "rail"
    that the word reaches no rail.
    """
    inputs = {"45": [(TONE_45, FULL_SCALE, 10.0)], "90": [(TONE_90, FULL_SCALE, 10.0)],
              "random": random_input()}
    spread = (sigma, -sigma)
    listed = []

    # update sign from mid code
    for label, tones in inputs.items():
        for skew in (-20.0, -4.0, 4.0, 20.0):
            listed.append(case(f"sign_{label}_{skew:+.0f}ps", "sign", tones, skew, offsets=spread,
                               acquire=4_000_000, track=0, measure=1_000_000))

    # convergence and residual
    for label, tones in inputs.items():
        for skew in (10.3, -9.6):
            listed.append(case(f"track_{label}_{skew:+.1f}ps", "track", tones, skew, offsets=spread,
                               acquire=10_000_000, track=80_000_000, measure=60_000_000,
                               capture=CAPTURE if label == "90" else 0))
            for start in (0, 63):
                listed.append(case(f"acquire_{label}_{skew:+.1f}ps_from_{start}", "acquire", tones,
                                   skew, start=start, offsets=spread,
                                   acquire=25_000_000 if label == "random" else 15_000_000))
    for label, frequency in (("45.01", 45.01e6), ("45_plus_1khz", 45e6 + 1e3)):
        listed.append(case(f"track_{label}_+10.3ps", "track", [(frequency, FULL_SCALE, 10.0)], 10.3,
                           offsets=spread, acquire=10_000_000, track=30_000_000, measure=20_000_000))

    # coherent tones, which carry no skew information
    coherent = [(f"45_phase{phase:.1f}", 45e6, phase) for phase in (0.5, 2.5, 4.5, 6.5)]
    coherent += [(f"90_phase{phase:.1f}", 90e6, phase) for phase in (0.5, 2.5, 4.5, 6.5)]
    coherent += [("45.5", 45.5e6, 10.0), ("45_plus_10hz", 45e6 + 10, 10.0)]
    for label, frequency, phase in coherent:
        for start in (0, 32, 63):
            listed.append(case(f"hold_{label}_from_{start}", "hold", [(frequency, FULL_SCALE, phase)],
                               10.3, start=start, offsets=spread, acquire=3_000_000, track=1_000_000,
                               measure=1_000_000))

    # small inputs near DC and half the rate, with two-sigma offsets and an input offset
    for frequency in (5.0123e6, 90.0713e6, 95.0371e6):
        for level_db in (0, -10, -20):
            amplitude = FULL_SCALE * 10 ** (level_db / 20)
            for label, offsets in (("equal", (2 * sigma, 2 * sigma)), ("opposite", (2 * sigma, -2 * sigma))):
                listed.append(case(f"small_{frequency / 1e6:.1f}MHz_{level_db}dBFS_{label}", "small",
                                   [(frequency, amplitude, 10.0)], 5.0, offsets=offsets,
                                   acquire=8_000_000, track=2_000_000, measure=2_000_000))
        listed.append(case(f"small_{frequency / 1e6:.1f}MHz_0dBFS_input_offset", "small",
                           [(frequency, FULL_SCALE, 10.0)], 5.0, offsets=spread, input_offset=0.08,
                           acquire=8_000_000, track=2_000_000, measure=2_000_000))

    # offsets that reverse the update, and a long raster
    for label, offsets in (("plus_minus", (5e-3, -5e-3)), ("minus_plus", (-5e-3, 5e-3))):
        listed.append(case(f"reverse_1MHz_{label}", "rail", [(1e6, 0.16, 10.0)], 5.0, offsets=offsets,
                           acquire=8_000_000, track=2_000_000, measure=2_000_000))
    for phase in (0.0, 0.09, 0.18, 0.27):
        listed.append(case(f"raster_5.1MHz_phase{phase:.2f}", "rail", [(5.1e6, FULL_SCALE, phase)], 5.0,
                           offsets=spread, acquire=8_000_000, track=2_000_000, measure=2_000_000))
    return listed


def parameter_text(item, delay_ps, k3, noise_v):
    numbers = list(delay_ps) + [k3, noise_v, item["skew"], item["input_offset"], *item["offsets"],
                                item["seed"], len(item["tones"])]
    for frequency, amplitude, phase in item["tones"]:
        numbers += [frequency, amplitude, phase]
    return "\n".join(repr(float(value)) for value in numbers) + "\n"


def build(workdir):
    """Verilator build of the model with the detector, in the run folder."""
    objects = workdir / "model_obj"
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-O3", "--x-assign", "fast",
               "--x-initial", "fast", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-CFLAGS", "-O2",
               "-MAKEFLAGS", "OPT_FAST=-O2", "--Mdir", str(objects), "--top-module", "abbtrim_model",
               *(str(ROOT / source) for source in SOURCES), "-o", "run_model"]
    with (workdir / "model_build.log").open("w") as log:
        done = subprocess.run(command, cwd=workdir, stdout=log, stderr=subprocess.STDOUT, timeout=1800)
    if done.returncode != 0:
        raise BenchError(f"Verilator build failed, see {workdir / 'model_build.log'}")
    return objects / "run_model"


def run_case(binary, workdir, item, delay_ps, k3, noise_v):
    folder = workdir / "cases"
    params = folder / f"{item['name']}.params"
    record = folder / f"{item['name']}.record"
    params.write_text(parameter_text(item, delay_ps, k3, noise_v))
    command = [str(binary), f"+params={params}", f"+out={record}", f"+start={item['start']}",
               f"+acquire={item['acquire']}", f"+track={item['track']}", f"+measure={item['measure']}",
               f"+trace={max((item['acquire'] + item['track']) // 200, 1)}", f"+capture={item['capture']}"]
    with (folder / f"{item['name']}.log").open("w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise BenchError(f"model case {item['name']} failed, see {folder / (item['name'] + '.log')}")
    return loop.read_record(record), usage.ru_utime + usage.ru_stime


def judge(item, record, delay_ps):
    """Verdicts of one case: which counts it adds to, and its residual."""
    best = loop.best_code(delay_ps, item["skew"])
    start = item["start"]
    occupancy = record["occupancy"]
    mean = loop.mean_code(occupancy)
    verdict = {"best": best, "sign_error": 0, "unconverged": 0, "runaway": 0, "residual": None,
               "calibrated": None}
    if item["kind"] == "sign":
        moved = record["final"] - start
        verdict["sign_error"] = int(moved == 0 or (moved > 0) != (best > start))
    elif item["kind"] in ("track", "acquire"):
        if best != start:
            verdict["sign_error"] = int(not loop.update_sign_right(record["first_direction"], start, best))
        verdict["unconverged"] = int(not loop.converged(occupancy, best))
        if item["kind"] == "track":
            verdict["residual"] = loop.residual_ps(occupancy, delay_ps, item["skew"])
    elif item["kind"] in ("hold", "small"):
        verdict["runaway"] = int(loop.ran_away(mean, record["final"], start, best)
                                 or loop.reached_rail(record["lowest"], record["highest"], start))
        if item["kind"] == "small":
            verdict["calibrated"] = loop.converged(occupancy, best)
    elif item["kind"] == "rail":
        verdict["runaway"] = int(loop.reached_rail(record["lowest"], record["highest"], start))
    else:
        raise BenchError(f"unknown case kind {item['kind']}")
    return verdict


def main():
    began = time.time()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    blocks = model_blocks.characterize(workdir, vdd)
    (workdir / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
    delay_ps = blocks["delay_ps"]
    noise_v = blocks["ktc_uv_rms"] * 1e-6
    sigma = blocks["offset_sigma_mv"] * 1e-3
    print(f"# blocks: k3 {blocks['k3_per_v2']:.4g} 1/V^2, kT/C noise {blocks['ktc_uv_rms']:.1f} uV rms "
          f"(estimate from .noise), offset sigma {blocks['offset_sigma_mv']:.3f} mV")
    print(f"# delay_ps: {' '.join(f'{value:.3f}' for value in delay_ps)}")
    for code, step in blocks["extracted_step_ps"].items():
        print(f"# step at code {code}: model {blocks['model_step_ps'][code]:.4f} ps, "
              f"extracted {step:.4f} ps")

    binary = build(workdir)
    (workdir / "cases").mkdir(exist_ok=True)
    listed = cases(sigma)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_case, binary, workdir, item, delay_ps, blocks["k3_per_v2"], noise_v)
                   for item in listed]
        results = [future.result() for future in futures]

    totals = {"sign_error": 0, "unconverged": 0, "runaway": 0}
    residuals, spurs, switch_faults = [], [], 0
    for item, (record, cpu) in zip(listed, results):
        verdict = judge(item, record, delay_ps)
        for key in totals:
            totals[key] += verdict[key]
        switch_faults += record["switch_fault_clocks"]
        residual = "" if verdict["residual"] is None else f", residual {verdict['residual']:+.3f} ps"
        if verdict["residual"] is not None:
            residuals.append(verdict["residual"])
        spur = ""
        if item["capture"]:
            before = loop.image_dbc(record["before"], item["tones"][0][0], RATE)
            after = loop.image_dbc(record["after"], item["tones"][0][0], RATE)
            spurs.append(after)
            spur = f", image {before:.1f} dBc before and {after:.1f} dBc after"
        calibrated = "" if verdict["calibrated"] is None else \
            (", calibrated" if verdict["calibrated"] else ", not calibrated")
        near = loop.within_one(record["occupancy"], verdict["best"])
        failed = [key for key in totals if verdict[key]]
        print(f"# case {item['name']}: threshold {TH_ACQUIRE} then {TH_TRACK}, "
              f"{item['acquire'] + item['track']} clocks, cpu {cpu:.1f} s, start {item['start']}, "
              f"best {verdict['best']}, final {record['final']}, span {record['lowest']} to "
              f"{record['highest']}, mean {loop.mean_code(record['occupancy']):.2f}, within one code {near:.2f}, "
              f"held {record['held']}, settled skew {loop.residual_ps(record['occupancy'], delay_ps, item['skew']):+.2f} ps"
              f"{residual}{spur}{calibrated}"
              + (f", FAILS {' '.join(failed)}" if failed else ""))

    print(f"residual_ps = {max(abs(value) for value in residuals):.4f}")
    print(f"spur_90mhz_dbc = {max(spurs):.2f}")
    print(f"step_error_pct = {blocks['step_error_pct']:.3f}")
    print(f"offset_sigma_mv = {blocks['offset_sigma_mv']:.4f}")
    print(f"switch_k3_per_v2 = {blocks['k3_per_v2']:.6g}")
    print(f"ktc_uv_rms = {blocks['ktc_uv_rms']:.2f}")
    print(f"update_sign_errors = {totals['sign_error']}")
    print(f"unconverged = {totals['unconverged']}")
    print(f"runaway = {totals['runaway']}")
    print(f"switch_fault_clocks = {switch_faults}")
    print(f"cases = {len(listed)}")
    cpu = time.process_time() + sum(os.times()[2:4])
    print(f"# model cpu {cpu / 60:.1f} min, wall {(time.time() - began) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.LoopError, model_blocks.BlocksBenchError, block_figures.BlocksError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
