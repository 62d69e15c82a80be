* trim dac current into the summing node held at vref by the op-amp loop
* reset closed: the op-amp output sinks the dac current through the switch and the join

.include ../cells/ramp_core.sp

Vdda vdda 0 {vdd}
Iref vdda iref 10u
Rref vdda iref 1g
Xbias 0 iref nb isnk bias
Vref vref_src 0 1.2
Rref_src vref_src vref 1k

* trim bits through their own source resistance
Vt5 t5s 0 0
Vt4 t4s 0 0
Vt3 t3s 0 0
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k

Vrst rst 0 {vdd}
Xcore vdda 0 iref nb isnk vref rst t5 t4 t3 t2 t1 t0 sum amp_out ramp ramp_core
* the analog top's join of the op-amp output to the ramp, here the meter
Vjoin amp_out ramp 0

.control
op
let vd = v(vdda)
set supply = $&vd
foreach code 0 1 2 4 8 16 30 32 63
  let c = $code
  let b5 = floor(c/32)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let v5 = b5*$supply
  let v4 = b4*$supply
  let v3 = b3*$supply
  let v2 = b2*$supply
  let v1 = b1*$supply
  let v0 = b0*$supply
  alter vt5 dc = $&v5
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  let idac = -i(vjoin)*1e6
  echo idac_c{$code}_ua = $&idac
end
.endc
.end
