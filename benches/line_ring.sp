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

Xhead vdda vdda 0 iref vref rst t5 t4 t3 t2 t1 t0 sum ramp ramp line0 nbc0 vrefc0 row_head
Xs1 0 line0 line1 nbc0 nbc1 vrefc0 vrefc1 row_section
Xs2 0 line1 line2 nbc1 nbc2 vrefc1 vrefc2 row_section
Xs3 0 line2 line3 nbc2 nbc3 vrefc2 vrefc3 row_section
Xs4 0 line3 line4 nbc3 nbc4 vrefc3 vrefc4 row_section
Xs5 0 line4 line5 nbc4 nbc5 vrefc4 vrefc5 row_section
Xs6 0 line5 line6 nbc5 nbc6 vrefc5 vrefc6 row_section
Xs7 0 line6 line7 nbc6 nbc7 vrefc6 vrefc7 row_section
Xs8 0 line7 line8 nbc7 nbc8 vrefc7 vrefc8 row_section

* one column at the far end; its input falls by 900 LSB in the hold before the signal ramp, so
* it decides only in the reset conversion
Vin vin_src 0 pwl(0 1.2 1.73u 1.2 1.7301u 0.496875)
Rin vin_src vin 5k
Cin vin 0 1p
Xcol vdda 0 iref nbc8 vrefc8 vin line8 az cmp comparator
Ccmp cmp 0 10f

.options method=gear reltol=1e-4
.save v(line0) v(line8) v(rst)

.control
tran 0.1n 2.3u 0 0.2n
linearize v(line0) v(line8) v(rst)
wrdata ring.txt v(rst) v(line0) v(line8)
.endc
.end
