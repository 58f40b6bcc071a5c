sevrx datasheet
===============

sevrx is a 12 Gb/s NRZ half-rate receiver slice on ASAP7 low-threshold
FinFETs at 0.7 V. The lane takes a differential signal from its pad through a
50 ohm termination, one CTLE stage and two interleaved sampling paths, each with
its own summer, h1 and h2 taps, offset DAC, data slicer and error slicer, and
delivers 8-bit data and error words at 1.5 GHz. The logic widens them to 32
bits at 375 MHz and trains every code.

Every figure on this page comes from one run, the ``signoff run
signoff/sevrx.toml`` of ``.ci/run`` on a clean clone of commit 04875d2, unless
its section names another. That is CI's signoff run and not a release run,
because a release run cannot pass while ``signoff/pending`` holds rows. It
simulates the schematics before layout (no extracted layout exists), with
estimated wire loads, 0.15 fF on every local net and the source and drain
junction areas of every device (``doc/corners.rst``). A lane figure is a
transistor transient of 127 compared bits, with no device noise, and proves
no error rate. A model figure is an estimate from the bit model, whose
parameters come from block simulations of the schematics at the same corner,
with the noise in its table and 0.5 ps rms of random jitter at the sampling
clock.

Sign-off
--------

CI's signoff run on commit 04875d2 ended with the line ``SIGNOFF OPEN sevrx
(not signed off): 2 passed; open: spec; not applicable: logic, liberty,
arcs, reference, rebuilt, goals``, and ``.ci/run`` exited with 0. Its spec
check passed 34 of 35 rows, ``bias_tails`` among them, and its faults check
caught 4 of 4 planted faults. The one row that failed is our own
``tap_source_margin`` (-29.6 mV at ss_hot against at least 50 mV, and under
50 mV at tt and ss_cold as well). It stands in ``signoff/pending``, so the
spec check is open and not failed. The run left these pending rows open:

* ``flow``, the flow's CPU time and cell count against the plan,
* ``ci_budget``, the CPU time of CI,
* ``crossed_bias_tails``, our own row for the bias tails at ss_hot_rc08, the
  one crossing of ``bench/corners/crossed.toml`` that attempt 7 did not bring
  within 5%, which the run does not judge,
* ``sevrx:spec:tap_source_margin``, the row that failed above.

The last whole ``.ci/run``, on a clean clone of commit 8005171, whose code
differs from 04875d2 only in the offset bench's start from a Sparse operating
point (``doc/failures/offset_operating_point.rst``), printed every figure of its
spec check the same to the last digit and ended with the same line, faults
4 of 4 included. So did the whole run on a clean clone of 9ec3065, whose
circuits and code are those of 8005171 again.

The whole of ``.ci/run`` on 04875d2 took 247 CPU minutes, user and system
time together, and 61 minutes of wall time while ``make crossed`` ran beside
it on four cores. The run on 8005171, alone on eight cores, took 249 CPU
minutes and 49.5 minutes, and the run on 9ec3065 275 CPU minutes and
56.2 minutes (``doc/failures/ci_budget.rst``).

Operating conditions
--------------------

======= ======= ======= ===== ==== ====
Corner  Process vdd (V) T (C) rfac cfac
======= ======= ======= ===== ==== ====
tt      tt      0.700   25    1.0  1.0
ss_hot  ss      0.665   100   1.2  1.2
ss_cold ss      0.665   0     1.2  1.2
ff_cold ff      0.735   0     0.8  0.8
======= ======= ======= ===== ==== ====

rfac and cfac scale every on-die resistor and capacitor, wire loads included.
The crossings of process and passives that these corners leave out are run
one bench at a time from ``bench/corners/crossed.toml``, and their figures are
in ``doc/corners.rst``.

Lane ports
----------

=========================== ========= ==========================================================
Port                        Direction Function
=========================== ========= ==========================================================
pad_p, pad_n                in        receive pads, AC coupled by 10 nF in the channel
cki_p, cki_n                in        6 GHz bench clock legs; the odd leg lags the complement of
                                      the even leg by 5% of a UI
iref                        in        100 uA bias current
rst                         in        resets the dividers and the demux
cal                         in        isolates the CTLE from the pad and shorts its input
h1c*, h2c*, oc* and signs   in        per path h1, h2 and offset codes, 6 bits and a sign
lc0..lc6, pol               in        per path error level and its polarity
td0..td5, te0..te5          in        per path data and error slicer trims, 32 is the centre
d0..d7, e0..e7              out       data and error words, d0 oldest, even bits from the even
                                      path, launched on the falling edge of clk_word
clk_word                    out       1.5 GHz word clock
vdd, vss                    supply
=========================== ========= ==========================================================

Channel
-------

Every lane, model and input figure on this page is taken through channel3,
our own model of a board trace and connector with an aggressor lane on each
side of the victim (``sevrx/channel.py``). Each leg is an RLGC ladder with
skin and dielectric branches, then a lossless line for the 600 ps bulk delay
and a 10 nF coupling capacitor, and the adjacent legs of neighbouring lanes are
coupled. It is a bench model and not part of the IP, and it follows no
standard's channel. The far-end transmitter is also a bench model (500 mVppd,
20 ps edges, 50 ohm per leg).

============================================ ========
Figure (bench model, 6 GHz)                  Value
============================================ ========
through loss, SDD21                          15.00 dB
far-end crosstalk of a1 and of a2            45.00 dB
crosstalk below the through path, each       30.00 dB
============================================ ========

.. image:: channel_loss.png

The channel's figures and plot come from an ngspice ``.ac`` run of
``bench/channel.sp``, drawn by ``python3 -m sevrx.plot_channel`` on commit
5ed8385, and are not part of the sign-off run. The channel has not changed
since.

Lane results
------------

The lane bench (``python3 -m sevrx.lane`` under ``signoff``) first runs the
same steps as the model bench at its corner: it characterises the blocks,
builds the bit model and lets the RTL, in Verilator, train the model from
reset. It then runs the whole transistor lane on the codes that the RTL
trained, with PRBS7 on the victim and PRBS7 and PRBS9 on the two aggressors
of the coupled channel (15 dB loss and 30 dB crosstalk margin at 6 GHz). It
sends 143 bits, leaves out the first 16 as start-up bits and compares 127
with the bits sent once the latency has been measured. Every error-slicer bit
whose sample lies more than 15 mV from its threshold is checked against the
sampled summer output. Each path's polarity is set by the bench (+L on the
even path, -L on the odd one), so both threshold polarities are checked in
every run. The lane runs at a 3 ps maximum time step.

================================ ========= ========= ========= ========= =====================
Figure (lane)                    tt        ss_hot    ss_cold   ff_cold   Limit
================================ ========= ========= ========= ========= =====================
bit errors, data and error path  0         0         0         0         0
bits compared                    127       127       127       127       at least 127
error-slicer bits checked        69        69        68        68
of them on the threshold's side  1         1         0         0
latency, pad to word (bits)      26.0      26.2      26.1      25.9
eye height at the slicer input   197 mV    165 mV    198 mV    197 mV    40 mVppd at ss
eye width at the slicer input    0.88 UI   0.87 UI   0.88 UI   0.89 UI
model eye, same bits and codes   174 mV    153 mV    189 mV    177 mV
model against transistors        12.4%     7.3%      6.2%      10.4%     at most 20%
energy per bit, VDD              0.583 pJ  0.445 pJ  0.443 pJ  0.793 pJ  at most 1.2 pJ at tt
summer output common mode        0.517 V   0.490 V   0.490 V   0.543 V
h1 code, even / odd              11 / 10   17 / 15   10 / 8    10 / 8
h2 code, even / odd              -3 / -3   -3 / -2   0 / -1    -4 / -4
level code, even / odd           64 / 64   59 / 60   72 / 72   61 / 61
offset code, even / odd          0 / 0     1 / 0     0 / 0     0 / 0
trims, data and error            32        32        32        32
sampling instant after launch    794 ps    798 ps    793 ps    791 ps
clock insertion to the slicers   23.3 ps   30.2 ps   28.3 ps   18.9 ps
CPU time of the bench            798 s     774 s     799 s     812 s
================================ ========= ========= ========= ========= =====================

The eye height is the inner eye of the differential summer output, sampled at
each path's own clock edge at the slicers plus the slicer's aperture, worse
path. The eye width is the span of sampling offsets over which the same eye
stays open (see the layout step below). The model eye is the bit model's
noiseless summer output with the same victim and aggressor bits, the same
codes and each path's sampling instant as measured in the lane. The energy
integrates the lane's VDD current over the compared bits, clock buffers and
demux included. The bench draws the 100 uA of iref from the same supply, so
iref is included too (about 6 fJ a bit at tt). The bench clock drivers are
not. The summer common mode is the time average over the compared bits. The
trims stay at their centre because the schematic has no mismatch. Few
error-slicer bits fall on the threshold's own side of zero outside the 15 mV
margin, because L sits close to the main cursor, so the error threshold is
measured on its own by the threshold bench below.

.. image:: eye_tt.png

.. image:: eye_ss_hot.png

Slicer inputs at tt and at ss_hot, the slow corner with the smaller eye, drawn
by ``python3 -m sevrx.plot_eye`` and ``make eye_ss_hot`` from the lane run
folders of CI's signoff run on 04875d2 (schematic, 127 bits compared).

Bit model
---------

The model bench (``python3 -m sevrx.model_bench``) characterises the blocks
at its corner on the lane's own netlists and bias cell: the step response of
the victim and of each aggressor through the transmitter, channel, pad,
termination, CTLE and both summers, every DAC's LSB and direction, each
path's clock insertion and the slicer aperture, the share of the h1 step
settled at the other path's sampling instant, the CTLE and summer noise from
``.noise`` and the StrongARM noise estimated from its integration phase. The
RTL then trains the model from reset, and the statistical eye convolves the
ISI and crosstalk distributions with the noise and 0.5 ps rms of random
jitter. Every eye figure below is an estimate at an error rate of 1e-12, worse
path, with both aggressors and the even/odd skew. The equations are in
``model.rst``.

=================================== ======== ======== ======== ======== =====================
Figure (model)                      tt       ss_hot   ss_cold  ff_cold  Limit
=================================== ======== ======== ======== ======== =====================
eye height at 1e-12                 140 mV   110 mV   159 mV   144 mV   at least 30 mVppd
eye width at 1e-12                  0.77 UI  0.71 UI  0.81 UI  0.77 UI  at least 0.2 UI
noise at the slicer input (rms)     3.2 mV   3.8 mV   2.9 mV   3.1 mV   stated
random jitter assumed (rms)         0.5 ps   0.5 ps   0.5 ps   0.5 ps   stated
training from reset                 6.9 us   6.9 us   5.6 us   5.6 us   at most 200 us
core cycles of training             2594     2594     2082     2082
eye height at 14 Gb/s               120 mV   90 mV    142 mV   123 mV   stretch, 30 mVppd
eye width at 14 Gb/s                0.73 UI  0.66 UI  0.78 UI  0.73 UI  stretch, 0.2 UI
h1 settled at 14 Gb/s, worse path   0.999    1.009    1.008    0.995
worst eye, per-path taps            128 mV   98 mV    145 mV   131 mV   printed only
worst eye, one shared tap set       109 mV   86 mV    127 mV   115 mV   printed only
CPU time of the bench               232 s    237 s    241 s    236 s
=================================== ======== ======== ======== ======== =====================

Most of the noise is the StrongARM estimate, which counts every device that
integrates onto the slicer's internal nodes with a noise factor of 1.

At the stretch rate of 14 Gb/s the lane runs with a 71.4 ps UI and the skew
stays at 5% of a UI. Only the clocked loop depends on the rate, so the
characterisation's loop run goes on at 7 GHz after its 6 GHz part, and the
clock insertion, the h1 settling at each path's instant and the slicers'
integration time are read again from that part. The step responses, the DAC
steps and the aperture are shared with the lane rate. The RTL then trains the
model at 14 Gb/s from reset (its core clock becomes 437.5 MHz).

The last two rows compare the lane's own per-path loops with the usual
half-rate design, in which both paths share one h1, h2, error level and
offset, adapted by sign-sign LMS on the error of both paths together, while
each slicer keeps its own trim. Both are trained from reset by the logic's
Python twin, which is bit-exact with the RTL on codes, over 16 lanes whose
paths differ in gain, offset and sampling instant: the eight corners of the
box (±10% gain, ±10% of the main cursor, ±5% of a UI) and eight uniform draws
inside it from seeds 1 to 8. Each difference is split evenly between the
paths, and the offset appears only with cal released, as a tap DAC imbalance
would, so only O can take it out. The height there is twice the smaller half
of the worse path, the eye around the data slicer's own threshold, and the
worst lane of each corner is in ``spreads.json`` in the model bench's run
folder. The shared set loses most where the gain and skew differences add up,
and it also keeps both offsets.

.. image:: training_tt.png

Codes of both paths while the RTL trains the bit model at tt, drawn by
``python3 -m sevrx.plot_training`` from ``training.json`` of the model
bench's run at tt in CI's signoff run on 04875d2 (model, trained by the RTL).

.. image:: stateye_tt.png

Statistical eye and bathtub at tt (model, 3.24 mV rms noise and
0.5 ps rms jitter), drawn by ``make stateye`` from ``bench/logic/params_tt.json``
on the codes that the RTL trains on it. That file is the characterisation of
``make params`` on commit 641c866, whose circuits are those of 04875d2, and
its eye (140.4 mV and 0.768 UI) is that of the model bench at tt above. The
eye panels are contours of equal error ratio against the voltage at the
summer output and the sampling phase, and the 1e-12 contour at phase zero is
the eye of the table. The bathtub is the error ratio at the data slicer's
own switching point.

Block results
-------------

The input bench drives a 100 ohm differential port into ``rx_pad``,
``rx_term`` and the CTLE loaded by both summers, as in the lane. The ctle
bench feeds the same front end from a 50 ohm per leg source through the
coupling capacitors. The h1loop bench builds both paths with the skewed bench
clock, h1 at full scale and 8 mV at the slicer inputs, and measures the worse
direction, at the drawn wire loads and with them doubled. Every one of them
biases its CML stages from the bias cell. The ctle and h1loop rows hold at
the slow corners only, so the run simulates those there.

============================= ======== ======== ======== ======== ==============
Figure                        tt       ss_hot   ss_cold  ff_cold  Limit
============================= ======== ======== ======== ======== ==============
return loss, 10 MHz to 6 GHz  15.7 dB  13.1 dB  13.0 dB  15.6 dB  at least 10 dB
cal feedthrough (mV)          0.0001   0.013    0.00002  0.000007 at most 12 mV
CTLE boost at 6 GHz                    8.64 dB  8.66 dB           at least 6 dB
CTLE boost, passives at 0.8            6.11 dB  6.07 dB           at least 6 dB
CTLE DC gain                           -3.1 dB  -1.7 dB
termination common mode                0.492 V  0.492 V
CTLE output common mode                0.491 V  0.492 V
h1 loop delay                          70.1 ps  64.4 ps           at most 83 ps
h1 loop slack                          9.6 ps   15.3 ps           at least 0 ps
h1 loop delay, wires x2                77.9 ps  71.7 ps           stretch, 83 ps
h1 loop slack, wires x2                1.8 ps   7.9 ps
============================= ======== ======== ======== ======== ==============

The cal feedthrough is the differential signal left at the CTLE gates with cal
asserted while 500 mVppd arrives at the pad. The CTLE's source degeneration is
a 24-fin triode device with two MOS capacitors, which do not follow the spread
of the resistors and capacitors, so the boost holds 6 dB at the slow corners
with every passive at 0.8 (``doc/failures/ctle_low_passives.rst``). With
the CTLE tail now at its target at ss_hot, that boost is 0.3 dB lower than
in the release run on 672048d and keeps only 0.11 and 0.07 dB over its
limit (``doc/failures/crossed_bias_tails.rst``, attempt 7). The DC gain is
read from the ctle bench's log, where ngspice's ``meas`` prints it.

Bias and error threshold
------------------------

Each bias line has its own replica of its stage, with the tail copy at the
tail's own drain voltage, and a two-stage amplifier sets the line, so each
tail holds its share of 0.26 vdd across its load. Each bit of a tap DAC has
its own steering, crossed and split pairs scaled to its units, so its tail
sits alike whichever way it is switched, and the tap replica copies the two
largest bits (``doc/blocks.rst``).

The bias bench loads the cell with a CTLE and a summer with its three tap
DACs. It steps the h1 tap through codes 0 to 56 in steps of 8 and 63 for the
tails, and through 15, 31 and 47 as well for the steps at the carries, which
are given in units of the mean step (full scale over 63). At every code it
reads each unit source of the three DACs, drain voltage less the saturation
voltage that BSIM-CMG gives the device (``vdssat``). It then holds h1 at full
scale and moves the summer input over ±0.3 V, which moves the summer output
under the tap's steering pairs, and reads the tap current and the sources
again. The supply current is that of the bias cell alone, and iref comes from
a separate source.

``thr_dac`` drives its ties from a follower of ``vcm_ref``, which holds its
level 0.0045 vdd under ``vcm_ref``, and each output carries 40 fF
(``doc/blocks.rst``). The threshold bench drives one path's summer input from
the bench with the clock running and the lane's own ``thr_dac``, with the
other path's ``thr_dac`` on the same ``vcm_ref`` as in the lane. It first
trims the error slicer as the logic does, with cal asserted, and then ramps
the summer output slowly across +L and -L at codes 40 and 64 in steps of
0.33 mV a clock. Near its switching point the slicer remembers its last
decision and alternates on a fixed input, so the switching point is taken as
the middle of the first and the last turn from 0 to 1, measured from the cal
zero (``doc/failures/error_threshold.rst``).

=============================================== ======== ======== ======== ======== ==============
Figure                                          tt       ss_hot   ss_cold  ff_cold  Limit
=============================================== ======== ======== ======== ======== ==============
worst tail against its target, h1 codes swept   0.46%    0.79%    0.60%    0.53%    at most 5%
CTLE tail against its target                    +0.30%   +0.79%   +0.24%   +0.09%
summer main tail against its target             +0.35%   +0.78%   +0.40%   +0.14%
h1 tap at full scale against its target         -0.46%   -0.67%   -0.60%   -0.53%
summer common mode less vcm_ref                 +0.4 mV  +0.9 mV  +0.5 mV  +0.3 mV
bias cell supply current (iref excluded)        396 uA   328 uA   325 uA   502 uA
tap source margin over vdssat, least            27.0 mV  -29.6 mV -0.6 mV  59.2 mV  at least 50 mV
same, h1 at full scale over ±0.3 V of input     17.4 mV  -36.8 mV -7.4 mV  47.2 mV
h1 tap spread over ±0.3 V of summer input       1.65%    2.84%    1.74%    1.44%
h1 tap at -0.3 V against 0 V                    -1.15%   -1.94%   -1.22%   -1.00%
h1 tap at +0.3 V against 0 V                    +0.50%   +0.88%   +0.52%   +0.43%
mean step of the h1 tap                         9.27 uA  7.29 uA  7.37 uA  12.14 uA
step at code 15 to 16                           1.38 LSB 1.72 LSB 1.51 LSB 1.28 LSB
step at code 31 to 32                           1.39 LSB 1.73 LSB 1.52 LSB 1.29 LSB
step at code 47 to 48                           1.40 LSB 1.74 LSB 1.53 LSB 1.30 LSB
worst DNL at the carries                        0.40 LSB 0.74 LSB 0.53 LSB 0.30 LSB
error-slicer switching point against L x LSB    1.31 mV  1.42 mV  0.92 mV  1.20 mV  at most 5 mV
error trim found at the cal zero                32       32       32       32
trimmed switching point at level 0              -0.25 mV -0.25 mV -0.24 mV -0.26 mV
mean of the +L and -L points, code 64           -0.88 mV -0.89 mV -0.68 mV -0.70 mV
threshold pair against L x LSB, code 64         +0.40%   +0.52%   +0.23%   +0.45%
level LSB of ``thr_dac``                        1.685 mV 1.598 mV 1.601 mV 1.769 mV
=============================================== ======== ======== ======== ======== ==============

The least source margin falls at code 63 at every corner. It is our own row
``tap_source_margin``, and it failed in this run at tt, ss_hot and ss_cold.
The row stands in ``signoff/pending``, so the spec check is left open rather
than failed. The sources keep 50 mV only at ff_cold, and at ss_hot those of
full scale work in triode, so the h1 tap follows the summer output (2.8%
over ±0.3 V). The steps at the carries are 1.3 to 1.7 LSB, so bits 0 to 3
together carry less than their share against bits 4 and 5. Attempt 8 of
``doc/failures/crossed_bias_tails.rst`` gave every corner 71 mV or more with
4-fin sources and slvt pairs, but the h1loop deck no longer toggled with it,
and slvt devices lie outside the lane's low-threshold devices, so it was not
kept. Attempt 9 switched three sources a bit at their gates, in 16-fin unit
cells, under pairs of 1.14 units a fin, and kept 75 mV or more at every
corner, but its code changes settled too slowly for the model bench, whose
tap steps came out 20% small, and a logic bench case failed, so it was not
kept either.

Slicer offset after trim
------------------------

Each slicer has a 6-bit trim on an auxiliary pair driven by two R-2R ladders,
code 32 the centre. The offset bench (``python3 -m sevrx.offset``,
``offset.rst``) gives every device of the front end, the bias cell, both
summers with their tap DACs and the four slicers its own threshold offset
(DELVTRAND, 10 mV sigma) from 8 fixed seeds. It runs the logic's trim with cal
asserted, as a bisection over the same codes, stepping O when a trim is pinned
at its rail. It then finds each slicer's residual through the path's own
offset DAC, with the taps at zero and at code 32, the taps' data held by the
bench. The residual of a data slicer after the offset loop is the difference
of its path's two residuals plus one O step.

=============================================== ============= ============= ============= ============= ==============
Figure (offset bench)                           tt            ss_hot        ss_cold       ff_cold       Limit
=============================================== ============= ============= ============= ============= ==============
worst residual after trim, every slicer         6.1 mV        4.2 mV        7.7 mV        6.4 mV        at most 12 mV
worst data slicer after the offset loop         4.8 mV        4.0 mV        3.7 mV        7.1 mV        at most 12 mV
seeds simulated                                 8             8             8             8             at least 8
trim reach, low / high (mV)                     -106/+104.5   -106.5/+104.5 -102.5/+100.5 -106/+104     ±80 mV
largest trim step                               4.0 mV        4.25 mV       4.5 mV        4.0 mV        at most 6 mV
trims that failed                               0             0             0             0
brackets left open                              0             1             0             0
largest shift of a cal zero, taps at code 32    4.9 mV        4.3 mV        5.1 mV        5.1 mV
clock cycles of the 8 seeds                     119           128           115           124
CPU time of the bench                           468 s         520 s         474 s         495 s
=============================================== ============= ============= ============= ============= ==============

The row ``offset_residual`` holds the larger of the first two rows, which
the bench prints as ``residual_mv``. A bracket left wider than 1.5 offset
LSBs is reported at its bound farther from the cal zero, so those residuals
are upper bounds. ``make offset_seeds OFFSET_CORNER=...`` runs the bench on
seeds 9 to 40 at one corner, locked or crossed (ss_hot unless named), and
``make crossed`` runs it on its own seeds at the six crossings and
ff_cold_rc12 with the other benches. Their figures are in ``offset.rst`` and
``corners.rst``.

Layout step: summer wire loads doubled
--------------------------------------

Nothing analog is drawn on ASAP7, so the estimated wire loads of the summers
stand in for layout. Each summer output carries 5 fF (C1 and C2 in the summer
schematic), and each of the four h1 feedback wires between the paths carries
2 fF (``spice/h1_wires.sp``, which the lane, the h1loop bench and the
characterisation all use). Both are scaled by cfac and by the parameter
``wires``. The layout step sets ``wires`` to 2, which doubles these loads and
nothing else.

The lane_wires2x bench (``python3 -m sevrx.lane --wires 2``) repeats the whole
lane bench with the doubled loads. The blocks are characterised with them, the
RTL trains the bit model built from that characterisation, and the transistor
lane runs on the codes that it found. Its row holds it to ss_hot and ss_cold
only. Eye width is taken from the same waveforms as eye height. The sampling
instants of each path are moved in 1 ps steps up to 0.75 UI either way, the
inner eye height is found at each offset, and the width is the span around the
nominal instant over which that height stays above zero. A transient of 127
bits has no noise or jitter, so this width is far wider than the model's
width at 1e-12.

=========================================== ======== ======== ======== ======== =============
Figure                                      ss_hot   ss_hot   ss_cold  ss_cold  Limit
                                            1x       2x       1x       2x
=========================================== ======== ======== ======== ======== =============
bit errors, data and error path             0        0        0        0        0
bits compared                               127      127      127      127
eye height at the slicer input              164.6 mV 164.0 mV 198.1 mV 195.3 mV 40 mVppd
eye width at the slicer input, worse path   0.868 UI 0.847 UI 0.881 UI 0.880 UI
model against lane on eye height            7.3%     10.0%    6.2%     6.6%     at most 20%
h1 codes, even and odd                      17, 15   16, 14   10, 8    10, 9
CPU time of the lane bench                  774 s    780 s    799 s    762 s
=========================================== ======== ======== ======== ======== =============

The h1 loop of the h1loop bench, at both loads, is in the block results above.
Doubling the loads adds 7.8 and 7.3 ps to the h1 loop and leaves 1.8 ps of
slack at ss_hot, so the h1 loop is the block that a layout must watch most
closely. The eye itself moves little, by 0.7 and 2.9 mV in height and 0.021
and 0.001 UI in width at ss_hot and ss_cold.

.. image:: margin_ss_hot.png

Eye height at ss_hot against the sampling offset, both paths, at the drawn
and the doubled wire loads, drawn by ``make margin`` from the ``margin.json``
files of the two ss_hot lane runs of CI's signoff run on 04875d2 (schematic,
127 bits compared).

The wire_load bench checks the step itself. It reads the capacitance of two
summer outputs and the four h1 wires from the imaginary part of each node's AC
admittance at ``wires`` 0, 1 and 2. The wire_step row requires that what
``wires`` 2 adds over ``wires`` 1 equals the 1x load within 2% on every net,
and a net with no 1x load counts as a 100% miss. The layout fault
(``tests/faults/layout_h1_wire_net.patch``) hangs one h1 wire load on the
wrong leg of its pair.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that ``signoff`` applies to a copy
of the project. The copy remakes its netlists and reruns the benches of the
named row at that row's corners, and the row must then fail. A bench that
stops without its figure does not count as a catch.

The faults check of CI's signoff run caught all four faults (4 of 4 items,
283 s). The layout fault gave a 100% miss on ``wire_step`` at every corner,
the pad capacitance a return loss of 1.08 dB at ss_cold, the logic fault
9 failed cases of the logic bench, and the summer load multiplier a model
eye of 15.0 mV at ss_hot.

Ten times the pad capacitance shunts the termination from about 1.4 GHz up.
The summer load multiplier leaves the bias replica setting the tails for the
drawn load, so the summer output common mode rises and the main cursor falls,
which the block rows do not see. The bit model is built from the step
response through the summer, so its eye shrinks with the gain, and the fault
is judged on ``model_eye_height_ss_hot``, which holds the model eye at ss_hot
alone and so costs one model run.

Logic
-----

The logic (``rtl/``) registers the 8-bit data and error words of the demux
into 32-bit words, runs the trim, adapt and check steps of training on the
375 MHz core clock and holds the codes. While cal is high it holds h1, h2
and L of both paths at zero, forced or not, so a forced code takes effect on
the first cycle of adapt (``doc/failures/forced_codes_in_cal.rst``). Its
registers are in ``registers.rst``, generated from ``rtl/registers.txt``.

The logic bench (``python3 -m sevrx.logic_bench``) runs 18 cases in Verilator
through cocotb with the loops closed around the bit model at the committed tt
characterisation, three of them with h1, h2 or L forced during the trims. It
runs the reset test and the clock-crossing check in Icarus, and proves six
properties of the training logic with SymbiYosys, ``cal_codes`` among them
(``proofs.rst``). The reset test gives its own figure and is not counted as
a case.

============================================ ===============
Figure (logic bench)                         Value
============================================ ===============
cases run, the six proofs included           25
cases failed                                 0
output bits unknown 8 cycles after reset     0
core cycles of training from reset at tt     2594
CPU time of the bench                        103 s
============================================ ===============

Training from reset at tt takes 2594 core cycles on the committed
characterisation (``make params`` on 641c866), against 2082 in the release
run on 672048d, and the model bench at tt agrees. The C code of the driver
bench below restarts training about 20 edges later, so the model's bits
differ, and it trains the same characterisation in 2082 cycles.

Logic implementation
--------------------

The logic goes through the PDK's stock OpenROAD flow for asap7 by one script,
the flow bench, which ``flow.rst`` describes. Timing is checked with the kit's
slow and fast libraries and an on-chip derate of at least 5%, early and late.

============================================ ========== ================
Figure (flow bench)                          Value      Limit
============================================ ========== ================
detailed-route violations                    0          0
setup slack, slow library, 5% derate         0.203 ns   at least 0 ns
hold slack, slow library, 5% derate          0.031 ns   at least 0 ns
setup slack, fast library, 5% derate         0.228 ns   at least 0 ns
hold slack, fast library, 5% derate          0.020 ns   at least 0 ns
derate applied, early and late               5.00%      at least 5%
standard cells                               11,582
hold buffers                                 121
cell area                                    1,407 um2
core utilisation                             42.4%
CPU time of the bench                        4,906 s
============================================ ========== ================

.. image:: logic_routed.png

The routed logic of the flow bench in CI's signoff run on 04875d2, drawn by
``python3 bench/flow/routed_png.py`` from the bench's ``6_final.gds``, as
``make flow`` draws it. The cells and the CPU time stand against the plan's
10,000 cells and 30 CPU minutes in ``signoff/pending`` (``flow.rst``).

Training firmware
-----------------

The C training code (``driver/``) brings the lane up through the registers
alone, reads back the codes and returns an error when adaptation cannot
converge. It is built with gcc and linked to the bit model through ctypes, and
its register header is generated from the same table as the RTL. The driver
bench (``python3 -m sevrx.driver``) runs the C code on the bit model at the
committed characterisation of each corner and once on the RTL in Verilator,
with cocotb running each bus cycle that the C code asks for (``driver.rst``).

============================================== ============================== ==============================
Case (driver bench)                            Outcome                        Required
============================================== ============================== ==============================
bring-up on the model at tt, ss_cold, ff_cold  trained in 5.55 us, codes read trained, codes read back
                                               back, no PRBS errors
bring-up on the model at ss_hot                trained in 6.92 us, codes read trained, codes read back
                                               back, no PRBS errors
offset of -252 mV on the odd path              rail: O, odd path, lower rail  failure naming O at its rail
main cursor of 321 mV                          rail: level, even path, upper  failure naming the level
TIMEOUT_ADAPT at 100 core cycles               timeout in adapt               the sequencer's time-out
core clock stopped in adapt                    poll_limit in adapt            the driver's own limit
bring-up on the RTL at tt                      trained, same codes, cycles    as on the model
                                               and bus reads as on the twin
cases failed                                   0 of 9                         0
============================================== ============================== ==============================

The bench took 18 CPU seconds. Bring-up on the model at tt, ss_cold and
ff_cold, and on the RTL, took 2082 core cycles of training and 703 register
reads, and at ss_hot 2594 cycles and 874 reads.

Sources of figures
------------------

Every analog figure on this page comes from the bit model or from a
transistor simulation of the schematics, except the channel's, which come from
its bench model. Nothing is extracted, because no layout of the analog exists.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Figures
     - Run
     - Source
   * - every table not named below
     - CI's ``signoff run signoff/sevrx.toml`` (``.ci/run``) on a clean clone of 04875d2
     - schematic (lane: 127 bits compared), model or RTL as each table says
   * - ``eye_tt.png``, ``eye_ss_hot.png``, ``margin_ss_hot.png``
     - ``python3 -m sevrx.plot_eye``, ``make eye_ss_hot`` and ``make margin`` on the lane and lane_wires2x run folders of that run
     - schematic, 127 bits compared
   * - ``training_tt.png``
     - ``python3 -m sevrx.plot_training`` on ``training.json`` of that run's model bench at tt
     - model, trained by the RTL
   * - ``logic_routed.png``
     - ``python3 bench/flow/routed_png.py`` on the flow bench's ``6_final.gds`` in that run
     - the stock OpenROAD flow
   * - channel table, ``channel_loss.png``
     - ``python3 -m sevrx.plot_channel`` on 5ed8385
     - bench model, outside the IP
   * - ``stateye_tt.png``
     - ``make stateye`` on the characterisation of ``make params`` on 641c866, whose circuits are those of 04875d2
     - model
   * - crossings of process and passives
     - ``make crossed``, one ``signoff sim`` of each bench at each crossing (``doc/corners.rst``)
     - schematic; model for the model rows
   * - offset on other seeds and at the crossings
     - ``make offset_seeds OFFSET_CORNER=...`` and ``make crossed`` (``doc/offset.rst``, ``doc/corners.rst``)
     - schematic
