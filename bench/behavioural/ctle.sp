* ctle stand-in, bench only

.subckt ctle in_p in_n out_p out_n vb vdd vss
.param gain_dc=0.708

* 1 GHz zero, 6 and 20 GHz poles
.param tau_zero=159.15p tau_pole1=26.526p tau_pole2=7.9577p

* first pole
Bdiff diff vss V=v(in_p,in_n)
Rpole1 diff pole1 1k
Cpole1 pole1 vss {tau_pole1/1000}

* zero, as pole1 + tau_zero * d(pole1)/dt
Bzero zero vss V=v(pole1,vss) + {tau_zero/tau_pole1}*v(diff,pole1)

* second pole
Rpole2 zero pole2 1k
Cpole2 pole2 vss {tau_pole2/1000}

* outputs
Bsrc_p src_p vss V={0.74*vdd} + {0.5*gain_dc}*v(pole2,vss)
Bsrc_n src_n vss V={0.74*vdd} - {0.5*gain_dc}*v(pole2,vss)
Rout_p src_p out_p {120*rfac}
Rout_n src_n out_n {120*rfac}
.ends
