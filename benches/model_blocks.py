#!/usr/bin/env python3
"""Block simulations at one corner that give the real-number model its parameters."""
import concurrent.futures
import importlib.util
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import blocks, edges, held, sine, waves  # noqa: E402

_spec = importlib.util.spec_from_file_location("offset_post", ROOT / "benches" / "offset_post.py")
offset_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(offset_post)

PERIOD = 10e-9
EDGE = 50e-12 / 0.6
CLOCK_DELAY = PERIOD / 4
UNITS = 63
CODES = 64
MID = 32
VCM = 0.8
BOLTZMANN = 1.380649e-23
HOLD_CAPACITANCE = 1e-12

# The fine run halves every reltol and time step for the convergence check.
FINE = os.environ.get("ABBTRIM_FINE") == "1"
SCALE = 0.5 if FINE else 1.0

# bias generator: DC sweep over the word, then both outputs' impedances at mid code
# reltol 1e-5: at 5e-7 no code's vcs1 step (1.07 to 1.14 mV) moves by 0.001 uV
BIAS_RELTOL = 1e-5
BIAS_AC = "dec 10 1k 10G"
KICK_BAND = (0.5e9, 5e9)

# converters: copies of dtsec_pair and nonoverlap, channel 1 at these codes' vcs1 and at
# vcs0, each output of dtbg replaced by its pi network. The fourth-order polynomial
# through seven points puts the steps within 0.25% of a copy at every code (tt).
CURVE_CODES = (0, 13, 25, 38, 50, 63)
CURVE_DEGREE = 4
CURVE_TOLERANCE = 0.02e-12
# reltol 1e-5: against 5e-6 with a 50 ps step the model steps move by at most 0.0012 ps
# and the delay from mid code to either end by 0.005 ps (tt)
CONVERTER_RELTOL = 1e-5
CONVERTER_STOP = CLOCK_DELAY + 2.5 * PERIOD + 1.5e-9
# Over their last period the copies' edges may move by 0.1 ps together (at ss channel 1
# still drifts by 0.05 ps) and by 0.05 ps apart, which is 0.4% of a step over the 12 codes
# between points and twice the numerical scatter of one edge.
SETTLE_COMMON = 0.1e-12
SETTLE_SPREAD = 0.05e-12

# extracted trim path: copies at each code and the next, one deck a pair
# reltol 3e-5: against 1.5e-5 with a 50 ps step the steps move by at most 0.007 ps
# (0.7% of the step at code 47) and step_error_pct by 0.12 (tt); 1e-4 moves the step at
# code 32 by 0.024 ps.
STEP_CODES = (0, 15, 31, 47, 62)
STEP_RELTOL = 3e-5
# Channel 1 is read at its second sampling edge, 10 ns after the clock starts. Its step
# there and one period later differ by at most 0.005 ps at tt and ss, so the run stops
# after it.
STEP_STOP = CLOCK_DELAY + PERIOD + 1.2e-9
STEP_WINDOW = (CLOCK_DELAY + PERIOD - 2e-9, STEP_STOP)
PHI_LOAD = "135f"

# sampling switch: two warm-up samples, then 20 coherent ones
# reltol 1e-5: against 5e-6 with a 50 ps step HD3 moves by 0.13, 0.7 and 0.05 dB at tt, ss
# and ff, against 16 dB or more of margin to the specification's -60 dBc. At 1e-4 the
# 1 ps scatter of the sampling edges reads as distortion, 7.5 dB of it at ss.
HD3_RELTOL = 1e-5
TONE = 45e6
TONE_BIN = 9
HD3_SAMPLES = 20
HD3_SETTLE = 2
TRACK = 4.8e-9
DRIVE_FALL = 1e-9
HD3_STOP = (HD3_SETTLE + HD3_SAMPLES) * PERIOD + 2e-9
BOOST_READ = 0.5e-9

# kT/C: 40 points a decade move the result by 0.004 uV
NOISE_SWEEP = "dec 40 1k 1T" if FINE else "dec 20 1k 1T"
NOISE_BOUNDS = (0.8, 1.2)

# comparator offset: the samples of the offset row's first 10 seeds, 4 to 7 CPU-seconds
# each, which keeps characterize() within about three CPU-minutes. The row's 30 seeds
# remain the reference; a 10-seed sigma scatters by about 24%.
OFFSET_SEEDS = tuple(range(1, 11))
OFFSET_DECK = ROOT / "benches" / "offset.sp"

# ngspice processes at a time, one thread each
WORKERS = int(os.environ.get("ABBTRIM_WORKERS", "3"))

class BlocksBenchError(RuntimeError):
    pass


class CpuLedger:
    """CPU seconds of every ngspice process, by part."""

    def __init__(self):
        self.seconds = {}
        self.lock = threading.Lock()

    def add(self, part, seconds):
        with self.lock:
            self.seconds[part] = self.seconds.get(part, 0.0) + seconds


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlocksBenchError(f"{', '.join(missing)} not set")
    header, netlist = (pathlib.Path(os.environ[name]) for name in names[:2])
    for path in (header, netlist):
        if not path.is_file():
            raise BlocksBenchError(f"{path}: no such file")
    return header, netlist, float(os.environ["SIGNOFF_TEMP"])


def simulate(folder, name, text, ledger, part, outputs):
    """Runs one deck in its own ngspice process and books its CPU seconds to part.

    Any error line in the log, a non-zero exit or a missing output fails the run.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    ledger.add(part, usage.ru_utime + usage.ru_stime)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BlocksBenchError(f"ngspice exited with {code} on {name}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if re.search(r"error", line, re.IGNORECASE)]
    if errors:
        raise BlocksBenchError(f"{log}: {errors[0].strip()}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BlocksBenchError(f"{name} wrote no {', '.join(missing)}, see {log}")


def preamble(title, header, netlist, *includes):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in includes]
    return "\n".join(lines) + "\n"


def control(save, analysis, writes, reltol, klu=True):
    solver = " klu" if klu else ""
    return f"""
.option noinit{solver} reltol={reltol * SCALE:.3g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{save}
{analysis}
{writes}
.endc
.end
"""


def clock_sources():
    return f"""Vclockp clockp_source 0 pulse(0.9 1.3 {CLOCK_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Vclockn clockn_source 0 pulse(1.3 0.9 {CLOCK_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rclockp clockp_source clkp 50
Rclockn clockn_source clkn 50"""


def converter_path():
    """Both drawn converters and the non-overlap gates with the abbtrim netlist's wire estimates."""
    return """Xconverters clkp clkn vcs0 vcs1 r0 r1 vdd 0 dtsec_pair
Xgap r0 r1 phi0 phi1 vdd 0 nonoverlap

* wire estimates of the abbtrim netlist, and each switch drive's load as in trimcore
Cwclkp clkp 0 20f
Cwclkn clkn 0 20f
Cwvcs0 vcs0 0 20f
Cwvcs1 vcs1 0 20f
Cwr0 r0 0 5f
Cwr1 r1 0 5f"""


def transient_step():
    return f"{100e-12 * SCALE:.3g}"


def device_card(text, subckt, device):
    """Model and parameters of one device inside a subcircuit of a netlist, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    inside = re.search(rf"^\.subckt\s+{re.escape(subckt)}\b.*?^\.ends", joined,
                       re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not inside:
        raise BlocksBenchError(f"no subcircuit {subckt}")
    for line in inside.group(0).splitlines():
        line = re.split(r"[$;]", line, maxsplit=1)[0]
        tokens = line.split()
        if tokens and tokens[0].lower() == device.lower():
            return tokens[1:]
    raise BlocksBenchError(f"no device {device} in {subckt}")


# bias generator

def bias_deck(vdd, header, netlist):
    bits = "\n".join(f"Btrim{k} trim{k} 0 V = v(code) > {k + 0.5} ? {vdd} : 0" for k in range(UNITS))
    ports = " ".join(f"trim{k}" for k in range(UNITS))
    return preamble("bias generator: vcs0 and vcs1 at every code, and their impedances",
                    header, netlist) + f"""
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Cwibias ibias 0 10f

* trim word from one swept level: units below the code are on
Vcode code 0 {MID}
{bits}

Xbias ibias {ports} vcs0 vcs1 vdd 0 dtbg
Itest1 0 vcs1 dc 0 ac 1
Itest0 0 vcs0 dc 0 ac 0
""" + control("", f"""dc Vcode 0 {CODES - 1} 1
wrdata bias_dc.txt v(vcs0) v(vcs1)
alter Vcode dc={MID}
ac {BIAS_AC}
wrdata bias_ac1.txt v(vcs1) v(vcs0)
alter @itest1[acmag]=0
alter @itest0[acmag]=1
ac {BIAS_AC}
wrdata bias_ac0.txt v(vcs1) v(vcs0)""", "", BIAS_RELTOL)


def read_bias(folder):
    sweep = waves.read_wrdata(folder / "bias_dc.txt", required=("v(vcs0)", "v(vcs1)"))
    codes = sweep["v-sweep"]
    if not np.array_equal(np.round(codes), np.arange(CODES)):
        raise BlocksBenchError("the bias sweep did not cover codes 0 to 63")
    columns = []
    for name in ("bias_ac1.txt", "bias_ac0.txt"):
        run = read_complex(folder / name, ("v(vcs1)", "v(vcs0)"))
        columns.append(run)
    frequency = columns[0]["frequency"]
    if not np.array_equal(frequency, columns[1]["frequency"]):
        raise BlocksBenchError("the two impedance sweeps differ in frequency")
    network = blocks.port_network(frequency, (columns[0]["v(vcs1)"], columns[0]["v(vcs0)"]),
                                  (columns[1]["v(vcs1)"], columns[1]["v(vcs0)"]), KICK_BAND)
    return sweep["v(vcs0)"], sweep["v(vcs1)"], network


def read_complex(path, names):
    """An ac wrdata file: frequency, then real and imaginary columns of each vector."""
    if not path.is_file():
        raise BlocksBenchError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if header[:1] != ["frequency"] or data.shape[1] != 1 + 2 * len(names):
        raise BlocksBenchError(f"{path}: expected frequency and {len(names)} complex vectors")
    if [name.lower() for name in header[1::2]] != [name.lower() for name in names]:
        raise BlocksBenchError(f"{path}: vectors {' '.join(header[1::2])}, not {' '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise BlocksBenchError(f"{path}: value that is not a number")
    result = {"frequency": data[:, 0]}
    for k, name in enumerate(names):
        result[name] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
    return result


# converters

def converter_deck(vdd, header, netlist, points, vcs0, network):
    """Channel 1's converter at each point's vcs, beside channel 0's at vcs0.

    Each delay runs from the clock crossing at the converter inputs to the fall of phi
    at half its swing, the channel's sampling edge, so the non-overlap gate is in it
    (0.005 ps of a step). The converters are the drawn dtsec_pair. The schematic dtsec carries no wire load
    on its starved node and gives steps 20% below the extracted path. Each output of
    dtbg is its pi network from the bias run: the shunt resistor and capacitor at each
    port and the 0.19 pF between vcs0 and vcs1 (their wires and the park, mid and bias
    nodes), through which each converter's clock kick reaches the other. Without the
    coupling capacitor the steps come out 7% above the extracted path.
    """
    copies = "\n".join(f"Xpoint{k} vdd point vcs={vcs:.9f}" for k, vcs in enumerate(points))
    saves = " ".join(f"v(xpoint{k}.{node})" for k in range(len(points))
                     for node in ("clkp", "clkn", "phi0", "phi1"))
    return preamble("converters: sampling edges against vcs, dtbg as its output network",
                    header, netlist) + f"""
Vdd vdd 0 {vdd}
.param vcs0={vcs0:.9f}

.subckt point vdd params: vcs=0.9
* clock, 0.8 Vpp differential through 50 ohm, 50 ps edges from 20 to 80%
{clock_sources()}

* dtbg outputs
Vbias1 bias1 0 {{vcs}}
Rbias1 bias1 vcs1 {network['rshunt1_ohm']:.6g}
Cbias1 vcs1 0 {network['cshunt1_f']:.6g}
Vbias0 bias0 0 {{vcs0}}
Rbias0 bias0 vcs0 {network['rshunt0_ohm']:.6g}
Cbias0 vcs0 0 {network['cshunt0_f']:.6g}
Ccouple vcs0 vcs1 {network['ccouple_f']:.6g}

{converter_path()}
Cphi0 phi0 0 {PHI_LOAD}
Cphi1 phi1 0 {PHI_LOAD}
.ends point

{copies}
""" + control(f"save {saves}", f"tran {transient_step()} {CONVERTER_STOP:.4g}",
              f"wrdata converters.txt {saves}", CONVERTER_RELTOL)


def read_converters(folder, count, vdd):
    """Skew of each copy (channel 1's delay less channel 0's), channel 0's delays, and settling.

    Channel 0's first sampling edge comes 5 ns after the clock starts and is still
    moving, so its last two of three edges are read. Channel 1's two edges carry up
    to 0.03 ps of numerical scatter, so their mean is taken. Settling is the move of
    each channel's edge over its last period: its mean over the copies shifts only
    the skew at mid code, and its spread bends the curve.
    """
    nodes = ("clkp", "clkn", "phi0", "phi1")
    names = [f"v(xpoint{k}.{node})" for k in range(count) for node in nodes]
    run = waves.read_wrdata(folder / "converters.txt", required=names)
    skews, lasts, moves = [], [], []
    for k in range(count):
        probe = {node: run[f"v(xpoint{k}.{node})"] for node in nodes}
        channel1 = blocks.clock_delays(run["time"], probe["clkp"], probe["clkn"], probe["phi1"],
                                       "rise", vdd, CLOCK_DELAY + PERIOD / 2, CONVERTER_STOP)
        channel0 = blocks.clock_delays(run["time"], probe["clkp"], probe["clkn"], probe["phi0"],
                                       "fall", vdd, CLOCK_DELAY, CONVERTER_STOP)
        if channel1.size != 2 or channel0.size != 3:
            raise BlocksBenchError(f"copy {k}: {channel1.size} channel 1 and {channel0.size} "
                                   f"channel 0 edges where 2 and 3 were due")
        skews.append(channel1.mean() - channel0[-1])
        lasts.append(channel0[-1])
        moves.append((channel1[-1] - channel1[-2], channel0[-1] - channel0[-2]))
    moves = np.array(moves)
    common = moves.mean(axis=0)
    spread = np.abs(moves - common).max()
    drift = common[np.argmax(np.abs(common))]
    if abs(drift) > SETTLE_COMMON or spread > SETTLE_SPREAD:
        raise BlocksBenchError(f"converter edges moved {drift * 1e12:+.4f} ps together and "
                               f"{spread * 1e12:.4f} ps apart in their last period")
    return np.array(skews), np.array(lasts), drift, spread


# extracted trim path

def step_deck(vdd, header, netlist, code):
    ports = " ".join(f"trim{k}" for k in range(UNITS))
    copies = "\n".join(
        f"Xcode{word} {' '.join('on' if k < word else '0' for k in range(UNITS))} vdd path"
        for word in (code, code + 1))
    saves = " ".join(f"v(xcode{word}.{phase})" for word in (code, code + 1) for phase in ("phi0", "phi1"))
    return preamble(f"trim path: channel 1 step from code {code} to {code + 1}, extracted",
                    header, netlist) + f"""
Vdd vdd 0 {vdd}
Von on 0 {vdd}

.subckt path {ports} vdd
Ibias ibias 0 10u
{clock_sources()}
Xbias ibias {ports} vcs0 vcs1 vdd 0 dtbg
{converter_path()}
Cwibias ibias 0 10f
Cphi0 phi0 0 {PHI_LOAD}
Cphi1 phi1 0 {PHI_LOAD}
.ends path

{copies}
""" + control(f"save {saves}", f"tran {transient_step()} {STEP_STOP:.4g}",
              f"wrdata step{code}.txt {saves}", STEP_RELTOL)


def read_step(folder, code, vdd):
    words = (code, code + 1)
    names = [f"v(xcode{word}.{phase})" for word in words for phase in ("phi0", "phi1")]
    run = waves.read_wrdata(folder / f"step{code}.txt", required=names)
    skews = [blocks.copy_skews(run["time"], run[f"v(xcode{word}.phi0)"], run[f"v(xcode{word}.phi1)"],
                               vdd, *STEP_WINDOW, PERIOD) for word in words]
    if any(skew.size != 1 for skew in skews):
        raise BlocksBenchError(f"step {code}: one channel 1 edge per copy was due in the window")
    return float(skews[0][0] - skews[1][0])


# sampling switch

def hd3_deck(vdd, header, netlist):
    return preamble("sampling switch: held samples of a coherent 45 MHz tone", header, netlist,
                    "spice/channel.spice") + f"""
Vdd vdd 0 {vdd}

* switch drive: a buffer like the nonoverlap output stage, from a 50 ohm source
Vdrive drive_source 0 pulse({vdd} 0 {DRIVE_FALL} {EDGE} {EDGE} {TRACK} {PERIOD})
Rdrive drive_source drive 50
XPB phi drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNB phi drive 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
Cwphi phi 0 20f

* 45 MHz, 1 Vpp differential through 50 ohm per side
Vinputp inputp_source 0 sin({VCM} 0.25 {TONE:.6g} 0 0 20)
Vinputn inputn_source 0 sin({VCM} -0.25 {TONE:.6g} 0 0 20)
Rinputp inputp_source inp 50
Rinputn inputn_source inn 50
Cwinp inp 0 40f
Cwinn inn 0 40f

Xchannel inp inn phi holdp holdn sign vdd 0 channel
Csign sign 0 5f

* boost and pump nodes start at their levels late in hold, as in the offset bench
.ic v(xchannel.xcompare.latch_q)=0 v(xchannel.xcompare.latch_qb)={vdd}
.ic v(xchannel.xswitchp.top)={0.995 * vdd:.4f} v(xchannel.xswitchp.pass_gate)={0.995 * vdd:.4f} v(xchannel.xswitchp.pump)={1.64 * vdd:.4f} v(xchannel.xswitchp.pump_bar)={vdd}
.ic v(xchannel.xswitchn.top)={0.995 * vdd:.4f} v(xchannel.xswitchn.pass_gate)={0.995 * vdd:.4f} v(xchannel.xswitchn.pump)={1.64 * vdd:.4f} v(xchannel.xswitchn.pump_bar)={vdd}
""" + control("save v(xchannel.xswitchp.gate) v(xchannel.xcompare.clkc) v(holdp) v(holdn) v(inp)",
              f"tran {transient_step()} {HD3_STOP:.4g}",
              "wrdata hd3.txt v(xchannel.xswitchp.gate) v(xchannel.xcompare.clkc) v(holdp) v(holdn) v(inp)",
              HD3_RELTOL)


def read_hd3(folder, vdd):
    """Third-order figures of the held samples, and the switch gate-to-input voltage in track.

    Each held value is read 100 ps before the comparator clock rises, the point the
    project takes for a held sample, which falls after the switch has opened and
    before the comparator's kickback.
    """
    vectors = ("v(xchannel.xswitchp.gate)", "v(xchannel.xcompare.clkc)", "v(holdp)", "v(holdn)",
               "v(inp)")
    run = waves.read_wrdata(folder / "hd3.txt", required=vectors)
    start = HD3_SETTLE * PERIOD
    instants, _, values = held.channel_samples(run["time"], *(run[name] for name in vectors[:4]),
                                               vdd, start, start + HD3_SAMPLES * PERIOD, HD3_SAMPLES)
    figures = blocks.third_harmonic(values, TONE_BIN)
    check = sine.harmonic_dbc(values, TONE_BIN, 3)
    if abs(check - figures["hd3_dbc"]) > 0.5:
        raise BlocksBenchError(f"fitted HD3 {figures['hd3_dbc']:.2f} dBc against "
                               f"{check:.2f} dBc from the spectrum")
    boost = edges.value_at(run["time"], run[vectors[0]] - run["v(inp)"], instants - BOOST_READ)
    return figures, float(np.median(boost))


def noise_deck(vdd, header, netlist, boost):
    """The sampling network in track as a linear circuit for .noise.

    The bootstrapped gate has no DC operating point (its charge sits on the boost
    capacitor), so each main switch device gets its gate from a source at the input
    common mode plus its gate-to-input voltage late in track in the transient. KLU is left out because
    it breaks .noise.
    """
    text = pathlib.Path(netlist).read_text()
    switch = device_card(text, "bootstrap_switch", "xmain")
    channel = (ROOT / "spice" / "channel.spice").read_text()
    hold = device_card(channel, "channel", "XCHP")
    wire = device_card(channel, "channel", "Cwholdp")
    if len(switch) < 5 or len(hold) < 3 or len(wire) != 3:
        raise BlocksBenchError("unexpected cards for the switch, hold capacitor or hold wire")
    switch_model = " ".join(switch[4:])
    hold_model = " ".join(hold[2:])
    sides = []
    for side in ("p", "n"):
        sides.append(f"""Vinput{side} input{side}_source 0 dc {VCM}{' ac 1' if side == 'p' else ''}
Rinput{side} input{side}_source in{side} 50
Cwin{side} in{side} 0 40f
Vgate{side} gate{side} 0 {VCM + boost:.4f}
Xmain{side} in{side} gate{side} hold{side} 0 {switch_model}
XCH{side.upper()} hold{side} 0 {hold_model}
Cwhold{side} hold{side} 0 {wire[2]}""")
    return preamble("sampling network in track: noise of the differential held value",
                    header, netlist) + f"""
Vdd vdd 0 {vdd}
Vphi phi 0 {vdd}
{chr(10).join(sides)}
Xcompare holdp holdn phi sign vdd 0 sign_comparator
Csign sign 0 5f
""" + control("", f"""noise v(holdp,holdn) Vinputp {NOISE_SWEEP}
setplot noise1
wrdata noise.txt onoise_spectrum""", "", 1e-5, klu=False)


def read_noise(folder, temperature):
    """rms differential held noise from .noise, an estimate of the sampled kT/C noise.

    ngspice has no periodic noise analysis, so the tracking network's output noise
    integrated over frequency stands in for what the hold capacitors keep. The kit's
    lvt switch reads less channel noise than its on-resistance would make (a quarter
    less at 27 C), so the figure sits up to 11% under sqrt(2kT/C), most at -40 C. A
    result outside 0.8 to 1.2 times that (a negative or lost noise source) fails.
    """
    run = waves.read_wrdata(folder / "noise.txt", required=("onoise_spectrum",))
    rms = blocks.integrated_rms(run["frequency"], run["onoise_spectrum"])
    ideal = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / HOLD_CAPACITANCE)
    if not NOISE_BOUNDS[0] <= rms / ideal <= NOISE_BOUNDS[1]:
        raise BlocksBenchError(f".noise gives {rms * 1e6:.1f} uV rms against "
                               f"{ideal * 1e6:.1f} uV of kT/C")
    return rms


# comparator offset

def mismatch_header(header, seed):
    text = pathlib.Path(header).read_text()
    text, switched = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", ".param MC_MM_SWITCH=1",
                             text, flags=re.MULTILINE | re.IGNORECASE)
    text, seeded = re.subn(r"^\.option\s+seed\s*=\s*\S*(.*)$", rf".option seed={seed}\1", text,
                           flags=re.MULTILINE | re.IGNORECASE)
    if switched != 1 or seeded != 1:
        raise BlocksBenchError(f"{header}: expected one MC_MM_SWITCH and one .option seed line")
    return text


def offset_deck(header, netlist):
    title, _, body = OFFSET_DECK.read_text().partition("\n")
    if "$ROOT" not in body:
        raise BlocksBenchError(f"{OFFSET_DECK}: no $ROOT include")
    return f"{title}\n.include {header}\n.include {netlist}\n" + body.replace("$ROOT", str(ROOT))


def read_offset(folder, vdd):
    """Offset at the 50 ohm sources and at the hold capacitors, and the bracket's width.

    At ss a decision with a few microvolts of overdrive can resolve more than 3 ns after
    its sample, after the offset bench reads it, so the search and the reading disagree
    on one decision and the bracket comes out two steps wide. Such a bracket is taken,
    because its midpoint stays within 0.3 mV against a sigma of 3 to 4 mV.
    """
    run = waves.read_wrdata(folder / "offset.txt", required=offset_post.VECTORS)
    inputs, held_values, decided = offset_post.decisions(
        run["time"], *(run[name] for name in offset_post.VECTORS), vdd)
    low, high = offset_post.bracket(inputs, decided)
    width = inputs[high] - inputs[low]
    if width > 2 * offset_post.RESOLUTION:
        raise BlocksBenchError(f"{folder}: bracket {width * 1e3:.3f} mV wide")
    return (inputs[low] + inputs[high]) / 2, (held_values[low] + held_values[high]) / 2, width


# whole characterisation

def characterize(workdir, vdd):
    """Runs every block deck in workdir and returns the model's parameters.

    delay_ps is channel 1's sampling instant against channel 0's at codes 0 to 63, less
    its value at code 32, so it falls with the code. It carries channel 0's own move
    with the code (channel0_move_ps), which reaches vcs0 through its coupling to vcs1
    in dtbg, as the extracted steps do. model_step_ps and extracted_step_ps map each
    code k of STEP_CODES to the step from k to k + 1, positive where k + 1 samples
    earlier. k3_per_v2 applies to the differential held value in volts, ktc_uv_rms and
    offset_sigma_mv to the differential held value and input. cpu_seconds holds the
    CPU time of the ngspice processes of each part.
    """
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist, temperature = environment()
    ledger = CpuLedger()

    def trim_curve():
        simulate(workdir, "bias", bias_deck(vdd, header, netlist), ledger, "bias",
                 ("bias_dc.txt", "bias_ac1.txt", "bias_ac0.txt"))
        vcs0, vcs1, network = read_bias(workdir)
        points = [vcs1[code] for code in CURVE_CODES] + [vcs0[MID]]
        simulate(workdir, "converters",
                 converter_deck(vdd, header, netlist, points, vcs0[MID], network),
                 ledger, "converters", ("converters.txt",))
        skews, channel0, drift, spread = read_converters(workdir, len(points), vdd)
        delays = blocks.delay_curve(points, skews, vcs1, MID, CURVE_DEGREE, CURVE_TOLERANCE)
        mid_skew = np.polynomial.Polynomial.fit(points, skews, CURVE_DEGREE)(vcs1[MID])
        moved = np.polynomial.Polynomial.fit(points, channel0, CURVE_DEGREE)(vcs1[[0, -1]])
        context = {"mid_skew_ps": mid_skew * 1e12, "channel0_move_ps": (moved[1] - moved[0]) * 1e12,
                   "converter_drift_ps": drift * 1e12, "converter_spread_ps": spread * 1e12}
        return vcs0, vcs1, network, delays, context

    def extracted_step(code):
        simulate(workdir, f"step{code}", step_deck(vdd, header, netlist, code), ledger,
                 "extracted_steps", (f"step{code}.txt",))
        return read_step(workdir, code, vdd)

    def switch():
        simulate(workdir, "hd3", hd3_deck(vdd, header, netlist), ledger, "hd3", ("hd3.txt",))
        figures, boost = read_hd3(workdir, vdd)
        simulate(workdir, "noise", noise_deck(vdd, header, netlist, boost), ledger, "noise",
                 ("noise.txt",))
        return figures, boost, read_noise(workdir, temperature)

    def offset(seed):
        folder = workdir / f"offset_seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(mismatch_header(header, seed))
        simulate(folder, "offset", offset_deck(folder / "header.spice", netlist), ledger, "offset",
                 ("offset.txt",))
        return read_offset(folder, vdd)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        curve = pool.submit(trim_curve)
        sampling = pool.submit(switch)
        steps = {code: pool.submit(extracted_step, code) for code in STEP_CODES}
        offsets = [pool.submit(offset, seed) for seed in OFFSET_SEEDS]
        vcs0, vcs1, network, delays, context = curve.result()
        extracted = {code: future.result() for code, future in steps.items()}
        figures, boost, ktc = sampling.result()
        found = [future.result() for future in offsets]

    model = {code: float(delays[code] - delays[code + 1]) for code in STEP_CODES}
    error, worst_code = blocks.step_error_pct(model, extracted)
    return {
        "delay_ps": [float(value * 1e12) for value in delays],
        "vcs0_v": [float(value) for value in vcs0],
        "vcs1_v": [float(value) for value in vcs1],
        "vcs_rout_ohm": network["rout1_ohm"],
        "extracted_step_ps": {code: value * 1e12 for code, value in extracted.items()},
        "model_step_ps": {code: value * 1e12 for code, value in model.items()},
        "step_error_pct": error,
        "k3_per_v2": figures["k3"],
        "hd3_dbc": figures["hd3_dbc"],
        "ktc_uv_rms": ktc * 1e6,
        "offset_sigma_mv": blocks.sample_sigma([value for value, _, _ in found]) * 1e3,
        "cpu_seconds": dict(sorted(ledger.seconds.items())),
        # context for the model and its readers
        **{name: float(value) for name, value in context.items()},
        "step_error_code": worst_code,
        "vcs0_rout_ohm": network["rout0_ohm"],
        "vcs_network": network,
        "hd3_amplitude_v": figures["amplitude"],
        "hd3_phase_deg": figures["phase_deg"],
        "switch_gate_to_input_v": boost,
        "comparator_offset_sigma_mv": blocks.sample_sigma([value for _, value, _ in found]) * 1e3,
        "offset_seeds": len(found),
        "offset_bracket_max_mv": max(width for _, _, width in found) * 1e3,
    }


def figure_lines(result):
    """name = number lines of every figure, lists and tables by index."""
    lines = []
    for name, value in result.items():
        if isinstance(value, dict):
            lines += [f"{name}_{key} = {number:.6g}" for key, number in value.items()]
        elif isinstance(value, list):
            lines += [f"{name}_{index} = {number:.6g}" for index, number in enumerate(value)]
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


def main():
    began = time.time()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = characterize(workdir, vdd)
    (workdir / "blocks.json").write_text(json.dumps(result, indent=1) + "\n")
    for line in figure_lines(result):
        print(line)
    cpu = time.process_time() + sum(os.times()[2:4])
    print(f"# blocks cpu {cpu / 60:.2f} min, wall {(time.time() - began) / 60:.2f} min")


if __name__ == "__main__":
    try:
        main()
    except (BlocksBenchError, blocks.BlocksError, edges.EdgeError, sine.SineError,
            waves.WaveError, offset_post.OffsetError, KeyError, OSError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
