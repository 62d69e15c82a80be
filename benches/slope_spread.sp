* slope spread over mismatch, split by block: the dac sink alone, the dac from an ideal
* sink, and both; each copy draws its own mismatch, trim code 30, reset closed

.include ../cells/ramp_core.sp

Vdda vdda 0 {vdd}
Vref vref 0 1.2
Vrst rst 0 {vdd}
Vb4 bits4 0 {vdd}
Vb3 bits3 0 {vdd}
Vb2 bits2 0 {vdd}
Vb1 bits1 0 {vdd}

* bias sink alone, held at 0.5 V
Irefa vdda irefa 10u
Xbiasa 0 irefa nba isnka bias
Vsnka isnka 0 0.5

* ramp core from an ideal 2.5 uA sink; its op-amp takes the bias of copy a
Isnkb isnkb 0 2.5u
Xcoreb vdda 0 irefa nba isnkb vref rst 0 bits4 bits3 bits2 bits1 0 sumb ab rb ramp_core
Vjoinb ab rb 0

* ramp core with its own bias
Irefc vdda irefc 10u
Xbiasc 0 irefc nbc isnkc bias
Xcorec vdda 0 irefc nbc isnkc vref rst 0 bits4 bits3 bits2 bits1 0 sumc ac rc ramp_core
Vjoinc ac rc 0

.control
op
let isnk_ua = -i(vsnka)*1e6
let idac_ideal_ua = -i(vjoinb)*1e6
let idac_ua = -i(vjoinc)*1e6
echo isnk_ua = $&isnk_ua
echo idac_ideal_ua = $&idac_ideal_ua
echo idac_ua = $&idac_ua
.endc
.end
