Offset bench
============

The offset bench (``python3 -m sevrx.offset``) measures the slicer offsets of
the lane under fixed mismatch seeds, before and after trim. Every device of
``rx_term``, ``ctle``, ``bias``, both summers with their tap DACs and the four
slicers gets its own DELVTRAND draw (10 mV sigma) from a fixed seed. The trim,
the searches and every decision run on the transistors: ngspice runs in pipe
mode, and the bench steps the codes between clock cycles (stop, alter,
resume), one decision of each slicer per clock cycle.

The deck
--------

The deck is the lane without its demux, with cal asserted. Cal isolates the
CTLE from the pad (the input bench holds the feedthrough to microvolts), so
the deck has no transmitter, channel or aggressor termination, and the
victim's pad rests on its own termination.

The bench holds the data inputs of the h1 and h2 taps itself, so every sample
is static. In the lane the taps follow the latches. With both paths searching
at once, a tap that moved in the last picoseconds before a sampling edge made
the samples disagree with the decisions (``doc/failures/offset_seed_fit.rst``).
The h2 tap of each path therefore takes its data from two bench sources in
place of its own latch, and the h1 tap from two more in place of the other
path's latch. The latches still drive their h1 wires and loads as in
``rx_lane``.

The CPU time follows the simulated time, and a cycle is about 56 steps of the
lane's 3 ps largest step. The bench clock's corners go through a B source,
because ngspice sets a breakpoint at every corner of a V source's PWL and
restarts at a tenth of its step after each one. With both clock legs that
came to a third of the time points of a cycle.

Residuals
---------

The stimulus of every residual is the path's own offset DAC. A decision at
offset code O tells on which side of the slicer's switching point the summer
output lay, and the summer output is read 8 ps before the slicer's clock edge.
A slicer's residual is its switching point less the cal zero, which is the
summer output at the path's offset code:

- with the taps idle, as the trim left it;
- with h1 and h2 at code 32, the mean of the summer output in the two states
  where h1 and h2 pull opposite ways, each sampled at the path's own offset
  code.

The offset DAC is mismatched too. One of its steps at a carry was seen at
twice the mean step and the steps next to the path's code at half of it, so
no output is carried from one code to another by the mean step. The LSB that
the searches and the figures use is the mean step over the codes seen, once
they span four codes.

Each seed runs three steps on each path, and a path moves on as soon as its
own step is done:

1. The trim, as the logic runs it, with the taps idle. Both trims of a path
   bisect over the trim code against the cal zero, and one more decision with
   the summer output lowered by half a step of the nominal trim picks the
   nearer of the last two codes. A trim pinned at a rail steps O by 16 codes
   toward it and both trims start again.
2. The residuals with the taps idle, from brackets on each slicer's switching
   point, which the trim's decisions at the final codes start.
3. The residuals with h1 and h2 at code 32. The first sample after the tap
   codes change is left out, because the tap currents take longer than a
   cycle to move. The two states are then sampled at the path's own code, and
   the search goes on where the slicer switched with the taps idle, because
   the taps move the cal zero by a few mV but a slicer's own switching point
   by about 1 mV.

A probe is placed from the outputs already seen in its state on either side of
its code, in whichever tap state lands nearer its target. A search stops once
each bracket is at most 1.5 LSB wide. One left wider, after 12 samples or with
no code left that falls inside it, counts as open and is reported at its bound
farther from the cal zero. The residual of a data slicer after the offset loop
is the difference of its path's two residuals plus one O step, and the offset
before trim is the residual with the taps idle less the trim's and O's share.

A latch reads as a decision once it is within a fifth of half the supply of a
rail. A latch that resolved after it was read can still move the other way, so
the latch as it stands just before the path's next edge puts the decision
right, and the searches use the corrected decisions.

Trim sweep
----------

The trim's reach and steps come from a sweep of the nominal slicer alone,
driven through the summer's load resistance, which finds its switching point
at every trim code to 0.5 mV. The transfer is monotonic, so the sweep starts
at code 32 and walks up, then down from code 31, and each code starts from the
straight line through its two neighbours already found. That takes two or
three decisions a code, where a search from scratch takes about eight.

Figures
-------

======================================= ==================================================================
Figure                                  Meaning
======================================= ==================================================================
``residual_mv``                         the larger of the next two, the row ``offset_residual``
``residual_own_mv``                     worst residual of one slicer, taps idle or at code 32
``residual_after_loop_mv``              worst data slicer once the offset loop has centred its error slicer
``samples``                             seeds simulated, the row ``offset_samples``
``residual_seedN_SLICER_P_TAPS_mv``     each residual, TAPS idle or mid
``offset_seedN_SLICER_P_mv``            each slicer's offset before trim
``trim_reach_low_mv``, ``_high_mv``     nominal slicer at trim codes 0 and 63 against code 32
``trim_step_max_mv``, ``_min_mv``       largest and smallest step of the nominal trim
``offset_lsb_mv``                       largest offset LSB of any path
``tap_zero_shift_mv``                   largest move of a cal zero when the taps go to code 32
``trim_failures``                       trims that ended on a rail with O spent
``open_brackets``                       brackets left wider than 1.5 LSB
``cycles``                              clock cycles of all seeds
``late_decisions``                      latches still moving at their latest read
``corrected_decisions``                 decisions put right at the path's next edge
``cpu_s``                               CPU time of the bench and its simulators
======================================= ==================================================================

Results
-------

=============================================== ========== ========== ========== ==========
Figure                                          tt         ss_hot     ss_cold    ff_cold
=============================================== ========== ========== ========== ==========
residual_mv, earlier bench                      5.74 mV    9.48 mV    5.79 mV    4.64 mV
residual_mv                                     5.72 mV    5.07 mV    4.80 mV    5.44 mV
residual_own_mv                                 5.72 mV    5.07 mV    4.80 mV    4.68 mV
residual_after_loop_mv                          4.06 mV    4.84 mV    4.24 mV    5.44 mV
open brackets, earlier bench and now            0 and 0    6 and 2    5 and 2    2 and 0
clock cycles, earlier bench and now             163 / 121  216 / 128  222 / 136  168 / 133
largest shift of a residual, taps idle          -3.9 mV    -4.1 mV    +3.3 mV    +5.4 mV
largest shift of a residual, taps at code 32    +5.2 mV    +8.7 mV    -5.2 mV    +5.3 mV
largest shift of an offset before trim          -2.6 mV    -3.9 mV    -3.4 mV    -2.0 mV
=============================================== ========== ========== ========== ==========

The figures are from ``signoff sim signoff/sevrx.toml offset`` at each corner,
the earlier bench on commit 4f165a4 and this one on commit 2f7999d with its
four corners side by side. A shift is a printed residual of this bench less
the same residual of the earlier one, the largest in magnitude over the 32
residuals of the corner. With the taps at code 32 the shifts come from
the held tap data, which the earlier bench did not have, and the largest is
seed 7's odd data slicer at ss_hot, -6.6 mV before and 2.0 mV now. With the
taps idle they come from trims that end one code apart. At ff_cold seed 7's
odd data slicer ends one code higher than before and reads 3.9 mV against
-1.5 mV. The trim's last decision takes the summer output one O code lower,
about 1.1 mV, where half a trim step is about 1.7 mV, so a slicer whose
residual lies between the two ends on the farther code, and one near either
edge can go either way with the small changes of this deck.

The earlier bench and this one were also run side by side at ss_hot and tt,
all four runs at the same time on the same machine:

========== ======================= =====================
Corner     earlier bench           this bench
========== ======================= =====================
ss_hot     884 CPU-s, 216 cycles   380 CPU-s, 128 cycles
tt         675 CPU-s, 163 cycles   358 CPU-s, 121 cycles
========== ======================= =====================

The cycles fell by 41% and 26%, and a cycle costs about a quarter less,
because the deck has no transmitters or channel and the clock sets no
breakpoints. With the four corners side by side the bench took 406, 462, 493
and 467 CPU-s at tt, ss_hot, ss_cold and ff_cold, 30.5 CPU minutes, where the
earlier bench took 52 CPU minutes in the runs above. Alone on the machine, the bench of
commit 9123cdc took 317 CPU-s at ss_hot for 125 cycles. CPU time follows the
machine's load, so the cycle counts are the firmer comparison. The bench is
still above the 20 CPU minutes planned for the four corners. Of the 936
mismatched devices of a seed's deck, 732 are in the six tap DACs and 372 of
those in the gates that decode their codes, which hold their rails between
code changes.

Seeds
-----

The bench's own seeds are 1 to 8. ``python3 -m sevrx.offset --seeds 9-16,20``
runs others in their place, and so does ``SEVRX_OFFSET_SEEDS`` in the
environment, which is how a seed list reaches the bench under ``signoff sim``.
``make offset_seeds`` runs seeds 9 to 40 in four such runs side by side, at
ss_hot unless ``OFFSET_CORNER`` names another corner, each in its own folder
under ``build/offset_seeds/``, and relays signoff's verdict on the offset rows
of each run. It is not part of CI.

Crossings
---------

``make crossed`` runs the bench on its own seeds at the six crossings of
``bench/corners/crossed.toml`` and at ff_cold_rc12, under its own name, so
signoff judges ``offset_residual`` there as at the locked corners. On commit
04875d2 every crossing met 12 mV (``doc/corners.rst``): 4.30, 4.28, 5.42,
9.29, 4.21 and 7.20 mV at ss_cold_rc08, ss_hot_rc08, ff_hot_low_rc08,
ff_hot_low_rc12, tt_rc08 and tt_rc12. At ff_cold_rc12 seed 8 found no
operating point with KLU, and with the Sparse start of commit 8d7932d the
corner read 9.34 mV, the worst being seed 1's even error slicer with the taps
at code 32 (``doc/failures/offset_operating_point.rst``).

ff_hot_low_rc12 was the thinnest crossing on earlier circuits (11.75 mV on
commit 8b4348e), so ``make offset_seeds OFFSET_CORNER=ff_hot_low_rc12`` was
run once, on commit 92eecf4, whose circuits are those of 04875d2. Every run
met 12 mV.

=============================== ======== ======== ======== ========
Figure                          9-16     17-24    25-32    33-40
=============================== ======== ======== ======== ========
residual_mv                     5.43 mV  5.75 mV  4.82 mV  6.76 mV
residual_after_loop_mv          5.30 mV  4.15 mV  3.71 mV  3.89 mV
open brackets                   3        2        2        2
CPU time, four side by side     625 s    614 s    655 s    604 s
=============================== ======== ======== ======== ========

The worst of the 32 seeds is seed 33's odd data slicer with the taps at code
32, at 6.76 mV, and the worst data slicer after the offset loop is seed 10's
odd one, at 5.30 mV. The target took 2,508 CPU-s in 11 minutes.

The package
-----------

============== ==============================================================
Module         Contents
============== ==============================================================
``mismatch``   the seeded DELVTRAND copies of the mismatched cells
``deck``       the deck of one seed and of the nominal slicer
``session``    ngspice in pipe mode, one seed's lane and the nominal slicer
``searches``   the trim bisection, brackets, line fit and the trim sweep
``phases``     the trim and the residual searches of one seed
``bench``      the figures over the seeds and the command line
============== ==============================================================
