sevrx CTLE response through pad and termination, summers as load

vdd vdd 0 {vdd}
iref vdd iref 100u
vcal cal 0 0

* Transmitter legs of 50 ohm behind the channel coupling capacitors
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac -0.5
rsrc_p src_p tx_p 50
rsrc_n src_n tx_n 50
ccouple_p tx_p pad_p 10n
ccouple_n tx_n pad_n 10n

xpad pad_p pad_n 0 rx_pad
xterm pad_p pad_n in_p in_n cal vdd 0 rx_term
xctle in_p in_n out_p out_n vb_ctle vdd 0 ctle
xbias iref vb_ctle vb_sum vb_tap vcm_ref vdd 0 bias

.param wires=1
xsum_e out_p out_n sum_e_p sum_e_n vb_sum vdd 0 summer
xsum_o out_p out_n sum_o_p sum_o_n vb_sum vdd 0 summer

.control
op
let cm_term = (v(in_p) + v(in_n)) / 2
let cm_ctle = (v(out_p) + v(out_n)) / 2
echo "cm_term_v = $&cm_term"
echo "cm_ctle_v = $&cm_ctle"

ac dec 100 10meg 40g
let gain = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
meas ac dc_gain_db find gain at=10meg
meas ac gain_6g_db find gain at=6g
meas ac peak_db max gain
let boost = gain_6g_db - dc_gain_db
echo "boost_db = $&boost"

* The peak is looked up by index because a maximum at the sweep end has no crossing
let index = 1
let best = 0
while index < length(gain)
  if gain[index] > gain[best]
    let best = index
  end
  let index = index + 1
end
let peak_hz = frequency[best]
let peak_ghz = real(peak_hz) / 1e9
echo "peak_ghz = $&peak_ghz"

* The same process and supply with every resistor and capacitor at 0.8, the
* crossing where the degeneration is weakest against the pair's 1/gm
alterparam rfac = 0.8
alterparam cfac = 0.8
reset
ac dec 100 10meg 40g
let gain_low = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
meas ac dc_gain_low_passives_db find gain_low at=10meg
meas ac gain_6g_low_passives_db find gain_low at=6g
let boost_low = gain_6g_low_passives_db - dc_gain_low_passives_db
echo "boost_low_passives_db = $&boost_low"
.endc

.end
