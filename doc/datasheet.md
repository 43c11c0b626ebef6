# Abbtrim datasheet

Abbtrim is a two-channel time-interleaved track-and-hold front end in SKY130. The channels sample a shared differential input at 100 MS/s each, on opposite crossings of a 100 MHz clock, and channel 1's sampling instant is trimmed by a 63-unit thermometer word. Each channel has a sign comparator whose decisions feed the skew-calibration loop. The loop's logic is not part of this release.

All figures are from schematic simulations in ngspice with the kit's models, junction areas and estimated wire loads, from the CI run named in the README. Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low). Trim and HD3 figures are also taken at -40, 27 and 125 C at each corner.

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

| Parameter | ss | tt | ff | Unit |
|---|---|---|---|---|
| Supply power | 0.81 | 1.05 | 1.37 | mW |
| Trim step, smallest over codes and temperatures | 0.727 | 0.804 | 0.794 | ps |
| Trim range above mid code, smallest | 25.6 | 27.6 | 27.3 | ps |
| Trim range below mid code, smallest | 34.7 | 35.4 | 33.9 | ps |
| HD3 at 45 MHz, 1 Vpp, worst temperature | -74.6 | -76.3 | -77.9 | dBc |
| Switch non-overlap, smallest | 231 | 165 | 123 | ps |
| Comparator firing after the sampling edge, smallest over temperatures | 695 | 654 | 586 | ps |
| Untrimmed skew sigma, 30 seeds | | 6.91 | | ps |

A higher trim code moves channel 1's sampling instant earlier. The step from code 0 to 1 reads high in the stepping trim bench (up to 2.33 ps), a known fault of that bench: static runs give 1.44 ps there at tt.

The untrimmed skew misses its 5 ps limit, so the calibration loop must absorb about 21 ps (three sigma) of the trim range of 25 ps or more in each direction.

## Curves

Channel 1's sampling instant against the trim code, and the step at each code, at the extreme points and at tt (trim bench):

![trim curve](plots/trim_curve.png)

Held values of both channels for a 45 MHz tone placed 4.5 degrees from the zero crossings, with the fitted sines (frontend bench at tt, run without injection):

![held samples](plots/held_samples.png)

The plots are drawn by tools/plot_datasheet.py (`make plots`) from the signoff run folders.

## Not in this release

The skew detector logic, the real-number model of the calibration loop and the layout of the trim core are not built, and the trim figures above come from the schematic, not from an extracted layout. The sampling switch's bottom-plate ground device sees up to 2.12 V for a few tens of picoseconds at ff. The list of open items is kept in signoff/pending.
