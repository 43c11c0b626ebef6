* dtsec: current-starved differential to single-ended clock converter

.subckt dtsec clkp clkn vcs r vdd vss

* input pair
* 40/0.25: tail node near 0.4 V at tt, 1.3 mV threshold sigma on the clock crossing
XMP1 diode clkp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMP2 starved clkn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* mirror load
* 48/0.15 diode and 24/0.15 output: the output brings the starved node back to vdd
* within 1.5 ns for track start, and its residual current at the sampling edge is
* a few percent of the tail
XML1 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XML2 starved diode vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* degenerated tail
* three copies of the dtbg replica device and resistor: 600 uA at mid code, 0.13 V
* across the resistors
XMT tail vcs deg vss sky130_fd_pr__nfet_01v8 w=47 l=0.8 nf=4 m=3 mult=3 ad=6.815 as=10.2225 pd=48.16 ps=72.24
XRT deg vss vss sky130_fd_pr__res_high_po w=5.73 l=10.2 m=3 mult=3

* first stage
* 80/0.15 p and 14/0.15 n: trips near 0.8 V at tt, where the starved node falls at
* 3 mV/ps with the pair saturated. The trip stays between 0.48 and 1.07 V over the
* corners, because the n and p thresholds move it in opposite directions.
XMF1P first starved vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMF1N first starved vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* output inverter
* 6/0.25 n: 3.6 mV threshold sigma on the fast rise of first
XMF2N r first vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMF2P r first vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends dtsec
