* sign_comparator: StrongARM sign decision with SR output latch

.subckt sign_comparator inp inn phi sign vdd vss

* fire delay
XPD1 drive phi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: on-resistance a tenth of the delay resistor
XND1 drive phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: keeps the phi load near 4 fF
XRD1 drive ramp vss sky130_fd_pr__res_high_po_0p35 l=27 ; 30 kohm sets the fire delay with the gate capacitor
* The delay capacitor is a PMOS gate, because its oxide spread (3.6 %) is a third of the MIM corner
* and it grows at the fast corner, which offsets part of the resistor corner.
XCD1 vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/1: 33 fF, inverted up to mid supply
XPD2 ramp_b ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt 2/0.35: steep crossing of the slow ramp at ss
XND2 ramp_b ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt 1/0.15: threshold near mid supply
XPD3 clkc ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15: drives tail and precharge gates
XND3 clkc ramp_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: fast reset edge

* StrongARM
XNT tail clkc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15: tail well below the pair's resistance
XNIP drainp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/0.5: pair threshold sigma 2.7 mV
XNIN drainn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/0.5: matches XNIP
XNLP outn outp drainp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: regeneration speed
XNLN outp outn drainn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: matches XNLP
XPLP outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: regeneration speed
XPLN outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: matches XPLP

* precharge while clkc is low
XPRP outn clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: resets within 0.3 ns
XPRN outp clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: matches XPRP
XPDP drainp clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: clears the previous decision
XPDN drainn clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: matches XPDP

* output buffers
* Each StrongARM output drives one inverter and one PMOS gate, not a NAND input, because a
* NAND's input capacitance follows the held state and pulls the offset about 3 mV toward the
* previous decision.
XPBS set outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: light load on outn
XNBS set outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.5/0.15: light load on outn
XPBR reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: matches XPBS
XNBR reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.5/0.15: matches XNBS

* SR latch
XPQ latch_q outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: sets against the keeper
XNQ latch_q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: clears against the keeper
XPQB latch_qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: matches XPQ
XNQB latch_qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: matches XNQ
XPKQ latch_q latch_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/0.25: keeper a quarter of the drivers, helps the flip
XNKQ latch_q latch_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/0.25: keeper a quarter of the drivers, helps the flip
XPKQB latch_qb latch_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/0.25: matches XPKQ
XNKQB latch_qb latch_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/0.25: matches XNKQ

* output driver
XPO sign latch_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: 10 fF detector input
XNO sign latch_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: 10 fF detector input

.ends sign_comparator
