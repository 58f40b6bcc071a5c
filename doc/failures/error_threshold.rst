Error threshold read at the edge of the decision band
=====================================================

The first threshold bench ramped the summer output of the even path upwards
across +L and -L with both trims at code 32, in steps of 1.7 mV a clock, and
took the switching point halfway between the last sample decided 0 and the
first decided 1. It gave 5.31 mV at ss_hot against 5 mV, and its mean of the
two switching points of a code put the untrimmed slicer 1.1 to 2.5 mV below
zero. That offset was blamed on the slicer, and the trained trims stayed at 32
because the bit model did not know of it.

Short runs of the same path at ss_hot, with a finer second ramp and with the
trim searched at the cal zero, showed that little of it belongs to the slicer
at level 0:

* The 1.7 mV ramp step put each switching point anywhere within ±0.85 mV.
* Near its switching point the error slicer remembers its last decision.
  After a 0 it switches lower, so on a fixed input its decisions alternate
  over a band of up to 1.4 mV (ss_hot). A rising ramp reports the lower edge
  of that band, about 0.7 mV below its middle at ss_hot.
* At level 0 the middle of the band lies 0.27 mV below the cal zero at code
  32, and the logic's vote at the cal zero ties there, so the trim has nothing
  to take out. The trim ladders put the gate of the x_p trim device 1.7 mV
  above that of x_n at code 32, because the two ladders load their bit
  drivers differently. Scaled by the trim step, that is about 0.7 mV at the
  input, and it is part of that figure.
* The switching points at ±L lie 1.3 to 3% further out than L times the
  ``thr_dac`` step at the slow corners (0.7% at ff_cold), so at ss_hot the -L
  point lands 4 mV beyond it at code 64. The threshold pair's gates sit at ``vcm_ref`` while
  the input pair's sit at the summer output, 5.7 mV lower on this bench, and
  a run with the ``thr_dac`` reference lowered by that much (a diagnostic
  deck, not a project bench) took 1.3 mV of the 3 mV away. The rest is the
  DAC's own average under the clock (0.5%) and the slicer itself.
* Both switching points of a code also sit about 0.5 mV lower than the level
  0 point, which a trim at level 0 cannot see.

None of these is a fault with a clean fix in the slicer or the ``thr_dac``.
The summer common mode comes from the bias cell's replica, and moving the DAC
away from ``vcm_ref`` would only trade one corner against another.

The bench now runs the logic's trim first. With cal asserted (level 0 and the
summer input at zero) each code gets the vote of four clocks, the code moves
one step toward a majority until the vote turns over or ties, and the trim
ends on whichever of its last two codes switches nearer the cal zero. Every
switching point is then found with a rising ramp of 0.33 mV a clock, and taken
as the middle of the first and the last turn from 0 to 1. Points are measured
from the cal zero, and the band width of each is printed.

Each ramp starts just below the band that the runs before it predict. The
lower trim code is looked for near the cal zero, the upper one a trim step
above it, +64 at 64 LSB above the level 0 point, -64 mirrored about that
point, and code 40 on the line through the two points at 64. Above the band a
decision of 1 is always followed by another, so the ramp stops after two of
them in a row past a turn. A ramp that opens on a 1, or turns at its first
step, may have started inside the band, and it runs again from 3 mV lower and
then from 8 mV below the expected point. The transient is paused at every
clock to read the decision, 12 ps before the bench clock rises, because a
pause inside a clock edge restarts the integration there and moves the later
decisions.

The first trimmed bench bracketed each point with a coarse ramp over ±8 mV
before a fine ramp over the band it found, and took about 2.6 times the CPU
time when the two ran side by side. At the four corners the single ramp moves
every switching point by 0.29 mV or less, within one ramp step. The band
widths move by up to 0.68 mV, because the last turn in a band can fall two
samples short of its top, and a band narrower than two steps may show or not
depending on where the samples land. At ff_hot_low_rc12 the first trimmed
bench failed on the upper trim code, whose decisions still alternated at the
end of its fine ramp. The single ramp finds it, and that crossing misses the
row at 6.46 mV, as ss_hot_rc08 does at 6.90 mV.

The characterisation now measures the data and error slicers' switching points
at code 32 and level 0 on a clock buffer of their own, and the bit model
places both slicers there, so that the trims that training finds are the ones
that the lane needs. At tt these points are -0.6 mV (data) and -0.1 mV
(error), well inside half a trim step, and the trained trims stay at 32. In a
copy of the tt file with the points moved to -4.5 mV (data) and +5.2 mV
(error), the RTL trained the data trims to 33 and the error trims to 30 on
both paths, the codes nearest to cancelling them with steps of 3.2 and
3.35 mV.

The row is now met at every corner, from ``signoff sim`` on the schematics:

======== ============= ============== ==============
Corner   first bench   trimmed bench  single ramp
======== ============= ============== ==============
tt       3.97 mV       2.41 mV        2.31 mV
ss_hot   5.31 mV       3.97 mV        4.03 mV
ss_cold  2.32 mV       2.21 mV        2.18 mV
ff_cold  4.98 mV       1.64 mV        1.54 mV
======== ============= ============== ==============

Threshold pair above the summer output
--------------------------------------

At the slow crossings with passives at 0.8 and at ff_hot_low_rc12 the
switching points at code 64 lay 4.0 to 5.6% further out than L times the
``thr_dac`` step, and the row missed at three of the six crossings. The cause
is the common mode of the threshold pair's gates against that of the input
pair's. The input pair sits at the summer output. The threshold pair sits at
the DAC's half-code level, which three conductances on each output set: the
tie to ``vcm_ref`` (R1), the lift to vdd (R2) and the ladder, which rests at
vdd/2. That level was 0.41 vcm_ref + 0.44 vdd, so it followed ``vcm_ref`` by
0.41 only. ``vcm_ref`` is the drop of the summer line's replica, the level
that the summer output would reach with every tail on its target, and at the
crossings the tails miss their targets by up to 13% (``doc/corners.rst``). At
the bench's operating point the gates sat above the summer output at every
corner:

================ ================ ============== ============== ==============
Corner           summer output    gates less     gates less     pair against
                 less vcm_ref     vcm_ref        summer output  DAC step
================ ================ ============== ============== ==============
tt               -2.9 mV          +0.5 mV        +3.4 mV        +1.5%
ss_hot           -6.5 mV          -1.1 mV        +5.4 mV        +3.1%
ss_cold          -4.2 mV          -1.8 mV        +2.4 mV        +1.3%
ff_cold          -2.8 mV          +2.7 mV        +5.5 mV        +0.7%
ss_cold_rc08     -9.1 mV          -2.8 mV        +6.3 mV        +4.0%
ss_hot_rc08      -11.7 mV         -3.0 mV        +8.8 mV        +5.4%
ff_hot_low_rc08  -4.9 mV          +2.1 mV        +7.0 mV        +2.6%
ff_hot_low_rc12  -4.4 mV          +6.1 mV        +10.5 mV       +5.6%
tt_rc08          -4.5 mV          -0.3 mV        +4.1 mV        +1.3%
tt_rc12          -2.5 mV          +1.2 mV        +3.7 mV        +2.0%
================ ================ ============== ============== ==============

At ss_hot_rc08 most of the difference comes from the summer output, 11.7 mV
under ``vcm_ref``. At ff_hot_low_rc12 most comes from the DAC, whose level
stays near 0.74 vdd while ``vcm_ref`` falls to 0.725 vdd. Gates that sit
higher carry more current, so the threshold pair gains on the input pair. Two
diagnostic decks at ss_hot_rc08 showed it directly. They are copies of the
bench's deck with the DAC outputs replaced by ideal sources, not project
benches. With the sources at the DAC's own outputs the pair was 7.7% strong,
and with the same difference placed on the summer output's common mode it was
0.25% weak. The real DAC gave 5.4%, less than its ideal copy. We take that to
be the clock's kickback on its 3 kohm outputs while the pair integrates, but
it was not measured apart. At ff_hot_low_rc12 the ideal sources on the
summer's common mode still left 3.5%, so there they are a poor stand-in for
the DAC, and we did not trace that part further.

A passive ladder cannot follow the summer output fully. The ladder must move
each output by up to 0.154 vdd from its vdd/2 rest, which fixes its share of
the output conductance at 0.31 for the present LSB. The lift then needs 0.28
to raise the level to 0.74 vdd, and 0.41 is left for ``vcm_ref``. A DAC tied
to the summer output's own common mode would still follow it by 0.41, and the
summer output moves from 0.719 to 0.739 vdd over the ten corners.

The fix keeps the ladder's share and the output conductance, so the LSB and
the 3 kohm output resistance stay as they were, and moves the other two
weights to 0.44 for ``vcm_ref`` and 0.25 for the lift. R1 and R3 go from
7373.4 to 6772.0 ohm and R2 and R4 from 10537.3 to 12069.0 ohm, each times
rfac. The half-code level becomes 0.44 vcm_ref + 0.40 vdd, 0.73 vdd at tt.
These weights came from a fit to the operating points before the change, as
those that keep the ladder's share and put the gates nearest the summer output
over the ten corners. At the bench's operating point they now sit between 4.6
mV below and 3.1 mV above it, against 2.4 to 10.5 mV above before. This
centres the spread rather than removing it. The pair is now up to 1.8% strong
at the crossings at 0.665 V with passives at 0.8 or 1.2, and up to 2.4% weak
at the locked corners and the tt crossings. Its gain moved by about 0.5% for
each mV that its gates moved against the summer output at 0.665 V (5.35 to
1.73% at ss_hot_rc08 for 6.9 mV) and by 0.4% a mV at ff_cold.

Because the level now lies below ``vcm_ref``, each DAC output draws 0.7 to
1.5 uA from it, and ``vcm_ref`` falls by about 2 mV in the bench, which has
one DAC. The lane has two, so it should fall by about twice that there, and
the error slicers' gates with it by 0.44 of the extra. The lane was not rerun.

The bench also runs a ramp again when it reaches its top before passing the
band, from the same start with the top a window higher and its knots spread
to keep the step, at most twice. A ramp that still does not bracket its point
fails by name. None of the runs below needed a higher top. The +64 ramp
started 0.4 mV under its prediction and -64 2.6 mV under its mirror, which
suited a pair stronger than the step. With the new DAC the +64 ramp opened
inside or above its band at eight of the ten corners and ran a second time, so
the two now start 4 and 3.6 mV under, which covers a pair within 2.4% of the
step either way. With those starts no ramp at code 64 ran twice.

Every figure below comes from ``signoff sim`` on the schematics. The first
pair of columns has the earlier ``thr_dac`` on the bench of commit 415ed52,
the second the new resistors of commit 8ee99e6 on the same bench, and the
third the same circuit on the bench of commit 770be0b, whose ramps at code 64
start lower. The starts move the worst points by 0.25 mV or less. The pair's
gain is taken at code 64, and a star marks a miss of the 5 mV row.

================ ========== ======= ========== ======= ========== =======
Corner           worst      pair    worst      pair    worst      pair
                 415ed52    415ed52 8ee99e6    8ee99e6 770be0b    770be0b
================ ========== ======= ========== ======= ========== =======
tt               2.31 mV    +1.5%   2.83 mV    -2.0%   2.77 mV    -1.9%
ss_hot           4.03 mV    +3.1%   1.57 mV    -0.5%   1.50 mV    -0.5%
ss_cold          2.18 mV    +1.3%   3.24 mV    -2.3%   3.10 mV    -2.4%
ff_cold          1.54 mV    +0.7%   3.60 mV    -2.4%   3.48 mV    -2.3%
ss_cold_rc08     5.20 mV*   +4.0%   1.54 mV    +0.2%   1.41 mV    +0.1%
ss_hot_rc08      6.90 mV*   +5.4%   3.20 mV    +1.7%   3.22 mV    +1.8%
ff_hot_low_rc08  3.49 mV    +2.6%   1.76 mV    -0.8%   1.67 mV    -0.7%
ff_hot_low_rc12  6.46 mV*   +5.6%   2.60 mV    +1.9%   2.35 mV    +1.8%
tt_rc08          2.35 mV    +1.3%   3.13 mV    -1.9%   3.04 mV    -2.0%
tt_rc12          2.91 mV    +2.0%   2.16 mV    -1.4%   2.12 mV    -1.4%
================ ========== ======= ========== ======= ========== =======

With the per-bit tap DAC
------------------------

The tap DAC was then redrawn with pairs of its own for each bit
(``doc/failures/crossed_bias_tails.rst``, attempt 4). Its tails now follow
their replica at every code, and the summer output of the ``bias`` bench sits
0.1 to 3.7 mV above ``vcm_ref`` at the ten corners, where it sat 1.7 to
13.9 mV below it before. The summer output rose most at the slow crossings
(17.6 mV at ss_hot_rc08), and the threshold pair, whose gates had been set
near the old summer output, fell weak by the same 0.5% a mV. With the level at
0.44 vcm_ref + 0.40 vdd the row missed again at ss_cold_rc08 and ss_hot_rc08.

A level that follows ``vcm_ref`` by a weight a, with the ladder's share kept,
is a vcm_ref + (0.85 - a) vdd, and each 0.01 of a lowers it by about 1.8 mV.
The bench was run at the three crossings that bound the spread with a at
0.400, 0.407 and 0.415, from copies of the project with R1 to R4 changed
(0.407 is the DAC before commit 8ee99e6). ss_hot_rc08 wants the level higher
and ff_hot_low_rc12 lower, and the two balance near 0.406, so the DAC is back
at its earlier resistors, 7373.4 and 10537.3 ohm times rfac. Its level,
0.41 vcm_ref + 0.44 vdd, sits about 3 mV above ``vcm_ref`` at the locked
corners.

================ ========== ======= ========== ========== ========== =======
Corner           worst      pair    worst      worst      worst      pair
                 a 0.443    a 0.443 a 0.400    a 0.415    a 0.407    a 0.407
================ ========== ======= ========== ========== ========== =======
tt               4.43 mV    -3.4%                         0.90 mV    -0.1%
ss_hot           4.02 mV    -3.0%                         1.15 mV    +0.4%
ss_cold          4.76 mV    -4.0%                         1.13 mV    -0.4%
ff_cold          4.49 mV    -3.4%                         1.19 mV    -0.4%
ss_cold_rc08     7.32 mV*   -6.1%   2.98 mV    4.65 mV    3.67 mV    -2.5%
ss_hot_rc08      8.26 mV*   -6.9%   4.27 mV    5.59 mV*   4.92 mV    -3.6%
ff_hot_low_rc08  4.06 mV    -3.2%                         0.87 mV    +0.0%
ff_hot_low_rc12  1.03 mV    +0.4%   5.35 mV*   3.72 mV    4.71 mV    +4.0%
tt_rc08          5.37 mV*   -4.2%                         2.06 mV    -1.1%
tt_rc12          3.15 mV    -2.4%                         1.56 mV    +0.8%
================ ========== ======= ========== ========== ========== =======

Every figure comes from ``signoff sim`` of the threshold bench of commit
770be0b with the per-bit tap DAC, the columns at a = 0.443 on commit 8b4348e
and the others on copies of it with only R1 to R4 changed, all ten corners of
the last two columns being the circuit of commit e4442a8. A star marks a miss
of 5 mV.

Every corner now meets 5 mV, but ss_hot_rc08 and ff_hot_low_rc12 by 0.08 and
0.29 mV only. Their spread of 7.6% in the pair's gain does not come from the
level, which moves alike at every corner with the same vdd, and we did not
find its cause. A DAC whose level follows the summer output's own common mode
would remove the part that the tap and summer tails leave at the slow
crossings, where the tap line still runs 7 to 10% low.

Both paths on vcm_ref
---------------------

The bench had one ``rx_path`` and so one ``thr_dac`` on ``vcm_ref``, while the
lane has two. Each DAC's ties drew current from ``vcm_ref`` in proportion to
the distance between its half-code level and ``vcm_ref``, and the replica's
output resistance turned that current into a shift of ``vcm_ref`` that the
other path's level followed by 0.41. The second DAC raised ``vcm_ref`` by
1.44 mV at ff_hot_low_rc12 and lowered it by 0.68 mV at ss_hot_rc08
(DC runs of the bias cell with one and with two DACs, the DAC of commit
383fa35). The bench now carries the odd path's ``thr_dac`` as well. It takes
the even path's code and polarity, because in adapt both paths share the
polarity and their L codes end within a code or two of each other, and its
load on ``vcm_ref`` does not depend on either (below). With the DAC of commit
383fa35 the second DAC left the worst points where they were, 4.92 mV at
ss_hot_rc08 and 4.71 mV at ff_hot_low_rc12, because a shift of 0.3 mV does not
move the sample at which a ramp of 0.33 mV steps turns over. Both rows were
still closer to 5 mV than one ramp step.

Three changes to ``thr_dac`` followed.

Decoupling. The outputs had 6 fF on 3 kohm. With 40 fF (uncommitted
netlist, ``signoff sim`` at the two corners, as for the follower below) the
threshold pair's gain at code 64 rose by 1.9% at ss_hot_rc08 and by 2.3% at ff_hot_low_rc12,
so the clock's kickback on the small capacitors had weakened the threshold
pair by about 2% at both corners. The spread between the two corners stayed
where it was (from -1.7% to +6.3%), and ff_hot_low_rc12 missed at 7.05 mV.

A follower for the ties. The ties now hang on a node that a two-stage
follower inside the DAC drives, and ``vcm_ref`` carries only the follower's
input gate. Without the DAC's own current pulling ``vcm_ref`` toward its
level, the level fell by 1.4 mV at ff_hot_low_rc12 and rose by 0.5 mV at
ss_hot_rc08, and the gains moved to -1.3% and +5.6%. A scratch transient of
the final DAC with a 2 mV step on an ideal ``vcm_ref`` showed no overshoot on
the tie at ff_cold, ss_hot_rc08 and ff_hot_low_rc12. The follower's offset,
the replica node less ``vcm_ref``, lies between -0.55 and +1.42 mV over the
eleven corners (DC runs), largest at ff_hot_low_rc12.

The level follows ``vcm_ref`` fully. The follower's feedback node is a replica
of the half-code node at code 0, made of the tie, lift and ladder conductances
at four times the resistance, so the loop sets the tie where that node meets
``vcm_ref``. The two corners that set the spread share a vdd of 0.665 V, but
``vcm_ref`` is 0.750 vdd at ss_hot_rc08 and 0.722 vdd at ff_hot_low_rc12. The
summer output follows ``vcm_ref``, and a level of 0.41 vcm_ref + 0.44 vdd
followed only 0.41 of that difference, so with the follower the gates sat
8.6 mV under the summer output at ss_hot_rc08 and 7.4 mV above it at
ff_hot_low_rc12 (bench operating point). This is what the earlier section
could not explain. The pair gains about 0.48% a mV that its gates rise against
the summer output (5.62% to 1.42% at ff_hot_low_rc12 for 8.7 mV), and with
its gates level with the summer output and 40 fF on them it is about 2.4%
strong. The replica's vdd share is therefore 0.0045 heavier than the DAC's,
which sets the level 0.0045 vdd (about 3 mV) under ``vcm_ref``.

The LSB and the 3 kohm output resistance are unchanged. The half-code level
moves from 0.41 vcm_ref + 0.44 vdd to vcm_ref - 0.0045 vdd, and the
characterisation of the model simulates the DAC itself, so it follows. The
follower and its replica draw about 38 uA at tt, and the lane's two DACs add
about 0.004 pJ a bit. A DAC now draws 88 uA at tt and 116 uA at ff_cold,
against 50 and 66 uA before (DC runs of the bias cell and two DACs).

The gates now sit between 1.4 and 8.0 mV under the summer output at the
eleven corners (bench operating point). A summer common mode that moves
against ``vcm_ref`` moves the threshold error at code 64 by about 0.5 mV for
each mV, so a change of a few mV in the tap or bias cells will show in this
row.

One path's code or polarity against the other's threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A DC run of the bias cell with two DACs on ``vcm_ref``, one at code 64 and
pol low, moves the first DAC to code 0 and then to pol high, and prints the
second DAC's threshold and its common mode. This is a scratch deck, not a
project bench.

The first four columns are the change in the second DAC's threshold and in
its common mode when the first DAC goes from code 64 to code 0 and from pol
low to pol high. The last two are what the first DAC's presence adds to
``vcm_ref`` and to the second DAC's level, against a run without it. Every
figure is from the schematic. The runs at ss_cold and ss_cold_rc08 did not
converge with the tolerance tightened to 1e-4 and are left out.

================ ======== ======== ======== ======== ========== ==========
Corner           th, code th, pol  cm, code cm, pol  vcm_ref    level
================ ======== ======== ======== ======== ========== ==========
commit 383fa35
tt               -0.00 uV -0.00 uV -5.22 uV 0.00 uV  +0.138 mV  +0.056 mV
ss_hot_rc08      -0.01 uV -0.00 uV -8.56 uV -0.00 uV -0.681 mV  -0.278 mV
ff_hot_low_rc12  -0.00 uV -0.00 uV -3.91 uV -0.00 uV +1.439 mV  +0.587 mV
ff_cold_rc12     -0.00 uV 0.00 uV  -3.63 uV 0.00 uV  +0.871 mV  +0.355 mV
commit 71bf328
tt               0.00 uV  -0.00 uV 0.00 uV  0.00 uV  -0.000 mV  -0.000 mV
ss_hot           -0.00 uV 0.00 uV  0.00 uV  0.00 uV  -0.000 mV  0.000 mV
ff_cold          0.00 uV  0.00 uV  0.00 uV  -0.00 uV 0.000 mV   0.000 mV
ss_hot_rc08      -0.00 uV -0.00 uV -0.00 uV -0.00 uV -0.000 mV  0.000 mV
ff_hot_low_rc08  0.00 uV  0.00 uV  0.00 uV  0.00 uV  -0.000 mV  -0.000 mV
ff_hot_low_rc12  -0.00 uV -0.00 uV -0.00 uV -0.00 uV -0.000 mV  -0.000 mV
tt_rc08          -0.00 uV -0.00 uV -0.00 uV -0.00 uV -0.000 mV  0.000 mV
tt_rc12          0.00 uV  -0.00 uV -0.00 uV 0.00 uV  -0.000 mV  -0.000 mV
ff_cold_rc12     0.00 uV  -0.00 uV 0.00 uV  -0.00 uV 0.000 mV   -0.000 mV
================ ======== ======== ======== ======== ========== ==========

With the follower every entry is under 0.005 uV, the resolution of the
print. Before it, the DAC's code moved the other path's common mode by 4 to
9 uV and its threshold by under 0.01 uV, because the ladder keeps the sum of
its outputs nearly constant. The coupling that mattered was the presence of
the other DAC, up to 0.59 mV on the level at ff_hot_low_rc12.

Settling after a polarity change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic drops the words of the first 3 core cycles of each vote window,
96 UI or 8 ns, and the bit model that sets that count gives the codes 32 UI
(2.67 ns) from the logic to the slicers. A transient of the DAC with the even
error slicer clocked on its outputs, the bias cell and a second DAC on
``vcm_ref``, flipped pol at code 127 and read ``th_p - th_n`` 2 ps
before each slicer clock (scratch deck, schematic of commit 71bf328).

================ ========== =============== ===============
Corner           step       within 0.1 mV   within 10 uV
================ ========== =============== ===============
tt               -429.8 mV  0.96 ns         1.30 ns
ss_hot           -407.7 mV  1.47 ns         1.97 ns
ss_cold          -408.2 mV  1.47 ns         1.97 ns
ff_cold          -451.5 mV  0.63 ns         0.79 ns
ss_cold_rc08     -407.0 mV  0.63 ns         0.97 ns
ss_hot_rc08      -406.4 mV  0.64 ns         0.97 ns
ff_hot_low_rc08  -407.9 mV  0.63 ns         0.79 ns
ff_hot_low_rc12  -408.8 mV  1.46 ns         1.80 ns
tt_rc08          -429.2 mV  0.63 ns         0.96 ns
tt_rc12          -430.2 mV  1.46 ns         1.96 ns
ff_cold_rc12     -452.4 mV  1.46 ns         1.96 ns
================ ========== =============== ===============

The times are those of the last clock whose reading lay further out, so
they are quantised to the 167 ps clock period. At code 127, the largest step,
the threshold is within 0.1 mV after at most 1.47 ns and within 10 uV after
at most 1.97 ns, inside the 2.67 ns that the bit model allows and well inside
the 8 ns of dropped words.

Results
~~~~~~~

Every figure comes from ``signoff sim`` of the threshold bench on the
schematics. The first column is the DAC of commit e4442a8 on the bench with
one DAC (from the section above), the second the same DAC with both DACs on
``vcm_ref`` (bench of this change), and the last the new DAC, commit 71bf328.
A ramp step is the bench's own step at that corner, and the margin is
5 mV less the worst point, in ramp steps.

================ ========== ========== ========== ======= ======= =========
Corner           e4442a8,   383fa35,   71bf328    pair    step    margin,
                 one DAC    two DACs                              steps
================ ========== ========== ========== ======= ======= =========
tt               0.90 mV               1.31 mV    +0.40%  0.34 mV 10.8
ss_hot           1.15 mV               1.14 mV    +0.39%  0.33 mV 11.6
ss_cold          1.13 mV               0.94 mV    +0.24%  0.34 mV 12.1
ff_cold          1.19 mV               1.20 mV    +0.45%  0.34 mV 11.3
ss_cold_rc08     3.67 mV               1.42 mV    +0.09%  0.33 mV 10.7
ss_hot_rc08      4.92 mV    4.92 mV    2.60 mV    -1.19%  0.34 mV 7.0
ff_hot_low_rc08  0.87 mV               1.44 mV    +0.51%  0.34 mV 10.5
ff_hot_low_rc12  4.71 mV    4.71 mV    2.02 mV    +1.42%  0.33 mV 9.0
tt_rc08          2.06 mV               1.40 mV    +0.31%  0.34 mV 10.8
tt_rc12          1.56 mV               1.24 mV    +0.51%  0.33 mV 11.3
ff_cold_rc12                           1.33 mV    +0.75%  0.32 mV 11.4
================ ========== ========== ========== ======= ======= =========

The pair's gain is taken at code 64. The runs at ss_hot_rc08 and
ff_hot_low_rc12 in the last column were made on the uncommitted schematic
that became commit 71bf328, with the same netlist. Every
corner now meets 5 mV by at least 7 ramp steps. The worst point at each
corner is now set as much by the slicer's offset at ±L (-0.5 to -1.4 mV,
from the mean of the two points at code 64) as by the pair's gain, whose
spread over the eleven corners fell from 7.6% to 2.6%. The lane was not
rerun with the new DAC, and the model was not characterised again.
