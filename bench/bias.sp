* sevrx bias: every CML tail of one lane slice against its 0.26 vdd target

.param wires=1

* Loads and tail shares as drawn. The summer loads carry the main tail (114
* fins) and three taps (63 unit fins each), so the target of each is its
* share of the load current.
.param rctle=120 rsum=128
.param share_main={114/(114+3*63)} share_tap={63/(114+3*63)}
.csparam rf={rfac}
.csparam rctle={rctle}
.csparam rsum={rsum}
.csparam share_main={share_main}
.csparam share_tap={share_tap}

vdd vdd 0 {vdd}
iref vdd iref 100u
vcal cal 0 0

* bias cell with its own supply ammeter
vmbias vdd vdd_bias 0
xbias iref vb_ctle vb_sum vb_tap vcm_ref vdd_bias 0 bias

* front end at zero differential
xpad pad_p pad_n 0 rx_pad
xterm pad_p pad_n in_p in_n cal vdd 0 rx_term
vmctle ctle_gnd 0 0
xctle in_p in_n eq_p eq_n vb_ctle vdd ctle_gnd ctle

* summer and its taps, each stage with its own ground ammeter; the summer
* input can be moved against the CTLE output by vin_p and vin_n
vmload vdd vdd_load 0
vmsum sum_gnd 0 0
vin_p sin_p eq_p 0
vin_n eq_n sin_n 0
xsum sin_p sin_n sum_p sum_n vb_sum vdd_load sum_gnd summer
vh1b0 h1c0 0 0
vh1b1 h1c1 0 0
vh1b2 h1c2 0 0
vh1b3 h1c3 0 0
vh1b4 h1c4 0 0
vh1b5 h1c5 0 0
vmh1 h1_gnd 0 0
vmh1p sum_p h1_p 0
vmh1n sum_n h1_n 0
xh1 vdd 0 h1c0 h1c1 h1c2 h1c3 h1c4 h1c5 0 h1_p h1_n vb_tap vdd h1_gnd tap_dac
vmh2 h2_gnd 0 0
xh2 vdd 0 0 0 0 0 0 0 0 sum_p sum_n vb_tap vdd h2_gnd tap_dac
vmoff off_gnd 0 0
xoff vdd 0 0 0 0 0 0 0 0 sum_p sum_n vb_tap vdd off_gnd tap_dac

* second summer of the path as a gate load on the CTLE
xsum_o eq_p eq_n sum_o_p sum_o_n vb_sum vdd 0 summer

.control
set num_threads=1

* Codes at zero, then h1 over a sweep of codes. A bit that cannot keep its
* density when it is switched off moves the tap's current with the code, and
* the worst of such a tap can lie at a mid code.
let worst = 0
let h1_worst = 0
let margin_min = 1
let margin_code = 0
let steps = vector(64)
let lsb = 0
let carry_15_16 = 0
let carry_31_32 = 0
let carry_47_48 = 0
let dnl_max = 0
let tap_low = 1
let tap_high = 0
let tap_sum = 0
let tap_neg = 0
let tap_zero = 0
let tap_pos = 0
let swept_min = 1
foreach code 0 8 15 16 24 31 32 40 47 48 56 63
  if $code > 0
    let high = v(vdd)
    let bits = $code
    foreach bit 0 1 2 3 4 5
      let level = high*(bits - 2*floor(bits/2))
      alter vh1b$bit dc = $&level
      let bits = floor(bits/2)
    end
  end
  op

  * Unit sources of the three DACs against their own saturation voltage. A
  * source whose vdssat cannot be read counts as -1 V, so a renamed device
  * fails the row instead of dropping out of it.
  foreach dac h1 h2 off
    foreach bit 0 1 2 3 4 5
      let margin = -1
      let margin = v(x{$dac}.src$bit) - @n.x{$dac}.ns{$bit}[vdssat]
      if margin < margin_min
        let margin_min = margin
        let margin_code = $code
      end
    end
  end
  let steps[$code] = i(vmh1p) - i(vmh1n)

  * the carry codes only feed the steps below
  if $code = 15
    continue
  end
  if $code = 31
    continue
  end
  if $code = 47
    continue
  end
  let vd = v(vdd)
  let load_target = 0.26*vd/(rsum*rf)
  let ctle_target = 0.26*vd/(rctle*rf)
  let main_target = 2*load_target*share_main
  let tap_target = 2*load_target*share_tap

  let ctle_err = 100*(i(vmctle)/2/ctle_target - 1)
  let main_err = 100*(i(vmsum)/main_target - 1)
  let h1_err = 100*(i(vmh1)/tap_target - 1)
  let h2_err = 100*(i(vmh2)/tap_target - 1)
  let off_err = 100*(i(vmoff)/tap_target - 1)
  let load_err = 100*(i(vmload)/2/load_target - 1)
  let cm = (v(sum_p) + v(sum_n))/2
  let cm_ref_mv = 1e3*(cm - v(vcm_ref))

  if $code = 0
    let ctle_ma = 1e3*i(vmctle)/2
    let ctle_target_ma = 1e3*ctle_target
    let main_ma = 1e3*i(vmsum)
    let main_target_ma = 1e3*main_target
    let tap_ma = 1e3*i(vmh1)
    let tap_target_ma = 1e3*tap_target
    let bias_ua = 1e6*i(vmbias)
    let ctle_cm = (v(eq_p) + v(eq_n))/2
    let vcm_ref_v = v(vcm_ref)
    echo "ctle_tail_ma = $&ctle_ma"
    echo "ctle_target_ma = $&ctle_target_ma"
    echo "ctle_tail_err_pct = $&ctle_err"
    echo "summer_tail_ma = $&main_ma"
    echo "summer_target_ma = $&main_target_ma"
    echo "summer_tail_err_pct = $&main_err"
    echo "tap_ma = $&tap_ma"
    echo "tap_target_ma = $&tap_target_ma"
    echo "tap_h1_err_pct = $&h1_err"
    echo "tap_h2_err_pct = $&h2_err"
    echo "tap_offset_err_pct = $&off_err"
    echo "summer_load_err_pct = $&load_err"
    echo "ctle_cm_v = $&ctle_cm"
    echo "summer_cm_v = $&cm"
    echo "vcm_ref_v = $&vcm_ref_v"
    echo "summer_cm_minus_vcm_ref_mv = $&cm_ref_mv"
    echo "bias_supply_ua = $&bias_ua"
  end
  if abs(h1_err) > h1_worst
    let h1_worst = abs(h1_err)
  end
  if $code = 63
    echo "tap_h1_full_err_pct = $&h1_err"
    echo "summer_load_h1_full_err_pct = $&load_err"
    echo "summer_cm_h1_full_minus_vcm_ref_mv = $&cm_ref_mv"
  end

  foreach err ctle_err main_err h1_err h2_err off_err load_err
    if abs($err) > worst
      let worst = abs($err)
    end
  end
end
echo "tap_h1_code_err_max_pct = $&h1_worst"
echo "tail_error_max_pct = $&worst"

* Differential step of the h1 tap at each carry against the mean step
let lsb = (steps[63] - steps[0])/63
let carry_15_16 = (steps[16] - steps[15])/lsb
let carry_31_32 = (steps[32] - steps[31])/lsb
let carry_47_48 = (steps[48] - steps[47])/lsb
foreach carry carry_15_16 carry_31_32 carry_47_48
  if abs($carry - 1) > dnl_max
    let dnl_max = abs($carry - 1)
  end
end
let lsb_ua = 1e6*lsb
echo "tap_lsb_ua = $&lsb_ua"
echo "tap_carry_15_16_lsb = $&carry_15_16"
echo "tap_carry_31_32_lsb = $&carry_31_32"
echo "tap_carry_47_48_lsb = $&carry_47_48"
echo "tap_carry_dnl_max_lsb = $&dnl_max"

* h1 at full scale over +-0.3 V of summer input, which moves the summer
* output under the tap's steering pairs
foreach vin -0.3 -0.15 0 0.15 0.3
  let half = $vin/2
  alter vin_p dc = $&half
  alter vin_n dc = $&half
  op
  let tap = i(vmh1)
  let tap_sum = tap_sum + tap
  if tap < tap_low
    let tap_low = tap
  end
  if tap > tap_high
    let tap_high = tap
  end
  if $vin = -0.3
    let tap_neg = tap
  end
  if $vin = 0
    let tap_zero = tap
  end
  if $vin = 0.3
    let tap_pos = tap
  end
  foreach bit 0 1 2 3 4 5
    let margin = -1
    let margin = v(xh1.src$bit) - v(h1_gnd) - @n.xh1.ns{$bit}[vdssat]
    if margin < swept_min
      let swept_min = margin
    end
  end
end
let spread = 100*(tap_high - tap_low)/(tap_sum/5)
let neg_pct = 100*(tap_neg/tap_zero - 1)
let pos_pct = 100*(tap_pos/tap_zero - 1)
let margin_mv = 1e3*margin_min
let swept_mv = 1e3*swept_min
echo "tap_h1_input_spread_pct = $&spread"
echo "tap_h1_input_neg_pct = $&neg_pct"
echo "tap_h1_input_pos_pct = $&pos_pct"
echo "tap_source_margin_min_mv = $&margin_mv"
echo "tap_source_margin_code = $&margin_code"
echo "tap_source_margin_swept_min_mv = $&swept_mv"
.endc

.end
