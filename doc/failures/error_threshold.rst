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
