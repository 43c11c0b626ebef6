# Abbtrim datasheet

Abbtrim is a two-channel time-interleaved track-and-hold front end in SKY130. The channels sample a shared differential input at 100 MS/s each, on opposite crossings of a 100 MHz clock, and channel 1's sampling instant is trimmed by a 63-unit thermometer word. Each channel has a sign comparator whose decisions feed the skew-calibration loop, `skew_detector`, which sets the word in the background from the two sign bits alone.

All figures are from ngspice simulations with the kit's models, and the loop's from the model and the logic's own benches, from the CI run named in the README (commit b68688c), unless a line names another run. The source column says which netlist: "extracted" is the drawn trim core (dtbg, dtsec_pair with both converters, nonoverlap) with its wiring capacitance, together with the schematics of the switches and comparators; "schematic" is the hand-written netlists with junction areas and estimated wire loads. Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low). Trim and HD3 figures are also taken at -40, 27 and 125 C at each corner.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Clock | 100 MHz, 1.1 V common mode, 0.8 Vpp differential, 50 ps edges (20 to 80%) |
| Input | 0.8 V common mode, 1 Vpp differential full scale, from 50 ohm per side |
| Bias | 10 uA drawn out of `ibias` |
| Hold capacitance | 1 pF per side (cap_mim_m3_1) |

## Characteristics

| Parameter | ss | tt | ff | Unit | Source |
|---|---|---|---|---|---|
| Supply power, 45 MHz input | 2.75 | 3.37 | 4.49 | mW | extracted |
| Trim step, smallest over codes and temperatures | 0.696 | 0.806 | 0.889 | ps | extracted |
| Trim step, largest over codes and temperatures | 1.624 | 1.557 | 1.717 | ps | extracted |
| Trim range above mid code, smallest over temperatures | 25.60 | 28.90 | 31.55 | ps | extracted |
| Trim range below mid code, smallest over temperatures | 38.03 | 41.10 | 44.03 | ps | extracted |
| Trim step at mid code, trim core alone (ss -40 C, tt 27 C, ff 125 C) | 1.189 | 1.118 | 1.162 | ps | extracted |
| HD3 at 45 MHz, 1 Vpp, worst temperature | -74.01 | -75.55 | -73.03 | dBc | extracted |
| Switch non-overlap, smallest over codes and temperatures | 272.6 | 192.8 | 143.3 | ps | extracted |
| Comparator firing after the sampling edge, smallest over temperatures | 764.3 | 721.2 | 646.5 | ps | extracted |
| Largest voltage across a thin-oxide switch device, worst temperature | 1.887 | 2.053 | 2.139 | V | extracted |
| Untrimmed skew sigma, 30 seeds | | 2.74 | | ps | extracted |
| Channel offset sigma, 30 seeds | | 3.23 | | mV | schematic |

The ss column is at 1.62 V and the ff column at 1.98 V for every temperature. The trim core's step at mid code comes from the trimcore bench, which runs the drawn clock path alone at the locked corners of the drawn core.

A higher trim code moves channel 1's sampling instant earlier. The step shrinks from the low codes to the high ones, because each unit is a smaller share of a larger tail current. Each code settles within one clock period of its step: the trim bench steps the word half a nanosecond after channel 1 samples and reads each code one period later, and those steps agree with separate static runs (design review, finding R11). The clock-path bench gives a time constant of 0.74 to 0.96 ns for vcs1 over the corners and the crossed corners (`make blocks`, `make crossed`); it is the small-signal figure, read by AC with the clock stopped, and it understates the settling with the clock running. The Detector logic section says when a new word takes effect.

The untrimmed skew sigma is 2.74 ps, so at three sigma the calibration loop uses about a third of the smallest trim range (25.6 ps above mid code). The switch's thin-oxide devices see up to about 2.1 V for 20 to 40 ps at each sampling edge at tt and ff, above the 1.98 V supply; this stands open in signoff/pending.

## Curves

Channel 1's sampling instant against the trim code, and the step at each code, at the extreme points and at tt: the extracted trim bench (solid lines and dots) and the model's table from the block simulations at the same corner (dashed lines and thin lines), which lie within 0.03 ps a step of each other:

![trim curve](plots/trim_curve.png)

Held values of both channels for a 45 MHz tone placed 4.5 degrees from the zero crossings, with the fitted sines (frontend bench at tt, run without injection):

![held samples](plots/held_samples.png)

The plots are drawn by tools/plot_datasheet.py (`make plots`) from the signoff run folders.

The drawn trim core (layout/trimcore.tcl, drawn by `make layout`, picture by `make layout-plot`): dtbg with its common-centroid unit array and its replica row (left), dtsec_pair (middle) and nonoverlap (right). In dtsec_pair the two converters are mirror images about its axis: their tail units and resistors are interleaved in one row with both centroids on the axis, and their input pairs form a cross-coupled quad of two rows. The mirror loads are not interleaved; each sits over the quad in its own converter's half.

![trim core layout](plots/trimcore_layout.png)

## Calibration loop

The detector registers both sign bits on each rising edge of `phi1`, filters the interleaved signs with 1 - z^-2 and accumulates the product of each filtered sign with the one before, with channel 1's terms counted positive and channel 0's negative. Each time the sum passes the threshold it clears and moves the word one code, up for a negative sum. Start-up runs with `gear` low (threshold 2048) and tracking with `gear` high (threshold 32768). With channel 1 about 10 ps late or early, a full-scale 45 or 90 MHz tone brings the word within one code of its best code in 23 to 32 ms (2.3 to 3.2 million channel clocks) from code 32 and in 34 to 48 ms from code 0 or 63. A band-limited random input takes 36 to 54 ms from code 32 and 54 to 107 ms from a rail. In the model's tracking records `gear` is raised after 10 million clocks. Acquisition can leave the word a code or two from its best code, and tracking takes far longer than acquisition to remove that, so the residual below holds only at the end of a tracking record as long as the model's; read sooner, the skew can exceed 1.0 ps. Over the tracking records the word spends at least 98.8% of the time within one code of its best code.

The loop's figures come from the model: the detector's RTL inside a sample-level model of both channels, whose trim table, switch cubic term, kT/C noise (an estimate from .noise) and comparator offset sigma come from block simulations at the same corner. The model's trim step agrees with the extracted clock path within 1.9% at five codes (codes 0, 15, 31, 47 and 62).

| Parameter | ss | tt | ff | Unit | Source |
|---|---|---|---|---|---|
| Residual skew after convergence, worst case | 0.667 | 0.369 | 0.320 | ps | model |
| Skew image at 90 MHz after convergence | -83.7 | -72.5 | -83.6 | dBc | model |
| Model step against extracted, worst of five codes | 1.85 | 1.83 | 1.49 | % | model, extracted |
| Comparator offset sigma, 10 seeds (the model's own run) | 4.94 | 3.75 | 3.43 | mV | schematic |
| kT/C noise of the differential held value (estimate from .noise) | 71.4 | 85.4 | 104.5 | uV rms | schematic |

The stretch residual of 0.5 ps is missed at ss, where the random input's worst case reads 0.667 ps. The residual is the time average of the skew over the last 60 million clocks of an 80-million-clock tracking record (the last 20 million of 30 million for 45.01 MHz and 45 MHz plus 1 kHz), the worst over 45 and 90 MHz tones, a random input, 45.01 MHz and 45 MHz plus 1 kHz, each with channel 1 late by 10.3 ps or early by 9.6 ps. The image is read over the last 8192 clocks of the 90 MHz records, so it shows the word's code at that moment and not the time average.

The loop calibrates non-coherent tones from 45 to 95 MHz from full scale down to -20 dBFS, and band-limited random inputs, with comparator offsets of up to two sigma of either sign. Outside that range it holds its word or moves it slowly, and it never reaches a rail in the model's cases:
- Tones exactly coherent with the clock on a short raster (45 and 90 MHz) carry no skew information. The rate guard holds the word, because their accumulation rate is far above what any skew within the trim range can cause.
- A coherent tone on a long raster (5.1 MHz, 51/2000 of 200 MS/s) either trips the equal-rate hold, which restores the starting word, or pulls the word to a wrong code whose rate falls like that of a real skew. In the model the word settled 11 codes (about 16 ps) from its best code at one of four phases.
- Near DC the sign correlation per picosecond is small: at 5 MHz the word moves about one code in 1e7 clocks (0.1 s) and did not reach its best code within the record.
- Near half the rate, a large input offset (80 mV at 90 or 95 MHz) or equal two-sigma comparator offsets at -20 dBFS and 95 MHz reverse the update. The faster-crossings hold then restores the earlier word.

## Detector logic

| Figure | Value | Source |
|---|---|---|
| Self-checking bench | 0 failures in 1.4e8 checks over 6.3 million clocks | Verilator |
| Reset test | 0 unknown output bits | Icarus |
| Registered signs against the comparators, whole-circuit run | 0 errors | transistors with the RTL |
| Cells on sky130_fd_sc_hd | 2509, 17,600 um^2 | stock OpenROAD flow |
| Setup and hold slack, slow corner (ss, 100 C, 1.60 V) | 0.448 and 0.201 ns | with a 5% derate |
| Setup and hold slack, fast corner (ff, -40 C, 1.95 V) | 2.750 and 0.235 ns | with a 5% derate |

The flow constrains the sign inputs to change no earlier than 0.35 ns after `phi1` rises, which is the smallest sample-to-fire time (646.5 ps, hd3 bench, ff -40 C) less an assumed largest non-overlap gap of 300 ps. A word that reaches the core 4 ns after `clk` takes full effect at channel 1's sample one period later; the channel 1 sample that follows its arrival by about 1 ns takes little or none of the step.

## Loop curves

The word and the skew against time from the model at tt, for four starts:

![loop word](plots/loop_word.png)

The interleaved output spectrum at 90 MHz from the model at tt, at code 32 with 10.3 ps of skew and after calibration (the image at 10 MHz falls from -50.7 dBc into the noise; the tone at 70 MHz is the switch's third harmonic):

![spectrum](plots/spectrum_90mhz.png)

The open items are kept in signoff/pending.
