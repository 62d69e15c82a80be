* bias lines kicked by a row, in the row kick bench's node names
* nb moves by nb_kick, nbc by nbc_kick and the quiet column's tail by tail_kick (share) after
* the auto-zero ends at 1 us

.param nb_kick = 12u
.param nb_sign = 1
.param nbc_kick = 6m
.param tail_kick = 0.05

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
.subckt bias nb
Vd d 0 0.5
XMr1 d nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
.ends
.subckt head
Vnb nb 0 pwl(0 0.668 1.05u 0.668 1.1u {0.668 + nb_sign*nb_kick} 1.3u 0.668)
Xbias nb bias
.ends

Xhead head
Vnbc nbc8 0 pwl(0 0.668 1.05u 0.668 1.1u {0.668 - nbc_kick} 1.3u 0.668)
Vcmp cmpx8 0 0
* the tail current follows gate - 0.525 V at its drain of 50 mV
Vgate gate 0 pwl(0 0.7 1.05u 0.7 1.1u {0.7 - 0.175*tail_kick} 1.3u 0.7)
Xquiet gate column
