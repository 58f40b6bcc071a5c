Aggressor step on the tail of a code probe
==========================================

In the first run the first aggressor's step started 100 ps after the last
offset probe returned to code zero. The summer was still 0.6 mV away from its
final value, so the step response took that settling as its own and ended
1 mV high, where far-end crosstalk must return to zero. The steps now start
300 ps after the last probe. The last 20% of each aggressor step must also move
by less than 1% of the victim step, because a response that is still moving
leaks into the next one.
