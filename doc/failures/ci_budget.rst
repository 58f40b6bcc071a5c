CI run over its CPU budget
==========================

The whole ``.ci/run`` must stay under 180 CPU minutes, so that it finishes
inside 120 minutes on a 2-core machine. The lane measured 1,110 to 1,160 CPU-s
a corner, five times the first estimate, and since then every round of work
has had to look at the total again.

Where the time goes
-------------------

The last run on a clean clone (commit 14254b5, 8 cores) took 44 minutes and
224.7 CPU minutes (223.7 user, 1.1 system). The table splits it by bench. The
command benches print their own ``cpu_s``. The deck benches print none, so
their figure is the time between the command file and the end of the log that
signoff writes, which on that run, with no more jobs than cores, matched the
command benches' own figures to within 2%. The build and the tests were timed
here with one core in a worktree of the same commit.

=========================================== ======== ======== ======== ======== ======== ==========
Item                                        tt       ss_hot   ss_cold  ff_cold  total    CPU min
=========================================== ======== ======== ======== ======== ======== ==========
offset (8 seeds)                            932      1217     1253     970      4372     72.9
lane (characterisation included)            946      916      941      1043     3846     64.1
lane_wires2x (characterisation included)             987      1016              2004     33.4
threshold (deck, from the log times)        379      371      400      380      1529     25.5
model (characterisation from the cache)     55       59       51       59       225      3.8
h1loop (deck)                                        88       100               188      3.1
bias, input, ctle, wire_load (decks)                                            20       0.3
logic (no corners)                                                              37       0.6
fault summer_load_multiplier, 4 model runs  267      270      250      267      1054     17.6
fault logic_h1_history, make rtl and logic                                      66       1.1
faults pad_capacitance, layout_h1_wire_net                                      3        0.1
make deps netlists rtl synth                                                    62       1.0
pytest, 395 tests                                                               38       0.6
signoff itself and the rest                                                     38       0.6
total                                                                           13483    224.7
=========================================== ======== ======== ======== ======== ======== ==========

Figures are CPU-s unless the column says otherwise. The characterisation is
about 180 CPU-s of each lane figure and 230 CPU-s of each lane_wires2x figure,
and each of the four model runs of the summer fault characterises its corner
again, because the patched summer changes every deck of it. Two flows are
still to come: the OpenROAD flow (about 5 CPU minutes) and the C training
code's bench (about 2). With them the run would need 231.7 CPU minutes, so it
must lose about 52 to meet 180.

Attempts 1 and 2
----------------

The first round of cuts came with the review of the first lane. The lane
stopped running a pulse characterisation of its own, lane_wires2x was limited
to ss_hot and ss_cold, and the offset bench was budgeted at 800 CPU-s a corner
before it was built. It came out at 1,550 to 1,820 CPU-s a corner. Time steps
of 4 and 6 ps, looser tolerances, gear integration and quiet aggressors did
not make it faster, and the sum of the benches' own figures was about 221 CPU
minutes.

In the second round the lane and model benches of a corner came to share one
characterisation through ``build/characterisation``, numpy kept its BLAS to
one thread, the lane's largest time step went from 2 to 3 ps, and the offset
bench got KLU, its first decision on the first clock edge, the trim's own
decisions as the first bounds of each search and both paths searching at once
(``offset_cpu_time.rst``). In the same period the junction areas made every
transistor deck dearer, and the threshold bench grew from four ramps to a trim
vote and twelve ramps (a coarse and a fine one for each of six switching
points), which made it about four times dearer. The clean run above, with the
offset bench at 930 to 1,250 CPU-s a corner, therefore still came to 224.7 CPU
minutes.

Attempt 3
---------

Each change below leaves the benches as they were in what they simulate and
check: the same corners, seeds, bits, rows and limits.

The lane deck now asks ngspice for KLU. The default solver of this ngspice is
Sparse, and only the offset bench used KLU. The lane deck of ss_cold, run with
both solvers at the same time, took 772 CPU-s with KLU against 825 with
Sparse (6.4% less), and the summer outputs of the two runs differed by at most
0.3 uV. At tt the Sparse deck took 722 CPU-s against about 635 for the KLU
deck inside the lane bench (836 CPU-s less its characterisation of 195 and a
few seconds of training and measurement), but those two runs overlapped only
in part. With the same codes, the
lane at tt gave the figures of the clean run to the last printed digit except
the eye width (0.932522 against 0.932525 UI), and at ss_hot every figure was
the same. The lane_wires2x deck is the same deck and gets the same gain.

KLU does not pay on the smaller decks. Run one after the other at tt, the
clocked-loop deck of the characterisation took 87.7 CPU-s with KLU against
83.7 with Sparse, and one slicer deck 7.8 against 7.3. On the threshold deck
it took 343 against 330 CPU-s, and it moved the neg40 switching point by
0.27 mV. The characterisation therefore stays on Sparse. Note that it must
also stay bitwise stable. With KLU on its loop and slicer decks its parameters
moved by parts in 10^9, and at ff_cold that was enough for the RTL to train
h2 of the even path to 0 instead of 1, which moved the even eye by 0.36 mV.

The slicer part of the characterisation is shared between the lane and
lane_wires2x benches of a corner. Its decks contain neither the summers nor
their wire loads, and the summer common mode that drives them is a DC figure,
so both benches write the slicer decks byte for byte alike. In the clean run
both benches found the same common mode, trim points and aperture at ss_hot
and at ss_cold. The part is now cached under a key made from the text of its
first bisection deck and its gm deck, with every included file standing for
its contents, and from the sources. The second bench waits on the lock and
reads the first one's result. lane_wires2x at ss_hot then characterised in
129 CPU-s against 228 in the clean run, with the slicer part taken from the
cache, and printed the clean run's figures exactly. The summer fault cannot
use this, because the patched summer moves the common mode and changes the
netlist.

A largest time step of 3 ps in the threshold bench was tried and left out.
It took 25% less CPU side by side at tt (248 against 330 CPU-s), and at tt,
ss_hot and ss_cold every switching point moved by at most 0.24 mV, less than a
fine ramp step (0.35 to 0.39 mV) and less than the solver alone had moved one
at tt. At ff_cold, however, the
pos64 point moved by 0.66 mV, because the 3 ps run found a decision band of
0.71 mV where the 2 ps run, with either solver, had found none. A step of
2.5 ps moved the points there by up to 0.26 mV and saved no CPU time.

We also looked again at the offset bench. Its CPU time follows its clock
cycles (about 5.3 CPU-s a cycle at tt, 168 to 218 cycles for the eight seeds),
and the per-seed overhead of loading the deck and finding the operating point
is a few CPU-s, so sharing an operating point between seeds would save under
100 CPU-s for the whole run. About half the cycles of a seed go to the search
with the taps at mid code, where a sample whose two tap states agree is forced
far from the switching point (``offset_taps_lockstep.rst``). Fewer cycles
need a different search, and a different search moves single residuals by a
few mV, which at ss_cold (10.3 mV against 12 mV) cannot be taken on trust. We did not change the bench.

Results
-------

The changed benches were run with ``signoff sim`` at every corner where they
run. The lane at tt and ss_hot still had KLU on the characterisation's loop
and slicer decks, which moved its parameters by parts in 10^9 and left the
trained codes as they were. The lane at ss_cold and ff_cold and both
lane_wires2x runs had the final code, and their parameter files came out byte
for byte equal to those of the clean run. The model bench at ss_cold read its
characterisation from the cache that the lane had filled.

==================== ========== ========== ================================================
Bench and corner     clean run  this round figures against the clean run
==================== ========== ========== ================================================
lane tt              946        836        equal, eye width 0.932522 against 0.932525 UI
lane ss_hot          916        840        equal
lane ss_cold         941        995        equal
lane ff_cold         1043       1038       equal, odd eye width 0.925615 against 0.925617 UI
lane_wires2x ss_hot  987        717        equal
lane_wires2x ss_cold 1016       924        equal, agreement 8.97313 against 8.97312%
model ss_cold        51         54         equal
==================== ========== ========== ================================================

The figures are CPU-s. The machine carried other jobs during this round, and
the lane's front-end deck, which did not change, took 78 to 89 CPU-s against
62 to 64 in the clean run, so the totals above are not a fair comparison. We
take the savings from the runs side by side instead. At the 6.4% measured at
ss_cold, KLU saves about 300 of the 4,660 CPU-s that the six lane transients
took in the clean run, and the shared slicer part saves the 122 CPU-s that
lane_wires2x spent on it. The clean run would then take about 218 CPU minutes,
and about 225 with the OpenROAD flow and the C bench. That is still 45 over the
budget, so the run does not finish on a 2-core machine inside 120 minutes, and
this attempt is well short of the 52 CPU minutes that it had to find.

The largest items are now the offset bench (73 CPU minutes), the six lane
transients (about 73), the threshold bench (25) and the ten characterisations
(about 32, four of them for the summer fault). We found no further cut to
them that leaves their figures where they are, and any change that moves them
needs the bench run again at every corner to show how far.

The flow on the lean logic
--------------------------

The clean run on a778ad6, with the logic's flow added, took 404 CPU minutes,
167 of them in the flow. With the lean logic and no hold buffers on the
crossing (``doc/failures/flow_cpu.rst``), the clean run on 1e68511 took 259
CPU minutes (15,258 user and 274 system CPU-s) and 51.5 minutes on eight
cores, and ended SIGNOFF OPEN with ``bias_tails`` the one failed item.

==================================== ========
Bench                                CPU-s
==================================== ========
flow                                 5,264
offset, four corners                 3,268
lane, four corners                   2,783
lane_wires2x, two corners            1,336
model, four corners                  136
logic (five proofs included)         77
driver                               12
==================================== ========

The flow is still the largest item and 58 CPU minutes over its share, and
the run is 79 over the budget.

Attempt 4
---------

The fourth round takes out the characterisation cache, because benches must
not share results, and cuts each bench to what it must simulate. Every bench
that needs the bit model now characterises its own corner, so the lane and
lane_wires2x benches pay for their characterisation again, and the model
bench pays for its own at every corner. Each figure below is from ``signoff
sim`` of one bench at one corner, side by side with at most seven other
single-thread jobs on the machine.

The lane benches stop the characterisation's clocked loop at the end of its
12 Gb/s part, and the lane sends 143 bits (16 start-up bits and 127 compared)
and stops two bits after the latency that it expects for the last one, where
it used to send 8 spare bits and run 8 more. At tt the lane took 678 CPU-s,
185 of them in its own characterisation, against 535 CPU-s for the bench of
151 bits with the characterisation read from the cache. The transient alone
went from about 525 to 493 CPU-s. Its parameter file equals the model bench's
at tt in every entry, and its figures are listed in the datasheet. lane_wires2x
at ss_hot took 578 CPU-s.

The model bench at tt took 238 CPU-s against 236 for the bench with the cache,
which characterised in that run too, and its figures were the same to the last
digit. The planted summer fault now has its own row,
``model_eye_height_ss_hot``, which holds the model's eye at ss_hot alone, so
the fault reruns the model bench once instead of four times. With the fault
the row read 13.8 mV against its 30 mV, in 176 seconds.

The threshold bench runs one ramp a switching point, which starts just below
the band that its earlier runs predict and stops two decisions past it, in
place of a coarse and a fine ramp (``error_threshold.rst``). Run side by side
with the old deck, the four corners took 354 and 368 CPU-s in two runs against
928, and every switching point moved by 0.29 mV or less.

The offset bench was rebuilt (``offset_seed_fit.rst``, ``doc/offset.rst``).
Its deck leaves out the transmitters, the channel and the aggressors'
terminations, because cal isolates the CTLE, and its clock comes from B
sources, which set no breakpoints, so a cycle costs about a quarter less. The
taps' data are held by the bench, so the searches need 26 to 41% fewer
cycles (121, 128, 136 and 133 against 163, 216, 222 and 168 at tt, ss_hot,
ss_cold and ff_cold). Side by side with the old bench it took 380 against 884
CPU-s at ss_hot and 358 against 675 at tt. The four corners run side by side
took 1,828 CPU-s (30.5 CPU minutes) against 52 for the old bench, so the bench
is still 10 CPU minutes over its 20. About 370 of the 756 mismatched devices
of a seed's deck decode the tap codes and sit at a rail between code changes,
but they stay, because their mismatch is part of what the bench measures.

The clean run on 4ede93a, with every cut of this attempt, took 232.8 CPU
minutes (13,671 user and 298 system CPU-s) and 50.4 minutes on eight cores,
and ended SIGNOFF OPEN with ``bias_tails`` the one failed item, as before.

==================================== ======== =========
Bench                                CPU-s    budget
==================================== ======== =========
flow                                 5,636    1,800
lane, four corners                   2,803
offset, four corners                 1,828    1,200
lane_wires2x, two corners            1,447
model, four corners                  756
threshold, four corners (from logs)  about 420 600
h1loop, two corners (from logs)      about 235
faults, four                         251 (wall)
logic (five proofs included)         73
driver                               12
==================================== ======== =========

The deck benches print no CPU time, so their figures are the times between
signoff's command file and the end of each log. Against the run on 1e68511
the offset bench lost 24 CPU minutes, the threshold bench about 18 and the
summer fault about 12, while the lane, lane_wires2x and model benches gained
about 13 because each now characterises its own corner. The run is still 53
CPU minutes over its budget. The flow alone is 64 over its share, so the next
cut is the flow's detailed routing (``flow_cpu.rst``). Without that excess the
other benches would fit, with the offset bench still 10 CPU minutes over its
own share.

Attempt 5: the start of the flow
--------------------------------

The last whole CI run on a clean clone took 279.9 CPU minutes and 59.4
minutes on eight cores. The flow bench (about 95 CPU minutes, 22 minutes on
its four threads) started about 18 minutes in, after the lane and offset
benches had taken the cores, and its detailed routing then ran alone while
the other cores stood idle. We wanted the flow to start at the beginning of
the run beside the lane and offset benches, so that the run ends on the
single-thread benches instead of on the flow.

How signoff orders the runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The help pages (``signoff help``, ``help spec``, ``help models`` and ``help
settings``) and signoff's other documentation do not say in which order the
bench runs start, and ``signoff run --help`` lists only ``-j CORES``. We read
the run command and the spec check in signoff's own source, without changing
anything, and then tried what we had read on a small project of our own
outside this repository. The rules are:

- The spec check queues one run for each bench and corner in the order of
  the [[spec]] rows that need them. A run that an earlier row already needs
  keeps its place. Within a row, its corners go in the order of its
  ``corners``, or else of the [[corner]] entries.
- Rows of included files whose names end in ``.limits.toml`` come first, in
  the order of the ``include`` list, and the configuration's own rows follow.
- The runs start in that order as slots come free. ``-j N`` sets the number
  of slots, and by default it is the number of CPUs that the process may run
  on (its affinity mask, which ``nproc`` also prints). No key or environment
  variable sets it.
- A run holds one slot however many threads it starts, and signoff sets
  OMP_NUM_THREADS and OPENBLAS_NUM_THREADS to 1 for it. The flow's four
  threads therefore come on top of the slots.
- The place of a [[bench]] entry, its ``minutes`` (only a time-out) and its
  ``no_corners`` (which only excuses a command that prints the same at every
  corner) do not change the order.
- The faults check replays the [[fault]] entries after all other checks have
  ended, so the faults do not compete with the benches. We read this and did
  not try it.

The trial project had a limits file of kind models on asap7 with three
corners (tt, ss and ff) and four command benches. Each ran a shell script
that printed its start time in seconds since the epoch as ``t = ...`` and the
thread variables that it saw, and then slept for 3 s. The limits file held
rows on benches a (all corners), b (tt) and c (all corners) in that order, and
the configuration held a row on d (tt). The configuration listed the benches
as d, c, b and a, with ``minutes`` of 120, 1, 60 and 5, and ``no_corners`` on
d and b. ``signoff run -j 2`` started a at tt and ss at 0 s, a at ff and b at
3 s, c at tt and ss at 6 s, and c at ff and d at 9 s. With no ``-j``, under
``taskset`` to three CPUs, three runs started at a time. Every run saw both
thread variables at 1.

We then ran a copy of signoff/sevrx.toml and its limits file, made by a
short script that kept the benches, their keys and every row and replaced
each bench by the same script with a 2 s sleep. With ``-j 8 --only spec`` the
37 runs started in the five rounds of the table below, and the flow was the
24th. Moving [[bench]] flow to the top of the copy with ``minutes = 1`` left
the order as it was, and with ``-j 2`` the flow was again the 24th. The
trials took under two minutes of wall time and a few CPU-s, and none of
their files are kept.

===== ======================================================================
Round Runs started with ``-j 8``
===== ======================================================================
1     lane at all four corners, h1loop and ctle at ss_hot and ss_cold
2     input and offset at all four corners
3     model at all four corners, lane_wires2x at ss_hot and ss_cold, logic,
      flow
4     wire_load and bias at all four corners
5     threshold at all four corners, driver
===== ======================================================================

Why the flow still starts late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow's six rows are the last rows of signoff/sevrx.limits.toml, and the
rows above them name the lane, h1loop, ctle, input, offset, model,
lane_wires2x and logic benches. The configuration's own rows come after all
of these, so nothing in signoff/sevrx.toml can start the flow sooner. On eight
cores it starts when the 16th run has ended, which in CI was about 18 minutes
in. We left the bench order as it was and added a sentence to the comment at
the flow's entry, so that nobody moves the entry in the hope of an earlier
start.

One lever did work in the trial. A file of the project's own, named like a
limits file and included ahead of signoff/sevrx.limits.toml, with one more
row on ``flow.route_violations``, put the flow in the first round. We did not
use it, because it would pass a project file off as part of the
specification and add a row that is there only for its place. Moving the
flow's rows to the top of the limits file would give the same start without
either, but that file is a locked copy of the specification's limits, which
the project does not change.

The flow's threads
~~~~~~~~~~~~~~~~~~

The flow keeps four threads. It took 22.7 minutes alone on eight threads
(``flow_cpu.rst``) and about 22 minutes on four in the last CI run, so more
threads would not shorten the end of the run. On two cores the flow gets two
threads, and the order matters little there. The run's 280 CPU minutes need
at least 140 minutes on two cores, so it can fit 120 minutes only by meeting
the CPU budget of 180.

The one change is that the flow now takes its thread count from the affinity
mask, as signoff takes its default ``-j``, in place of ``os.cpu_count()``.
Under ``taskset`` to two of this machine's eight CPUs, ``os.cpu_count()``
gives 8 and the mask 2, so a CI machine that pins the run to two CPUs would
have had four flow threads in one of two slots. On a machine that is not
pinned the count stays at four.

Results
~~~~~~~

For this attempt we ran ``signoff validate signoff/sevrx.toml`` and the unit
tests, and no bench of the project. The flow's start is not expected to move,
because the order of the rows is unchanged.

The next whole ``.ci/run``, on a clean clone of commit 8005171 with an
empty HOME and nothing else running on the machine, exited 0 after 49.5
minutes on eight cores and 249.2 CPU minutes (14,679 user and 275 system
CPU-s). Its signoff run started 3.8 minutes in, and the flow bench started
17.8 minutes in, as the 24th run, 14.0 minutes after the first. The flow
took 4,971 CPU-s and 27.9 minutes. The last other bench (lane_wires2x at
ss_cold) ended 29.3 minutes in, so the flow ran alone for its last 16.4
minutes, until the spec check ended at 45.7 minutes. The faults check then
took 3.8 minutes. The other command benches took 3,317 CPU-s (lane, four
corners), 2,127 (offset), 1,422 (lane_wires2x), 983 (model), 103 (logic) and
18 (driver). The flow's late start is what sets the run's end.

A later whole ``.ci/run`` on a clean clone of commit 9ec3065, whose code is
that of 8005171, alone on the machine with an empty HOME, exited 0 after 56.2
minutes and 275.2 CPU minutes (16,186 user and 324 system CPU-s), with the
same figures in its spec check to the last digit. We did not trace why it
took 26 CPU minutes more. A run on 7e751c1 beside ``make crossed`` took 66.6
minutes and 291.5 CPU minutes and failed on the logic bench (attempt 9 of
the note on CML tails at the crossed corners).
