* scaled copies of the column comparator, typed out by benches/column_copy.py

.subckt column_x32 vdda vssa iref nb vref vin ramp az cmp
XMda_p azb az vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=32
XMda_n azb az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XMdb_p az_cs azb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=32
XMdb_n az_cs azb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XMdc_p azb_late az_cs vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=32
XMdc_n azb_late az_cs vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XMdd_p az_ped azb_late vref vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=32
XMdd_n az_ped azb_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XCin_v gv vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=32
XCin_r gr ramp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=32
XCatt_v gv vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=32
XCatt_r gr vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26.15 m=32
XCped_v gv az_ped sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=32
XCped_r gr az_ped sky130_fd_pr__cap_mim_m3_1 w=2.03 l=5.97 m=32
XMsw_v gv azb vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XMsw_r gr azb pout vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XM1 d1 gv tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=32
XM2 pout gr tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=32
XM3 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=32
XM4 pout d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=32
XMt1 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
XMt2 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
XMt3 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
XMt4 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
XM5 cso pout vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XM6 cso hold vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
XMsw_cs cso az_cs hold vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XCh hold vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=32
XMo_p cmpi cso vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
XMo_n cmpi cso vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XMb1_p cmpb cmpi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=32
XMb1_n cmpb cmpi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XMb2_p cmp cmpb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 m=32
XMb2_n cmp cmpb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=32
Cw_gv gv vssa 480f
Cw_gr gr vssa 480f
Cw_pout pout vssa 160f
Cw_cso cso vssa 160f
Cw_cmpi cmpi vssa 160f
Cw_cmp cmp vssa 320f
.ends

.subckt column_x31 vdda vssa iref nb vref vin ramp az cmp
XMda_p azb az vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=31
XMda_n azb az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=31
XMdb_p az_cs azb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=31
XMdb_n az_cs azb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=31
XMdc_p azb_late az_cs vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=31
XMdc_n azb_late az_cs vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=31
XMdd_p az_ped azb_late vref vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=31
XMdd_n az_ped azb_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=31
XCin_v gv vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=31
XCin_r gr ramp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=31
XCatt_v gv vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=31
XCatt_r gr vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26.15 m=31
XCped_v gv az_ped sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=31
XCped_r gr az_ped sky130_fd_pr__cap_mim_m3_1 w=2.03 l=5.97 m=31
XMsw_v gv azb vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31
XMsw_r gr azb pout vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31
XM1 d1 gv tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=31
XM2 pout gr tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=31
XM3 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=31
XM4 pout d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=31
XMt1 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=31
XMt2 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=31
XMt3 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=31
XMt4 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=31
XM5 cso pout vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=31
XM6 cso hold vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=31
XMsw_cs cso az_cs hold vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=31
XCh hold vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=31
XMo_p cmpi cso vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=31
XMo_n cmpi cso vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=31
XMb1_p cmpb cmpi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=31
XMb1_n cmpb cmpi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=31
XMb2_p cmp cmpb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 m=31
XMb2_n cmp cmpb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=31
Cw_gv gv vssa 465f
Cw_gr gr vssa 465f
Cw_pout pout vssa 155f
Cw_cso cso vssa 155f
Cw_cmpi cmpi vssa 155f
Cw_cmp cmp vssa 310f
.ends

.subckt column_x27 vdda vssa iref nb vref vin ramp az cmp
XMda_p azb az vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=27
XMda_n azb az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27
XMdb_p az_cs azb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=27
XMdb_n az_cs azb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27
XMdc_p azb_late az_cs vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=27
XMdc_n azb_late az_cs vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27
XMdd_p az_ped azb_late vref vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=27
XMdd_n az_ped azb_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27
XCin_v gv vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=27
XCin_r gr ramp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=27
XCatt_v gv vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=27
XCatt_r gr vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26.15 m=27
XCped_v gv az_ped sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=27
XCped_r gr az_ped sky130_fd_pr__cap_mim_m3_1 w=2.03 l=5.97 m=27
XMsw_v gv azb vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=27
XMsw_r gr azb pout vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=27
XM1 d1 gv tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=27
XM2 pout gr tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=27
XM3 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=27
XM4 pout d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=27
XMt1 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=27
XMt2 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=27
XMt3 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=27
XMt4 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=27
XM5 cso pout vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27
XM6 cso hold vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=27
XMsw_cs cso az_cs hold vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27
XCh hold vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=27
XMo_p cmpi cso vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27
XMo_n cmpi cso vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27
XMb1_p cmpb cmpi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=27
XMb1_n cmpb cmpi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27
XMb2_p cmp cmpb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 m=27
XMb2_n cmp cmpb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=27
Cw_gv gv vssa 405f
Cw_gr gr vssa 405f
Cw_pout pout vssa 135f
Cw_cso cso vssa 135f
Cw_cmpi cmpi vssa 135f
Cw_cmp cmp vssa 270f
.ends

.subckt column_x26 vdda vssa iref nb vref vin ramp az cmp
XMda_p azb az vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=26
XMda_n azb az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=26
XMdb_p az_cs azb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=26
XMdb_n az_cs azb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=26
XMdc_p azb_late az_cs vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=26
XMdc_n azb_late az_cs vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=26
XMdd_p az_ped azb_late vref vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=26
XMdd_n az_ped azb_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=26
XCin_v gv vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=26
XCin_r gr ramp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=26
XCatt_v gv vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=26
XCatt_r gr vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26.15 m=26
XCped_v gv az_ped sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=26
XCped_r gr az_ped sky130_fd_pr__cap_mim_m3_1 w=2.03 l=5.97 m=26
XMsw_v gv azb vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=26
XMsw_r gr azb pout vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=26
XM1 d1 gv tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=26
XM2 pout gr tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=26
XM3 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=26
XM4 pout d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=26
XMt1 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=26
XMt2 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=26
XMt3 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=26
XMt4 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=26
XM5 cso pout vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=26
XM6 cso hold vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=26
XMsw_cs cso az_cs hold vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=26
XCh hold vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=26
XMo_p cmpi cso vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=26
XMo_n cmpi cso vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=26
XMb1_p cmpb cmpi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=26
XMb1_n cmpb cmpi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=26
XMb2_p cmp cmpb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 m=26
XMb2_n cmp cmpb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=26
Cw_gv gv vssa 390f
Cw_gr gr vssa 390f
Cw_pout pout vssa 130f
Cw_cso cso vssa 130f
Cw_cmpi cmpi vssa 130f
Cw_cmp cmp vssa 260f
.ends

.subckt column_x4 vdda vssa iref nb vref vin ramp az cmp
XMda_p azb az vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4
XMda_n azb az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMdb_p az_cs azb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4
XMdb_n az_cs azb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMdc_p azb_late az_cs vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4
XMdc_n azb_late az_cs vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMdd_p az_ped azb_late vref vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4
XMdd_n az_ped azb_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XCin_v gv vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=4
XCin_r gr ramp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=4
XCatt_v gv vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=4
XCatt_r gr vssa sky130_fd_pr__cap_mim_m3_1 w=26 l=26.15 m=4
XCped_v gv az_ped sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
XCped_r gr az_ped sky130_fd_pr__cap_mim_m3_1 w=2.03 l=5.97 m=4
XMsw_v gv azb vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMsw_r gr azb pout vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XM1 d1 gv tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=4
XM2 pout gr tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=4
XM3 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4
XM4 pout d1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4
XMt1 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMt2 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMt3 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMt4 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XM5 cso pout vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XM6 cso hold vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMsw_cs cso az_cs hold vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XCh hold vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
XMo_p cmpi cso vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMo_n cmpi cso vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMb1_p cmpb cmpi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4
XMb1_n cmpb cmpi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMb2_p cmp cmpb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 m=4
XMb2_n cmp cmpb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4
Cw_gv gv vssa 60f
Cw_gr gr vssa 60f
Cw_pout pout vssa 20f
Cw_cso cso vssa 20f
Cw_cmpi cmpi vssa 20f
Cw_cmp cmp vssa 40f
.ends
