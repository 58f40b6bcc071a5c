Offset bench first edge too close with junction areas
=====================================================

With the junction areas in the symbols, the offset bench stopped at ss_hot before its first trim step with "path e would be read -3.4 ps after its edge", at ss_cold with -1.2 ps and at ss_hot_rc08 with -2.0 ps.
The bench runs to 0.3 ns plus one clock period, then takes the first even clock rise after 0.3 ns, one period later, as the next sampling edge, and it must stop 8 ps ahead of that edge.
The junction capacitance of the clock path delays the even clock by a few picoseconds, which moved one rise from just before 0.3 ns to 3.4 ps after it, so the next edge came only 3.4 ps after the point the bench had reached, inside the 8 ps it needs.
The fix is to push each first edge on by whole periods until it lies at least the 8 ps look-ahead beyond the point the bench has reached (in ``Lane.__init__`` of ``sevrx/offset.py``). Searching only from 0.308 ns is not enough, because the next rise can then fall past the end of the first run.
With the edge pushed on alone, the bench finished at ss_hot but stopped at ss_cold in the first seed with "the transient stopped at 1.0333 ns, short of 1.0333 ns", so the deck of each seed probably needs one more period too. That was not tried.
