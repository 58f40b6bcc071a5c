* sevrx one sampling path: summer with h1, h2 and offset taps, data and error slicers

.subckt rx_path in_p in_n ck fb_p fb_n q_h1 q_h1b d e
+ h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 h1s
+ h2c0 h2c1 h2c2 h2c3 h2c4 h2c5 h2s
+ oc0 oc1 oc2 oc3 oc4 oc5 os
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 pol
+ td0 td1 td2 td3 td4 td5
+ te0 te1 te2 te3 te4 te5
+ vb_sum vb_tap vcm_ref vdd vss

* summing node
xsum in_p in_n sum_p sum_n vb_sum vdd vss summer

* h1 from the other path, h2 from this one, offset with a fixed steering
xh1 fb_p fb_n h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 h1s sum_p sum_n vb_tap vdd vss tap_dac
xh2 d db h2c0 h2c1 h2c2 h2c3 h2c4 h2c5 h2s sum_p sum_n vb_tap vdd vss tap_dac
xoff vdd vss oc0 oc1 oc2 oc3 oc4 oc5 os sum_p sum_n vb_tap vdd vss tap_dac

* data slicer, threshold inputs held at the common mode
xsd sum_p sum_n vcm_ref vcm_ref td0 td1 td2 td3 td4 td5 ck ds_b dr_b vdd vss slicer
xld ds_b dr_b q_h1 q_h1b d db vdd vss sr_latch

* error slicer at +L or -L
xthr lc0 lc1 lc2 lc3 lc4 lc5 lc6 pol vcm_ref th_p th_n vdd vss thr_dac
xse sum_p sum_n th_p th_n te0 te1 te2 te3 te4 te5 ck es_b er_b vdd vss slicer
xle es_b er_b eh1 eh1b e eb vdd vss sr_latch

* h1 buffer of the error latch drives nothing but its wire
ceh1 eh1 vss {2f*cfac}
ceh1b eh1b vss {2f*cfac}

* local nets
cds ds_b vss {0.15f*cfac}
cdr dr_b vss {0.15f*cfac}
ces es_b vss {0.15f*cfac}
cer er_b vss {0.15f*cfac}
cdb db vss {0.15f*cfac}
ceb eb vss {0.15f*cfac}
cthp th_p vss {0.15f*cfac}
cthn th_n vss {0.15f*cfac}
.ends rx_path
