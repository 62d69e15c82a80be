* pins of a latched result, in the convert and logic decks' node names
* each pin is a source, high at its level once valid has risen

.param code = 613
.param under_level = 1.8
.param over_level = 0
.param b9 = {floor(code/512)}
.param b8 = {floor(code/256) - 2*floor(code/512)}
.param b7 = {floor(code/128) - 2*floor(code/256)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

Vvalid valid 0 pwl(0 0 100n 0 100.1n {vddd})
Vc9 c9 0 pwl(0 0 100n 0 100.1n {b9*vddd})
Vc8 c8 0 pwl(0 0 100n 0 100.1n {b8*vddd})
Vc7 c7 0 pwl(0 0 100n 0 100.1n {b7*vddd})
Vc6 c6 0 pwl(0 0 100n 0 100.1n {b6*vddd})
Vc5 c5 0 pwl(0 0 100n 0 100.1n {b5*vddd})
Vc4 c4 0 pwl(0 0 100n 0 100.1n {b4*vddd})
Vc3 c3 0 pwl(0 0 100n 0 100.1n {b3*vddd})
Vc2 c2 0 pwl(0 0 100n 0 100.1n {b2*vddd})
Vc1 c1 0 pwl(0 0 100n 0 100.1n {b1*vddd})
Vc0 c0 0 pwl(0 0 100n 0 100.1n {b0*vddd})
Vunder under 0 pwl(0 0 100n 0 100.1n {under_level})
Vover over 0 pwl(0 0 100n 0 100.1n {over_level})
Rload valid 0 1meg

.csparam vhalf = {0.5*vddd}
.csparam whole = 0
