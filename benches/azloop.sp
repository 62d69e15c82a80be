comparator auto-zero loop phase margin

* the cell can hold no series probe source, so current is injected at cso and the return
* ratio of the sink's gm is recovered: with Zcl = v(hold)/i(cso), T = gm Zcl / (1 - gm Zcl),
* which is exact for a loop through one transconductance (the gate switches close no loop)

Vdd vdda 0 {vdd}
Iref vdda iref 10u
Rref_shunt vdda iref 1G
xbias 0 iref nb isnk bias
Vsnk isnk 0 1

Vsig vsrc 0 1.2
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

Iinj 0 xdut.cso dc 0 ac 1

.control
op
let gm6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm]
ac dec 40 1k 10G
let zcl = v(xdut.hold)
let lg = op1.gm6 * zcl / (1 - op1.gm6 * zcl)
let tmag = mag(lg)
let tph = cph(lg) * 180 / pi
let f_c = -1
meas ac f_c when tmag=1 fall=1
if f_c > 0
  meas ac ph_c find tph at=$&f_c
  let pm = 180 + ph_c
  let t_dc = db(tmag[0])
  let f_mhz = f_c / 1meg
  echo "pm_deg = $&pm"
  echo "crossover_mhz = $&f_mhz"
  echo "loop_gain_db = $&t_dc"
end
.endc
.end
