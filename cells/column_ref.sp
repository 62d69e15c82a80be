* column reference: VREF buffered onto the columns' own reference line (vrefc)

.subckt column_ref vdda vssa iref nb vref vrefc

* input filter, 100 kOhm and 3.6 pF
* The pair's gate charge follows every dip of vrefc. Without the filter it moved the VREF pin
* by 165 uV at ff_hot.
XRf vref vf vssa sky130_fd_pr__res_high_po w=0.35 l=100
XCf1 vf vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCf2 vf vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail, four cascoded bias units, 10 uA for the pair's gm
XMtc1 tail iref ts1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1 ts1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc2 tail iref ts2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 ts2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc3 tail iref ts3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 ts3 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc4 tail iref ts4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 ts4 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, wide for weak inversion, which leaves the tail at 0.46 V at ss_cold
XM1 d1 vrefc tail vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 o1 vf tail vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load, l=0.5 for the output resistance at o1
* At l=1, d1 fell to 0.11 V above the tail at ss_cold and M1 kept 52 mV of headroom.
XM3 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4 o1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* level of o1
* One pass finger on one bias unit sets o1 through rc, so the eight pass fingers carry what
* the eight sink units take at every corner. Rc (150 kOhm) also bounds the gain at o1, which
* keeps that pole above the loop's crossing with no column on the line.
XMr rep rep vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrc rep iref rs vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrs rs nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRc o1 rep vssa sky130_fd_pr__res_high_po w=0.35 l=150

* pass, eight short fingers of 2.5 uA for a small gate capacitance
* They source well over 100 uA as auto-zero begins, while only the sink pulls vrefc down.
XMp1 vrefc o1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 vrefc o1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3 vrefc o1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp4 vrefc o1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp5 vrefc o1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp6 vrefc o1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp7 vrefc o1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp8 vrefc o1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink, eight cascoded bias units (20 uA) for the pass fingers' gm
XMsc1 vrefc iref ss1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1 ss1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc2 vrefc iref ss2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2 ss2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc3 vrefc iref ss3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3 ss3 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc4 vrefc iref ss4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs4 ss4 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc5 vrefc iref ss5 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs5 ss5 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc6 vrefc iref ss6 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs6 ss6 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc7 vrefc iref ss7 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs7 ss7 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc8 vrefc iref ss8 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs8 ss8 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* decoupling, 100 pF, the loop's dominant pole when no column is in auto-zero
XCdec1 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec2 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec3 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec4 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec5 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec6 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec7 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec8 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec9 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec10 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec11 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec12 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec13 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec14 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec15 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec16 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec17 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec18 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec19 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec20 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec21 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec22 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec23 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec24 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec25 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec26 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec27 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec28 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec29 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec30 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec31 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec32 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec33 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec34 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec35 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec36 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec37 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec38 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec39 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec40 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec41 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec42 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec43 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec44 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec45 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec46 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec47 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec48 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec49 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec50 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec51 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec52 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec53 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec54 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec55 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec56 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
Cw_vf vf vssa 5f
Cw_tail tail vssa 10f
Cw_d1 d1 vssa 5f
Cw_o1 o1 vssa 10f
Cw_rep rep vssa 5f
Cw_vrefc vrefc vssa 50f
.ends
