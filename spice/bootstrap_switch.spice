* Bootstrapped NMOS sampling switch
.subckt bootstrap_switch vin vout phi vdd vss

* sampling switch
xmain vin gate vout vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20/0.15 lvt: Ron 40 to 50 ohm, flat within 6% at ss cold
xbottom_input bottom gate vin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: bottom plate reaches vin early in track

* boost capacitor
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF: gate sits 0.88 vdd above vin

* top plate to gate
xpass gate pass_gate top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: gate rises in about 0.3 ns
xpass_off pass_gate gate top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: pass_gate follows the top plate down after sampling
xpass_on_cascode pass_gate vdd pass_on vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: wins over xpass_off at track start
xpass_on pass_on phi bottom vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: as the cascode, which keeps it under vdd

* The kick lifts pass_gate on phi's falling edge, so xpass is already off when
* the pull-down starts and the boost capacitor is not dragged into the gate.
xpass_kick pass_gate kick sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ 32 fF: lifts pass_gate by 0.6 vdd

* After the switch opens, the clamp holds gate within a threshold of the bottom
* plate until the bottom plate is grounded, which keeps the top-plate devices
* near vdd.
xclamp bottom bottom gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: carries the pull-down current

* gate pull-down
xpulldown_cascode gate vdd pulldown vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: gate falls 1.9 V in 40 ps
xpulldown pulldown phi_bar vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: as the cascode

* clock phases
xphi_bar_n phi_bar phi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: follows phi within 50 ps
xphi_bar_p phi_bar phi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: equal edges
xkick_n kick phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: drives the 32 fF kick
xkick_p kick phi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: equal edges
xphi_delayed_n phi_delayed phi_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: prompt fall after sampling
xphi_delayed_p phi_delayed phi_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.5: rises 0.5 ns after phi, later than the gate

* start pulse, high for the first 0.5 ns of track
xstart_pa start_stack phi_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: start pulse rises in 60 ps
xstart_pb start kick start_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as the upper device
xstart_na start kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: light load on kick
xstart_nb start phi_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: ends the pulse

* Grounding of the bottom plate ends when the gate has risen at track start
* (pulldown follows the gate there), because a floating bottom plate cannot
* supply the gate charge and is driven below ground.
xground_enable_pa ground_stack phi_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.15: ground enable rises 40 ps after sampling
xground_enable_pb ground_enable pulldown ground_stack vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.15: as the upper device
xground_enable_na ground_enable pulldown vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: trips as the gate passes about 1.7 V
xground_enable_nb ground_enable phi_delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: backs up the trip late in track
xground_bar_n ground_bar ground_enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: one NOR input
xground_bar_p ground_bar ground_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: equal edges

* The pump is released with phi, before the top plate rises above vdd, or
* xcharge conducts backwards and drains the boost capacitor. ground_bar switches
* last and so drives the device next to the output. In the other order the stack
* node floats above vdd through the whole track phase.
xcharge_enable_pa charge_stack phi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: drives one 20 fF pump capacitor
xcharge_enable_pb charge_enable ground_bar charge_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as the upper device
xcharge_enable_na charge_enable phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: equal edges
xcharge_enable_nb charge_enable ground_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: equal edges
xcharge_bar_n charge_bar charge_enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: drives the other pump capacitor
xcharge_bar_p charge_bar charge_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: equal edges

* boost capacitor recharge
* While the gate rises at track start, xbottom_start feeds the bottom plate from the
* input. Without it the gate charge is drawn through the ground switch, which takes
* the bottom plate below ground and puts more than vdd across that switch and
* xpass_on. The start pulse ends long before the sampling edge, so the device injects
* no charge into the sample.
xbottom_start bottom start vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: holds the bottom plate up while the gate rises
xbottom_ground bottom ground_enable vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: bottom plate grounded within 20 ps
xcharge vdd pump top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: top plate within 1% of vdd by the end of hold
xpump_a vdd pump_bar pump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: refills one pump node per phase
xpump_b vdd pump pump_bar vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: as xpump_a
xpump_cap_a pump charge_enable sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF: pump reaches 1.6 vdd in hold
xpump_cap_b pump_bar charge_bar sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF: as xpump_cap_a

.ends bootstrap_switch
