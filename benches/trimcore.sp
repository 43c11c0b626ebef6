trimcore bench: channel 1 step at mid code on the drawn clock path

* dtbg, both dtsec and nonoverlap with the supply, bias and clock of the abbtrim
* bench and the wire loads of the abbtrim netlist. Each channel's switch drive
* carries 100 fF for its two switches and comparator clock, as in the nonoverlap
* block bench. Two copies run side by side, at codes 32 and 33, each from its own
* operating point, so the step is read settled and from one transient.

.param period=10n
.param edge={50p/0.6}
.param clock_delay={period/4}

Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

Xmid low vdd path
Xnext high vdd path

* one clock path, its unit 32 on the port
.subckt path bit vdd
Ibias ibias 0 10u

* clock, 0.8 Vpp differential through 50 ohm, channel 1 on the swapped clock
Vclockp clockp_source 0 pulse(0.9 1.3 {clock_delay} {edge} {edge} {period/2-edge} {period})
Vclockn clockn_source 0 pulse(1.3 0.9 {clock_delay} {edge} {edge} {period/2-edge} {period})
Rclockp clockp_source clkp 50
Rclockn clockn_source clkn 50

* units 0 to 31 on, 33 to 62 off
Von on 0 {vdd}

Xbias ibias
+ on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on
+ bit 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vcs0 vcs1 vdd 0 dtbg
Xconverters clkp clkn vcs0 vcs1 r0 r1 vdd 0 dtsec_pair
Xgap r0 r1 phi0 phi1 vdd 0 nonoverlap

* wire estimates of the abbtrim netlist, and the channel wire on phi
Cwclkp clkp 0 20f
Cwclkn clkn 0 20f
Cwvcs0 vcs0 0 20f
Cwvcs1 vcs1 0 20f
Cwr0 r0 0 5f
Cwr1 r1 0 5f
Cwibias ibias 0 10f
Cphi0 phi0 0 135f
Cphi1 phi1 0 135f
.ends path

.control
set num_threads=1
save v(vdd) v(xmid.phi0) v(xmid.phi1) v(xnext.phi0) v(xnext.phi1)
tran 100p 34n
let half = 0.5*mean(v(vdd))

* Channel 1 samples near 33 ns against channel 0 near 28 ns; the same pair one
* period earlier shows that the start-up has settled. Each pair is one trig-targ
* measure, which keeps the digits that absolute times lose. Measures print lines
* of their own, which would be read as figures, so they are discarded.
meas tran mid trig v(xmid.phi0) val=$&half fall=1 td=25n targ v(xmid.phi1) val=$&half fall=1 td=30n > /dev/null
meas tran next trig v(xnext.phi0) val=$&half fall=1 td=25n targ v(xnext.phi1) val=$&half fall=1 td=30n > /dev/null
meas tran before trig v(xmid.phi0) val=$&half fall=1 td=15n targ v(xmid.phi1) val=$&half fall=1 td=20n > /dev/null

let step_ps = (mid - next)*1e12
let settling_ps = (mid - before)*1e12
let mid_skew_ps = (mid - 5e-9)*1e12
print step_ps settling_ps mid_skew_ps
shell ps -o cputimes=ngspice_cpu_seconds -p $$
.endc
.end
