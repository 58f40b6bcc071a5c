* bias stand-in, bench only

.subckt bias iref vb_ctle vb_sum vb_tap vcm_ref vdd vss

* iref sinks into a resistor so that 100 uA sits near a diode's 0.4 V
Riref iref vss 4k

Vb_ctle vb_ctle vss 0.4
Vb_sum vb_sum vss 0.4
Vb_tap vb_tap vss 0.4
Bcm vcm_ref vss V={0.74*vdd}
.ends
