# Abbtrim

Abbtrim is a two-channel time-interleaved track-and-hold front end in SKY130 for a software-defined radio receiver. Each channel samples at 100 MS/s on opposite crossings of one 100 MHz differential clock, so the pair delivers 200 MS/s. Channel 1's sampling edge can be moved in steps of about 1 ps by a 63-unit thermometer word, which a sign-based background loop sets so that the skew between the channels goes to zero. The supply range is 1.62 to 1.98 V and the temperature range -40 to 125 C.

The technique follows the thesis "Mixed-signal clock-skew calibration in time-interleaved analog-to-digital converters" (Télécom ParisTech, 2007): the detector looks only at each channel's sign bit, filters the interleaved signs with H(z) = 1 - z^-2 and correlates the result with a {+1, -1} modulation to step the word.

```
                     clkp, clkn (100 MHz, channel 1 takes them swapped)
                        |                  |
 ibias ---> dtbg --vcs0--> dtsec 0 --r0--+--> nonoverlap --phi0--> channel 0 --> sign0
            ^    --vcs1--> dtsec 1 --r1--+               --phi1--> channel 1 --> sign1
            |                                                  ^          ^
 trim[62:0] +                       inp, inn (50 ohm per side) +----------+
```

| Block | File | What it does |
|---|---|---|
| `dtbg` | spice/dtbg.spice | Bias generator. A PMOS mirror from `ibias` feeds two replicas of the converter tail, each a tail unit with its res_high_po resistor. The trim side carries a base source plus the 63 unit sources, each steered by a complementary pair of PMOS switches into vcs1 or into a park node near the same potential; the mid side carries the base plus 32 units. |
| `dtsec` | spice/dtsec.spice | Current-starved differential-to-single-ended clock converter with a degenerated tail at three times its dtbg branch. The starved node's fall is the sampling edge, and a balanced first stage trips on its straight part. |
| `dtsec_pair` | spice/dtsec_pair.spice | Both converters, channel 1's on the swapped clock, drawn as one cell. |
| `nonoverlap` | spice/nonoverlap.spice | Holds each channel's switch off until the other has opened. The sampling edge passes one gate whose side input is static. |
| `bootstrap_switch` | spice/bootstrap_switch.spice | Bootstrapped NMOS sampling switch. |
| `sign_comparator` | spice/sign_comparator.spice | StrongARM comparator and SR latch, clocked by its channel's switch drive, delayed and inverted. |
| `channel` | spice/channel.spice | Two switches, two 1 pF cap_mim_m3_1 hold capacitors and one comparator. |
| `abbtrim` | spice/abbtrim.spice | The front end, with estimated wire loads on the nets between blocks. |

The trim core (`dtbg`, `dtsec_pair` with both converters, and `nonoverlap`, each a cell of its own) is drawn in Magic by layout/trimcore.tcl, and the benches simulate its extracted netlist. The detector, `skew_detector` (rtl/skew_detector.sv), is synthesisable SystemVerilog. It runs inside the whole-circuit frontend bench through ngspice's d_cosim, inside a sample-level model of both channels (model/abbtrim_model.sv) for the loop's long records, and through the stock OpenROAD flow on sky130_fd_sc_hd (flow/). signoff/pending lists every part and row that is still open.

The detector holds the word in three cases besides normal tracking, because the sign detector has blind spots. A rate guard holds it when the threshold is reached faster than any skew inside the range can cause (a tone coherent with the clock on a short raster). It restores the starting word and holds when several steps in one direction do not reduce the accumulation rate (coherent tones on long rasters, such as 5.1 MHz, which is 51/2000 of 200 MS/s). And it restores the earlier word and holds when threshold crossings come faster while the word moves the way they command, which is how comparator offsets that reverse the update show up (a 1 MHz tone at 0.16 V peak with offsets of +5 and -5 mV).

## Ports of `skew_detector`

| Port | Direction | Description |
|---|---|---|
| `clk` | input | Rising edge of `phi1` |
| `rst_n` | input | Asynchronous reset, active low; the word resets to code 32 |
| `sign0`, `sign1` | input | Comparator decisions, registered on `clk` |
| `enable` | input | Low clears the accumulator, the run counters and a hold |
| `gear` | input | 0 for acquisition (threshold 2048), 1 for tracking (threshold 32768); the datasheet's Calibration loop section says when to raise it and when the residual holds |
| `trim[62:0]` | output | Thermometer word |
| `trim_n[62:0]` | output | Inverse of `trim`, for the unit switches |
| `held` | output | The word is held after a restore |

## Ports of `abbtrim`

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | input | Analog input, 0.8 V common mode, 1 Vpp differential full scale |
| `clkp`, `clkn` | input | 100 MHz clock, 1.1 V common mode, 0.8 Vpp differential |
| `ibias` | input | 10 uA drawn out of the pin |
| `trim0` ... `trim62` | input | Thermometer word for channel 1. A 1 steers the unit into the trim side and moves channel 1's sampling instant earlier. |
| `sign0`, `sign1` | output | Latched comparator decisions |
| `phi0`, `phi1` | output | Switch drives of each channel |
| `hold0p` ... `hold1n` | output | Hold capacitor nodes |

## Results

Every figure below comes from the CI run on a clean clone of commit b68688c (`make test`, 21 December 2026, run alone on eight cores), which ended SIGNOFF OPEN for abbtrim (its one miss, switch_stress, on the pending list), with the three planted faults of abbtrim caught, and SIGNOFF PASS for trimcore (DRC, LVS, extraction, trimcore_step and its planted layout fault). The source column says which netlist made the figure: "extracted" is the drawn trim core with its wiring capacitance (merged by tools/merge_parallel.py) together with the schematics of the switches and comparators; "schematic" is the hand-written netlists with junction areas and estimated wire loads. signoff labels every abbtrim row "on the schematic" because the switches and comparators have no layout. "Worst" is the worst point over the corners (tt, ss and ff) and, where the row says so, over -40, 27 and 125 C at each corner.

| Row | Limit | tt, 27 C | Worst, where | Source | Status |
|---|---|---|---|---|---|
| Trim step, smallest (trim_step_min) | at least 0.6 ps | 0.848 ps | 0.696 ps, ss 125 C | extracted | met |
| Trim step, largest (trim_step_max) | at most 2.0 ps | 1.545 ps | 1.717 ps, ff -40 C | extracted | met |
| Trim range above mid code (trim_range_above) | at least 20 ps | 30.08 ps | 25.60 ps, ss 125 C | extracted | met |
| Trim range below mid code (trim_range_below) | at least 20 ps | 41.93 ps | 38.03 ps, ss 125 C | extracted | met |
| Untrimmed skew sigma, 30 seeds (untrimmed_skew_sigma) | at most 5 ps | 2.74 ps | (tt only) | extracted | met |
| Switch HD3 (switch_hd3) | at most -60 dBc | -75.55 dBc | -73.03 dBc, ff -40 C | extracted | met |
| Shift error, tt (frontend_shift_tt) | at most 2 ps | 0.169, 0.203 ps | (tt only) | extracted | met |
| Injected shift, tt (frontend_injected_tt) | 9 to 11 ps | 9.67, 9.71 ps | (tt only) | extracted | met |
| Decision errors, tt (frontend_decisions_tt) | 0 | 0 | (tt only) | extracted | met |
| Shift error (frontend_shift) | at most 2 ps | 0.169, 0.203 ps | 0.235 ps, ff | extracted | met at every corner |
| Injected shift (frontend_injected) | 9 to 11 ps | 9.67, 9.71 ps | 9.67 ps, tt; 10.11 ps, ss | extracted | met at every corner |
| Decision errors (frontend_decisions) | 0 | 0 | 0 | extracted | met at every corner |
| Analog power (analog_power) | at most 5 mW | 3.37 mW | (tt only) | extracted | met |
| Switch non-overlap, frontend (project row) | at least 100 ps | 203.5 ps | 181.4 ps, ff | extracted | met |
| Switch non-overlap, all codes (project row) | at least 100 ps | 195.0 ps | 143.3 ps, ff -40 C | extracted | met |
| Sample to comparator firing, hd3 (project row) | at least 600 ps | 776.5 ps | 646.5 ps, ff -40 C | extracted | met |
| Sample to comparator firing, frontend (project row) | at least 600 ps | 775.3 ps | 706.0 ps, ff | extracted | met |
| Switch device stress (project row) | at most 1.98 V | 2.041 V | 2.139 V, ff -40 C | extracted | missed at six of nine points; pending |
| Channel offset sigma, 30 seeds (project row) | at most 5 mV | 3.23 mV | (tt only) | schematic | met |
| Trim core step at mid code (trimcore_step, project row) | 0.6 to 2.0 ps | 1.118 ps | 1.189 ps, ss | extracted | met |
| Trim core DRC, LVS and capacitance extraction | clean | | | layout | DRC clean in the kit's KLayout deck and Magic's rules (antenna and density rules not run), LVS matched, capacitance extracted |
| Residual skew (residual_skew) | at most 1.0 ps | 0.369 ps | 0.667 ps, ss | model | met |
| Residual skew, stretch (residual_skew_stretch) | at most 0.5 ps | 0.369 ps | 0.667 ps, ss | model | missed at ss; a stretch row gates nothing |
| Interleaving spur at 90 MHz, stretch (interleaving_spur_stretch) | at most -72 dBc | -72.49 dBc | -72.49 dBc, tt | model | met |
| Model trim step against extracted (model_step_agreement) | at most 15% | 1.83% | 1.85%, ss | model against extracted | met |
| Model update sign (model_update_sign) | 0 | 0 | 0 | model | met at every corner |
| Model convergence (model_convergence) | 0 | 0 | 0 | model | met at every corner |
| Model run-away (model_runaway, project row) | 0 | 0 | 0 | model | met at every corner |
| Model trim units with trim equal to trim_n (model_switch_faults, project row) | 0 | 0 | 0 | model | met at every corner |
| Switch HD3 in its own bench (switch_block_hd3, project row) | at most -60 dBc | -76.30 dBc | -76.30 dBc, tt | schematic | met |
| Detector registered signs in the frontend (frontend_detector_signs, project row) | 0 | 0 | 0 at every corner | extracted with the RTL | met |
| Detector bench failures and checks (detector_bench, detector_bench_checks) | 0, at least 1000 | 0 of 144,706,284 | | RTL in Verilator | met |
| Detector reset test (detector_reset) | 0 unknown outputs | 0 | | RTL in Icarus | met |
| Route violations (flow_violations) | 0 | 0 | | stock OpenROAD flow | met |
| Derate (flow_derate) | at least 5% | 5% | | stock OpenROAD flow | met |
| Setup and hold slack, slow (flow_setup_slow, flow_hold_slow) | at least 0 ns | 0.448, 0.201 ns | | ss, 100 C, 1.60 V | met |
| Setup and hold slack, fast (flow_setup_fast, flow_hold_fast) | at least 0 ns | 2.750, 0.235 ns | | ff, -40 C, 1.95 V | met |

Other figures of the same run: at ss the front end draws 2.75 mW and at ff 4.49 mW; the smallest held magnitude is 37.7 mV (at least 35 mV wanted). The trim core's skew at code 32 without mismatch is -0.131 ps at tt on the drawn and extracted core (trimcore bench), against -0.055 ps on the schematic with the earlier starved-node capacitor (development run). The trim bench reads each step between two copies of the abbtrim on one time grid, at reltol 3e-5; its convergence check against 1.5e-5 passes at ff, -40 C and ss, 125 C, the points nearest the step limits (development runs, figures in the design notes). The untrimmed skew sigma has read 1.72, 2.37 and 2.74 ps in the CI runs of commits 16452d1, 91aded0 and cd8058b, as the netlist changed and each seed drew other values; the design notes discuss it. The planted faults are caught: a narrow comparator input pair fails channel_offset_sigma, and a via dropped from dtsec_pair's layout fails LVS.

The CPU time of each bench, as CI printed it for the run of commit b68688c, made alone on eight cores on a clean clone:

| Bench | Runs | CPU-minutes | Longest run |
|---|---|---|---|
| abbtrim frontend (with the detector through d_cosim) | 3 | 196.2 | 67.7 |
| abbtrim trim | 9 | 246.1 | 30.7 |
| abbtrim model | 3 | 33.4 | 11.4 |
| abbtrim hd3 | 9 | 32.9 | 4.0 |
| abbtrim skew | 30 | 24.3 | 0.8 |
| abbtrim flow | 1 | 8.3 | 8.3 |
| abbtrim offset | 30 | 4.1 | 0.1 |
| abbtrim switch | 3 | 1.6 | 0.5 |
| abbtrim detector | 1 | 0.7 | 0.7 |
| abbtrim reset | 1 | 0.0 | 0.0 |
| trimcore trimcore | 3 | 2.6 | 0.9 |
| total of the benches | | 550.3 | |

The whole run took 560 CPU-minutes (every process, user and system, as the shell's `times` printed it, the planted faults included) and 75 minutes of wall time on eight cores. The same frontend and trim benches took 82 and 145 CPU-minutes in a clean-clone run of commit be3170d; in this run signoff started the nine frontend records, the nine trim points and the model's nine case workers together, about 30 processes on eight cores, and the CPU time of each grew with that load. The plan's 200 CPU-minutes are missed by more than a factor of two, and on a machine with two cores this CI would take well over its 120-minute limit. The pending list states this with the attempts made, which the design notes record.

## Using it

Two commands cover normal use:

```
make frontend   # the whole front end at tt, with its detector logic; prints its figures
make test       # every test: measurement tests, then signoff run on each configuration
```

`make test` is what CI runs, after its script installs the packages. It prints each bench's CPU time and the total, the total wall time and signoff/pending. Other targets:

| Target | What it does |
|---|---|
| `make model` | the calibration loop at tt: block simulations, then the model's 89 records |
| `make detector` | the detector's self-checking bench in Verilator |
| `make reset` | the detector's reset test in Icarus |
| `make flow` | the detector through the stock OpenROAD flow, with timing at the slow and fast corners |
| `make converge` | each bench at tt beside a run at half its reltol and time step |
| `make blocks` | the block benches in benches/blocks at tt, ss and ff (the clock-path bench prints the vcs ripple and time constant) |
| `make crossed` | the block benches where the ranges cross: slow transistors with low resistors and capacitors, hot, 1.62 V, and fast ones with high resistors and capacitors, cold, 1.98 V |
| `make sensitivity` | the skew's sensitivity to one device at a time at tt, weighted by the kit's mismatch (tools/sensitivity.py) |
| `make dtbg` | regenerates the dtbg netlist from its generator |
| `make layout` | draws the trim core in Magic (layout/trimcore.tcl) and writes one GDS a cell in build/layout |
| `make merged` | extracts the drawn cells with capacitance and merges parallel devices into build/merged, which the benches simulate |
| `make layout-plot` | the picture of the drawn trim core in doc/plots |
| `make plots` | the datasheet plots from the last signoff run |

The project needs these tools on the machine: ngspice 45 with its d_cosim link to Icarus, Magic and KLayout, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every bench against the specification's limits in signoff/abbtrim.limits.toml. The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Each deck prints its own CPU time with `shell ps -o cputimes=...`, because ngspice's `rusage` reports analysis time as wall time on this build; tools/cpu_report.py adds them up.

Python packages are pinned in requirements.txt. The sine fit comes from ADCToolbox (fit_sine_4param).

## Documents

- The design review (in doc/): the review findings on the plan, with the test that covers each.
- The design notes (in doc/): each design failure met, with its cause and fix.
- The datasheet (in doc/): operating conditions, characteristics over corners and the main curves.
