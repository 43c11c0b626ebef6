Design review of the Abbtrim plan
=================================

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and the plan was then fixed. The table keeps each finding, its failing case, how the design answers it, and the test or run that covers it. Findings R4 to R6 and the two detector cases D1 and D2 concern the calibration loop, whose model and logic are not built yet, so their tests are named but do not run.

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
     - Large first stage (n 1.5/0.5, p 6/0.5 um), 150 uA tail, falling edge samples. Budget target 3.5 ps.
     - ``skew``: 30-seed sigma of ``untrimmed_ps`` with the threshold, tail and vcs terms printed for each seed.
   * - R3
     - CI CPU time at the accuracy each row needs: 576 separate trim processes and a bisection on the injection overran 30 minutes.
     - serious
     - One ngspice process per trim point looping the codes, a secant search for the injection capacitor, the three frontend runs in parallel.
     - CI prints each bench's CPU time and the total wall time. The convergence check below.
   * - R4
     - Band-limited random input from code 0: a 16-bit accumulator cannot hold the threshold near 3e4 that tracking needs, and the record exceeds Icarus in CI.
     - serious
     - 18-bit accumulator, two-gear threshold, long records in Verilator.
     - Model runs ``model_convergence`` and ``residual_skew`` with the random case. Not covered yet: the model is not built.
   * - R5
     - Exactly coherent 45 MHz tone: +16 counts per 40 samples whatever the skew, and the word runs to a rail.
     - serious
     - Rate guard in ``skew_detector``.
     - Model runs from codes 0, 32 and 63 at 45 and 90 MHz, 45.5, 45.01 MHz and 45 MHz plus 10 Hz and 1 kHz. Not covered yet.
   * - R6
     - 90 MHz at -20 dBFS with +10 mV on both comparators and channel 1 late by 5 ps: the update takes the wrong sign.
     - serious
     - Hold while every adjacent cross-channel pair differs. Offset sigma under 5 mV. The datasheet states the calibrated input range.
     - Model update-sign and convergence cases at 5, 90 and 95 MHz with offsets of both signs. Not covered yet.
   * - R7
     - hd3 at ff, 1.98 V, -40 C: a fixed 0.5 ns read lands after the comparator fires, and its kickback enters the samples.
     - moderate
     - The comparator fires 0.6 ns or more after the sampling edge, and the held value is read 100 ps before its own firing.
     - ``held_to_fire_ps`` in ``hd3`` and ``frontend`` at every point.
   * - R8
     - frontend at tt: a fixed 4.5 degree start phase lands a sample 0.2 degrees from a zero crossing.
     - moderate
     - A 10-cycle pre-run fits the held values at each corner and places the samples 4.5 degrees from the zero crossings.
     - Every frontend run prints ``held_min_mv`` (35 mV or more) and ``sign_errors`` (zero).
   * - D1
     - Non-coherent tone near 1 MHz, 0.16 V peak, comparator offsets of +5 and -5 mV: the zero crossings of the channels lie 10 ns apart, the update reverses, and the word walks to a rail 31 to 42 ps off. The hold on differing adjacent pairs never acts, because then f[n] is zero anyway.
     - serious
     - The detector checks the loop's response: if threshold crossings come faster while the word moves the way they command, it restores the earlier word and holds.
     - Model case with this tone and these offsets. Not covered yet.
   * - D2
     - Full-scale 5.1 MHz tone, exactly 51/2000 of 200 MS/s, zero skew and offsets: each 500 clocks sum to +4 or -4, a rate the guard must allow, and the word saturates in about 1.3 s.
     - serious
     - The detector also restores the starting word and holds when several steps in one direction do not reduce the accumulation rate.
     - Model cases with coherent tones on long rasters, 5.1 MHz with swept phase among them. Not covered yet.

Convergence
-----------

Halving reltol and the time step of a bench must move its figures by less than a tenth of their margin: ``step_min_ps`` by under 0.02 ps, ``shift_error_ps`` by under 0.2 ps and ``hd3_dbc`` by under 0.5 dB. ``make converge`` runs the frontend bench that way, and the results are recorded in the design notes.
