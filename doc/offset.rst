Offset bench
============

The offset bench (``python3 -m sevrx.offset``) measures the slicer offsets of
the lane under fixed mismatch seeds, before and after trim. Every device of
``rx_term``, ``ctle``, ``bias``, both summers with their tap DACs and the four
slicers gets its own DELVTRAND draw (10 mV sigma) from a fixed seed. The deck
is the lane without its demux, with cal asserted and the transmitter sending
through the channel. ngspice runs in pipe mode, and the bench steps the codes
between clock cycles (stop, alter, resume), so the trim and every search run on
the transistors, one decision per clock cycle.

The stimulus of every residual is the path's own offset DAC. A decision at
offset code O tells on which side of the slicer's switching point the summer
output lay at that sampling instant, and the summer output is read just before
the slicer's clock edge. A slicer's residual is its switching point less the
summer output at the path's offset code with the taps idle (the cal zero).
With h1 and h2 at code 32 the taps follow the latches, so the cal zero is the
part of the summer output that does not follow the decisions, fitted over the
samples. No source stands between the blocks.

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
