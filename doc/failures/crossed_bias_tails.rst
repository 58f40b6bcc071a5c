CML tails at the crossed corners
================================

The bias cell holds every CML tail at its share of 0.26 vdd over its load. At
the four locked corners the worst tail was within 3.9% of its target, but at
the crossings of ``bench/corners/crossed.toml`` it was 10.9% off at
ss_cold_rc08, 13.4% at ss_hot_rc08, 6.1% at ff_hot_low_rc08 and 9.2% at
ff_hot_low_rc12, against 5%.

Two faults add up there. The first is in the replica loops. Each amplifier is
a single stage whose output is the line itself, so its pmos mirror node sits
at vdd less a pmos gate voltage while its output sits at the tail's gate
voltage. The two differ by up to 90 mV, and with a gain of about 6 that leaves
an offset on the replica load. At ff_hot_low_rc12 the replica node sat
13.7 mV below its reference (every tail about 8% high), and at ss_hot_rc08
6.2 mV above it (about 4% low).

The second is in the tap DAC. A tap at full scale runs all 63 units through
one 40-fin steering device, while at code 0 they share the 80 fins of the split
pair, and at a mid code they spread over both. At ss_hot_rc08 the full-scale
tail sits at 0.16 V and the unit sources at 0.12 V, which is in triode for a
20 nm device at these currents, against 0.24 V and 0.17 V at code 0. The
current therefore falls with the density in the steering device. Note that
the ``bias`` bench sees only code 0 and full scale, while the highest current
is at a mid code. The table gives the h1 tap against its target at a sweep of
codes (op at each code, the cell as on main).

=========== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Code        0      8      16     24     31     32     40     48     56     63
=========== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
ss_hot      +3.6%  +4.7%  +5.2%  +5.3%  +4.9%  +4.8%  +3.6%  +1.8%  -0.8%  -3.7%
ss_hot_rc08 +8.0%  +12.1% +14.3% +14.5% +12.9% +12.5% +8.5%  +2.4%  -5.4%  -13.4%
=========== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

So on main a mid code already misses 5% at the locked ss_hot corner, which
the bench does not show. A longer device does not help. In the kit's cards a
20 nm and a 40 nm device gain the same share of current between 0.15 V and
0.2 V of drain voltage (12% at 0.45 V of gate voltage, ss at 100 C), because
the cards carry no length dependence in their output conductance. Lower
overdrive and more drain voltage do help (7% at 0.35 V of gate voltage).

Attempts 1 to 3 were run with the ``bias`` deck at the four locked corners and
the first four crossings, and with the ``h1loop`` deck at ss_hot and the
``ctle`` deck at ss_hot and ss_cold, all by ``signoff sim``, or by ngspice on
the same decks with the changed netlists while sweeping. Attempts 4 and 5 add
tt_rc08 and tt_rc12, and their sections list what else was run. An attempt may
be kept only if the locked corners stay within 5% with no worse a worst tail
than before (3.86%), the crossings improve, and the h1 loop and CTLE rows
still hold. The ``threshold`` deck was run on attempt 3 at ss_hot alone, and
gave 3.67 mV against 5 mV (the README gives 4.0 mV for main). The lane and
model benches were not run on any attempt, and the offset bench only where
noted below.

Attempt 1: a second stage in each replica amplifier
----------------------------------------------------

Each amplifier drives a pmos common-source stage (18 fins) into a one-fin nmos
diode on the line, and the first stage takes its output from the other side of
its mirror so that the loop keeps its sign. The pmos stage runs at the density
of the amplifier's own loads (12 fins at 10 uA each), so the pair's two drains
sit at the same voltage at every corner and the mirror carries no systematic
offset. The remaining offset comes from the spread of the line current with
rfac and vdd, and lies between -2.7 and +0.6 mV at the eight corners, against
-13.7 to +6.2 mV before.

The first version put a 1 pF compensation capacitor on the first-stage
output. The ``h1loop`` deck starts its transient with ``uic`` and only the
lines and vcm_ref set, and that node starts from zero and needs about 40 ns
to charge from 10 uA. The summer common mode fell to 0.29 V and no step could
be timed. Without it, and with a two-fin diode and 1 pF on the line, the loop
rang: a 5 fC kick on each line overshot by 70% at tt. With the line capacitor
at 3 pF and a one-fin diode, the overshoot is 3% at tt and 15% at ff_cold.
Two nanoseconds after the kick the line is back within 0.1 mV at tt and
ff_cold and within 0.5 mV at ss_hot_rc08, where the old cell still held
3.0 mV of a 4.5 mV dip at ss_hot. The bias cell draws 368 uA at tt, against
337 uA before.

================= ========== ========== ==========
Corner            Main       Attempt 1  Attempt 1,
                                        copy 5 fins
================= ========== ========== ==========
tt                2.76%      2.72%      2.71%
ss_hot            3.69%      4.95%*     4.37%*
ss_cold           3.86%      3.30%      3.35%
ff_cold           3.58%      2.07%      2.41%
ss_cold_rc08      10.89%     10.61%     11.92%
ss_hot_rc08       13.38%     14.04%     14.72%
ff_hot_low_rc08   6.09%      3.94%      4.37%
ff_hot_low_rc12   9.17%      3.11%      2.24%
================= ========== ========== ==========

The figure is the worst tail of the ``bias`` deck (``tail_error_max_pct``),
and an asterisk marks a locked corner that is worse than on main. The CTLE and
main tails now lie within 1.5% at every corner, and both fast crossings pass.
The taps do not, because the old amplifier offset had been pulling the tap
line down at the slow corners and so centred the spread between code 0 and
full scale, which is 7% wide at ss_hot and 21% at ss_hot_rc08. Without the
offset the tap at code 0 sets the worst figure at ss_hot. A wider steering
copy in the tap replica (5 fins in place of 4) moves the spread down but
cannot narrow it. The ``h1loop`` deck at ss_hot gave 70.3 ps (9.4 ps of slack)
and 78.4 ps with the wires doubled. The ``ctle`` deck gave 8.56 dB of boost at
ss_hot and 9.27 dB at ss_cold. Not kept, because ss_hot is worse than on main
and ss_hot_rc08 does not improve.

Attempt 2: twice the fins in the tap unit sources
-------------------------------------------------

On top of attempt 1, every unit source of ``tap_dac`` gets two fins a unit in
place of one (126 fins a DAC), with the source copy of the tap replica at 10
fins and its steering copy at 5. The lower overdrive puts vb_tap about 0.1 V
lower, and the sources saturate earlier.

================= ========== ==========
Corner            Main       Attempt 2
================= ========== ==========
tt                2.76%      2.18%
ss_hot            3.69%      3.75%
ss_cold           3.86%      2.22%
ff_cold           3.58%      1.77%
ss_cold_rc08      10.89%     8.29%*
ss_hot_rc08       13.38%     11.02%*
ff_hot_low_rc08   6.09%      3.22%
ff_hot_low_rc12   9.17%      3.69%
================= ========== ==========

Here an asterisk marks a miss of 5%. The full-scale sources still sit at
about 0.10 V at ss_hot_rc08, so the spread only falls from 21% to 16%. The
``h1loop`` deck at ss_hot gave 72.0 ps with 7.7 ps of slack, but with the
wires doubled one path no longer toggled (the deck prints 999), where main
gives 78.5 ps with 1.2 ps of slack. We take the cause to be the junction
capacitance that the wider sources add behind the switches, but did not trace
it. Doubling the switches as well (4 fins a unit) brought the crossings to
6.7% and 9.0%, but then neither path toggled even at the drawn wire loads.
Not kept, because it gives up the doubled-wire h1 loop for a partial gain at
the crossings.

Attempt 3: wider steering and split pairs
-----------------------------------------

On top of attempt 1, the steering pairs and the split pair of ``tap_dac`` go
from 40 to 44 fins, and the steering copy of the tap replica goes from 4 to 5
fins, which lies between the 3.5 fins that would copy full scale and the 7
that would copy code 0. The full-scale tail rises, and the spread at
ss_hot_rc08 falls from 21% to 18%.

================= ========== ========== ========== ========== ============
Corner            Main       Attempt 3  CTLE       Tap at     Tap at full
                                                   code 0     scale
================= ========== ========== ========== ========== ============
tt                2.76%      1.88%      +0.30%     +1.76%     -1.88%
ss_hot            3.69%      3.16%      +0.79%     +3.16%     -2.93%
ss_cold           3.86%      2.31%      +0.24%     +2.07%     -2.31%
ff_cold           3.58%      1.75%      +0.09%     +1.30%     -1.75%
ss_cold_rc08      10.89%     9.04%*     -0.99%     +4.82%     -9.04%
ss_hot_rc08       13.38%     11.44%*    -1.07%     +6.66%     -11.44%
ff_hot_low_rc08   6.09%      3.10%      +0.30%     +2.40%     -3.10%
ff_hot_low_rc12   9.17%      2.48%      +1.42%     +2.48%     -0.19%
================= ========== ========== ========== ========== ============

With the schematics of this attempt, ``signoff sim`` gave:

=================================== ========== ========== ==============
Figure                              Main       Attempt 3  Limit
=================================== ========== ========== ==============
h1 loop delay, ss_hot               70.2 ps    70.8 ps    at most 83 ps
h1 loop slack, ss_hot               9.5 ps     8.9 ps     at least 0 ps
h1 loop delay, wires x2, ss_hot     78.5 ps    79.7 ps    stretch, 83 ps
h1 loop slack, wires x2, ss_hot     1.2 ps     -0.01 ps
h1 loop delay, ss_cold              64.3 ps    65.2 ps    at most 83 ps
h1 loop slack, ss_cold              15.4 ps    14.5 ps    at least 0 ps
h1 loop delay, wires x2, ss_cold    71.7 ps    72.7 ps    stretch, 83 ps
CTLE boost, ss_hot                  8.61 dB    8.56 dB    at least 6 dB
CTLE boost, ss_cold                 9.36 dB    9.27 dB    at least 6 dB
CTLE boost, low passives, ss_hot    4.61 dB    4.36 dB    6 dB, pending
CTLE boost, low passives, ss_cold   4.75 dB    4.47 dB    6 dB, pending
Bias cell supply, tt                337 uA     368 uA
=================================== ========== ========== ==============

With the wires doubled the h1 step now reaches 90% at the next sampling edge
itself, so the stretch margin is gone, although the slicer still takes the
right decision. The boost with low passives falls by about 0.3 dB, with the
CTLE tail now at its target there (it was 4% low) and the DC gain 0.3 dB
higher. The tap at a mid code also improves
(+4.6% at code 24 at ss_hot, +11.8% at ss_hot_rc08), but it remains the
highest current of the sweep.

A sweep of the pair width with the same replica gave 13.0% at ss_hot_rc08
with 42 fins and 8.6% with 48 fins. With 56 fins and a 6-fin copy the
crossings came to 5.2% and 6.9%, but the h1 loop took 72.7 ps at ss_hot and
no longer toggled with the wires doubled. With 56 fins, sources and switches
doubled and a 7-fin copy, every corner was within 3.6%, but the even-to-odd
step was not seen at the drawn wire loads, and the odd-to-even one took
75.7 ps. Attempt 3 met every condition above, but the crossings at slow
process still miss. In a whole signoff run (commit edc9123) it then broke the
offset bench at the slow corners (70.5 mV at ss_hot and 57.4 mV at ss_cold,
seeds 7 and 8 of the odd path with the taps at mid code), so the bias cell and
the tap DAC are back as they were before attempt 1
(``doc/failures/bias_tap_mid_code.rst``).

Attempt 4: steering pairs of its own for each bit
-------------------------------------------------

The bias cell is as on main except for the tap replica, and ``tap_dac`` gives
every bit its own pair A, crossed pair B and split pair in place of the three
shared 40-fin pairs. A bit that is on runs through one device of its pair, and
a bit that is off runs through both devices of its split pair, so each split
device has half the fins of a pair device. The bit's tail then sits at the
same voltage whichever way it is switched. Bits 4 and 5 have 10 and 20 fins a
pair device (1.6 units a fin), bits 2 and 3 have 2 and 4 (2 units a fin), and
bits 0 and 1 have one fin, with one-fin split devices that run at half the
density of their pairs. The tap replica copies bits 4 and 5: 8 units of
source, a 16-fin switch and a 5-fin steering copy over a load of 2424 ohm
(the summer load times 75.75 / 2 x 4 / 8).

The pairs come to 38 fins a side, so each data input carries 76 gate fins (80
on main) and each summer output 96 drain fins (120 on main). We held the gate
load under 80 fins because it sets the h1 loop. With a 2-fin pair in bit 1 (39
fins a side) and in bit 0 as well (40 fins a side, every bit at one density)
the ``h1loop`` deck took 70.28 and 70.42 ps at ss_hot, against 70.24 ps on
main. With bit 4 at 2 units a fin the tap fell 2.6% further at ss_hot_rc08,
and with bit 5 at 18 fins 2.5%, so the large bits stay at 1.6 units a fin.
Those sizings were run by ngspice on the bias and h1loop decks with the
netlists changed, and the tables below are from ``signoff sim`` on the drawn
cells.

================= ========== ========== ========== ========== ============
Corner            Main       Attempt 4  CTLE       Tap at     Tap at full
                                                   code 0     scale
================= ========== ========== ========== ========== ============
tt                3.87%      0.48%      +0.43%     +0.06%     -0.48%
ss_hot            5.27%*     1.93%      -0.27%     -1.00%     -1.93%
ss_cold           3.86%      2.55%      -1.74%     -1.99%     -2.55%
ff_cold           4.57%      1.65%      +1.65%     +1.28%     +0.80%
ss_cold_rc08      10.89%*    7.11%*     -4.15%     -5.36%     -7.11%
ss_hot_rc08       14.52%*    10.43%*    -4.30%     -8.40%     -10.43%
ff_hot_low_rc08   7.80%*     2.45%      +2.45%     +1.39%     +0.35%
ff_hot_low_rc12   10.16%*    7.74%*     +7.74%     +6.89%     +6.37%
tt_rc08           5.12%*     2.45%      -0.74%     -1.44%     -2.45%
tt_rc12           3.85%      1.31%      +1.31%     +1.04%     +0.66%
================= ========== ========== ========== ========== ============

The first two columns are ``tail_error_max_pct`` of the ``bias`` deck, which
now includes the sweep of the h1 code, and main is commit a104a06 with the
same deck. An asterisk marks a miss of 5%. Over the codes 0 to 56 the tap
moves by at most 0.6% at every corner (from -8.40% to -8.99% at ss_hot_rc08,
where it moved by 20% over the same codes on main). The further step at code
63 (1.4% at ss_hot_rc08) comes from bits 0 and 1, which cannot keep their
density. The level that is left at the slow crossings is the offset of the
single-stage amplifier. At ss_hot_rc08 the line sits at 0.54 V and the
amplifier's mirror at 0.39 V, and the replica node ends 13 mV above its
reference (7.6% low). The tails of the DAC follow the replica to within 1 mV
there. At ff_hot_low_rc12 the worst tail is now the CTLE (+7.7%), whose line
this attempt does not change.

=================================== ========== ========== ==============
Figure                              Main       Attempt 4  Limit
=================================== ========== ========== ==============
h1 loop delay, ss_hot               70.24 ps   70.10 ps   at most 83 ps
h1 loop slack, ss_hot               9.50 ps    9.64 ps    at least 0 ps
h1 loop delay, wires x2, ss_hot     78.51 ps   78.11 ps   stretch, 83 ps
h1 loop slack, wires x2, ss_hot     1.23 ps    1.62 ps
h1 loop delay, ss_cold              64.29 ps   64.07 ps   at most 83 ps
h1 loop slack, ss_cold              15.38 ps   15.60 ps   at least 0 ps
h1 loop delay, wires x2, ss_cold    71.65 ps   71.42 ps   stretch, 83 ps
h1 loop slack, wires x2, ss_cold    8.01 ps    8.24 ps
CTLE boost, ss_hot                  8.69 dB    8.69 dB    at least 6 dB
CTLE boost, low passives, ss_hot    6.42 dB    6.42 dB    at least 6 dB
Bias cell supply, tt                337 uA     366 uA
Offset residual, tt                 5.7 mV     6.32 mV    at most 12 mV
Offset residual, ss_hot             5.1 mV     4.27 mV    at most 12 mV
Offset residual, ss_cold            4.8 mV     5.47 mV    at most 12 mV
Offset residual, ff_cold            5.4 mV     7.75 mV    at most 12 mV
Offset residual, seeds 9 to 40      6.38 mV    6.68 mV
=================================== ========== ========== ==============

The h1 step at ss_hot grows from 120.6 to 128.6 mV, because the tap at full
scale is now 1.9% low where it was 3.7% low. The bias cell draws 29 uA more,
for the 3 units that the replica gains. The main column of the
offset rows at the four corners is the datasheet's (bench of commit 2f7999d)
and was not rerun here. The row for seeds 9 to 40 is ``make offset_seeds`` at
ss_hot on a104a06 and on this attempt, run alone on the machine. The worst
residual of the four corners is now seed 3's even error slicer with the taps
at code 32 at ff_cold, and of seeds 9 to 40 seed 12's odd error slicer with
the taps at code 32 (seed 21's even data slicer after the offset loop on
a104a06). The draws of every device change with the redrawn DAC, which has
122 devices in place of 92, so no seed's figure compares one to one. Kept,
because every locked corner holds 5% with a worst tail of 2.55% (5.27% on
main), every crossing improves and two of them (ff_hot_low_rc08 and tt_rc08)
now pass, and the h1 loop, CTLE and offset rows hold.

Attempt 5: attempt 4 with a second stage in the tap amplifier
-------------------------------------------------------------

On top of attempt 4, the amplifier of the tap line alone gets the second stage
of attempt 1: 12-fin pmos loads, an 18-fin pmos stage into a one-fin diode on
the line, and 3 pF on the line. The CTLE and summer lines are as on main. This
attempt was run by ngspice on the ``bias`` and ``h1loop`` decks with the
netlists changed, the bias cell netlisted from its drawing.

================= ========== ========== ========== ========== ============
Corner            Attempt 4  Attempt 5  CTLE       Tap at     Tap at full
                                                   code 0     scale
================= ========== ========== ========== ========== ============
tt                0.48%      0.46%      +0.43%     +0.09%     -0.46%
ss_hot            1.93%      0.66%      -0.27%     +0.33%     -0.66%
ss_cold           2.55%      1.74%      -1.74%     +0.04%     -0.57%
ff_cold           1.65%      1.65%      +1.65%     -0.08%     -0.54%
ss_cold_rc08      7.11%*     4.15%      -4.15%     -1.53%     -3.63%
ss_hot_rc08       10.43%*    6.77%*     -4.30%     -4.37%     -6.77%
ff_hot_low_rc08   2.45%      2.45%      +2.45%     -0.17%     -1.13%
ff_hot_low_rc12   7.74%*     7.74%*     +7.74%     +1.26%     +0.85%
tt_rc08           2.45%      1.74%      -0.74%     -0.69%     -1.74%
tt_rc12           1.31%      1.31%      +1.31%     +0.50%     +0.13%
================= ========== ========== ========== ========== ============

The replica now ends between -2.5 mV (ff_hot_low_rc12) and +6.4 mV
(ss_hot_rc08) off its reference, against -12.3 and +13.2 mV in attempt 4. At
ss_hot_rc08 the line sits at 0.60 V, which leaves the pmos stage about 65 mV,
and we take that to be what unbalances the first stage there. Bits 0 and 1 still
take 1.7% off the tap at code 63 there.

The ``h1loop`` deck at ss_hot gave 70.60 ps with 9.14 ps of slack, and 78.56 ps
with 1.17 ps of slack with the wires doubled, all worse than main. The h1 step
grew to 130.9 mV, with the tap at full scale now 0.7% low at ss_hot. With
pairs of 1, 2, 2, 4, 8 and 16 fins (68 gate fins a data input) and a 4-fin
steering copy the loop came to 69.92 ps, 9.81 ps and 2.55 ps, but the tap at
ss_hot_rc08 fell to 13.4% low. The ``ctle`` and offset benches were not run
on this attempt. Not kept, because the h1 loop is worse than on main.

Attempt 6: wider loads in the tap amplifier
-------------------------------------------

On top of attempt 4, the pmos loads of the tap amplifier go from 6 to 9 fins,
which lifts its mirror towards the line at the slow crossings and away from
it at ff_hot_low_rc12, where the CTLE already sets the worst tail. This
attempt was run by ngspice on the ``bias`` and ``h1loop`` decks with the
netlists changed, and is not drawn.

================= ========== ========== ========== ========== ============
Corner            Attempt 4  Attempt 6  CTLE       Tap at     Tap at full
                                                   code 0     scale
================= ========== ========== ========== ========== ============
tt                0.48%      0.67%      +0.43%     +0.67%     +0.10%
ss_hot            1.93%      0.95%      -0.27%     +0.02%     -0.95%
ss_cold           2.55%      1.99%      -1.74%     -1.41%     -1.99%
ff_cold           1.65%      1.80%      +1.65%     +1.80%     +1.30%
ss_cold_rc08      7.11%*     6.56%*     -4.15%     -4.75%     -6.56%
ss_hot_rc08       10.43%*    9.52%*     -4.30%     -7.41%     -9.52%
ff_hot_low_rc08   2.45%      2.45%      +2.45%     +2.29%     +1.20%
ff_hot_low_rc12   7.74%*     7.74%*     +7.74%     +7.74%     +7.20%
tt_rc08           2.45%      1.91%      -0.74%     -0.87%     -1.91%
tt_rc12           1.31%      1.65%      +1.31%     +1.65%     +1.27%
================= ========== ========== ========== ========== ============

The ``h1loop`` deck at ss_hot gave 70.13 ps with 9.61 ps of slack, and 1.70 ps
of slack with the wires doubled. With 12-fin loads ss_hot_rc08 came to 9.05%
and ff_hot_low_rc12 to 8.29%, the tap now the worst there. The gain is about
1% at the slow crossings, and none of them passes. Not kept, because it was
not drawn nor run through the offset bench in this round, and it leaves every
crossing that misses still missing.

Attempt 7: a second stage in all three amplifiers
-------------------------------------------------

On top of attempt 4, the CTLE, summer and tap amplifiers each get the second
stage of attempt 1: 12-fin pmos loads, an 18-fin pmos stage into a one-fin
diode on the line, and 3 pF on the line. The tap DAC is as in attempt 4. The
``h1loop`` deck now also starts the outputs of the three first stages at the
operating point of its sweep, because from zero they hold each second stage
fully on for the first tens of picoseconds. Every figure below is from
``signoff sim`` on commit a0ec759 (schematic), except the kick test, which was
run by ngspice on the ``bias`` deck with a 50 uA, 100 ps pulse (5 fC) into
each line.

================= ========== ========== ========== ========== ============
Corner            Attempt 4  Attempt 7  CTLE       Tap at     Tap at full
                                                   code 0     scale
================= ========== ========== ========== ========== ============
tt                0.48%      0.46%      +0.30%     +0.09%     -0.46%
ss_hot            1.93%      0.79%      +0.79%     +0.32%     -0.67%
ss_cold           2.55%      0.60%      +0.24%     +0.03%     -0.60%
ff_cold           1.65%      0.53%      +0.09%     -0.07%     -0.53%
ss_cold_rc08      7.11%*     3.66%      -0.99%     -1.55%     -3.66%
ss_hot_rc08       10.43%*    6.82%*     -1.07%     -4.40%     -6.82%
ff_hot_low_rc08   2.45%      1.11%      +0.30%     -0.16%     -1.11%
ff_hot_low_rc12   7.74%*     1.42%      +1.42%     +1.28%     +0.87%
tt_rc08           2.45%      1.74%      -0.19%     -0.69%     -1.74%
tt_rc12           1.31%      0.61%      +0.61%     +0.50%     +0.13%
ff_cold_rc12      4.12%      0.63%      +0.63%     +0.56%     +0.30%
================= ========== ========== ========== ========== ============

The attempt 4 column is main (383fa35) on the same deck. The CTLE and summer
tails are now within 1.5% at every corner, and the summer tail, which was
5.7% high at ff_hot_low_rc12 behind the CTLE's 7.7%, is 1.2% high. What is
left at ss_hot_rc08 is the tap DAC itself: at full scale its unit sources sit
215 mV below their saturation voltage (see below), and the tap follows their
drains.

=================================== ========== ========== ==============
Figure                              Main       Attempt 7  Limit
=================================== ========== ========== ==============
h1 loop delay, ss_hot               70.10 ps   70.15 ps   at most 83 ps
h1 loop slack, ss_hot               9.64 ps    9.59 ps    at least 0 ps
h1 loop delay, wires x2, ss_hot     78.11 ps   77.93 ps   at most 83 ps
h1 loop slack, wires x2, ss_hot     1.62 ps    1.81 ps
h1 loop delay, ss_cold              64.07 ps   64.39 ps   at most 83 ps
h1 loop slack, ss_cold              15.60 ps   15.28 ps   at least 0 ps
h1 loop delay, wires x2, ss_cold    71.42 ps   71.73 ps
h1 loop slack, wires x2, ss_cold    8.24 ps    7.94 ps
CTLE boost, ss_hot                  8.69 dB    8.64 dB    at least 6 dB
CTLE boost, low passives, ss_hot    6.42 dB    6.11 dB    at least 6 dB
CTLE boost, ss_cold                            8.66 dB    at least 6 dB
CTLE boost, low passives, ss_cold              6.07 dB    at least 6 dB
Bias cell supply, tt                366 uA     396 uA
=================================== ========== ========== ==============

The main column of the h1 loop at ss_hot is ``signoff sim`` on 383fa35, and
the other main figures are attempt 4's above. The boost with low passives
falls by 0.3 dB at ss_hot because the CTLE tail, 4% low there on main, is
now at its target. After a 5 fC kick (1.2 to 1.9 mV on the line) the
overshoot is at most 6.7% (summer line, ff_cold), and two nanoseconds later
every line is within 0.01 mV at tt, ff_cold and ff_hot_low_rc12 and within
0.5 mV at ss_hot_rc08, except the tap line there (1.3 mV, 0.03 mV after
20 ns), whose sources in triode give its loop little gain. The ``h1loop``
deck starts from its ``uic`` point at ss_hot and ss_cold and times both
paths. The offset bench (``signoff sim``, ss_hot, seeds 1 to 8) left a
residual of 6.05 mV against 12 mV, seed 1's even error slicer with the taps
at mid code (4.27 mV on attempt 4). It was not run at the other corners.
Kept, because every locked corner and five of the six crossings now
pass with the h1 loop as on main.

Attempt 8: unit sources at 4 fins and slvt steering pairs
---------------------------------------------------------

On top of attempt 7, every unit source of ``tap_dac`` gets 4 fins a unit and
every switch as many fins as its source, the steering, crossed and split
pairs become ``nmos_slvt``, and bits 1 to 5 run their pairs at 1.33 units a
fin (pairs of 2, 3, 6, 12 and 24 fins, splits of 1, 2, 3, 6 and 12 fins a
side). The tap replica copies that density: 32 fins of source and switch and
a 6-fin slvt steering copy. The tap line falls from about 0.54 V to 0.28 V at
ss_hot_rc08, and the tap diode has 6 fins, near the density of the sources.
The pairs come to 48 fins a side, so each data input carries 96 gate fins
and each summer output 121 drain fins, against 76 and 96.

================= ========== ========== ============ ========= ===========
Corner            Worst tail Source     Tap over     DNL at    Tap at full
                             margin     summer input carries   scale
================= ========== ========== ============ ========= ===========
tt                0.35%      201 mV     1.34%        0.03 LSB  -0.04%
ss_hot            0.83%      149 mV     1.42%        0.04 LSB  +0.44%
ss_cold           0.44%      169 mV     1.11%        0.04 LSB  +0.14%
ff_cold           0.31%      235 mV     1.50%        0.03 LSB  -0.31%
ss_cold_rc08      0.99%      98 mV      1.54%        0.07 LSB  -0.44%
ss_hot_rc08       1.07%      71 mV      2.11%        0.08 LSB  -0.60%
ff_hot_low_rc08   0.35%      162 mV     1.66%        0.04 LSB  -0.21%
ff_hot_low_rc12   1.42%      217 mV     1.59%        0.03 LSB  +0.71%
tt_rc08           0.37%      163 mV     1.42%        0.04 LSB  -0.37%
tt_rc12           0.61%      227 mV     1.33%        0.03 LSB  +0.20%
ff_cold_rc12      0.63%      290 mV     1.53%        0.02 LSB  +0.15%
================= ========== ========== ============ ========= ===========

These are the ``bias`` deck of a0ec759 run by ngspice on the drawn cells of
this attempt (uncommitted netlist). Every corner passes both rows with room.
The ``h1loop`` deck at ss_hot, run by ngspice on the same cells, no longer
times a step: the even decision does not toggle (the deck prints 999), and
the odd-to-even step takes 75.8 ps against 70.1 ps. With every node of both
bias cells and every decode node of the DACs started at its operating point
the miss stays, and with the measurement moved two pattern periods later it
moves to the other path (even to odd 65.3 ps, odd to even not toggling). We
did not find the cause in this round. Not kept, because the h1 loop can no
longer be timed. The slvt pairs would also have put
super-low-threshold devices into a lane that is specified on low-threshold
FinFETs, so the attempt could not have been kept as drawn in any case.

The sizings tried on the way, all with the amplifiers of attempt 7, were run
by ngspice on the ``bias`` deck at the eleven corners and, where named, on the
``h1loop`` deck at ss_hot:

=========================================== ============ ========== ==============
Sizing                                      Worst tail   Source     h1loop,
                                                         margin     ss_hot
=========================================== ============ ========== ==============
slvt pairs as drawn, 4-fin units and        13.1%        -34 mV     not run
switches, lvt steering copy (replica wrong)
slvt pairs as drawn, 4-fin units and        6.7%         2.8 mV     not run
switches, single-stage summer amplifier
slvt, bits 1 to 3 at 1 to 1.33 units a fin, 2.2%         54 mV      no toggle
6-fin units and switches
slvt pairs as drawn, 4-fin units            not run      not run    no toggle
lvt pairs as drawn, 4-fin units             not run      not run    no toggle
attempt 8                                   1.4%         71 mV      no toggle
=========================================== ============ ========== ==============

The worst tail and margin are the worst of the eleven corners (ss_hot_rc08
sets the margin in each). The two rows with lvt or slvt pairs as drawn show
that the miss comes with the 4-fin sources and switches, not with the pairs
or the threshold flavour. The same amplifiers with the tap DAC of main time
both paths (attempt 7).

Saturation of the tap sources
-----------------------------

The bias deck now reads the saturation voltage that BSIM-CMG computes for
each unit source (the instance's ``vdssat``, for example
``@n.xh1.ns5[vdssat]``) and subtracts it from the source's drain voltage,
for the three DACs at twelve codes of h1. Near its threshold the kit's card
gives a ``vdssat`` of about 0.11 V at 100 C, however wide the source, so
lower density alone stops helping once the overdrive is gone. The tail above
the switch must then rise, which is why attempt 8 needs the slvt pairs.

=============================== ========== ========== ==========
ss_hot_rc08, h1 tap             Main       Attempt 7  Attempt 8
=============================== ========== ========== ==========
Least source margin             -167 mV    -215 mV    71 mV
Tap over +-0.3 V summer input   4.42%      4.99%      2.11%
Step at code 15 to 16           2.44 LSB   2.52 LSB   0.93 LSB
Step at code 31 to 32           2.43 LSB   2.52 LSB   0.93 LSB
Step at code 47 to 48           2.43 LSB   2.51 LSB   0.92 LSB
=============================== ========== ========== ==========

Main is 383fa35 with the bench of a0ec759 (ngspice, with the sources
renamed), and the other columns are the runs above. The steps of 2.4 LSB on main come from bits 0 to 3, which run
11% light against bits 4 and 5 at ss_hot_rc08. The tap moves by -2.9% and
+1.5% over the summer input sweep on main, and by -1.5% and +0.6% in
attempt 8. With attempt 7 the line is held where the replica asks, so the
full-scale sources sink further into triode (-215 mV) and the tap spreads
more.

Attempt 9: gate-switched sources under larger pairs
---------------------------------------------------

The headroom at ss_hot_rc08 is short because of two devices in series under
each steering pair. At code 63 on main the bit 5 pair (17 uA a fin) needs
0.53 V of gate voltage, which leaves its tail at 0.14 V, and the switch takes
another 45 mV. The sources run at 1 fin a unit with ``vb_tap`` at 0.60 V, so
their ``vdssat`` is 0.29 V. Lower density in the sources alone stops near the
card's floor of about 0.11 V, so the tail itself has to rise, and only the
pairs' density sets it.

In this attempt each bit has three sources at 4 fins a unit, one straight
under each of its tails (pair A, pair B and the split), and the code switches
their gates between ``vb`` (a transmission gate) and ``vss`` (a pull-down)
instead of switching their drains. So no switch sits in series with a tail.
The pairs run at 1, 2, 4, 7, 14 and 28 fins (1.14 units a fin at the top
bits) and the split devices at half of that. The tap replica in ``bias``
copies these densities (8 units through a 7-fin steering copy straight into
a 32-fin source), and the line diode grows from one fin to eight. With one
fin, the line at 0.28 V starved the amplifier's second stage, and every tap
ran 4% high at ss_hot.

The larger pairs load the h1 buffers in ``sr_latch`` (112 gate fins on each
data input, against 76), so those buffers grow from 12 to 28 fins. This
settles the open lead of attempt 8: with 1.33 units a fin and 12-fin buffers
the even decision did not toggle, at 15 and 18 fins only the doubled wires
did not, and at 24 fins both loads timed. The deck stops toggling once the
step lands later than about 79 ps after its clock, because the other path
then samples the old sign. It was the h1 loop itself, not the deck's start.

The sizings below were run by ngspice on the ``bias`` and ``h1loop`` decks
with hand-made netlists (no wire capacitors on the new nets), at
ss_hot_rc08 for the margin and at ss_hot for the loop.

============================ ========== ======== ========= =============
Sources, pairs (units a      h1 buffer  Margin   h1 loop   h1 loop,
fin at the top bits)                                       wires x2
============================ ========== ======== ========= =============
main, 1 fin, switched drains 18 fins    -215 mV  67.08 ps  72.74 ps
4 fins, 1.33, 1-fin diode    12 fins    37 mV    not run   not run
4 fins, 1.33                 12 fins    46 mV    no toggle no toggle
4 fins, 1.33                 18 fins    46 mV    72.91 ps  no toggle
4 fins, 1.33                 24 fins    46 mV    70.73 ps  77.33 ps
6 fins, 1.33                 12 fins    56 mV    79.99 ps  90.36 ps
3 fins, 1.33                 18 fins    not run  71.56 ps  no toggle
4 fins, 1.14                 16 fins    75 mV    81.46 ps  no toggle
4 fins, 1.14                 24 fins    75 mV    72.15 ps  80.25 ps
4 fins, 1.14                 28 fins    75 mV    71.35 ps  77.28 ps
4 fins, 1.14                 32 fins    75 mV    70.95 ps  76.18 ps
4 fins, 1.0 to 1.23          28 fins    64 mV    70.84 ps  76.62 ps
============================ ========== ======== ========= =============

The first row is main's tap DAC with wider buffers, which shows what the
buffers alone buy. Going from 4 to 6 fins a unit moves the margin by 10 mV,
while each fin of source adds drain capacitance to the tail and costs 1 to
2 ps in the loop. We kept 4 fins a unit, pairs at 1.14 units a fin and 28-fin
buffers.

The drawn cells (``tap_dac``, ``bias`` and ``sr_latch`` on commit 412c996,
with a 0.15 fF wire capacitor on every new net) give, from ``signoff sim``:

================= ========== ========== ============ ========= ===========
Corner            Worst tail Source     Tap over     DNL at    Tap at full
                             margin     summer input carries   scale
================= ========== ========== ============ ========= ===========
tt                0.35%      190 mV     0.92%        0.06 LSB  -0.31%
ss_hot            0.79%      141 mV     1.02%        0.06 LSB  +0.05%
ss_cold           0.40%      154 mV     0.73%        0.06 LSB  -0.12%
ff_cold           0.54%      227 mV     1.04%        0.06 LSB  -0.54%
ss_cold_rc08      0.99%      94 mV      1.05%        0.09 LSB  -0.76%
ss_hot_rc08       1.10%      75 mV      1.46%        0.10 LSB  -1.10%
ff_hot_low_rc08   0.59%      157 mV     1.20%        0.06 LSB  -0.59%
ff_hot_low_rc12   1.42%      206 mV     1.19%        0.04 LSB  +0.49%
tt_rc08           0.68%      158 mV     0.98%        0.07 LSB  -0.68%
tt_rc12           0.61%      213 mV     0.91%        0.05 LSB  -0.04%
ff_cold_rc12      0.63%      274 mV     1.09%        0.05 LSB  -0.02%
================= ========== ========== ============ ========= ===========

=================================== ========== ========== ==============
Figure                              Attempt 7  Attempt 9  Limit
=================================== ========== ========== ==============
h1 loop delay, ss_hot               70.15 ps   71.54 ps   at most 83 ps
h1 loop slack, ss_hot               9.59 ps    8.19 ps    at least 0 ps
h1 loop delay, wires x2, ss_hot     77.93 ps   76.85 ps   at most 83 ps
h1 loop slack, wires x2, ss_hot     1.81 ps    2.89 ps
h1 loop delay, ss_cold              64.39 ps   66.19 ps   at most 83 ps
h1 loop slack, ss_cold              15.28 ps   13.48 ps   at least 0 ps
h1 loop delay, wires x2, ss_cold    71.73 ps   71.31 ps
Bias cell supply, tt                396 uA     404 uA
=================================== ========== ========== ==============

The tap's steps at the carries are 0.94 LSB at ss_hot and 0.90 LSB at
ss_hot_rc08 (1.72 and 2.52 LSB on attempt 7), and the tap moves by -1.0% and
+0.4% over the summer input sweep at ss_hot_rc08 (-3.3% and +1.6%).

The offset bench then missed at ss_cold, because each bit's three sources
are different devices and its current moved with its state. Drawing the
sources as unit cells of 16 fins mended that (see the failure note on tap
sources that differ from state to state). With the cells (``signoff sim`` on
commit f6e30e5) the ``bias`` bench gives the table above again, to within
0.001% and 0.001 mV, and the h1 loop reads 71.52 ps (8.22 ps of slack) and
76.83 ps with the wires doubled at ss_hot, and 66.15 ps and 71.23 ps at
ss_cold. The lane at tt carried PRBS7 with no error in 127 bits (191.0 mV of
eye, 0.585 pJ a bit).

The whole ``.ci/run`` on a clean clone of commit 7e751c1 then failed, on the
logic bench case ``offset_after_cal``: 20 mV of offset after cal trained O to
24 and 23 against 19 ± 1. The model bench characterises each DAC's step with
its code changed every 200 ps, and the gate-switched sources did not settle
inside that time. Each source's gate charges through a one-fin transmission
gate from ``vb_tap``, and every source that turns on takes its gate charge
from the line, whose loop recovers over nanoseconds. The characterised steps
fell from 1.08 to 0.86 mV (h1), and from 1.07 to 0.85 mV (O), while the
``bias`` bench, which is static, read the same 9.25 uA step as before. The
RTL then trained the bit model, and through it the lanes, to larger codes
(h1 15 and 13 at tt, against 11 and 10), and ``make crossed`` on 7e751c1,
stopped after 13 of its 56 runs, read lane eyes of 78.0 mV at ss_hot_rc08
and 109.6 mV at ss_cold_rc08, against 91.2 and 126.8 mV. All of its 13 runs
(the seven lanes, five offset runs, worst 7.83 mV, and one model run) met
every binding row.
The planted fault ``logic_h1_history`` could not be judged, because the logic
bench failed without it.

Not kept, because CI failed with it. The circuits went back to attempt 7.
The next attempt needs gate switches that settle well inside 200 ps (wider
transmission gates for the upper bits) and a ``vb_tap`` that does not sag
when sources turn on, for example a local capacitor at each DAC, and then
the model bench, the logic bench and the lane again.

Where it stands
---------------

With attempt 7 the amplifiers leave no offset at any corner, and every
crossing but ss_hot_rc08 is within 5%. There the tap DAC's sources work up
to 215 mV inside triode at full scale, and the tap runs 6.8% low. Attempt 9
shows that sources switched at their gates under pairs of 1.14 units a fin
keep at least 75 mV at every corner with the h1 loop inside its limit, and
that their gate switching must settle as fast as the characterisation
changes codes before the lane can use them.
