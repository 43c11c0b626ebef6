nonoverlap block bench

* 83.3 ps linear ramps give 50 ps from 20 to 80%
.param ramp = 83.3p
.param lead = 150p
.param period = 10n
.param half = 5n

vsupply vdd 0 {vdd}
vground vss 0 0

* clock converter outputs
vclock0 source0 0 pulse({vdd} 0 {2n - ramp/2} {ramp} {ramp} {half - lead - ramp} {period})
rsource0 source0 r0 200
vclock1 source1 0 pulse(0 {vdd} {2n - lead - ramp/2} {ramp} {ramp} {half + lead - ramp} {period})
rsource1 source1 r1 200

xblock r0 r1 phi0 phi1 vdd vss nonoverlap

* two switches and a comparator clock each
cload0 phi0 vss 100f
cload1 phi1 vss 100f

.ic v(phi0)={vdd} v(phi1)=0

.control
set num_threads=1
save v(vdd) v(r0) v(r1) v(phi0) v(phi1) i(vsupply) i(vclock0)

* track edges lead the sampling edges
tran 1p 23n
let mid = 0.5*mean(v(vdd))
let low = 0.2*mean(v(vdd))
let high = 0.8*mean(v(vdd))

* Measures print "name = value" lines of their own, which would be read as figures,
* so their output is discarded and only the figures below are printed.
meas tran delay0 trig v(r0) val=$&mid fall=1 td=11n targ v(phi0) val=$&mid fall=1 td=11n > /dev/null
meas tran delay1 trig v(r1) val=$&mid fall=1 td=16n targ v(phi1) val=$&mid fall=1 td=16n > /dev/null
meas tran gap01 trig v(phi0) val=$&mid fall=1 td=11n targ v(phi1) val=$&mid rise=1 td=11n > /dev/null
meas tran gap10 trig v(phi1) val=$&mid fall=1 td=16n targ v(phi0) val=$&mid rise=1 td=16n > /dev/null
meas tran fall0 trig v(phi0) val=$&high fall=1 td=11n targ v(phi0) val=$&low fall=1 td=11n > /dev/null
meas tran fall1 trig v(phi1) val=$&high fall=1 td=16n targ v(phi1) val=$&low fall=1 td=16n > /dev/null
meas tran rise0 trig v(phi0) val=$&low rise=1 td=16n targ v(phi0) val=$&high rise=1 td=16n > /dev/null
meas tran rise1 trig v(phi1) val=$&low rise=1 td=11n targ v(phi1) val=$&high rise=1 td=11n > /dev/null
meas tran input_fall trig v(r0) val=$&high fall=1 td=11n targ v(r0) val=$&low fall=1 td=11n > /dev/null
meas tran input_charge integ i(vclock0) from=11.7n to=12.6n > /dev/null
meas tran supply avg i(vsupply) from=2.5n to=22.5n > /dev/null

let sample_delay0_ps = delay0*1e12
let sample_delay1_ps = delay1*1e12
let sample_skew_ps = (delay0 - delay1)*1e12
let gap01_overlap_ps = gap01*1e12
let gap10_overlap_ps = gap10*1e12
let phi_fall_ps = max(fall0, fall1)*1e12
let phi_rise_ps = max(rise0, rise1)*1e12
let r_fall_ps = input_fall*1e12
let r_input_ff = abs(input_charge)/mean(v(vdd))*1e15
let power_mw = -supply*mean(v(vdd))*1e3
print sample_delay0_ps sample_delay1_ps sample_skew_ps
print gap01_overlap_ps gap10_overlap_ps
print phi_fall_ps phi_rise_ps r_fall_ps r_input_ff power_mw

* track edges trail the sampling edges
alterparam lead = -50p
reset
tran 1p 23n
let mid = 0.5*mean(v(vdd))
meas tran gap01_late trig v(phi0) val=$&mid fall=1 td=11n targ v(phi1) val=$&mid rise=1 td=11n > /dev/null
meas tran gap10_late trig v(phi1) val=$&mid fall=1 td=16n targ v(phi0) val=$&mid rise=1 td=16n > /dev/null
let gap01_underlap_ps = gap01_late*1e12
let gap10_underlap_ps = gap10_late*1e12
print gap01_underlap_ps gap10_underlap_ps
.endc

.end
