Inuslope row control, eight columns, through d_cosim

* bench pins, 100 ohm sources into 10 fF of pin load (estimated)
* START is sampled at 45 ns and reaches the phase flops at 65 ns, so the reset ramp starts at
* 1025 ns and the signal ramp at 2105 ns
vclk clk_src 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vddd})
vstart start_src 0 pwl(0 0 41n 0 41.1n {vddd} 51n {vddd} 51.1n 0)
vsettle settle_src 0 0

* rd_col steps through the columns every 100 ns from 12.70 us
vrc2 rc2_src 0 pwl(0 0 13100n 0 13100.1n {vddd})
vrc1 rc1_src 0 pwl(0 0 12900n 0 12900.1n {vddd} 13100n {vddd} 13100.1n 0 13300n 0 13300.1n {vddd})
vrc0 rc0_src 0 pwl(0 0 12800n 0 12800.1n {vddd} 12900n {vddd} 12900.1n 0 13000n 0 13000.1n {vddd}
+ 13100n {vddd} 13100.1n 0 13200n 0 13200.1n {vddd} 13300n {vddd} 13300.1n 0 13400n 0 13400.1n {vddd})

* Each cmp rises a chosen number of cycles after each ramp-start edge and falls 2 ns after the
* ramp is reset. Crossings (reset, signal) in cycles: 0 (20.5, 120.5), 1 (30.5, 530.5),
* 2 (40.5, 20.5), 3 (2.5, 1010.5), 4 (25.5, 3.5), 5 (none, 300.5), 6 (15.5, none),
* 7 (69.5, 1029.5).
vcmp0 cmp0_src 0 pwl(0 0 1229.95n 0 1230.05n {vddd} 1747n {vddd} 1747.1n 0
+ 3309.95n 0 3310.05n {vddd} 12427n {vddd} 12427.1n 0)
vcmp1 cmp1_src 0 pwl(0 0 1329.95n 0 1330.05n {vddd} 1747n {vddd} 1747.1n 0
+ 7409.95n 0 7410.05n {vddd} 12427n {vddd} 12427.1n 0)
vcmp2 cmp2_src 0 pwl(0 0 1429.95n 0 1430.05n {vddd} 1747n {vddd} 1747.1n 0
+ 2309.95n 0 2310.05n {vddd} 12427n {vddd} 12427.1n 0)
vcmp3 cmp3_src 0 pwl(0 0 1049.95n 0 1050.05n {vddd} 1747n {vddd} 1747.1n 0
+ 12209.95n 0 12210.05n {vddd} 12427n {vddd} 12427.1n 0)
vcmp4 cmp4_src 0 pwl(0 0 1279.95n 0 1280.05n {vddd} 1747n {vddd} 1747.1n 0
+ 2139.95n 0 2140.05n {vddd} 12427n {vddd} 12427.1n 0)
vcmp5 cmp5_src 0 pwl(0 0 5109.95n 0 5110.05n {vddd} 12427n {vddd} 12427.1n 0)
vcmp6 cmp6_src 0 pwl(0 0 1179.95n 0 1180.05n {vddd} 1747n {vddd} 1747.1n 0)
vcmp7 cmp7_src 0 pwl(0 0 1719.95n 0 1720.05n {vddd} 1747n {vddd} 1747.1n 0
+ 12399.95n 0 12400.05n {vddd} 12427n {vddd} 12427.1n 0)

rclk clk_src clk 100
rrst rst_src rst_n 100
rstart start_src start 100
rsettle settle_src settle 100
rrc2 rc2_src rc2 100
rrc1 rc1_src rc1 100
rrc0 rc0_src rc0 100
rcmp0 cmp0_src cmp0 100
rcmp1 cmp1_src cmp1 100
rcmp2 cmp2_src cmp2 100
rcmp3 cmp3_src cmp3 100
rcmp4 cmp4_src cmp4 100
rcmp5 cmp5_src cmp5 100
rcmp6 cmp6_src cmp6 100
rcmp7 cmp7_src cmp7 100
cclk clk 0 10f
crst rst_n 0 10f
cstart start 0 10f
csettle settle 0 10f
crc2 rc2 0 10f
crc1 rc1 0 10f
crc0 rc0 0 10f
ccmp0 cmp0 0 10f
ccmp1 cmp1 0 10f
ccmp2 cmp2 0 10f
ccmp3 cmp3 0 10f
ccmp4 cmp4 0 10f
ccmp5 cmp5 0 10f
ccmp6 cmp6 0 10f
ccmp7 cmp7 0 10f

* bridges and row control
ain [clk rst_n start settle rc2 rc1 rc0 cmp7 cmp6 cmp5 cmp4 cmp3 cmp2 cmp1 cmp0]
+ [dclk drst_n dstart dsettle drc2 drc1 drc0 dcmp7 dcmp6 dcmp5 dcmp4 dcmp3 dcmp2 dcmp1 dcmp0]
+ pin_in
.model pin_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=100p fall_delay=100p

arow [dclk drst_n dstart dsettle drc2 drc1 drc0 dcmp7 dcmp6 dcmp5 dcmp4 dcmp3 dcmp2 dcmp1 dcmp0]
+ [daz dramp_rst dhold ddone drow_valid dunder dover
+ dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] row
.model row d_cosim simulation="$ROOT/build/row" delay=100p

aout [daz dramp_rst dhold ddone drow_valid dunder dover
+ dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [az ramp_rst hold done row_valid under over d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ pin_out
.model pin_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p

* output loads, 10 fF each (estimated)
caz az 0 10f
cramp_rst ramp_rst 0 10f
chold hold 0 10f
cdone done 0 10f
crow_valid row_valid 0 10f
cunder under 0 10f
cover over 0 10f
cd10 d10 0 10f
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

.csparam vhalf = {0.5*vddd}

.control
save az ramp_rst hold done row_valid under over
+ d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
tran 0.1n 13.5u

* a failed measure keeps its old value, so preset each one and check it
* column readout, 50 ns into each rd_col step, dout in two's complement
let t_valid = -1
meas tran t_valid when v(row_valid)=vhalf rise=1
if t_valid gt 0
  let column = 0
  while column lt 8
    let t_read = 12750n + 100n * column
    let weight = 1
    let raw = 0
    let misses = 0
    foreach bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
      let level = -1
      meas tran level find v($bit) at=$&t_read
      if level lt 0
        let misses = misses + 1
      end
      if level gt vhalf
        let raw = raw + weight
      end
      let weight = 2 * weight
    end
    if raw gt 1023
      let raw = raw - 2048
    end
    let under_level = -1
    meas tran under_level find v(under) at=$&t_read
    let over_level = -1
    meas tran over_level find v(over) at=$&t_read
    if under_level lt 0
      let misses = misses + 1
    end
    if over_level lt 0
      let misses = misses + 1
    end
    if misses lt 1
      let under_flag = under_level gt vhalf
      let over_flag = over_level gt vhalf
      echo "result_$&column = $&raw"
      echo "under_$&column = $&under_flag"
      echo "over_$&column = $&over_flag"
    end
    let column = column + 1
  end
end

* phase lengths from the output edges
* the columns wait in auto-zero from reset, and auto-zero proper starts where the phase flops
* take START, at 65 ns
let t_az_off = -1
meas tran t_az_off when v(az)=vhalf fall=1
let az_lowest = -1
if t_az_off gt 0
  meas tran az_lowest min v(az) from=0.5n to=$&t_az_off
end
if t_az_off gt 0 & az_lowest gt vhalf
  let az_cycles = floor((t_az_off - 65n) / 10n + 0.5)
  echo "az_cycles = $&az_cycles"
end

let t_ramp_r = -1
meas tran t_ramp_r when v(ramp_rst)=vhalf fall=1
let t_ramp_r_end = -1
let t_ramp_s = -1
let t_ramp_s_end = -1
if t_ramp_r gt 0
  meas tran t_ramp_r_end when v(ramp_rst)=vhalf rise=1 td=$&t_ramp_r
end
if t_ramp_r_end gt 0
  meas tran t_ramp_s when v(ramp_rst)=vhalf fall=1 td=$&t_ramp_r_end
end
if t_ramp_s gt 0
  meas tran t_ramp_s_end when v(ramp_rst)=vhalf rise=1 td=$&t_ramp_s
end
if t_az_off gt 0 & t_ramp_r gt 0
  let hold_r_cycles = floor((t_ramp_r - t_az_off) / 10n + 0.5)
  echo "hold_r_cycles = $&hold_r_cycles"
end
if t_ramp_r_end gt 0
  let ramp_r_cycles = floor((t_ramp_r_end - t_ramp_r) / 10n + 0.5)
  echo "ramp_r_cycles = $&ramp_r_cycles"
end
if t_ramp_s_end gt 0
  let ramp_s_cycles = floor((t_ramp_s_end - t_ramp_s) / 10n + 0.5)
  echo "ramp_s_cycles = $&ramp_s_cycles"
end

* RESET_MID and HOLD_S together
let t_hold_on = -1
meas tran t_hold_on when v(hold)=vhalf rise=1
let t_hold_off = -1
meas tran t_hold_off when v(hold)=vhalf fall=1
if t_hold_on gt 0 & t_hold_off gt 0
  let hold_cycles = floor((t_hold_off - t_hold_on) / 10n + 0.5)
  echo "hold_cycles = $&hold_cycles"
end

let t_done_on = -1
meas tran t_done_on when v(done)=vhalf rise=1
let t_done_off = -1
meas tran t_done_off when v(done)=vhalf fall=1
if t_done_on gt 0 & t_done_off gt 0
  let done_cycles = floor((t_done_off - t_done_on) / 10n + 0.5)
  echo "done_cycles = $&done_cycles"
end
if t_done_on gt 0 & t_valid gt 0
  let valid_after_done_cycles = floor((t_valid - t_done_on) / 10n + 0.5)
  echo "valid_after_done_cycles = $&valid_after_done_cycles"
end
.endc

.end
