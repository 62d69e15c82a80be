* ramp line driver, sized for 256 columns (161 pF, 257 pF in auto-zero)
* A follower cannot keep an input pair in saturation from 0.4 to 1.2 V at 1.7 V, and a
* capacitively coupled buffer would store the line's level while it still settles from the
* last ramp. So the driver takes over the core's integrator loop with both inputs at VREF.
* It drives c_int's bottom plate (ramp) and, through the isolation resistor, the line, and
* the slope stays the dac current over c_int. The core's own op-amp then drives nothing.

.subckt ramp_driver vdda vssa iref nb vref sum ramp line

* reference, four cascoded unit sinks, 10 uA for one pmos unit
XMrc1 pc iref rs1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1 rs1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrc2 pc iref rs2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2 rs2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrc3 pc iref rs3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3 rs3 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrc4 pc iref rs4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr4 rs4 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos reference, mirror gate pb and cascode gate pc
* l=0.25 keeps pc above 0.4 V at ss_cold, where the cascoded sinks still have 0.16 V to
* spare; l=0.5 pfets drop it by about 0.13 V
XMpr pr pb vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=11.6 pd=42.32 ps=84.64
XMprc pb pc pr vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=11.6 pd=42.32 ps=84.64
* 0.26 V across it leaves the mirror devices 0.12 V or more over vdsat
XRp pb pc vssa sky130_fd_pr__res_high_po w=0.35 l=25

* local nmos lines, mirror gate nl and cascode gate nc, one pmos unit
XMpn pn pb vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=11.6 pd=42.32 ps=84.64
XMpnc nc pc pn vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=11.6 pd=42.32 ps=84.64
XRn nc nl vssa sky130_fd_pr__res_high_po w=0.35 l=20
* copies of the folded mirror below, so its cascode sources sit where these do
XMnrc nl nc nr vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnr nr nl vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, eight cascoded unit sinks, 20 uA
* the inputs sit at vref, so the tail stays above 0.4 V and can use the project's sinks
XMtc1 tail iref ts1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1 ts1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc2 tail iref ts2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 ts2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc3 tail iref ts3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 ts3 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc4 tail iref ts4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 ts4 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc5 tail iref ts5 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5 ts5 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc6 tail iref ts6 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt6 ts6 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc7 tail iref ts7 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt7 ts7 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc8 tail iref ts8 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt8 ts8 nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, sum on the diode side
* 10/1 gives 160 to 190 uS and leaves the tail's cascodes 0.15 V over vdsat at ss_cold
XM1 fa sum tail vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 fb vref tail vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* folding sources, 20 uA, and cascodes, 10 uA each way
* the sources carry the whole tail, so either side can take all of it in a slew
XMf1 fa pb vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=23.2 pd=84.64 ps=169.28
XMf2 fb pb vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=23.2 pd=84.64 ps=169.28
XMc1 md pc fa vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=11.6 pd=42.32 ps=84.64
XMc2 g1 pc fb vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=11.6 pd=42.32 ps=84.64

* cascoded nmos mirror
XMn1c md nc m1 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn1 m1 md vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2c g1 nc m2 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2 m2 md vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* push-pull output, 200 uA each side
* The nmos is driven from a tenth-size replica of the pmos. It carries twenty times the
* difference of a fixed 30 uA and the replica current, so the output gm is three times the
* pmos gm (8 to 11 mS) and the standing current is set by ratios, with no floating node.
* l=0.35 keeps the drive node under 1 pF and still gives gm/gds near 55
XMp ramp g1 vdda vdda sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=145 pd=529 ps=1058
XMrep ax g1 vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=10 ad=7.25 as=14.5 pd=52.9 ps=105.8
XMx ax ax vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMx2 ay ax vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpy py pb vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=24 ad=17.4 as=34.8 pd=126.96 ps=253.92
XMpyc ay pc py vdda sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=24 ad=17.4 as=34.8 pd=126.96 ps=253.92
* small strong-inversion nmos keep the output gate node light (55 fF of gate), so its pole
* stays above 100 MHz; 1 um fingers on both for the 20:1 ratio
XMd ay ay vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn ramp ay vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=2.9 as=5.8 pd=25.8 ps=51.6

* miller compensation, 3.5 pF for a 5 to 7 MHz crossover
* Rz near 500 ohm: at 1.2 kOhm its pole with the drive node left the loop with 1.7 dB of gain
* at 165 MHz and -180 degrees with one column at ss_cold, and the line rang there
XCc ramp cz sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XRz cz g1 vssa sky130_fd_pr__res_high_po w=1.41 l=1

* line isolation, about 100 ohm, near 1/gm of the output
* it holds the output pole's phase lag below about 20 degrees for any number of columns
XRiso ramp line vssa sky130_fd_pr__res_high_po w=5.73 l=0.5

* wire loads (estimates)
Cw_sum sum vssa 30f
Cw_g1 g1 vssa 20f
Cw_md md vssa 10f
Cw_ay ay vssa 10f
Cw_ramp ramp vssa 50f
Cw_pb pb vssa 20f
Cw_pc pc vssa 20f
Cw_nl nl vssa 20f
.ends
