row bias lines under the kick of a bright row, 256 columns

.include ../cells/inuslope_array.sp
.include column_copies.sp

Vdda vdda 0 {vdd}
Iref vdda iref 10u
Rref vdda iref 1g
Vref vref_src 0 1.2
Rref_src vref_src vref 1k

* trim code 30, each bit and the reset through its own source resistance
Rt5 0 t5 1k
Rt4 vdda t4 1k
Rt3 vdda t3 1k
Rt2 vdda t2 1k
Rt1 vdda t1 1k
Rt0 0 t0 1k
Vrst rst_src 0 pwl(0 {vdd} 1.04u {vdd} 1.0401u 0)
Rrst rst_src rst 1k

Xhead vdda vdda 0 iref vref rst t5 t4 t3 t2 t1 t0 sum ramp ramp line0 nbc0 vrefc0 row_head
Xs1 0 line0 line1 nbc0 nbc1 vrefc0 vrefc1 row_section
Xs2 0 line1 line2 nbc1 nbc2 vrefc1 vrefc2 row_section
Xs3 0 line2 line3 nbc2 nbc3 vrefc2 vrefc3 row_section
Xs4 0 line3 line4 nbc3 nbc4 vrefc3 vrefc4 row_section
Xs5 0 line4 line5 nbc4 nbc5 vrefc4 vrefc5 row_section
Xs6 0 line5 line6 nbc5 nbc6 vrefc5 vrefc6 row_section
Xs7 0 line6 line7 nbc6 nbc7 vrefc6 vrefc7 row_section
Xs8 0 line7 line8 nbc7 nbc8 vrefc7 vrefc8 row_section

* a bright row: auto-zero until 1 us, then the copies' inputs fall past full scale in the
* 40 ns hold, so the ramp never reaches them, and the ramp runs for 2 us. The comparator
* stays at the reset level and shows what nbc does to a quiet column.
Vaz az_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Raz az_src az 1k
Vsignal signal_src 0 pwl(0 1.2 1.002u 1.2 1.042u 0.35)
Rsignal signal_src signal 20
Csignal signal 0 256p
Vquiet quiet_src 0 1.2
Rquiet quiet_src quiet 5k
Cquiet quiet 0 1p
Xc1 vdda 0 iref nbc1 vrefc1 signal line1 az cmpx1 column_x32
Xc2 vdda 0 iref nbc2 vrefc2 signal line2 az cmpx2 column_x32
Xc3 vdda 0 iref nbc3 vrefc3 signal line3 az cmpx3 column_x32
Xc4 vdda 0 iref nbc4 vrefc4 signal line4 az cmpx4 column_x32
Xc5 vdda 0 iref nbc5 vrefc5 signal line5 az cmpx5 column_x32
Xc6 vdda 0 iref nbc6 vrefc6 signal line6 az cmpx6 column_x32
Xc7 vdda 0 iref nbc7 vrefc7 signal line7 az cmpx7 column_x32
Xc8 vdda 0 iref nbc8 vrefc8 signal line8 az cmpx8 column_x31
Xquiet vdda 0 iref nbc8 vrefc8 quiet line8 az cmpq comparator
Cq cmpq 0 10f

.options method=gear reltol=1e-4 klu
* nb read as the gate voltage of a bias mirror unit, which a probe reaches however the head
* is wired
.save v(nbc8) v(cmpx8) @m.xhead.xbias.xmr1.msky130_fd_pr__nfet_01v8[vgs]
.save @m.xquiet.xcore.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xquiet.xcore.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xquiet.xcore.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xquiet.xcore.xmt4.msky130_fd_pr__nfet_01v8[id]

.control
tran 1n 3.04u

* a measure keeps seven digits, so take differences from the level at the end of auto-zero
* before measuring
let tail = @m.xquiet.xcore.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xquiet.xcore.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xquiet.xcore.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xquiet.xcore.xmt4.msky130_fd_pr__nfet_01v8[id]
let fails = 0
let nbc_az = -1
let nb_az = -1
let tail_az = -1
meas tran nbc_az find v(nbc8) at=0.99u
let nb = @m.xhead.xbias.xmr1.msky130_fd_pr__nfet_01v8[vgs]
meas tran nb_az find nb at=0.99u
meas tran tail_az find tail at=0.99u
foreach name nbc_az nb_az tail_az
  if $name le 0
    echo measure $name failed
    let fails = fails + 1
  end
end
let nbc_uv = (v(nbc8) - nbc_az)*1e6
let nb_uv = (nb - nb_az)*1e6
let tail_ppm = (tail/tail_az - 1)*1e6

foreach name nbc_high nbc_low nb_high nb_low tail_high tail_low cmp_high
  let $name = -1e9
end
meas tran nbc_high max nbc_uv from=1u to=3.04u
meas tran nbc_low min nbc_uv from=1u to=3.04u
meas tran nb_high max nb_uv from=1u to=3.04u
meas tran nb_low min nb_uv from=1u to=3.04u
meas tran tail_high max tail_ppm from=1u to=3.04u
meas tran tail_low min tail_ppm from=1u to=3.04u
meas tran cmp_high max v(cmpx8) from=1.3u to=3.04u
foreach name nbc_high nbc_low nb_high nb_low tail_high tail_low cmp_high
  if $name lt -1e8
    echo measure $name failed
    let fails = fails + 1
  end
end

* the copies must stay low through the ramp, or the row was not bright
if cmp_high gt 0.9
  echo the copies crossed the ramp
  let fails = fails + 1
end

* largest move either way
if fails eq 0
  let nbc_kick_mv = -nbc_low*1e-3
  if nbc_high gt -nbc_low
    let nbc_kick_mv = nbc_high*1e-3
  end
  let nb_kick_uv = -nb_low
  if nb_high gt -nb_low
    let nb_kick_uv = nb_high
  end
  let tail_change_pct = -tail_low*1e-4
  if tail_high gt -tail_low
    let tail_change_pct = tail_high*1e-4
  end
  echo nbc_kick_mv = $&nbc_kick_mv
  echo nb_kick_uv = $&nb_kick_uv
  echo tail_change_pct = $&tail_change_pct
end
.endc
.end
