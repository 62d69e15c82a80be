line ringing at both ramp starts, one column on the line

.include ../cells/inuslope_array.sp

Vdda vdda 0 {vdd}
Iref vdda iref 10u
Rref vdda iref 1g
Vref vref_src 0 1.2
Rref_src vref_src vref 1k

* trim code 30
Rt5 0 t5 1k
Rt4 vdda t4 1k
Rt3 vdda t3 1k
Rt2 vdda t2 1k
Rt1 vdda t1 1k
Rt0 0 t0 1k

* strobes as the row control drives them, through 100 ohm with 100 ps edges: auto-zero to
* 0.64 us, the reset ramp from 0.96 us for 72 cycles, the signal ramp from 2.04 us
Vaz az_src 0 pwl(0 {vddd} 0.64u {vddd} 0.6401u 0)
Raz az_src az 100
Caz az 0 10f
Vrst rst_src 0 pwl(0 {vddd} 0.96u {vddd} 0.9601u 0 1.68u 0 1.6801u {vddd} 2.04u {vddd} 2.0401u 0)
Rrst rst_src rst 100
Crst rst 0 20f

* the head and the driver, each through its meter
Vm_head vdda0 vdda_head 0
Vm_driver vdda0 vdda_driver 0
Xhead vdda_head vdda_driver vssa0 iref vref rst t5 t4 t3 t2 t1 t0 sum ramp ramp line0 nbc0 vrefc0
+ row_head
* one vdda and one vssa for the row, fed at both ends through 0 V meters
Vfeed_head vdda vdda0 0
Vfeed_end vdda vdda8 0
Vgnd_head vssa0 0 0
Vgnd_end vssa8 0 0
Xrow vdda0 vssa0 line0 nbc0 vrefc0 vdda1 vssa1 line1 nbc1 vrefc1
+ vdda2 vssa2 line2 nbc2 vrefc2 vdda3 vssa3 line3 nbc3 vrefc3
+ vdda4 vssa4 line4 nbc4 vrefc4 vdda5 vssa5 line5 nbc5 vrefc5
+ vdda6 vssa6 line6 nbc6 vrefc6 vdda7 vssa7 line7 nbc7 vrefc7
+ vdda8 vssa8 line8 nbc8 vrefc8 row_line

* one column at the far end; its input falls by 900 LSB in the hold before the signal ramp, so
* it decides only in the reset conversion
Vin vin_src 0 pwl(0 1.2 1.73u 1.2 1.7301u 0.496875)
Rin vin_src vin 5k
Cin vin 0 1p
Vm_col vdda8 vdda_col 0
Xcol vdda_col vssa8 iref nbc8 vrefc8 vin line8 az cmp comparator
Ccmp cmp 0 10f

.options method=gear reltol=1e-4
.save v(line0) v(line8) v(rst)

.control
tran 0.1n 2.3u 0 0.2n
linearize v(line0) v(line8) v(rst)
wrdata ring.txt v(rst) v(line0) v(line8)
.endc
.end
