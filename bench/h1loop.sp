* sevrx h1loop: even and odd h1 feedback with skewed bench clocks

.param wires=1
.param ui=83.33p skew=4.17p
.param lv0=0 lv1=0 lv2=0 lv3=0
.param bias_sum=0 bias_tap=0 bias_ctle=0 bias_cm=0
.param amp_sum=0 amp_tap=0 amp_ctle=0
.include ../spice/h1_wires.sp

* Both paths of the lane from the clock legs to the h1 taps. hc0..hc5 is the
* h1 code of both summers, h2 and offset stay at zero.
.subckt loops ckp ckn eq_p eq_n hc0 hc1 hc2 hc3 hc4 hc5 vb_sum vb_tap vcm_ref vdd vss

* clocks
xclk ckp ckn ck_e ck_o vdd vss clkbuf

* slicers at trim code 32, the centre
* even path
xsume eq_p eq_n sum_e_p sum_e_n vb_sum vdd vss summer
xh1e qo_h1 qo_h1b hc0 hc1 hc2 hc3 hc4 hc5 vss sum_e_p sum_e_n vb_tap vdd vss tap_dac
xh2e qe qeb vss vss vss vss vss vss vss sum_e_p sum_e_n vb_tap vdd vss tap_dac
xofe vdd vss vss vss vss vss vss vss vss sum_e_p sum_e_n vb_tap vdd vss tap_dac
xsde sum_e_p sum_e_n vcm_ref vcm_ref vss vss vss vss vss vdd ck_e dse_b dre_b vdd vss slicer
xlde dse_b dre_b qe_h1 qe_h1b qe qeb vdd vss sr_latch
xsee sum_e_p sum_e_n vcm_ref vcm_ref vss vss vss vss vss vdd ck_e ese_b ere_b vdd vss slicer
xlee ese_b ere_b eeh1 eeh1b ee eeb vdd vss sr_latch

* odd path
xsumo eq_p eq_n sum_o_p sum_o_n vb_sum vdd vss summer
xh1o qe_h1 qe_h1b hc0 hc1 hc2 hc3 hc4 hc5 vss sum_o_p sum_o_n vb_tap vdd vss tap_dac
xh2o qo qob vss vss vss vss vss vss vss sum_o_p sum_o_n vb_tap vdd vss tap_dac
xofo vdd vss vss vss vss vss vss vss vss sum_o_p sum_o_n vb_tap vdd vss tap_dac
xsdo sum_o_p sum_o_n vcm_ref vcm_ref vss vss vss vss vss vdd ck_o dso_b dro_b vdd vss slicer
xldo dso_b dro_b qo_h1 qo_h1b qo qob vdd vss sr_latch
xseo sum_o_p sum_o_n vcm_ref vcm_ref vss vss vss vss vss vdd ck_o eso_b ero_b vdd vss slicer
xleo eso_b ero_b eoh1 eoh1b eo eob vdd vss sr_latch

* h1 wires across to the other path
xwires qe_h1 qe_h1b qo_h1 qo_h1b vss h1_wires

* error latch h1 outputs drive only their wire
ceeh1 eeh1 vss {2f*cfac}
ceeh1b eeh1b vss {2f*cfac}
ceoh1 eoh1 vss {2f*cfac}
ceoh1b eoh1b vss {2f*cfac}

* local nets
ceqp eq_p vss {0.5f*cfac}
ceqn eq_n vss {0.5f*cfac}
ccke ck_e vss {0.5f*cfac}
ccko ck_o vss {0.5f*cfac}
cdse dse_b vss {0.15f*cfac}
cdre dre_b vss {0.15f*cfac}
cese ese_b vss {0.15f*cfac}
cere ere_b vss {0.15f*cfac}
cdso dso_b vss {0.15f*cfac}
cdro dro_b vss {0.15f*cfac}
ceso eso_b vss {0.15f*cfac}
cero ero_b vss {0.15f*cfac}
cqe qe vss {0.15f*cfac}
cqeb qeb vss {0.15f*cfac}
cqo qo vss {0.15f*cfac}
cqob qob vss {0.15f*cfac}
cee ee vss {0.15f*cfac}
ceeb eeb vss {0.15f*cfac}
ceo eo vss {0.15f*cfac}
ceob eob vss {0.15f*cfac}
.ends loops

* The loops have their own supply, which is held at zero while the replica
* is swept, so that the sweep solves the replica and the bias cells alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* one bias cell for each copy of the loops, as in the lane
irefa vdd irefa 100u
xbiasa irefa vb_ctle_a vb_sum_a vb_tap_a vcm_a vdd 0 bias
irefb vdd irefb 100u
xbiasb irefb vb_ctle_b vb_sum_b vb_tap_b vcm_b vdd 0 bias

* bench clock, leg n is the complement of leg p and 5% of a UI late
vckp ckp_s 0 pulse(0 {vdd} 100p 15p 15p {ui-15p} {2*ui})
vckn ckn_s 0 pulse({vdd} 0 {100p+skew} 15p 15p {ui-15p} {2*ui})

* Input levels make the slicer see +-8 mV once the other path's h1 has
* landed. The pattern ++-- toggles each path's decision at every sample, and
* every change is placed half a UI before the next sample.
vxp xp 0 pwl(0 {0.74*vdd+lv2/2} 3p {0.74*vdd+lv2/2} 13p {0.74*vdd+lv3/2} 86.3p {0.74*vdd+lv3/2}
+ 96.3p {0.74*vdd+lv0/2} 169.7p {0.74*vdd+lv0/2} 179.7p {0.74*vdd+lv1/2} 253p {0.74*vdd+lv1/2}
+ 263p {0.74*vdd+lv2/2} 333.33p {0.74*vdd+lv2/2}) r=0
vxn xn 0 pwl(0 {0.74*vdd-lv2/2} 3p {0.74*vdd-lv2/2} 13p {0.74*vdd-lv3/2} 86.3p {0.74*vdd-lv3/2}
+ 96.3p {0.74*vdd-lv0/2} 169.7p {0.74*vdd-lv0/2} 179.7p {0.74*vdd-lv1/2} 253p {0.74*vdd-lv1/2}
+ 263p {0.74*vdd-lv2/2} 333.33p {0.74*vdd-lv2/2}) r=0

* Loop under test with h1 at full scale, and a twin with h1 at zero. The
* twin sees the same input, so the difference of the two summer outputs is
* the h1 step alone.
rcka ckp_s cka_p {50*rfac}
rckan ckn_s cka_n {50*rfac}
rxa xp eqa_p {120*rfac}
rxan xn eqa_n {120*rfac}
xa cka_p cka_n eqa_p eqa_n vdd vdd vdd vdd vdd vdd vb_sum_a vb_tap_a vcm_a vddl 0 loops

rckb ckp_s ckb_p {50*rfac}
rckbn ckn_s ckb_n {50*rfac}
rxb xp eqb_p {120*rfac}
rxbn xn eqb_n {120*rfac}
xb ckb_p ckb_n eqb_p eqb_n 0 0 0 0 0 0 vb_sum_b vb_tap_b vcm_b vddl 0 loops

* replica summer for the input levels on the lines of xbiasa, swept as
* cal_p - cal_n = 2 v(vcal) about the input level of the loops
vcalcm cal_cm 0 {0.74*vdd}
vcal cal_p cal_cm 0
ecaln cal_n cal_cm cal_p cal_cm -1
xcal cal_p cal_n cal_op cal_on vb_sum_a vdd 0 summer
xcalh1 vdd 0 vdd vdd vdd vdd vdd vdd 0 cal_op cal_on vb_tap_a vdd 0 tap_dac
xcalh2 vdd 0 0 0 0 0 0 0 0 cal_op cal_on vb_tap_a vdd 0 tap_dac
xcalof vdd 0 0 0 0 0 0 0 0 cal_op cal_on vb_tap_a vdd 0 tap_dac

* The transient starts with uic, because the operating point of the loops
* stalls in gmin and source stepping at 0 C. Each latch starts with its last
* decision of the pattern (in xb, the decision without h1), the odd slicers
* start latched because ck_o is high, and the bias lines and vcm_ref start at
* the operating point of the sweep, and so do the outputs of the first
* stages of the replica amplifiers. From zero those would hold each second
* stage fully on, and the lines would take nanoseconds to come back.
.ic v(cka_n)={vdd} v(ckb_n)={vdd}
.ic v(xa.xclk.even1)={vdd} v(xa.xclk.even3)={vdd} v(xa.ck_e)=0
.ic v(xa.xclk.odd2)={vdd} v(xa.ck_o)={vdd}
.ic v(xb.xclk.even1)={vdd} v(xb.xclk.even3)={vdd} v(xb.ck_e)=0
.ic v(xb.xclk.odd2)={vdd} v(xb.ck_o)={vdd}
.ic v(vb_sum_a)={bias_sum} v(vb_tap_a)={bias_tap} v(vb_ctle_a)={bias_ctle} v(vcm_a)={bias_cm}
.ic v(vb_sum_b)={bias_sum} v(vb_tap_b)={bias_tap} v(vb_ctle_b)={bias_ctle} v(vcm_b)={bias_cm}
.ic v(xbiasa.sum_amp)={amp_sum} v(xbiasa.tap_amp)={amp_tap} v(xbiasa.ctle_amp)={amp_ctle}
.ic v(xbiasb.sum_amp)={amp_sum} v(xbiasb.tap_amp)={amp_tap} v(xbiasb.ctle_amp)={amp_ctle}
.ic v(xa.dso_b)={vdd} v(xa.dro_b)=0 v(xa.eso_b)={vdd} v(xa.ero_b)=0
.ic v(xa.xldo.q_int)=0 v(xa.xldo.qb_int)={vdd} v(xa.xleo.q_int)=0 v(xa.xleo.qb_int)={vdd}
.ic v(xa.xlde.q_int)=0 v(xa.xlde.qb_int)={vdd} v(xa.xlee.q_int)=0 v(xa.xlee.qb_int)={vdd}
.ic v(xb.dso_b)={vdd} v(xb.dro_b)=0 v(xb.eso_b)={vdd} v(xb.ero_b)=0
.ic v(xb.xldo.q_int)=0 v(xb.xldo.qb_int)={vdd} v(xb.xleo.q_int)=0 v(xb.xleo.qb_int)={vdd}
.ic v(xb.xlde.q_int)={vdd} v(xb.xlde.qb_int)=0 v(xb.xlee.q_int)={vdd} v(xb.xlee.qb_int)=0

.control
set num_threads=1

* Input levels and bias for this corner. The main pair compresses at these
* levels, so they are read off a sweep of the replica.
alter vddl dc = 0
dc vcal 0 0.1 1m
let out = v(cal_op)-v(cal_on)
let level = v(cal_p)-v(cal_n)
let h1 = -out[0]
let half = v(vdd)[0]/2
let sum_bias = v(vb_sum_a)[0]
let tap_bias = v(vb_tap_a)[0]
let ctle_bias = v(vb_ctle_a)[0]
let cm_bias = v(vcm_a)[0]
let sum_amp = v(xbiasa.sum_amp)[0]
let tap_amp = v(xbiasa.tap_amp)[0]
let ctle_amp = v(xbiasa.ctle_amp)[0]
set h1 = $&h1
set half = $&half
echo "h1_tap_v = $&h1"
meas dc below find level when out=-0.008
meas dc above find level when out=0.008
let l0 = -below
let l1 = above
let l2 = below
let l3 = -above
alterparam lv0 = $&l0
alterparam lv1 = $&l1
alterparam lv2 = $&l2
alterparam lv3 = $&l3
alterparam bias_sum = $&sum_bias
alterparam bias_tap = $&tap_bias
alterparam bias_ctle = $&ctle_bias
alterparam bias_cm = $&cm_bias
alterparam amp_sum = $&sum_amp
alterparam amp_tap = $&tap_amp
alterparam amp_ctle = $&ctle_amp
echo "vcm_ref_v = $&cm_bias"

* The reset also restores vddl. A maximum step of 2 ps moves the 90% crossing
* by well under a picosecond against 1 ps.
foreach load 1 2
  alterparam wires = $load
  reset
  tran 1p 760p 0 2p uic

  * even decision to the odd summer
  let step_o = v(xa.sum_o_p)-v(xa.sum_o_n)-v(xb.sum_o_p)+v(xb.sum_o_n)
  meas tran tce when v(xa.ck_e)=$half rise=1 from=430p
  let t_a = tce+150p
  meas tran so0 find step_o at=$&tce
  meas tran so1 find step_o at=$&t_a
  let th_o = so0+0.9*(so1-so0)
  meas tran t90o when step_o=$&th_o cross=1 from=$&tce
  meas tran tcon when v(xa.ck_o)=$half rise=1 from=$&tce

  * odd decision to the even summer
  let step_e = v(xa.sum_e_p)-v(xa.sum_e_n)-v(xb.sum_e_p)+v(xb.sum_e_n)
  let t_b = tcon+150p
  meas tran se0 find step_e at=$&tcon
  meas tran se1 find step_e at=$&t_b
  let th_e = se0+0.9*(se1-se0)
  meas tran t90e when step_e=$&th_e cross=1 from=$&tcon
  meas tran tcen when v(xa.ck_e)=$half rise=1 from=$&tcon

  let delay_eo = (t90o-tce)*1e12
  let delay_oe = (t90e-tcon)*1e12
  let slack_eo = (tcon-t90o)*1e12
  let slack_oe = (tcen-t90e)*1e12
  let delay = delay_eo
  if delay_oe > delay_eo
    let delay = delay_oe
  end
  let slack = slack_eo
  if slack_oe < slack_eo
    let slack = slack_oe
  end

  * a path whose decision did not toggle has no step to time
  if abs(so1-so0) < $h1
    let delay = 999
    let slack = -999
  end
  if abs(se1-se0) < $h1
    let delay = 999
    let slack = -999
  end

  if $load = 1
    let cm_e = (v(xa.sum_e_p)+v(xa.sum_e_n))/2
    let cm_o = (v(xa.sum_o_p)+v(xa.sum_o_n))/2
    meas tran cm_summer_e_v avg cm_e from=$&tce to=$&tcen
    meas tran cm_summer_o_v avg cm_o from=$&tce to=$&tcen
    let step_o_mv = (so1-so0)*1e3
    let step_e_mv = (se1-se0)*1e3
    echo "step_eo_mv = $&step_o_mv"
    echo "step_oe_mv = $&step_e_mv"
    echo "delay_eo_ps = $&delay_eo"
    echo "delay_oe_ps = $&delay_oe"
    echo "slack_eo_ps = $&slack_eo"
    echo "slack_oe_ps = $&slack_oe"
    echo "delay_ps = $&delay"
    echo "slack_ps = $&slack"
  else
    echo "delay_wires2x_ps = $&delay"
    echo "slack_wires2x_ps = $&slack"
  end
end
.endc

.end
