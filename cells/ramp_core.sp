* ramp integrator core: op-amp, trim dac, c_int and reset switch
* the op-amp output (amp_out) and the ramp (c_int's bottom plate and the switch) are two ports,
* joined by a wire in the analog top, so the loop-gain bench opens the loop on the drawn core;
* the summing node (sum) is a port too, for the loop-gain bench's gigaohm dc path across c_int

.subckt ramp_core vdda vssa iref nb isnk vref rst t5 t4 t3 t2 t1 t0 sum amp_out ramp
Xamp vdda vssa iref nb vref sum amp_out opamp
Xdac vdda vssa isnk t5 t4 t3 t2 t1 t0 sum trim_dac

* c_int, eleven units, bottom plates on ramp
XC1 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 sum ramp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reset switch, pmos dominant, 1.8 kOhm at 1.2 V and ss_cold
XMswp sum rstn ramp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMswn sum rstp ramp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-size dummies on the summing node take back the switch's channel charge at release,
* which would otherwise stay on c_int and kick the loop
XMdp sum rstp sum vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn sum rstn sum vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset driver
* x lines, since signoff converts m lines only in the listed leaf cells
XMi1p rstn rst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1n rstn rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p rstp rstn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n rstp rstn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
