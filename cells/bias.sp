* cascoded nmos bias of the 10 uA reference

.subckt bias vssa iref nb isnk
* x lines, since the ramp core's configuration includes this block in its bench and signoff
* converts m lines only in listed leaf cells

* reference, four units of 2.5 uA
* the resistor lifts the cascode gates (iref) 0.2 V above nb so the mirror devices keep their vdsat
XRself iref nb vssa sky130_fd_pr__res_high_po w=0.35 l=23
XMcr1 nb iref sr1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcr2 nb iref sr2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcr3 nb iref sr3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcr4 nb iref sr4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8/8 units: a ratio's sigma is sigma(Vt) x gm/I, and 64 um2 a unit keeps the dac sink
* within 0.7% of its reference over mismatch; W/L = 1 keeps vdsat low; every nb mirror uses this unit
XMr1 sr1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr2 sr2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr3 sr3 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr4 sr4 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascoded unit sink, 2.5 uA, for the trim dac reference; it sets the ramp slope, hence the large unit
XMca isnk iref sa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa sa nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
Cw_nb nb vssa 20f
Cw_iref iref vssa 20f
.ends
