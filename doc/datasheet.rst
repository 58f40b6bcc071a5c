sevrx datasheet
===============

sevrx is a 12 Gb/s NRZ half-rate receiver slice on ASAP7 low-threshold
FinFETs at 0.7 V. The lane takes a differential signal from its pad through a
50 ohm termination, one CTLE stage and two interleaved sampling paths, each with
its own summer, h1 and h2 taps, offset DAC, data slicer and error slicer, and
delivers 8-bit data and error words at 1.5 GHz. Every figure on this page is
from a pre-layout transistor simulation of the schematics (no extracted
layout exists), unless it says otherwise. The schematics carry estimated wire
loads, 0.15 fF on every local net and the source and drain junction areas of
every device (``doc/corners.rst``).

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

Through loss and far-end crosstalk of channel3 (bench model), an ngspice
``.ac`` run of ``bench/channel.sp`` drawn by ``python3 -m sevrx.plot_channel``
on commit 5ed8385. The channel has not changed since, and a rerun gives the
same figures.

Current CTLE
------------

The CTLE's source degeneration is a 24-fin triode device with two 15,000-fin
MOS capacitors. Neither follows the spread of the resistors and capacitors, so
the boost holds 6 dB at the slow corners with every passive at 0.8
(``doc/failures/ctle_low_passives.rst``). The tables further down come from
the signoff run on commit 9266347, made with the former network of 320 ohm and
600 fF. The benches that the CTLE reaches were rerun on the current network
with ``signoff sim`` on commit 2c4d016, one bench and corner at a time, and
their figures below replace the rows of the same name in those tables. The
lane figures are schematic (151 bits sent, 135 compared). The model figures
are estimates with the noise shown and 0.5 ps rms of jitter.

================================== ======== ======== ======== ======== =====================
Figure (commit 2c4d016)            tt       ss_hot   ss_cold  ff_cold  Limit
================================== ======== ======== ======== ======== =====================
CTLE boost at 6 GHz (ctle)         9.29 dB  8.69 dB  8.74 dB  9.58 dB  at least 6 dB at ss
boost, passives at 0.8 (ctle)               6.42 dB  6.38 dB           at least 6 dB
bit errors (lane)                  0        0        0        0        0
eye height (lane)                  191 mV   161 mV   189 mV   189 mV   40 mVppd at ss
eye width (lane)                   0.88 UI  0.88 UI  0.89 UI  0.89 UI
model against transistors (lane)   12.8%    10.2%    7.4%     10.8%    at most 20%
energy per bit (lane)              0.582 pJ 0.442 pJ 0.435 pJ 0.800 pJ at most 1.2 pJ at tt
eye height, wires x2 (lane)                 160 mV   189 mV            stretch, 40 mVppd
eye height at 1e-12 (model)        134 mV   102 mV   151 mV   137 mV   at least 30 mVppd
eye width at 1e-12 (model)         0.76 UI  0.70 UI  0.81 UI  0.76 UI  at least 0.2 UI
eye height at 14 Gb/s (model)      114 mV   84 mV    135 mV   118 mV   stretch, 30 mVppd
noise assumed (model)              3.2 mV   3.8 mV   2.9 mV   3.1 mV
per-path / shared taps (model)     120/104  91/77    138/120  125/110  printed
residual offset, 8 seeds (offset)           9.5 mV   5.8 mV            at most 12 mV
================================== ======== ======== ======== ======== =====================

The offset bench was not rerun at tt and ff_cold. The h1loop, threshold and
wire_load benches hold no CTLE, and their figures stand.

Lane results
------------

The lane bench (``python3 -m sevrx.lane`` under ``signoff``) first runs the
same steps as the model bench at its corner: it characterises the blocks,
builds the bit model and lets the RTL, in Verilator, train the model from
reset. It then runs the whole transistor lane on the codes that the RTL
trained, with PRBS7 on the victim and PRBS7 and PRBS9 on the two aggressors
of the coupled channel (15 dB loss and 30 dB crosstalk margin at 6 GHz). The
recovered words are compared with the bits sent after the latency has been
measured, and every error-slicer bit whose sample lies more than 15 mV from
its threshold is checked against the sampled summer output. Each path's
polarity is set by the bench (+L on the even path, -L on the odd one), so
both threshold polarities are checked in every run. A transient run in
ngspice has no device noise, so a run proves no error rate beyond its bit
count.

The figures are from ``signoff run signoff/sevrx.toml`` on commit 9266347,
which runs the lane once at each corner: 151 bits sent, of which the first 16
are start-up bits left out of every figure, and 135 compared. The model eye in
the agreement row is the bit model's noiseless summer output with the same
victim and aggressor bits, the same codes and each path's sampling instant as
measured in the lane. The lane runs at a 3 ps maximum time step.

The bench now sends 143 bits, 16 start-up bits and 127 compared, and stops
two bits after the latency that it expects for the last one, with no spare
bits. Rerun at tt with ``signoff sim`` on commit e7e4c12 against the bench
of 151 bits, the lane's eye heights and widths, the codes, the error counts
and the sampling phase came out the same. The model eye moved by 0.003 mV, the
energy a bit by 0.02%, the summer common mode by 15 uV and the earliest
launch by 0.08 ps, because the pattern now ends after the 143rd bit. The
bench took 678 CPU-s, 185 of them in its own characterisation.

================================ ======== ======== ======== ======== =====================
Figure                           tt       ss_hot   ss_cold  ff_cold  Limit
================================ ======== ======== ======== ======== =====================
bit errors, data and error path  0        0        0        0        0
bits compared                    135      135      135      135      at least 127
error-slicer bits checked        68       69       68       68
of them on the threshold's side  0        1        0        0
latency, pad to word (bits)      26.0     26.2     26.1     25.9
eye height at the slicer input   178 mV   161 mV   196 mV   146 mV   40 mVppd at ss
eye width at the slicer input    0.93 UI  0.90 UI  0.90 UI  0.92 UI
model eye, same bits and codes   157 mV   144 mV   179 mV   137 mV
model against transistors        12.9%    11.0%    8.3%     6.1%     at most 20%
energy per bit, VDD              0.581 pJ 0.442 pJ 0.435 pJ 0.798 pJ at most 1.2 pJ at tt
summer output common mode        0.513 V  0.486 V  0.489 V  0.538 V
h1 code, even / odd              10 / 8   16 / 14  10 / 8   8 / 7
h2 code, even / odd              -2 / -3  -2 / -2  -1 / -1  1 / 1
level code, even / odd           57 / 58  55 / 56  68 / 68  49 / 49
offset code, even / odd          0 / 0    0 / 0    0 / 0    0 / 0
trims, data and error            32       32       32       32
sampling instant after launch    793 ps   798 ps   793 ps   790 ps
clock insertion to the slicers   23.3 ps  30.2 ps  28.3 ps  18.9 ps
CPU time of the bench            1007 s   972 s    1019 s   1091 s
================================ ======== ======== ======== ======== =====================

The eye height is the inner eye of the differential summer output, sampled at
each path's own clock edge at the slicers plus the slicer's aperture, worse
path. The energy integrates the lane's VDD current over the compared bits,
clock buffers and demux included. The bench draws the 100 uA of iref from the
same supply, so iref is included too (about 6 fJ a bit at tt). The bench clock
drivers are not. The summer common mode is the time average over the compared
bits in the lane deck. The eye width is the span of sampling offsets over which
the same eye stays open (see the layout step below). Note that h2 is negative
at three corners and positive at ff_cold, which is why the tap DACs carry a
sign. The CPU time includes the characterisation, which that run did twice a
corner (see the characterisation run time below). The trims stay at their
centre because the schematic has no mismatch. Few error-slicer bits fall on
the threshold's own side of zero outside the 15 mV margin, because L sits
close to the main cursor, so the error threshold is measured on its own by the
threshold bench below.

.. image:: eye_tt.png

The eye plot is made by ``python3 -m sevrx.plot_eye`` from the lane run at tt
of the same ``signoff run`` (schematic, 135 bits compared).

.. image:: eye_ss_hot.png

Slicer inputs at ss_hot, the slow corner with the smaller eye (schematic, 135
bits compared), drawn by ``make eye_ss_hot`` from the lane run folder of the CI
run on commit 14254b5, whose lane figures equal the table's except for CPU time.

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
path, with both aggressors and the even/odd skew.

================================ ======== ======== ======== ======== =====================
Figure (model)                   tt       ss_hot   ss_cold  ff_cold  Limit
================================ ======== ======== ======== ======== =====================
eye height at 1e-12              127 mV   103 mV   150 mV   105 mV   at least 30 mVppd
eye width at 1e-12               0.76 UI  0.71 UI  0.80 UI  0.73 UI  at least 0.2 UI
noise at the slicer input (rms)  3.2 mV   3.8 mV   2.9 mV   3.1 mV   stated
random jitter assumed (rms)      0.5 ps   0.5 ps   0.5 ps   0.5 ps   stated
training from reset              5.6 us   6.9 us   5.6 us   6.9 us   at most 200 us
core cycles of training          2082     2594     2082     2594
eye height at 14 Gb/s            110 mV   85 mV    133 mV   90 mV    stretch, 30 mVppd
eye width at 14 Gb/s             0.72 UI  0.66 UI  0.77 UI  0.69 UI  stretch, 0.2 UI
worst eye, per-path taps         117 mV   91 mV    138 mV   96 mV    printed only
worst eye, one shared tap set    98 mV    79 mV    120 mV   82 mV    printed only
CPU time of the bench            280 s    277 s    274 s    295 s
================================ ======== ======== ======== ======== =====================

The figures are from the same ``signoff run`` on commit 9266347, in which the
model bench characterised each corner itself.
Most of the noise is the StrongARM estimate, which counts every device that
integrates onto the slicer's internal nodes with a noise factor of 1. The
last two rows take the worst eye over gain, offset and skew spreads of ±10%,
±10% and ±5% between the paths, with each path's own h1, h2, L and O against
one set trained on both paths' error (see the section on per-path taps). The
training trace below is made by ``python3 -m sevrx.plot_training`` from the
model bench's run at tt in the same ``signoff run``.

.. image:: training_tt.png

.. image:: stateye_tt.png

Statistical eye and bathtub at tt (model, 3.23 mV rms noise and 0.5 ps rms
jitter), drawn by ``make stateye`` from ``bench/logic/params_tt.json``, the
characterisation of the CI run on commit 14254b5, on the codes that the RTL
trains on it.

The eye panels are contours of equal error ratio against the voltage at the
summer output and the sampling phase, and the 1e-12 contour at phase zero is
the eye of the table. The bathtub is the error ratio at the data slicer's own
switching point, which lies 0.59 mV below the summer's zero-signal output at
tt with the trims at 32. It therefore crosses 1e-12 about 0.002 UI inside the
eye width (0.761 and 0.755 UI on the even and odd paths against 0.763 and
0.757 UI).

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
gearbox word changes near a clk_core rise    0
cells in ``make synth`` (Yosys, generic)     7,855
CPU time of the bench                        about 80 s
============================================ ===============

Logic implementation
--------------------

The logic goes through the PDK's stock OpenROAD flow for asap7 by one script,
the flow bench, which ``flow.rst`` describes. Timing is checked with
the kit's slow and fast libraries and an on-chip derate of at least 5%, early
and late.

The figures are from ``make flow`` on the RTL, constraints and flow settings
of this page's commit. Every row is met.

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
CPU time of the bench                        5,113 s
============================================ ========== ================

.. image:: logic_routed.png

The routed logic, drawn by ``bench/flow/routed_png.py`` from the GDS of the
same run.

Training firmware
-----------------

The C training code (``driver/``) brings the lane up through the registers
alone, reads back the codes and returns an error when adaptation cannot
converge. It is built with gcc and linked to the bit model through ctypes, and
its register header is generated from the same table as the RTL. ``driver.rst``
describes it.

The driver bench (``python3 -m sevrx.driver``) runs the C code on the bit
model at the committed characterisation of each corner and once on the RTL in
Verilator, with cocotb running each bus cycle that the C code asks for. The
figures are from ``signoff run signoff/sevrx.toml --release`` on commit
edc9123.

============================================== ============================== ==============================
Case (driver bench)                            Outcome                        Required
============================================== ============================== ==============================
bring-up on the model at tt and ss_cold        trained in 5.55 us, codes read trained, codes read back
                                               back, no PRBS errors
bring-up on the model at ss_hot and ff_cold    trained in 6.92 us, codes read trained, codes read back
                                               back, no PRBS errors
offset of -250 mV on the odd path              rail: O, odd path, lower rail  failure naming O at its rail
main cursor of 321 mV                          rail: level, even path, upper  failure naming the level
TIMEOUT_ADAPT at 100 core cycles               timeout in adapt               the sequencer's time-out
core clock stopped in adapt                    poll_limit in adapt            the driver's own limit
bring-up on the RTL at tt                      trained, same codes, cycles    as on the model
                                               and bus reads as on the twin
cases failed                                   0 of 9                         0
============================================== ============================== ==============================

Block results
-------------

Block benches run in the same ``signoff run`` at the corners of their rows.
The input bench drives a 100 ohm differential port into ``rx_pad``,
``rx_term`` and the CTLE loaded by both summers, as in the lane. The ctle
bench feeds the same front end from a 50 ohm per leg source through the
coupling capacitors. The h1loop bench builds both paths with the skewed bench
clock, h1 at full scale and 8 mV at the slicer inputs, and measures the worse
direction. Every one of them biases its CML stages from the bias cell.

============================ ======== ======== ======== ======== ==============
Figure                       tt       ss_hot   ss_cold  ff_cold  Limit
============================ ======== ======== ======== ======== ==============
return loss, 10 MHz-6 GHz    15.8 dB  13.1 dB  13.0 dB  15.8 dB  at least 10 dB
cal feedthrough (mV)         0.0001   0.013    0.00002  0.00001  at most 12 mV
CTLE boost at 6 GHz                   8.6 dB   9.4 dB            at least 6 dB
CTLE boost, passives at 0.8           4.6 dB   4.8 dB            6 dB, pending
CTLE DC gain                          -3.1 dB  -2.6 dB
termination common mode               0.492 V  0.492 V
CTLE output common mode               0.493 V  0.495 V
summer output common mode             0.490 V  0.490 V
h1 loop delay                         70.2 ps  64.3 ps           at most 83 ps
h1 loop slack                         9.5 ps   15.4 ps           at least 0 ps
h1 loop delay, wires x2               78.5 ps  71.7 ps           stretch, 83 ps
============================ ======== ======== ======== ======== ==============

The figures are from the ``signoff run`` on commit 9266347. The junction
areas added 15 to 17 ps to the h1 loop (52.9 and 48.9 ps before, at ss_hot
and ss_cold).

The cal feedthrough is the differential signal left at the CTLE gates with cal
asserted while 500 mVppd arrives at the pad. The 0.74 vdd target for the CML
outputs is 0.518 V at tt, 0.492 V at the slow corners and 0.544 V at ff_cold.
The ctle and h1loop rows hold at the slow corners only, so the run simulates
those there. Runs of ``signoff sim`` of the ctle bench after the bias repair
gave a boost of 9.4 dB at tt and 8.7 dB at ff_cold.

Bias and error threshold
------------------------

Each bias line has its own replica of its stage, with the tail copy at the
tail's own drain voltage, so each tail holds its share of 0.26 vdd across its
load. The bias bench loads the cell with a CTLE and a summer with its three
tap DACs.

The threshold bench drives one path's summer input from the bench with the
clock running and the lane's own ``thr_dac``. It first trims the error slicer
as the logic does, with cal asserted (level 0 and the summer input at zero).
Each code gets the vote of four clocks and the code steps toward the majority
until the vote turns over or ties, and the trim then ends on whichever of its
last two codes switches nearer the cal zero. It then ramps the summer output
slowly upwards across +L and -L at codes 40 and 64, in steps of 0.33 mV a
clock, each ramp starting just below the band that the bench's earlier runs
predict and stopping two decisions past it. Near its switching point the
slicer remembers its last decision and alternates on a fixed input, so the
switching point is taken as the middle of the first and the last turn from 0
to 1, measured from the cal zero. The figures below are from the earlier bench
with a coarse and a fine ramp for each point. The single ramp moved every
switching point by 0.29 mV or less at the four corners, and the bench now
takes 83 to 109 CPU-s a corner (``doc/failures/error_threshold.rst``).

=============================================== ======== ======== ======== ======== ==============
Figure                                          tt       ss_hot   ss_cold  ff_cold  Limit
=============================================== ======== ======== ======== ======== ==============
worst tail against its target                   2.8%     3.7%     3.9%     3.6%     at most 5%
worst tail, h1 tap over its codes (2)           3.9%     5.3%     3.9%     4.6%     at most 5%
summer common mode less vcm_ref                 -2.7 mV  -4.2 mV  -3.2 mV  -2.3 mV
bias cell supply current (iref excluded)        337 uA   277 uA   273 uA   430 uA
error-slicer switching point against L x LSB    2.41 mV  3.97 mV  2.21 mV  1.64 mV  at most 5 mV
error trim found at the cal zero                32       32       32       32
trimmed switching point at level 0              -0.33 mV -0.27 mV -0.29 mV -0.37 mV
mean of the +L and -L points, code 64           -0.79 mV -0.90 mV -0.84 mV -0.89 mV
threshold pair against L x LSB, code 64         +1.5%    +3.0%    +1.3%    +0.7%
width of the decision band, code 64             0.70 mV  1.40 mV  0.36 mV  0.66 mV
level LSB of ``thr_dac``                        1.685 mV 1.598 mV 1.601 mV 1.769 mV
CPU time of the bench                           402 s    397 s    467 s    425 s
=============================================== ======== ======== ======== ======== ==============

(2) The bias bench now steps the h1 tap through codes 8 to 63, because a tap
draws most at a mid code (``doc/failures/bias_tap_mid_code.rst``). These
figures are from ``signoff sim`` of the bias bench at each corner on the
current circuits, and ``bias_tails`` misses at ss_hot, where it stands in
``signoff/pending``.

The threshold row is met at every corner. The untrimmed slicer already switches within
0.4 mV of the cal zero, so the trim stays at 32. What is left at ±L is the
threshold pair, which acts 0.7 to 3% stronger than the ``thr_dac`` step, and
an offset of about 0.5 mV at ±L that a trim at level 0 cannot see. About 40%
of the gain at ss_hot comes from the common mode, because the threshold pair's
gates sit at ``vcm_ref`` and the input pair's at the summer output, 5.7 mV
lower on this bench.
The first version of the bench read the lower edge of the decision band in
steps of 1.7 mV with the trims at 32, and gave 3.97, 5.31, 2.32 and 4.98 mV
at tt, ss_hot, ss_cold and ff_cold (``doc/failures/error_threshold.rst``).

Slicer offset after trim
------------------------

Each slicer has a 6-bit trim on an auxiliary pair driven by two R-2R ladders,
code 32 the centre. The offset bench (``python3 -m sevrx.offset``,
``doc/offset.rst``) gives every device of the front end, the bias cell, both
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
worst residual after trim and the offset loop   5.7 mV        5.1 mV        4.8 mV        5.4 mV        at most 12 mV
worst residual of one slicer                    5.7 mV        5.1 mV        4.8 mV        4.7 mV
seeds simulated                                 8             8             8             8             at least 8
trim reach, low / high (mV)                     -106/+104.5   -106.5/+104.5 -102.5/+100.5 -106/+104     ±80 mV
largest trim step                               4.0 mV        4.25 mV       4.5 mV        4.0 mV        at most 6 mV
trims that failed                               0             0             0             0
brackets left open                              0             2             2             0
largest shift of a cal zero, taps at code 32    4.2 mV        3.7 mV        4.4 mV        4.1 mV
clock cycles of the 8 seeds                     121           128           136           133
=============================================== ============= ============= ============= ============= ==============

The figures are from ``signoff sim signoff/sevrx.toml offset`` at each corner
with the bench of commit 2f7999d, on the schematics with junction areas. A
bracket left wider than 1.5 offset LSBs is reported at its bound farther from
the cal zero, so those residuals are upper bounds. The trim reach and steps
come from a sweep of the nominal slicer alone in the same bench. The bench's
CPU time and the figures of the earlier bench are in ``doc/offset.rst``.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that ``signoff`` applies to a copy
of the project. The copy remakes its netlists (``make netlists``) and reruns
the benches of the named row at that row's corners, and the row must then
fail. A bench that stops without its figure does not count as a catch.

The first is a slip of the unit prefix in the pad (``pad_capacitance``). Both
capacitors of ``rx_pad`` are entered as 1.5 pF instead of 150 fF. Ten times the
pad capacitance shunts the termination from about 1.4 GHz up at tt, so the
return-loss row of the input bench catches it at every corner.

The second is a multiplier left on the summer loads
(``summer_load_multiplier``). R1 and R2 of ``summer`` carry m=3, so each load
is three 128 ohm resistors in parallel. The bias replica still sets the tails
for 128 ohm, so the summer output common mode rises from 0.515 V to 0.638 V at
tt and the main cursor at the summer output falls from 98 mV to 38 mV. The
block rows do not see it. The bias tails, the CTLE boost, the return loss and
the cal feedthrough do not depend on the summer gain, and the h1loop bench sets
its slicer input from a replica of the same summer, so its delay even improves
(50.5 ps against 52.9 ps at ss_hot). The bit model is built from the step
response through the summer, so its eye shrinks with the gain. Training still
completes at every corner, but the eye height at 1e-12 misses its limit
everywhere. The fault is judged on its own row, ``model_eye_height_ss_hot``,
which holds the same figure at ss_hot alone, so it reruns the model bench
once. The lane was not run with it.

Note that the threshold bench stops with failed measurements under the summer
fault, because the weaker summer cannot be ramped out to +L at codes 40 and 64.
CI would report that as a failed check, but signoff does not count it as a
catch.

=================================================== ======== ======== ======== ======== =================
Figure                                              tt       ss_hot   ss_cold  ff_cold  Limit
=================================================== ======== ======== ======== ======== =================
return loss, without a fault                        15.9 dB  13.2 dB  13.1 dB  16.0 dB  at least 10 dB
return loss, ``pad_capacitance``                    1.7 dB   1.1 dB   1.1 dB   2.8 dB   at least 10 dB
model eye height, without a fault                   118.6 mV 90.2 mV  140.8 mV 96.7 mV  at least 30 mVppd
model eye height, ``summer_load_multiplier``        14.2 mV  -0.6 mV  24.5 mV  9.1 mV   at least 30 mVppd
model eye width, without a fault                    0.72 UI  0.66 UI  0.77 UI  0.69 UI  at least 0.2 UI
model eye width, ``summer_load_multiplier``         0.38 UI  0 UI     0.53 UI  0.32 UI  at least 0.2 UI
training from reset, without a fault                5.6 us   6.9 us   5.6 us   6.9 us   at most 200 us
training from reset, ``summer_load_multiplier``     8.3 us   8.3 us   8.3 us   8.3 us   at most 200 us
model bench CPU time, ``summer_load_multiplier``    174 s    177 s    179 s    202 s
=================================================== ======== ======== ======== ======== =================

The figures are from ``signoff sim`` of the input and model benches on clones
of the project with and without each patch, at each corner, before the
junction areas. In the ``signoff run`` on commit 9266347, with the junction
areas, signoff's own faults check caught all four faults. The input bench
takes about 2 CPU-s a corner, so the pad fault adds under 10 CPU-s to a CI run.
The summer fault adds one model run at ss_hot, about 4 CPU minutes.

14 Gb/s and per-path taps
-------------------------

At the stretch rate the lane runs with a 71.4 ps UI and the skew stays at 5%
of a UI (3.6 ps). Only the clocked loop depends on the rate. The
characterisation's loop run therefore goes on at 7 GHz after its 6 GHz part,
and the clock insertion, the h1 settling at each path's instant and the
slicers' integration time (which sets their noise) are read again from that
part into a second parameter file. The step responses and the DAC steps are
shared with the lane rate. So is the aperture, because the slicer bench's clock
rises once a run. The RTL, in
Verilator, then trains the bit model at 14 Gb/s from reset with the same logic
(its core clock becomes 437.5 MHz), and the statistical eye is taken on the
codes that it found, with the same noise model and 0.5 ps rms of jitter.

================================= ======== ======== ======== ======== ===============
Figure (model, 14 Gb/s)           tt       ss_hot   ss_cold  ff_cold  Limit
================================= ======== ======== ======== ======== ===============
eye height at 1e-12               110 mV   85 mV    133 mV   90 mV    stretch, 30 mVppd
eye width at 1e-12                0.72 UI  0.66 UI  0.77 UI  0.69 UI  stretch, 0.2 UI
h1 settled at the instant, worse  0.998    1.013    1.010    0.995
training from reset               5.9 us   5.9 us   5.9 us   5.9 us
h1 code, even / odd               15 / 13  21 / 19  13 / 12  13 / 11
level code, even / odd            54 / 54  51 / 52  64 / 64  46 / 46
================================= ======== ======== ======== ======== ===============

The figures are from the ``signoff run`` on commit 9266347, with the noise of
the bit model table and 0.5 ps rms of jitter.
The h1 step of the other path has settled to within 1.3% by the sampling
instant at 14 Gb/s as well (a share above 1 is the summer's overshoot), so the eye loses height mainly because the channel
and CTLE leave more ISI a UI at the higher rate, which the larger h1 codes
show.

Per-path taps against one shared set
------------------------------------

We compare the lane's own per-path loops with the usual half-rate design, in
which both paths share one h1, h2, error level and offset, adapted by
sign-sign LMS on the error of both paths together, while each slicer keeps its
own trim. The two are trained from reset by the logic's Python twin, which is
bit-exact with the RTL on codes. For the shared set the twin adds the votes of
both paths before either loop steps. Both train the bit model at the lane rate
over 16 lanes whose paths differ in gain, offset and sampling instant: the
eight corners of the box (±10% gain, ±10% of the main cursor, ±5% of a UI) and
eight uniform draws inside it from seeds 1 to 8. Each difference is split
evenly between the paths with the even path high, so the corner (+10%, +10%,
+5%) gives the even path 5% more gain, an offset of +5% of the main cursor and
an instant 2.5% of a UI late, and the odd path the opposite. The offset appears
only with cal released, as a tap DAC imbalance would, so the trims cannot see
it and only O can take it out.

The height here is twice the smaller half of the worse path at 1e-12, which is
the eye around the data slicer's own threshold. An offset left on a path moves
its eye off the threshold without closing it, so the upper plus lower half used
elsewhere on this page would not show it.

======== ============== ==============
Corner   Per-path codes Shared codes
======== ============== ==============
tt       116.6 mV       98.3 mV
ss_hot   91.4 mV        78.5 mV
ss_cold  137.7 mV       120.5 mV
ff_cold  95.8 mV        82.3 mV
======== ============== ==============

The figures are from the ``signoff run`` on commit 9266347 (model, noise as in
the bit model table, 0.5 ps rms jitter). The worst draw of each corner is in
``spreads.json`` in the model bench's run folder.

Every training of both kinds ended in its done state. The per-path codes lose
most at the corners where the gain and skew differences add up, because the
main cursor is fixed and neither loop can restore it. The shared set also
keeps both offsets, which costs it another 13 to 18 mV.

Characterisation run time
-------------------------

Every bench that needs the bit model characterises its own corner in its own
run folder, and no bench reads another's results. The model bench runs the
clocked loop at 12 and then 14 Gb/s, while the lane and lane_wires2x benches
stop the loop at the end of its 12 Gb/s part, because nothing at 14 Gb/s
bears on their figures.

The characterisation itself was cut where its parameters do not change. The
channel's lossless line delays everything by 600 ps, so each step is launched
500 ps before the end of the window ahead of it and is zero until then. The
front and slicer runs start from the operating point of a short op-only run,
because the latches otherwise send every operating point through gmin
stepping. The loop runs both rates in one transient.

================================= ========== ========== ============
Characterisation (CPU s)          tt before  tt after   ss_hot after
================================= ========== ========== ============
front end steps, probes and noise 71         52         55
clocked loop                      40         53         50
slicer trims and aperture         57         31         30
whole characterisation            168        136        135
================================= ========== ========== ============

The loop before the cut ran at 6 GHz alone, and after it at both rates. At
ss_hot the whole characterisation took 202 CPU s before the cut, without the
14 Gb/s part.

The CPU times come from one run each on the shared machine and move by about
15% with its load. Against the parameter files from before the cut, the DAC
steps, clock insertion, aperture, h1 settling, trims and noise are unchanged,
and the step responses differ by at most 0.2 mV, where the earlier file carried
the previous step's tail ahead of each arrival. The eye height on the same
codes moved from 118.64 to 118.99 mV at tt and from 90.25 to 90.53 mV at
ss_hot.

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
only, because each run costs about 830 CPU-s. The h1loop bench times the h1
loop at both loads in one run.

Eye width is taken from the same waveforms as eye height. The sampling
instants of each path are moved in 1 ps steps up to 0.75 UI either way, and the
inner eye height is found at each offset. The width is the span around the
nominal instant over which that height stays above zero, interpolated between
steps, and the lane prints the narrower path. The whole scan is written to
``margin.json`` in the run folder. A transient of 135 bits has no noise or
jitter, so this width is far wider than the model's width at 1e-12.

The figures below are from the ``signoff run`` on commit 9266347 (schematics
with junction areas, lane at its 3 ps maximum time step, 135 bits compared).

=========================================== ======== ======== ======== ======== =============
Figure                                      ss_hot   ss_hot   ss_cold  ss_cold  Limit
                                            1x       2x       1x       2x
=========================================== ======== ======== ======== ======== =============
bit errors, data and error path             0        0        0        0        0
bits compared                               135      135      135      135
eye height at the slicer input              161.2 mV 160.0 mV 195.5 mV 196.0 mV 40 mVppd
eye width at the slicer input, worse path   0.902 UI 0.867 UI 0.899 UI 0.894 UI
model against lane on eye height            11.0%    12.6%    8.3%     9.0%     at most 20%
h1 codes, even and odd                      16, 14   15, 13   10, 8    10, 8
h1 loop delay (h1loop)                      70.2 ps  78.5 ps  64.3 ps  71.7 ps  83 ps
h1 loop slack (h1loop)                      9.5 ps   1.2 ps   15.4 ps  8.0 ps   at least 0 ps
CPU time of the lane bench                  972 s    966 s    1019 s   988 s
=========================================== ======== ======== ======== ======== =============

Doubling the loads adds 7 to 8 ps to the h1 loop at both corners and leaves
1.2 ps of slack at ss_hot, so the h1 loop is the block that a layout must
watch most closely. The eye itself moves little. At ss_hot the eye height falls by 1.1 mV and
the worse path's width by 0.035 UI, and at ss_cold both stay within 0.5 mV
and 0.01 UI. The scan below shows both paths at ss_hot, and the doubled loads
narrow the eye at its late edge.

.. image:: margin_ss_hot.png

The margin plot is made by ``make margin`` (``python3 -m sevrx.plot_margin``)
from the ``margin.json`` files of the two ss_hot runs of the same ``signoff
run`` (schematic, 135 bits compared).

The wire_load bench checks the step itself. It reads the capacitance of two
summer outputs and the four h1 wires from the imaginary part of each node's AC
admittance at ``wires`` 0, 1 and 2. The wire_step row requires that what
``wires`` 2 adds over ``wires`` 1 equals the 1x load within 2% on every net,
and a net with no 1x load counts as a 100% miss. At every corner the worst
difference is 0.0003%, with 6.0 fF on each summer output and 2.4 fF on each
h1 wire at the slow corners. The layout fault
(``tests/faults/layout_h1_wire_net.patch``) hangs one h1 wire load on the
wrong leg of its pair, and the row then reads 100% at every corner.

Skewed passives
---------------

The locked corners pair slow process with resistors and capacitors at 1.2
and fast process with 0.8. ``make skewed`` runs the lane with the passives
skewed the other way, at ss_hot with rfac and cfac at 0.8 (ss_hot_rc08) and
at ff_cold with 1.2 (ff_cold_rc12), each on codes that the RTL trained on the
bit model of its own corner. Both corners are defined in
``bench/corners/crossed.toml``, which CI does not run. Like the tables
above, these runs carry the source and drain junction areas of every device.
The figures are from the same ``signoff sim`` commands that the target runs,
with their output under ``/tmp``.

================================ ============ ============ =====================
Figure                           ss_hot_rc08  ff_cold_rc12 Limit
================================ ============ ============ =====================
bit errors, data and error path  0            0            0
bits compared                    135          135          at least 127
eye height at the slicer input   60.2 mV      202 mV       40 mVppd at ss
model eye, same bits and codes   69.1 mV      194 mV
model against transistors        15.3%        6.6%         at most 20%
energy per bit, VDD              0.651 pJ     0.556 pJ
h1 code, even / odd              17 / 16      4 / 2
h2 code, even / odd              5 / 5        -2 / -2
level code, even / odd           33 / 33      66 / 66
clock insertion to the slicers   28.9 ps      19.6 ps
CPU time of the bench            985 s        1135 s
================================ ============ ============ =====================

Both lanes recover every bit. At ss_hot_rc08 the eye is less than half of
the locked ss_hot figure, with the CTLE giving only 4.6 dB of boost there
against 6 dB, and the bit model's estimate at 1e-12 falls to 25.5 mV, below
the specification's 30 mVppd. That miss stands in ``signoff/pending``, and
``doc/corners.rst`` has the block figures at each crossing and a CTLE source
network that brings the estimate back to 37 mV.

Sources of figures
------------------

Every analog figure on this page comes from the bit model or from a
transistor simulation of the schematics, except the channel's, which come from
its bench model. Nothing is extracted, because no layout of the analog exists.
The model's parameters come from block simulations of the schematics at the
same corner. Where a run is given as a commit, it is a
``signoff run signoff/sevrx.toml`` on that commit unless the command says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 34 22 20

   * - Figures
     - Bench and command
     - Run
     - Source
   * - channel table, ``channel_loss.png``
     - ``python3 -m sevrx.plot_channel`` (ngspice ``.ac`` of ``bench/channel.sp``)
     - 5ed8385
     - bench model, outside the IP
   * - current CTLE
     - ``signoff sim`` of ctle, lane, lane_wires2x, model and offset, one corner at a time
     - 2c4d016
     - schematic, 135 bits; model for the model rows
   * - bias tails over the h1 codes
     - ``signoff sim`` of bias at each corner
     - 62832f6 (the bias bench of that commit on its circuits)
     - schematic
   * - lane results
     - lane, ``python3 -m sevrx.lane``
     - 9266347
     - schematic, 135 bits; model for the model eye and agreement rows
   * - ``eye_tt.png``
     - ``python3 -m sevrx.plot_eye`` on the lane run at tt
     - 9266347
     - schematic
   * - ``eye_ss_hot.png``
     - ``make eye_ss_hot``
     - CI run on 14254b5
     - schematic
   * - bit model, 14 Gb/s, per-path taps against a shared set
     - model, ``python3 -m sevrx.model_bench``
     - 9266347
     - model
   * - ``training_tt.png``
     - ``python3 -m sevrx.plot_training`` on the model run at tt
     - 9266347
     - model, trained by the RTL
   * - ``stateye_tt.png``
     - ``make stateye``
     - characterisation of the CI run on 14254b5
     - model
   * - logic
     - logic, ``python3 -m sevrx.logic_bench``
     - the bench by hand on this page's RTL
     - RTL around the model, and proofs on the RTL
   * - logic implementation, ``logic_routed.png``
     - flow, ``python3 -m sevrx.flow``
     - ``make flow`` on this page's RTL and flow files
     - the stock OpenROAD flow on the kit's slow and fast libraries
   * - training firmware
     - driver, ``python3 -m sevrx.driver``
     - ``signoff run --release`` on edc9123
     - C code on the model at each corner's committed characterisation, and on the RTL
   * - block results
     - input, ctle and h1loop
     - 9266347
     - schematic
   * - bias and error threshold
     - bias and threshold
     - not recorded on this page; the CI run on 14254b5 gives the same
     - schematic
   * - slicer offset after trim
     - ``signoff sim signoff/sevrx.toml offset`` at each corner
     - c940db9
     - schematic, 8 mismatch seeds
   * - planted faults
     - ``signoff sim`` of the input and model benches on clones with and without each patch
     - before the junction areas, commit not recorded; catches from 9266347
     - schematic (input), model
   * - characterisation run time
     - model bench, single runs on the shared machine
     - not recorded
     - schematic
   * - layout step, ``margin_ss_hot.png``
     - lane and lane_wires2x (``python3 -m sevrx.lane --wires 2``), h1loop; ``make margin``
     - 9266347
     - schematic, wire loads 1x and 2x
   * - wire_load step
     - wire_load
     - not recorded on this page
     - schematic
   * - skewed passives
     - ``make skewed``
     - not recorded, output under ``/tmp``
     - schematic; model for the model eye row
