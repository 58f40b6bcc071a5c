sevrx input return loss, pad, termination and CTLE as in the lane

vdd vdd 0 {vdd}
iref vdd iref 100u
vcal cal 0 0

xpad pad_p pad_n 0 rx_pad
xterm pad_p pad_n in_p in_n cal vdd 0 rx_term
xctle in_p in_n out_p out_n vb_ctle vdd 0 ctle
xbias iref vb_ctle vb_sum vb_tap vcm_ref vdd 0 bias

* Both path summers load the CTLE as in the lane
.param wires=1
xsum_e out_p out_n sum_e_p sum_e_n vb_sum vdd 0 summer
xsum_o out_p out_n sum_o_p sum_o_n vb_sum vdd 0 summer

* One ampere across the pads, so the pad voltage is the impedance
iport pad_n pad_p dc 0 ac 1

* Second front end in trim: cal asserted while the far end keeps sending 250 mV peak at the pad
vcal2 cal2 0 {vdd}
vfar_p far_p 0 dc 0 ac 0.25
vfar_n far_n 0 dc 0 ac -0.25
rfar_p far_p far_cp 50
rfar_n far_n far_cn 50
cfar_p far_cp pad2_p 10n
cfar_n far_cn pad2_n 10n
xpad2 pad2_p pad2_n 0 rx_pad
xterm2 pad2_p pad2_n in2_p in2_n cal2 vdd 0 rx_term
xctle2 in2_p in2_n out2_p out2_n vb_ctle vdd 0 ctle
xsum2_e out2_p out2_n sum2_e_p sum2_e_n vb_sum vdd 0 summer
xsum2_o out2_p out2_n sum2_o_p sum2_o_n vb_sum vdd 0 summer

.control
ac dec 100 10meg 6g
let zdiff = v(pad_p) - v(pad_n)
wrdata input_zdiff.txt zdiff
let feed = abs(v(in2_p) - v(in2_n))
meas ac feed_peak max feed from=10meg to=6g
let feed_mv = feed_peak * 1000
echo "cal_feedthrough_mv = $&feed_mv"
.endc

.end
