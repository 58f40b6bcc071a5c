* rx_term stand-in, bench only

.subckt rx_term pad_p pad_n in_p in_n cal vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/0.02))}

* divider of vdd, 0.5 V at tt
Bcm cm vss V={vdd*0.5/0.7}
Rterm_p pad_p cm {50*rfac}
Rterm_n pad_n cm {50*rfac}

* cal shorts both inputs to the common mode
Bin_p in_p vss V=v(pad_p,vss) + high(v(cal,vss))*v(cm,pad_p)
Bin_n in_n vss V=v(pad_n,vss) + high(v(cal,vss))*v(cm,pad_n)
.ends
