* behavioural cells for the threshold deck, with a switching point set by parameters

.subckt bias iref vb_ctle vb_sum vb_tap vcm_ref vdd vss
rref iref vss 1k
vctle vb_ctle vss 0.3
vsum vb_sum vss 0.3
vtap vb_tap vss 0.3
vcm vcm_ref vss 0.5
.ends

.subckt clkbuf cki_p cki_n ck_e ck_o vdd vss
be ck_e vss v = v(cki_p)
bo ck_o vss v = v(cki_n)
.ends

* compresses like the real summer, so the deck must read levels off its transfer
.subckt summer in_p in_n out_p out_n vb vdd vss
bp out_p vss v = 0.45 + 0.15*tanh((v(in_p) - v(in_n))/0.3)
bn out_n vss v = 0.45 - 0.15*tanh((v(in_p) - v(in_n))/0.3)
.ends

.subckt tap_dac d_p d_n c0 c1 c2 c3 c4 c5 sgn out_p out_n vb vdd vss
.ends

.subckt thr_dac c0 c1 c2 c3 c4 c5 c6 pol vcm_ref th_p th_n vdd vss
bcode code vss v = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6))/v(vdd)
bp th_p vss v = v(vcm_ref) + (0.5 - v(pol)/v(vdd))*lsb_dac*v(code)
bn th_n vss v = v(vcm_ref) - (0.5 - v(pol)/v(vdd))*lsb_dac*v(code)
.ends

* The slicer switches at gain_t th + offset + offset_l |th|/108.8 mV plus
* trim_step for each trim code above 32. Half the band is taken off after a
* decision of 0 and added after a 1, so on a fixed input inside the band the
* decisions alternate.
.subckt slicer in_p in_n th_p th_n t0 t1 t2 t3 t4 t5 ck s_b r_b vdd vss
btrim trim vss v = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5))/v(vdd)
bpoint point vss v = gain_t*(v(th_p) - v(th_n)) + offset + offset_l*abs(v(th_p) - v(th_n))/108.8m
+ + trim_step*(v(trim) - 32)
bmargin margin vss v = v(in_p) - v(in_n) - v(point) - band*(v(last) - 0.5)
aadc [margin ck] [above clock] adc
aflop above clock NULL NULL taken taken_b flop
adac [taken] [last] dac
bs s_b vss v = v(vdd)*(1 - v(last))
br r_b vss v = v(vdd)*v(last)
.model adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)
.ends

.subckt sr_latch s_b r_b q_h1 q_h1b q qb vdd vss
bq q vss v = v(r_b)
bqb qb vss v = v(s_b)
bh q_h1 vss v = v(r_b)
bhb q_h1b vss v = v(s_b)
.ends
