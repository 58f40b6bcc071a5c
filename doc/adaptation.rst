Adaptation
==========

Each path is trained as one channel of a two-way interleaved sampler. It has
its own error level L, taps h1 and h2 and offset O, and all four adapt by
sign-sign LMS from that path's error slicer. The main cursor is fixed in the
summer, so a gain difference between the paths appears only in L. The logic
in ``rtl/`` runs the training, ``sevrx/twin.py`` is a cycle model of it that
agrees with the RTL on every code at every core cycle, and the registers are
listed in ``doc/registers.rst``.

Conventions
-----------

These are the levels measured on the lane, and every rule below uses them.

* d and e are 1 on their wires when the summer output is above the slicer's
  threshold.
* pol low selects +L.
* A positive h1, h2 or O code lowers the summer output (after a one, for h1
  and h2).

In the rules, d, e and s are taken as +1 or -1. d = +1 above the threshold,
and s = +1 for +L (pol low). For example, a bit with d = 1 on the wire, e = 0
and pol low counts as d = +1, e = -1 and s = +1: the summer output lay
between the data threshold and +L, so L is too high for that bit.

Sequence
--------

Training starts by itself when the logic leaves reset, and again on a write
of ``CONTROL.start``. Every step after reset has a cycle limit in its own
register, and a step that reaches it ends training with reason ``timeout``
and the step's name. A failure sets ``STATUS`` and holds every code.

======= ===================================================================== ======================
Step    What happens                                                          Ends
======= ===================================================================== ======================
reset   taps, O and L at zero, trims at 32, cal asserted, pol low             after 16 core cycles
trim    the four slicers are centred against the cal zero                     when all four trims end
adapt   cal released, L starts at 64, the sign-sign loops run                 codes settled, or
                                                                              ``ADAPT_WINDOWS`` windows
check   the PRBS checker locks on the data word and counts errors             after ``CHECK_WORDS``
                                                                              locked words
done    codes held                                                            on ``CONTROL.start``
fail    codes held, ``STATUS`` names the reason                               on ``CONTROL.start``
======= ===================================================================== ======================

Vote windows
------------

Trim and adapt both work in vote windows of 8 core cycles. A core cycle
carries 16 bits of each path. The words of the first ``WINDOW.drop`` cycles
of every window (3 after reset) are dropped, because the words that the core
takes in those cycles were sampled before the last change of codes reached
the slicers. The cocotb harness shows the delay: the core takes on edge n the
word that the model made from the codes after edge n - 3, and the model
applies codes 32 bits after it receives them, so the first word sampled with
a new polarity arrives on the fourth edge after the change. The core
registers the gearbox word before using it, so that the crossing from
``clk_word`` to the core clock holds no logic, and that register is one of
those three edges. In a twin run at 95 mV with only two dropped cycles, L
ended two and three codes high, so 3 is the least that works.

d[k-1] of an even bit is the odd bit before it, and for bit 0 of a word it is
bit 31 of the previous word. The logic keeps the last two data bits of each
word for that reason.

Trim
----

Trim runs with cal asserted, so ``rx_term`` shorts the CTLE gates to the
common mode and the far-end transmitter can keep sending. The taps and L are
at zero even when forced, and O is at zero unless forced, so both slicers of
a path compare the same zero input with zero threshold. Each slicer has its
own trim and is centred by it, which absorbs the slicer's own offset and its
path's CTLE and summer offset.

In every window each trim takes the sum of its slicer's decisions over the
path's bits. A majority of d = +1 (or e = +1) means that the switching point
is too low, so the trim goes up by one, and the other way down. When the sum
changes sign, the trim ends on whichever of its last two codes had the
smaller sum. A sum of exactly zero ends it at once.

A trim that would step beyond 0 or 63 with its votes still one-sided asks for
help from O. O steps one code a window toward it (up when the slicer still
sees +1 at trim 63, because a positive O lowers the summer output) until that
slicer's votes balance or reverse, and then both trims of the path search
again from where they are. If O is at its own rail while the votes stay
one-sided for 64 windows, training fails and names O, the path and the rail.
An offset that training reports as beyond range therefore lies beyond the
trim's reach and O's together.

Sign-sign updates
-----------------

The error threshold of path p is +L or -L. The polarity alternates every
vote window, so a pair of windows holds one of each. Only bits whose data
decision equals s are used, and e is the error slicer's sign.

========== ================================ ====================== ============================================
Code       Update                           Stepped                Converges to
========== ================================ ====================== ============================================
L          L += sign(sum e s)               on every pair          the path's main cursor
O          O += sign(sum e)                 on every pair          the code that cancels the offset left after
                                                                   cal, CTLE included
h1         h1 += sign(sum e d[k-1])         on every window        the first post-cursor at that path's instant
h2         h2 += sign(sum e d[k-2])         on every window        the second post-cursor
========== ================================ ====================== ============================================

h1, h2 and O are signed codes, because ``tap_dac`` has a sign input and an h2
close to zero can need either sign. Code arithmetic saturates at -63 and +63
(L at 0 and 127).

L and O are stepped only on the sum of two opposite windows, because within
one polarity they trade their errors. With L at its rail and the path's main
cursor 20 mV above it, O would move 20 mV one way in a +L window and back in
a -L window, and neither code would ever collect one-sided votes. Summed over
both polarities the O errors cancel and the L error remains, so the rail rule
sees it.

A code held at a rail while its votes stay one-sided for 64 votes ends
training with a failure code that names the code, the path and the rail
(``STATUS.fail_code``, ``fail_path`` and ``fail_rail``). A vote of zero or
one away from the rail starts the count again.

Ending adapt
------------

A sign-sign code never stops. Near its target it dithers a code or two either
way, and a loop whose votes are flat over a stretch of codes (a large
pre-cursor that no tap cancels does that to h1 and L) wanders further. The
logic therefore sums every code over blocks of 64 windows. At the end of each
block it compares the rounded mean of the block with that of the block
before. Adapt ends when no code that is not forced has moved by more than one
code and none is counting votes at its rail, or after ``ADAPT_WINDOWS``
windows (512 after reset, 4096 core cycles) at the end of a block. Either
way, every code that is not forced is then set to its rounded mean over the
last block. The first block is compared with the start codes.

For example, an L that spends the last block at 55, 56 and 57 in the
proportions 20%, 50% and 30% ends at 56, whichever value it held in the last
window.

Forced codes
------------

Each code of each path can be forced through ``FORCE_*`` and
``FORCE_ENABLE_*``. A forced code takes its value one core cycle after the
write, keeps it through every step, never counts toward a rail and does not
hold up the settling check. A forced trim counts as ended.

h1, h2 and L are the exception while cal is high. They stay at zero through
the reset and trim steps, forced or not, and a force on them takes effect on
the first cycle of adapt. ``CODES_E`` and ``CODES_O`` read the same zero,
because they show the codes on the lane pins. A forced h1 of +30 would
otherwise latch the two data slicers into alternating decisions at zero
input, and each trim would end about h1 away from the cal zero. A forced L
would be absorbed into the error trim. A forced O still acts in cal, and the
trims centre the slicers on it.

Check
-----

The check step clears the PRBS checker (PRBS7 by default, PRBS31 with
``CONTROL.prbs31``). The checker predicts each bit from the bits received
and locks after a whole word of correct predictions that is not all zeros.
Locked, it runs on its own sequence and counts every bit that differs, so an
isolated error counts once. After ``CHECK_WORDS`` locked words training is
done if the count is zero and fails with reason ``errors`` otherwise. With
``CONTROL.loopback`` the checker reads the logic's own generator, and
``CONTROL.inject`` inverts one bit of one generated word.

Logic bench
-----------

``python3 -m sevrx.logic_bench`` closes the RTL's loops around the bit model
in Verilator (``sevrx/cosim.py``, with cocotb), using the tt characterisation
in ``bench/logic/params_tt.json``. Every core cycle the harness reads the
codes from the lane pins, asks the model for four 8-bit words and serialises
them onto ``d`` and ``e`` on the falling edges of ``clk_word``. The model
seed is fixed, so every run is the same. Each case prints its name with pass
or fail, and a failed case stays in the count.

==================== ======================================================== ========================================
Case                 Impairment                                               Pass when
==================== ======================================================== ========================================
from_reset           none                                                     done, h1, h2, L and O within 2 codes of
                                                                              the pulse response
spreads              gain 1.05 and 0.95, path offsets of +5% and -5% of the   done, each path within 2 codes of its
                     main cursor, odd instant 5% of a UI later                own targets
main_cursor_95mv     main cursor scaled to 95 mV                              done, L within one code of 56, twin
                                                                              equal on every cycle
main_cursor_95mv_lsb the same run                                             L within one code of 95 mV over the L
                                                                              LSB
offset_after_cal     +20 mV at the summer once cal is released                done, O within one code of 19
trim_with_offset     +35 mV path offset and +50 mV data-slicer offset         done
trim_past_reach      +35 mV path offset and a data-slicer offset that makes   done, O above zero on both paths
                     1.2 times the trim's reach
offset_beyond_range  path offset 1.5 times the trim's reach and O's together  fail ``rail:offset:e:+``
level_beyond_range   main cursor 1.5 times the top of L's range               fail ``rail:level`` at the upper rail
prbs31_errors        loopback PRBS31, 5 single-bit errors injected            5 errors counted
register_force       h2 of the even path forced to 5                          done, h2 still 5, h1 trained
forced_h1_trims      h1 of both paths forced to +30 from reset                every trim of both paths within one code
                                                                              of the unforced run, h1 0 on the pins
                                                                              while cal is high and +30 after, twin
                                                                              equal on every cycle
forced_h2_trims      h2 of both paths forced to -20 from reset                the same for h2
forced_level_trims   L of both paths forced to 56 from reset                  the same for L
step_timeout         adapt limited to 100 cycles                              fail ``timeout:adapt``
assist_window        as trim_past_reach                                       done, O of each path steps by one code
                                                                              at the end of every window of the
                                                                              assist and alone in it, and takes up
                                                                              its steps again only after a trim
                                                                              search; twin equal in codes and cycles
                                                                              and on every cycle
assist_timeout       as trim_past_reach, ``TIMEOUT_TRIM`` set so that the     fail ``timeout:trim`` at the planned
                     time-out falls mid-window during the assist, 200 cycles  cycle, O of both paths unchanged to the
                     run after it                                             end
assist_restart       as trim_past_reach, a START pulse mid-window during the  O at 0 on both paths from the restart
                     assist                                                   to the cycle the next trim starts, done,
                                                                              twin equal in codes and cycles
crossing             Icarus, LFSR bytes on ``d`` and ``e`` for 200            no change of the gearbox word within one
                     ``clk_word`` cycles after reset                          ``clk_word`` cycle of a ``clk_core`` rise
==================== ======================================================== ========================================

The unforced run of the forced cases is ``from_reset``, or a run of its own
when ``from_reset`` is not among the cases run. In the logic bench run on
commit 82d8a99 every trim of that run ends at 32, and so does every trim of
the three forced cases. Run against the RTL of commit 383fa35, from before the
rule above, the three cases failed. With h1 forced the even trims ended at 25 and
the odd ones at 39, with h2 forced every trim ended at 36 or 37, and with L
forced both error trims ended at 3.

The assist cases place their time-out and START with the twin. A twin run on
the same model shows the cycles in which the even path's assist is running,
and the case takes the middle one among those at which the trim window stands
at position 4. With the tt characterisation of ``make params`` on commit
aa0c611 the assist steps O of both paths from cycle 281 to 433. The even
path's votes then balance, its error trim searches one code down, and its O
takes one more step at cycle 457. Both the time-out and the restart land on
cycle 366.

The crossing case (``bench/logic/crossing_tb.sv``) compares the gearbox word
half a cycle after every ``clk_word`` edge with the one before, and asserts
that no change comes on the edge of a ``clk_core`` rise or on either edge
next to it. The layout flow's multicycle path on the crossing depends on this
(see ``doc/flow.rst``). It prints the loads and rises it saw, and the case
fails when either is zero. ``tests/cases/crossing_late_load.patch`` loads the
word one phase late, and ``tests/test_logic_bench.py`` shows that the check
fails on it.

The same command runs the reset test in Icarus (``bench/logic/reset_tb.sv``).
It holds ``clk_word`` low while ``rst`` is high, as the lane does, releases
reset, starts the clock and counts output bits that are still x or z 8
``clk_word`` cycles later. ``make synth`` synthesises the logic in Yosys and
fails on any latch.
