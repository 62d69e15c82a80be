row start-up, supply ramp with the control in reset and 256 columns in auto-zero

.include ../cells/inuslope_array.sp
.include column_copies.sp

* supply rises in 1 us; iref and the inputs follow it. The operating point takes the dc
* values, the transient the ramps.
Vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
Iref vdda iref dc 10u pwl(0 0 1u 10u)
Rref vdda iref 1g
Vref vref_src 0 dc 1.2 pwl(0 0 1u 1.2)
Rref_src vref_src vref 1k

* trim code 30
Rt5 0 t5 1k
Rt4 vdda t4 1k
Rt3 vdda t3 1k
Rt2 vdda t2 1k
Rt1 vdda t1 1k
Rt0 0 t0 1k

* The control's reset state, held until START: reset and auto-zero high. They are driven from
* the logic supply, which rises with the analog one, through the output drivers.
Vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
Rrst vddd rst 100
Crst rst 0 20f
Raz vddd az 100
Caz az 0 770f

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

* 32 columns a section in scaled copies, 31 on the last beside one comparator, inputs at the
* reset level through their lines
Vcols vcols_src 0 dc 1.2 pwl(0 0 1u 1.2)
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
Xc8 vdda_c8 vssa8 iref nbc8 vrefc8 vcols line8 az cmpx8 column_x31
Vm_col vdda8 vdda_col 0
Xcol vdda_col vssa8 iref nbc8 vrefc8 vcols line8 az cmp comparator
Ccmp cmp 0 10f

.options method=gear reltol=1e-4 klu
.save v(ramp) v(line8) v(nbc8) v(vrefc8)
.save @m.xcol.xcore.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xcol.xcore.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xcore.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xcol.xcore.xmt4.msky130_fd_pr__nfet_01v8[id]

.control
* levels of the powered row in the reset state, from its operating point, so that a line that
* never arrives is not judged against where it ended
op
let tail_dc = @m.xcol.xcore.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xcore.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xcore.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xcore.xmt4.msky130_fd_pr__nfet_01v8[id]
let levels = vector(5)
let levels[0] = v(ramp)
let levels[1] = v(line8)
let levels[2] = v(nbc8)
let levels[3] = v(vrefc8)
let levels[4] = tail_dc
set level_text = ( $&levels )
let line_level_mv = (v(line8) - 1.2) * 1e3
echo "line_level_mv = $&line_level_mv"

* step of at most 20 ns, since only settling is judged
tran 10n 40u 0 20n uic
let dc = vector(5)
let index = 0
foreach value $level_text
  let dc[index] = $value
  let index = index + 1
end

* settle times from the supply at 90% (0.9 us), each against its level at the operating point
let tail = @m.xcol.xcore.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xcore.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xcore.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xcol.xcore.xmt4.msky130_fd_pr__nfet_01v8[id]
let ramp_error = abs(v(ramp) - dc[0])
let line_error = abs(v(line8) - dc[1])
let nbc_error = abs(v(nbc8) - dc[2])
let vrefc_error = abs(v(vrefc8) - dc[3])
* the tail current is judged within 1%, so its error is scaled to read 1m there
let tail_error = abs(tail/dc[4] - 1)*0.1
let worst = 0
let found = 0
foreach name ramp line nbc vrefc tail
  let t_settle = -1
  meas tran t_settle when {$name}_error=1m cross=last
  if t_settle gt 0.9u
    let settle = (t_settle - 0.9u)*1e6
    echo {$name}_settle_us = $&settle
    let found = found + 1
    if settle gt worst
      let worst = settle
    end
  end
end
if found eq 5
  echo settle_us = $&worst
end
let tail_ua = dc[4]*1e6
echo tail_ua = $&tail_ua
.endc
.end
