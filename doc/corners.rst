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
rebuilt bench has since been run at every crossing by ``make crossed``
(worst 9.34 mV, at ff_cold_rc12, in the tables below).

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
The tables below are one run of ``make crossed`` on commit 04875d2, the
commit of the CI run that the README and the datasheet quote, with the bias
cell's two-stage replica amplifiers, the per-bit tap DAC and the ``thr_dac``
that follows ``vcm_ref``. It took 13,471 CPU-s (3.7 CPU hours) in 67 minutes,
four runs at a time beside that CI run. Every figure is from the schematic
(pre-layout transistor simulation) except the model rows, which are estimates
of the bit model with the noise in their table and 0.5 ps rms of random
jitter. Each lane run compares 127 bits. An asterisk marks a binding row that
signoff judged missed.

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

The last one is the fast corner of the skewed-passives run below.

Five of the 56 runs failed. Four are the bias bench, on our row
``tap_source_margin`` at every crossing with slow or typical process and
passives at 0.8, and at ss_hot_rc08 on ``bias_tails`` as well. Both stand in
``signoff/pending`` (``doc/failures/crossed_bias_tails.rst``). The fifth is
the offset bench at ff_cold_rc12, whose seed 8 found no operating point with
KLU. The bench now starts such a seed from a Sparse operating point
(``doc/failures/offset_operating_point.rst``), and its figure in the table
comes from ``signoff sim`` of the offset bench on the code of commit 8d7932d, which
changes nothing else. Every other run met every binding row.

Lane
~~~~

==================================== ========= ========= ========= ========= ========= ========= ========= ==============
Figure (lane)                        ss_cold   ss_hot    ff_hot    ff_hot    tt        tt        ff_cold   Limit
                                     rc08      rc08      low_rc08  low_rc12  rc08      rc12      rc12
==================================== ========= ========= ========= ========= ========= ========= ========= ==============
bit errors, data and error path      0         0         0         0         0         0         0         0
bits compared                        127       127       127       127       127       127       127       at least 127
eye height at the slicer input       126.8 mV  91.2 mV   134.4 mV  165.6 mV  154.6 mV  196.1 mV  198.7 mV  40 mVppd at ss
model eye, same bits and codes       121.4 mV  92.4 mV   122.6 mV  165.8 mV  142.2 mV  192.9 mV  204.8 mV
model against transistors            4.3%      2.2%      8.8%      9.3%      8.6%      5.9%      12.5%     at most 20%
energy per bit, VDD                  0.639 pJ  0.634 pJ  0.651 pJ  0.452 pJ  0.714 pJ  0.494 pJ  0.545 pJ  1.2 pJ at tt
launch outside the flow's window     0         0         0         0         0         0         0         0 ps
error-slicer bits that disagree      0         0         0         0         0         0         0         0
CPU time of the bench                786 s     797 s     818 s     819 s     811 s     771 s     847 s
==================================== ========= ========= ========= ========= ========= ========= ========= ==============

The lane carries PRBS7 with no error at every crossing. Its smallest eye is
91.2 mV at ss_hot_rc08, where the CTLE's boost with its passives at 0.8 is
lowest, and the model agrees with it within 2.2% there.

Bit model
~~~~~~~~~

==================================== ========= ========= ========= ========= ========= ========= ========= =================
Figure (model)                       ss_cold   ss_hot    ff_hot    ff_hot    tt        tt        ff_cold   Limit
                                     rc08      rc08      low_rc08  low_rc12  rc08      rc12      rc12
==================================== ========= ========= ========= ========= ========= ========= ========= =================
eye height at 1e-12                  93.4 mV   51.1 mV   84.5 mV   126.1 mV  107.5 mV  157.0 mV  167.9 mV  at least 30 mVppd
eye width at 1e-12                   0.72 UI   0.58 UI   0.67 UI   0.76 UI   0.73 UI   0.80 UI   0.82 UI   at least 0.2 UI
noise assumed (rms)                  2.9 mV    3.8 mV    3.7 mV    3.6 mV    3.2 mV    3.3 mV    3.2 mV    stated
training from reset                  6.9 us    6.9 us    6.9 us    6.9 us    6.9 us    5.6 us    5.6 us    at most 200 us
eye height at 14 Gb/s                76.6 mV   38.9 mV   68.5 mV   109.4 mV  89.4 mV   140.1 mV  154.7 mV  stretch, 30 mVppd
eye width at 14 Gb/s                 0.67 UI   0.52 UI   0.61 UI   0.72 UI   0.68 UI   0.77 UI   0.79 UI   stretch, 0.2 UI
worst eye, per-path taps             84.2 mV   38.3 mV   75.3 mV   113.4 mV  97.6 mV   141.3 mV  152.9 mV  printed only
worst eye, one shared tap set        69.1 mV   29.4 mV   62.3 mV   99.2 mV   84.0 mV   125.3 mV  139.2 mV  printed only
CPU time of the bench                263 s     220 s     202 s     198 s     207 s     213 s     211 s
==================================== ========= ========= ========= ========= ========= ========= ========= =================

The eye at 1e-12 meets 30 mVppd at every crossing, ss_hot_rc08 by 21 mV,
where the old CTLE left 25.5 mV. The jitter assumed is 0.5 ps rms.

Offset, error threshold and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==================================== ========= ========= ========= ========= ========= ========= ========= ==============
Figure                               ss_cold   ss_hot    ff_hot    ff_hot    tt        tt        ff_cold   Limit
                                     rc08      rc08      low_rc08  low_rc12  rc08      rc12      rc12
==================================== ========= ========= ========= ========= ========= ========= ========= ==============
worst slicer offset after trim       4.30 mV   4.28 mV   5.42 mV   9.29 mV   4.21 mV   7.20 mV   9.34 mV   at most 12 mV
error threshold against L x LSB      1.52 mV   2.03 mV   1.43 mV   1.43 mV   1.39 mV   1.24 mV   1.29 mV   at most 5 mV
worst CML tail against its target    3.66%     6.82%*    1.11%     1.42%     1.74%     0.61%     0.63%     at most 5%
tap sources over vdssat              -150 mV*  -215 mV*  -14 mV*   77 mV     -34 mV*   70 mV     150 mV    our row, 50 mV
==================================== ========= ========= ========= ========= ========= ========= ========= ==============

The offset bench ran on its own eight seeds. The two crossings that were
thinnest on earlier circuits are now comfortable, the error threshold at
ss_hot_rc08 and ff_hot_low_rc12 (2.0 and 1.4 mV, against 4.92 and 4.71 mV)
and the offset at ff_hot_low_rc12 (9.3 mV, against 11.75 mV), which was also
run on seeds 9 to 40 (``doc/offset.rst``). The tap sources work below their
saturation voltage at four crossings, and at ss_hot_rc08 the h1 tap at full
scale is 6.8% low for that reason.

Input, CTLE and h1 loop
~~~~~~~~~~~~~~~~~~~~~~~

==================================== ========= ========= ========= ========= ========= ========= ========= ==============
Figure                               ss_cold   ss_hot    ff_hot    ff_hot    tt        tt        ff_cold   Limit
                                     rc08      rc08      low_rc08  low_rc12  rc08      rc12      rc12
==================================== ========= ========= ========= ========= ========= ========= ========= ==============
return loss, 10 MHz to 6 GHz         15.8 dB   15.8 dB   15.7 dB   12.9 dB   15.7 dB   12.9 dB   12.8 dB   at least 10 dB
cal feedthrough                      0.00002   0.010     0.010     0.012     0.00008   0.0001    0.00001   at most 12 mV
CTLE boost at 6 GHz                  6.07 dB   6.11 dB   8.93 dB   9.33 dB   8.52 dB   9.46 dB   9.41 dB   at least 6 dB
h1 loop delay                        60.0 ps   65.7 ps   46.8 ps   50.8 ps   47.8 ps   52.1 ps   43.3 ps   at most 83 ps
h1 loop slack                        20.5 ps   15.2 ps   32.9 ps   28.9 ps   31.9 ps   27.6 ps   36.4 ps   at least 0 ps
h1 loop delay, wires x2              64.2 ps   71.1 ps   49.6 ps   54.9 ps   50.8 ps   56.7 ps   46.4 ps   stretch, 83 ps
==================================== ========= ========= ========= ========= ========= ========= ========= ==============

The cal feedthrough is in mV. The CTLE boost is thinnest at slow process with
the passives at 0.8, 0.07 and 0.11 dB over 6 dB, because the two-stage
replica now holds the CTLE tail at its target there, where it had run 4% low.

Skewed passives
---------------

``make skewed`` runs the lane at ss_hot_rc08 and ff_cold_rc12, the locked
slow and fast corners with their passives swapped, as the bench ``lane``
judged by its own rows. Its figures are those of the lane table above, from
``make crossed``. Both lanes recover every bit, and the model's estimate at
ss_hot_rc08, which follows the CTLE boost, now meets 30 mVppd there too.
