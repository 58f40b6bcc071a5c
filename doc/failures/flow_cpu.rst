CPU time of the flow bench
==========================

The flow bench must stay within 30 CPU minutes. On the logic before it was
made lean, the routed fourth run took 8,329 CPU-s (139 minutes), and the clean
CI run 10,023 CPU-s on eight threads, 6,074 of them in detailed routing among
2,793 hold buffers (``doc/failures/flow_hold_over_repair.rst``).

Attempts
--------

The lean logic, with no hold buffer on the crossing, routed on eight threads
in 5,634 CPU-s (22.7 minutes). Detailed routing took 3,697 of them, global
routing 794 (522 in pin access), the clock tree and its repair 345 and global
placement 298.

The same logic on four threads with ``OMP_WAIT_POLICY=PASSIVE`` took
4,964 CPU-s. Passive waits cut global placement from 298 to 87 CPU-s and
pin access from 522 to 348, because OpenMP threads no longer spin while
they wait. Detailed routing took 3,638 CPU-s, as on eight threads.

A third run also lowered the utilisation to 30% and the placement density
to 0.45. Detailed routing left 1,814 violations after its first pass
against 2,075, but took as long (3,643 CPU-s), and the whole run took
4,990 CPU-s.

Cause
-----

Detailed routing is the floor. Its first pass routes all 10,760 nets
(34,873 pins) in about 17 CPU minutes on four or eight threads alike, and
the passes that clear the 2,000 violations it leaves, mostly end-of-line
keep-out and spacing on M2, take another 30. Pin access is computed
twice, in the global and the detailed routing sessions, because the flow
runs them as separate steps. None of this scales with the thread count,
so only fewer nets would shorten it, roughly in proportion.

The bench keeps four threads and passive waits. Its run on the final RTL
took 5,113 CPU-s, and it stands in ``signoff/pending`` under ``flow``.
