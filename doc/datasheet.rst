sevrx datasheet
===============

sevrx is a 12 Gb/s NRZ half-rate receiver slice on ASAP7 low-threshold
FinFETs at 0.7 V. The lane takes a differential signal from its pad through a
50 ohm termination, one CTLE stage and two interleaved sampling paths, each with
its own summer, h1 and h2 taps, offset DAC, data slicer and error slicer, and
delivers 8-bit data and error words at 1.5 GHz. Every figure on this page is
from a pre-layout transistor simulation of the schematics (no extracted
layout exists), unless it says otherwise.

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

The figures are from ``signoff run signoff/sevrx.toml`` (``make check``),
which runs the lane once at each corner: 151 bits sent, of which the first 16
are start-up bits left out of every figure, and 135 compared. The model eye in
the agreement row is the bit model's noiseless summer output with the same
victim and aggressor bits, the same codes and each path's sampling instant as
measured in the lane.

================================ ======== ======== ======== ======== =====================
Figure                           tt       ss_hot   ss_cold  ff_cold  Limit
================================ ======== ======== ======== ======== =====================
bit errors, data and error path  0        0        0        0        0
bits compared                    135      135      135      135      at least 127
error-slicer bits checked        68       69       68       68
of them on the threshold's side  0        1        0        0
latency, pad to word (bits)      26.0     26.2     26.0     25.9
eye height at the slicer input   183 mV   163 mV   197 mV   146 mV   40 mVppd at ss
model eye, same bits and codes   163 mV   145 mV   183 mV   138 mV
model against transistors        11.1%    11.1%    6.8%     5.8%     at most 20%
energy per bit, VDD              0.575 pJ 0.437 pJ 0.429 pJ 0.791 pJ at most 1.2 pJ at tt
summer output common mode        0.513 V  0.486 V  0.489 V  0.538 V
h1 code, even / odd              9 / 7    12 / 11  10 / 7   7 / 6
h2 code, even / odd              -3 / -2  -3 / -2  -2 / -1  1 / 1
level code, even / odd           59 / 59  57 / 57  68 / 69  50 / 50
offset code, even / odd          0 / 0    0 / 0    0 / 0    1 / 0
trims, data and error            32       32       32       32
sampling instant after launch    790 ps   797 ps   790 ps   789 ps
clock insertion to the slicers   19.3 ps  24.8 ps  23.2 ps  16.1 ps
CPU time of the bench            1143 s   1147 s   1154 s   1232 s
================================ ======== ======== ======== ======== =====================

The eye height is the inner eye of the differential summer output, sampled at
each path's own clock edge at the slicers plus the slicer's aperture, worse
path. The energy integrates the lane's VDD current over the compared bits,
clock buffers and demux included. The bench draws the 100 uA of iref from the
same supply, so iref is included too (about 6 fJ a bit at tt). The bench clock
drivers are not. The summer common mode is the time average over the compared
bits in the lane deck. Note that h2 is negative at three corners and positive
at ff_cold, which is why the tap DACs carry a sign. The trims stay at their
centre because the schematic has no mismatch. Few error-slicer bits fall on
the threshold's own side of zero outside the 15 mV margin, because L sits
close to the main cursor, so the error threshold is measured on its own by the
threshold bench below.

.. image:: eye_tt.png

The eye plot is made by ``python3 -m sevrx.plot_eye`` from the lane run at tt
of the same ``signoff run``.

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
eye height at 1e-12              119 mV   90 mV    141 mV   97 mV    at least 30 mVppd
eye width at 1e-12               0.72 UI  0.66 UI  0.77 UI  0.69 UI  at least 0.2 UI
noise at the slicer input (rms)  4.2 mV   5.0 mV   3.8 mV   4.0 mV   stated
random jitter assumed (rms)      0.5 ps   0.5 ps   0.5 ps   0.5 ps   stated
training from reset              5.6 us   6.9 us   5.6 us   6.9 us   at most 200 us
core cycles of training          2082     2594     2082     2594
eye height at 14 Gb/s            102 mV   74 mV    125 mV   82 mV    stretch, 30 mVppd
eye width at 14 Gb/s             0.68 UI  0.60 UI  0.74 UI  0.65 UI  stretch, 0.2 UI
worst eye, per-path taps         108 mV   81 mV    129 mV   87 mV    printed only
worst eye, one shared tap set    105 mV   76 mV    127 mV   84 mV    printed only
CPU time of the bench            216 s    215 s    223 s    234 s
================================ ======== ======== ======== ======== =====================

Most of the noise is the StrongARM estimate (3.4 to 4.7 mV rms), which
counts every device that integrates onto the slicer's internal nodes with a
noise factor of 1. The last two rows take the worst eye over gain, offset and
skew spreads of ±10%, ±10% and ±5% between the paths, with each path's own
h1, h2 and L against one set shared by both. The training trace below is made
by ``python3 -m sevrx.plot_training`` from the model bench's run at tt.

.. image:: training_tt.png

Logic
-----

The logic (``rtl/``) registers the 8-bit data and error words of the demux
into 32-bit words, runs the trim, adapt and check steps of training on the
375 MHz core clock and holds the codes. Its registers are in
``registers.rst``, generated from ``rtl/registers.txt``. The logic bench
(``python3 -m sevrx.logic_bench``) drives the RTL in Verilator through cocotb
with its loops closed around the bit model at the committed tt
characterisation, and runs the reset test in Icarus with clk_word held low
while reset is high.

============================================ ===============
Figure (logic bench)                         Value
============================================ ===============
cases run                                    12
cases failed                                 0
output bits unknown 8 cycles after reset     0
core cycles of training from reset at tt     2082
CPU time of the bench                        about 36 s
============================================ ===============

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
return loss, 10 MHz-6 GHz    15.9 dB  13.2 dB  13.1 dB  16.0 dB  at least 10 dB
cal feedthrough (mV)         0.0001   0.013    0.00002  0.00001  at most 12 mV
CTLE boost at 6 GHz                   8.6 dB   9.4 dB            at least 6 dB
CTLE DC gain                          -3.1 dB  -2.6 dB
termination common mode               0.492 V  0.492 V
CTLE output common mode               0.493 V  0.495 V
summer output common mode             0.490 V  0.492 V
h1 loop delay                         52.9 ps  48.9 ps           at most 83 ps
h1 loop slack                         26.8 ps  30.7 ps           at least 0 ps
h1 loop delay, wires x2               60.0 ps  55.2 ps           stretch, 83 ps
============================ ======== ======== ======== ======== ==============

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
tap DACs, and the threshold bench ramps the summer output of one path slowly
across +L and -L with the clock running and the lane's own ``thr_dac``.

=============================================== ======== ======== ======== ======== ==============
Figure                                          tt       ss_hot   ss_cold  ff_cold  Limit
=============================================== ======== ======== ======== ======== ==============
worst tail against its target                   2.8%     3.7%     3.9%     3.6%     at most 5%
summer common mode less vcm_ref                 -2.7 mV  -4.2 mV  -3.2 mV  -2.3 mV
bias cell supply current (iref excluded)        337 uA   277 uA   273 uA   430 uA
error-slicer switching point against L x LSB    3.97 mV  5.31 mV  2.32 mV  4.98 mV  at most 5 mV
slicer offset at trim centre (no mismatch)      -1.8 mV  -2.5 mV  -1.1 mV  -1.7 mV
level LSB of ``thr_dac``                        1.685 mV 1.598 mV 1.601 mV 1.769 mV
=============================================== ======== ======== ======== ======== ==============

The error threshold misses its 5 mV at ss_hot. The switching points at +L lie
within 0.4 mV of L times the LSB, and those at -L lie 2.0 to 5.3 mV beyond it,
because the untrimmed nominal slicer switches 1 to 2.5 mV below zero and the
threshold pair gives about 2.5% more than the DAC's step. In operation the trim
would take out the slicer's own part, but the bit model does not yet carry the
slicer's nominal offset, so the codes that it trains leave the trims at their
centre. The row stays in ``signoff/pending``.

Slicer offset after trim
------------------------

Each slicer has a 6-bit trim on an auxiliary pair driven by two R-2R ladders,
code 32 the centre. The offset bench (``python3 -m sevrx.offset``) gives every
device of the front end, the bias cell, both summers with their tap DACs and
the four slicers its own threshold offset (DELVTRAND, 10 mV sigma) from 8
fixed seeds. It runs the logic's trim with cal asserted and the transmitter
sending, as a bisection over the same codes, stepping O when a trim is pinned
at its rail. It then finds each slicer's residual through the path's own
offset DAC, with the taps at zero and at code 32. The residual of a data slicer
after the offset loop is the difference of its path's two residuals plus one O
step. The figures are from ``signoff sim signoff/sevrx.toml offset`` at each
corner on the schematics.

=============================================== ======== ======== ======== ======== ==============
Figure (offset bench)                           tt       ss_hot   ss_cold  ff_cold  Limit
=============================================== ======== ======== ======== ======== ==============
worst residual after trim                       7.5 mV   4.9 mV   5.4 mV   6.0 mV   at most 12 mV
seeds simulated                                 8        8        8        8        at least 8
offsets before trim, rms of the 32 slicers      29.5 mV  29.6 mV  29.9 mV  27.9 mV
trim reach, low / high                          -104/+100 -109/+97 -102/+96 -99/+95  ±80 mV
largest trim step                               4.9 mV   5.0 mV   4.1 mV   4.4 mV   at most 6 mV
trims that failed                               0        0        0        0
searches left open at their probe limit         6        3        6        0
CPU time of the bench                           1799 s   1547 s   1823 s   1775 s
=============================================== ======== ======== ======== ======== ==============

A search that has not narrowed to 1.5 offset LSBs within its probes is
reported at the bound farther from the cal zero, so those residuals are
upper bounds. The trim reach and steps come from a sweep of the nominal slicer
alone in the same bench. The bench now runs ngspice with KLU, takes its first
decision on the first clock edge and lets both paths search at once, and at tt
it took 1234 CPU-s and 172 clock cycles where the earlier bench took 1909 CPU-s
and 231 cycles on the same loaded machine.
