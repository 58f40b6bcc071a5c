CTLE boost with low passives at slow process
============================================

The crossed corners (``doc/corners.rst``) put slow process with every resistor
and capacitor at 0.8. There the CTLE reached 4.6 dB of boost at 6 GHz against
6 dB, because the smaller degeneration resistor stands against the input
pair's 1/gm, and the model eye at ss_hot with those passives fell to 25.5 mV.

Attempt 1
---------

We tried a source network of 520 ohm and 800 fF in place of 320 ohm and
600 fF. The ``ctle`` deck gave 6.4 dB at ss_hot and 6.6 dB at ss_cold with
the passives at 0.8, and the model at ss_hot with those passives rose to
37.2 mV. At the locked slow corners, with the passives at 1.2, the same
network boosted 10.7 and 11.6 dB. The pulse at the slicer became narrow enough
that the lane's best sampling instant lay 8 to 14 ps from the instant chosen
on the model at ss_cold and ss_hot (from the lane's margin scans), and the
model's eye at ss_cold came out 27% above the lane's against the 20% that
``model_agreement`` allows. The lane had no errors.

The network went back to 320 ohm and 600 fF. A fix needs a boost that holds
6 dB with the passives at 0.8 without over-equalising at 1.2, for example a
degeneration capacitor that tracks the resistor less, and a characterisation
whose sampling instant agrees with the lane's to a few ps at every corner.
Our row ``ctle_boost_low_passives`` prints the low-passives boost at the slow
corners and stands in ``signoff/pending`` until then.

Attempt 2
---------

The passives explain only part of the loss. At ss_hot the bias cell gives each
tail 1.20 mA with the passives at 1.2 and 1.72 mA at 0.8, because the tail
holds 0.26 vdd across a load that scales with rfac. The larger current pulls
the source nodes down from 163 to 132 mV, and the 176-fin tails go into
triode, so their output resistance falls from 422 to 132 ohm. That resistance
sits in parallel with each half of R3 at DC, and at 0.8 it takes about half of
the degeneration. Holding R3 and C1 at their 1.2 values in the 0.8 pass of the
``ctle`` deck (an edit of the run folder) still gave only 6.4 dB at ss_hot and
6.7 dB at ss_cold. So about 2 dB of the spread comes from the passives and the
rest from the tails, which the bias cell sets and we left alone.

We took the passives out of the source network. R3 became N5, an nmos_lvt in
triode between the two sources with its gate at vdd, and C1 became NC1 and
NC2, one nmos_lvt on each source node with its gate at vdd and its drain and
source on the node. Neither scales with rfac or cfac. They follow process and
temperature instead, the same way as the input pair. A sweep of the ``ctle``
deck over 16 to 24 fins for N5 and 8000 to 15000 fins for each capacitor
picked 24 and 15000. N5 is then 384 ohm at ss_hot (R3 at rfac 1.2), 323 ohm at
ss_cold, 274 ohm at tt and 213 ohm at ff_cold, and it drops by only 6% with
the passives at 0.8. Each capacitor holds 0.78 pF of gate at ss_hot (1.16 pF
at ff_cold) and about 0.8 pF of junction to vss from the symbols' rule, so
the pair acts like about 0.8 pF across the sources, and the zero stays near
0.5 GHz at ss_hot whatever cfac is. At the 27 nm fin pitch and 54 nm gate
pitch each capacitor takes about 22 um² of active area. A mixed network, N5
with 600 fF times cfac and 4000 fins on each node, reached 6.22 and 6.11 dB
with the passives at 0.8, which leaves too little margin at ss_cold.

Every figure below is from ``signoff sim`` on the netlists of this network,
with the crossings from ``bench/corners/crossed.toml``.

==================================== ========= ========= ========= ========= ===================
Figure                               ss_hot    ss_cold   tt        ff_cold   Limit
==================================== ========= ========= ========= ========= ===================
CTLE boost at 6 GHz, before          8.61 dB   9.36 dB   9.43 dB   8.70 dB   at least 6 dB
CTLE boost at 6 GHz                  8.69 dB   8.74 dB   9.29 dB   9.58 dB   at least 6 dB
same, passives at 0.8, before        4.61 dB   4.75 dB                       at least 6 dB
same, passives at 0.8                6.42 dB   6.38 dB
CTLE DC gain                         -3.1 dB   -1.8 dB   -2.6 dB   -2.5 dB
CTLE peak                            10.3 GHz  10.8 GHz  12.1 GHz  13.9 GHz
worst tail against its target        3.7%      3.9%                          at most 5%
CTLE tail against its target         -0.3%     -1.7%
return loss, 10 MHz-6 GHz            13.1 dB             15.7 dB   15.6 dB   at least 10 dB
model eye height at 1e-12            102 mV    151 mV    134 mV    137 mV    at least 30 mVppd
lane bit errors                      0         0         0         0         0
lane eye height at the slicer input  161 mV    189 mV    191 mV    189 mV    40 mVppd at ss
model against transistors, before    11.0%     8.3%      12.9%     6.1%      at most 20%
model against transistors            10.2%     7.4%      12.8%     10.8%     at most 20%
h1 code, even / odd                  16 / 14   9 / 8     11 / 9    10 / 8
level code, even / odd               56 / 57   69 / 68   61 / 61   58 / 59
lane eye, wire loads doubled, before 160 mV    196 mV                        stretch, 40 mVppd
lane eye, wire loads doubled         160 mV    189 mV                        stretch, 40 mVppd
worst offset residual, before        9.5 mV    10.3 mV                       at most 12 mV
worst offset residual                9.5 mV    5.8 mV                        at most 12 mV
CPU time of the lane                 684 s     728 s     910 s     984 s
==================================== ========= ========= ========= ========= ===================

The figures marked before are from the datasheet and ``doc/corners.rst`` for
320 ohm and 600 fF. The model (``crossed_model``) gives an eye of 45.3 mV at
ss_hot_rc08 against 30 mVppd, up from 25.5 mV, and 89.0 mV at ss_cold_rc08,
up from 65.9 mV. The lane at ss_hot_rc08 (``crossed_lane``, 785 CPU-s)
recovers all 135 bits with an eye of 80.4 mV, up from 60.2 mV, and agrees
with the model to 10.4%, against 15.3% before. At the crossings in that file
the ``ctle`` deck gives:

================= ======== ======== ======== ======== ======== ======== ========
Figure            ss_cold  ss_hot   ff_hot   ff_hot   tt       tt       ff_cold
                  rc08     rc08     low_rc08 low_rc12 rc08     rc12     rc12
================= ======== ======== ======== ======== ======== ======== ========
CTLE boost        6.38 dB  6.42 dB  8.83 dB  9.30 dB  8.56 dB  9.45 dB  9.43 dB
CTLE DC gain      -1.9 dB  -3.2 dB  -3.5 dB  -2.0 dB  -3.1 dB  -1.8 dB  -0.3 dB
================= ======== ======== ======== ======== ======== ======== ========

The boost now spans 6.4 to 9.6 dB over the locked corners and the crossings,
against 4.6 to 10.9 dB before. Every lane recovers all 135 bits, and the
agreement with the model improves a little at the slow corners and at tt. At
ff_cold the CTLE now boosts 0.9 dB more than before, the lane's eye grows from
146 to 189 mV and the agreement moves from 6.1 to 10.8%, still well inside
20%. With this network the row ``ctle_boost_low_passives`` and the model eye
at ss_hot_rc08 are met, and both left ``signoff/pending``. The offset bench
(1317 and 1379 CPU-s) runs all 8 seeds at both slow corners.
