Tap current at a mid code
=========================

The ``bias`` bench held each tap against its share of 0.26 vdd at code 0 and
at full scale only. A tap's units share the split pair at code 0 and run
through the steering device at full scale, but at a mid code they spread over
both, and their drains sit highest there. The h1 tap at code 24 draws 5.3%
over its target at ss_hot, against the 5% of ``bias_tails``, while the bench
reported 3.7%.

The bench now steps the h1 tap through codes 8 to 56 in steps of 8 and 63,
prints the worst as ``tap_h1_code_err_max_pct`` and counts it in
``tail_error_max_pct``. With the bias cell and tap DAC of commit a104a06 the
worst tail over the sweep is 3.9, 5.3, 3.9 and 4.6% at tt, ss_hot, ss_cold and ff_cold
(``signoff sim`` of the bias bench at each corner), so ``bias_tails`` stands
in ``signoff/pending``.

A second stage in each replica amplifier and 44-fin pairs in the tap DAC
(``doc/failures/crossed_bias_tails.rst``, attempt 3) brought the sweep to 2.7,
4.6, 3.2 and 2.2%, but in a whole signoff run on that circuit (commit edc9123)
the offset bench read 70.5 and 57.4 mV at ss_hot and ss_cold against 12 mV,
from seeds 7 and 8 of the odd path with the taps at mid code, and the change
was taken out again. The same two seeds at ss_hot without it read 9.5 mV, and
the cause in the offset bench was not found. Since attempt 4 of the same note,
every bit of ``tap_dac`` has its own pair A, pair B and split pair, with split
devices of half a pair device, so a bit runs at one density whichever way it
is switched, and the tap replica copies the large bits. With the bias bench at
each corner (``signoff sim``) the worst over the sweep is now 0.5, 1.9, 2.6
and 1.7% at tt, ss_hot, ss_cold and ff_cold, and over codes 0 to 56 the h1 tap
moves by 0.6% at most at any of the ten corners. At tt and the slow corners
its worst now lies at code 63, where bits 0 and 1, whose split devices cannot
be halved below a fin, switch on. On this circuit the offset bench gave 6.3,
4.3, 5.5 and 7.7 mV at the four corners and 6.7 mV at worst over seeds 9 to 40
at ss_hot, against 6.4 mV on a104a06.
