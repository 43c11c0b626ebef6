* nonoverlap

.subckt nonoverlap r0 r1 phi0 phi1 vdd vss

* With r0 and r1 both high the two gates form a latch whose state the operating point picks.
* Start a transient with the r inputs apart, or set phi0 and phi1.

* channel 0 gate
* 20/0.15: 3.4 mV threshold sigma, about 0.16 ps on the falling r ramp
XP0R phi0b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 1/0.15: only holds phi0b high while phi1 is on
XP0E phi0b open1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/0.15: with the lower device, pulls phi0b down in about 50 ps at tt
XN0R phi0b r0 stack0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: as the upper device
XN0E stack0 open1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* channel 0 buffer
* 8/0.15: track-start rise about 115 ps into 100 fF, part of the gap
XP0B phi0 phi0b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 14/0.15: sampling fall about 23 ps into 100 fF, 2.3 mV threshold sigma
XN0B phi0 phi0b vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* channel 0 release
* 2/0.15: open rises in about 35 ps at tt, so the gap stays 140 to 280 ps
XP0F open0 phi0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15: blocks phi1 long before r1 can rise
XN0F open0 phi0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* channel 1 gate
* 20/0.15: 3.4 mV threshold sigma, about 0.16 ps on the falling r ramp
XP1R phi1b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 1/0.15: only holds phi1b high while phi0 is on
XP1E phi1b open0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/0.15: with the lower device, pulls phi1b down in about 50 ps at tt
XN1R phi1b r1 stack1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: as the upper device
XN1E stack1 open0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* channel 1 buffer
* 8/0.15: track-start rise about 115 ps into 100 fF, part of the gap
XP1B phi1 phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 14/0.15: sampling fall about 23 ps into 100 fF, 2.3 mV threshold sigma
XN1B phi1 phi1b vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* channel 1 release
* 2/0.15: open rises in about 35 ps at tt, so the gap stays 140 to 280 ps
XP1F open1 phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15: blocks phi0 long before r0 can rise
XN1F open1 phi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nonoverlap
