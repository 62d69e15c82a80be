* ramp start-up, supply ramp with reset held

.include ../cells/ramp_core.sp

* supply rises in 1 us; iref and the inputs follow it
Vdda vdda 0 pwl(0 0 1u {vdd})
Iref vdda iref 10u
Rref vdda iref 1g
Xbias 0 iref nb isnk bias
Vref vref_src 0 pwl(0 0 1u 1.2)
Rref_src vref_src vref 1k

* trim code 30, reset held high, each through its own source resistance
Rt5 0 t5 1k
Rt4 vdda t4 1k
Rt3 vdda t3 1k
Rt2 vdda t2 1k
Rt1 vdda t1 1k
Rt0 0 t0 1k
Rrst vdda rst 1k

Xcore vdda 0 iref nb isnk vref rst t5 t4 t3 t2 t1 t0 sum amp_out ramp ramp_core
* the analog top's join of the op-amp output to the ramp
Vjoin amp_out ramp 0

* ramp load: routing, and the comparator's input capacitor over its grounded one
Crouting ramp 0 1p
Ccmp ramp cmpg 1p
Ccmpg cmpg 0 1.5p
Rcmpg cmpg 0 1g

.options method=gear reltol=1e-4
.save v(ramp) v(vdda)

.control
tran 2n 40u uic
* supply at 90% at 0.9 us; the run is long enough that its end is settled
let final = v(ramp)[length(v(ramp)) - 1]
let err = abs(v(ramp) - final)
meas tran t_settle_s when err=1m cross=last
if t_settle_s > 0.9u
  let settle_us = (t_settle_s - 0.9u)*1e6
  echo settle_us = $&settle_us
end
.endc
.end
