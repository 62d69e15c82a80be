* two three-pole loops of ideal elements, in the line loop bench's node names
* loop gain gm1*r1*gm_mid*r2*gm2*r_out, poles at r1*c1, r2*c2 and r_out*(c_out + c_line)

.param gm1 = 1m
.param gm2 = 1m
.param r1 = 100k
.param c1 = 160p
.param gm_mid = 1m
.param r2 = 1k
.param c2 = 1p
.param r_out = 10k
.param c_out = 0.5p
.param scale = 1
.param headroom = 0

Vlvl lvl 0 1.2
Vrst rst 0 0
Vaz az 0 0

.subckt copy lvl drive ramp sum c_line=1p
Gin 0 n lvl ramp {scale*gm1}
R1 n 0 {r1}
C1 n 0 {c1}
Gmid 0 n2 n 0 {gm_mid}
R2 n2 0 {r2}
C2 n2 0 {c2}
Gout 0 drive n2 0 {gm2}
Rout drive lvl {r_out}
Cout drive 0 {c_out + c_line}
Esum sum 0 ramp 0 1
.ends

Xh1 lvl drive1 ramp1 sum1 copy c_line=1p
Xh256 lvl drive256 ramp256 sum256 copy c_line=3p

.csparam vsup = 1.8
.csparam headroom = {headroom}
