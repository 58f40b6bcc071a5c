Lane blocks and ports
=====================

The lane is built from xschem leaf cells in ``xschem/`` and hand-written SPICE
above them in ``spice/``. This page fixes the port order and the signal levels
that the levels above rely on. Port order is the order of the pin instances in
the schematic, and it is what the SPICE levels instantiate.

Conventions
-----------

* Supplies are ``vdd`` and ``vss`` on every cell. ``vdd`` is 0.70 V at tt,
  0.665 V at the slow corners and 0.735 V at ff_cold.
* Devices are ``nmos_lvt`` and ``pmos_lvt`` through ``xschem/sym/nfet.sym`` and
  ``pfet.sym`` (``nfin`` and ``l``). Resistors and capacitors are ideal, written
  as ``{R*rfac}`` and ``{C*cfac}``.
* Every internal net of a leaf carries ``{0.15f*cfac}`` to ``vss``. Ports get
  theirs from the level that connects them.
* Codes are static logic levels (0 or vdd), LSB first (``c0`` is the LSB).
* CML outputs sit 0.26 vdd below vdd (0.52 V at tt, 0.49 V at ss), because
  every tail is a mirror of the replica current of ``bias``.

Bias lines
----------

Each ``vb_*`` line is set by its own replica loop in ``bias``. The replica is
a copy of its stage's load, input device and tail, scaled down to a few fins of
tail, and an amplifier sets the line so that the replica load drops 0.26 vdd.
The input copy holds the tail copy at the tail's own drain voltage, so a tail
carries its share of ``0.26 vdd / (R_load * rfac)`` at every corner: 1.52 mA
for each CTLE tail at tt, 1.07 mA for the summer main tail and 0.59 mA for
each tap. A stage whose load, tail or input device changes size
needs its replica changed with it. Every testbench that biases a CML stage
uses ``bias`` itself, and the ``bias`` bench checks each tail at every corner.

The CTLE, summer and tap amplifiers have two stages. The first is a 16-fin
pair with 12-fin pmos loads, and its output drives an 18-fin pmos stage into
a one-fin diode on the line, which holds 3 pF. The second stage runs at the
density of the loads, so both drains of the pair sit alike at every corner
and the replica ends within a few millivolts of its reference wherever the
line sits. The cell draws 396 uA at tt. The ``h1loop`` deck starts the first
stages' outputs (``ctle_amp``, ``sum_amp``, ``tap_amp``) at their operating
point, because from zero they would turn each second stage fully on.

Tap DAC
-------

``tap_dac`` has 63 unit sources on ``vb`` in six binary bits (1 to 32 units,
one fin a unit). Each bit switches its whole current to one of three tails of
its own: ``tail_a`` under pair A, which draws it from ``out_p`` when ``d_p``
is high, ``tail_b`` under the crossed pair B for a negative tap (``sgn``
high), and ``tail_off`` under a split pair with its gates at ``vdd``, which
returns it to ``out_p`` and ``out_n`` in equal halves when the bit is off. The
decode is static, and the data pairs are switched fully by CMOS levels.

A bit that is on runs through one device of its pair, and a bit that is off
runs through both devices of its split pair, so each split device has half
the fins of a pair device. A bit's current then meets the same density
whichever way it is switched, its tail sits at one voltage, and its unit
sources see the same drain voltage at every code. The tap line of ``bias``
copies bits 4 and 5 (8 units through a 5-fin steering copy). Bits 0 and 1
cannot halve a one-fin device, so their split pairs run at half the density
of their pairs, and bits 1 to 3 run at 2 units a fin to keep the gate load
down.

=== ===== ============== ================ ============
Bit Units Pair A and B   Split, each side Units a fin
=== ===== ============== ================ ============
0   1     1 fin          1 fin            1 (0.5 off)
1   2     1 fin          1 fin            2 (1 off)
2   4     2 fins         1 fin            2
3   8     4 fins         2 fins           2
4   16    10 fins        5 fins           1.6
5   32    20 fins        10 fins          1.6
=== ===== ============== ================ ============

Each of ``d_p`` and ``d_n`` carries 76 gate fins and each of ``out_p`` and
``out_n`` 96 drain fins, against 80 and 120 when every bit shared one 40-fin
pair of each kind.

The unit sources are ``NS0`` to ``NS5``, and the ``bias`` bench reads each
one's drain voltage over its BSIM-CMG saturation voltage (``vdssat``) at
twelve codes of h1. At one fin a unit the sources keep 50 mV of it only at
ff_cold, ff_cold_rc12, ff_hot_low_rc12 and tt_rc12 (27 mV at tt, -215 mV at
ss_hot_rc08), so the full-scale tap runs 6.8% low at ss_hot_rc08 and follows
the summer output. Four fins a unit with slvt pairs fixed both on the bias
bench, but the h1 loop deck stopped toggling with them, and slvt devices lie
outside the lane's low-threshold devices (see the failure note on CML tails
at the crossed corners, attempt 8). Sources switched at their gates, one
under each tail in 16-fin unit cells, with pairs of 1.14 units a fin kept
75 mV at every corner with lvt devices (attempt 9), but their code changes
did not settle inside the model bench's 200 ps phases, so they were not
kept. The margin is our row ``tap_source_margin``, which stands in
``signoff/pending``.

Threshold DAC
-------------

``thr_dac`` gives the error slicer its threshold, ``th_p - th_n`` = ±code
LSB, with an LSB of 0.00242 vdd (1.69 mV at tt). Each output is the meeting
point of three conductances: the ladder, whose bits drive two half-weight
resistors each from static gates, the lift to vdd and the tie. They take 0.31,
0.28 and 0.41 of the output conductance, and the output resistance is
3 kohm times rfac. Each output carries 40 fF times cfac, because on the 6 fF
it had before, the clock's kickback made the threshold pair about 2% weaker
than the input pair.

The tie is driven by a follower inside the DAC rather than by ``vcm_ref``
itself. The follower's feedback node is a replica of the half-code node at
code 0, built from the same three conductances at four times the resistance,
so the loop sets the tie wherever that node meets ``vcm_ref``. The half-code
level of both outputs then follows ``vcm_ref`` fully, and ``vcm_ref`` carries
only the follower's input gate, so neither path's DAC moves the other's level.
The replica's share to vdd is 0.0045 heavier than the DAC's, which puts the
level 0.0045 vdd (about 3 mV) under ``vcm_ref``. With its gates level with the
summer output and 40 fF on them, the threshold pair is about 2.4% strong, and
it gains about 0.5% a mV as its gates rise against the summer output.

=================== ============================== ================================
Part                Sizing                         Reason
=================== ============================== ================================
bias                50 kohm times rfac, 2-fin      about 8 uA at tt
                    diode
first stage         4-fin pair, 2-fin tail,        mirror in weak inversion, so
                    16-fin pmos mirror             its gate sits near the output
                                                   stage's drain voltage
output stage        64-fin pmos, 4-fin sink        sink twice the tail, above the
                                                   6 uA that the ties can draw
compensation        30 fF Miller, 50 fF on the tie
replica             29.5, 27.1 and 80.2 kohm       tie, vdd and vss shares at four
                    times rfac                     times the DAC's resistance
=================== ============================== ================================

Cells
-----

============ ============================================================================ ====================================================
Cell         Ports, in order                                                              Function
============ ============================================================================ ====================================================
rx_pad       pad_p pad_n vss                                                              150 fF per leg to vss
rx_term      pad_p pad_n in_p in_n cal vdd vss                                            2 x 50 ohm to a decoupled common mode from a divider
                                                                                          of vdd; series switches to in_p/in_n open and in_p,
                                                                                          in_n shorted to the common mode while cal is high
ctle         in_p in_n out_p out_n vb vdd vss                                             one CML stage, split tails, source R and C
bias         iref vb_ctle vb_sum vb_tap vcm_ref vdd vss                                   one replica loop per line; vcm_ref is
                                                                                          a replica of the CML output common mode (0.74 vdd)
summer       in_p in_n out_p out_n vb vdd vss                                             main pair, loads and tail; tap currents are summed
                                                                                          into out_p/out_n at the path level
tap_dac      d_p d_n c0 c1 c2 c3 c4 c5 sgn out_p out_n vb vdd vss                         6-bit tap; with sgn low and d_p high the code
                                                                                          current is drawn from out_p; bits that are off split
                                                                                          their current equally between out_p and out_n; every
                                                                                          bit has its own pairs (see Tap DAC above)
slicer       in_p in_n th_p th_n t0 t1 t2 t3 t4 t5 ck s_b r_b vdd vss                     StrongARM, evaluates while ck is high; s_b falls
                                                                                          when (in_p - in_n) > (th_p - th_n), r_b falls
                                                                                          otherwise; both high while ck is low; trim code 32
                                                                                          is the centre, and a higher code raises the
                                                                                          switching point
sr_latch     s_b r_b q_h1 q_h1b q qb vdd vss                                              q rises on s_b low, falls on r_b low, holds while
                                                                                          both are high; q_h1/q_h1b drive the other path's h1
                                                                                          pair, q/qb the own h2 pair and the demux
thr_dac      c0 c1 c2 c3 c4 c5 c6 pol vcm_ref th_p th_n vdd vss                           th_p - th_n = +code LSB with pol low, -code LSB with
                                                                                          pol high, centred 0.0045 vdd under vcm_ref;
                                                                                          vcm_ref drives one gate (see Threshold DAC above)
clkbuf       cki_p cki_n ck_e ck_o vdd vss                                                inverter chains from the bench clock legs, weakly
                                                                                          cross-coupled at the end
div2         ck rst q qb vdd vss                                                          TSPC divide by 2, reset on rst
dff          d ck rst q qb vdd vss                                                        TSPC flip-flop, rising edge, reset on rst
demux2       d ck rst q0 q1 vdd vss                                                       TSPC 1:2 stage, reset on rst. q0 is the bit taken
                                                                                          at ck rising and q1 the next one, taken at ck
                                                                                          falling, and both change after ck falls
============ ============================================================================ ====================================================

Sampling and data order
-----------------------

The even path samples on the rising edge of ``ck_e`` and the odd path on the
rising edge of ``ck_o``, which the bench delays by 5% of a UI behind the
complement of ``ck_e``. A slicer's latch holds its decision for 2 UI, so the
even latch drives the h1 pair of the odd summer and the h2 pair of the even
summer, and the other way round.

The demux delivers ``d0`` to ``d7`` and ``e0`` to ``e7`` with ``clk_word`` at
1.5 GHz. Bit 0 is the oldest, even bits come from the even path, and every
output is launched on the falling edge of ``clk_word`` so that the logic can
capture on the rising edge.
