Forced codes during the trims
=============================

A forced h1, h2 or L reached the lane while cal was high. The path loop
applied a force on every cycle, and cal gated only the end of the trim step,
so a forced tap acted on the summer and a forced L on the error threshold
while the four trims ran. The logic bench's three forced cases were run alone
against the RTL of commit 383fa35, at tt and from reset, with the code forced
on both paths. Without a force every trim of that characterisation ends at 32.

============ ======================== ========================
Forced code  Even trims, data/error   Odd trims, data/error
============ ======================== ========================
h1 = +30     25/25                    39/39
h2 = -20     37/36                    36/36
L = 56       32/3                     32/3
============ ======================== ========================

With h1 at +30 (about 32 mV) the cross-coupled h1 pair latches the two data
slicers into alternating decisions at zero input. Each path then sees one
sign only, and both of its trims walk about h1 away from the cal zero. A
forced h2 of -20 holds each path on its own last decision in the same way. A
forced L puts +L into the error threshold, and the error trim absorbs it down
to code 3. That run went on to fail with ``rail:offset:e:+`` in adapt.

h1, h2 and L now stay at zero while cal is high, forced or not, and a force
on them takes effect on the first cycle of adapt. O keeps its force in cal.
The twin follows the same rule. In the logic bench run on commit 82d8a99
the three cases end with every trim at 32, and the proof ``cal_codes``
covers the rule (``doc/proofs.rst``).

Replay one edge short
---------------------

The same run of the L case also reported that the twin replay differed at
cycle 2288, the edge on which training failed, although the final codes of
the RTL and the twin were equal. The cocotb harness left its loop on the
cycle that showed the end state before it recorded that cycle's codes, so the
replay compared the twin after the last edge with the RTL's codes from the
edge before. It only showed when a code changed on that last edge. The harness
now records the codes before it stops.
