* two cells in the form signoff writes them, comments and continuations included
.subckt decoy vin vout phi vdd vss
xmain vin vdd vout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends decoy

.subckt bootstrap_switch vin vout phi vdd vss
xbottom_input bottom gate vin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xmain vin gate vout vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
+ nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ main switch
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends bootstrap_switch
