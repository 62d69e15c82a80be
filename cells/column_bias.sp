* column tail bias, a line of its own (nbc) for the comparator tails of a row

.subckt column_bias vdda vssa iref nb nbc

* reference sink, two bias units cascoded on iref as isnk is, so nb carries only their gates
XMrc1 pgate iref rs1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1 rs1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrc2 pgate iref rs2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2 rs2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos mirror, 2.5 uA a finger, l=2 for matching within the headroom that sense leaves at ss_cold
* the input fingers sit on 4/0.15 level shifters, which hold their vsd near that of the sense
* fingers (0.2 to 0.6 V) rather than a whole vsg. Without them a tail unit on nbc ran 2.8% below
* one on nb at ss_cold.
XMpd1 plow1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpl1 pgate pgate plow1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpd2 plow2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpl2 pgate pgate plow2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMps1 sense pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMps2 sense pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMps3 sense pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMps4 sense pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpc1 cgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* one finger through four bias resistors lifts the cascode gates as far above nbc as iref sits
* above nb, so every unit on nbc keeps the drain voltage of a unit on nb
XRlift1 cgate lift1 vssa sky130_fd_pr__res_high_po w=0.35 l=23
XRlift2 lift1 lift2 vssa sky130_fd_pr__res_high_po w=0.35 l=23
XRlift3 lift2 lift3 vssa sky130_fd_pr__res_high_po w=0.35 l=23
XRlift4 lift3 nbc vssa sky130_fd_pr__res_high_po w=0.35 l=23

* sense units, four bias units fed 10 uA. The loop holds their current, so they set nbc.
XMsc1 sense cgate ss1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1 ss1 nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc2 sense cgate ss2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2 ss2 nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc3 sense cgate ss3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3 ss3 nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsc4 sense cgate ss4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs4 ss4 nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* follower, wide for a low vgs, because sense sits a vgs above nbc and leaves the mirror 0.21 V
* at ss_cold. It idles at about 18 uA into eight diode units, which pull nbc back when the tails
* of a row kick it up, and it sources far more when they pull it down.
XMf1 vdda sense nbc vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMf2 vdda sense nbc vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMl1 nbc nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl2 nbc nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl3 nbc nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl4 nbc nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl5 nbc nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl6 nbc nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl7 nbc nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl8 nbc nbc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation. The zero lies below the loop's crossing with a full row (1.2 to 2.6 MHz), and
* rz bounds the gain at sense above it. The margin comes from the tail gates on the line: over
* 100 degrees with 256 columns, 71 or more with 32, and under 60 with eight or fewer, where the
* follower gates' load on sense sets a pole near the crossover.
XRz sense comp vssa sky130_fd_pr__res_high_po w=0.35 l=70
XCz1 comp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCz2 comp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCz3 comp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* decoupling, 22 pF
XCdec1 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec2 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec3 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec4 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec5 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec6 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec7 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec8 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec9 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec10 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec11 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec12 nbc vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
Cw_pgate pgate vssa 10f
Cw_sense sense vssa 10f
Cw_cgate cgate vssa 10f
Cw_nbc nbc vssa 30f
.ends
