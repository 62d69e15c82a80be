* whole column, one conversion with the control logic in d_cosim

.include ../cells/ramp_core.sp
.include ../cells/inuslope.sp

* set per run by the convert bench
.param code = 30
.param vin_fall = 6.9e-07
.param vin_edge = 6.901e-07
.param vin_level = 1.2
.param settle_level = 0
.param settle_end = 1e-09
.param settle_edge = 1.1e-09
.param t_stop = 1.099e-05
.param whole = 1

.param b5 = {floor(code/32)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

Vdda vdda 0 {vdd}
Iref vdda iref 10u
Rref_shunt vdda iref 1g
Vref vref_src 0 1.2
Rref vref_src vref 1k

* column input through the column line
Vin vin_src 0 pwl(0 1.2 {vin_fall} 1.2 {vin_edge} {vin_level})
Rcol vin_src vin 5k
Ccol vin 0 1p

* static trim bits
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

Xadc vdda 0 iref vref vin ramp t5 t4 t3 t2 t1 t0 az ramp_rst cmp inuslope

* The cosim library gives no outputs at the operating point, which would leave the integrator
* open and the dac cascodes collapsed, and the dac's gate line then recovers for microseconds.
* Start from the reset operating point instead.
.ic v(ramp)=1.2 v(xadc.sum)=1.2

* routing toward a later column array
Cramp_line ramp 0 1p

* control pins, 100 ohm sources into 10 fF of pin load (estimated)
Vclk clk_src 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 10n)
Vrst rst_src 0 pwl(0 0 15n 0 15.1n {vddd})
Vstart start_src 0 pwl(0 0 41n 0 41.1n {vddd} 51n {vddd} 51.1n 0)
Vsettle settle_src 0 pwl(0 {settle_level} {settle_end} {settle_level} {settle_edge} 0)
Rsettle settle_src settle 100
Csettle settle 0 10f
Rclk clk_src clk 100
Rrst rst_src rst_n 100
Rstart start_src start 100
Cclk clk 0 10f
Crst rst_n 0 10f
Cstart start 0 10f

Ain [clk rst_n start settle cmp] [dclk drst_n dstart dsettle dcmp] pin_in
.model pin_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=100p fall_delay=100p
Actrl [dclk drst_n dstart dsettle dcmp]
+ [daz dramp_rst dhold dvalid ddone dunder dover dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl
.model ctrl d_cosim simulation="$ROOT/build/ctrl" delay=100p
Aout [daz dramp_rst dhold dvalid ddone dunder dover dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [az ramp_rst hold valid done under over c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] pin_out
.model pin_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p
Chold hold 0 10f
Cvalid valid 0 10f
Cdone done 0 10f
Cunder under 0 10f
Cover over 0 10f
Cc9 c9 0 10f
Cc8 c8 0 10f
Cc7 c7 0 10f
Cc6 c6 0 10f
Cc5 c5 0 10f
Cc4 c4 0 10f
Cc3 c3 0 10f
Cc2 c2 0 10f
Cc1 c1 0 10f
Cc0 c0 0 10f

.csparam vhalf = {0.5*vddd}
.csparam t_stop = {t_stop}
.csparam whole = {whole}
.options method=gear reltol=1e-4
.save valid done under over c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 i(vdda)

.control
tran 0.5n $&t_stop

* measure: readout
* a failed measure keeps its old value, so preset each one and check it
let t_valid = -1
meas tran t_valid when v(valid)=vhalf rise=1
if t_valid > 0
  let t_read = t_valid + 2n
  let weight = 1
  let raw = 0
  let misses = 0
  foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
    let level = -1
    meas tran level find v($bit) at=$&t_read
    if level < 0
      let misses = misses + 1
    end
    if level > vhalf
      let raw = raw + weight
    end
    let weight = 2 * weight
  end
  let level = -1
  meas tran level find v(under) at=$&t_read
  if level < 0
    let misses = misses + 1
  end
  let under_flag = level gt vhalf
  let level = -1
  meas tran level find v(over) at=$&t_read
  if level < 0
    let misses = misses + 1
  end
  let over_flag = level gt vhalf
  if misses = 0
    echo "raw_code = $&raw"
    echo "under_flag = $&under_flag"
    echo "over_flag = $&over_flag"
  end
end

* measure: supply current
if whole > 0
  let t_done = -1
  meas tran t_done when v(done)=vhalf rise=1
  if t_done > 0
    let idd = -i(vdda)
    meas tran idd_mean avg idd from=45n to=$&t_done
    let idd_ua = idd_mean * 1e6
    echo "idd_ua = $&idd_ua"
  end
end
.endc
.end
