* sevrx threshold: error-slicer switching point against +L and -L on one path

.param wires=1
.param ui=83.33p
.option rshunt=1e9

* level code bits, polarity and the ramp of the summer input for one run
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 polarity=0
.param ramp_start=0 ramp_stop=0
.param ramp_begin=150p decisions=7
.csparam ui={ui}
.csparam decisions={decisions}
.csparam ramp_begin={ramp_begin}

vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vb_ctle vb_sum vb_tap vcm_ref vdd 0 bias
.include ../spice/rx_path.sp

* bench clock legs through 50 ohm into the clock buffers
vckp ckp_s 0 pulse(0 {vdd} 100p 15p 15p {ui-15p} {2*ui})
vckn ckn_s 0 pulse({vdd} 0 100p 15p 15p {ui-15p} {2*ui})
rckp ckp_s ckp {50*rfac}
rckn ckn_s ckn {50*rfac}
xclk ckp ckn ck_e ck_o vdd 0 clkbuf
ccko ck_o 0 {0.5f*cfac}

* Summer input: a slow differential ramp about the CTLE output level, behind
* the CTLE's own output resistance.
vcmin cm_in 0 {0.74*vdd}
vramp ramp 0 dc 0 pwl(0 {ramp_start} {ramp_begin} {ramp_start}
+ {ramp_begin+decisions*2*ui} {ramp_stop} {ramp_begin+(decisions+1)*2*ui} {ramp_stop})
einp drive_p cm_in ramp 0 0.5
einn drive_n cm_in ramp 0 -0.5
rinp drive_p in_p {120*rfac}
rinn drive_n in_n {120*rfac}

* codes
vb0 lc0 0 {b0*vdd}
vb1 lc1 0 {b1*vdd}
vb2 lc2 0 {b2*vdd}
vb3 lc3 0 {b3*vdd}
vb4 lc4 0 {b4*vdd}
vb5 lc5 0 {b5*vdd}
vb6 lc6 0 {b6*vdd}
vpol pol 0 {polarity*vdd}

* even path, taps at zero with the h1 steering held, trims at their centre
xpath in_p in_n ck_e vdd 0 q_h1 q_h1b d e
+ 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 pol
+ 0 0 0 0 0 vdd
+ 0 0 0 0 0 vdd
+ vb_sum vb_tap vcm_ref vdd 0 rx_path

* h1 wires to the other path, demux inputs
cqh1 q_h1 0 {2f*cfac}
cqh1b q_h1b 0 {2f*cfac}
cd d 0 {1f*cfac}
ce e 0 {1f*cfac}
cinp in_p 0 {0.5f*cfac}
cinn in_n 0 {0.5f*cfac}

.control
set num_threads=1
set failed = 0

* LSB from th_p - th_n at codes 0 and 64, polarity low
op
let th_zero = v(xpath.th_p) - v(xpath.th_n)
set th_zero = $&th_zero
alterparam b6 = 1
reset
op
let lsb = (v(xpath.th_p) - v(xpath.th_n) - $th_zero)/64
let lsb_mv = 1e3*lsb
set lsb = $&lsb
echo "level_lsb_mv = $&lsb_mv"

* summer transfer with the clock at rest
dc vramp -0.3 0.3 5m
let out = v(xpath.sum_p) - v(xpath.sum_n)
let level = v(ramp)
let half = v(vdd)[0]/2
set half = $&half
set transfer = $curplot

* Each run ramps the summer output upwards across s L lsb, from window mV
* below to window mV above, over the given number of decisions.
set window = 6m
set worst = 0
foreach run 1 2 3 4
  if $run = 1
    set tag = pos64
    set code = 64
    set sign = 1
  end
  if $run = 2
    set tag = pos40
    set code = 40
    set sign = 1
  end
  if $run = 3
    set tag = neg40
    set code = 40
    set sign = -1
  end
  if $run = 4
    set tag = neg64
    set code = 64
    set sign = -1
  end
  setplot $transfer
  let expected = $sign*$code*$lsb
  let low = expected - $window
  let high = expected + $window
  meas dc start find level when out=$&low
  meas dc stop find level when out=$&high
  alterparam ramp_start = $&start
  alterparam ramp_stop = $&stop
  let bit = 0
  while bit < 7
    let value = floor($code/2^bit) % 2
    alterparam b$&bit = $&value
    let bit = bit + 1
  end
  let pol = (1 - $sign)/2
  alterparam polarity = $&pol
  set expected = $&expected
  reset

  let tstop = ramp_begin + (decisions + 1)*2*ui
  tran 0.5p $&tstop 0 2p
  let diff = v(xpath.sum_p) - v(xpath.sum_n)
  let th = v(xpath.th_p) - v(xpath.th_n)
  meas tran first_edge when v(ck_e)=$half rise=1

  * Decision n is taken at edge n and held by the latch until edge n+1.
  let n = 0
  let change = -1
  let below = 0
  let above = 0
  let total = decisions + 1
  while n < total
    let t_edge = first_edge + n*2*ui
    let t_held = t_edge + 2*ui - 2p
    meas tran sample find diff at=$&t_edge
    meas tran decision find v(e) at=$&t_held
    if change < 0
      if decision > $half
        let change = n
        let above = sample
      else
        let below = sample
      end
    end
    let n = n + 1
  end

  * A change at the first edge or none at all means that the switching point
  * lies outside the window, and the run fails.
  if change < 1
    set failed = 1
    let point_mv = 999
    let err_mv = 999
  else
    let point_mv = 1e3*(below + above)/2
    let err_mv = point_mv - 1e3*$expected
  end
  let expected_mv = 1e3*$expected
  let t_last = first_edge + total*2*ui - 2p
  meas tran th_run avg th from=$&first_edge to=$&t_last
  let th_mv = 1e3*th_run
  echo "threshold_{$tag}_mv = $&point_mv"
  set point_$tag = $&point_mv
  echo "expected_{$tag}_mv = $&expected_mv"
  echo "thr_dac_{$tag}_mv = $&th_mv"
  echo "error_{$tag}_mv = $&err_mv"
  if abs(err_mv) > $worst
    let worst = abs(err_mv)
    set worst = $&worst
  end
end

* The mean of a code's two switching points is the slicer's own offset.
* Training trims it out, but error_threshold_err_mv keeps it.
let offset_64 = ($point_pos64 + $point_neg64)/2
let offset_40 = ($point_pos40 + $point_neg40)/2
echo "slicer_offset_64_mv = $&offset_64"
echo "slicer_offset_40_mv = $&offset_40"
let step_mv = 1e3*2*$window/decisions
echo "threshold_step_mv = $&step_mv"
echo "error_threshold_err_mv = $worst"
if $failed = 1
  echo "threshold: a switching point lies outside its window"
end
.endc

.end
