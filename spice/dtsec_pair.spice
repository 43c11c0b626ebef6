* dtsec_pair: both clock converters, drawn as one interleaved pair

.subckt dtsec_pair clkp clkn vcs0 vcs1 r0 r1 vdd vss

* channel 1 on the swapped clock
Xconvert0 clkp clkn vcs0 r0 vdd vss dtsec
Xconvert1 clkn clkp vcs1 r1 vdd vss dtsec
.ends dtsec_pair
