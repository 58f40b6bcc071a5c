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

====== ======= ============ ====== ====== ======
Corner Process vdd (V)      T (C)  rfac   cfac
====== ======= ============ ====== ====== ======
tt     tt      0.700        25     1.0    1.0
ss_hot ss      0.665        100    1.2    1.2
ss_cold ss     0.665        0      1.2    1.2
ff_cold ff     0.735        0      0.8    0.8
====== ======= ============ ====== ====== ======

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
latency, and checks every error-slicer bit against the sampled summer output
and its threshold. The DFE and level codes come from the lane's own pulse
response at the same corner, because the logic that trains them is not built
yet. A transient run in ngspice has no device noise, so a run proves no error
rate beyond its bit count.

.. include:: lane_results.rst

Block results
-------------

.. include:: block_results.rst
