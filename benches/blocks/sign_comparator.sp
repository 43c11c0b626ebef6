sign_comparator block bench

.param vcm = 0.8
.param d1 = 0.5
.param d2 = -0.035
.param d3 = 0.035
.param d4 = -0.5
.param d5 = 0.035
.param d6 = -0.035
.param d7 = -0.5
.param d8 = 0.035
.param d9 = 0.5

* supplies
Vsupply vdd 0 {vdd}

* switch drive, 50 ps from 20 to 80 %
Vphi phi_source 0 pulse({vdd} 0 2n 83p 83p 4.917n 10n)
Rphi phi_source phi 50
* Stand-in for the bootstrapped switch: an NMOS whose gate rises a common mode above the supply,
* so it tracks the full input range at ss and 1.62 V.
Vgate gate_source 0 pulse({vdd+vcm} 0 2n 83p 83p 4.917n 10n)
Rgate gate_source gate 50

* differential input, a new value in each track phase
Vinp inp_source 0 pwl(0 {vcm} 7.5n {vcm} 7.6n {vcm+d1/2} 17.5n {vcm+d1/2} 17.6n {vcm+d2/2}
+ 27.5n {vcm+d2/2} 27.6n {vcm+d3/2} 37.5n {vcm+d3/2} 37.6n {vcm+d4/2} 47.5n {vcm+d4/2} 47.6n {vcm+d5/2}
+ 57.5n {vcm+d5/2} 57.6n {vcm+d6/2} 67.5n {vcm+d6/2} 67.6n {vcm+d7/2} 77.5n {vcm+d7/2} 77.6n {vcm+d8/2}
+ 87.5n {vcm+d8/2} 87.6n {vcm+d9/2})
Vinn inn_source 0 pwl(0 {vcm} 7.5n {vcm} 7.6n {vcm-d1/2} 17.5n {vcm-d1/2} 17.6n {vcm-d2/2}
+ 27.5n {vcm-d2/2} 27.6n {vcm-d3/2} 37.5n {vcm-d3/2} 37.6n {vcm-d4/2} 47.5n {vcm-d4/2} 47.6n {vcm-d5/2}
+ 57.5n {vcm-d5/2} 57.6n {vcm-d6/2} 67.5n {vcm-d6/2} 67.6n {vcm-d7/2} 77.5n {vcm-d7/2} 77.6n {vcm-d8/2}
+ 87.5n {vcm-d8/2} 87.6n {vcm-d9/2})

* offset search steps the first sample only
Vtrialp inp_trial inp_source dc 0
Vtrialn inn_trial inn_source dc 0
Rinp inp_trial inp_switch 50
Rinn inn_trial inn_switch 50

* sampling switches and hold capacitors
XSNP inp_switch gate holdp 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSNN inn_switch gate holdn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCHP holdp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCHN holdn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* block and its detector load
Vprobe holdp inp_block dc 0 ac 1
Vphiprobe phi phi_block dc 0
Xdut inp_block holdn phi_block sign vdd 0 sign_comparator
Csign sign 0 10f

.ic v(xdut.latch_q)=0 v(xdut.latch_qb)={vdd}

.control
set num_threads=1
save v(vdd) v(phi) v(xdut.clkc) v(sign) v(holdp) v(holdn) i(vsupply) i(vphiprobe) i(vprobe)
tran 5p 102.5n

let vdd_value = v(vdd)[0]
let vmid = vdd_value/2
let fire_min = 1
let fire_max = 0
let decide_max = 0
let settle_max = 0
let errors = 0
let kick_diff = 0
let kick_diff_small = 0
let kick_cm = 0
let kick_start = 1
compose expects values 0 1 0 1 0 1 0 0 1 1

* each decision
let k = 1
while k le 9
  let edge = k + 1
  let tphi = -1
  let tclk = -1
  meas tran tphi when v(phi)=$&vmid fall=$&edge > /dev/null
  meas tran tclk when v(xdut.clkc)=$&vmid rise=$&edge > /dev/null
  if tphi lt 0 or tclk lt tphi
    let errors = errors + 1
  end
  let fire = tclk - tphi
  if fire lt fire_min
    let fire_min = fire
  end
  if fire gt fire_max
    let fire_max = fire
  end

  let tread = tclk - 100p
  meas tran heldp find v(holdp) at=$&tread > /dev/null
  meas tran heldn find v(holdn) at=$&tread > /dev/null
  let held = heldp - heldn

  let tlate = tphi + 9.5n
  meas tran level find v(sign) at=$&tlate > /dev/null
  let decision = level gt vmid
  if decision ne expects[k] or decision ne (held gt 0)
    let errors = errors + 1
  end

  let hold_start = tphi + 2.5n
  if expects[k] eq expects[k-1]
    let hold_start = tphi
  end
  let hold_window = (time gt hold_start) & (time lt tphi + 9.9n)
  if expects[k] eq 1
    let glitch = vdd_value - vecmin(v(sign) + 10*(1 - hold_window))
  else
    let glitch = vecmax(v(sign)*hold_window)
  end
  if glitch gt vmid/2
    let errors = errors + 1
  end
  if expects[k] ne expects[k-1] and k ge 2
    let tsign = -1
    meas tran tsign when v(sign)=$&vmid cross=1 td=$&tphi > /dev/null
    if tsign lt tphi
      let errors = errors + 1
    end
    let decide = tsign - tphi
    if decide gt decide_max
      let decide_max = decide
    end
    let settle_level = vdd_value*(0.1 + 0.8*expects[k])
    let tsettle = -1
    meas tran tsettle when v(sign)=$&settle_level cross=1 td=$&tphi > /dev/null
    if tsettle lt tphi
      let errors = errors + 1
    end
    let settle = tsettle - tphi
    if settle gt settle_max
      let settle_max = settle
    end
  end

  let tsettled = tphi + 400p
  meas tran quietp find v(holdp) at=$&tsettled > /dev/null
  meas tran quietn find v(holdn) at=$&tsettled > /dev/null
  let window = (time gt tsettled) & (time lt tphi + 4.9n)
  let diff_dev = abs(v(holdp) - v(holdn) - (quietp - quietn))*window
  let cm_dev = abs((v(holdp) + v(holdn))/2 - (quietp + quietn)/2)*window
  let diff_peak = vecmax(diff_dev)
  let cm_peak = vecmax(cm_dev)
  if diff_peak gt kick_diff
    let kick_diff = diff_peak
  end
  if abs(held) lt 0.1 and diff_peak gt kick_diff_small
    let kick_diff_small = diff_peak
  end
  if cm_peak gt kick_cm
    let kick_cm = cm_peak
  end
  let start = vecmin(time + 1*(cm_dev lt cm_peak/10)) - tclk
  if start lt kick_start
    let kick_start = start
  end
  let k = k + 1
end

* power over five whole cycles
let tstart = 12n
let tstop = 62n
meas tran isupply avg i(vsupply) from=$&tstart to=$&tstop > /dev/null
let power = -isupply*v(vdd)[0]

* phi input charge over the falling edge
let tcharge = 10n
let tcharge_end = 13n
meas tran qphi integ i(vphiprobe) from=$&tcharge to=$&tcharge_end > /dev/null
let phi_cap = abs(qphi)/v(vdd)[0]

* Each run opens a new plot, so results and the search state are kept as shell variables.
let fire_min_ns = fire_min*1e9
let fire_max_ns = fire_max*1e9
let decide_ns = decide_max*1e9
let settle_ns = settle_max*1e9
let power_uw = power*1e6
let phi_cap_ff = phi_cap*1e15
let kick_diff_mv = kick_diff*1e3
let kick_cm_mv = kick_cm*1e3
let kick_diff_small_mv = kick_diff_small*1e3
let kick_start_ps = kick_start*1e12
set vmid = "$&vmid"
set fire_min_ns = "$&fire_min_ns"
set fire_max_ns = "$&fire_max_ns"
set decide_ns = "$&decide_ns"
set settle_ns = "$&settle_ns"
set sign_errors = "$&errors"
set power_uw = "$&power_uw"
set phi_cap_ff = "$&phi_cap_ff"
set kick_diff_mv = "$&kick_diff_mv"
set kick_cm_mv = "$&kick_cm_mv"
set kick_diff_small_mv = "$&kick_diff_small_mv"
set kick_start_ps = "$&kick_start_ps"

* input capacitance while tracking
ac lin 1 100meg 100meg
let input_cap_ff = abs(imag(i(vprobe)))/(2*pi*100e6)*1e15
set input_cap_ff = "$&input_cap_ff"

* offset by bisection on the first sample
set low = -0.04
set high = 0.04
repeat 11
  let trial = ($low + $high)/2
  set trial_value = "$&trial"
  let half = trial/2
  let minus_half = -trial/2
  alter vtrialp dc = $&half
  alter vtrialn dc = $&minus_half
  tran 5p 4.8n
  meas tran level find v(sign) at=4.7n > /dev/null
  if level gt $vmid
    set high = $trial_value
  else
    set low = $trial_value
  end
  destroy
end
let offset_mv = ($low + $high)/2*1e3

echo "fire_min_ns = $fire_min_ns"
echo "fire_max_ns = $fire_max_ns"
echo "decide_ns = $decide_ns"
echo "settle_ns = $settle_ns"
echo "sign_errors = $sign_errors"
echo "offset_mv = $&offset_mv"
echo "power_uw = $power_uw"
echo "phi_cap_ff = $phi_cap_ff"
echo "input_cap_ff = $input_cap_ff"
echo "kickback_diff_mv = $kick_diff_mv"
echo "kickback_cm_mv = $kick_cm_mv"
echo "kickback_diff_35mv_mv = $kick_diff_small_mv"
echo "kickback_start_ps = $kick_start_ps"
shell ps -o cputimes=ngspice_cpu_seconds -p $$
.endc

.end
