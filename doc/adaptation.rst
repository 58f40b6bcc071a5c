Adaptation
==========

The logic that trains the lane is not built yet. This page holds the rules
that it must follow, so that the logic, its C driver and the bit model start
from the same description.

Each path is trained as one channel of a two-way interleaved sampler. It has
its own error level L, taps h1 and h2 and offset O, and all four adapt by
sign-sign LMS from that path's error slicer. The main cursor is fixed in the
summer, so a gain difference between the paths appears only in L.

Trim
----

Training starts with cal asserted. ``rx_term`` then opens its series switches
and shorts the CTLE gates to the common mode, so the far-end transmitter can
keep sending without reaching the slicers. Each path's offset DAC centres its
data slicer while the data slicer's trim stays at code 16, and each error
slicer's trim centres that slicer. A code that reaches a rail while its votes
are still one-sided ends training with a failure code.

Sign-sign updates
-----------------

The error threshold of path p is +L or -L. Only bits whose data decision
equals the polarity s are used, and e is the error slicer's sign.

========== ============================== ============================================
Code       Update                         Converges to
========== ============================== ============================================
L          L += sign(sum e s)             the path's main cursor
h1         h1 += sign(sum e d[k-1])       the first post-cursor at that path's instant
h2         h2 += sign(sum e d[k-2])       the second post-cursor
O          O -= sign(sum e)               the offset of the path, CTLE included
========== ============================== ============================================

h1, h2 and O are signed codes, because ``tap_dac`` has a sign input and an h2
close to zero can need either sign.

Polarity windows
----------------

The polarity alternates every vote window of 8 core cycles, not every epoch.
Words sampled before the threshold has settled after a change of polarity
are dropped. L and O are stepped only on the sum of two opposite windows, and
their rail votes are counted on that sum too. Within one polarity L and O can
trade their errors: with L at its rail and the path's main cursor 20 mV above
it, O moves 20 mV in a +L window and 20 mV back in a -L window, so neither
code ever collects one-sided votes. Summed over both polarities, the O errors
cancel and the L error remains, so the rail rule sees it.

A code held at a rail with one-sided votes for 64 votes ends training with a
failure code that names the code and the path.
