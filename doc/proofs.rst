Proofs
======

Six properties of the training logic are proved with SymbiYosys (``sby``
with the ``smtbmc yices`` engine). The harnesses and sby files are in
``formal/``, and the logic bench runs every proof as a case
(``proof_<name>``). ``python3 -m sevrx.proofs`` runs them alone, one at a
time, each in its own folder under ``build/proofs/``. A proof passes only
when sby exits with 0 and both its status file and its log summary say PASS,
so a failed, undecided (an induction that does not close), garbled or unrun
proof fails the bench. Each proof is bounded by its depth. One proof by hand
is run with ``cd formal && sby -f training.sby rails``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 18 12

   * - Property
     - Harness
     - Mode and depth
     - Time
   * - ``offset_window``: in the trim step O changes at most once in 8 core cycles
     - ``formal/training.sv``: the sequencer, trims and path loops of both paths wired as in
       ``sevrx_logic``; vote sums free in -16..16, registers and forces free
     - k-induction, depth 12 (closes at 8, one window)
     - 4-5 s
   * - ``rails``: h1, h2 and O never -64; no code steps past a rail and wraps
     - the same with path 1 left out (what it tells the sequencer is free on every cycle)
     - BMC from reset, depth 43
     - 20-22 s
   * - ``fail_hold``: in fail no code of either path moves until a start pulse or a force
     - the same, both paths
     - k-induction, depth 4
     - 3 s
   * - ``timeouts``: trim, adapt and check end by the cycle after their count reaches the
       limit; reset lasts 16 cycles
     - the same, both paths; one helper invariant on ``sequencer.step_cycles``
     - k-induction, depth 4
     - 3 s
   * - ``cal_codes``: while cal is high, h1, h2 and L of both paths are zero, forced or not
     - the same, both paths; one helper invariant, cal low in adapt, check and done
     - k-induction, depth 4 (closes at 1)
     - 2-3 s
   * - ``reset_known``: the outputs are known from one step after reset on
     - ``formal/reset_known.sv``: a miter of two whole ``sevrx_logic`` copies, every flop of
       each arbitrary and independent, the same inputs
     - BMC from reset, depth 30 (global steps, 15 ``clk_word`` cycles)
     - 26-27 s

Times are wall clock on one core. The five older proofs took about 60 s
together under ``taskset -c 0``, and all six took 49 s in one run of
``python3 -m sevrx.proofs`` on the commit that added ``cal_codes``.
The tests in ``tests/test_proofs.py`` take about a minute.

Environment
-----------

The training harness runs on the core clock with the flops' asynchronous
resets made synchronous by sby's default ``async2sync``, exact here as reset is
applied in the first cycle only and never again: an asynchronous reset of the
whole core clears every code anyway. The miter needs ``multiclock on``
(``clk2fflogic``), because ``clk_core`` comes from a register on ``clk_word``
and the reset synchronisers release on both clocks. The harnesses use module
ports only, and compare ``state`` with the package constants, so they read the
same whether ``state`` is ``logic [2:0]`` or a 3-bit enum. The one exception
is the helper of ``timeouts``: a port-level count of the cycles in a step
cannot be tied to the sequencer's own counter without naming it, and an
induction may otherwise start from a state in which the two differ. If that
counter is renamed, ``timeouts`` errors and must be updated.

What each proof says
--------------------

offset_window
  A change of O on the port counts when the sequencer was in trim in the cycle
  before, with no start pulse and O not forced. Between two such changes lie
  at least 8 cycles.

rails
  At every cycle h1, h2 and O are not -64 (7'h40), and apart from a restart, a
  force, L's start value of 64 and the end of adapt (codes to their block
  means), every code moves by one code at most, which rules out a step past a
  rail that wraps to the other (L and the trims fill their port widths, so
  for them that is the whole property). A trim forced during the trim step
  may afterwards end on its code from before the force, so a trim's step is
  checked until it is forced and again from the next trim start.

  A force field is 7 bits, like the code it sets, and a forced -64 is taken
  as -63, so every forced value lies within the rails and none is assumed.
  Before that change the field was 8 bits and the code took its low 7, so
  100 forced -28, and a code released at -64 stepped down to 8'hbf, which
  reads +63 on the port. A run of this proof found it at step 34.

  This is BMC, not induction: inside the path loop the codes are 8 bits and on
  the port 7, so an induction from the ports alone can start from an internal
  code that no run reaches and that shows as a legal one (8'h41 shows as -63
  and steps to -64). Depth 43 reaches, from reset, every code's first step at
  a rail: forces set any code at a rail, the trims end at the first trim
  window end (cycle 25) when forced, h1 and h2 step at the first adapt window
  end (33) and O and L at the first pair (41). The planted bug ``level_rail``
  fails at step 42. The block means at the end of adapt (64 windows, 512
  cycles) lie out of reach; they are the rounded means of codes within the
  rails, so they are within them too.

fail_hold
  When the sequencer was in fail in the cycle before, with no start pulse,
  every code of both paths that is not forced is unchanged.

timeouts
  A trim, adapt or check step whose count had reached its limit register in
  the cycle before is left (to fail) unless a start pulse restarted it; the
  reset step goes to trim after exactly 16 cycles. Limits may change at any
  cycle.

cal_codes
  In every cycle with cal high, h1, h2 and L of both paths read zero on the
  ports, whatever the forces and vote sums do. O and the trims are left out,
  because O keeps its force in cal and the trims are what cal is for. The
  helper asserts that cal is low in adapt, check and done, where the loops
  step these codes. Without it an induction may start in adapt with cal high
  and step h1 at the next window end.

reset_known
  Reset is applied in the first step and released in the next; ``clk_word``
  is free in the reset step (the lane stops it there) and toggles on every
  step after. From the
  step after reset, every output of the two copies agrees, ``rdata``,
  ``clk_core``, ``data_word``, ``pattern_word`` and the lane pins included.
  The flops without reset (the gearbox words, ``e_core`` and ``history``) are
  in the miter with independent values, so the proof also shows that none of
  them reaches an output within the depth: through the word synchroniser,
  the core synchroniser and the first core cycle, in which ``data_word`` first
  takes the gearbox word (step 28). ``e_core`` and ``history`` feed only the
  vote sums, which the trims and loops take from the trim step on, some 17
  core cycles later, and both are rewritten on every core cycle before that; the
  miter does not reach that deep. The planted bug ``d_core_no_reset`` fails
  at step 1.

Planted bugs
------------

Each patch in ``tests/cases/formal/`` is a deliberate bug; the tests apply it
to a copy of ``rtl/`` and require the proof to fail with a counterexample
from reset (for a k-induction proof, a BMC from reset deep enough to reach
the bug, because a failed induction alone only says UNKNOWN).

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Patch
     - Proof
     - Bug, and where the proof fails
   * - ``offset_every_cycle``
     - offset_window
     - O's assist without the window_end gate, as before finding 38: step 28
   * - ``fail_trim_window``
     - fail_hold
     - the trim window end without its state gate, so the trims step in fail: step 27
   * - ``timeout_late``
     - timeouts
     - ``>`` for ``>=`` on the step limit: step 19
   * - ``level_rail``
     - rails
     - L's upper rail at 128, so L wraps from 127 to 0: step 42
   * - ``forced_in_cal``
     - cal_codes
     - forces on h1, h2 and L applied on every cycle, as they were before the cal rule: step 2
   * - ``d_core_no_reset``
     - reset_known
     - ``d_core`` takes the unreset gearbox word in reset: step 1
