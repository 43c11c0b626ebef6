* abbtrim in its bench: supply, bias, clock and output loads
* The deck adds the trim word and the input sources.

.param period=10n
.param edge={50p/0.6}
.param clock_delay={period/4}

Vdd vdd 0 {vdd}
Ibias ibias 0 10u

* clock, 0.8 Vpp differential through 50 ohm
Vclockp clockp_source 0 pulse(0.9 1.3 {clock_delay} {edge} {edge} {period/2-edge} {period})
Vclockn clockn_source 0 pulse(1.3 0.9 {clock_delay} {edge} {edge} {period/2-edge} {period})
Rclockp clockp_source clkp 50
Rclockn clockn_source clkn 50

Xdut vdd 0 inp inn clkp clkn ibias
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62
+ sign0 sign1 phi0 phi1 hold0p hold0n hold1p hold1n abbtrim

* detector inputs
Csign0 sign0 0 5f
Csign1 sign1 0 5f
