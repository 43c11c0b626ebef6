trim bench: channel 1 sampling instant at every trim code

* The word starts at code 0 and gains one unit each period, half a nanosecond after
* channel 1 samples, so each code is read one period after its step. Each reading is
* taken against channel 0's sample just before it, which cancels the slow common
* start-up of both sampling switches at the slow corner. Readings in successive
* periods fall on different time points and scatter by 0.05 to 0.1 ps, so a second
* abbtrim runs one code ahead and each step is read between the two copies in the
* same period, where they share their time points.

.param first_step=53.5n
.include $ROOT/spice/channel.spice
.include $ROOT/spice/abbtrim.spice
.include $ROOT/benches/include/abbtrim_supply.spice

* trim word
Vtrim0 trim0 0 pwl(0 0 {first_step+0*period} 0 {first_step+0*period+edge} {vdd})
Vtrim1 trim1 0 pwl(0 0 {first_step+1*period} 0 {first_step+1*period+edge} {vdd})
Vtrim2 trim2 0 pwl(0 0 {first_step+2*period} 0 {first_step+2*period+edge} {vdd})
Vtrim3 trim3 0 pwl(0 0 {first_step+3*period} 0 {first_step+3*period+edge} {vdd})
Vtrim4 trim4 0 pwl(0 0 {first_step+4*period} 0 {first_step+4*period+edge} {vdd})
Vtrim5 trim5 0 pwl(0 0 {first_step+5*period} 0 {first_step+5*period+edge} {vdd})
Vtrim6 trim6 0 pwl(0 0 {first_step+6*period} 0 {first_step+6*period+edge} {vdd})
Vtrim7 trim7 0 pwl(0 0 {first_step+7*period} 0 {first_step+7*period+edge} {vdd})
Vtrim8 trim8 0 pwl(0 0 {first_step+8*period} 0 {first_step+8*period+edge} {vdd})
Vtrim9 trim9 0 pwl(0 0 {first_step+9*period} 0 {first_step+9*period+edge} {vdd})
Vtrim10 trim10 0 pwl(0 0 {first_step+10*period} 0 {first_step+10*period+edge} {vdd})
Vtrim11 trim11 0 pwl(0 0 {first_step+11*period} 0 {first_step+11*period+edge} {vdd})
Vtrim12 trim12 0 pwl(0 0 {first_step+12*period} 0 {first_step+12*period+edge} {vdd})
Vtrim13 trim13 0 pwl(0 0 {first_step+13*period} 0 {first_step+13*period+edge} {vdd})
Vtrim14 trim14 0 pwl(0 0 {first_step+14*period} 0 {first_step+14*period+edge} {vdd})
Vtrim15 trim15 0 pwl(0 0 {first_step+15*period} 0 {first_step+15*period+edge} {vdd})
Vtrim16 trim16 0 pwl(0 0 {first_step+16*period} 0 {first_step+16*period+edge} {vdd})
Vtrim17 trim17 0 pwl(0 0 {first_step+17*period} 0 {first_step+17*period+edge} {vdd})
Vtrim18 trim18 0 pwl(0 0 {first_step+18*period} 0 {first_step+18*period+edge} {vdd})
Vtrim19 trim19 0 pwl(0 0 {first_step+19*period} 0 {first_step+19*period+edge} {vdd})
Vtrim20 trim20 0 pwl(0 0 {first_step+20*period} 0 {first_step+20*period+edge} {vdd})
Vtrim21 trim21 0 pwl(0 0 {first_step+21*period} 0 {first_step+21*period+edge} {vdd})
Vtrim22 trim22 0 pwl(0 0 {first_step+22*period} 0 {first_step+22*period+edge} {vdd})
Vtrim23 trim23 0 pwl(0 0 {first_step+23*period} 0 {first_step+23*period+edge} {vdd})
Vtrim24 trim24 0 pwl(0 0 {first_step+24*period} 0 {first_step+24*period+edge} {vdd})
Vtrim25 trim25 0 pwl(0 0 {first_step+25*period} 0 {first_step+25*period+edge} {vdd})
Vtrim26 trim26 0 pwl(0 0 {first_step+26*period} 0 {first_step+26*period+edge} {vdd})
Vtrim27 trim27 0 pwl(0 0 {first_step+27*period} 0 {first_step+27*period+edge} {vdd})
Vtrim28 trim28 0 pwl(0 0 {first_step+28*period} 0 {first_step+28*period+edge} {vdd})
Vtrim29 trim29 0 pwl(0 0 {first_step+29*period} 0 {first_step+29*period+edge} {vdd})
Vtrim30 trim30 0 pwl(0 0 {first_step+30*period} 0 {first_step+30*period+edge} {vdd})
Vtrim31 trim31 0 pwl(0 0 {first_step+31*period} 0 {first_step+31*period+edge} {vdd})
Vtrim32 trim32 0 pwl(0 0 {first_step+32*period} 0 {first_step+32*period+edge} {vdd})
Vtrim33 trim33 0 pwl(0 0 {first_step+33*period} 0 {first_step+33*period+edge} {vdd})
Vtrim34 trim34 0 pwl(0 0 {first_step+34*period} 0 {first_step+34*period+edge} {vdd})
Vtrim35 trim35 0 pwl(0 0 {first_step+35*period} 0 {first_step+35*period+edge} {vdd})
Vtrim36 trim36 0 pwl(0 0 {first_step+36*period} 0 {first_step+36*period+edge} {vdd})
Vtrim37 trim37 0 pwl(0 0 {first_step+37*period} 0 {first_step+37*period+edge} {vdd})
Vtrim38 trim38 0 pwl(0 0 {first_step+38*period} 0 {first_step+38*period+edge} {vdd})
Vtrim39 trim39 0 pwl(0 0 {first_step+39*period} 0 {first_step+39*period+edge} {vdd})
Vtrim40 trim40 0 pwl(0 0 {first_step+40*period} 0 {first_step+40*period+edge} {vdd})
Vtrim41 trim41 0 pwl(0 0 {first_step+41*period} 0 {first_step+41*period+edge} {vdd})
Vtrim42 trim42 0 pwl(0 0 {first_step+42*period} 0 {first_step+42*period+edge} {vdd})
Vtrim43 trim43 0 pwl(0 0 {first_step+43*period} 0 {first_step+43*period+edge} {vdd})
Vtrim44 trim44 0 pwl(0 0 {first_step+44*period} 0 {first_step+44*period+edge} {vdd})
Vtrim45 trim45 0 pwl(0 0 {first_step+45*period} 0 {first_step+45*period+edge} {vdd})
Vtrim46 trim46 0 pwl(0 0 {first_step+46*period} 0 {first_step+46*period+edge} {vdd})
Vtrim47 trim47 0 pwl(0 0 {first_step+47*period} 0 {first_step+47*period+edge} {vdd})
Vtrim48 trim48 0 pwl(0 0 {first_step+48*period} 0 {first_step+48*period+edge} {vdd})
Vtrim49 trim49 0 pwl(0 0 {first_step+49*period} 0 {first_step+49*period+edge} {vdd})
Vtrim50 trim50 0 pwl(0 0 {first_step+50*period} 0 {first_step+50*period+edge} {vdd})
Vtrim51 trim51 0 pwl(0 0 {first_step+51*period} 0 {first_step+51*period+edge} {vdd})
Vtrim52 trim52 0 pwl(0 0 {first_step+52*period} 0 {first_step+52*period+edge} {vdd})
Vtrim53 trim53 0 pwl(0 0 {first_step+53*period} 0 {first_step+53*period+edge} {vdd})
Vtrim54 trim54 0 pwl(0 0 {first_step+54*period} 0 {first_step+54*period+edge} {vdd})
Vtrim55 trim55 0 pwl(0 0 {first_step+55*period} 0 {first_step+55*period+edge} {vdd})
Vtrim56 trim56 0 pwl(0 0 {first_step+56*period} 0 {first_step+56*period+edge} {vdd})
Vtrim57 trim57 0 pwl(0 0 {first_step+57*period} 0 {first_step+57*period+edge} {vdd})
Vtrim58 trim58 0 pwl(0 0 {first_step+58*period} 0 {first_step+58*period+edge} {vdd})
Vtrim59 trim59 0 pwl(0 0 {first_step+59*period} 0 {first_step+59*period+edge} {vdd})
Vtrim60 trim60 0 pwl(0 0 {first_step+60*period} 0 {first_step+60*period+edge} {vdd})
Vtrim61 trim61 0 pwl(0 0 {first_step+61*period} 0 {first_step+61*period+edge} {vdd})
Vtrim62 trim62 0 pwl(0 0 {first_step+62*period} 0 {first_step+62*period+edge} {vdd})

* the copy one code ahead, on its own source resistors and bias
Ibias_next ibias_next 0 10u
Rclockp_next clockp_source clkp_next 50
Rclockn_next clockn_source clkn_next 50
Rinputp_next inputp_source inp_next 50
Rinputn_next inputn_source inn_next 50
Xnext vdd 0 inp_next inn_next clkp_next clkn_next ibias_next
+ next0 next1 next2 next3 next4 next5 next6 next7 next8 next9 next10 next11 next12 next13 next14 next15 next16 next17 next18 next19 next20 next21 next22 next23 next24 next25 next26 next27 next28 next29 next30 next31 next32 next33 next34 next35 next36 next37 next38 next39 next40 next41 next42 next43 next44 next45 next46 next47 next48 next49 next50 next51 next52 next53 next54 next55 next56 next57 next58 next59 next60 next61 next62
+ sign0_next sign1_next phi0_next phi1_next hold0p_next hold0n_next hold1p_next hold1n_next abbtrim
Csign0_next sign0_next 0 5f
Csign1_next sign1_next 0 5f
Vnext0 next0 0 {vdd}
Vnext1 next1 0 pwl(0 0 {first_step+0*period} 0 {first_step+0*period+edge} {vdd})
Vnext2 next2 0 pwl(0 0 {first_step+1*period} 0 {first_step+1*period+edge} {vdd})
Vnext3 next3 0 pwl(0 0 {first_step+2*period} 0 {first_step+2*period+edge} {vdd})
Vnext4 next4 0 pwl(0 0 {first_step+3*period} 0 {first_step+3*period+edge} {vdd})
Vnext5 next5 0 pwl(0 0 {first_step+4*period} 0 {first_step+4*period+edge} {vdd})
Vnext6 next6 0 pwl(0 0 {first_step+5*period} 0 {first_step+5*period+edge} {vdd})
Vnext7 next7 0 pwl(0 0 {first_step+6*period} 0 {first_step+6*period+edge} {vdd})
Vnext8 next8 0 pwl(0 0 {first_step+7*period} 0 {first_step+7*period+edge} {vdd})
Vnext9 next9 0 pwl(0 0 {first_step+8*period} 0 {first_step+8*period+edge} {vdd})
Vnext10 next10 0 pwl(0 0 {first_step+9*period} 0 {first_step+9*period+edge} {vdd})
Vnext11 next11 0 pwl(0 0 {first_step+10*period} 0 {first_step+10*period+edge} {vdd})
Vnext12 next12 0 pwl(0 0 {first_step+11*period} 0 {first_step+11*period+edge} {vdd})
Vnext13 next13 0 pwl(0 0 {first_step+12*period} 0 {first_step+12*period+edge} {vdd})
Vnext14 next14 0 pwl(0 0 {first_step+13*period} 0 {first_step+13*period+edge} {vdd})
Vnext15 next15 0 pwl(0 0 {first_step+14*period} 0 {first_step+14*period+edge} {vdd})
Vnext16 next16 0 pwl(0 0 {first_step+15*period} 0 {first_step+15*period+edge} {vdd})
Vnext17 next17 0 pwl(0 0 {first_step+16*period} 0 {first_step+16*period+edge} {vdd})
Vnext18 next18 0 pwl(0 0 {first_step+17*period} 0 {first_step+17*period+edge} {vdd})
Vnext19 next19 0 pwl(0 0 {first_step+18*period} 0 {first_step+18*period+edge} {vdd})
Vnext20 next20 0 pwl(0 0 {first_step+19*period} 0 {first_step+19*period+edge} {vdd})
Vnext21 next21 0 pwl(0 0 {first_step+20*period} 0 {first_step+20*period+edge} {vdd})
Vnext22 next22 0 pwl(0 0 {first_step+21*period} 0 {first_step+21*period+edge} {vdd})
Vnext23 next23 0 pwl(0 0 {first_step+22*period} 0 {first_step+22*period+edge} {vdd})
Vnext24 next24 0 pwl(0 0 {first_step+23*period} 0 {first_step+23*period+edge} {vdd})
Vnext25 next25 0 pwl(0 0 {first_step+24*period} 0 {first_step+24*period+edge} {vdd})
Vnext26 next26 0 pwl(0 0 {first_step+25*period} 0 {first_step+25*period+edge} {vdd})
Vnext27 next27 0 pwl(0 0 {first_step+26*period} 0 {first_step+26*period+edge} {vdd})
Vnext28 next28 0 pwl(0 0 {first_step+27*period} 0 {first_step+27*period+edge} {vdd})
Vnext29 next29 0 pwl(0 0 {first_step+28*period} 0 {first_step+28*period+edge} {vdd})
Vnext30 next30 0 pwl(0 0 {first_step+29*period} 0 {first_step+29*period+edge} {vdd})
Vnext31 next31 0 pwl(0 0 {first_step+30*period} 0 {first_step+30*period+edge} {vdd})
Vnext32 next32 0 pwl(0 0 {first_step+31*period} 0 {first_step+31*period+edge} {vdd})
Vnext33 next33 0 pwl(0 0 {first_step+32*period} 0 {first_step+32*period+edge} {vdd})
Vnext34 next34 0 pwl(0 0 {first_step+33*period} 0 {first_step+33*period+edge} {vdd})
Vnext35 next35 0 pwl(0 0 {first_step+34*period} 0 {first_step+34*period+edge} {vdd})
Vnext36 next36 0 pwl(0 0 {first_step+35*period} 0 {first_step+35*period+edge} {vdd})
Vnext37 next37 0 pwl(0 0 {first_step+36*period} 0 {first_step+36*period+edge} {vdd})
Vnext38 next38 0 pwl(0 0 {first_step+37*period} 0 {first_step+37*period+edge} {vdd})
Vnext39 next39 0 pwl(0 0 {first_step+38*period} 0 {first_step+38*period+edge} {vdd})
Vnext40 next40 0 pwl(0 0 {first_step+39*period} 0 {first_step+39*period+edge} {vdd})
Vnext41 next41 0 pwl(0 0 {first_step+40*period} 0 {first_step+40*period+edge} {vdd})
Vnext42 next42 0 pwl(0 0 {first_step+41*period} 0 {first_step+41*period+edge} {vdd})
Vnext43 next43 0 pwl(0 0 {first_step+42*period} 0 {first_step+42*period+edge} {vdd})
Vnext44 next44 0 pwl(0 0 {first_step+43*period} 0 {first_step+43*period+edge} {vdd})
Vnext45 next45 0 pwl(0 0 {first_step+44*period} 0 {first_step+44*period+edge} {vdd})
Vnext46 next46 0 pwl(0 0 {first_step+45*period} 0 {first_step+45*period+edge} {vdd})
Vnext47 next47 0 pwl(0 0 {first_step+46*period} 0 {first_step+46*period+edge} {vdd})
Vnext48 next48 0 pwl(0 0 {first_step+47*period} 0 {first_step+47*period+edge} {vdd})
Vnext49 next49 0 pwl(0 0 {first_step+48*period} 0 {first_step+48*period+edge} {vdd})
Vnext50 next50 0 pwl(0 0 {first_step+49*period} 0 {first_step+49*period+edge} {vdd})
Vnext51 next51 0 pwl(0 0 {first_step+50*period} 0 {first_step+50*period+edge} {vdd})
Vnext52 next52 0 pwl(0 0 {first_step+51*period} 0 {first_step+51*period+edge} {vdd})
Vnext53 next53 0 pwl(0 0 {first_step+52*period} 0 {first_step+52*period+edge} {vdd})
Vnext54 next54 0 pwl(0 0 {first_step+53*period} 0 {first_step+53*period+edge} {vdd})
Vnext55 next55 0 pwl(0 0 {first_step+54*period} 0 {first_step+54*period+edge} {vdd})
Vnext56 next56 0 pwl(0 0 {first_step+55*period} 0 {first_step+55*period+edge} {vdd})
Vnext57 next57 0 pwl(0 0 {first_step+56*period} 0 {first_step+56*period+edge} {vdd})
Vnext58 next58 0 pwl(0 0 {first_step+57*period} 0 {first_step+57*period+edge} {vdd})
Vnext59 next59 0 pwl(0 0 {first_step+58*period} 0 {first_step+58*period+edge} {vdd})
Vnext60 next60 0 pwl(0 0 {first_step+59*period} 0 {first_step+59*period+edge} {vdd})
Vnext61 next61 0 pwl(0 0 {first_step+60*period} 0 {first_step+60*period+edge} {vdd})
Vnext62 next62 0 pwl(0 0 {first_step+61*period} 0 {first_step+61*period+edge} {vdd})

* input held 100 mV apart through 50 ohm, so the comparators decide cleanly
Vinputp inputp_source 0 0.85
Vinputn inputn_source 0 0.75
Rinputp inputp_source inp 50
Rinputn inputn_source inn 50

* reltol 3e-5, because the steps at ff, -40 C scatter by 0.04 ps at 1e-4. Device bypass
* is left off, because it gave a false operating point at ff, -40 C, with vcs near the supply.
.option noinit klu reltol=3e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi0) v(phi1) v(xdut.xchannel0.xswitchp.gate) v(xdut.xchannel1.xswitchp.gate)
save v(xnext.xchannel0.xswitchp.gate) v(xnext.xchannel1.xswitchp.gate)
tran 100p 690n
wrdata trim.txt v(phi0) v(phi1) v(xdut.xchannel0.xswitchp.gate) v(xdut.xchannel1.xswitchp.gate) v(xnext.xchannel0.xswitchp.gate) v(xnext.xchannel1.xswitchp.gate)
shell ps -o cputimes=ngspice_cpu_seconds -p $$
.endc
.end
