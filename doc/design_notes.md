# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from `signoff sim` runs of the block benches in benches/blocks or of the project benches, at the corner named, unless an entry names another run. The entries under "First cut" describe the design before the clock path was redesigned; they are kept because the causes still hold.

## Where the design departs from the plan

- The starved node carries no capacitor of its own. Its wiring in the drawn pair (30 fF) and the first stage's gate set the range, 25.6 ps above mid code at ss, 125 C, the smallest over the corners.
- vcs0 and vcs1 have no decoupling capacitor. Their small-signal time constant is 0.74 to 0.96 ns, so the trim bench reads each code one period after its step.
- The park node is fed by 80 unit copies plus the parked units into half a replica, not by a full copy of the branch current, which saves 100 uA and still keeps it within 0.1 V of vcs1.

## Clock path redesign (dtsec, dtbg)

The first cut's skew sigma was 6.91 ps over 30 seeds against 5 ps. The per-device sensitivities below (one threshold raised by 2 mV, or one resistor by 1%, at a time, at tt, weighted by the kit's mismatch sigma, with channel 0's twin counted as an equal second term) came from `make sensitivity`, which runs tools/sensitivity.py as a signoff command bench. Their root sum of squares, 8.5 ps, is above the 30-seed sigma, because the small pair devices are not linear over 2 mV; it ranks the terms correctly.

| Device, first cut | Size | ps per mV or % | Sigma | Skew sigma, ps |
|---|---|---|---|---|
| input pair, diode side | lvt 3/0.15 | -0.502 | 8.13 mV | 5.78 |
| input pair, starved side | lvt 3/0.15 | +0.279 | 8.13 mV | 3.21 |
| output inverter NMOS | 1.5/0.15 | +0.141 | 14.1 mV | 2.82 |
| first stage PMOS | 6/0.5 | +0.553 | 3.38 mV | 2.65 |
| mirror output | 6/0.15 | -0.210 | 6.17 mV | 1.83 |
| replica, each side | 6/1 x2 | 1.43 | 1.04 mV | 1.49 each |
| base source, each side | 2/2 x189 | 5.10 | 0.21 mV | 1.09 each |
| tail | 6/1 x12 | +1.474 | 0.42 mV | 0.88 |
| replica resistor, each side | 1.41/22 | 2.3 ps/% | 0.37% | 0.86 each |
| all others | | | | under 0.9 |

The same table for the design as it stands, from `make sensitivity` on this change. The root sum of squares is 1.87 ps.

| Device, redesign | Size | ps per mV or % | Sigma | Skew sigma, ps |
|---|---|---|---|---|
| switch phi_bar inverter PMOS | 3/0.15 | +0.057 | 8.73 mV | 0.70 |
| input pair, starved side | 40/0.25 | +0.341 | 1.29 mV | 0.62 |
| input pair, diode side | 40/0.25 | -0.330 | 1.29 mV | 0.60 |
| replica, each side | 47/0.8 | 0.98 | 0.57 mV | 0.56 each |
| mirror output | 24/0.15 | -0.117 | 3.09 mV | 0.51 |
| tail | 47/0.8 x3 | +1.005 | 0.33 mV | 0.47 |
| first stage NMOS | 14/0.15 | -0.083 | 3.31 mV | 0.39 |
| replica resistor, each side | 5.73/10.2 | 1.43 ps/% | 0.27% | 0.38 each |
| output inverter NMOS | 6/0.25 | +0.063 | 3.57 mV | 0.32 |
| tail resistors | 5.73/10.2 x3 | 1.41 ps/% | 0.16% | 0.31 |
| switch pull-down | 8/0.15 | +0.048 | 4.53 mV | 0.31 |
| mirror diode | 48/0.15 | +0.098 | 2.18 mV | 0.30 |
| first stage PMOS | 80/0.15 | +0.117 | 1.69 mV | 0.28 |
| base source, each side | 1/4 x189 | 1.23 | 0.21 mV | 0.26 each |
| all others | | | | under 0.17 |

**The first stage decided on the collapsed ramp.** With a 3/0.15 um LVT pair at 150 uA, the starved node pulled the tail node down with it once the pair left saturation, and the tail node's capacitance then took the tail current; the slope fell from 5 to 0.9 mV/ps where the first stage, weak at L = 0.5 um, finally switched. The pair is now a regular 40/0.25 um device, which keeps the ramp straight down to about 1.3 V less its threshold, and the first stage trips higher on it (next entries).

**A PMOS-referenced first stage followed the corner.** A p-heavy first stage (p 64/0.15, n 1/0.5 um) trips at vdd less the PMOS threshold less its own delay: 0.49 V at ss and 1.35 V at ff. The range above mid code then ran from 18.5 ps at ff to 42 ps at ss. A balanced inverter (p 80/0.15, n 14/0.15 um) moves the other way with the n threshold, and trips at 0.48 V at ss, 0.80 V at tt and 1.07 V at ff, with the range above mid code between 29 and 33 ps at the three corners.

**Narrow and wide sources again.** A single 1/4 um unit carried 1.017 uA where each finger of a 32-finger device of the same width carried 0.906 uA, so the trim side ran three codes above the mid side and the untrimmed skew was -3.4 ps without mismatch. Every source is now an m copy of the one unit, and the skew without mismatch is -0.05 ps.

**The switch start-up reads as skew.** At ss the sampling switches settle with a time constant near 10 ns after start, and both channels' instants drift by 3.5 ps together. The trim bench therefore reads channel 1 against channel 0's sample before it, and the skew bench reads the pairs with channel 0 at 38 and 48 ns. Initial conditions on the boost and pump nodes did not help at ss.

**Mirror release.** After the clock crossing the mirror output keeps conducting while the diode node rises, and its threshold entered the edge at 0.21 ps/mV in the first cut. A 290 fF capacitor from the starved-side clock input onto the diode node releases it at the edge and lowered the 30-seed sigma from 1.98 to 1.72 ps in a development run, but it loads the clock and adds a capacitor per converter; the design leaves it out because the budget holds without it.

**Per-unit inverters cost simulation time.** The local inverse of each unit adds 126 devices, which raised the cost of an iteration of the whole circuit by about 30% at tt (1.31 against 1.04 ms per iteration, serial runs of 60 ns). Device bypass (`.option bypass=1`) brought it back to 0.94 ms, but at ff, -40 C it made the transient's operating point fail its gmin stepping and settle on a false solution with ibias and vcs near the supply; the converters then stopped for 590 ns, and the CI run of this change lost its trim and hd3 points there. Bypass is off in every deck.

## Untrimmed skew

The attempts are numbered on from the four of the first cut (6.91, 8.74, 6.70 and 11.8 ps).

- Attempt 5: four times the first cut's current, a balanced first stage (p 58/0.15, n 19/0.15 um), a 4/0.15 um output NMOS, the bias chain of R10 and a release capacitor on the mirror: 2.25 ps over 30 seeds at tt (development runs with the first cut's switch and comparator).
- Attempt 6: as attempt 5 with a 40/0.25 um pair, p 80/0.15 and n 14/0.15 um in the first stage, a 6/0.25 um output NMOS and a 20 fF node capacitor: 1.72 ps.
- Attempt 7: attempt 6 without the release capacitor, the design as it stands: 1.98 ps in the same development runs; the CI figure is in the README.

With the converters drawn as two cells the CI run of commit 16452d1 read 1.72 ps; with dtsec_pair the CI run of commit 91aded0 read 2.37 ps. The devices are the same, but the flat netlist orders them differently, so each seed draws other values (the first five seeds read 1.31, 0.84, -0.09, -0.01 and 2.58 ps in the first run and 3.16, 4.91, -3.34, 1.35 and 2.70 ps in the second). Thirty samples fix a sigma only within about 13%, and the change is about three times that spread. Most of it sits in the clock-to-r interval (1.58 against 2.42 ps), while the vcs difference holds at 1.38 mV. Without the starved-node capacitor the CI run of commit cd8058b read 2.74 ps, with the clock-to-r interval at 2.65 ps although the ramp is 13% faster (2.89 mV/ps at the trip). The rise comes with the move from two dtsec instances to one flat pair, so one cause to test is whether the hierarchical netlist drew the mismatch of its two converter instances independently. It is not yet explained; the row is met with room (5 ps).

## Trim bench

**Steps read one period after the step.** The bench steps the word half a nanosecond after channel 1 samples and reads the next sample. In development runs on the schematic clock path at reltol 1e-5 (with an earlier netlist of the switch and comparator as the load), against separate runs held at the old and the new code from the operating point, the step read one period after it agrees within 0.002 ps (tt, 0 to 1), 0.007 ps (tt, 1 to 2), 0.001 ps (tt, 2 to 3), 0.001 ps (tt, 31 to 32), 0.003 ps (tt, 32 to 33), 0.002 ps (ff, 0 to 1) and 0.02 ps (ss, 62 to 63), the last set by the switch start-up still drifting at 63 ns.

**Steps on the extracted core scatter.** The CI run of commit f166f31 reads the extracted core's steps at ss, -40 C as 1.51, 1.73, 1.60, 1.65, 1.83, 1.55, 1.92 ps for codes 0 to 7, where the schematic's run gave 1.52 to 1.61 ps; its largest step, 1.92 ps, is one of these. Static runs of the extracted core at reltol 1e-5, held at codes 5, 6 and 7 (development runs with the present switch and comparator), give 1.68 to 1.71 ps for both steps, and the step read one period after it agrees with them within 0.005 ps there. So the core settles within a period. The trim bench's convergence check, made only on the schematic, fails on the extracted netlist: at ss, -40 C with half the reltol and time step (1.5e-5, 50 ps; development run, 590 CPU-seconds) the steps of codes 0 to 9 read 1.59 to 1.74 ps, step_max moves from 1.921 to 1.736 ps and step_min from 0.922 to 0.982 ps, against a tenth of a margin of 0.008 ps. The rows are met at both tolerances, and the coarse run widens both extremes. A third run at 7.5e-6 and 25 ps gave 1.707 and 0.970 ps, still 0.03 ps from the run at 1.5e-5.

**Two copies on one time grid.** The scatter comes from the simulator, not the circuit. Each period of the run falls on its own time points, and channel 0's period alone jitters by 0.074 ps at 3e-5 and 0.043 ps at 1.5e-5. We now run a second abbtrim one code ahead of the first, with its own bias and source resistors, and read each step between the two copies in the same period, where both share the time points. At ss, -40 C on the extracted core (development runs, with the converters still drawn as two dtsec cells) the steps then fall smoothly from 1.76 ps at code 0 to 0.99 ps at code 62, with 0.008 ps of scatter from one code to the next at 3e-5 and 0.021 ps at 1e-4, and codes 5 to 7 read 1.65 to 1.69 ps against 1.68 to 1.71 ps in the static runs. At 1e-4 and 100 ps against 5e-5 and 50 ps, step_max moves from 1.760 to 1.776 ps (a tenth of its margin is 0.024 ps), step_min from 0.958 to 0.971 ps (0.036 ps), and the ranges by 0.38 and 0.19 ps (1.5 and 2.8 ps), so the bench first ran at 1e-4. The check was made again with the converters drawn as dtsec_pair, whose starved nodes carry a little more wiring: step_max 1.851 against 1.862 ps (0.015 ps allowed), step_min 1.054 against 1.030 ps (0.045 ps allowed), the ranges 37.75 against 37.43 ps and 51.45 against 51.92 ps (development runs at ss, -40 C). The copy doubles the cost of each time point and 1e-4 takes a third fewer points: 977 to 1061 CPU-seconds at ss, -40 C against 738 for the single copy at 3e-5, on a shared machine.

**Too coarse at ff, -40 C.** The CI run of commit 91aded0 read a largest step of 1.975 ps at ff, -40 C, and the steps there scatter by 0.04 ps from code to code at 1e-4, against 0.014 ps at ss. Development runs at ff, -40 C read 1.903 ps at 5e-5, 1.919 ps at 3e-5 and 1.933 ps at 1.5e-5, with 0.012, 0.010 and 0.007 ps of scatter, so the check that passed at ss fails at ff: 0.07 ps of move against a tenth of a margin of 0.0025 ps at 1e-4, and still 0.013 ps against 0.008 ps at 3e-5. Read smoothly, the largest step there is about 1.92 ps, and the drawn pair's wiring raised every step by 5 to 7% (1.183 to 1.265 ps at mid code, tt), so under 4% of margin is left, and no tolerance we can afford moves the figure by less than a tenth of it.

**Starved-node capacitor removed.** The 20 fF MIM on each starved node had been added for range, and the drawn wiring now gives most of that capacitance. Without it the step at mid code falls from 1.265, 1.384 and 1.282 ps to 1.118, 1.189 and 1.162 ps at tt, ss and ff (trimcore bench on the drawn and extracted core, development runs), and trimmed with a 2 um square of the MIM it fell only by 2% at ff, so the MIM is left out rather than made smaller. The trim bench runs at 3e-5, where the steps at ff, -40 C scatter by 0.01 ps. Its convergence check, against 1.5e-5 and 50 ps at the two points nearest the limits (development runs beside the CI run of commit cd8058b, which gave the 3e-5 figures): at ff, -40 C step_max reads 1.717 against 1.717 ps (a tenth of its margin is 0.028 ps) and step_min 0.940 against 0.955 ps (0.034 ps); at ss, 125 C step_min reads 0.696 against 0.691 ps (0.0096 ps) and range_above 25.60 against 25.63 ps (0.56 ps).

**Edge crossings between simulator points.** A straight line between two accepted points cuts the bend of a fast edge, and the steps scattered by 0.026 ps rms between runs at 3e-5 and 1.5e-5, which made step_max move by 0.053 ps against a tenth of its margin of 0.047 ps. The half-swing crossing now lies on the cubic through the four points around it; the same two runs then differ by 0.036 ps in step_max and 0.0002 ps in step_min.

## First cut: clock path (dtbg, dtsec)

**Wide and narrow PMOS sources did not ratio.** At tt, 32 sources of 0.5/2 um carried 11.7 uA where one 16/2 um device carried 4.0 uA at the same gate voltage. The kit's narrow-width effect is that strong. Every current source in dtbg is now a 2/2 um unit or an `m` multiple of it, with `mult` set to the same number so that the mismatch draw scales with the area.

**The pair and tail sat in triode.** With a 12/0.3 um mirror diode the diode node sat at 0.55 V at 150 uA, because the kit's PMOS needs about 1.25 V there, and the tail node collapsed. The diode is now 16/0.15 um, and the mirror output is 6/0.15 um so that less current fights the starved fall while the diode node releases.

**Channel 0 and 1 differed by 9.5 ps at mid code.** A 0.8 pF MIM decoupling capacitor on each vcs node gave a settling time constant near 15 ns, so a 24 ns run still carried the start-up difference of the two replicas. The capacitors were removed (the tail gates give enough decoupling), and every bench lets the clock path settle for two periods or more before it measures.

**The first stage switched low on the ramp.** An inverter of n 2/0.5 and p 4/0.5 um switches at 0.72 V at tt, because the kit's PMOS threshold rises at L = 0.5 um. Near 0.5 V the starved ramp already bends, as the pair leaves saturation. The stage is now n 1.5/0.5 and p 6/0.5 um, and the pair is a 3/0.15 um LVT device so that the tail node, and with it the bend, sits lower.

**Trim collapsed at ss, -40 C.** An NMOS switch steering each unit into vcs1 had 0.65 V of gate drive against a threshold near 0.8 V, and the range fell to 1 ps each way. The units now enter at the replica's degeneration node, near 0.15 V, where the same switch has 1.4 V of drive. The trim then acts through the resistor drop only, so the unit share of the branch current was left as planned and the starved node was loaded instead (next entry).

**Trim range above mid code was 17 ps at tt.** The starved node's own capacitance gave too short a ramp, so the fixed part of the path dominated. A 25 fF MIM capacitor on the starved node overshot (largest step near 2.5 ps), and 9 fF (2.1 x 2.1 um) gives about 38 ps below and 30 ps above mid code at tt and ss.

**Tail out of saturation at ss, -40 C.** A 0.2 V drop on the degeneration resistor left the tail under 0.15 V of drain-source voltage, and the range above mid code fell to 12 ps. The resistors now drop 0.13 V, which brought it back to 30 ps.

**Transient runs stopped with "timestep too small" at 21 ns.** A deck with a 2 ps print step and no maximum step stopped on a clock breakpoint, at the tail's body node. A 100 ps print step lets the truncation-error control choose the step and runs four times faster. With reltol 1e-5 the edges agree with reltol 2e-6 runs within 0.01 ps.

## First cut: nonoverlap

**Gap far too long (1165 ps at tt).** The first cut had a three-inverter feedback chain with L = 1 um. It is now one feedback inverter and a 4/4 um NMOS stack in the gate, which gives 139 to 278 ps over all corners and temperatures.

**Sampling-edge mismatch too high (1.02 ps sigma, then 0.46 ps).** The NAND's PMOS sits on the r ramp at 0.05 ps per mV of threshold. A longer channel made it worse, and the fix was 20/0.15 um for that PMOS and 14/0.15 um for the buffer NMOS, giving 0.24 ps over 30 seeds.

## sign_comparator

**Fire delay spread too wide (0.70 to 1.57 ns).** A res_high_po resistor into a MIM capacitor spreads by the sum of both corners, because the kit moves them together. The delay now charges a PMOS gate capacitance through the resistor and detects the ramp with an LVT inverter, which gives 0.65 to 1.01 ns over all corners and temperatures.

**Offset toward the previous decision (3.4 mV).** A NAND SR latch straight on the StrongARM outputs loads them unequally, depending on the held state. Buffering the outputs brought it to 0.25 mV.

**Slow decision at ss, -40 C (1.74 ns).** A keeper of L = 1 um fought the latch. L = 0.25 um gives 1.66 ns.

**Fired before the held value could be read (586 ps at ff, -40 C).** The hd3 bench read the held value 100 ps before the comparator clock, and at the fast cold point the clock came 586 ps after the sampling edge against the 600 ps that the plan asks for. The delay resistor went from 27 to 30 kohm (l = 27 um); the firing now comes 647 ps or more after the sampling edge at the nine points, and the sign output settles within 1.77 ns of it.

**Offset bench.** The channel's offset is found by successive approximation within one transient: from the second decision on, the differential input steps against each decision by 6 mV, halving every cycle, which brackets it within 0.19 mV after 7 decisions. Initial conditions on the boost and pump nodes cut the warm-up from four cycles to one. Over 30 seeds at tt the sigma is 3.23 mV (mean -0.12 mV), 3.18 mV of it from the comparator.

## bootstrap_switch

**Turn-off fight.** The top-plate PMOS stayed on at the sampling edge, so the pull-down drained the boost capacitor and the held value dropped 25 mV. A 32 fF kick capacitor now lifts that PMOS's control node on the same edge, so it is off before the pull-down starts.

**Track-start stall.** The bottom plate floated before the gate rose, and the gate stuck at 0.13 V for a whole track period at tt. A cascoded pull-down of that control node on phi fixed it, with the bottom-plate ground released only once the gate has risen.

**Ron flatness 18.5% at ss.** A regular NMOS with a 0.5 pF boost capacitor. An LVT main switch and a 1 pF boost capacitor give 5.1%.

**2.27 V gate-drain at the sampling edge.** The gate reached 0 V while the top plate still sat at vin + vdd. A diode clamp from the gate to the bottom plate, a 4 um turn-off device and a faster bottom-plate ground brought it to 2.08 V at ff (see the open item below). A zero-drop clamp fixed the stress completely but drew current from the input before sampling and worsened HD3 from -94 to -72 dBc, so it was dropped.

**Pump released one gate late.** The top-plate charge device conducted backwards, the boost fell by 0.1 V and the ss flatness went to 13%. The pump is now released directly by phi.

**Negative dip on the delayed phi copy (-0.34 V).** Coupling in the NOR stacks put 2.3 V across their devices. Reordering the stacks fixed it.

**Gate overstress at ff, first cut.** For a few tens of picoseconds the bottom-plate ground device saw 2.12 V gate to drain at ff, against the 1.98 V that the supply range allows. Ground switches of 4, 6 and 8 um gave 2.12, 2.10 and 2.08 V at ff but raised tt to 2.09 V, and an LVT clamp changed nothing.

**Thick-oxide ground switch (attempt).** An nfet_g5v0d10v5 of 20/0.5 um with the thin device's on-resistance has a 35 fF gate, which needed a buffer and grounded the bottom plate 60 to 80 ps later. The top plate then sat at vin + vdd with the gate at 0, putting 2.27 to 2.41 V on xpass and xpass_off, and the undershoot of the bottom plate stayed. Dropped.

**Bottom plate driven below ground at track start.** The gate charge was drawn through the ground switch, so the bottom plate went below ground and xpass_on and the ground switch saw more than the supply. A 2/0.15 um device (xbottom_start) now feeds the bottom plate from the input for the first 0.5 ns of track, from a NOR of kick and the delayed phi. Its first form, two series devices on phi and a pulse, injected up to 1.6 mV of pedestal into the sample; a single device on a pulse that ends 0.5 ns into track gives 0.34 mV sigma over 30 seeds.

**Floating pump stack node (2.19 to 2.24 V at ff).** The NOR's inner node floated above the supply through the whole track phase. The last-switching input now drives the device next to the output.

**Wider pump devices (attempt).** 1 um pump devices removed the pump overshoot, but the pump level fell from 2.87 to 2.65 V, the top plate reached only 94% of vdd and Ron rose 15%. Reverted.

**Open: stress across the switch.** The hd3 bench now prints the largest voltage across any thin-oxide terminal pair of channel 0's p switch (`stress_v`, measure/stress.py reads the devices from the netlist). The ground switch is within the supply, but at the sampling edge the top plate stays at vin + vdd for 20 to 40 ps after the gate has fallen (xpass, pass_gate to gate), and logic nodes overshoot by 50 to 100 mV at ff: 2.01 to 2.14 V at tt and ff, 1.86 to 1.90 V at ss. Junctions to the substrate see up to 3.9 V, as in any bootstrapped switch, within the kit's 11.7 V breakdown; `junction_v` prints them apart. The row switch_stress stays on the pending list. Three attempts on the row are recorded above: the thick-oxide ground switch (dropped), the bottom-plate start device with the pump stack reordered (kept; the ground switch is now within the supply), and wider pump devices (reverted). In the CI run of commit f166f31 the row reads 2.00 to 2.05 V at tt, 2.08 to 2.14 V at ff and 1.85 to 1.89 V at ss.

## Convergence

Each bench was run at tt beside a run with half its reltol and half its time step (tools/converge.sh does the same for any bench). The figures below are from development runs made with device bypass on, before it was found to break the operating point at ff, -40 C; without bypass the trim bench at 3e-5 gave 0.8156 and 1.4987 ps for step_min and step_max, within a tenth of their margins of the fine run.

| Bench | Tolerance | Figure | Normal | Fine | Tenth of margin |
|---|---|---|---|---|---|
| trim, 27 C | 3e-5 | step_min_ps | 0.8344 | 0.8342 | 0.023 |
| trim, 27 C | 3e-5 | step_max_ps | 1.5293 | 1.4934 | 0.047 |
| trim, 27 C | 3e-5 | range_above_ps | 29.842 | 29.845 | 0.98 |
| trim, 27 C | 3e-5 | range_below_ps | 41.257 | 41.225 | 2.1 |
| skew, seeds 1 to 3 | 1e-4 | untrimmed_ps | 0.019, 0.113, 1.504 | -0.120, 0.033, 1.546 | 0.3 |
| hd3, 27 C | 1e-4 | hd3_dbc | -76.83 | -75.87 | 1.6 |
| hd3, 27 C | 1e-4 | held_to_fire_ps | 777.68 | 777.56 | 18 |
| frontend | 1e-4 | shift_error_ps | 0.111, 0.033 | 0.204, 0.218 (5e-5) | 0.18 |
| frontend, bypass on | 3e-5 | shift_error_ps | 0.212, 0.220 | 0.196, 0.200 (1.5e-5) | 0.18 |
| offset, 30 seeds | 3e-5 | offset sigma, mV | 3.232 | 3.241 | 0.18 |

The frontend failed the check at 1e-4 (0.185 ps against 0.18 ps) and runs at 3e-5. Its fine run (reltol 1.5e-5, 50 ps step, no bypass) was made at tt on the schematic and moved the shift errors by 0.02 ps from the run at 3e-5 with bypass on.

**Charge tolerance, tried and refused.** A charge tolerance of 1e-13 C (ten times the default) halved the frontend's CPU time (21.8 against 38.3 CPU-minutes at tt, development runs) and passed its check at tt on the schematic: shift errors 0.176 and 0.104 ps against 0.196 and 0.200 ps. On the extracted core, whose wiring adds many small node capacitances, the same setting in the CI run of commit ad8874e gave injected shifts of 9.45 to 10.35 ps and shift errors up to 1.41 ps (ss), where the default gives 9.96 and 10.08 ps and 0.08 and 0.10 ps at ss (development run, extracted). It also moved single skew seeds by up to 1.06 ps and made the trim bench's smallest step at tt negative (-0.33 ps), because those read absolute edge times; 3e-14 C and a truncation factor of 14 (trtol) still moved skew seeds by 0.3 to 0.35 ps. Every bench keeps the default 1e-14 C.

## Trim core layout (dtbg, dtsec_pair, nonoverlap)

layout/trimcore.tcl draws the three cells from the kit's device generators; `make layout` writes their GDS and `make merged` extracts them with capacitance.

**Extracted netlist one device per finger.** Magic's netlist of dtbg held 1047 devices against 327 in the schematic, and the trim bench on it would have overrun its CPU line. tools/merge_parallel.py merges devices with the same model, terminals and sizes into one with m, which leaves 330; the benches simulate that netlist.

**The extracted key hides Magic's netlist.** `signoff extract` hands back the given netlist of a cell that has one, so `make merged` extracts from a configuration of its own without the key.

**Resistor implant lost.** A device cell shared with a top cell written earlier came out of the second GDS without its resistor implant, which the res_high_po devices need. Each top cell now generates its own device cells.

**Tap and n-well.** Where an n-well ends with a supply rail it must still enclose the rail's contacted tap, so the tap stops 0.18 um short of each end of the rail.

**Dummies in the comparison.** A dummy unit drops out of the LVS comparison only when its gate is on vdd as well as its other terminals, so the units' gate strips leave the dummies out.

**What the wiring moves.** On the drawn core the step at mid code is 1.183 ps against 1.102 ps on the schematic (trimcore bench, tt), and the largest step at tt is 1.767 ps against 1.529 ps (trim bench), most of it the wiring on the starved nodes (188 fF of wiring in dtsec). At ss, -40 C the extracted largest step is 1.921 ps, 4% inside the 2.0 ps limit (CI run of commit f166f31, which prints it at all nine points).

**Converters drawn apart.** Each dtsec was first a cell of its own, symmetric about its own axis, so a gradient across the core reached the two converters differently. dtsec_pair now holds both, with their tail units and resistors interleaved in one row and their input pairs in a cross-coupled quad of two rows, each pair's centroid on the cell's axis. The mirror loads are not interleaved; each sits over the quad in its converter's half, because a second mirror row and its crossings did not fit beside the quad's.

**Uneven wiring in the first pair.** The first drawing of the pair placed converter 1's input pair whole in the middle of the row and split converter 0's across its ends, joined on metal4. Extraction gave converter 0's starved node 1.25 fF more than converter 1's and the clocks coupled onto the two starved nodes unevenly by 0.38 fF; at a ramp of about 3 mV/ps that is a systematic skew of the order of a picosecond. Converter 0 is now the mirror image of converter 1 about the axis, and the tracks that must cross from one half to the other change places there. Per net the converters now differ by at most 0.13 fF (diode), and each converter's own clock couples onto its nodes within 0.015 fF of the other's. The trimcore bench reads a skew at code 32 without mismatch of -0.111 ps at tt, and a step at mid code of 1.265, 1.384 and 1.282 ps at tt, ss and ff (development run of signoff/trimcore.toml).

## Corners where the ranges cross

`make crossed` runs each block bench at slow transistors with low resistors and capacitors, hot, 1.62 V (slow_hot), and at fast transistors with high resistors and capacitors, cold, 1.98 V (fast_cold). From the run of this change:

| Block, figure | slow_hot | fast_cold |
|---|---|---|
| clock path, delay at codes 63, 32, 0 (ps) | 256, 282, 319 | 276, 310, 357 |
| clock path, vcs1 time constant (ns) | 0.85 to 0.96 | 0.73 to 0.81 |
| clock path, vcs1 ripple (mV) | 111 to 130 | 127 to 162 |
| nonoverlap, gap (ps) | 255 | 139 |
| bootstrap_switch, Ron flatness, HD3 | 6.8%, -89.9 dBc | 2.2%, -102.7 dBc |
| bootstrap_switch, largest gate voltage | 1.80 V | 2.23 V |
| sign_comparator, fire and decision (ns) | 0.88, 1.51 | 0.90, 1.38 |

Every block works at both crossings. The switch's overstress is worst at fast_cold (2.23 V), which the switch_stress row already lists. The trim range at fast_cold, 47 ps below and 34 ps above mid code, puts the first step near 1.8 ps, inside the 2.0 ps limit; the trim bench itself was not run at the crossings.

## Calibration loop (skew_detector and the model)

- The acquisition threshold was first 8192. With a 45 MHz tone and channel 1 late by 10 ps the word took six steps in five million clocks from mid code (development run on a linear table of 1 ps a code), so acquiring 42 codes from a rail needed about 2.4e7 clocks at 45 MHz and twice that with random input. At 2048 the same acquisition takes about 1e7 clocks, and the noise of the random input still stays far from the rate guard (a random walk of 4.8 counts rms a clock needs about 1.8e5 clocks to reach 2048, against the guard's 8192).
- The equal-rate hold first took two crossing intervals as equal within 1/16. A non-coherent 45 MHz tone from code 0 with 10 ps of skew then restored code 0 and held after four steps: far from the best code each step changes the accumulation rate by only 1/42, and a tone's signs add up so evenly that its intervals scatter by about 1%. The tolerance is now 1/64, which a real skew exceeds from 63 codes away, while a coherent tone on a long raster repeats its interval within one raster period (about 0.8% at 5.1 MHz).
- The detector bench found three faults in the first RTL, all in its interval arithmetic: the equal test added last_interval and its share in the counter's own width, so it wrapped once the intervals reached 2^26 clocks and missed an equal pair; the rate guard formed GUARD_FACTOR times the threshold in a width that wraps for wide thresholds and narrow counters; and a run length saturated at 15 kept that value when the direction changed. Each sum and product now has the width it needs, and the run length restarts at 1 on a change of direction. None of them acts at the default widths within a record of CI's length, but an interval of 2^26 clocks (0.67 s) can occur in tracking.
- The plan's hold on differing adjacent sign pairs (R6) was not built. Near DC and half the rate, where offsets flatten the correlation, f[n] is zero whenever adjacent pairs differ, so that hold never changes what the accumulator does. The faster-crossings hold (D1) is what stops a reversed update.

## Detector in the whole-circuit run (frontend)

The frontend bench runs skew_detector in every deck through ngspice's d_cosim with Icarus. Four things went wrong on the first short decks (development runs of the 4-cycle pre-run at tt):
- A reset held low from time zero was never seen by the logic, because the link sets every input before the logic's processes start; the word stayed unknown and the core saw code 0. The reset source now starts high, falls at 0.1 ns and rises at 2 ns.
- The XSPICE devices lowered the truncation-error factor from 7 to 1, which nearly doubled the time points (8648 against 4599). The deck sets `xtrtol` back to 7.
- d_cosim holds every output low at the operating point, so the core started at code 0 and its slow bias still moved both edges by 0.45 ps after 50 ns. Units 0 to 31 now take their level from trim_n through an inverting bridge and units 32 to 62 from trim, which puts the operating point at the reset word.
- Icarus carries at most 32 bits a port across the link, so the wrapper splits each 63-bit word into three ports of 21 bits.

With these, the pre-run instants agree with the deck driven by sources within 0.02 ps, and the detector costs about 5% of a long run's CPU time (1176 against 1115 CPU-seconds, both decks at once on a loaded machine, 0.18% more time points).

## CPU time

- ngspice's `rusage` reports analysis time as wall time on this build; each deck prints its own CPU seconds with `shell ps -o cputimes=... -p $$`, and cpu_report sums them.
- Parsing the netlist takes 13 s of each run before any analysis, most of it the 327 devices of dtbg, so benches with many short runs pay it each time.
- A run shares the machine: the same 60 ns deck took 17.6 s of load time alone and 33 s beside three other runs, and CI's figures include that.
- Measured again on a 120 ns frontend deck of the schematic: 87.7 CPU-seconds alone, 88 to 93 with four copies side by side and 102 to 114 with eight, so CI's eight parallel runs add about 20%.
- Where the time goes (ngspice `rusage all`, 40 ns of the whole front end at tt): 3240 equations, 3.6 Newton iterations per time point, a quarter of the time points rejected, and three quarters of the analysis time in loading the device equations. The points crowd into the 1.7 ns after each clock crossing, where one channel samples, the other starts tracking and the comparator fires; elsewhere the 45 MHz tone sets about 10 points a nanosecond.
- The plan's CPU table is missed. Three attempts at the simulator's settings, each checked against a fine run:
  1. Device bypass: 13% less on a frontend deck, and hd3 16.2 and skew 14.4 CPU-minutes in the CI run of commit 2e844bc with it against 30.8 and 21.2 in the CI run of commit ad8874e without it; skew seeds within 0.015 ps. Refused, because it gave a false operating point at ff, -40 C (see Convergence).
  2. A charge tolerance of 1e-13 C: half the frontend's time and 63% less on a trim point; refused, because on the extracted core the frontend's shift error reached 1.41 ps and the trim and skew benches broke (see Convergence).
  3. A truncation factor of 14 (trtol) or a charge tolerance of 3e-14 C: 13 to 20% less; refused, because single skew seeds moved by 0.3 to 0.35 ps, the whole of a tenth of that bench's margin.
  4. A reltol of 1e-4 in the frontend, about a quarter less time: refused, because at ss on the extracted core the shift error read 0.79 and 0.71 ps against 0.04 and 0.07 ps at 5e-5 (development runs), a move of 0.65 to 0.75 ps against a tenth of its margin of 0.12 ps.
- The frontend's injection search now loads both clock nets in one run and starts from a first guess that follows the supply, so at tt it ends after one run of six cycles where it took four, and the pre-run is four cycles long in place of ten. That takes about 9% of the frontend's time points.
- The trim bench's second copy at 3e-5 (see Trim bench), which its convergence check needs, doubles its CPU time: 206 CPU-minutes in the CI run of commit cd8058b against 93 in that of commit 16452d1.
- What is left would change the benches rather than the simulator: fewer cycles than the specification's 100 in the frontend, or a clock path without its real loads in the trim bench. Neither is taken. The trim bench's remedy may serve the frontend too: its runs with and without injection as three copies in one process share their time points, so the shift, a difference between them, may hold at reltol 1e-4. The process would then take three times the wall time of one run. Not tried yet.
- The calibration loop's parts in the CI run of commit b68688c: the model bench 10.9 to 11.4 CPU-minutes a corner (block simulations about 3.4, of which the ten offset seeds 1.1 and the extracted five-code path 1.4; the 89 Verilator records about 7.5), the flow 8.3 (mostly detailed and global routing), the detector bench 0.7, the switch bench 0.5 a corner. The model's records cost about 0.25 us a channel clock: two Verilator evaluations a clock, whose scheduling overhead is about half of it. A build with every signal public (for loading the starting word) was five times slower; only the detector's word register is public now.
