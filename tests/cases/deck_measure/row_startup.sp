* settling lines and a column tail, in the row start-up bench's node names
* each line's last 1 mV crossing comes at t_<line>, the tail's last 1% crossing at t_tail; the
* dc values, which the operating point takes, are the levels that they settle to

.param t_ramp = 3u
.param t_line = 5u
.param t_nbc = 2u
.param t_vrefc = 4u
.param t_tail = 6u
.param line_dc = 1.2

* a stand-in for the kit's device, a square-law mosfet in its linear region
.model stand_in nmos level=1 vto=0.5 kp=200u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
Msky130_fd_pr__nfet_01v8 d g s b stand_in w={w} l={l}
.ends
.subckt core tail gate
XMt1 tail gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
XMt2 tail gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
XMt3 tail gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
XMt4 tail gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
.ends
.subckt column gate
Vtail tail 0 0.05
Xcore tail gate core
.ends

Vramp ramp 0 dc 1.2 pwl(0 0 1u 1 {t_ramp} 1.199 {t_ramp + 2u} 1.2)
Vline line8 0 dc {line_dc} pwl(0 0 1u 1 {t_line} 1.199 {t_line + 2u} 1.2)
Vnbc nbc8 0 dc 0.7 pwl(0 0 1u 0.5 {t_nbc} 0.699 {t_nbc + 2u} 0.7)
Vvrefc vrefc8 0 dc 1.2 pwl(0 0 1u 1 {t_vrefc} 1.199 {t_vrefc + 2u} 1.2)
* the tail current follows gate - 0.525 V at its drain of 50 mV, so it is 1% short of its
* final value when the gate is 0.99 x 0.175 V above that
Vgate gate 0 dc 0.7 pwl(0 0 1u 0.6 {t_tail} 0.69825 {t_tail + 2u} 0.7)
Xcol gate column
