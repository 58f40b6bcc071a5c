* thr_dac stand-in, bench only

* The LSB follows vdd (2 mV at tt).
.subckt thr_dac c0 c1 c2 c3 c4 c5 c6 pol vcm_ref th_p th_n vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/0.02))}
.param lsb={2m*vdd/0.7}

Bcode code vss V=high(v(c0,vss)) + 2*high(v(c1,vss)) + 4*high(v(c2,vss)) + 8*high(v(c3,vss))
+ + 16*high(v(c4,vss)) + 32*high(v(c5,vss)) + 64*high(v(c6,vss))
Bhalf half vss V={0.5*lsb}*v(code,vss)*(1 - 2*high(v(pol,vss)))

Bth_p th_p vss V=v(vcm_ref,vss) + v(half,vss)
Bth_n th_n vss V=v(vcm_ref,vss) - v(half,vss)
.ends
