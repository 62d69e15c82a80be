line driver loop gain by double injection, in the ramp, in auto-zero and in reset, 1 and 256 columns

.include ../cells/inuslope_array.sp
.include column_copies.sp

* Each copy of the row head opens the loop between the driver's output (drive) and the core's
* ramp pin, which the array top joins. The copies share no node but ideal sources, so the
* large injection of one cannot reach the other. A gigaohm across c_int and a slow servo
* current into the summing node set the dc level, both far below the crossover. In reset the
* switch sets the level and the servo only trims it.
.subckt copy vdda vssa rst lvl drive ramp line nbc vrefc sum
Iref vdda iref 10u
Rref vdda iref 1g
Vref vref_src 0 1.2
Rref_src vref_src vref 1k
* trim code 30
* the head and the driver, each through its meter
Vm_head vdda vdda_head 0
Vm_driver vdda vdda_driver 0
Xhead vdda_head vdda_driver vssa iref vref rst 0 vdda vdda vdda vdda 0 sum drive ramp line nbc
+ vrefc row_head
Rdc sum ramp 1g
Gerr 0 sv ramp lvl 1u
Csv sv 0 1
Rsv sv 0 1e9
Gsrv 0 sum sv 0 1u
.ends

Vdda vdda 0 {vdd}
Vrst rst 0 0
Vaz az 0 0
Vlvl lvl 0 1.2
Vcol vcol 0 1.2

* one column at the far end of the line
Xh1 vdda1_0 vssa1_0 rst lvl drive1 ramp1 line1_0 nbc1_0 vrefc1_0 sum1
+ copy
* its own vdda and vssa, fed at both ends through 0 V meters
Vfeed1_head vdda vdda1_0 0
Vfeed1_end vdda vdda1_8 0
Vgnd1_head vssa1_0 0 0
Vgnd1_end vssa1_8 0 0
Vp1 ramp1 drive1 dc 0 ac 0
Ip1 0 drive1 dc 0 ac 0
Xrow1 vdda1_0 vssa1_0 line1_0 nbc1_0 vrefc1_0 vdda1_1 vssa1_1
+ line1_1 nbc1_1 vrefc1_1 vdda1_2 vssa1_2 line1_2 nbc1_2 vrefc1_2
+ vdda1_3 vssa1_3 line1_3 nbc1_3 vrefc1_3 vdda1_4 vssa1_4 line1_4
+ nbc1_4 vrefc1_4 vdda1_5 vssa1_5 line1_5 nbc1_5 vrefc1_5 vdda1_6
+ vssa1_6 line1_6 nbc1_6 vrefc1_6 vdda1_7 vssa1_7 line1_7 nbc1_7
+ vrefc1_7 vdda1_8 vssa1_8 line1_8 nbc1_8 vrefc1_8 row_line
Vm_cmp1 vdda1_8 vdda_cmp1 0
Xcmp1 vdda_cmp1 vssa1_8 0 nbc1_8 vrefc1_8 vcol line1_8 az cmp1 comparator
Ccmp1 cmp1 0 10f

* 256 columns: 32 a section in scaled copies, 31 on the last beside one comparator
Xh256 vdda256_0 vssa256_0 rst lvl drive256 ramp256 line256_0 nbc256_0 vrefc256_0 sum256
+ copy
* its own vdda and vssa, fed at both ends through 0 V meters
Vfeed256_head vdda vdda256_0 0
Vfeed256_end vdda vdda256_8 0
Vgnd256_head vssa256_0 0 0
Vgnd256_end vssa256_8 0 0
Vp256 ramp256 drive256 dc 0 ac 0
Ip256 0 drive256 dc 0 ac 0
Xrow256 vdda256_0 vssa256_0 line256_0 nbc256_0 vrefc256_0 vdda256_1 vssa256_1
+ line256_1 nbc256_1 vrefc256_1 vdda256_2 vssa256_2 line256_2 nbc256_2 vrefc256_2
+ vdda256_3 vssa256_3 line256_3 nbc256_3 vrefc256_3 vdda256_4 vssa256_4 line256_4
+ nbc256_4 vrefc256_4 vdda256_5 vssa256_5 line256_5 nbc256_5 vrefc256_5 vdda256_6
+ vssa256_6 line256_6 nbc256_6 vrefc256_6 vdda256_7 vssa256_7 line256_7 nbc256_7
+ vrefc256_7 vdda256_8 vssa256_8 line256_8 nbc256_8 vrefc256_8 row_line
Vm_c1 vdda256_1 vdda_c1 0
Xc1 vdda_c1 vssa256_1 0 nbc256_1 vrefc256_1 vcol line256_1 az cmpc1 column_x32
Vm_c2 vdda256_2 vdda_c2 0
Xc2 vdda_c2 vssa256_2 0 nbc256_2 vrefc256_2 vcol line256_2 az cmpc2 column_x32
Vm_c3 vdda256_3 vdda_c3 0
Xc3 vdda_c3 vssa256_3 0 nbc256_3 vrefc256_3 vcol line256_3 az cmpc3 column_x32
Vm_c4 vdda256_4 vdda_c4 0
Xc4 vdda_c4 vssa256_4 0 nbc256_4 vrefc256_4 vcol line256_4 az cmpc4 column_x32
Vm_c5 vdda256_5 vdda_c5 0
Xc5 vdda_c5 vssa256_5 0 nbc256_5 vrefc256_5 vcol line256_5 az cmpc5 column_x32
Vm_c6 vdda256_6 vdda_c6 0
Xc6 vdda_c6 vssa256_6 0 nbc256_6 vrefc256_6 vcol line256_6 az cmpc6 column_x32
Vm_c7 vdda256_7 vdda_c7 0
Xc7 vdda_c7 vssa256_7 0 nbc256_7 vrefc256_7 vcol line256_7 az cmpc7 column_x32
Vm_c8 vdda256_8 vdda_c8 0
Xc8 vdda_c8 vssa256_8 0 nbc256_8 vrefc256_8 vcol line256_8 az cmpc8 column_x31
Vm_cmp256 vdda256_8 vdda_cmp256 0
Xcmp256 vdda_cmp256 vssa256_8 0 nbc256_8 vrefc256_8 vcol line256_8 az cmp256 comparator
Ccmp256 cmp256 0 10f

.nodeset v(sum1)=1.2 v(ramp1)=1.2 v(drive1)=1.2 v(sum256)=1.2 v(ramp256)=1.2 v(drive256)=1.2

.csparam vsup = {vdd}
.csparam headroom = 1

.control
let pm_worst = 1000
let margin_worst = 10
let cbias_worst = 10
let cref_worst = 10
let gm_worst = 1000
let cases = 0
let gm_cases = 0
let fails = 0
* states: ramp at three line levels, then auto-zero and line reset, where the core's reset
* holds the line at its reset level
foreach state 1 2 3 4 5
  let level = 1.2
  let reset_on = 1
  let az_on = 0
  set name = reset
  if $state = 1
    let reset_on = 0
    set name = ramp_1v2
  end
  if $state = 2
    let reset_on = 0
    let level = 0.8
    set name = ramp_0v8
  end
  if $state = 3
    let reset_on = 0
    let level = 0.4
    set name = ramp_0v4
  end
  if $state = 4
    let az_on = 1
    set name = az
  end
  let vrst_dc = reset_on * vsup
  let vaz_dc = az_on * vsup
  alter vlvl dc = $&level
  alter vrst dc = $&vrst_dc
  alter vaz dc = $&vaz_dc

  op

  * headroom of every driver transistor, on the copy with 256 columns
  if headroom gt 0
    let margin = 10
    foreach dev xmrc1 xmrc2 xmrc3 xmrc4 xmr1 xmr2 xmr3 xmr4 xmnrc xmnr xmtc1 xmtc2 xmtc3 xmtc4 xmtc5 xmtc6 xmtc7 xmtc8 xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmt8 xm1 xm2 xmn1c xmn1 xmn2c xmn2 xmx xmx2 xmd xmn
      let vds = @m.xh256.xhead.xdriver.{$dev}.msky130_fd_pr__nfet_01v8[vds]
      let vdsat = @m.xh256.xhead.xdriver.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      let m = vds - vdsat
      if m lt margin
        let margin = m
        set worst_dev = $dev
      end
    end
    foreach dev xmpr xmprc xmpn xmpnc xmf1 xmf2 xmc1 xmc2 xmp xmrep xmpy xmpyc
      let vds = @m.xh256.xhead.xdriver.{$dev}.msky130_fd_pr__pfet_01v8[vds]
      let vdsat = @m.xh256.xhead.xdriver.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
      let m = abs(vds) - abs(vdsat)
      if m lt margin
        let margin = m
        set worst_dev = $dev
      end
    end
    let margin_mv = margin / 1m
    echo "vds_margin_{$name}_mv = $&margin_mv"
    echo $name: worst headroom at $worst_dev
    if margin lt margin_worst
      let margin_worst = margin
    end

    * column bias and column reference, every device
    foreach dev xmrc1 xmr1 xmrc2 xmr2 xmsc1 xms1 xmsc2 xms2 xmsc3 xms3 xmsc4 xms4 xmf1 xmf2 xml1 xml2 xml3 xml4 xml5 xml6 xml7 xml8
      let m = @m.xh256.xhead.xcbias.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xh256.xhead.xcbias.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      if m lt cbias_worst
        let cbias_worst = m
        set cbias_dev = $dev
      end
    end
    foreach dev xmpd1 xmpl1 xmpd2 xmpl2 xmps1 xmps2 xmps3 xmps4 xmpc1
      let m = abs(@m.xh256.xhead.xcbias.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh256.xhead.xcbias.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
      if m lt cbias_worst
        let cbias_worst = m
        set cbias_dev = $dev
      end
    end
    foreach dev xmtc1 xmt1 xmtc2 xmt2 xmtc3 xmt3 xmtc4 xmt4 xm1 xm2 xmrc xmrs xmsc1 xms1 xmsc2 xms2 xmsc3 xms3 xmsc4 xms4 xmsc5 xms5 xmsc6 xms6 xmsc7 xms7 xmsc8 xms8
      let m = @m.xh256.xhead.xcref.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xh256.xhead.xcref.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      if m lt cref_worst
        let cref_worst = m
        set cref_dev = $dev
      end
    end
    foreach dev xm3 xm4 xmr xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8
      let m = abs(@m.xh256.xhead.xcref.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh256.xhead.xcref.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
      if m lt cref_worst
        let cref_worst = m
        set cref_dev = $dev
      end
    end
    echo $name: worst headroom of the column bias at $cbias_dev, of the column reference at $cref_dev
  end

  foreach copy 1 256
    let ramp_dc = v(ramp$copy)
    let sum_dc = v(sum$copy)
    let lvl_err = abs(ramp_dc - level)
    echo $name, $copy columns: ramp $&ramp_dc sum $&sum_dc
    if lvl_err gt 5m
      let fails = fails + 1
    end
  end

  * voltage injection, then current injection, into both copies at once
  alter vp1 acmag=1
  alter vp256 acmag=1
  ac dec 40 1 1g
  set pv = $curplot
  alter vp1 acmag=0
  alter vp256 acmag=0
  alter ip1 acmag=1
  alter ip256 acmag=1
  ac dec 40 1 1g
  alter ip1 acmag=0
  alter ip256 acmag=0

  foreach copy 1 256
    let vy1 = {$pv}.v(ramp$copy)
    let ix1 = -{$pv}.i(vp$copy)
    let vy2 = v(ramp$copy)
    let ix2 = -i(vp$copy)
    let lg = 1 / (2 * (ix1 * vy2 - vy1 * ix2) + vy1 + ix2) - 1
    let tmag = mag(lg)
    let tph = cph(lg) * 180 / pi
    let tdb = db(lg)
    let ph180 = tph + 180
    * positive feedback shows as a loop gain below zero at the lowest frequency, and its
    * crossover phase can read as a margin above 180 degrees
    let t_low = real(lg[0])
    let f_c = -1
    meas ac f_c when tmag=1 fall=1
    let ph_c = -1000
    if f_c gt 0
      meas ac ph_c find tph at=$&f_c
    end
    * gain margin: the highest loop gain above the crossover wherever the phase is past -180
    * degrees, and the highest loop gain above twice the crossover, which a resonance of the
    * output stage can lift past 0 dB whatever its phase
    let f_180 = -1
    let gain_180 = 1000
    let beyond = -1000
    let hf_peak = 1000
    if f_c gt 0
      meas ac f_180 when ph180=0 fall=1
      let past = tdb - 2000 * (ph180 gt 0)
      meas ac beyond max past from=$&f_c to=1g
      let f_hf = 2 * f_c
      meas ac hf_peak max tdb from=$&f_hf to=1g
    end
    * the sweep's points past the crossing lie below it, so the crossing itself is taken too
    if f_180 gt 0
      meas ac gain_180 find tdb at=$&f_180
      if gain_180 gt beyond
        let beyond = gain_180
      end
    end
    * A margin above 999 dB means that the phase never passes -180 degrees up to 1 GHz.
    if (f_c gt 0) & (t_low gt 0) & (hf_peak lt 999)
      let margin_db = -beyond
      if (hf_peak gt 0) & (-hf_peak lt margin_db)
        let margin_db = -hf_peak
      end
      echo "gain_margin_{$name}_{$copy}col_db = $&margin_db"
      if margin_db lt gm_worst
        let gm_worst = margin_db
      end
      let gm_cases = gm_cases + 1
    end
    if (f_c gt 0) & (t_low gt 0) & (ph_c gt -999) & (f_180 gt f_c) & (gain_180 lt 999) & (hf_peak lt 0)
      let pm = 180 + ph_c
      let f_mhz = f_c / 1meg
      echo "pm_{$name}_{$copy}col_deg = $&pm"
      echo "crossover_{$name}_{$copy}col_mhz = $&f_mhz"
      if pm lt pm_worst
        let pm_worst = pm
      end
      let cases = cases + 1
    else
      let fails = fails + 1
    end
  end
  destroy all
end
if (fails = 0) & (cases = 10)
  echo "pm_deg = $&pm_worst"
end
if gm_cases = 10
  echo "gain_margin_db = $&gm_worst"
end
if headroom gt 0
  let margin_worst_mv = margin_worst / 1m
  let cbias_worst_mv = cbias_worst / 1m
  let cref_worst_mv = cref_worst / 1m
  echo "vds_margin_mv = $&margin_worst_mv"
  echo "column_bias_vds_margin_mv = $&cbias_worst_mv"
  echo "column_ref_vds_margin_mv = $&cref_worst_mv"
end

.endc
.end
