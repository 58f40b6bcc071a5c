* sr_latch stand-in, bench only

.subckt sr_latch s_b r_b q_h1 q_h1b q qb vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/0.02))}

* State with keeper, set wins if both inputs are low. The keeper is off in
* the operating point so that q starts low instead of at a random rail.
Bstate vss state I=1m*({vdd}*(1 - high(v(s_b,vss))
+ + high(v(s_b,vss))*high(v(r_b,vss))*high(v(state,vss))*u(time)) - v(state,vss))
Cstate state vss 1f

* 10 ps from input to output, less the state node's own 0.7 ps
Bstate_in state_in vss V=v(state,vss)
Tdelay state_in vss state_late vss z0=1k td=9.3p
Rdelay state_late vss 1k

Bq q vss V=v(state_late,vss)
Bqb qb vss V={vdd} - v(state_late,vss)
Bq_h1 q_h1 vss V=v(state_late,vss)
Bq_h1b q_h1b vss V={vdd} - v(state_late,vss)
.ends
