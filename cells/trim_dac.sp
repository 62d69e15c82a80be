* six-bit trim dac, typed out by cells/gen_trim_dac.py

.subckt trim_dac vdda vssa pcas t5 t4 t3 t2 t1 t0 out

* reference, 332 unit fingers at 2.5 uA, so a unit carries 7.53 nA, 0.482% of the nominal 1.5625 uA
* wide devices are built of 1 um fingers, since the models are binned by finger width
* and a single wide device would not track the units
* the resistor drop sets the source devices' vsd, as in the nmos bias
XRself pb pcas vssa sky130_fd_pr__res_high_po w=0.35 l=85
Mrc1 pb pcas xr1 vdda sky130_fd_pr__pfet_01v8 w=166 l=2 nf=166 ad=48.14 as=48.14 pd=428.28 ps=428.28
Mrc2 pb pcas xr2 vdda sky130_fd_pr__pfet_01v8 w=166 l=2 nf=166 ad=48.14 as=48.14 pd=428.28 ps=428.28
Mr1 xr1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=166 l=8 nf=166 ad=48.14 as=48.14 pd=428.28 ps=428.28
Mr2 xr2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=166 l=8 nf=166 ad=48.14 as=48.14 pd=428.28 ps=428.28

* fixed part, 180 units, four groups of 45 placed symmetrically about the array's centre
* law: I = I_nom x (0.867 + 0.00482 x code), -13.3% to +17.1%, centred on the extracted
* corner spread, which C_int's wiring capacitance moves 0.9% slow
Mfc1 out pcas xf1 vdda sky130_fd_pr__pfet_01v8 w=45 l=2 nf=45 ad=13.05 as=13.05 pd=116.1 ps=116.1
Mfc2 out pcas xf2 vdda sky130_fd_pr__pfet_01v8 w=45 l=2 nf=45 ad=13.05 as=13.05 pd=116.1 ps=116.1
Mfc3 out pcas xf3 vdda sky130_fd_pr__pfet_01v8 w=45 l=2 nf=45 ad=13.05 as=13.05 pd=116.1 ps=116.1
Mfc4 out pcas xf4 vdda sky130_fd_pr__pfet_01v8 w=45 l=2 nf=45 ad=13.05 as=13.05 pd=116.1 ps=116.1
Mf1 xf1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=45 l=8 nf=45 ad=13.05 as=13.05 pd=116.1 ps=116.1
Mf2 xf2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=45 l=8 nf=45 ad=13.05 as=13.05 pd=116.1 ps=116.1
Mf3 xf3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=45 l=8 nf=45 ad=13.05 as=13.05 pd=116.1 ps=116.1
Mf4 xf4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=45 l=8 nf=45 ad=13.05 as=13.05 pd=116.1 ps=116.1

* bit switches
* a cleared bit pulls its cascode gates to vdda, so its units are simply off
* long switches, since their leakage into pcas at ff_hot moved every unit by half a step
Mon5 cg5 t5 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff5 cg5 t5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon4 cg4 t4 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff4 cg4 t4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon3 cg3 t3 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff3 cg3 t3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon2 cg2 t2 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff2 cg2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon1 cg1 t1 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff1 cg1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon0 cg0 t0 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff0 cg0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 5, 32 units
Mc5_1 out cg5 x5_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_1 x5_1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_2 out cg5 x5_2 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_2 x5_2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_3 out cg5 x5_3 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_3 x5_3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_4 out cg5 x5_4 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_4 x5_4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_5 out cg5 x5_5 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_5 x5_5 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_6 out cg5 x5_6 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_6 x5_6 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_7 out cg5 x5_7 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_7 x5_7 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_8 out cg5 x5_8 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_8 x5_8 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_9 out cg5 x5_9 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_9 x5_9 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_10 out cg5 x5_10 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_10 x5_10 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_11 out cg5 x5_11 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_11 x5_11 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_12 out cg5 x5_12 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_12 x5_12 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_13 out cg5 x5_13 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_13 x5_13 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_14 out cg5 x5_14 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_14 x5_14 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_15 out cg5 x5_15 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_15 x5_15 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_16 out cg5 x5_16 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_16 x5_16 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_17 out cg5 x5_17 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_17 x5_17 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_18 out cg5 x5_18 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_18 x5_18 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_19 out cg5 x5_19 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_19 x5_19 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_20 out cg5 x5_20 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_20 x5_20 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_21 out cg5 x5_21 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_21 x5_21 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_22 out cg5 x5_22 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_22 x5_22 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_23 out cg5 x5_23 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_23 x5_23 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_24 out cg5 x5_24 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_24 x5_24 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_25 out cg5 x5_25 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_25 x5_25 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_26 out cg5 x5_26 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_26 x5_26 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_27 out cg5 x5_27 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_27 x5_27 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_28 out cg5 x5_28 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_28 x5_28 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_29 out cg5 x5_29 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_29 x5_29 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_30 out cg5 x5_30 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_30 x5_30 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_31 out cg5 x5_31 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_31 x5_31 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc5_32 out cg5 x5_32 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu5_32 x5_32 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, 16 units
Mc4_1 out cg4 x4_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_1 x4_1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_2 out cg4 x4_2 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_2 x4_2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_3 out cg4 x4_3 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_3 x4_3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_4 out cg4 x4_4 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_4 x4_4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_5 out cg4 x4_5 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_5 x4_5 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_6 out cg4 x4_6 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_6 x4_6 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_7 out cg4 x4_7 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_7 x4_7 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_8 out cg4 x4_8 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_8 x4_8 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_9 out cg4 x4_9 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_9 x4_9 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_10 out cg4 x4_10 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_10 x4_10 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_11 out cg4 x4_11 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_11 x4_11 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_12 out cg4 x4_12 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_12 x4_12 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_13 out cg4 x4_13 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_13 x4_13 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_14 out cg4 x4_14 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_14 x4_14 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_15 out cg4 x4_15 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_15 x4_15 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc4_16 out cg4 x4_16 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu4_16 x4_16 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
Mc3_1 out cg3 x3_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu3_1 x3_1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc3_2 out cg3 x3_2 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu3_2 x3_2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc3_3 out cg3 x3_3 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu3_3 x3_3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc3_4 out cg3 x3_4 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu3_4 x3_4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc3_5 out cg3 x3_5 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu3_5 x3_5 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc3_6 out cg3 x3_6 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu3_6 x3_6 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc3_7 out cg3 x3_7 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu3_7 x3_7 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc3_8 out cg3 x3_8 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu3_8 x3_8 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
Mc2_1 out cg2 x2_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu2_1 x2_1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc2_2 out cg2 x2_2 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu2_2 x2_2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc2_3 out cg2 x2_3 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu2_3 x2_3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc2_4 out cg2 x2_4 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu2_4 x2_4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
Mc1_1 out cg1 x1_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu1_1 x1_1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mc1_2 out cg1 x1_2 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu1_2 x1_2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
Mc0_1 out cg0 x0_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mu0_1 x0_1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
