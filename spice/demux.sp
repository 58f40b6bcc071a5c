* sevrx demux tree: data and error of both paths to 8-bit words on clk_word

.subckt demux ck_e ck_o rst d_e e_e d_o e_o d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_word vdd vss

* retime at 6 GHz
* The even bits take a second flop on ck_o so that both paths change half a
* cycle away from the edges of clk_3g, which is divided from ck_e.
xeven_data_early d_e ck_e rst even_data_early even_data_early_b vdd vss dff
xeven_data even_data_early ck_o rst even_data even_data_b vdd vss dff
xodd_data d_o ck_o rst odd_data odd_data_b vdd vss dff
xeven_error_early e_e ck_e rst even_error_early even_error_early_b vdd vss dff
xeven_error even_error_early ck_o rst even_error even_error_b vdd vss dff
xodd_error e_o ck_o rst odd_error odd_error_b vdd vss dff

* dividers
xdivide_3g ck_e rst clk_3g clk_3g_b vdd vss div2
xdivide_word clk_3g rst clk_word clk_word_b vdd vss div2

* 1:2 at 3 GHz
xeven_data_3g even_data clk_3g rst even_data_old even_data_new vdd vss demux2
xodd_data_3g odd_data clk_3g rst odd_data_old odd_data_new vdd vss demux2
xeven_error_3g even_error clk_3g rst even_error_old even_error_new vdd vss demux2
xodd_error_3g odd_error clk_3g rst odd_error_old odd_error_new vdd vss demux2

* 1:2 at 1.5 GHz, launched on clk_word falling
xeven_data_old even_data_old clk_word rst d0 d4 vdd vss demux2
xeven_data_new even_data_new clk_word rst d2 d6 vdd vss demux2
xodd_data_old odd_data_old clk_word rst d1 d5 vdd vss demux2
xodd_data_new odd_data_new clk_word rst d3 d7 vdd vss demux2
xeven_error_old even_error_old clk_word rst e0 e4 vdd vss demux2
xeven_error_new even_error_new clk_word rst e2 e6 vdd vss demux2
xodd_error_old odd_error_old clk_word rst e1 e5 vdd vss demux2
xodd_error_new odd_error_new clk_word rst e3 e7 vdd vss demux2

* wire loads
cck_e ck_e vss {0.15f*cfac}
cck_o ck_o vss {0.15f*cfac}
crst rst vss {0.15f*cfac}
cd_e d_e vss {0.15f*cfac}
ce_e e_e vss {0.15f*cfac}
cd_o d_o vss {0.15f*cfac}
ce_o e_o vss {0.15f*cfac}
cd0 d0 vss {0.15f*cfac}
cd1 d1 vss {0.15f*cfac}
cd2 d2 vss {0.15f*cfac}
cd3 d3 vss {0.15f*cfac}
cd4 d4 vss {0.15f*cfac}
cd5 d5 vss {0.15f*cfac}
cd6 d6 vss {0.15f*cfac}
cd7 d7 vss {0.15f*cfac}
ce0 e0 vss {0.15f*cfac}
ce1 e1 vss {0.15f*cfac}
ce2 e2 vss {0.15f*cfac}
ce3 e3 vss {0.15f*cfac}
ce4 e4 vss {0.15f*cfac}
ce5 e5 vss {0.15f*cfac}
ce6 e6 vss {0.15f*cfac}
ce7 e7 vss {0.15f*cfac}
cclk_word clk_word vss {0.15f*cfac}
cclk_word_b clk_word_b vss {0.15f*cfac}
cclk_3g clk_3g vss {0.15f*cfac}
cclk_3g_b clk_3g_b vss {0.15f*cfac}
ceven_data_early even_data_early vss {0.15f*cfac}
ceven_data_early_b even_data_early_b vss {0.15f*cfac}
ceven_data even_data vss {0.15f*cfac}
ceven_data_b even_data_b vss {0.15f*cfac}
codd_data odd_data vss {0.15f*cfac}
codd_data_b odd_data_b vss {0.15f*cfac}
ceven_error_early even_error_early vss {0.15f*cfac}
ceven_error_early_b even_error_early_b vss {0.15f*cfac}
ceven_error even_error vss {0.15f*cfac}
ceven_error_b even_error_b vss {0.15f*cfac}
codd_error odd_error vss {0.15f*cfac}
codd_error_b odd_error_b vss {0.15f*cfac}
ceven_data_old even_data_old vss {0.15f*cfac}
ceven_data_new even_data_new vss {0.15f*cfac}
codd_data_old odd_data_old vss {0.15f*cfac}
codd_data_new odd_data_new vss {0.15f*cfac}
ceven_error_old even_error_old vss {0.15f*cfac}
ceven_error_new even_error_new vss {0.15f*cfac}
codd_error_old odd_error_old vss {0.15f*cfac}
codd_error_new odd_error_new vss {0.15f*cfac}

.ends demux
