* tx_model: bench transmitter, 50 ohm per leg and its own 150 fF pad

* src_p/src_n are the ideal PWL legs (sevrx.tx.source_lines). This is a bench
* model, so R and C stay at their nominal values at every corner.
.subckt tx_model src_p src_n out_p out_n vss
rp src_p out_p 50
rn src_n out_n 50
cp out_p vss 150f
cn out_n vss 150f
.ends tx_model
