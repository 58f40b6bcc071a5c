Offset bench over its CPU budget
================================

The offset bench took 1280 to 1820 CPU-s a corner against the 800 CPU-s that
the plan gave it, and it was the largest single item of the CI run. We timed
one seed at tt in ngspice alone. Loading the matrix, which is the evaluation of
the 1,109 BSIM-CMG devices of the deck, took 26 of the 30 CPU-s that one
simulated ns cost, at about 3.4 Newton iterations a time point and 700 time
points a ns. Python and the pipe took a few CPU-s for the whole bench, and the
stops and alters between clock cycles added 5 to 12% to the iterations. The cost
therefore follows the simulated time. A seed took 29 clock cycles on average at
tt and 0.6 ns before its first decision, and its operating point took 13 CPU-s
with the Sparse solver.

Four changes brought it down:

- The deck asks for KLU. A transient ns costs about 15% less, and the
  operating point takes 4.6 CPU-s. The deck has no .noise analysis, which KLU
  would break.
- The first decision is taken on the first rising clock edge. At that edge the
  summer output was within 0.15 mV of the next samples at the same offset code,
  at tt and at ss_hot.
- The trim's own decisions at each slicer's final code are the first bounds of
  its search with the taps idle, and a path moves on to its next search in the
  cycle in which the last one ends.
- Both paths search with their taps at code 32 at the same time. A path that
  has finished keeps its taps on and aims its next data decision to repeat its
  last one, well clear of its data slicer. The other path then sees h1 and h2
  apart on every sample, because a forced sample of the helping path gives the
  opposite of its last decision by itself. This ends the pattern described in
  the note on the taps in lockstep without idling the helping path's taps.

A search that is open on one side now widens its step to 8 mV at most. Without
that limit one search at ss_hot doubled its step until O reached its rail.

The bench was run before and after at tt and at ss_hot, each pair side by side
on the same loaded machine. CPU time depends on the machine's load, so the
cycle counts are the firmer comparison.

======= =============== =============== ============= ===================
Corner  CPU-s           clock cycles    open searches worst residual
======= =============== =============== ============= ===================
tt      1909 to 1234    231 to 172      6 to 2        7.51 to 6.90 mV
ss_hot  1560 to 1032    190 to 156      3 to 0        4.89 to 6.05 mV
======= =============== =============== ============= ===================

The bench now takes about two thirds of its former CPU time. Scaled to the
first runs of the old bench on a lighter load (1463 CPU-s at tt, 1279 CPU-s at
ss_hot), that is about 950 and 850 CPU-s, still above the 800 CPU-s of the plan.

Several things did not pay. A maximum step of 4 ps aborted with "timestep too
small" at 0.38 ns. Replayed with the same codes as a 2 ps run of seed 1 at tt,
a 3 ps step took 18% fewer iterations and moved the sampled summer output by
at most 0.2 mV, but we have not run it at every corner and kept 2 ps. Looser
vntol and abstol saved 4% of the iterations and quiet aggressors 4%. Placing
the second probe of each code closer in the sweep of the nominal slicer saved
no decisions. With one path's taps at code 32 and the other path idle as
before, the idle helper cannot see the searching path's last decision in time,
so 36% of the searching path's samples at ss_hot came out forced. That version
took 175 cycles at ss_hot against 156.

Note that a single slicer's residual with the taps at code 32 moves by a few mV
when the search takes other probes, because each bracket closes on a different
set of probes and tap states. The version with one path idle, which keeps the
old conditions, moved it by up to 4.4 mV against the previous bench at ss_hot.
The present bench moves it by up to 5.2 mV at ss_hot and 3.9 mV at tt, and 42
of the 64 residuals at tt stay within 1 mV.
