hd3 bench: channel 0 held samples of a coherent 45 MHz tone
* CPU time at tt: see the hd3 row of the CI summary.


.include $ROOT/spice/channel.spice
.include $ROOT/spice/abbtrim.spice
.include $ROOT/benches/include/abbtrim_supply.spice
.include $ROOT/benches/include/trim_mid.spice

* 45 MHz, 1 Vpp differential through 50 ohm per side, shared by both channels
Vinputp inputp_source 0 sin(0.8 0.25 45meg 0 0 20)
Vinputn inputn_source 0 sin(0.8 -0.25 45meg 0 0 20)
Rinputp inputp_source inp 50
Rinputn inputn_source inn 50

.option noinit klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xchannel0.xswitchp.gate) v(xdut.xchannel0.xcompare.clkc) v(hold0p) v(hold0n)
tran 100p 262n
wrdata hd3.txt v(xdut.xchannel0.xswitchp.gate) v(xdut.xchannel0.xcompare.clkc) v(hold0p) v(hold0n)
.endc
.end
