Offset search with both paths' taps at mid code
===============================================

The offset bench first searched the residuals with h1 and h2 at code 32 on
both paths at once. With cal asserted, each tap moves the summer output by
about 35 mV, so a decision made while h1 and h2 agree is forced the other
way. The two paths then settled into a pattern in which one path always saw
its h1 and h2 agree, and none of its samples came near its switching point.
On a model lane with known offsets the even path's residual came out 7 mV
wrong after ten probes.

The bench now puts the taps of one path at code 32 while the other path keeps
its taps idle. That path searches its own residual and then sets its offset
code each cycle so that its next data decision differs from the measured
path's, which gives the measured path samples with h1 and h2 pulling
opposite ways. Then the two paths swap. Only those samples steer the search,
and every sample still bounds the switching point.

The bench has since gone back to both paths at once, to save cycles. Each
path aims its probe at the summer output last seen in the tap state that its
next sample will meet, and a path whose search is done keeps its taps on and
repeats its last decision. The other path then sees h1 and h2 apart on every
sample, so the pattern cannot hold once either search has closed.
