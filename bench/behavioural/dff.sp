* dff stand-in, bench only

.subckt dff d ck rst q qb vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/0.02))}

* master and slave, rst clears both
* The keepers are off in the operating point so that q starts low.
Bmaster vss master I=1m*((1 - high(v(rst,vss)))*((1 - high(v(ck,vss)))*v(d,master)
+ + high(v(ck,vss))*({vdd}*high(v(master,vss))*u(time) - v(master,vss))) - high(v(rst,vss))*v(master,vss))
Cmaster master vss 1f
Bslave vss slave I=1m*((1 - high(v(rst,vss)))*(high(v(ck,vss))*v(master,slave)
+ + (1 - high(v(ck,vss)))*({vdd}*high(v(slave,vss))*u(time) - v(slave,vss))) - high(v(rst,vss))*v(slave,vss))
Cslave slave vss 1f

* 15 ps clock to q, less the slave's own 0.7 ps
Bslave_in slave_in vss V={vdd}*high(v(slave,vss))
Tdelay slave_in vss slave_late vss z0=1k td=14.3p
Rdelay slave_late vss 1k

Bq q vss V=v(slave_late,vss)
Bqb qb vss V={vdd} - v(slave_late,vss)
.ends
