# Abbtrim datasheet

Abbtrim is a two-channel time-interleaved track-and-hold front end in SKY130. The channels sample a shared differential input at 100 MS/s each, on opposite crossings of a 100 MHz clock, and channel 1's sampling instant is trimmed by a 63-unit thermometer word. Each channel has a sign comparator whose decisions feed the skew-calibration loop. The loop's logic is not part of this release.

All figures are from ngspice simulations with the kit's models, from the CI run named in the README, unless a line names another run. The source column says which netlist: "extracted" is the drawn trim core (dtbg, dtsec_pair with both converters, nonoverlap) with its wiring capacitance, together with the schematics of the switches and comparators; "schematic" is the hand-written netlists with junction areas and estimated wire loads. Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low). Trim and HD3 figures are also taken at -40, 27 and 125 C at each corner.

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

A higher trim code moves channel 1's sampling instant earlier. The step shrinks from the low codes to the high ones, because each unit is a smaller share of a larger tail current. Each code settles within one clock period of its step: the clock-path bench gives a small-signal time constant of 0.74 to 0.96 ns for vcs1 over the corners and the crossed corners (`make blocks`, `make crossed`).

The untrimmed skew sigma is 2.74 ps, so at three sigma the calibration loop uses about a third of the smallest trim range (25.6 ps above mid code). The switch's thin-oxide devices see up to about 2.1 V for 20 to 40 ps at each sampling edge at tt and ff, above the 1.98 V supply; this stands open in signoff/pending.

## Curves

Channel 1's sampling instant against the trim code, and the step at each code, at the extreme points and at tt (trim bench):

![trim curve](plots/trim_curve.png)

Held values of both channels for a 45 MHz tone placed 4.5 degrees from the zero crossings, with the fitted sines (frontend bench at tt, run without injection):

![held samples](plots/held_samples.png)

The plots are drawn by tools/plot_datasheet.py (`make plots`) from the signoff run folders.

The drawn trim core (layout/trimcore.tcl, drawn by `make layout`, picture by `make layout-plot`): dtbg with its common-centroid unit array and its replica row (left), dtsec_pair (middle) and nonoverlap (right). In dtsec_pair the two converters are mirror images about its axis: their tail units and resistors are interleaved in one row with both centroids on the axis, and their input pairs form a cross-coupled quad of two rows. The mirror loads are not interleaved; each sits over the quad in its own converter's half.

![trim core layout](plots/trimcore_layout.png)

## Not in this release

The skew detector logic and the real-number model of the calibration loop are not built. The list of open items is kept in signoff/pending.
