* clkbuf stand-in, bench only

* The comparators are made soft (0.1 vdd) so that the output edges follow
* the input edges instead of switching within a picosecond.
.subckt clkbuf cki_p cki_n ck_e ck_o vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/(0.1*vdd)))}

* even
Beven_in even_in vss V={vdd}*high(v(cki_p,vss))
Teven even_in vss even_late vss z0=1k td=10p
Reven even_late vss 1k
Bck_e ck_e vss V=v(even_late,vss)

* odd
Bodd_in odd_in vss V={vdd}*high(v(cki_n,vss))
Todd odd_in vss odd_late vss z0=1k td=10p
Rodd odd_late vss 1k
Bck_o ck_o vss V=v(odd_late,vss)
.ends
