skew bench: sampling-instant difference of the channels at mid code, one mismatch sample

.include $ROOT/spice/channel.spice
.include $ROOT/spice/abbtrim.spice
.include $ROOT/benches/include/abbtrim_supply.spice
.include $ROOT/benches/include/trim_mid.spice

* input held 100 mV apart through 50 ohm, so the comparators decide cleanly
Vinputp inputp_source 0 0.85
Vinputn inputn_source 0 0.75
Rinputp inputp_source inp 50
Rinputn inputn_source inn 50

* reltol 1e-4, checked against half the reltol and time step
.option noinit klu reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xchannel0.xswitchp.gate) v(xdut.xchannel1.xswitchp.gate) v(xdut.xconverters.xconvert0_starved) v(xdut.xconverters.xconvert0_first) v(xdut.xconverters.xconvert0_tail) v(xdut.xconverters.xconvert0_deg) v(xdut.xconverters.xconvert1_starved) v(xdut.xconverters.xconvert1_first) v(xdut.xconverters.xconvert1_tail) v(xdut.xconverters.xconvert1_deg) v(xdut.r0) v(xdut.r1) v(phi0) v(phi1) v(xdut.vcs0) v(xdut.vcs1)
tran 100p 56n
wrdata skew.txt v(xdut.xchannel0.xswitchp.gate) v(xdut.xchannel1.xswitchp.gate) v(xdut.xconverters.xconvert0_starved) v(xdut.xconverters.xconvert0_first) v(xdut.xconverters.xconvert0_tail) v(xdut.xconverters.xconvert0_deg) v(xdut.xconverters.xconvert1_starved) v(xdut.xconverters.xconvert1_first) v(xdut.xconverters.xconvert1_tail) v(xdut.xconverters.xconvert1_deg) v(xdut.r0) v(xdut.r1) v(phi0) v(phi1) v(xdut.vcs0) v(xdut.vcs1)
shell ps -o cputimes=ngspice_cpu_seconds -p $$
.endc
.end
