sevrx datasheet
===============

sevrx is a 12 Gb/s NRZ half-rate receiver slice on ASAP7 low-threshold
FinFETs at 0.7 V. The lane takes a differential signal from its pad through a
50 ohm termination, one CTLE stage and two interleaved sampling paths, each with
its own summer, h1 and h2 taps, offset DAC, data slicer and error slicer, and
delivers 8-bit data and error words at 1.5 GHz. The logic widens them to 32
bits at 375 MHz and trains every code.

Every figure on this page comes from one run, ``signoff run
signoff/sevrx.toml --release`` on commit 672048d, unless its section names
another. That run simulates the schematics before layout (no extracted layout
exists), with estimated wire loads, 0.15 fF on every local net and the source
and drain junction areas of every device (``doc/corners.rst``). A lane figure
is a transistor transient of 127 compared bits, with no device noise, and
proves no error rate. A model figure is an estimate from the bit model, whose
parameters come from block simulations of the schematics at the same corner,
with the noise in its table and 0.5 ps rms of random jitter at the sampling
clock.

Sign-off
--------

The release run on commit 672048d ended with the line ``SIGNOFF PASS sevrx:
3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals``.
Its spec check passed 34 of 34 rows, ``bias_tails`` among them, and its
faults check caught 4 of 4 planted faults. No item failed. What stands
open in ``signoff/pending`` is the flow's CPU time and cell count against the
plan, the CPU time of CI, and our own row for the bias tails at three of the
six crossings of ``bench/corners/crossed.toml``, which three recorded
attempts did not bring within 5% and which the run does not judge.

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
error-slicer bits checked        68        70        69        68
of them on the threshold's side  0         2         1         0
latency, pad to word (bits)      26.0      26.2      26.1      25.9
eye height at the slicer input   196 mV    165 mV    193 mV    199 mV    40 mVppd at ss
eye width at the slicer input    0.88 UI   0.87 UI   0.88 UI   0.89 UI
model eye, same bits and codes   176 mV    151 mV    185 mV    179 mV
model against transistors        10.4%     8.3%      6.5%      10.5%     at most 20%
energy per bit, VDD              0.577 pJ  0.436 pJ  0.431 pJ  0.795 pJ  at most 1.2 pJ at tt
summer output common mode        0.517 V   0.492 V   0.493 V   0.541 V
h1 code, even / odd              11 / 9    17 / 15   9 / 8     10 / 8
h2 code, even / odd              -3 / -3   -3 / -3   0 / -1    -4 / -4
level code, even / odd           64 / 64   58 / 59   70 / 71   61 / 61
offset code, even / odd          0 / 0     0 / 0     0 / 0     0 / 0
trims, data and error            32        32        32        32
sampling instant after launch    794 ps    798 ps    793 ps    791 ps
clock insertion to the slicers   23.2 ps   30.2 ps   28.3 ps   18.9 ps
CPU time of the bench            973 s     911 s     962 s     976 s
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
folders of the same run (schematic, 127 bits compared).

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
eye height at 1e-12                 141 mV   109 mV   156 mV   146 mV   at least 30 mVppd
eye width at 1e-12                  0.77 UI  0.71 UI  0.81 UI  0.77 UI  at least 0.2 UI
noise at the slicer input (rms)     3.2 mV   3.8 mV   2.9 mV   3.1 mV   stated
random jitter assumed (rms)         0.5 ps   0.5 ps   0.5 ps   0.5 ps   stated
training from reset                 5.6 us   6.9 us   5.6 us   5.6 us   at most 200 us
core cycles of training             2082     2594     2082     2082
eye height at 14 Gb/s               120 mV   90 mV    138 mV   125 mV   stretch, 30 mVppd
eye width at 14 Gb/s                0.73 UI  0.66 UI  0.78 UI  0.73 UI  stretch, 0.2 UI
h1 settled at 14 Gb/s, worse path   0.999    1.010    1.010    0.995
worst eye, per-path taps            128 mV   97 mV    143 mV   133 mV   printed only
worst eye, one shared tap set       109 mV   83 mV    127 mV   114 mV   printed only
CPU time of the bench               303 s    312 s    295 s    302 s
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
bench's run at tt in the same run (model, trained by the RTL).

.. image:: stateye_tt.png

Statistical eye and bathtub at tt (model, 3.24 mV rms noise and
0.5 ps rms jitter), drawn by ``make stateye`` from ``bench/logic/params_tt.json``
on the codes that the RTL trains on it. That file is the characterisation of
``make params`` on commit aa0c611, whose circuits are those of the run
above. The eye panels are contours of equal error ratio against the voltage at
the summer output and the sampling phase, and the 1e-12 contour at phase zero
is the eye of the table. The bathtub is the error ratio at the data slicer's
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
cal feedthrough (mV)          0.0001   0.013    0.00002  0.00001  at most 12 mV
CTLE boost at 6 GHz                    8.69 dB  8.74 dB           at least 6 dB
CTLE boost, passives at 0.8            6.42 dB  6.38 dB           at least 6 dB
CTLE DC gain                           -3.1 dB  -1.8 dB
termination common mode                0.492 V  0.492 V
CTLE output common mode                0.493 V  0.495 V
h1 loop delay                          70.1 ps  64.1 ps           at most 83 ps
h1 loop slack                          9.6 ps   15.6 ps           at least 0 ps
h1 loop delay, wires x2                78.1 ps  71.4 ps           stretch, 83 ps
h1 loop slack, wires x2                1.6 ps   8.2 ps
============================= ======== ======== ======== ======== ==============

The cal feedthrough is the differential signal left at the CTLE gates with cal
asserted while 500 mVppd arrives at the pad. The CTLE's source degeneration is
a 24-fin triode device with two MOS capacitors, which do not follow the spread
of the resistors and capacitors, so the boost holds 6 dB at the slow corners
with every passive at 0.8 (``doc/failures/ctle_low_passives.rst``).

Bias and error threshold
------------------------

Each bias line has its own replica of its stage, with the tail copy at the
tail's own drain voltage, so each tail holds its share of 0.26 vdd across its
load. Each bit of a tap DAC has its own steering, crossed and split pairs
scaled to its units, so its tail sits alike whichever way it is switched, and
the tap replica copies the two largest bits. The bias bench loads the cell
with a CTLE and a summer with its three tap DACs, and steps the h1 tap through
codes 0 to 56 in steps of 8 and 63.

The threshold bench drives one path's summer input from the bench with the
clock running and the lane's own ``thr_dac``, with the other path's
``thr_dac`` on the same ``vcm_ref`` as in the lane. It first trims the error slicer
as the logic does, with cal asserted, and then ramps the summer output slowly
across +L and -L at codes 40 and 64 in steps of 0.33 mV a clock. Near its
switching point the slicer remembers its last decision and alternates on a
fixed input, so the switching point is taken as the middle of the first and
the last turn from 0 to 1, measured from the cal zero
(``doc/failures/error_threshold.rst``).

=============================================== ======== ======== ======== ======== ==============
Figure                                          tt       ss_hot   ss_cold  ff_cold  Limit
=============================================== ======== ======== ======== ======== ==============
worst tail against its target, h1 codes swept   0.5%     1.9%     2.6%     1.7%     at most 5%
CTLE tail against its target                    +0.4%    -0.3%    -1.7%    +1.7%
summer main tail against its target             +0.3%    -0.3%    -1.2%    +1.2%
summer common mode less vcm_ref                 +0.4 mV  +0.7 mV  +0.1 mV  +0.4 mV
bias cell supply current (iref excluded)        366 uA   299 uA   295 uA   468 uA
error-slicer switching point against L x LSB    1.31 mV  1.14 mV  0.94 mV  1.20 mV  at most 5 mV
error trim found at the cal zero                32       32       32       32
trimmed switching point at level 0              -0.25 mV -0.25 mV -0.24 mV -0.26 mV
mean of the +L and -L points, code 64           -0.88 mV -0.74 mV -0.70 mV -0.69 mV
threshold pair against L x LSB, code 64         +0.4%    +0.4%    +0.2%    +0.5%
level LSB of ``thr_dac``                        1.685 mV 1.598 mV 1.601 mV 1.769 mV
=============================================== ======== ======== ======== ======== ==============

The threshold rows come from ``signoff sim`` of the threshold bench on the
schematics of commit 71bf328, whose ``thr_dac`` holds its level 0.0045 vdd
under ``vcm_ref`` through a follower (``doc/failures/error_threshold.rst``).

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
worst residual after trim, every slicer         6.3 mV        4.3 mV        5.5 mV        7.7 mV        at most 12 mV
worst data slicer after the offset loop         4.8 mV        4.2 mV        4.2 mV        5.9 mV
seeds simulated                                 8             8             8             8             at least 8
trim reach, low / high (mV)                     -106/+104.5   -106.5/+104.5 -102.5/+100.5 -106/+104     ±80 mV
largest trim step                               4.0 mV        4.25 mV       4.5 mV        4.0 mV        at most 6 mV
trims that failed                               0             0             0             0
brackets left open                              0             1             1             0
largest shift of a cal zero, taps at code 32    4.8 mV        4.2 mV        5.0 mV        5.0 mV
clock cycles of the 8 seeds                     124           123           127           132
CPU time of the bench                           614 s         581 s         632 s         625 s
=============================================== ============= ============= ============= ============= ==============

A bracket left wider than 1.5 offset LSBs is reported at its bound farther
from the cal zero, so those residuals are upper bounds. The bench on 32 other
seeds at ss_hot (``make offset_seeds``) and at the six crossings (``make
offset_crossed``) is in ``offset.rst``.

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
eye height at the slicer input              165.2 mV 164.6 mV 193.0 mV 192.1 mV 40 mVppd
eye width at the slicer input, worse path   0.869 UI 0.847 UI 0.875 UI 0.868 UI
model against lane on eye height            8.3%     10.4%    6.5%     3.8%     at most 20%
h1 codes, even and odd                      17, 15   16, 14   9, 8     10, 8
CPU time of the lane bench                  911 s    846 s    962 s    868 s
=========================================== ======== ======== ======== ======== =============

The h1 loop of the h1loop bench, at both loads, is in the block results above.
Doubling the loads adds 7 to 8 ps to the h1 loop and leaves 1.6 ps of slack at
ss_hot, so the h1 loop is the block that a layout must watch most closely.
The eye itself moves little, by 0.6 and 0.9 mV in height and 0.022 and
0.007 UI in width at ss_hot and ss_cold.

.. image:: margin_ss_hot.png

Eye height at ss_hot against the sampling offset, both paths, at the drawn
and the doubled wire loads, drawn by ``make margin`` from the ``margin.json``
files of the two ss_hot lane runs (schematic, 127 bits compared).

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

The faults check of the release run caught all four faults (4 of 4 items,
316 s).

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
375 MHz core clock and holds the codes. Its registers are in
``registers.rst``, generated from ``rtl/registers.txt``. The logic bench
(``python3 -m sevrx.logic_bench``) drives the RTL in Verilator through cocotb
with its loops closed around the bit model at the committed tt
characterisation, runs the reset test and the clock-crossing check in
Icarus, and proves five properties of the training logic with SymbiYosys
(``proofs.rst``).

============================================ ===============
Figure (logic bench)                         Value
============================================ ===============
cases run, the five proofs included          21
cases failed                                 0
output bits unknown 8 cycles after reset     0
core cycles of training from reset at tt     2082
CPU time of the bench                        101 s
============================================ ===============

Logic implementation
--------------------

The logic goes through the PDK's stock OpenROAD flow for asap7 by one script,
the flow bench, which ``flow.rst`` describes. Timing is checked with the kit's
slow and fast libraries and an on-chip derate of at least 5%, early and late.

============================================ ========== ================
Figure (flow bench)                          Value      Limit
============================================ ========== ================
detailed-route violations                    0          0
setup slack, slow library, 5% derate         0.204 ns   at least 0 ns
hold slack, slow library, 5% derate          0.028 ns   at least 0 ns
setup slack, fast library, 5% derate         0.227 ns   at least 0 ns
hold slack, fast library, 5% derate          0.020 ns   at least 0 ns
derate applied, early and late               5.00%      at least 5%
standard cells                               11,403
hold buffers                                 111
cell area                                    1,379 um2
CPU time of the bench                        5,377 s
============================================ ========== ================

.. image:: logic_routed.png

The routed logic, drawn by ``make flow`` on commit 241e898. The RTL and the
flow's configuration and constraints have not changed since.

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
   * - every table not named below, ``eye_tt.png``, ``eye_ss_hot.png``, ``margin_ss_hot.png`` and ``training_tt.png``
     - ``signoff run signoff/sevrx.toml --release`` on 672048d
     - schematic (lane: 127 bits compared), model or RTL as each table says
   * - ``logic_routed.png``
     - ``make flow`` on 241e898, RTL and flow files unchanged since
     - the stock OpenROAD flow
   * - channel table, ``channel_loss.png``
     - ``python3 -m sevrx.plot_channel`` on 5ed8385
     - bench model, outside the IP
   * - ``stateye_tt.png``
     - ``make stateye`` on the characterisation of ``make params`` on aa0c611
     - model
   * - crossings of process and passives
     - ``signoff sim`` of each bench at each crossing (``doc/corners.rst``)
     - schematic; model for the model rows
   * - offset on other seeds and at the crossings
     - ``make offset_seeds`` and ``make offset_crossed`` (``doc/offset.rst``)
     - schematic
