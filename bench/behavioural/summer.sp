* summer stand-in, bench only

* The source of each output is raised by the common current of its tap DACs
* (31.5 LSB per side each), so the outputs sit at 0.74 vdd once the tap DACs
* are attached.
.subckt summer in_p in_n out_p out_n vb vdd vss
.param taps=3
.param gain=1.4
.param lsb={0.26*vdd/(4550*rfac)/4}
.param vsrc={0.74*vdd + taps*31.5*lsb*120*rfac}

Bsrc_p src_p vss V={vsrc} + {0.5*gain}*v(in_p,in_n)
Bsrc_n src_n vss V={vsrc} - {0.5*gain}*v(in_p,in_n)
Rout_p src_p out_p {120*rfac}
Rout_n src_n out_n {120*rfac}
Cout_p out_p vss {20f*cfac}
Cout_n out_n vss {20f*cfac}
.ends
