offset bench: sign decision offset of one channel, one mismatch sample

.include $ROOT/spice/channel.spice

.param period = 10n
.param track = 4.8n
.param edge = {50p/0.6}
.param vcm = 0.8
* first search step; the search covers twice this either side of zero, almost five
* sigma of the budget
.param step0 = 12m
* update windows, each ending before the next track phase
.param first_update = 19.5n
.param ramp = 50p
.param width = 0.5n

Vdd vdd 0 {vdd}

* switch drive: a buffer like the nonoverlap output stage, from a 50 ohm source
Vdrive drive_source 0 pulse({vdd} 0 1n {edge} {edge} {track} {period})
Rdrive drive_source drive 50
XPB phi drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNB phi drive 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
Cwphi phi 0 20f

* Successive approximation on the input. From the second decision on, the differential
* input moves against each decision by a step that halves every cycle. The step node
* integrates a current that the sign output steers, so one transient brackets the offset
* within step0/64.
Cstep step 0 1p
Rstep step 0 1T
Bstep 0 step I = 1p*v(rate)*(v(sign) > {vdd/2} ? -1 : 1)
Vrate rate 0 pwl(0 0
+ {first_update} 0 {first_update+ramp} {step0/(width-ramp)}
+ {first_update+width-ramp} {step0/(width-ramp)} {first_update+width} 0
+ {first_update+period} 0 {first_update+period+ramp} {step0/2/(width-ramp)}
+ {first_update+period+width-ramp} {step0/2/(width-ramp)} {first_update+period+width} 0
+ {first_update+2*period} 0 {first_update+2*period+ramp} {step0/4/(width-ramp)}
+ {first_update+2*period+width-ramp} {step0/4/(width-ramp)} {first_update+2*period+width} 0
+ {first_update+3*period} 0 {first_update+3*period+ramp} {step0/8/(width-ramp)}
+ {first_update+3*period+width-ramp} {step0/8/(width-ramp)} {first_update+3*period+width} 0
+ {first_update+4*period} 0 {first_update+4*period+ramp} {step0/16/(width-ramp)}
+ {first_update+4*period+width-ramp} {step0/16/(width-ramp)} {first_update+4*period+width} 0
+ {first_update+5*period} 0 {first_update+5*period+ramp} {step0/32/(width-ramp)}
+ {first_update+5*period+width-ramp} {step0/32/(width-ramp)} {first_update+5*period+width} 0
+ {first_update+6*period} 0 {first_update+6*period+ramp} {step0/64/(width-ramp)}
+ {first_update+6*period+width-ramp} {step0/64/(width-ramp)} {first_update+6*period+width} 0)

* input through 50 ohm per side
Binp inp_source 0 V = {vcm} + v(step)/2
Binn inn_source 0 V = {vcm} - v(step)/2
Rinp inp_source inp 50
Rinn inn_source inn 50
Cwinp inp 0 40f
Cwinn inn 0 40f

Xchannel inp inn phi holdp holdn sign vdd 0 channel
Csign sign 0 5f

* The boost and pump nodes start at their levels late in hold, so that the held
* values settle within 20 uV by the second sample. From zero they need four cycles.
.ic v(xchannel.xcompare.latch_q)=0 v(xchannel.xcompare.latch_qb)={vdd}
.ic v(xchannel.xswitchp.top)={0.995*vdd} v(xchannel.xswitchp.pass_gate)={0.995*vdd} v(xchannel.xswitchp.pump)={1.64*vdd} v(xchannel.xswitchp.pump_bar)={vdd}
.ic v(xchannel.xswitchn.top)={0.995*vdd} v(xchannel.xswitchn.pass_gate)={0.995*vdd} v(xchannel.xswitchn.pump)={1.64*vdd} v(xchannel.xswitchn.pump_bar)={vdd}

* reltol 3e-5 here: at 5e-5 some offsets move by two search steps against a run at half the reltol and time step
.option noinit klu reltol=3e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi) v(sign) v(step) v(holdp) v(holdn) v(xchannel.xcompare.clkc)
tran 1n 89.5n
wrdata offset.txt v(phi) v(sign) v(step) v(holdp) v(holdn) v(xchannel.xcompare.clkc)
shell ps -o cputimes=ngspice_cpu_seconds -p $$
.endc
.end
