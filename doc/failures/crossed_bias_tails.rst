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

Each attempt below was run with the ``bias`` deck at the four locked corners
and the four crossings, and with the ``h1loop`` deck at ss_hot and the
``ctle`` deck at ss_hot and ss_cold, all by ``signoff sim``, or by ngspice on
the same decks with the changed netlists while sweeping. An attempt may be
kept only if the locked corners stay within 5% with no worse a worst tail than
before (3.86%), the crossings improve, and the h1 loop and CTLE rows still
hold. The ``threshold`` deck was run on attempt 3 at ss_hot alone, and gave
3.67 mV against 5 mV (the README gives 4.0 mV for main). The lane, model and
offset benches were not run on any attempt.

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

What is left
------------

The tap spread at slow process with low resistors comes from headroom. The
steering device at full scale needs about 0.5 V of gate voltage at
ss_hot_rc08, which leaves the switch and the source 0.16 V, and every
capacitance added to the tail, the steering gates or the summer outputs to
win headroom costs the h1 loop, which with the wires doubled has no time to
give. A cascode on the sources does not fit under that 0.16 V. A fix would
need a different tap structure, for example tap DACs that keep the steering
pair's current density fixed whatever the code, or a replica per tap DAC that
copies its own code.
