* dtsec: current-starved differential to single-ended clock converter

.subckt dtsec clkp clkn vcs r vdd vss

* input pair
* lvt 3/0.15: tail node near 0.45 V at tt, low enough that the ramp stays straight
XMP1 diode clkp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 starved clkn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror load
* 16/0.15 diode: low overdrive keeps the pair in saturation and shortens the release
* 6/0.15 output: less current fights the starved fall while the diode node releases
XML1 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML2 starved diode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* degenerated tail, six times the dtbg replica
* twelve 6/1 units: six replicas, 0.12 V overdrive at 150 uA
XMT tail vcs deg vss sky130_fd_pr__nfet_01v8 w=6 l=1 m=12 mult=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
* six replica resistors in parallel, 0.87 kohm: 0.13 V at 150 uA leaves the tail
* in saturation at ss, -40 C
XRT1 deg vss vss sky130_fd_pr__res_high_po w=1.41 l=22 mult=1
XRT2 deg vss vss sky130_fd_pr__res_high_po w=1.41 l=22 mult=1
XRT3 deg vss vss sky130_fd_pr__res_high_po w=1.41 l=22 mult=1
XRT4 deg vss vss sky130_fd_pr__res_high_po w=1.41 l=22 mult=1
XRT5 deg vss vss sky130_fd_pr__res_high_po w=1.41 l=22 mult=1
XRT6 deg vss vss sky130_fd_pr__res_high_po w=1.41 l=22 mult=1

* starved node load
* 2.1 x 2.1 um, about 9 fF: sets the starved fall so that one code is near 1.1 ps
* at mid code and the range clears 30 ps each way
XCS starved vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1

* first stage on the starved ramp
* 2/0.5 and 4/0.5: threshold sigma near 3 mV, about 1 ps on the ramp
XMF1N first starved vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMF1P first starved vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output inverter
XMF2N r first vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMF2P r first vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dtsec
