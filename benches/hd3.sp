hd3 bench: channel 0 held samples of a coherent 45 MHz tone

.include $ROOT/spice/channel.spice
.include $ROOT/spice/abbtrim.spice
.include $ROOT/benches/include/abbtrim_supply.spice
.include $ROOT/benches/include/trim_mid.spice

* 45 MHz, 1 Vpp differential through 50 ohm per side, shared by both channels
Vinputp inputp_source 0 sin(0.8 0.25 45meg 0 0 20)
Vinputn inputn_source 0 sin(0.8 -0.25 45meg 0 0 20)
Rinputp inputp_source inp 50
Rinputn inputn_source inn 50

* reltol 1e-4, checked against half the reltol and time step
.option noinit klu reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xchannel0.xswitchp.gate) v(xdut.xchannel0.xcompare.clkc) v(hold0p) v(hold0n)
save v(inp) v(phi0) v(vdd)
save v(xdut.xchannel0.xswitchp.top) v(xdut.xchannel0.xswitchp.bottom) v(xdut.xchannel0.xswitchp.pass_gate) v(xdut.xchannel0.xswitchp.pass_on) v(xdut.xchannel0.xswitchp.kick) v(xdut.xchannel0.xswitchp.pulldown) v(xdut.xchannel0.xswitchp.phi_bar) v(xdut.xchannel0.xswitchp.phi_delayed) v(xdut.xchannel0.xswitchp.ground_enable) v(xdut.xchannel0.xswitchp.ground_stack) v(xdut.xchannel0.xswitchp.ground_bar) v(xdut.xchannel0.xswitchp.charge_enable) v(xdut.xchannel0.xswitchp.charge_stack) v(xdut.xchannel0.xswitchp.charge_bar) v(xdut.xchannel0.xswitchp.pump) v(xdut.xchannel0.xswitchp.pump_bar) v(xdut.xchannel0.xswitchp.start) v(xdut.xchannel0.xswitchp.start_stack)
tran 100p 262n
wrdata hd3.txt v(xdut.xchannel0.xswitchp.gate) v(xdut.xchannel0.xcompare.clkc) v(hold0p) v(hold0n) v(inp) v(phi0) v(vdd) v(xdut.xchannel0.xswitchp.top) v(xdut.xchannel0.xswitchp.bottom) v(xdut.xchannel0.xswitchp.pass_gate) v(xdut.xchannel0.xswitchp.pass_on) v(xdut.xchannel0.xswitchp.kick) v(xdut.xchannel0.xswitchp.pulldown) v(xdut.xchannel0.xswitchp.phi_bar) v(xdut.xchannel0.xswitchp.phi_delayed) v(xdut.xchannel0.xswitchp.ground_enable) v(xdut.xchannel0.xswitchp.ground_stack) v(xdut.xchannel0.xswitchp.ground_bar) v(xdut.xchannel0.xswitchp.charge_enable) v(xdut.xchannel0.xswitchp.charge_stack) v(xdut.xchannel0.xswitchp.charge_bar) v(xdut.xchannel0.xswitchp.pump) v(xdut.xchannel0.xswitchp.pump_bar) v(xdut.xchannel0.xswitchp.start) v(xdut.xchannel0.xswitchp.start_stack)
shell ps -o cputimes=ngspice_cpu_seconds -p $$
.endc
.end
