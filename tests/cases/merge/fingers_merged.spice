* pair, extracted by Magic
.subckt pair inp inn outp outn tail vdd vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8 l=0.25 w=5 ad=0.725 pd=5.29 as=1.0875 ps=7.935 m=4 mult=4
X4 outn inn tail vss sky130_fd_pr__nfet_01v8 l=0.25 w=5 ad=0.725 pd=5.29 as=0.725 ps=5.29
X5 outp outp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 m=3 mult=3
X8 tail vss vss sky130_fd_pr__res_high_po_5p73 l=10.2
X9 vss tail vss sky130_fd_pr__res_high_po_5p73 l=10.2
X10 outp vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 inp outp 1.2e-16
Cw1 outp vss 2.5f
Cw2 outp vdd 4.0e-16
.ends pair
