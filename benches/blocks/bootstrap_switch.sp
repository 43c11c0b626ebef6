bootstrap_switch block bench

* supplies
vdd_pair vdd_pair 0 {vdd}
vdd_dc vdd_dc 0 {vdd}

* clock, 100 MHz, track 4.7 ns, 50 ps edges from 20 to 80 %
vclock clock 0 pulse(0 {vdd} 0.3n 83p 83p 4.617n 10n)

* differential tone, 45 MHz, 1 Vpp differential
vinp sourcep 0 sin(0.8 0.25 45meg 0 0 20)
vinn sourcen 0 sin(0.8 0.25 45meg 0 0 200)

* Each stress-checked instance names its own nets xNAME.port, so one list of
* terminal pairs covers ports and inner nodes alike.

* sampling pair on 1 pF hold capacitors
rinp sourcep xp.vin 50
rinn sourcen xn.vin 50
rphip clock xp.phi_drive 50
vphi_meter xp.phi_drive xp.phi 0
rphin clock xn.phi 50
vdd_meter vdd_pair xp.vdd 0
vss_meter xp.vss 0 0
xp xp.vin xp.vout xp.phi xp.vdd xp.vss bootstrap_switch
xn xn.vin xn.vout xn.phi vdd_pair 0 bootstrap_switch
xholdp xp.vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xholdn xn.vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* on-resistance and delay at fixed inputs, 100 uA drawn from each hold node
vlevel1 level1 0 0.55
vlevel2 level2 0 0.675
vlevel3 level3 0 0.8
vlevel4 level4 0 0.925
vlevel5 level5 0 1.05
rlevel1 level1 x1.vin 50
rlevel2 level2 x2.vin 50
rlevel3 level3 x3.vin 50
rlevel4 level4 x4.vin 50
rlevel5 level5 x5.vin 50
rphi1 clock x1.phi 50
rphi2 clock x2.phi 50
rphi3 clock x3.phi 50
rphi4 clock x4.phi 50
rphi5 clock x5.phi 50
vdd_meter5 vdd_dc x5.vdd 0
vss_meter5 x5.vss 0 0
x1 x1.vin x1.vout x1.phi vdd_dc 0 bootstrap_switch
x2 x2.vin x2.vout x2.phi vdd_dc 0 bootstrap_switch
x3 x3.vin x3.vout x3.phi vdd_dc 0 bootstrap_switch
x4 x4.vin x4.vout x4.phi vdd_dc 0 bootstrap_switch
x5 x5.vin x5.vout x5.phi x5.vdd x5.vss bootstrap_switch
xhold1 x1.vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xhold2 x2.vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xhold3 x3.vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xhold4 x4.vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xhold5 x5.vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
isink1 x1.vout 0 100u
isink2 x2.vout 0 100u
isink3 x3.vout 0 100u
isink4 x4.vout 0 100u
isink5 x5.vout 0 100u

* input capacitance in hold, 100 mV step at 27 ns
vstep step 0 pwl(0 0.8 27n 0.8 27.1n 0.9)
rstep step step_drive 50
vstep_meter step_drive xstep.vin 0
rphi_step clock xstep.phi 50
xstep xstep.vin xstep.vout xstep.phi vdd_dc 0 bootstrap_switch
xhold_step xstep.vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1

* terminal pairs of every device, from the subcircuit
set gate_pairs = ( gate vin gate bottom pass_gate gate vdd pass_gate phi pass_on vdd gate phi_bar pulldown phi phi_bar phi kick phi_bar phi_delayed phi_delayed start_stack kick start phi_delayed start phi_delayed ground_stack pulldown ground_enable phi_delayed ground_enable ground_enable ground_bar phi charge_stack ground_bar charge_enable phi charge_enable charge_enable charge_bar start bottom ground_enable bottom pump vdd pump_bar vdd gate vout pass_gate top gate top vdd pass_on phi bottom vdd pulldown phi_bar vss phi vss phi vdd phi_bar vdd phi_delayed vdd kick start_stack kick vss phi_delayed vss pulldown ground_stack pulldown vss ground_enable vss ground_enable vdd ground_bar charge_stack ground_bar vss charge_enable vss charge_enable vdd start vin pump top pump_bar pump )
set channel_pairs = ( vin vout bottom vin gate top pass_gate top pass_gate pass_on pass_on bottom bottom gate gate pulldown pulldown vss phi_bar vss phi_bar vdd kick vss kick vdd phi_delayed vss phi_delayed vdd start_stack vdd start start_stack start vss ground_stack vdd ground_enable ground_stack ground_enable vss ground_bar vss ground_bar vdd charge_stack vdd charge_enable charge_stack charge_enable vss charge_bar vss charge_bar vdd bottom vss vdd top vdd pump vdd pump_bar )
set junction_pairs = ( vin vss vout vss bottom vss gate top pass_gate top pass_gate vss pass_on vss gate vss pulldown vss phi_bar vss phi_bar vdd kick vss kick vdd phi_delayed vss phi_delayed vdd start_stack vdd start vdd start vss ground_stack vdd ground_enable vdd ground_enable vss ground_bar vss ground_bar vdd charge_stack vdd charge_enable vdd charge_enable vss charge_bar vss charge_bar vdd vdd vss top vss pump vss pump_bar vss )
set stressed = ( x5 xp )

save v(vdd_dc) v(clock) i(vdd_pair) i(vphi_meter) i(vstep_meter)
save v(xp.vout) v(xn.vout)
save v(x1.vin) v(x1.vout) v(x1.gate) v(x2.vin) v(x2.vout) v(x2.gate) v(x3.vin) v(x3.vout) v(x3.gate)
save v(x4.vin) v(x4.vout) v(x4.gate) v(x1.phi) v(x2.phi) v(x3.phi) v(x4.phi)
foreach instance $stressed
  foreach node vin vout phi vdd vss gate top bottom pass_gate pass_on kick pulldown phi_bar phi_delayed ground_enable ground_stack ground_bar charge_enable charge_stack charge_bar pump pump_bar start start_stack
    save v({$instance}.{$node})
  end
end
tran 5p 246n 0 10p

meas tran supply find v(vdd_dc) at=1n > /dev/null
let vmid = supply/2
let missing = 0

* on-resistance at the end of the third track phase
let ron = vector(5)
let k = 1
while k le 5
  let vi = -1
  let vo = -1
  meas tran vi find v(x{$&k}.vin) at=24.9n > /dev/null
  meas tran vo find v(x{$&k}.vout) at=24.9n > /dev/null
  let missing = missing + (vi < 0) + (vo < 0)
  let ron[k-1] = (vi - vo)/100u
  let k = k + 1
end
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_flat = 100*(ron_max - ron_min)/ron_min
echo "ron_max_ohm = $&ron_max"
echo "ron_flatness_pct = $&ron_flat"

* phi falling at mid supply to the gate falling through half its swing
let delay = vector(5)
let tphi = -1
meas tran tphi when v(clock)=$&vmid fall=3 > /dev/null
let missing = missing + (tphi < 0)
let k = 1
while k le 5
  let tpin = -1
  let tgate = -1
  meas tran tpin when v(x{$&k}.phi)=$&vmid fall=1 from=24.9n > /dev/null
  meas tran ghigh find v(x{$&k}.gate) at=24.9n > /dev/null
  let ghalf = ghigh/2
  meas tran tgate when v(x{$&k}.gate)=$&ghalf fall=1 from=24.9n > /dev/null
  let missing = missing + (tpin < 0) + (tgate < 0)
  let delay[k-1] = tgate - tpin
  let k = k + 1
end
let delay_mid = delay[2]*1e12
let delay_spread = (vecmax(delay) - vecmin(delay))*1e12
echo "delay_ps = $&delay_mid"
echo "delay_spread_ps = $&delay_spread"

* held differential samples, 20 after 5 settling cycles
let first_edge = tphi + 30n
let re9 = 0
let im9 = 0
let re7 = 0
let im7 = 0
let k = 0
while k lt 20
  let tread = first_edge + k*10n + 0.7n
  let hp = -1
  let hn = -1
  meas tran hp find v(xp.vout) at=$&tread > /dev/null
  meas tran hn find v(xn.vout) at=$&tread > /dev/null
  let missing = missing + (hp < 0) + (hn < 0)
  let held = hp - hn
  let re9 = re9 + held*cos(2*pi*9*k/20)
  let im9 = im9 - held*sin(2*pi*9*k/20)
  let re7 = re7 + held*cos(2*pi*7*k/20)
  let im7 = im7 - held*sin(2*pi*7*k/20)
  let k = k + 1
end
let fundamental = sqrt(re9^2 + im9^2)/10
let hd3 = 20*log10(sqrt(re7^2 + im7^2)/sqrt(re9^2 + im9^2))
echo "held_amplitude_v = $&fundamental"
echo "hd3_dbc = $&hd3"

* supply power of the pair over 20 whole cycles
let tpower = first_edge - 10n
let tpower_end = tpower + 200n
meas tran ipair avg i(vdd_pair) from=$&tpower to=$&tpower_end > /dev/null
let power = -ipair*supply*1e6/2
echo "power_uw = $&power"

* charge into phi over one rising edge and into vin over a 100 mV step in hold
let trise = tphi + 5.1n
let trise_end = trise + 0.6n
meas tran qphi integ i(vphi_meter) from=$&trise to=$&trise_end > /dev/null
let cphi = qphi/supply*1e15
echo "phi_cap_ff = $&cphi"
meas tran qstep integ i(vstep_meter) from=26.9n to=27.6n > /dev/null
let cstep = qstep/0.1*1e15
echo "vin_hold_cap_ff = $&cstep"

* largest terminal voltages after the first two cycles, both stressed instances
let window = time gt 20n
let gate_worst = 0
let channel_worst = 0
let junction_worst = 0
let forward_worst = 0
foreach instance $stressed
  let k = 1
  while k lt $#gate_pairs
    let j = k + 1
    let swing = vecmax(abs(v({$instance}.$gate_pairs[$&k]) - v({$instance}.$gate_pairs[$&j]))*window)
    if swing > gate_worst
      let gate_worst = swing
      set gate_where = "{$instance} $gate_pairs[$&k] $gate_pairs[$&j]"
    end
    let k = k + 2
  end
  let k = 1
  while k lt $#channel_pairs
    let j = k + 1
    let swing = vecmax(abs(v({$instance}.$channel_pairs[$&k]) - v({$instance}.$channel_pairs[$&j]))*window)
    if swing > channel_worst
      let channel_worst = swing
      set channel_where = "{$instance} $channel_pairs[$&k] $channel_pairs[$&j]"
    end
    let k = k + 2
  end
  let k = 1
  while k lt $#junction_pairs
    let j = k + 1
    let swing = vecmax(abs(v({$instance}.$junction_pairs[$&k]) - v({$instance}.$junction_pairs[$&j]))*window)
    if swing > junction_worst
      let junction_worst = swing
      set junction_where = "{$instance} $junction_pairs[$&k] $junction_pairs[$&j]"
    end
    strcmp body_order $junction_pairs[$&j] vss
    if $body_order = 0
      let forward = vecmax((v({$instance}.vss) - v({$instance}.$junction_pairs[$&k]))*window)
    else
      let forward = vecmax((v({$instance}.$junction_pairs[$&k]) - v({$instance}.$junction_pairs[$&j]))*window)
    end
    if forward > forward_worst
      let forward_worst = forward
    end
    let k = k + 2
  end
end
echo "gate_stress_v = $&gate_worst"
echo "channel_stress_v = $&channel_worst"
echo "junction_stress_v = $&junction_worst"
echo "junction_forward_v = $&forward_worst"
echo "worst gate pair: $gate_where"
echo "worst channel pair: $channel_where"
echo "worst junction pair: $junction_where"

echo "missing_measures = $&missing"
shell ps -o cputimes=ngspice_cpu_seconds -p $$
.endc
.end
