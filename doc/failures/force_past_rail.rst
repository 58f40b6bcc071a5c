Forced codes past their rails
=============================

The rails proof (``doc/proofs.rst``) first ran with forced values assumed
within the rails. Without that assumption it failed at step 34. A force field
of FORCE_E and FORCE_O was 8 bits, and each code took its low 7, so a write of
-64 forced -64, one past the lower rail, and a write of 100 forced -28. Once
the force was released at -64, a down vote stepped O to 8'hbf, which the lane
pins read as +63.

The force fields are now 7 bits, like the codes, and the path loop takes a
forced -64 as -63. The twin does the same, and the proof holds with no
assumption on forces.

Pattern word without a reset
----------------------------

The PRBS generator's output word first lost its reset with the other data
registers, since it follows the seeded history from the first core edge. The
Icarus reset test, which looks 8 clk_word cycles after the release, still
passed, but the reset miter failed one step after reset: while clk_core is
stopped in reset, pattern_word held whatever the flip-flops powered up with.
The word keeps its reset.
