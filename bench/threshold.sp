* sevrx threshold: trimmed error-slicer switching point against +L and -L on the even path

.param wires=1
.param ui=83.33p
.option rshunt=1e9

* codes, trim and ramp knots
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 polarity=0
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=1
.param clock_delay=100p ramp_begin=150p segment=8
.param level0=0 level1=0 level2=0 level3=0 level4=0 level5=0 level6=0 level7=0 level8=0
.csparam ui={ui}
.csparam clock_delay={clock_delay}
.csparam ramp_begin={ramp_begin}
.csparam segment={segment}

vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vb_ctle vb_sum vb_tap vcm_ref vdd 0 bias
.include ../spice/rx_path.sp

* bench clock through 50 ohm
vckp ckp_s 0 pulse(0 {vdd} {clock_delay} 15p 15p {ui-15p} {2*ui})
vckn ckn_s 0 pulse({vdd} 0 {clock_delay} 15p 15p {ui-15p} {2*ui})
rckp ckp_s ckp {50*rfac}
rckn ckn_s ckn {50*rfac}
xclk ckp ckn ck_e ck_o vdd 0 clkbuf
ccko ck_o 0 {0.5f*cfac}

* The ramp has a knot every segment clocks, each placed on the summer
* transfer, so that the summer output steps evenly although the summer
* compresses at +-L.
vcmin cm_in 0 {0.74*vdd}
vramp ramp 0 dc 0 pwl(0 {level0} {ramp_begin} {level0}
+ {ramp_begin+1*segment*2*ui} {level1} {ramp_begin+2*segment*2*ui} {level2}
+ {ramp_begin+3*segment*2*ui} {level3} {ramp_begin+4*segment*2*ui} {level4}
+ {ramp_begin+5*segment*2*ui} {level5} {ramp_begin+6*segment*2*ui} {level6}
+ {ramp_begin+7*segment*2*ui} {level7} {ramp_begin+8*segment*2*ui} {level8})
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
vt0 te0 0 {t0*vdd}
vt1 te1 0 {t1*vdd}
vt2 te2 0 {t2*vdd}
vt3 te3 0 {t3*vdd}
vt4 te4 0 {t4*vdd}
vt5 te5 0 {t5*vdd}

* even path, taps at zero
xpath in_p in_n ck_e vdd 0 q_h1 q_h1b d e
+ 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 pol
+ 0 0 0 0 0 vdd
+ te0 te1 te2 te3 te4 te5
+ vb_sum vb_tap vcm_ref vdd 0 rx_path

* The odd path's thr_dac loads the same vcm_ref, as in the lane. In adapt
* both paths take the same polarity and their L codes end within a code or
* two of each other, so it follows the even path's code and polarity.
xthr_odd lc0 lc1 lc2 lc3 lc4 lc5 lc6 pol vcm_ref th_odd_p th_odd_n vdd 0 thr_dac
cthp_odd th_odd_p 0 {0.15f*cfac}
cthn_odd th_odd_n 0 {0.15f*cfac}

* h1 wires and demux inputs
cqh1 q_h1 0 {2f*cfac}
cqh1b q_h1b 0 {2f*cfac}
cd d 0 {1f*cfac}
ce e 0 {1f*cfac}
cinp in_p 0 {0.5f*cfac}
cinn in_n 0 {0.5f*cfac}
cte0 te0 0 {0.15f*cfac}
cte1 te1 0 {0.15f*cfac}
cte2 te2 0 {0.15f*cfac}
cte3 te3 0 {0.15f*cfac}
cte4 te4 0 {0.15f*cfac}
cte5 te5 0 {0.15f*cfac}

.control
set num_threads=1
set failed = 0

* probed nodes only
save v(xpath.th_p) v(xpath.th_n) v(xpath.sum_p) v(xpath.sum_n) v(ramp) v(vdd) v(ck_e) v(e)

* threshold at code 0
op
let th_zero = v(xpath.th_p) - v(xpath.th_n)
set th_zero = $&th_zero

* summer transfer at code 64, clock at rest
alterparam b6 = 1
reset
dc vramp -0.3 0.3 10m
let out = v(xpath.sum_p) - v(xpath.sum_n)
let level = v(ramp)
let half = v(vdd)[0]/2
set half = $&half
set transfer = $curplot

* LSB from codes 0 and 64
let th = v(xpath.th_p) - v(xpath.th_n)
meas dc th_64 find th at=0
let lsb = (th_64 - $th_zero)/64
let lsb_mv = 1e3*lsb
set lsb = $&lsb
echo "level_lsb_mv = $&lsb_mv"

* Decision n is read 12 ps before the bench clock of edge n+1 rises, and the
* transient is paused there to read it. A pause restarts the integration, so
* one inside a clock edge would move the later decisions.

* Error trim vote at level 0 with the ramp at zero, clocks 1 to 4 a code, as
* the logic runs it. Near its switching point the slicer remembers its last
* decision and alternates, which ties the vote, and a tie ends the trim.
alterparam b6 = 0
reset
set trim = 32
set direction = 0
set walking = 1
set walked = 0
set balanced = 0
repeat 8
  if $walking = 1
    * trim code
    setplot $transfer
    let bit = 0
    while bit < 6
      let value = floor($trim/2^bit) % 2
      alterparam t$&bit = $&value
      let bit = bit + 1
    end
    reset
    delete all
    save v(xpath.th_p) v(xpath.th_n) v(xpath.sum_p) v(xpath.sum_n) v(ramp) v(vdd) v(ck_e) v(e)
    let t_read = clock_delay + 5*2*ui - 12p
    stop when time > $&t_read
    let tstop = ramp_begin + 6*2*ui
    tran 0.5p $&tstop 0 2p

    * cal zero at clock 1
    meas tran first_edge when v(ck_e)=$half rise=1
    set first_edge = $&first_edge
    let t_edge = first_edge + 2*ui
    let diff = v(xpath.sum_p) - v(xpath.sum_n)
    meas tran zero find diff at=$&t_edge
    set cal_zero = $&zero

    let sum = 0
    let n = 1
    while n < 5
      let t_read = clock_delay + (n + 1)*2*ui - 12p
      meas tran decision find v(e) at=$&t_read
      let sum = sum - 1
      if decision > $half
        let sum = sum + 2
      end
      let n = n + 1
    end

    * step, turn over or tie
    let vote = 0
    if sum > 0
      let vote = 1
    end
    if sum < 0
      let vote = -1
    end
    if $direction = 0
      set direction = $&vote
    end
    let turned = vote*($direction)
    if turned < 0
      set walking = 0
    end
    if vote = 0
      set walking = 0
      set balanced = 1
    end
    if $walking = 1
      let next = $trim + vote
      set trim = $&next
      let count = $walked + 1
      set walked = $&count
      if next < 0
        set walking = 0
        set failed = 1
      end
      if next > 63
        set walking = 0
        set failed = 1
      end
    end
  end
end
if $walking = 1
  set failed = 1
end

echo "error_trim_walk = $walked"
let zero_mv = 1e3*$cal_zero
echo "cal_zero_mv = $&zero_mv"
if $failed = 1
  echo "threshold: the error trim search did not turn over"
end
let lower = $trim
if $balanced = 0
  if $direction > 0
    let lower = $trim - 1
  end
end
set lower = $&lower
let upper = lower + 1
set upper = $&upper

* One rising ramp for each switching point. Inside the band the decisions
* alternate, so the point is the middle of the first and the last turn from 0
* to 1, and the ramp stops after two decisions of 1 in a row past a turn,
* because above the band a 1 is always followed by another. Each ramp starts
* just below the band that the runs before it predict. One that opens on a 1
* or turns at its first step may have started inside the band, so it runs
* again from 3 mV lower and then from the bottom of the window. One that
* reaches its top before passing the band runs again from the same start with
* its top a window higher, at most twice, and its knots spread to keep the
* step. The margins under the predicted bands cover the spread of the corners.
set knot_clocks = $&segment
set step = 0.33m
set window = 8m
set reach = 1.5m
set worst = 0
set band_top = 0
foreach run 1 2 3 4 5 6

  * level 0 at the last two trim codes
  setplot $transfer
  if $run = 1
    set tag = trim_lower
    set code = 0
    set sign = 1
    set trim = $lower
    let start = $cal_zero - 1.7m
  end
  if $run = 2
    set tag = trim_upper
    set code = 0
    set sign = 1
    set trim = $upper
    let start = $cal_zero + 1e-3*$point_trim_lower + 2.5m
  end

  * +64 and its mirror about level 0
  if $run = 3
    set tag = pos64
    set code = 64
    set sign = 1
    set trim = $chosen
    let start = $cal_zero + 1e-3*$point_chosen + 64*$lsb - 4m
  end
  if $run = 4
    set tag = neg64
    set code = 64
    set sign = -1
    let start = $cal_zero + 1e-3*(2*$point_chosen - $point_pos64) - 3.6m
  end

  * code 40 on the line through +-64
  if $run > 4
    let centre = ($point_pos64 + $point_neg64)/2
    let swing = ($point_pos64 - $point_neg64)*40/128
    let spread = $band_top/2
    if spread < 0.35
      let spread = 0.35
    end
  end
  if $run = 5
    set tag = pos40
    set code = 40
    set sign = 1
    let start = $cal_zero + 1e-3*(centre + swing - spread) - 0.7m
  end
  if $run = 6
    set tag = neg40
    set code = 40
    set sign = -1
    let start = $cal_zero + 1e-3*(centre - swing - spread) - 0.7m
  end

  * code, trim and polarity
  let bit = 0
  while bit < 7
    let value = floor($code/2^bit) % 2
    alterparam b$&bit = $&value
    let bit = bit + 1
  end
  let bit = 0
  while bit < 6
    let value = floor($trim/2^bit) % 2
    alterparam t$&bit = $&value
    let bit = bit + 1
  end
  let pol = (1 - $sign)/2
  alterparam polarity = $&pol

  * window about the expected point
  let expected = $sign*$code*$lsb
  set expected = $&expected
  let floor_start = $cal_zero + expected - $window
  set floor_start = $&floor_start
  let top = $cal_zero + expected + $window + $reach
  set top = $&top
  if $failed = 1
    let start = $floor_start
  end
  set start = $&start
  set found = 0
  set attempt = 1
  set extended = 0
  set ramping = 1
  let step_mv = 0
  let band_mv = 0
  let point_mv = 999

  repeat 5
    if $ramping = 1

      * ramp knots
      setplot $transfer
      let total = ceil(($top - $start)/$step)
      let clocks = ceil(total/8)
      if clocks < $knot_clocks
        let clocks = $knot_clocks
      end
      alterparam segment = $&clocks
      set total = $&total
      let knot = 0
      while knot < 9
        let target = $start + knot*clocks*$step
        if target > $top
          let target = $top
        end
        meas dc ramp_level find level when out=$&target
        alterparam level$&knot = $&ramp_level
        let knot = knot + 1
      end

      reset
      delete all
      save v(xpath.th_p) v(xpath.th_n) v(xpath.sum_p) v(xpath.sum_n) v(ramp) v(vdd) v(ck_e) v(e)
      let t_read = clock_delay + 2*ui - 12p
      stop when time > $&t_read
      let tstop = clock_delay + ($total + 2)*2*ui
      tran 0.5p $&tstop 0 2p

      * one decision a clock
      let n = 0
      let turns = 0
      let first_turn = 0
      let opening = 0
      let prior = 0
      let previous = 0
      let passed = 0
      let reading = 1
      while reading > 0
        let diff = v(xpath.sum_p) - v(xpath.sum_n)
        let t_edge = $first_edge + n*2*ui
        let t_read = clock_delay + (n + 1)*2*ui - 12p
        meas tran sample find diff at=$&t_edge
        meas tran decision find v(e) at=$&t_read
        let taken = 0
        if decision > $half
          let taken = 1
        end
        if n = 0
          let opening = taken
          if taken = 1
            let reading = 0
          end
        else
          if taken > prior
            if turns = 0
              let first_below = previous
              let first_above = sample
              let first_turn = n
            end
            let last_below = previous
            let last_above = sample
            let turns = turns + 1
          end

          * past the band
          if turns > 0 & taken = 1 & prior = 1
            let reading = 0
            let passed = 1
          end
          if n >= $total
            let reading = 0
          end
        end
        let previous = sample
        let prior = taken
        if reading > 0
          let n = n + 1
          let t_read = clock_delay + (n + 1)*2*ui - 12p
          delete all
          stop when time > $&t_read
          resume
        end
      end

      * run again from lower
      set ramping = 0
      let early = opening
      if first_turn = 1
        let early = 1
      end
      if early = 1
        if $attempt < 3
          set ramping = 1
          let next = $start - 3m
          if $attempt = 2
            if $floor_start < next
              let next = $floor_start
            end
          end
          set start = $&next
          let count = $attempt + 1
          set attempt = $&count
        end
      else

        * run again to a higher top
        if passed = 0
          if $extended < 2
            set ramping = 1
            let next = $top + $window
            set top = $&next
            let count = $extended + 1
            set extended = $&count
          end
        end
      end

      * fails if opened on 1 or never passed the band
      if $ramping = 0
        set found = 1
        if opening = 1
          set found = 0
        end
        if passed = 0
          set found = 0
        end
        let th = v(xpath.th_p) - v(xpath.th_n)
        let t_last = $first_edge + n*2*ui
        if n = 0
          let t_last = $first_edge + 2*ui
        end
        meas tran th_run avg th from=$first_edge to=$&t_last
        let th_mv = 1e3*th_run
        if $found = 1
          let step_mv = 1e3*(first_above - first_below)
          let band_mv = 1e3*(last_below + last_above - first_below - first_above)/2
          let point_mv = 1e3*((first_below + first_above + last_below + last_above)/4 - $cal_zero)
        end
      end
    end
  end

  let ramps = $attempt + $extended
  echo "ramps_{$tag} = $&ramps"
  if $found = 0
    echo "threshold: the $tag ramp did not bracket its switching point"
    set failed = 1
    let point_mv = 999
    let err_mv = 999
  else
    let err_mv = point_mv - 1e3*$expected
    if band_mv > $band_top
      set band_top = $&band_mv
    end
  end
  let expected_mv = 1e3*$expected
  echo "threshold_{$tag}_mv = $&point_mv"
  echo "band_{$tag}_mv = $&band_mv"
  set point_$tag = $&point_mv
  set step_$tag = $&step_mv

  if $run = 2
    * nearer trim code
    set chosen = $upper
    let residual = $point_trim_upper
    if abs($point_trim_lower) < abs($point_trim_upper)
      set chosen = $lower
      let residual = $point_trim_lower
    end
    if $balanced = 1
      set chosen = $lower
      let residual = $point_trim_lower
    end
    set point_chosen = $&residual
    echo "error_trim_lower = $lower"
    echo "error_trim = $chosen"
    echo "error_trim_residual_mv = $&residual"
  end
  if $run > 2
    echo "expected_{$tag}_mv = $&expected_mv"
    echo "thr_dac_{$tag}_mv = $&th_mv"
    echo "error_{$tag}_mv = $&err_mv"
    if abs(err_mv) > $worst
      let worst = abs(err_mv)
      set worst = $&worst
    end
  end
end

* offset and gain at +-L
let offset_64 = ($point_pos64 + $point_neg64)/2
let offset_40 = ($point_pos40 + $point_neg40)/2
let gain_64 = 100*(($point_pos64 - $point_neg64)/(2e3*64*$lsb) - 1)
echo "slicer_offset_64_mv = $&offset_64"
echo "slicer_offset_40_mv = $&offset_40"
echo "threshold_gain_64_pct = $&gain_64"
echo "threshold_step_mv = $step_pos64"
if $failed = 1
  echo "threshold: a switching point lies outside its ramp"
  set worst = 999
end
echo "error_threshold_err_mv = $worst"
.endc

.end
