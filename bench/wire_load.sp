* sevrx wire_load: capacitance that the layout step adds on each wire-loaded net

.param wires=1
.include ../spice/h1_wires.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vb_ctle vb_sum vb_tap vcm_ref vdd 0 bias
vin in 0 {0.74*vdd}

* Two summers at the CTLE output level, each fed AC current at one output
* alone, so that the other output's load does not enter the reading.
xsp in in sp_p sp_n vb_sum vdd 0 summer
xsn in in sn_p sn_n vb_sum vdd 0 summer
isp 0 sp_p dc 0 ac 1
isn 0 sn_n dc 0 ac 1

* h1 feedback wires, with a resistor on each for the operating point
xwires w_e w_eb w_o w_ob 0 h1_wires
rwe w_e 0 {1k*rfac}
rweb w_eb 0 {1k*rfac}
rwo w_o 0 {1k*rfac}
rwob w_ob 0 {1k*rfac}
iwe 0 w_e dc 0 ac 1
iweb 0 w_eb dc 0 ac 1
iwo 0 w_o dc 0 ac 1
iwob 0 w_ob dc 0 ac 1

.control
set num_threads=1

* Node capacitance from the imaginary part of each node's admittance, at
* wires 0, 1 and 2, six nets a run
let caps = vector(18)*0
let slot = 0
foreach load 0 1 2
  alterparam wires = $load
  reset
  ac lin 1 10G 10G
  foreach net sp_p sn_n w_e w_eb w_o w_ob
    let const.caps[const.slot] = imag(1/v($net))/(2*pi*1e10)
    let const.slot = const.slot + 1
  end
end
setplot const

* The step must add its own 1x load once more on every net. A net with no 1x
* load counts as 100%, because a load hung on the wrong net leaves its own net
* bare and doubles up another.
let step_error = 0
let net = 0
while net < 6
  let single = caps[net+6]-caps[net]
  let added = caps[net+12]-caps[net+6]
  let miss = 100
  if single > 1e-18
    let miss = 100*abs(added-single)/single
  end
  if miss > step_error
    let step_error = miss
  end
  let net = net+1
end
let summer_ff = (caps[6]-caps[0])*1e15
let h1_ff = (caps[8]-caps[2])*1e15
echo "wire_summer_1x_ff = $&summer_ff"
echo "wire_h1_1x_ff = $&h1_ff"
echo "wire_step_error_pct = $&step_error"
.endc

.end
