comparator input-referred noise, estimate from .noise

* estimate from .noise at the auto-zero operating point (devices are silent in transient):
* sampled kT/C of both gates and of the hold node, plus the preamp's output noise integrated
* over its own bandwidth, all referred to the input through the preamp gain and k.
* the closed gate switches add their thermal noise to the preamp term, so it reads a little high.
* the ramp generator's own noise is not in this deck.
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

xdut vdda 0 iref nb vref vin ramp az cmp comparator
XMl_p cmpb cmp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMl_n cmpb cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* probes for node capacitance and preamp gain
Iv 0 xdut.gv dc 0 ac 0
Ir 0 xdut.gr dc 0 ac 0
Ih 0 xdut.hold dc 0 ac 0
Btemp temp_c 0 v=temper

.control
* scalars go through variables, since every analysis opens a new plot
op
let x = 1.380649e-23 * (v(temp_c) + 273.15)
set kt = "$&x"
let x = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xm5.msky130_fd_pr__pfet_01v8[gm]
set gm_ratio = "$&x"

* attenuation k from the vin pin to its gate, far above the switch pole
ac lin 1 1G 1G
let x = mag(v(xdut.gv) / v(vin))
set k_att = "$&x"

* node capacitances at 1 GHz, and the preamp gain
alter vsig acmag = 0
alter iv acmag = 1
ac lin 1 1G 1G
let x = 1 / (2 * pi * 1G * mag(v(xdut.gv)))
set c_v = "$&x"
ac lin 1 10k 10k
let x = mag(v(xdut.pout) / (v(xdut.gv) - v(xdut.gr)))
set a_pre = "$&x"
alter iv acmag = 0
alter ir acmag = 1
ac lin 1 1G 1G
let x = 1 / (2 * pi * 1G * mag(v(xdut.gr)))
set c_r = "$&x"
alter ir acmag = 0
alter ih acmag = 1
ac lin 1 1G 1G
let x = 1 / (2 * pi * 1G * mag(v(xdut.hold)))
set c_h = "$&x"
alter ih acmag = 0
alter vsig acmag = 1

* preamp output noise over its bandwidth
noise v(xdut.pout) vsig dec 20 100 20G
let v_pre = onoise_total / $a_pre / $k_att
let v_ktc = sqrt($kt / $c_v + $kt / $c_r) / $k_att
let v_hold = sqrt($kt / $c_h) * $gm_ratio / $a_pre / $k_att
let vn = sqrt(v_ktc^2 + v_pre^2 + v_hold^2)

let vn_uv = vn / 1u
let ktc_uv = v_ktc / 1u
let pre_uv = v_pre / 1u
let hold_uv = v_hold / 1u
let cg_pf = $c_v / 1p
echo "vn_uv = $&vn_uv"
echo "ktc_uv = $&ktc_uv"
echo "preamp_uv = $&pre_uv"
echo "hold_ktc_uv = $&hold_uv"
echo "k_ratio = $k_att"
echo "gate_cap_pf = $&cg_pf"
echo "preamp_gain = $a_pre"
.endc
.end
