# Design notes

Each entry is a failure met while designing the first cut, with its cause and the fix. Figures come from `signoff sim` runs of the block benches in benches/blocks or of the project benches, at the corner named.

## Where the design departs from the plan

- The trim units enter the trim replica at its degeneration node, not at vcs1, so that an NMOS switch keeps its drive at ss, -40 C (see Trim collapsed below). They act through the resistor drop alone.
- The starved node carries a 9 fF MIM capacitor, and the first stage is n 1.5/0.5 and p 6/0.5 um, so that the range clears 20 ps and the stage switches on the straight part of the ramp.
- vcs0 and vcs1 have no decoupling capacitor, which keeps their settling near 5 ns.
- The trim bench steps the word by one unit each period in one transient instead of restarting at each code. A restart needs two periods of settling from the operating point, which made one point cost over 20 minutes. The price is a residual of each code step, which cancels in every step but the first (see Trim bench below).

## Clock path (dtbg, dtsec)

**Wide and narrow PMOS sources did not ratio.** At tt, 32 sources of 0.5/2 um carried 11.7 uA where one 16/2 um device carried 4.0 uA at the same gate voltage. The kit's narrow-width effect is that strong. Every current source in dtbg is now a 2/2 um unit or an `m` multiple of it, with `mult` set to the same number so that the mismatch draw scales with the area.

**The pair and tail sat in triode.** With a 12/0.3 um mirror diode the diode node sat at 0.55 V at 150 uA, because the kit's PMOS needs about 1.25 V there, and the tail node collapsed. The diode is now 16/0.15 um, and the mirror output is 6/0.15 um so that less current fights the starved fall while the diode node releases.

**Channel 0 and 1 differed by 9.5 ps at mid code.** A 0.8 pF MIM decoupling capacitor on each vcs node gave a settling time constant near 15 ns, so a 24 ns run still carried the start-up difference of the two replicas. The capacitors were removed (the tail gates give enough decoupling), and every bench lets the clock path settle for two periods or more before it measures.

**The first stage switched low on the ramp.** An inverter of n 2/0.5 and p 4/0.5 um switches at 0.72 V at tt, because the kit's PMOS threshold rises at L = 0.5 um. Near 0.5 V the starved ramp already bends, as the pair leaves saturation. The stage is now n 1.5/0.5 and p 6/0.5 um, and the pair is a 3/0.15 um LVT device so that the tail node, and with it the bend, sits lower.

**Trim collapsed at ss, -40 C.** An NMOS switch steering each unit into vcs1 had 0.65 V of gate drive against a threshold near 0.8 V, and the range fell to 1 ps each way. The units now enter at the replica's degeneration node, near 0.15 V, where the same switch has 1.4 V of drive. The trim then acts through the resistor drop only, so the unit share of the branch current was left as planned and the starved node was loaded instead (next entry).

**Trim range above mid code was 17 ps at tt.** The starved node's own capacitance gave too short a ramp, so the fixed part of the path dominated. A 25 fF MIM capacitor on the starved node overshot (largest step near 2.5 ps), and 9 fF (2.1 x 2.1 um) gives about 38 ps below and 30 ps above mid code at tt and ss.

**Tail out of saturation at ss, -40 C.** A 0.2 V drop on the degeneration resistor left the tail under 0.15 V of drain-source voltage, and the range above mid code fell to 12 ps. The resistors now drop 0.13 V, which brought it back to 30 ps.

**Transient runs stopped with "timestep too small" at 21 ns.** A deck with a 2 ps print step and no maximum step stopped on a clock breakpoint, at the tail's body node. A 100 ps print step lets the truncation-error control choose the step and runs four times faster. With reltol 1e-5 the edges agree with reltol 2e-6 runs within 0.01 ps.

## nonoverlap

**Gap far too long (1165 ps at tt).** The first cut had a three-inverter feedback chain with L = 1 um. It is now one feedback inverter and a 4/4 um NMOS stack in the gate, which gives 139 to 278 ps over all corners and temperatures.

**Sampling-edge mismatch too high (1.02 ps sigma, then 0.46 ps).** The NAND's PMOS sits on the r ramp at 0.05 ps per mV of threshold. A longer channel made it worse, and the fix was 20/0.15 um for that PMOS and 14/0.15 um for the buffer NMOS, giving 0.24 ps over 30 seeds.

## sign_comparator

**Fire delay spread too wide (0.70 to 1.57 ns).** A res_high_po resistor into a MIM capacitor spreads by the sum of both corners, because the kit moves them together. The delay now charges a PMOS gate capacitance through the resistor and detects the ramp with an LVT inverter, which gives 0.65 to 1.01 ns over all corners and temperatures.

**Offset toward the previous decision (3.4 mV).** A NAND SR latch straight on the StrongARM outputs loads them unequally, depending on the held state. Buffering the outputs brought it to 0.25 mV.

**Slow decision at ss, -40 C (1.74 ns).** A keeper of L = 1 um fought the latch. L = 0.25 um gives 1.66 ns.

## bootstrap_switch

**Turn-off fight.** The top-plate PMOS stayed on at the sampling edge, so the pull-down drained the boost capacitor and the held value dropped 25 mV. A 32 fF kick capacitor now lifts that PMOS's control node on the same edge, so it is off before the pull-down starts.

**Track-start stall.** The bottom plate floated before the gate rose, and the gate stuck at 0.13 V for a whole track period at tt. A cascoded pull-down of that control node on phi fixed it, with the bottom-plate ground released only once the gate has risen.

**Ron flatness 18.5% at ss.** A regular NMOS with a 0.5 pF boost capacitor. An LVT main switch and a 1 pF boost capacitor give 5.1%.

**2.27 V gate-drain at the sampling edge.** The gate reached 0 V while the top plate still sat at vin + vdd. A diode clamp from the gate to the bottom plate, a 4 um turn-off device and a faster bottom-plate ground brought it to 2.08 V at ff (see the open item below). A zero-drop clamp fixed the stress completely but drew current from the input before sampling and worsened HD3 from -94 to -72 dBc, so it was dropped.

**Pump released one gate late.** The top-plate charge device conducted backwards, the boost fell by 0.1 V and the ss flatness went to 13%. The pump is now released directly by phi.

**Negative dip on the delayed phi copy (-0.34 V).** Coupling in the NOR stacks put 2.3 V across their devices. Reordering the stacks fixed it.

**Open: gate overstress at ff.** For a few tens of picoseconds the bottom-plate ground device sees 2.12 V gate to drain at ff, against the 1.98 V that the supply range allows. Ground switches of 4, 6 and 8 um gave 2.12, 2.10 and 2.08 V at ff but raised tt to 2.09 V, and an LVT clamp changed nothing. It stays on the pending list.

## Untrimmed skew

The skew bench gives a sigma of 6.9 ps over 30 seeds at tt against the 5 ps limit, and it stays on the pending list. The stage terms show where it comes from: the converters give 6.6 ps, nonoverlap 0.5 ps and the switches 0.6 ps. Within the converter, from the clock crossing to the starved node at mid supply is 3.2 ps, the first stage 3.9 ps and the output inverter 2.8 ps.

- Attempt 1, the first cut: 6.91 ps.
- Attempt 2, twice the replica and tail area: 8.74 ps, run while the sampling switch was also changing, and reverted.
- Attempt 3, input pair lvt 6/0.25 um and mirror 32/0.3 and 12/0.3 um: 6.70 ps. The pair and mirror were not the main terms.
- Attempt 4, a three-stage output buffer whose first inverter is minimum size, so that the first stage switches faster: 11.8 ps. The small inverter's own threshold mismatch dominated, and the change was reverted.

The design keeps the first cut. The next attempt should enlarge the first stage and the output inverter together, with the starved node's MIM capacitor reduced to keep the ramp, since both inverters act on slow edges.

## Trim bench

**The first step reads high.** The stepping trim bench gives 2.10 ps for the step from code 0 to 1 at tt, where separate static runs at codes 0, 1, 2 and 3 give 1.44, 1.45 and 1.44 ps, and where the stepping bench's own later steps agree with the static runs. Each code step leaves a residual in vcs1 that a period does not clear. Later codes carry the same residual as their neighbours, so it cancels in their steps, but the first step has no predecessor. Ten periods of settling before code 0 did not change it, so it is the code step's own transient, not the start-up. The bench needs either two periods per code or a sweep that approaches code 0 in the steady state, and until then trim_step_max stays on the pending list with this reason.

## Convergence

Each bench was run at tt beside a run with half the reltol (5e-6) and half the time step (tools/converge.sh does the same for any bench).

| Bench | Figure | Normal | Fine | Margin |
|---|---|---|---|---|
| trim, 27 C | step_min_ps | 0.8673 | 0.867 | 0.27 |
| trim, 27 C | range_above_ps | 29.806 | 29.817 | 9.8 |
| trim, 27 C | range_below_ps | 39.057 | 39.031 | 19 |
| trim, 27 C | step_max_ps (first step) | 2.093 | 2.063 | missed |
| skew, no mismatch | untrimmed_ps | 0.586 | 0.598 | |
| hd3, 27 C | hd3_dbc | -76.71 | -76.61 | 16.7 |

Every figure moved by less than a tenth of its margin except step_max, whose miss is the bench's first step. The fine frontend run stopped at the 40-minute limit that the bench had then, while CI shared the machine, so the frontend has not passed this check yet and it stays on the pending list. The time limit is now 90 minutes.
