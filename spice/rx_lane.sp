* sevrx receive lane: pad to demux, two interleaved sampling paths

.subckt rx_lane pad_p pad_n cki_p cki_n iref rst cal
+ h1c0_e h1c1_e h1c2_e h1c3_e h1c4_e h1c5_e h1s_e
+ h2c0_e h2c1_e h2c2_e h2c3_e h2c4_e h2c5_e h2s_e
+ oc0_e oc1_e oc2_e oc3_e oc4_e oc5_e os_e
+ lc0_e lc1_e lc2_e lc3_e lc4_e lc5_e lc6_e pol_e
+ td0_e td1_e td2_e td3_e td4_e td5_e
+ te0_e te1_e te2_e te3_e te4_e te5_e
+ h1c0_o h1c1_o h1c2_o h1c3_o h1c4_o h1c5_o h1s_o
+ h2c0_o h2c1_o h2c2_o h2c3_o h2c4_o h2c5_o h2s_o
+ oc0_o oc1_o oc2_o oc3_o oc4_o oc5_o os_o
+ lc0_o lc1_o lc2_o lc3_o lc4_o lc5_o lc6_o pol_o
+ td0_o td1_o td2_o td3_o td4_o td5_o
+ te0_o te1_o te2_o te3_o te4_o te5_o
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_word vdd vss

* front end
xpad pad_p pad_n vss rx_pad
xterm pad_p pad_n in_p in_n cal vdd vss rx_term
xctle in_p in_n eq_p eq_n vb_ctle vdd vss ctle
xbias iref vb_ctle vb_sum vb_tap vcm_ref vdd vss bias

* clocks
xclk cki_p cki_n ck_e ck_o vdd vss clkbuf

* even and odd paths, each taking h1 from the other
xpe eq_p eq_n ck_e qo_h1 qo_h1b qe_h1 qe_h1b d_e e_e
+ h1c0_e h1c1_e h1c2_e h1c3_e h1c4_e h1c5_e h1s_e
+ h2c0_e h2c1_e h2c2_e h2c3_e h2c4_e h2c5_e h2s_e
+ oc0_e oc1_e oc2_e oc3_e oc4_e oc5_e os_e
+ lc0_e lc1_e lc2_e lc3_e lc4_e lc5_e lc6_e pol_e
+ td0_e td1_e td2_e td3_e td4_e td5_e
+ te0_e te1_e te2_e te3_e te4_e te5_e
+ vb_sum vb_tap vcm_ref vdd vss rx_path
xpo eq_p eq_n ck_o qe_h1 qe_h1b qo_h1 qo_h1b d_o e_o
+ h1c0_o h1c1_o h1c2_o h1c3_o h1c4_o h1c5_o h1s_o
+ h2c0_o h2c1_o h2c2_o h2c3_o h2c4_o h2c5_o h2s_o
+ oc0_o oc1_o oc2_o oc3_o oc4_o oc5_o os_o
+ lc0_o lc1_o lc2_o lc3_o lc4_o lc5_o lc6_o pol_o
+ td0_o td1_o td2_o td3_o td4_o td5_o
+ te0_o te1_o te2_o te3_o te4_o te5_o
+ vb_sum vb_tap vcm_ref vdd vss rx_path

* deserialiser
xdmx ck_e ck_o rst d_e e_e d_o e_o d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_word vdd vss demux

* h1 feedback wires
xwires qe_h1 qe_h1b qo_h1 qo_h1b vss h1_wires

* local nets
cinp in_p vss {0.15f*cfac}
cinn in_n vss {0.15f*cfac}
ceqp eq_p vss {0.5f*cfac}
ceqn eq_n vss {0.5f*cfac}
ccke ck_e vss {0.5f*cfac}
ccko ck_o vss {0.5f*cfac}
cde d_e vss {0.15f*cfac}
cee e_e vss {0.15f*cfac}
cdo d_o vss {0.15f*cfac}
ceo e_o vss {0.15f*cfac}
cvbc vb_ctle vss {0.15f*cfac}
cvbs vb_sum vss {0.15f*cfac}
cvbt vb_tap vss {0.15f*cfac}
cvcm vcm_ref vss {0.15f*cfac}
.ends rx_lane
