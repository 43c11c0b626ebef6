* cells for the stress measurement tests

.subckt pair a b c vdd vss
xinner a b c vdd vss cell
.ends pair

.subckt cell in out ctl vdd vss
xn out ctl mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thin
xp mid nctl vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ; continued line
xthick big ctl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xcap mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cell

.subckt cell_reversed in out ctl vdd vss
xcap mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xthick big ctl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xp mid nctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xn out ctl mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell_reversed

.subckt cell_swapped in out ctl vdd vss
xn mid ctl out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp mid nctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends cell_swapped

.subckt cell_unknown in out ctl vdd vss
xn out ctl mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xq mid ctl vdd vdd nokit_pfet w=1 l=0.15
.ends cell_unknown

.subckt cell_ideal in out ctl vdd vss
xn out ctl mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
rshort mid vss 1
.ends cell_ideal

xtop input output clock supply 0 pair
