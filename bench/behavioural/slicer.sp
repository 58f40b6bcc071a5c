* slicer stand-in, bench only

.subckt slicer in_p in_n th_p th_n t0 t1 t2 t3 t4 t5 ck s_b r_b vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/0.02))}

* input against threshold, trim code 32 is the centre and a higher code needs a larger input
Btrim trim vss V=high(v(t0,vss)) + 2*high(v(t1,vss)) + 4*high(v(t2,vss))
+ + 8*high(v(t3,vss)) + 16*high(v(t4,vss)) + 32*high(v(t5,vss))
Bdiff diff vss V=v(in_p,in_n) - v(th_p,th_n) - 3.4m*(v(trim,vss) - 32)

* track while ck is low, hold from its rising edge
Btrack vss held I=1m*(1 - high(v(ck,vss)))*v(diff,held)
Chold held vss 1f
Rhold held vss 1T

* ck delayed by 20 ps
Bck_in ck_in vss V=v(ck,vss)
Tck ck_in vss ck_late vss z0=1k td=20p
Rck ck_late vss 1k

* decision from the late edge until ck falls
Bs_b s_b vss V={vdd}*(1 - high(v(ck,vss))*high(v(ck_late,vss))*0.5*(1 + tanh(v(held,vss)/0.1m)))
Br_b r_b vss V={vdd}*(1 - high(v(ck,vss))*high(v(ck_late,vss))*0.5*(1 - tanh(v(held,vss)/0.1m)))
.ends
