Design review
=============

The plan was reviewed twice by reading. Each finding below is a failing case
that was worked through the plan, the fix that went into the design, and the
test or run that now covers it. The second review's cases were each checked
with the shortest run that shows them, where the part exists. Entries
marked *to be built* name parts of the design that do not exist yet. They are
also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CML loads too large for their tail currents: a summer at 2.4 mA through 450 ohm sat at 0.16 V and no slicer resolved.
     - high
     - Loads of about 120 to 150 ohm, and every tail a mirror of a replica current set so that I R stays near 0.26 vdd at any rfac (``bias``).
     - ``ctle`` and ``h1loop`` benches print each stage's output common mode at every corner; ``prbs_tt``
   * - 2
     - Coupling capacitors charged at the operating point, so the pattern started 225 mV off and nearly every bit read 0.
     - high
     - Every transmitter holds zero differential through the operating point and starts its pattern afterwards.
     - ``tests/test_tx.py``; ``prbs_tt``
   * - 3
     - 170 simulated bits could not yield 127 compared bits after flight, demux latency and start-up.
     - high
     - The run length is 127 plus the measured latency plus 16 start-up bits, and the lane prints its latency.
     - ``prbs_bits``
   * - 4
     - The receive pad was counted twice (channel and rx_pad), and return loss at ss fell to 9.5 dB.
     - high
     - The channel stops at the trace; ``rx_pad`` is the one receive pad.
     - ``return_loss``; ``tests/test_front_end.py`` checks that the input deck and the lane use the same cells
   * - 5
     - The h1 loop did not close in its short direction (79.2 ps from an odd decision to the next even sample).
     - high
     - Both SR latch outputs move one gate after the StrongARM, the h1 pair has its own buffer, and the summer is loaded lightly.
     - ``h1_loop`` and ``h1_loop_slack`` from the skewed ``h1loop`` bench
   * - 6
     - Slicer noise cannot come from ``.noise``.
     - high
     - Integration-phase estimate of the StrongARM noise.
     - *to be built* with the model
   * - 7
     - Model and lane sampled at different instants.
     - medium
     - Clock insertion and aperture measured per path and corner.
     - *to be built* with the model; the lane already measures its clock insertion
   * - 8
     - Taps drew their current from the loads, so the summer common mode fell 30 mV when they came on, and the offset loop centred on a stale zero.
     - high
     - Tap DAC bits that are off split their current between both loads; each error slicer has its own trim; ``thr_dac`` is symmetric about a replica of the summer common mode.
     - ``tap_dac`` cell; offset bench *to be built*
   * - 9
     - Stage gain followed rfac at corners that pair R and C in one direction.
     - high
     - Replica bias; a make target for the skewed-passive corners.
     - *to be built*
   * - 10
     - Codes held at a rail were never reported, and cal at the summer input missed the CTLE offset.
     - medium
     - Saturating codes with a rail-vote failure; cal shorts the CTLE input.
     - logic bench *to be built*; cal isolation is in ``rx_term``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The cal switch shorts the CTLE input through about 10 ohm while the far end keeps sending, so 42 mV of live data reaches the CTLE during the zero-input trim.
     - high
     - ``rx_term`` opens series switches between the termination and the CTLE gates while cal shorts the gates to the common mode.
     - ``cal_feedthrough`` row of the input bench (0.013 mV at ss_hot, the worst corner); offset bench with the transmitter sending *to be built*
   * - 12
     - L and O absorb each other's error within a 256-cycle epoch, so an L code at its rail never collects 64 one-sided votes and training reports done 20 mV off centre.
     - high
     - Alternate the polarity every vote window, drop words taken before the threshold settled, and step L and O (and count rail votes) only on the sum of two opposite windows.
     - logic and model *to be built*; the rule is part of their description in ``doc/adaptation.rst``
   * - 13
     - No row checks the transistor error path: a slipped error demux or swapped threshold pair passes every row.
     - high
     - The lane compares every error bit with the sign of the sampled summer output against +L (even path) and -L (odd path).
     - ``error_path`` row, and ``prbs_tt`` and ``prbs_corners``, in which mismatches count as errors
   * - 14
     - Taps cannot go negative, and an h2 near zero can need a slightly negative value.
     - medium
     - ``tap_dac`` has a sign input that moves each on-bit's current to a cross-wired steering pair.
     - ``tap_dac`` cell and the lane codes: the pulse response gives h2 codes of -7 to -14 at tt and the slow corners and +1 at ff_cold; signed codes in the logic and model *to be built*
   * - 15
     - The demux and the gearbox used the same clk_word edge, so a gearbox clock tree late by 80 ps captures mixed words.
     - high
     - The demux launches on the falling edge of ``clk_word``; the flow's input delays come from the lane at fast and slow.
     - the lane samples every word on the rising edge of ``clk_word`` at each corner; flow input delays *to be built*
