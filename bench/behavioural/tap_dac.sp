* tap_dac stand-in, bench only

* The LSB is a quarter of the unit current I_u (10 uA at tt), so it follows
* vdd and 1/rfac as the bias lines do.
.subckt tap_dac d_p d_n c0 c1 c2 c3 c4 c5 sgn out_p out_n vb vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/0.02))}
.param lsb={0.26*vdd/(4550*rfac)/4}

* code and sign
Bcode code vss V=high(v(c0,vss)) + 2*high(v(c1,vss)) + 4*high(v(c2,vss))
+ + 8*high(v(c3,vss)) + 16*high(v(c4,vss)) + 32*high(v(c5,vss))
Bsign sign vss V=1 - 2*high(v(sgn,vss))

* steering, 10 ps edge
Bsteer steer_in vss V=tanh(v(d_p,d_n)/{0.1*vdd})
Rsteer steer_in steer 1k
Csteer steer vss 4.5f

* bits that are off split their current between the outputs
Bout_p out_p vss I={lsb}*(31.5 + 0.5*v(code,vss)*v(sign,vss)*v(steer,vss))
Bout_n out_n vss I={lsb}*(31.5 - 0.5*v(code,vss)*v(sign,vss)*v(steer,vss))
.ends
