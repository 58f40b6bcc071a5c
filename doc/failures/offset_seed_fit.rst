Offset residual read at the taps' own contribution
==================================================

A review ran the offset bench at ss_hot on 8 seeds other than its own 1 to 8
and got 60.2 mV on one seed's odd path with the taps at mid code, the same
figure for both slicers, while that path's residuals with the taps idle were
under 0.4 mV. That is about what h1 and h2 add at code 32. The seeds were not
recorded, so we ran the bench of commit 4f165a4 by hand at ss_hot on seeds 9
to 40, one seed at a time. Three seeds missed 12 mV, all with the taps at mid
code and both slicers of one path alike:

==== ==== ========================= ==========================
Seed Path Residual, taps at code 32 Residuals with taps idle
==== ==== ========================= ==========================
13   odd  23.8 mV                   -0.36 and -0.24 mV
18   odd  -72.1 mV                  -0.14 and -1.57 mV
20   even 46.6 mV                   0.42 and 1.60 mV
==== ==== ========================= ==========================

Cause
-----

With the taps at mid code, each tap followed a latch, as in the lane: h1 of
one path followed the other path's data latch and h2 its own. Both paths
searched at once, so the tap states of one path's samples were set by the
other path's decisions, and each sample took whatever state the two latches
left. The odd latch resolves about 65 ps after its own edge, which is 10 to
20 ps before the even edge, so the even path's h1 was still moving while the
even slicer sampled. The summer output read 8 ps before the edge was then not
the output the slicer decided on. At seed 18 the even data slicer decided +1
at 6.2 mV in one state and -1 at 11.9 mV in the other. Its bracket came out
inverted and its search swung between two codes, so its data latch toggled
every cycle. The odd path then saw h1 and h2 agree on every sample from its
fourth on, and each of those samples was forced about 70 mV from the cal zero.
Its bracket stayed open between -75.4 and +0.5 mV, and the bench reported an
open search at its farther bound, which is one of those forced samples, for
both slicers. At seed 20 the odd data latch was read as a decision at 0.1 V,
65 ps after its edge, while it was still rising, and the same lock followed
on the even path.

The summer output does not move with the tap codes by anything like that.
With the bench holding the taps' data still at seed 18, the odd path's output
at its offset code is -5.55 mV with the taps idle, and -4.46 mV as the mean
of the two states in which h1 and h2 pull opposite ways. The mean of the two
states in which they agree is -4.48 mV, so the taps add about 1.1 mV there.
This is a fault of the bench, not of the circuit.

Fix
---

The bench now holds each tap's data itself. The h2 tap of each path takes its
data from two bench sources instead of its own latch, and the h1 tap from two
more instead of the other path's latch, while the latches still drive their
h1 wires and loads. With the taps at mid code every sample is static. The cal
zero is the mean of the summer output in the two states with h1 and h2 apart,
each sampled at the path's own offset code, because one step of the
mismatched offset DAC at a carry was seen at twice the mean step. A decision
counts once its latch is within a fifth of half the supply of a rail, and the
latch as it stands just before the path's next edge puts right any decision
that was read too early.

With the fix the three seeds read as follows at ss_hot, data slicer first
(this bench by hand, one seed at a time, with the transmitters still in the
deck):

==== ==== ========================== ==========================
Seed Path Residuals, taps at code 32 Residuals with taps idle
==== ==== ========================== ==========================
13   odd  1.68 and 0.92 mV           -0.55 and 0.43 mV
18   odd  -2.45 and -2.45 mV         -0.47 and -0.47 mV
20   even 1.39 and 0.27 mV           0.47 and -0.47 mV
==== ==== ========================== ==========================

The rebuilt bench on 32 seeds
-----------------------------

``make offset_seeds`` on commit 2f7999d ran the bench at ss_hot on seeds 9 to
40, four ``signoff sim`` runs of 8 seeds side by side. No seed reaches 12 mV:

=========== ============ ================= ===================== ============= ======
Seeds       residual_mv  worst own, taps   worst after the loop  open brackets cycles
=========== ============ ================= ===================== ============= ======
9 to 16     5.18 mV      5.18 mV (12 odd)  4.57 mV (15 even)     6             125
17 to 24    6.38 mV      5.06 mV (21 even) 6.38 mV (22 even)     0             128
25 to 32    4.45 mV      4.45 mV (31 odd)  3.73 mV (32 even)     5             115
33 to 40    5.27 mV      5.27 mV (33 odd)  3.80 mV (35 even)     4             120
=========== ============ ================= ===================== ============= ======

Every worst case is at mid code. Seeds 13, 18 and 20 read 1.66, -2.91 and
-2.13 mV at their worst slicer. The 15 open brackets are reported at their
farther bound, so those residuals are upper bounds. In the runs we traced at
ss_cold, each open bracket lay between two neighbouring codes of the offset
DAC more than 1.5 LSB apart. The old bench took 797 cycles for the same seeds
by hand and this one 488. The largest shift of a cal zero when the taps go to
code 32 is 3.8 mV.
