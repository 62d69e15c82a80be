comparator input-referred noise, estimate from .noise

* devices are silent in transient, so the estimate adds three parts from .noise at the
* auto-zero operating point, each referred to the input through k (and the preamp gain):
* the difference of the two gates as sampled when their switches open (the ramp side through
* the closed preamp loop), the open-loop preamp noise at the decision, and kT/C of the hold
* node. The ramp generator's own noise is not in this deck.
.options sparse

Vdd vdda 0 {vdd}
Iref vdda iref 10u
Rref_shunt vdda iref 1G
xbias 0 iref nb isnk bias
Vsnk isnk 0 1

Vsig vsrc 0 dc 1.2 ac 1
Rcol vsrc vin 5k
Ccol vin 0 1p
Vramp rsrc 0 1.2
Rramp rsrc ramp 300
Cramp ramp 0 1p
Vref refsrc 0 1.2
Rref refsrc vref 1k
Vaz az 0 {vdd}

* the comparator as built, for the sampled gates
xdut vdda 0 iref nb vref vin ramp az cmp comparator
XMl_p cmpb cmp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMl_n cmpb cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* its core with the preamp loop opened above a hertz, for the open-loop preamp
xopen vdda 0 iref nb vref vin ramp az cmp_open pout pout_fb cso cso comparator_core
Lopen pout pout_fb 1e12
XMo_p cmpb_open cmp_open vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMo_n cmpb_open cmp_open 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* probe for the hold node capacitance
Ih 0 xdut.xcore.hold dc 0 ac 0
Btemp temp_c 0 v=temper

.control
* scalars go through variables, since every analysis opens a new plot
op
let x = 1.380649e-23 * (v(temp_c) + 273.15)
set kt = "$&x"
let x = @m.xdut.xcore.xm6.msky130_fd_pr__pfet_01v8[gm] / @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[gm]
set gm_ratio = "$&x"

* k from the vin pin to its gate, far above the switch pole, and the open-loop preamp gain
ac lin 1 1G 1G
let x = mag(v(xdut.xcore.gv) / v(vin))
set k_att = "$&x"
ac lin 1 10k 10k
let x = mag(v(pout) / (v(xopen.gv) - v(xopen.gr)))
set a_pre = "$&x"

* hold node capacitance at 1 GHz
alter vsig acmag = 0
alter ih acmag = 1
ac lin 1 1G 1G
let x = 1 / (2 * pi * 1G * mag(v(xdut.xcore.hold)))
set c_h = "$&x"
alter ih acmag = 0
alter vsig acmag = 1

* gate difference as sampled, then the open-loop preamp over its own bandwidth
noise v(xdut.xcore.gv, xdut.xcore.gr) vsig dec 20 100 20G
let x = onoise_total
set v_gates = "$&x"
noise v(pout) vsig dec 20 100 20G
let x = onoise_total
set v_pout = "$&x"

let v_samp = $v_gates / $k_att
let v_pre = $v_pout / $a_pre / $k_att
let v_hold = sqrt($kt / $c_h) * $gm_ratio / $a_pre / $k_att
let vn = sqrt(v_samp^2 + v_pre^2 + v_hold^2)

let vn_uv = vn / 1u
let samp_uv = v_samp / 1u
let pre_uv = v_pre / 1u
let hold_uv = v_hold / 1u
echo "vn_uv = $&vn_uv"
echo "sampled_uv = $&samp_uv"
echo "preamp_uv = $&pre_uv"
echo "hold_ktc_uv = $&hold_uv"
echo "k_ratio = $k_att"
echo "preamp_gain = $a_pre"
.endc
.end
