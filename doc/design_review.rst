Design review of the Abbtrim plan
=================================

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and the plan was then fixed. The first cut was reviewed again after it landed (R9 to R20), and the revised plan once more (R21 to R24). The table keeps each finding, its failing case, how the design answers it, and the test or run that covers it. Findings R4 to R6 and the two detector cases D1 and D2 concern the calibration loop. Their tests are cases of the ``model`` bench, which runs ``skew_detector`` inside a sample-level model of both channels at every corner, and the ``detector`` bench, which checks the logic against a reference on every clock.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, code 32, +10 ps on phi1: the channel that starts tracking dumps its stale 1 pF sample on the shared input while the other still samples, so the fitted shift misses by tens of ps.
     - serious
     - The starved node's fall is the sampling edge. ``nonoverlap`` holds each switch off until the other has opened, with a gap of 100 ps or more.
     - ``frontend`` and ``trim`` print ``nonoverlap_ps``, held at 100 ps or more by a project goal. ``frontend_shift_tt`` must pass.
   * - R2
     - skew bench, 30 seeds at tt: a small first stage on a 3.6 mV/ps ramp adds 4 to 10 ps of skew sigma.
     - serious
     - Superseded by R9 and R10: the first stage (n 14/0.15, p 80/0.15 um) trips on the straight part of the ramp, and the clock path runs at four times the first cut's current. Budget target 3.5 ps.
     - ``skew``: 30-seed sigma of ``untrimmed_ps``, with the trip slope, the tail node at the trip and the stage intervals printed for each seed.
   * - R3
     - CI CPU time at the accuracy each row needs: 576 separate trim processes and a bisection on the injection overran 30 minutes.
     - serious
     - One ngspice process per trim point stepping the word once a period, a secant search for the injection capacitor against the pre-run, the three frontend runs in parallel.
     - CI prints each bench's CPU time and the total. The convergence check below.
   * - R4
     - Band-limited random input from code 0: a 16-bit accumulator cannot hold the threshold near 3e4 that tracking needs, and the record exceeds Icarus in CI.
     - serious
     - 18-bit accumulator, two gears (2048 for acquisition, 32768 for tracking), long records in Verilator on one thread.
     - ``model`` cases ``track_random_*`` (10 million acquisition and 80 million tracking clocks) and ``acquire_random_*`` from codes 0 and 63, judged by ``model_convergence`` and ``residual_skew``. Each case prints its thresholds, record length and CPU time.
   * - R5
     - Exactly coherent 45 MHz tone: +16 counts per 40 samples whatever the skew, and the word runs to a rail.
     - serious
     - Rate guard in ``skew_detector``: a crossing that comes less than four thresholds' worth of clocks after the last one (0.25 counts a clock) is not applied.
     - ``model`` cases ``hold_*`` from codes 0, 32 and 63 at exactly 45 and 90 MHz at four phases, 45.5 MHz and 45 MHz plus 10 Hz, judged by the project row ``model_runaway``; 45.01 MHz and 45 MHz plus 1 kHz carry skew information and are judged by ``model_convergence`` and ``residual_skew``.
   * - R6
     - 90 MHz at -20 dBFS with +10 mV on both comparators and channel 1 late by 5 ps: the update takes the wrong sign.
     - serious
     - The plan's hold on differing adjacent pairs was not built, because f[n] is zero there anyway (D1). The faster-crossings hold of D1 restores the word when an update reverses. The comparator offset sigma is 3.2 mV. The datasheet states the input range over which the loop calibrates.
     - ``model`` cases ``small_*`` at 5, 90 and 95 MHz from full scale to -20 dBFS, with two-sigma offsets of equal and of opposite sign and with an 80 mV input offset; each prints whether it calibrated, and a run-away fails ``model_runaway``.
   * - R7
     - hd3 at ff, 1.98 V, -40 C: a fixed 0.5 ns read lands after the comparator fires, and its kickback enters the samples.
     - moderate
     - The comparator fires 0.6 ns or more after the sampling edge, and the held value is read 100 ps before its own firing.
     - ``held_to_fire_ps`` in ``hd3`` and ``frontend`` at every point. The ``flow`` bench constrains the detector's sign inputs with the window from the fastest firing and the widest gap, and its hold slack is a row at the slow and fast corners.
   * - R8
     - frontend at tt: a fixed 4.5 degree start phase lands a sample 0.2 degrees from a zero crossing.
     - moderate
     - A 10-cycle pre-run fits the held values at each corner and places the samples 4.5 degrees from the zero crossings.
     - Every frontend run prints ``held_min_mv`` (35 mV or more) and ``sign_errors`` (zero).
   * - R9
     - dtsec at tt, code 32: the first stage output crossed mid supply with the starved node at 0.32 V, on the collapsed bottom of the ramp, with the tail in triode and the off pair device conducting; the edge moved 1.42 ps per mV of vcs.
     - serious
     - The first stage is a balanced inverter (n 14/0.15, p 80/0.15 um) that trips near 0.8 V at tt, where the ramp falls at 3 mV/ps with the pair saturated, and between 0.48 and 1.07 V over the corners. The pair is a regular-threshold 40/0.25 um device, so the ramp stays straight lower down.
     - ``skew`` prints ``trip_slope{0,1}_mv_per_ps`` and ``tail_at_trip{0,1}_v``. The sensitivity table before and after is in the design notes (``make sensitivity``).
   * - R10
     - dtbg at tt: the replica, its resistor and the base source in weak inversion gave 3.1 ps of skew against the 1.0 ps budget.
     - serious
     - Four times the first cut's current at the same node voltages. The replica is one of the three tail units with its resistor, so the mirror ratio is 3, and every source is an m copy of a 1/4 um unit at 0.91 uA, in strong inversion.
     - ``untrimmed_skew_sigma`` over 30 seeds; attempts 5 to 7 in the design notes.
   * - R11
     - Trim bench at tt: an up-step from a unit parked at 0.73 V dumped charge into the degeneration node, and the first step read 2.06 ps where 1.31 ps was settled.
     - serious
     - Complementary steering into vcs1 or a park node (R24). The bench reads each code one period after its step, against channel 0's sample before it, and reads each step between two copies of the abbtrim one code apart in the same period.
     - Each step one period after it was taken agrees with separate static runs within 0.02 ps at codes 0 to 3 and 31 to 33 (tt), 0 to 1 (ff) and 62 to 63 (ss); development runs recorded in the design notes. On the extracted core the two-copy steps at codes 5 to 7 at ss, -40 C read 1.65 to 1.69 ps against 1.68 to 1.71 ps static.
   * - R12
     - Clock feedthrough on vcs0 and vcs1: about 60 mV of ripple, cancelled only by the symmetry of the two nodes, so 1 fF of uneven coupling would give about 4 ps.
     - serious once drawn
     - No decoupling capacitor; vcs now carries about 1.3 pF of tail gates, so the same coupling moves the skew by about 1 ps. The layout draws vcs0 and vcs1 as a symmetric shielded pair, and both converters as mirror images in one cell, dtsec_pair, with equal wiring on each net within 0.13 fF.
     - The clock-path block bench prints ``ripple1_mv`` at every corner (``make blocks``). The ``trimcore`` bench prints ``mid_skew_ps`` at code 32 without mismatch: -0.131 ps on the drawn and extracted core at tt (CI run of commit cd8058b), against -0.055 ps on the schematic with the earlier starved-node capacitor (development run).
   * - R13
     - The step followed gm R / (1 + gm R) and so the resistor corner: 0.58 ps at the slow crossing and about 2 ps at the fast one (estimates).
     - serious
     - Replaced by R21: the units enter at the replica's drain, so the step is the mirror ratio times the unit current.
     - ``make crossed`` runs the block benches at the crossed corners; the trim rows at every corner.
   * - R14
     - The non-overlap measure read 150 ps for a 50 ps overlap.
     - serious
     - Each fall is paired with the nearest rise of the other phase within half a period, and the signed difference is returned; a missing rise fails.
     - tests/test_edges.py: overlaps of 50 ps in each direction, both orders, a missing rise.
   * - R15
     - A comparator firing 50 ps after the gate fall gave a wrong held value without error, and held_to_fire_ps was judged by nothing (586 ps at ff, -40 C).
     - moderate
     - The read fails when the firing comes less than 250 ps after the sample. The comparator's delay resistor is 30 kohm, so the firing comes 647 ps or more after the sample.
     - Project rows ``held_to_fire`` (hd3, nine points) and ``frontend_held_to_fire``, at least 600 ps; tests/test_held.py with a kickback step and a ramp before the sample.
   * - R16
     - A slip that put both injection capacitors on phi1 would pass every frontend row.
     - moderate
     - The analysis is in measure/frontend.py and fails unless the phi1 run moves the skew up and the phi0 run moves it down.
     - tests/test_frontend.py on a synthetic two-channel record, both capacitors on phi1 among the cases.
   * - R17
     - The skew bench read one channel pair while the skew still moved.
     - minor
     - The bench averages the two pairs with channel 0 at 38 and 48 ns, which agree within 0.1 ps with later ones.
     - tests/test_skew_figures.py.
   * - R18
     - CI's CPU time did not fit a two-core machine.
     - serious
     - KLU on every deck; tolerances from each bench's convergence check; each deck prints its own CPU time. Device bypass was tried and left off, because it gave a false operating point at ff, -40 C. A ten times larger charge tolerance halved the frontend's CPU time but failed on the extracted core, and was refused. CI stays over the plan's 200 CPU-minutes, which the pending list states.
     - CI prints each bench's CPU time and the total; the figures are in the README.
   * - R19
     - The bottom-plate ground switch saw 2.12 V at ff.
     - moderate
     - A start device feeds the bottom plate from the input while the gate rises, and the pump stack is reordered; the ground switch is within the supply. Other devices still see up to 2.14 V for tens of picoseconds at the sampling edge.
     - ``stress_v`` in ``hd3`` at nine points, project row ``switch_stress`` (at most 1.98 V), open in the pending list.
   * - R20
     - Stale comments and a wrong pending reason.
     - minor
     - The converter and bias netlists were rewritten with their comments; the pending reasons were rewritten.
     - Read once more with this change.
   * - R21
     - gm R of 4 did not fit the headroom at ss, 1.62 V, -40 C.
     - serious
     - The units enter at the replica's drain through PMOS switches with about 1 V of drive at ss, and the resistor drop stays at 0.13 V.
     - Trim rows at every corner and temperature.
   * - R22
     - A decoupling capacitor on vcs would slow its settling beyond what the trim bench reads.
     - serious
     - No decoupling capacitor; the small-signal time constant of vcs1 is 0.74 to 0.96 ns over the corners and crossings.
     - The clock-path block bench prints ``tau_vcs_ns`` at every corner; the static-run comparison of R11.
   * - R23
     - The extracted core holds one device per drawn finger or copy, so the trim bench on it could cost several times the schematic's.
     - serious
     - The unit sources are drawn as one common-centroid array of 9 x 32 two-unit cells; tools/merge_parallel.py merges the extracted fingers and copies that share all terminals into one device with m, so dtbg simulates 330 devices in place of Magic's 1047.
     - tests/test_merge_parallel.py; CI's CPU table on the extracted core (the trim bench at tt took 681 CPU-seconds against 591 on the schematic, in development runs).
   * - R24
     - A PMOS park device gated by the bit held each unit a threshold above the node it dumped into.
     - serious
     - Each unit steers between vcs1 and a park node through a complementary pair of PMOS switches (its bit and a local inverse); the park node, a half replica fed by 80 units plus the parked ones, stays within 0.1 V of vcs1 over the code range.
     - The static-run comparison of R11.
   * - R34
     - Datasheet: a word arriving 4 ns after ``clk`` was said to act 1 ns later; that sample takes little or none of the step.
     - minor
     - Datasheet corrected: full effect one period later.
     - Not covered by a bench.
   * - D1
     - Non-coherent tone near 1 MHz, 0.16 V peak, comparator offsets of +5 and -5 mV: the zero crossings of the channels lie 10 ns apart, the update reverses, and the word walks to a rail 31 to 42 ps off. The hold on differing adjacent pairs never acts, because then f[n] is zero anyway.
     - serious
     - The detector checks the loop's response: when six crossings in a row come each sooner than the one before while the word steps the way they command, it restores the word from before that run and holds until ``enable`` falls or reset.
     - ``model`` cases ``reverse_1MHz_*`` with offsets of +5 and -5 mV and the reverse, judged by ``model_runaway``; the ``detector`` bench drives the hold on constructed sign streams and checks it against the reference on every clock.
   * - D2
     - Full-scale 5.1 MHz tone, exactly 51/2000 of 200 MS/s, zero skew and offsets: each 500 clocks sum to +4 or -4, a rate the guard must allow, and the word saturates in about 1.3 s.
     - serious
     - The detector restores the starting word and holds when four crossings in a row step the word one way at the same rate, each interval within 1/64 of the one before. A real skew far from its code changes the rate by at least 1.6% a step, so it does not trip this.
     - ``model`` cases ``raster_5.1MHz_*`` at four phases, judged by ``model_runaway``; the ``detector`` bench drives the hold on constructed streams with equal intervals.

Convergence
-----------

Halving reltol and the time step of a bench must move its figures by less than a tenth of their margin. ``make converge`` runs each bench that way at tt, and the results are recorded in the design notes.
