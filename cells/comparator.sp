* auto-zeroed ramp comparator

.subckt comparator vdda vssa iref nb vref vin ramp az cmp

* switch timing: the cs stage lets go first, then the gates, then the pedestal
Mda_p azb az vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mda_n azb az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mdb_p az_cs azb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mdb_n az_cs azb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channels delay the gate release by about a nanosecond
Mdc_p azb_gate az_cs vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mdc_n azb_gate az_cs vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mdd_p az_ped azb_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mdd_n az_ped azb_gate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input coupling and attenuation, top plates on the gates
XCin_v gv vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCin_r gr ramp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCatt_v gv vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCatt_r gr vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* pedestal, P = VDDA x Cped / Cin at the input
XCped_v gv az_ped sky130_fd_pr__cap_mim_m3_1 w=1.53 l=1.53
XCped_r gr vssa sky130_fd_pr__cap_mim_m3_1 w=1.53 l=1.53

* gate switches to vref, pmos because vref sits 1.2 V up
Msw_v gv azb_gate vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Msw_r gr azb_gate vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamp pair, weak inversion for headroom at 0.88 V gates
M1 d1 gv tail vssa sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
M2 pout gr tail vssa sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* mirror load, short enough that it sets the gain at any common mode
M3 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
M4 pout d1 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail, four 2.5 uA units without cascodes, since the sources reach 0.2 V at full scale
Mt1 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mt2 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mt3 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mt4 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-source stage, sink auto-zeroed onto Ch
M5 cso pout vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
M6 cso hold vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msw_cs cso az_cs hold vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCh hold vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output inverter, its nmos a copy of the sink so the threshold tracks the stored level
Mo_p cmp cso vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mo_n cmp cso vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* wire loads (estimates)
Cw_gv gv vssa 15f
Cw_gr gr vssa 15f
Cw_pout pout vssa 5f
Cw_cso cso vssa 5f
Cw_cmp cmp vssa 10f
.ends
