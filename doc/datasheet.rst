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
td0..td4, te0..te4          in        per path data and error slicer trims, 16 is the centre
d0..d7, e0..e7              out       data and error words, d0 oldest, even bits from the even
                                      path, launched on the falling edge of clk_word
clk_word                    out       1.5 GHz word clock
vdd, vss                    supply
=========================== ========= ==========================================================

Lane results
------------

The lane bench (``python3 -m sevrx.lane`` under ``signoff``) runs the whole
transistor lane with PRBS7 on the victim and PRBS7 and PRBS9 on the two
aggressors of the coupled channel (15 dB loss and 30 dB crosstalk margin at
6 GHz), compares the recovered words with the bits sent after measuring the
latency, and checks every error-slicer bit whose sample lies more than 15 mV
from the threshold against the sampled summer output. The DFE and level codes come from the lane's own pulse
response at the same corner, because the logic that trains them is not built
yet. A transient run in ngspice has no device noise, so a run proves no error
rate beyond its bit count.

The figures are from ``signoff run signoff/sevrx.toml`` (``make check``), which
runs the lane once at each corner: 151 bits sent, of which the first 16 are
start-up bits left out of every figure, and 135 compared. Earlier runs of
``signoff sim`` at each corner gave the same figures.

================================ ======== ======== ======== ======== =====================
Figure                           tt       ss_hot   ss_cold  ff_cold  Limit
================================ ======== ======== ======== ======== =====================
bit errors, data and error path  0        0        0        0        0
bits compared                    135      135      135      135      at least 127
error-slicer bits checked        88       101      107      70
latency, pad to word (bits)      26.0     26.2     26.1     25.9
eye height at the slicer input   154 mV   124 mV   120 mV   137 mV   40 mVppd at ss
energy per bit, VDD              0.555 pJ 0.412 pJ 0.393 pJ 0.784 pJ at most 1.2 pJ at tt
main cursor at the summer        96.6 mV  88.2 mV  101.2 mV 87.4 mV
h1 code, even / odd              17 / 13  25 / 21  34 / 28  11 / 9
h2 code, even / odd              -7 / -7  -8 / -8  -14/-14  1 / 1
level code, even / odd           57 / 58  55 / 55  63 / 63  49 / 50
clock insertion to the slicers   19.5 ps  25.0 ps  23.4 ps  16.2 ps
CPU time of the run              1110 s   1110 s   1158 s   1127 s
================================ ======== ======== ======== ======== =====================

The eye height is the inner eye of the differential summer output, sampled at
each path's own clock edge at the slicers, worse path. The energy integrates
the lane's VDD current over the compared bits, clock buffers and demux
included. The bench draws the 100 uA of iref from the same supply, so iref is
included too (about 6 fJ a bit at tt). The bench clock drivers are not. Note
that h2 is negative at three corners and positive at ff_cold, which is why
the tap DACs carry a sign. The even-path error slicer runs at +L and the odd
one at -L, so both threshold polarities are checked in every run.

.. image:: eye_tt.png

The eye plot is made by ``python3 -m sevrx.plot_eye`` from the lane run at tt.

Block results
-------------

Block benches run through ``signoff sim`` at each corner. The input bench
drives a 100 ohm differential port into ``rx_pad``, ``rx_term`` and the CTLE
loaded by both summers, as in the lane. The ctle bench feeds the same front
end from a 50 ohm per leg source through the coupling capacitors. The h1loop
bench builds both paths with the skewed bench clock, h1 at full scale and
8 mV at the slicer inputs, and measures the worse direction.

============================ ======== ======== ======== ======== ==============
Figure                       tt       ss_hot   ss_cold  ff_cold  Limit
============================ ======== ======== ======== ======== ==============
return loss, 10 MHz-6 GHz    15.9 dB  13.2 dB  13.1 dB  16.0 dB  at least 10 dB
cal feedthrough (mV)         0.0001   0.013    0.00002  0.00001  at most 12 mV
CTLE boost at 6 GHz          9.5 dB   8.8 dB   9.7 dB   8.6 dB   at least 6 dB
CTLE DC gain                 -3.4 dB  -3.4 dB  -3.1 dB  -3.4 dB
termination common mode      0.518 V  0.492 V  0.492 V  0.544 V
CTLE output common mode      0.519 V  0.500 V  0.508 V  0.537 V
summer output common mode    0.521 V  0.500 V  0.500 V  0.544 V
h1 loop delay                39.7 ps  55.2 ps  50.8 ps  30.8 ps  at most 83 ps
h1 loop slack                39.9 ps  24.5 ps  28.8 ps  48.8 ps  at least 0 ps
h1 loop delay, wires x2      43.8 ps  62.3 ps  57.2 ps  33.0 ps  stretch, 83 ps
============================ ======== ======== ======== ======== ==============

The cal feedthrough is the differential signal left at the CTLE gates with cal
asserted while 500 mVppd arrives at the pad. The 0.74 vdd target for the CML outputs is 0.518 V at tt, 0.492 V at the slow
corners and 0.544 V at ff_cold. The tap DAC LSB at the summer output is about
1.05 mV and the threshold DAC LSB 1.69 mV at tt.
