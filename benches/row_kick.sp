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
Vm_c1 vdda1 vdda_c1 0
Xc1 vdda_c1 vssa1 iref nbc1 vrefc1 signal line1 az cmpx1 column_x32
Vm_c2 vdda2 vdda_c2 0
Xc2 vdda_c2 vssa2 iref nbc2 vrefc2 signal line2 az cmpx2 column_x32
Vm_c3 vdda3 vdda_c3 0
Xc3 vdda_c3 vssa3 iref nbc3 vrefc3 signal line3 az cmpx3 column_x32
Vm_c4 vdda4 vdda_c4 0
Xc4 vdda_c4 vssa4 iref nbc4 vrefc4 signal line4 az cmpx4 column_x32
Vm_c5 vdda5 vdda_c5 0
Xc5 vdda_c5 vssa5 iref nbc5 vrefc5 signal line5 az cmpx5 column_x32
Vm_c6 vdda6 vdda_c6 0
Xc6 vdda_c6 vssa6 iref nbc6 vrefc6 signal line6 az cmpx6 column_x32
Vm_c7 vdda7 vdda_c7 0
Xc7 vdda_c7 vssa7 iref nbc7 vrefc7 signal line7 az cmpx7 column_x32
Vm_c8 vdda8 vdda_c8 0
Xc8 vdda_c8 vssa8 iref nbc8 vrefc8 signal line8 az cmpx8 column_x31
Vm_quiet vdda8 vdda_quiet 0
Xquiet vdda_quiet vssa8 iref nbc8 vrefc8 quiet line8 az cmpq comparator
Cq cmpq 0 10f

.options method=gear reltol=1e-4 klu
* nb read as the gate voltage of a bias mirror unit, which a probe reaches however the head
* is wired
.save v(nbc8) v(cmpx8) @m.xhead.xbias.xmr1.msky130_fd_pr__nfet_01v8[vgs]
.save @m.xquiet.xcore.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xquiet.xcore.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xquiet.xcore.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xquiet.xcore.xmt4.msky130_fd_pr__nfet_01v8[id]
* each section's tails, for their current along the rails
.save @m.xc1.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xc1.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xc1.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xc1.xmt4.msky130_fd_pr__nfet_01v8[id]
.save @m.xc2.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xc2.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xc2.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xc2.xmt4.msky130_fd_pr__nfet_01v8[id]
.save @m.xc3.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xc3.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xc3.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xc3.xmt4.msky130_fd_pr__nfet_01v8[id]
.save @m.xc4.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xc4.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xc4.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xc4.xmt4.msky130_fd_pr__nfet_01v8[id]
.save @m.xc5.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xc5.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xc5.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xc5.xmt4.msky130_fd_pr__nfet_01v8[id]
.save @m.xc6.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xc6.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xc6.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xc6.xmt4.msky130_fd_pr__nfet_01v8[id]
.save @m.xc7.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xc7.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xc7.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xc7.xmt4.msky130_fd_pr__nfet_01v8[id]
.save @m.xc8.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xc8.xmt2.msky130_fd_pr__nfet_01v8[id]
.save @m.xc8.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xc8.xmt4.msky130_fd_pr__nfet_01v8[id]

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

* tail current along the row: each section's copy against the first section's, a column
* at a time, in auto-zero and late in the bright ramp
let tail_spread_pct = -1
let tail_fails = 0
foreach at 0.99u 3u
  let tail1 = (@m.xc1.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xc1.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xc1.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xc1.xmt4.msky130_fd_pr__nfet_01v8[id]) / 32
  let at1 = -1
  meas tran at1 find tail1 at=$at
  if at1 le 0
    let tail_fails = tail_fails + 1
  end
  let tail2 = (@m.xc2.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xc2.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xc2.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xc2.xmt4.msky130_fd_pr__nfet_01v8[id]) / 32
  let at2 = -1
  meas tran at2 find tail2 at=$at
  if at2 le 0
    let tail_fails = tail_fails + 1
  end
  let tail3 = (@m.xc3.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xc3.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xc3.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xc3.xmt4.msky130_fd_pr__nfet_01v8[id]) / 32
  let at3 = -1
  meas tran at3 find tail3 at=$at
  if at3 le 0
    let tail_fails = tail_fails + 1
  end
  let tail4 = (@m.xc4.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xc4.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xc4.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xc4.xmt4.msky130_fd_pr__nfet_01v8[id]) / 32
  let at4 = -1
  meas tran at4 find tail4 at=$at
  if at4 le 0
    let tail_fails = tail_fails + 1
  end
  let tail5 = (@m.xc5.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xc5.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xc5.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xc5.xmt4.msky130_fd_pr__nfet_01v8[id]) / 32
  let at5 = -1
  meas tran at5 find tail5 at=$at
  if at5 le 0
    let tail_fails = tail_fails + 1
  end
  let tail6 = (@m.xc6.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xc6.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xc6.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xc6.xmt4.msky130_fd_pr__nfet_01v8[id]) / 32
  let at6 = -1
  meas tran at6 find tail6 at=$at
  if at6 le 0
    let tail_fails = tail_fails + 1
  end
  let tail7 = (@m.xc7.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xc7.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xc7.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xc7.xmt4.msky130_fd_pr__nfet_01v8[id]) / 32
  let at7 = -1
  meas tran at7 find tail7 at=$at
  if at7 le 0
    let tail_fails = tail_fails + 1
  end
  let tail8 = (@m.xc8.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xc8.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xc8.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xc8.xmt4.msky130_fd_pr__nfet_01v8[id]) / 31
  let at8 = -1
  meas tran at8 find tail8 at=$at
  if at8 le 0
    let tail_fails = tail_fails + 1
  end
  if tail_fails eq 0
    let change = abs(100 * (at2 / at1 - 1))
    if change gt tail_spread_pct
      let tail_spread_pct = change
    end
    let change = abs(100 * (at3 / at1 - 1))
    if change gt tail_spread_pct
      let tail_spread_pct = change
    end
    let change = abs(100 * (at4 / at1 - 1))
    if change gt tail_spread_pct
      let tail_spread_pct = change
    end
    let change = abs(100 * (at5 / at1 - 1))
    if change gt tail_spread_pct
      let tail_spread_pct = change
    end
    let change = abs(100 * (at6 / at1 - 1))
    if change gt tail_spread_pct
      let tail_spread_pct = change
    end
    let change = abs(100 * (at7 / at1 - 1))
    if change gt tail_spread_pct
      let tail_spread_pct = change
    end
    let change = abs(100 * (at8 / at1 - 1))
    if change gt tail_spread_pct
      let tail_spread_pct = change
    end
  end
end
if tail_fails eq 0
  echo tail_spread_pct = $&tail_spread_pct
else
  echo a tail current measure failed
end
.endc
.end
