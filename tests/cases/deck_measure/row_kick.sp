* bias lines kicked by a row, in the row kick bench's node names
* nb moves by nb_kick, nbc by nbc_kick and the quiet column's tail by tail_kick (share) after
* the auto-zero ends at 1 us; each section's copy has four tail units, the last section's
* for 31 columns, and section 4's tail current falls by copy4_drop (share) after 1.05 us

.param nb_kick = 12u
.param nb_sign = 1
.param nbc_kick = 6m
.param tail_kick = 0.05
.param copy4_drop = 0.02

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

.subckt copy gate w=8
Vtail tail 0 0.05
XMt1 tail gate 0 0 sky130_fd_pr__nfet_01v8 w={w} l=8
XMt2 tail gate 0 0 sky130_fd_pr__nfet_01v8 w={w} l=8
XMt3 tail gate 0 0 sky130_fd_pr__nfet_01v8 w={w} l=8
XMt4 tail gate 0 0 sky130_fd_pr__nfet_01v8 w={w} l=8
.ends
Vcopies copies 0 0.7
Vcopy4 copy4 0 pwl(0 0.7 1.05u 0.7 1.1u {0.7 - 0.175*copy4_drop})
Xc1 copies copy
Xc2 copies copy
Xc3 copies copy
Xc4 copy4 copy
Xc5 copies copy
Xc6 copies copy
Xc7 copies copy
Xc8 copies copy w=7.75
