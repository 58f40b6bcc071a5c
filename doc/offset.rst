Offset bench
============

The offset bench (``python3 -m sevrx.offset``) measures the slicer offsets of
the lane under fixed mismatch seeds, before and after trim. Every device of
``rx_term``, ``ctle``, ``bias``, both summers with their tap DACs and the four
slicers gets its own DELVTRAND draw (10 mV sigma) from a fixed seed. The deck
is the lane without its demux, with cal asserted. Cal isolates the CTLE from
the pad (the input bench holds the feedthrough to microvolts), so the deck has
no transmitter, channel or aggressor termination, and the victim's pad rests
on its own termination. ngspice runs in pipe mode, and the bench steps the
codes between clock cycles (stop, alter, resume), so the trim and every search
run on the transistors, one decision per clock cycle.

The CPU time follows the simulated time, and a cycle is about 56 steps of the
lane's 3 ps largest step. The bench clock's corners go through a B source,
because ngspice sets a breakpoint at every corner of a V source's PWL and
restarts at a tenth of its step after each one, which cost both legs of the
clock a third of the time points of a cycle.

The stimulus of every residual is the path's own offset DAC. A decision at
offset code O tells on which side of the slicer's switching point the summer
output lay at that sampling instant, and the summer output is read 8 ps before
the slicer's clock edge. A slicer's residual is its switching point less the
summer output at the path's offset code with the taps idle (the cal zero).

The bench holds the data inputs of the h1 and h2 taps itself, so that every
sample is static. In the lane they follow the latches, and with both paths
searching at once a tap moving in the last picoseconds before a sampling edge
made the samples disagree with the decisions (``doc/failures/offset_seed_fit.rst``).
With h1 and h2 at code 32 the cal zero is the mean of the summer output in the
two states where h1 and h2 pull opposite ways, each sampled at the path's own
offset code. The mismatched offset DAC is not evenly spaced, so no output is
carried from one code to another by the mean step. The latches still drive
their h1 wires and loads as in ``rx_lane``.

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
   cycle to move.

The trim's reach and steps come from a sweep of the nominal slicer alone,
driven through the summer's load resistance, which finds its switching point
at every trim code to 0.5 mV. The transfer is monotonic, so the sweep starts
at code 32 and walks up, then down from code 31, and each code starts from the
straight line through its two neighbours already found. That takes two or
three decisions a code, where a search from scratch takes about eight.

A search stops once each bracket is at most 1.5 offset LSBs wide. One left
wider, after 12 samples or with no code left that falls inside it, counts as
open and is reported at its bound farther from the cal zero. A latch reads as
a decision once it is within a fifth of half the supply of a rail, and the
latch just before the path's next edge puts right a decision read too early.

The bench's own seeds are 1 to 8. ``python3 -m sevrx.offset --seeds 9-16,20``
runs others in their place, and so does ``SEVRX_OFFSET_SEEDS`` in the
environment, which is how a seed list reaches the bench under ``signoff sim``.
``make offset_seeds`` runs seeds 9 to 40 at ss_hot in four such runs side by
side, each in its own folder under ``build/offset_seeds/``. It is not part of
CI.

The bench is the package ``sevrx/offset/``:

============== ==============================================================
Module         Contents
============== ==============================================================
``mismatch``   the seeded DELVTRAND copies of the mismatched cells
``deck``       the deck of one seed, code pins and their levels
``session``    ngspice in pipe mode, one seed's lane and the nominal slicer
``searches``   the trim bisection, brackets, fits and the trim sweep
``phases``     the trim and the residual searches of one seed
``bench``      the figures over the seeds and the command line
============== ==============================================================
