Inuslope control logic through d_cosim

* bench pins, 100 ohm sources into 10 fF of pin load (estimated)
vclk clk_src 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vddd})
vstart start_src 0 pwl(0 0 41n 0 41.1n {vddd} 51n {vddd} 51.1n 0)
vsettle settle_src 0 0
* ramp-start edge at 725 ns, so cmp rises 100.5 cycles after it
vcmp cmp_src 0 pwl(0 0 1729.95n 0 1730.05n {vddd} 11010n {vddd} 11010.1n 0)

rclk clk_src clk 100
rrst rst_src rst_n 100
rstart start_src start 100
rsettle settle_src settle 100
rcmp cmp_src cmp 100
cclk clk 0 10f
crst rst_n 0 10f
cstart start 0 10f
csettle settle 0 10f
ccmp cmp 0 10f

* bridges and control
ain [clk rst_n start settle cmp] [dclk drst_n dstart dsettle dcmp] pin_in
.model pin_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=100p fall_delay=100p

actrl [dclk drst_n dstart dsettle dcmp]
+ [daz dramp_rst dhold dvalid ddone dunder dover dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl
.model ctrl d_cosim simulation="$ROOT/build/ctrl" delay=100p

aout [daz dramp_rst dhold dvalid ddone dunder dover dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [az ramp_rst hold valid done under over c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] pin_out
.model pin_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p

* output loads, 10 fF each (estimated)
caz az 0 10f
cramp_rst ramp_rst 0 10f
chold hold 0 10f
cvalid valid 0 10f
cdone done 0 10f
cunder under 0 10f
cover over 0 10f
cc9 c9 0 10f
cc8 c8 0 10f
cc7 c7 0 10f
cc6 c6 0 10f
cc5 c5 0 10f
cc4 c4 0 10f
cc3 c3 0 10f
cc2 c2 0 10f
cc1 c1 0 10f
cc0 c0 0 10f

.csparam vhalf = {0.5*vddd}

.control
save az ramp_rst hold valid done under over c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 0.1n 11.22u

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
  let under_level = -1
  meas tran under_level find v(under) at=$&t_read
  let over_level = -1
  meas tran over_level find v(over) at=$&t_read
  if under_level < 0 | over_level < 0
    let misses = misses + 1
  end
  if misses = 0
    let under_flag = under_level gt vhalf
    let over_flag = over_level gt vhalf
    echo "code = $&raw"
    echo "under = $&under_flag"
    echo "over = $&over_flag"
  end
end

* measure: phases
let t_az_on = -1
meas tran t_az_on when v(az)=vhalf rise=1
let t_az_off = -1
meas tran t_az_off when v(az)=vhalf fall=1
let t_hold_off = -1
meas tran t_hold_off when v(hold)=vhalf fall=1
if t_az_on > 0 & t_az_off > 0 & t_hold_off > 0
  let az_cycles = floor((t_az_off - t_az_on) / 10n + 0.5)
  let hold_cycles = floor((t_hold_off - t_az_off) / 10n + 0.5)
  echo "az_cycles = $&az_cycles"
  echo "hold_cycles = $&hold_cycles"
end

let t_done = -1
meas tran t_done when v(done)=vhalf rise=1
let t_ramp = -1
meas tran t_ramp when v(ramp_rst)=vhalf fall=1
if t_done > 0
  if t_ramp > 0
    let ramp_cycles = floor((t_done - t_ramp) / 10n + 0.5)
    echo "ramp_cycles = $&ramp_cycles"
  end
end
.endc

.end
