* row ramp: one full ramp through the line driver and the loaded line, then the next row's resets

.include ../cells/inuslope_array.sp
.include column_copies.sp

.param code = 30
.param b5 = {floor(code/32)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

* auto-zero 64 cycles, hold 32, the ramp of 1032 cycles (lead and count), then the next row's
* auto-zero after one done and one idle cycle
.param t_az = 0
.param t_release = 960n
.param t_close = {960n + 10320n}
.param t_next = {t_close + 20n}

* one vdda and one vssa, fed at both ends of the row through 0 V meters
Vdda vdda 0 {vdd}
Vfeed_head vdda vdda0 0
Vfeed_end vdda vdda8 0
Vgnd_head vssa0 0 0
Vgnd_end vssa8 0 0
Iref vdda iref 10u
Rref vdda iref 1g
Vref vref_src 0 1.2
Rref_src vref_src vref 1k

* static trim bits and the control lines, each through its own source resistance
Vt5 t5s 0 {b5*vdd}
Vt4 t4s 0 {b4*vdd}
Vt3 t3s 0 {b3*vdd}
Vt2 t2s 0 {b2*vdd}
Vt1 t1s 0 {b1*vdd}
Vt0 t0s 0 {b0*vdd}
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k
Vrst rsts 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 100p} 0 {t_close} 0 {t_close + 100p} {vdd})
Rrst rsts rst 1k
Vaz azs 0 pwl(0 {vdd} {t_az + 640n} {vdd} {t_az + 640.1n} 0
+ {t_next} 0 {t_next + 100p} {vdd} {t_next + 640n} {vdd} {t_next + 640.1n} 0)
Raz azs az 1k

Vm_head vdda0 vdda_head 0
Vm_driver vdda0 vdda_driver 0
Xhead vdda_head vdda_driver vssa0 iref vref rst t5 t4 t3 t2 t1 t0 sum drive ramp line0 nbc0 vrefc0
+ row_head
* the array top's join of the driver's output to the core's ramp pin; it carries the dac current
* in reset
Vjoin drive ramp 0

* the row's wiring; every section's 32 columns are one scaled copy of the column, whose input
* steps after auto-zero to 0.85 V below the reset level, past full scale, so no column
* crosses, and returns to the reset level for the next row, where it steps again
Xrow vdda0 vssa0 line0 nbc0 vrefc0 vdda1 vssa1 line1 nbc1 vrefc1
+ vdda2 vssa2 line2 nbc2 vrefc2 vdda3 vssa3 line3 nbc3 vrefc3
+ vdda4 vssa4 line4 nbc4 vrefc4 vdda5 vssa5 line5 nbc5 vrefc5
+ vdda6 vssa6 line6 nbc6 vrefc6 vdda7 vssa7 line7 nbc7 vrefc7
+ vdda8 vssa8 line8 nbc8 vrefc8 row_line
Vcols vcols_src 0 pwl(0 1.2 {t_az + 680n} 1.2 {t_az + 680.1n} 0.35 {t_close} 0.35
+ {t_close + 0.1n} 1.2 {t_next + 680n} 1.2 {t_next + 680.1n} 0.35)
Rcols vcols_src vcols 20
Ccols vcols 0 256p
Vm_c1 vdda1 vdda_c1 0
Xc1 vdda_c1 vssa1 iref nbc1 vrefc1 vcols line1 az cmpx1 column_x32
Vm_c2 vdda2 vdda_c2 0
Xc2 vdda_c2 vssa2 iref nbc2 vrefc2 vcols line2 az cmpx2 column_x32
Vm_c3 vdda3 vdda_c3 0
Xc3 vdda_c3 vssa3 iref nbc3 vrefc3 vcols line3 az cmpx3 column_x32
Vm_c4 vdda4 vdda_c4 0
Xc4 vdda_c4 vssa4 iref nbc4 vrefc4 vcols line4 az cmpx4 column_x32
Vm_c5 vdda5 vdda_c5 0
Xc5 vdda_c5 vssa5 iref nbc5 vrefc5 vcols line5 az cmpx5 column_x32
Vm_c6 vdda6 vdda_c6 0
Xc6 vdda_c6 vssa6 iref nbc6 vrefc6 vcols line6 az cmpx6 column_x32
Vm_c7 vdda7 vdda_c7 0
Xc7 vdda_c7 vssa7 iref nbc7 vrefc7 vcols line7 az cmpx7 column_x32
Vm_c8 vdda8 vdda_c8 0
Xc8 vdda_c8 vssa8 iref nbc8 vrefc8 vcols line8 az cmpx8 column_x32

.ic v(ramp)=1.2 v(sum)=1.2 v(line0)=1.2 v(line8)=1.2
.csparam t_stop = {t_next + 1000n}
.options method=gear reltol=1e-4 klu
.save v(ramp) v(line1) v(line8) v(rst) i(vjoin)

.control
tran 0.5n $&t_stop
wrdata ramp.txt v(line8) v(rst)
wrdata ramp_first.txt v(line1) v(rst)
wrdata ramp_core.txt v(ramp) v(rst)
.endc
.end
