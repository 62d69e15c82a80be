* cascoded nmos bias of the 10 uA reference

.subckt bias vssa iref nb isnk

* reference, four units of 2.5 uA
* the resistor lifts the cascode gates (iref) 0.2 V above nb so the mirror devices keep their vdsat
XRself iref nb vssa sky130_fd_pr__res_high_po w=0.35 l=23
Mcr1 nb iref sr1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mcr2 nb iref sr2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mcr3 nb iref sr3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mcr4 nb iref sr4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8/8 units: a ratio's sigma is sigma(Vt) x gm/I, and 64 um2 a unit keeps the dac sink
* within 0.7% of its reference over mismatch; W/L = 1 keeps vdsat low; every nb mirror uses this unit
Mr1 sr1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Mr2 sr2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Mr3 sr3 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Mr4 sr4 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascoded unit sink, 2.5 uA, for the trim dac reference; it sets the ramp slope, hence the large unit
Mca isnk iref sa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ma sa nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
Cw_nb nb vssa 20f
Cw_iref iref vssa 20f
.ends
