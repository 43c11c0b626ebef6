* channel: sampling switches, hold capacitors and sign comparator of one channel

.subckt channel inp inn phi holdp holdn sign vdd vss

* sampling switches
Xswitchp inp holdp phi vdd vss bootstrap_switch
Xswitchn inn holdn phi vdd vss bootstrap_switch

* hold capacitors
* 22.2 x 22.2 um: 1.00 pF with the edge terms, 91 uV rms of kT/C per side
XCHP holdp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
XCHN holdn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1

* sign comparator
Xcompare holdp holdn phi sign vdd vss sign_comparator

* wire estimates
Cwphi phi vss 15f
Cwholdp holdp vss 5f
Cwholdn holdn vss 5f
Cwsign sign vss 5f
.ends channel
