* sevrx h1 feedback wires between the two sampling paths

* Each latch's h1 buffer drives a wire across to the other path's h1 tap.
* 2 fF is the estimate for that run, and wires scales it for the layout step.
.subckt h1_wires qe_h1 qe_h1b qo_h1 qo_h1b vss
cwe qe_h1 vss {2f*cfac*wires}
cweb qe_h1b vss {2f*cfac*wires}
cwo qo_h1 vss {2f*cfac*wires}
cwob qo_h1b vss {2f*cfac*wires}
.ends h1_wires
