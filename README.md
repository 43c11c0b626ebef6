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
| `dtbg` | spice/dtbg.spice | Bias generator. A PMOS mirror from `ibias` feeds two diode-connected replicas of the converter tail through res_high_po degeneration. The trim side carries a base source plus the 63 steered unit sources, the mid side the base plus 32 units. |
| `dtsec` | spice/dtsec.spice | Current-starved differential-to-single-ended clock converter. The starved node's fall, driven by the degenerated tail, is the sampling edge. |
| `nonoverlap` | spice/nonoverlap.spice | Holds each channel's switch off until the other has opened. The sampling edge passes one gate whose side input is static. |
| `bootstrap_switch` | spice/bootstrap_switch.spice | Bootstrapped NMOS sampling switch. |
| `sign_comparator` | spice/sign_comparator.spice | StrongARM comparator and SR latch, clocked by its channel's switch drive, delayed and inverted. |
| `channel` | spice/channel.spice | Two switches, two 1 pF cap_mim_m3_1 hold capacitors and one comparator. |
| `abbtrim` | spice/abbtrim.spice | The front end, with estimated wire loads on the nets between blocks. |

The detector logic and the real-number model of the calibration loop are not built yet, and the trim core has no layout yet. signoff/pending lists every part and row that is still open.

The detector, `skew_detector`, will hold the word in three cases besides normal tracking, because the sign detector has blind spots. A rate guard holds it when the threshold is reached faster than any skew inside the range can cause (a tone coherent with the clock on a short raster). It restores the starting word and holds when several steps in one direction do not reduce the accumulation rate (coherent tones on long rasters, such as 5.1 MHz, which is 51/2000 of 200 MS/s). And it restores the earlier word and holds when threshold crossings come faster while the word moves the way they command, which is how comparator offsets that reverse the update show up (a 1 MHz tone at 0.16 V peak with offsets of +5 and -5 mV).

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

Every figure below comes from the schematic netlists (with junction areas and estimated wire loads), from the CI run on a clean clone of the commit that added the non-overlap rows (`make test`, 20 December 2026). None comes from an extracted layout or from the model, which do not exist yet. "Worst" is the worst point over the corners (tt, ss and ff) and, where the row says so, over -40, 27 and 125 C at each corner.

| Row | Limit | tt, 27 C | Worst, where | Status |
|---|---|---|---|---|
| Trim step, smallest (trim_step_min) | at least 0.6 ps | 0.867 ps | 0.727 ps, ss 125 C | met on the schematic; extracted not drawn |
| Trim step, largest (trim_step_max) | at most 2.0 ps | 2.093 ps | 2.328 ps, tt -40 C | missed: the bench's first step reads high (static runs give 1.44 ps); pending |
| Trim range above mid code (trim_range_above) | at least 20 ps | 29.81 ps | 25.64 ps, ss 125 C | met on the schematic; extracted not drawn |
| Trim range below mid code (trim_range_below) | at least 20 ps | 39.06 ps | 33.86 ps, ff 125 C | met on the schematic; extracted not drawn |
| Untrimmed skew sigma, 30 seeds (untrimmed_skew_sigma) | at most 5 ps | 6.91 ps | (tt only) | missed; pending with four recorded attempts |
| Switch HD3 (switch_hd3) | at most -60 dBc | -76.71 dBc | -74.61 dBc, ss 125 C | met |
| Shift error, tt (frontend_shift_tt) | at most 2 ps | 0.147 ps | (tt only) | met |
| Injected shift, tt (frontend_injected_tt) | 9 to 11 ps | 10.10, 10.11 ps | (tt only) | met |
| Decision errors, tt (frontend_decisions_tt) | 0 | 0 | (tt only) | met |
| Shift error (frontend_shift) | at most 2 ps | 0.147 ps | 0.172 ps, ff | met at every corner |
| Injected shift (frontend_injected) | 9 to 11 ps | 10.10, 10.11 ps | 9.97 ps, ff | met at every corner |
| Decision errors (frontend_decisions) | 0 | 0 | 0 | met at every corner |
| Analog power (analog_power) | at most 5 mW | 1.05 mW | (tt only) | met |
| Switch non-overlap, frontend (project row) | at least 100 ps | 168.5 ps | 138.6 ps, ff | met |
| Switch non-overlap, all codes (project row) | at least 100 ps | 167.1 ps | 122.9 ps, ff -40 C | met |
| Residual skew (residual_skew), stretch 0.5 ps | at most 1.0 ps | | | model not built; pending |
| Interleaving spur at 90 MHz, stretch | at most -72 dBc | | | model not built |
| Model trim step against extracted (model_step_agreement) | at most 15% | | | model and layout not built; pending |
| Model update sign, convergence | 0 errors | | | model not built; pending |
| Detector bench, reset test, flow rows | | | | logic not built; pending |

Other figures of the same run: at ss the frontend draws 0.81 mW and at ff 1.37 mW; the smallest held magnitude is 37.7 mV (at least 35 mV wanted) and the comparator fires 641 ps or more after its sampling edge. The frontend bench took 235 CPU-minutes over the three corners, the trim bench 111, hd3 46 and skew 24, and the whole run 58 minutes of wall time on 8 cores.

## Using it

Two commands cover normal use:

```
make frontend   # the whole front end at tt; prints its figures
make test       # every test: measurement tests, then signoff run on each configuration
```

`make test` is what CI runs, after its script installs the packages. It prints each bench's simulation time, the total wall time and signoff/pending. Other targets: `make converge` runs each bench at tt beside a run at half the reltol and time step, `make blocks` runs the block benches at tt, and `make dtbg` regenerates the dtbg netlist from its generator.

The project needs these tools on the machine: ngspice 45, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every bench against the specification's limits in signoff/abbtrim.limits.toml. The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Python packages are pinned in requirements.txt. The sine fit comes from ADCToolbox (fit_sine_4param).

## Documents

- The design review (in doc/): the review findings on the plan, with the test that covers each.
- The design notes (in doc/): each design failure met, with its cause and fix.
- The datasheet (in doc/): operating conditions, characteristics over corners and the main curves.
