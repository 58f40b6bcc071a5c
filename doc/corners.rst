Junction areas and crossed corners
==================================

Junction areas
--------------

The kit's BSIM-CMG cards set ``bulkmod = 1`` and leave their junction section
empty, so the bottom and sidewall junction capacitances keep the model's
defaults (CJS = 5e-4 F/m², CJSWS = 5e-10 F/m, PBS = 1 V, MJS = 0.5,
MJSWS = 0.33, and no gate-edge term). The instance parameters ASEJ, ADEJ, PSEJ
and PDEJ default to zero, so a device drawn with only ``nfin`` and ``l`` has
no junction capacitance at all. The symbols ``xschem/sym/nfet.sym`` and
``pfet.sym`` now give every device a source and a drain of its own, each one
rectangle of merged diffusion across the fins:

=============== =========================================
Parameter       Value
=============== =========================================
ASEJ, ADEJ      nfin x 27 nm x 34 nm
PSEJ, PDEJ      2 x (nfin x 27 nm + 34 nm)
=============== =========================================

The 27 nm is the fin pitch (rule FIN.S.1), and the 34 nm is the space between
two 20 nm gates at the 54 nm gate pitch (GATE.W.1 and GATE.S.1), from the
ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4. That space is what a
source or drain gets when it is shared between two fingers, which is how any
device wider than a few fins would be drawn. We count the whole perimeter,
gate edge included, because the cards give the gate edge nothing of its own.
The sidewall term dominates: at zero bias a device gets about 27 aF a fin plus
34 aF on each of its source and drain, and the bottom area adds under 0.5 aF a
fin. For comparison, taking the junctions as the bases of the 7 nm fins
alone would give 82 nm of perimeter a fin, which is more than the rectangle.

The rule lives in the symbols' format strings, so the leaf schematics do not
change. xschem substitutes ``@nfin`` only when a space follows it, which is
why the expressions read ``{@nfin *27n*34n}``. ngspice evaluates the braces,
and the netlists that ``signoff`` writes keep the four parameters.
``tests/test_junction.py`` checks every device of the built netlists against
the rule.

Does the model use them?
~~~~~~~~~~~~~~~~~~~~~~~~

``bench/corners/junction.sp`` biases one 10-fin device of each type with gate
and drain at vdd/2 and reads the drain capacitance from the imaginary part of
the drain current at 1 GHz. Each variant has its own drain source.

::

   signoff sim bench/corners/crossed.toml junction --corner tt

============================== ======== ======== ========
Drain capacitance (aF)         tt       ss_hot   ff_cold
============================== ======== ======== ========
nmos, no junction parameters   114.8    107.5    122.7
nmos, ADEJ only                118.8    111.5    126.6
nmos, PDEJ only                390.1    384.1    396.9
nmos, the symbols' rule        394.1    388.1    400.8
pmos, no junction parameters   112.2    106.5    118.5
pmos, the symbols' rule        391.5    387.0    396.6
============================== ======== ======== ========

The devices do take their junction capacitance from the instance parameters.
The 279 aF that the rule adds at tt is what the defaults give for 9.18e-15 m²
and 608 nm at 0.35 V of reverse bias, to within 0.1%. At these defaults the
drain capacitance of a small device grows by a factor of about 3.4.

Blocks before and after
~~~~~~~~~~~~~~~~~~~~~~~

The short benches were rerun at their critical corners with the rule in the
symbols, by ``signoff sim signoff/sevrx.toml BENCH --corner CORNER``. The
figures before are from the same commands on the netlists of commit 46cf929,
except where the table says they come from the datasheet.

=============================== ======= ============ ============ ==============
Figure                          Corner  Before       After        Limit
=============================== ======= ============ ============ ==============
h1 loop delay                   ss_hot  52.9 ps      70.2 ps      at most 83 ps
h1 loop slack                   ss_hot  26.8 ps      9.5 ps       at least 0 ps
h1 loop delay, wires x2         ss_hot  60.0 ps      78.5 ps      stretch, 83 ps
h1 loop delay                   ss_cold 48.9 ps      64.3 ps      at most 83 ps
h1 loop slack                   ss_cold 30.7 ps      15.4 ps      at least 0 ps
h1 loop delay, wires x2         ss_cold 55.2 ps      71.7 ps      stretch, 83 ps
CTLE boost at 6 GHz             ss_hot  8.63 dB      8.61 dB      at least 6 dB
CTLE peak                       ss_hot  12.9 GHz     10.8 GHz
return loss, 10 MHz-6 GHz       tt      15.9 dB (1)  15.8 dB      at least 10 dB
cal feedthrough                 tt      0.0001 mV(1) 0.00009 mV   at most 12 mV
worst tail against its target   ss_hot  3.7% (1)     3.7%         at most 5%
error threshold against L x LSB ss_hot  5.31 mV (1)  5.24 mV      at most 5 mV
=============================== ======= ============ ============ ==============

(1) from the datasheet tables of commit 46cf929, which were made from
``signoff run`` on the same schematics.

The h1 loop loses 15 to 17 ps. It still closes with 9.5 ps to spare at
ss_hot, and the doubled wire loads leave 1.2 ps. The error threshold miss at
ss_hot was there before and stays in ``signoff/pending``.

The lane at ss_hot
~~~~~~~~~~~~~~~~~~

With the junction areas, ``signoff sim signoff/sevrx.toml lane --corner
ss_hot`` stopped in its characterisation, because the clocked-loop deck of
``sevrx/characterise/loop.py`` ends too soon for the later clock edges (see
``doc/failures/junction_loop_window.rst``). The loop itself toggled cleanly.
Run on a copy of this commit with ``LOOP_STOP`` at 1.1 ns, the lane passes:

=================================== ============ ============ ==============
Figure (lane, ss_hot)               Before (1)   After        Limit
=================================== ============ ============ ==============
bit errors, data and error path     0            0            0
bits compared                       135          135          at least 127
eye height at the slicer input      163 mV       161 mV       at least 40 mVppd
model against transistors           11.1%        11.1%        at most 20%
energy per bit                      0.437 pJ     0.442 pJ
clock insertion to the slicers      24.8 ps      30.2 ps
h1 code, even / odd                 12 / 11      16 / 14
level code, even / odd              57 / 57      55 / 56
CPU time of the bench               1147 s       930 s
=================================== ============ ============ ==============

The trained h1 codes rise by three to four, and the eye and the agreement
with the model hardly move.

The model bench at the other locked corners runs on this commit as it
stands, and gives slightly larger eyes than before:

============================ ======== ======== ======== ==================
Figure (model)               tt       ss_cold  ff_cold  Limit
============================ ======== ======== ======== ==================
eye height at 1e-12, before  119 mV   141 mV   97 mV    at least 30 mVppd
eye height at 1e-12, after   127 mV   150 mV   105 mV   at least 30 mVppd
eye width at 1e-12, after    0.76 UI  0.80 UI  0.73 UI  at least 0.2 UI
CPU time of the bench        193 s    205 s    219 s
============================ ======== ======== ======== ==================

At ss_cold the last odd sampling instant of the clocked-loop deck lies only
2.4 ps inside the window that failed at ss_hot (15 ps at ff_cold), so the
fix is needed there too.

The offset bench
~~~~~~~~~~~~~~~~

The offset bench stopped at ss_hot and at ss_cold before its first trim step,
because the later even clock edge now falls inside the 8 ps that the bench
needs ahead of its first sampling edge (``doc/failures/junction_offset_edge.rst``).
At tt and ff_cold it runs on this commit as it stands. A copy of this commit
with the first edge pushed on by one period ran all 8 seeds at ss_hot, and
stopped in its first seed at ss_cold for lack of simulated time.

=============================================== ========== ========== ========== ========== ==============
Figure (offset bench)                           tt before  tt after   ss_hot (1) ss_hot     Limit
                                                (1)                   before     after (2)
=============================================== ========== ========== ========== ========== ==============
worst residual after trim                       7.5 mV     4.9 mV     4.9 mV     51.4 mV*   at most 12 mV
worst residual with the taps idle                          2.5 mV                3.6 mV
trim reach, low / high                          -104/+100  -105/+104  -109/+97   -108/+103  ±80 mV
largest trim step                               4.9 mV     4.4 mV     5.0 mV     4.3 mV     at most 6 mV
decisions read late                                        1                     33
CPU time of the bench                           1799 s     1904 s     1547 s     2130 s
=============================================== ========== ========== ========== ========== ==============

(2) on the copy with the first edge pushed on.

At ff_cold the bench gives 5.9 mV after (6.0 mV before), with no late
reads, a reach of -104/+102 mV and steps of at most 3.9 mV, in 1867 s.

At ss_hot the trims themselves still work, since every slicer ends within
3.6 mV with the taps idle. The misses are all in the second step, where each
path finds its residual through its own offset DAC with the taps at code 32
(14 of the 32 residuals are above 12 mV), and the worst is the odd error
slicer of seed 7. The h1 loop is 17 ps slower at this corner, and 33 latch
reads reached the bench's latest read time against 1 at tt, but we have not
traced the misses further. Both the stop and the miss are listed in
``signoff/pending`` under ``offset_first_edge``.

The offset bench was then reworked (first decision on the first clock edge,
searches sharing cycles) and made to read each sample's tap states from the
latches at the sampling instant, keeping samples with unsettled latches out of
the fit, with up to 8 probes a search. With the bench of commit c940db9,
``signoff sim signoff/sevrx.toml offset`` gives a worst residual of 6.1, 9.5,
10.3 and 5.3 mV at tt, ss_hot, ss_cold and ff_cold, all within 12 mV. The
rebuilt bench has since been run at the six crossings by ``make
offset_crossed``, and ``doc/offset.rst`` gives its figures (worst 11.75 mV,
at ff_hot_low_rc12).

Crossed corners
---------------

The locked corners pair slow process with passives at 1.2 and fast process
with passives at 0.8. The specification's ranges also allow the crossings
below, which ``bench/corners/crossed.toml`` adds to the locked corners. It
includes ``signoff/sevrx.toml``, so every bench keeps its own name and rows
there, but it lies outside ``signoff/`` and CI does not run it. The lane,
model and offset commands take the corners of that file as well as the locked
ones, and still refuse any other name, so a misspelt corner cannot run. A
bench is run at a crossing with

::

   signoff sim bench/corners/crossed.toml BENCH --corner CORNER --out DIR

and signoff judges each of the bench's rows at that corner, whatever corners
the row itself names. ``make crossed`` runs every bench (lane, offset, model, threshold,
h1loop, bias, ctle and input) at the six crossings and ff_cold_rc12 in this
way, one run for each crossing and bench in ``build/crossed/CORNER/BENCH``,
up to ``nproc`` at a time and the lanes first. Each run gives one line with
the verdicts and figures that signoff printed for its rows, for example::

   ss_hot_rc08 bias: bias_tails missed 10.43 % (at most 5)
   ss_hot_rc08 h1loop: h1_loop met 64.98 ps (at most 83); h1_loop_slack met 15.49 ps (at least 0); h1_loop_wires2x met (stretch) 70.11 ps (at most 83)

The lines go to ``build/crossed/summary.txt`` as well, headed by the commit.
Once every run has ended, the target prints the CPU time it took and fails if
any run missed a binding row, failed, or gave no verdict at all. A stretch
row's miss is printed and fails nothing. ``CROSSED_CORNERS`` and
``CROSSED_BENCHES`` narrow it while working, for example
``make crossed CROSSED_CORNERS=ss_hot_rc08 CROSSED_BENCHES="bias input"``.
The tables below were made before the target existed. The lane, model and
offset figures in them come from the benches ``crossed_lane``,
``crossed_model`` and ``crossed_offset``, which ran the same commands under
other names, so no row judged them and the tables compare them with the
limits by hand.

The tables of this section were made with the CTLE's old source network
(320 ohm and 600 fF) and the bias cell's single-stage replica amplifiers,
except the error-threshold figures, which come from the trimmed bench. The
CTLE now degenerates with a triode device and MOS capacitors, and
``doc/failures/ctle_low_passives.rst`` (attempt 2) gives its boost at every
crossing, the model at ss_hot_rc08 and the lane there. The bias cell's
two-stage replicas are tabled at every crossing in
``doc/failures/crossed_bias_tails.rst`` (attempt 3). The other crossed figures
were not rerun on the new circuits.

================= ======= ======= ===== ==== ====
Corner            Process vdd (V) T (C) rfac cfac
================= ======= ======= ===== ==== ====
ss_cold_rc08      ss      0.665   0     0.8  0.8
ss_hot_rc08       ss      0.665   100   0.8  0.8
ff_hot_low_rc08   ff      0.665   100   0.8  0.8
ff_hot_low_rc12   ff      0.665   100   1.2  1.2
tt_rc08           tt      0.700   25    0.8  0.8
tt_rc12           tt      0.700   25    1.2  1.2
ff_cold_rc12      ff      0.735   0     1.2  1.2
================= ======= ======= ===== ==== ====

The last one is the fast corner of the skewed-passives run below. Every
figure was made by

::

   signoff sim bench/corners/crossed.toml BENCH --corner CORNER --out /tmp/cross_CORNER_BENCH

on the netlists of commit ff64067, which are those of 46cf929 with the
junction areas added. Each table marks a missed row with an asterisk.

Input, CTLE and h1 loop
~~~~~~~~~~~~~~~~~~~~~~~

============================== ======== ======== ======== ======== ======== ======== ==============
Figure                         ss_cold  ss_hot   ff_hot   ff_hot   tt       tt       Limit
                               rc08     rc08     low_rc08 low_rc12 rc08     rc12
============================== ======== ======== ======== ======== ======== ======== ==============
return loss, 10 MHz-6 GHz      15.9 dB  15.9 dB  15.8 dB  12.9 dB  15.8 dB  12.9 dB  at least 10 dB
cal feedthrough (mV)           0.00002  0.010    0.010    0.012    0.00008  0.0001   at most 12 mV
CTLE boost at 6 GHz            4.75 dB* 4.61 dB* 7.22 dB  10.7 dB  6.99 dB  10.9 dB  at least 6 dB
CTLE DC gain                   -1.5 dB  -2.4 dB  -3.4 dB  -3.6 dB  -2.9 dB  -3.4 dB
CTLE peak                      19.6 GHz 18.7 GHz 18.7 GHz 11.0 GHz 19.1 GHz 11.3 GHz
h1 loop delay                  59.2 ps  64.9 ps  47.0 ps  50.6 ps  48.0 ps  51.9 ps  at most 83 ps
h1 loop slack                  20.4 ps  15.0 ps  32.8 ps  29.1 ps  31.7 ps  27.9 ps  at least 0 ps
h1 loop delay, wires x2        63.5 ps  69.8 ps  49.6 ps  54.5 ps  50.9 ps  56.2 ps  stretch, 83 ps
============================== ======== ======== ======== ======== ======== ======== ==============

The benches are ``input``, ``ctle`` and ``h1loop``. The CTLE boost and the h1
loop rows hold at the slow corners only, and the crossings show why the boost
is held there with slow passives: with resistors and capacitors at 0.8, the
degeneration resistor is smaller against the input pair's 1/gm, so the boost
that the stage can reach falls, and its zero moves up. At slow process this
leaves 4.6 to 4.8 dB. A sweep of the ctle deck at ss_hot_rc08 with the source
network changed by hand gave 5.9 dB with 320 ohm and 1.2 pF, and 6.4 dB with
520 ohm and 800 fF. The latter costs 1.8 dB of DC gain at ss_hot, where the
boost rises to 10.7 dB.

Bias and error threshold
~~~~~~~~~~~~~~~~~~~~~~~~

=============================== ======== ======== ======== ======== ======== ======== ==============
Figure                          ss_cold  ss_hot   ff_hot   ff_hot   tt       tt       Limit
                                rc08     rc08     low_rc08 low_rc12 rc08     rc12
=============================== ======== ======== ======== ======== ======== ======== ==============
worst tail against its target   7.1%*    10.4%*   2.4%     7.7%*    2.4%     1.3%     at most 5%
CTLE tail against its target    -4.2%    -4.3%    2.4%     7.7%     -0.7%    1.3%
h1 tap at full scale            -7.1%    -10.4%   0.4%     6.4%     -2.4%    0.7%
taps at code 0                  -5.4%    -8.4%    1.4%     6.9%     -1.4%    1.0%
summer common mode less vcm_ref 0.6 mV   3.7 mV   1.2 mV   0.8 mV   0.8 mV   0.3 mV
error threshold against L x LSB 1.42 mV  2.60 mV  1.44 mV  2.02 mV  1.40 mV  1.24 mV  at most 5 mV
threshold pair against step     +0.1%    -1.2%    +0.5%    +1.4%    +0.3%    +0.5%
mean of the ±64 points          -1.1 mV  -1.4 mV  -0.9 mV  -0.6 mV  -1.1 mV  -0.7 mV
level LSB of ``thr_dac``        1.594 mV 1.590 mV 1.598 mV 1.603 mV 1.681 mV 1.687 mV
=============================== ======== ======== ======== ======== ======== ======== ==============

The bias rows are from ``signoff sim`` of the bias bench with the per-bit tap
DAC (``doc/failures/crossed_bias_tails.rst``, attempt 4). Each bit of a tap
now keeps its current density whichever way it is switched, so the tap moves
by at most 0.6% over its codes and the summer output sits within 4 mV of
``vcm_ref``. The cell still misses 5% at three crossings. At slow process with
passives at 0.8 the single-stage tap amplifier leaves up to 13 mV of offset on
the tap line and every tap runs 7 to 10% low, and at ff_hot_low_rc12 the CTLE
line runs 7.7% over.

The error threshold was first mended with the ``thr_dac`` level at
0.44 vcm_ref + 0.40 vdd (commit 8ee99e6), when the summer output sat up to
13.9 mV below ``vcm_ref`` at the slow crossings. The per-bit tap DAC then
brought the summer output to within 4 mV of ``vcm_ref`` everywhere, and the
level went back to 0.41 vcm_ref + 0.44 vdd, which balances ss_hot_rc08 against
ff_hot_low_rc12. That circuit (commit e4442a8) on the threshold bench of
commit 770be0b met every crossing, but the two at 0.665 V with passives at 0.8
and 1.2 by 0.1 and 0.3 mV only (4.92 and 4.71 mV), where the threshold pair
was 3.6% weak and 4.0% strong. The locked corners give 0.90 to
1.19 mV (``doc/failures/error_threshold.rst``).

The threshold rows of the table are now from the ``thr_dac`` of commit
71bf328 on the bench that loads ``vcm_ref`` with both paths' DACs. Its
outputs carry 40 fF, and a follower holds its level 0.0045 vdd under
``vcm_ref``, so the level follows ``vcm_ref`` fully and ``vcm_ref`` carries
one gate. The worst crossing is ss_hot_rc08 at 2.60 mV, 7 ramp steps inside
5 mV.

Bit model
~~~~~~~~~

====================== ======== ======== ======== ======== ======== ======== =================
Figure (model)         ss_cold  ss_hot   ff_hot   ff_hot   tt       tt       Limit
                       rc08     rc08     low_rc08 low_rc12 rc08     rc12
====================== ======== ======== ======== ======== ======== ======== =================
eye height at 1e-12    65.9 mV  25.5 mV* 55.9 mV  112 mV   72.6 mV  145 mV   at least 30 mVppd
eye width at 1e-12     0.65 UI  0.44 UI  0.61 UI  0.74 UI  0.66 UI  0.78 UI  at least 0.2 UI
noise (rms)            2.9 mV   3.9 mV   3.7 mV   3.6 mV   3.2 mV   3.2 mV   stated
training from reset    6.9 us   6.9 us   6.9 us   5.6 us   6.9 us   5.6 us   at most 200 us
eye height at 14 Gb/s  49.0 mV  13.8 mV  43.6 mV  96.2 mV  58.8 mV  128 mV   stretch, 30 mVppd
eye width at 14 Gb/s   0.58 UI  0.31 UI  0.54 UI  0.69 UI  0.61 UI  0.75 UI  stretch, 0.2 UI
h1 code, even / odd    19 / 18  17 / 16  11 / 10  9 / 7    12 / 11  8 / 7
level code, even       43       33       40       59       43       65
CPU time of the bench  232 s    159 s    165 s    167 s    202 s    166 s
====================== ======== ======== ======== ======== ======== ======== =================

The model bench is ``crossed_model``. Every crossing with passives at 0.8
loses most of its eye, and at ss_hot_rc08 the eye height falls below the
specification's 30 mVppd. The eyes follow the CTLE boost at the same
crossings, and at ss_hot_rc08 the trained level drops to 33 codes.

To see whether the CTLE alone explains it, the model bench was rerun on a
copy of this commit with the CTLE source network at 520 ohm and 800 fF (and
``LOOP_STOP`` at 1.1 ns, see below). Nothing else was changed, and the bias
replica does not see that network because no DC current flows through it.

========================= =============== ===============
Model eye height          CTLE as drawn   520 ohm, 800 fF
========================= =============== ===============
ss_hot_rc08               25.5 mV         37.1 mV
ss_hot                    not run (1)     89.9 mV
tt                        127.1 mV        120.2 mV
========================= =============== ===============

(1) The model bench stops in its characterisation at ss_hot on this commit,
as described in the junction areas section. Before the junction areas it gave
90 mV.

So the larger source network brings ss_hot_rc08 back over 30 mVppd for about
7 mV at tt.

That network was then put into ``xschem/ctle.sch`` (commit 40fdaf4), and the
``ctle`` deck was given a second pass at its own corner with every resistor
and capacitor at 0.8, printed as ``boost_low_passives_db`` and held to 6 dB by
our row ``ctle_boost_low_passives``. With it, ``signoff sim
bench/corners/crossed.toml ctle --corner CORNER`` gave:

=============================== ======== ======== ======== ======== ======== ======== ==============
Figure                          ss_cold  ss_hot   ff_hot   ff_hot   tt       tt       Limit
                                rc08     rc08     low_rc08 low_rc12 rc08     rc12
=============================== ======== ======== ======== ======== ======== ======== ==============
CTLE boost at 6 GHz             6.63 dB  6.40 dB  10.1 dB  13.5 dB  9.75 dB  13.8 dB  at least 6 dB
CTLE DC gain                    -2.5 dB  -3.4 dB  -5.3 dB  -6.1 dB  -4.7 dB  -5.9 dB
=============================== ======== ======== ======== ======== ======== ======== ==============

and the model at ss_hot_rc08 gave 37.2 mV (``crossed_model``). At the locked
slow corners the same network boosted 10.7 dB (ss_hot) and 11.6 dB
(ss_cold). A whole ``signoff run`` on it (commit 6930449) then found the
lane's best sampling instant 8 to 14 ps away from the instant chosen on the
model at ss_cold and ss_hot, from the lane's margin scans, and
``model_agreement`` at ss_cold at 27% against 20%. The lane had no errors.
The network went back to 320 ohm and 600 fF, and the row
``ctle_boost_low_passives`` stands in ``signoff/pending`` with that attempt
(``doc/failures/ctle_low_passives.rst``).

Lane
~~~~

The lane bench is ``crossed_lane``, which trains the bit model of the
crossing with the RTL and then runs the transistor lane on those codes.

=============================== ========= ========= ========= ========= ========= ========= ========= ==============
Figure (lane)                   ss_cold   ss_hot    ff_hot    ff_hot    tt        tt        ff_cold   Limit
                                rc08      rc08      low_rc08  low_rc12  rc08      rc12      rc12
=============================== ========= ========= ========= ========= ========= ========= ========= ==============
bit errors, data and error path 0         0         0         0         0         0         0         0
bits compared                   135       135       135       135       135       135       135       at least 127
eye height at the slicer input  93.7 mV   60.2 mV   100.7 mV  166.0 mV  112.9 mV  190.3 mV  202.5 mV  40 mVppd at ss
model eye, same bits and codes  98.0 mV   69.1 mV   96.9 mV   152.6 mV  109.3 mV  180.6 mV  193.7 mV
model against transistors       4.5%      15.3%     3.8%      8.0%      3.2%      7.2%      6.6%      at most 20%
energy per bit, VDD             0.644 pJ  0.651 pJ  0.664 pJ  0.471 pJ  0.714 pJ  0.494 pJ  0.556 pJ
h1 code, even / odd             19 / 18   17 / 16   11 / 10   9 / 7     12 / 11   8 / 7     4 / 2
level code, even / odd          43 / 43   33 / 33   40 / 40   59 / 59   43 / 43   65 / 65   66 / 66
clock insertion                 27.0 ps   28.9 ps   22.1 ps   22.8 ps   22.7 ps   23.7 ps   19.6 ps
CPU time of the bench           1150 s    985 s     1233 s    1286 s    1280 s    1210 s    1135 s
=============================== ========= ========= ========= ========= ========= ========= ========= ==============

Every crossing recovers all 135 bits, and none of the 68 to 80 error-slicer
bits checked at each disagrees with the sampled summer output. The eye and the
model's agreement hold at every crossing, including ss_hot_rc08 where the
model's own estimate at 1e-12 misses. The lanes ran without the ``LOOP_STOP``
change, because the clocked-loop window held at every crossing.

Skewed passives
---------------

``make skewed`` runs the lane at ss_hot_rc08 and ff_cold_rc12, the locked
slow and fast corners with their passives swapped. Its figures are the
``crossed_lane`` runs at those two corners, in the lane table above. Both
lanes recover every bit. The miss is
in the model's estimate at ss_hot_rc08, which follows the CTLE boost.
