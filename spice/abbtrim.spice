* abbtrim: two-channel time-interleaved track-and-hold with trimmed channel 1 edge

.subckt abbtrim vdd vss inp inn clkp clkn ibias
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62
+ sign0 sign1 phi0 phi1 hold0p hold0n hold1p hold1n

* bias and trim
Xbias ibias
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62
+ vcs0 vcs1 vdd vss dtbg

* clock converters
Xconverters clkp clkn vcs0 vcs1 r0 r1 vdd vss dtsec_pair

* switch drives
Xgap r0 r1 phi0 phi1 vdd vss nonoverlap

* channels
Xchannel0 inp inn phi0 hold0p hold0n sign0 vdd vss channel
Xchannel1 inp inn phi1 hold1p hold1n sign1 vdd vss channel

* wire estimates
* The shared input runs to both channels, about 200 um each way.
Cwinp inp vss 40f
Cwinn inn vss 40f
Cwclkp clkp vss 20f
Cwclkn clkn vss 20f
Cwvcs0 vcs0 vss 20f
Cwvcs1 vcs1 vss 20f
Cwr0 r0 vss 5f
Cwr1 r1 vss 5f
Cwphi0 phi0 vss 20f
Cwphi1 phi1 vss 20f
Cwibias ibias vss 10f
.ends abbtrim
