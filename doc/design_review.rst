Design review
=============

The plan was reviewed twice by reading, and the first lane was reviewed a third
time as netlists and benches together with the plan for the logic and model.
Each finding below is a failing case that was worked through the plan, the fix
that went into the design, and the test or run that now covers it. The second
and third reviews' cases were each checked with the shortest run that shows
them, where the part exists. Entries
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

Review of the first lane
------------------------

This review read the first lane's netlists and benches, with short runs of
single blocks at single corners, and the plan for the logic, the model and
training. Its findings are numbered on from the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The capacitor trim reached about ±42 mV at ss_hot and -36/+34 mV at ff_cold, because its capacitors follow cfac and the node capacitance does not. Eight seeds at 10 mV a device gave slicer offsets of 21.6 mV rms, so a pair of slicers was left 16 to 28 mV apart.
     - high
     - Each slicer has a 6-bit trim on an auxiliary pair driven by two R-2R ladders, so its weight is a gm ratio and a resistor ratio. Each slicer is centred by its own trim against the cal zero.
     - ``offset`` bench at every corner, with each seed's offsets before trim and the trim reach and step printed; the characterisation prints the reach of the lane's own slicer (±98 mV in steps of 3.1 mV at tt)
   * - 17
     - The offset rule had the wrong sign for the lane. O -= sign(sum e) drove a 0.5 mV offset to the rail in about 1,090 core cycles and dragged h1 and h2 with it.
     - high
     - The conventions are stated once and O += sign(sum e). The model takes every code's direction and LSB from the characterisation.
     - ``logic`` case ``offset_after_cal`` (+20 mV after cal ends at O = +19 ± 1); the ``driver`` case with the offset beyond the DAC's reach, which ends in a failure naming O at its rail
   * - 18
     - The logic's only clock stops in reset, so a synchronous reset is never seen and a logic that drives rst freezes itself.
     - medium
     - The logic never drives rst. Its reset asserts asynchronously and is released by a synchroniser on clk_word.
     - ``logic_reset`` in Icarus, with clk_word held low while reset is high (0 unknown output bits 8 cycles after release)
   * - 19
     - The C code would meet only the model's register twin, so a field placed differently in the RTL and the twin passes every test.
     - medium
     - One table, ``rtl/registers.txt``, generates the SystemVerilog package, the twin's map, the C header and ``doc/registers.rst``.
     - ``tests/test_regtable.py`` regenerates and compares every view; the ``driver`` bench runs the C code on the RTL in cocotb and on the twin, and both give the same codes, cycles and bus reads
   * - 20
     - The CI budget was 2.5 times the plan's once the lane had measured 1,110 to 1,160 CPU-s a corner.
     - medium
     - The lane no longer runs its own pulse characterisation, the offset bench was budgeted before it was built, and every command bench prints its CPU time.
     - ``cpu_s`` of each command bench. The whole run is still over its budget after three attempts (``doc/failures/ci_budget.rst``, ``ci_budget`` in ``signoff/pending``)
   * - 21
     - h1loop biased its stages with an ideal current and an ideal vcm_ref. With the bias cell the summer tail was 15 to 19% short at the slow corners.
     - medium
     - Every bench that biases a CML stage uses the bias cell. Each line now has its own replica of its stage with the tail copy at the tail's own drain voltage.
     - ``bias_tails`` row (worst tail within 2.8 to 3.9% of its target); ``h1loop`` on the bias cell; the datasheet's summer common mode from the lane
   * - 22
     - error_path skipped every sample within 15 mV of ±L, which are the samples that test the threshold, so three wrong error bits passed unseen.
     - medium
     - Each error slicer's switching point is measured on a slow ramp across +L and -L with the lane's own thr_dac.
     - ``error_threshold`` row, met at every corner with the error slicer trimmed at the cal zero (finding 32); ``error_path`` prints how many same-polarity bits it checked
   * - 23
     - The data slicer ends at the difference of the two trims' residuals, so with each trim stopping on either of its last two codes it could sit 11 to 12 mV off.
     - medium
     - A trim ends on the code whose votes are nearer balance. The offset bench reports the difference of the two residuals plus one O step.
     - ``offset_residual``
   * - 24
     - With the offset DAC at zero during trim, each trim also carries its path's CTLE and summer offset, so ±80 mV is under 3 sigma.
     - medium
     - When a trim reaches its rail with one-sided votes, O steps toward it and both trims of that path run again. Trim fails only when O is at its rail too.
     - ``logic`` case ``trim_with_offset`` (+35 mV path and +50 mV slicer offset train with O's help) and ``offset_beyond_range``
   * - 25
     - The update table mixed 0/1 wire levels with ±1 arithmetic, so L walked to a rail on every lane.
     - medium
     - d, e and s are ±1 in every rule.
     - ``logic`` case ``main_cursor_95mv`` (L within one code of 56, and the twin on the RTL's codes)


Corners, junctions and the layout step
--------------------------------------

This round ran the short benches at the crossings of the specification's
ranges, gave every device its junction areas, and reran the summers with
their wire loads doubled. Its findings are numbered on from the review of the
first lane. The runs are recorded in ``doc/corners.rst`` and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The devices had no junction capacitance. The kit's cards leave the junction section empty, and the symbols gave no areas, so a 10-fin drain carried 115 aF instead of 394 aF.
     - high
     - The symbols give every source and drain one rectangle of merged diffusion, nfin x 27 nm by 34 nm, with its whole perimeter. The h1 loop at ss_hot went from 52.9 to 70.2 ps and keeps 9.5 ps of slack.
     - ``tests/test_junction.py`` checks every device against the rule; every bench runs on these netlists
   * - 27
     - With the junction areas the clock edges arrive later, and the clocked-loop deck of the characterisation left the odd path one settling instant at ss_hot, so the model and the lane stopped there.
     - high
     - The loop deck runs to 1.1 ns at the lane rate and to 1.8 ns at 14 Gb/s, which leaves three instants a path.
     - ``model`` and ``lane`` at ss_hot
   * - 28
     - At slow process with every resistor and capacitor at 0.8 the CTLE reaches 4.6 dB of boost against 6 dB, and the model eye at ss_hot with those passives falls to 25.5 mV.
     - high
     - The source network is a 24-fin triode device and two 15,000-fin MOS capacitors, which follow process and temperature but not the passive spread. A network of 520 ohm and 800 fF had met the boost there but over-equalised at the locked slow corners (``doc/failures/ctle_low_passives.rst``).
     - Our row ``ctle_boost_low_passives``, printed by the ``ctle`` deck at the slow corners with the passives at 0.8
   * - 29
     - The h1 feedback wires were written out in four places (the lane top, the h1loop deck, the characterisation and the offset bench), so a wire-load step could reach one copy and miss another.
     - medium
     - One subcircuit, ``spice/h1_wires.sp``, that the lane, h1loop and the characterisation include, and a ``wire_load`` deck that measures each wired net at 0, 1 and 2 times its load.
     - Our row ``wire_step`` and the fault ``layout_h1_wire_net``
   * - 30
     - The lane and the model bench each characterised the same corner in one run, and numpy ran a BLAS thread on every core, which took as much CPU as the arithmetic.
     - medium
     - Every sevrx process keeps BLAS to one thread. The characterisation was cached under ``build/characterisation`` so that two benches computed it once; the cache was taken out again (row 43).
     - The CPU time that each bench prints
   * - 31
     - The 14 Gb/s eye reused the 12 Gb/s h1 settling and chose its codes from the pulse response, and the shared-tap comparison averaged the per-path codes instead of training them.
     - low
     - The clocked loop runs on at 7 GHz, so the 14 Gb/s parameters have their own insertion, settling and slicer noise, and the RTL trains them. The shared set (h1, h2, L and O) is trained by the twin on the interleaved error.
     - ``eye_14g_height``, ``eye_14g_width``, ``per_path_taps_eye`` and ``shared_taps_eye``, printed at every corner
   * - 32
     - The error-threshold bench read each switching point as the lower edge of the slicer's decision band on a 1.7 mV ramp, and it measured the slicer untrimmed, which the lane never uses.
     - medium
     - The bench trims the error slicer by the logic's vote at the cal zero and takes the middle of the band on a fine ramp. The characterisation gives the model each slicer's nominal switching point, so training trims what the transistors show.
     - ``error_threshold`` row (met at every corner); ``doc/failures/error_threshold.rst``
   * - 33
     - The leaf schematics were grids of devices joined by labels, so no designer could read a StrongARM or a flip-flop from them.
     - low
     - Every leaf that a designer reads is drawn with wires, supply at the top and tails at the bottom, with mirrored halves.
     - ``tests/test_leaf_drawings.py`` compares each netlist with the one of its grid drawing, device for device and net for net
   * - 34
     - With the junction areas the offset bench stopped at ss_hot before its first trim step, and once past it read 35 mV at ss_hot with the taps at code 32. It took each tap's state from a decision read at its own clock edge, and near its switching point a slicer was still resolving there, so a wrong state put twice a tap into the fit of the cal zero.
     - high
     - The first decision is taken on the first clock edge. Each sample's tap states are read from the latches as they drive the taps at the sampling instant, a sample whose latches have not settled is kept out of the fit, and a search may take 8 probes.
     - ``offset_residual`` at every corner; the tap states are held by the bench since row 45
   * - 35
     - The ``bias`` bench held each tap at code 0 and at full scale only, but a tap draws most at a mid code, where its units spread over the split pair and the steering device. The h1 tap at code 24 drew 5.3% over its target at ss_hot while the bench reported 3.7%.
     - medium
     - The bench steps the h1 tap through its codes. Each bit of the tap DAC now has its own steering, crossed and split pairs scaled to its units, so its tail sits alike whichever way it is switched, and the tap moves by at most 0.6% over codes 0 to 56 (finding 48, ``doc/failures/bias_tap_mid_code.rst``).
     - ``bias_tails`` over the sweep of codes at every corner
   * - 36
     - The logic's input delays for d and e were free numbers, so the flow could close timing against a launch that the demux does not have.
     - medium
     - The lane measures every transition of d and e after the rising edge of clk_word. The flow's SDC takes its input delays from ``bench/flow/launch.json``, the earliest launch at ff_cold and the latest at the slow corners with 10 ps of guard.
     - Our row ``launch_window`` (the lane's launch inside those delays at every corner); ``tests/test_launch.py``
   * - 37
     - The stock flow times both libraries in one session, where a divided clock takes the slow library's latency up to its divider at the fast corner too. It saw hold misses of about 380 ps into clk_core that neither library alone has, and filled the gearbox-to-core crossing with 2,793 hold buffers, which broke setup at the slow library.
     - medium
     - The crossing has a setup multicycle of two clk_word cycles, and the word reset's release into the core synchroniser a hold-only false path, both shown by the RTL. The crossing's hold check now sits at the word's next load (finding 40, ``doc/failures/flow_hold_over_repair.rst``).
     - ``flow`` bench, slack per library in sessions of their own; ``setup_slack_slow`` met

Review of the built specification
---------------------------------

With every part of the specification built, the lane was rerun at tt and at
ss_hot on seeds that no bench uses, and the parts changed since the last
review were read again: the CTLE's source network, the slicer trim, the bias
cell, the h1 loop, the training logic and the flow's constraints. The logic's
size and the CI's CPU time were analysed from a synthesis of the logic and a
static timing run. Its findings are numbered on from the last round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The offset assist stepped O on every core cycle, not once a vote window, because its step followed the running vote sum. With a data slicer beyond the trim's reach O went 4, 9, 14 and on to 39 in one simulation of trim alone, five codes a window, while the twin steps one. The RTL and the twin disagreed on codes and cycles in every assist case.
     - medium
     - O steps only at the end of a trim window.
     - Logic bench case ``assist_window`` (22 steps in 22 windows on each path, codes and cycles equal to the twin's); the proof ``offset_once_a_window`` (``doc/proofs.rst``)
   * - 39
     - A time-out or a restart during the assist left O moving. After a trim time-out in the middle of an assist window O ran from 7 to its +63 rail within 100 cycles while the status read a time-out. A START in the middle of a window left O at 16 when the next trim began, and the trims then absorbed about 15 mV that was not there.
     - medium
     - The step of finding 38, and the assist's sums and flags cleared on a restart and held outside the trim step.
     - Logic bench cases ``assist_timeout`` (O held for 200 cycles after the failure) and ``assist_restart`` (O at 0 until and when trim starts again); the proof ``failure_holds_codes``
   * - 40
     - The crossing's hold check sat on the capture edge (-hold -start 1), while the gearbox word changes two clk_word cycles before and two after every clk_core rise. In the flow's two-library session the divided clock's extra insertion delay became a hold requirement of about 380 ps, and the flow added 2,793 hold buffers, which broke the word load loop's setup by 0.31 ns.
     - high
     - The hold check is placed at the word's next load, two clk_word cycles after the core edge (-hold -start 3), and the logic bench asserts that the word never changes within one clk_word cycle of a clk_core rise.
     - ``setup_slack_slow``, ``hold_slack_fast`` and the flow bench's ``hold_buffers``; logic bench case ``crossing``, which fails on the late-load test bug in ``tests/cases/crossing_late_load.patch``
   * - 41
     - CI could not finish on a 2-core machine. The clean run took 404 CPU minutes, 167 of them in the flow on 17,220 cells, of which 2,793 were the hold buffers of finding 40 and about 2,400 a vote block built as adder chains.
     - high
     - A lean logic (vote sums as popcount trees, one adder for the running means, counters cut to what the time-outs need, no reset on data registers) routed without hold buffers on the crossing. The other cuts of the budget stand in ``ci_budget`` in ``signoff/pending``.
     - The flow bench's ``cpu_s`` and ``cells``; ``make synth``; the CPU time of the whole ``.ci/run``
   * - 42
     - A forced code could sit past its rail. The force fields were 8 bits and each code took their low 7, so a write of -64 forced -64 and a write of 100 forced -28. Released at -64, O stepped down to 8'hbf, which reads +63 on the lane pins. The rails proof found it at step 34 once its assumption on forced values was taken out.
     - low
     - The force fields are 7 bits, like the codes, and a forced -64 is taken as -63.
     - The proof ``rails`` with no assumption on forces (``doc/proofs.rst``)
   * - 43
     - Benches shared results. The lane and model benches of one run shared each corner's characterisation through a content-keyed cache in ``build/characterisation``, so a model figure could come from another bench's process, and the key was a hand-kept list of source files that a new import escaped.
     - medium
     - No cache (row 30 is withdrawn). Each bench characterises its own blocks at its own corner in its own run folder, and the lane benches stop the clocked loop after its 12 Gb/s part. The decks stand on one low package, ``sevrx/sim``, with no import cycle.
     - The CPU time that each bench prints, which now counts its characterisation; ``tests/test_model_bench.py`` (every train characterises)
   * - 44
     - The benches other than the flow took about 170 CPU minutes of CI: the offset bench 73 with the channel and transmitters in every seed's deck, the threshold bench 25, and the lane benches 69 with 8 spare bits each and the 14 Gb/s half of the characterisation.
     - high
     - The cuts of ``doc/failures/ci_budget.rst`` (attempt 4): an offset deck without the parts that cal isolates, the threshold and offset searches by bisection, the lane with 127 compared bits and no spare, and the summer fault on a model row at ss_hot alone.
     - The CPU time of each bench and of the whole ``.ci/run`` on a clean clone
   * - 45
     - The offset bench's fit failed on seeds that it was not built on. On seeds 9 to 40 at ss_hot it read 23.8, -72.1 and 46.6 mV on one path of seeds 13, 18 and 20, with the taps at code 32 and both slicers of that path alike, while their residuals with the taps idle were under 1.6 mV. The taps followed the latches, and the odd latch resolves 10 to 20 ps before the even edge, so the even path's h1 still moved while the even slicer sampled. Its search swung between two codes, its latch toggled every cycle, and the odd path then saw h1 and h2 agree on every sample and reported an open bracket at a sample forced about 70 mV off. With the taps' data held, the summer output moved by 1.1 mV between the tap states, so the circuit was not at fault.
     - high
     - The bench drives each tap's data from its own sources, takes the cal zero at code 32 as the mean of the two opposed states, counts a decision only near a rail and puts right one read too early from the latch before the next edge (``doc/failures/offset_seed_fit.rst``). The deck leaves out the transmitters and the channel, which cal isolates.
     - ``offset_residual`` at every corner; ``make offset_seeds`` on seeds 9 to 40 at ss_hot, worst 6.4 mV (``doc/offset.rst``)

Error threshold and tap DAC at the crossings
--------------------------------------------

The threshold bench was rerun at the six crossings and the four locked corners
after its ramps and the ``thr_dac`` were changed, and the bias bench after the
tap DAC was redrawn with pairs of its own for each bit. Their findings are
numbered on from the last round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - A ramp that reached its top inside the decision band, or below it, ended the bench with no figure, as the fine ramp at the upper trim code did at ff_hot_low_rc12 in an earlier version of the bench.
     - medium
     - A ramp that has not passed the band at its top runs again from the same start with its top a window higher, at most twice, and one that still does not bracket its point fails by name.
     - ``tests/test_threshold_deck.py``, where a +64 point past the first top is found on the second ramp and one past the third top fails
   * - 47
     - The threshold pair's gates sat 2.4 to 10.5 mV above the summer output, because the ``thr_dac`` level followed ``vcm_ref`` by 0.41 only and the summer output falls below ``vcm_ref`` where the tails miss their targets. The pair gained about 0.5% on the input pair for each mV at 0.665 V, and the row missed at ss_cold_rc08, ss_hot_rc08 and ff_hot_low_rc12 (5.20, 6.90 and 6.46 mV).
     - high
     - The ``thr_dac`` tie and lift resistors put the half-code level at 0.44 vcm_ref + 0.40 vdd, which kept the gates within 4.6 mV of the summer output at the ten corners with the same LSB, worst point 3.48 mV (ff_cold). The per-bit tap DAC then moved the summer output, and the level went back (finding 49).
     - ``error_threshold`` at the locked corners and at the six crossings of ``bench/corners/crossed.toml`` (``doc/failures/error_threshold.rst``)
   * - 48
     - With the per-bit tap DAC the tap tails follow their replica within 1 mV at every crossing, but the worst tail still misses 5% at ss_cold_rc08, ss_hot_rc08 and ff_hot_low_rc12 (7.1, 10.4 and 7.7%). At the slow crossings the single-stage replica amplifier leaves up to 13 mV of offset on the tap line, and at ff_hot_low_rc12 the worst tail is the CTLE line. A second stage in the tap amplifier met ss_cold_rc08 but cost 0.5 ps of h1 loop, and wider amplifier loads gained about 1%.
     - medium
     - Not fixed after three recorded attempts of this round (``doc/failures/crossed_bias_tails.rst``, attempts 4 to 6). The per-bit tap DAC is kept.
     - Our row ``crossed_bias_tails``, pending in ``signoff/pending``; ``signoff sim bench/corners/crossed.toml bias`` at each crossing
   * - 49
     - The per-bit tap DAC brought the summer output to within 4 mV of ``vcm_ref``, up to 17.6 mV higher than before at the slow crossings, and the threshold pair, centred on the old summer output, fell 6 to 7% weak there. The row missed again at ss_cold_rc08 and ss_hot_rc08 (7.32 and 8.26 mV).
     - high
     - The ``thr_dac`` level is back at 0.41 vcm_ref + 0.44 vdd, the weight that balances ss_hot_rc08 against ff_hot_low_rc12 in runs at 0.400, 0.407 and 0.415. Every corner meets 5 mV, those two by 0.08 and 0.29 mV (``doc/failures/error_threshold.rst``).
     - ``error_threshold`` at the locked corners and at the six crossings
   * - 50
     - The ``assist_window`` case required one O step in every window from the first O step to the last. On the characterisation remade with the per-bit tap DAC the even path's votes balanced after 20 steps, its error trim searched one code and O took one more step, as the training rules have it, and the case failed while the twin agreed on every cycle.
     - low
     - The case requires O changes of one code, alone in their window and at its end, and a trim search between O steps more than a window apart (``doc/failures/assist_second_run.rst``).
     - ``assist_window`` in the logic bench; ``tests/test_logic_bench.py`` (a pause with and without a search between, a step off a window's end)

Review of the release
---------------------

The release was checked by rerunning the lane and the offset bench at ss_hot
on victim, aggressor and mismatch seeds that no bench uses, and the parts
changed since the last review were read again with two short DC runs of
single cells: the per-bit tap DAC and its replica, the ``thr_dac`` level, the
offset and threshold benches, and the crossings. Its findings are numbered on
from the last round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - A forced h1, h2 or L reached the lane during the trims, because the path loop applied a force on every cycle and cal gated only the termination. With h1 forced to +30 on both paths the cross-coupled h1 pairs latched the data slicers into alternating decisions at zero input, and the trims ended at 25 and 39 instead of 32. A forced L of 56 was absorbed into the error trims, which ended at code 3 (``doc/failures/forced_codes_in_cal.rst``).
     - medium
     - While cal is high the h1, h2 and L codes at the lane's pins are zero, forced ones included, and a force applies from adapt onward. O and its assist are unchanged, and the twin follows the RTL.
     - Logic bench cases ``forced_h1_trims``, ``forced_h2_trims`` and ``forced_level_trims`` (every trim within one code of the unforced run; all three fail on the old RTL); the proof ``cal_codes``
   * - 52
     - The tap DAC's unit sources work below their saturation voltage. At ss_hot_rc08 the sources of the h1 tap at full scale sit 167 mV under the ``vdssat`` of the kit's card, the tap current follows the summer output over a ±0.3 V summer input by 4.4%, and the step at each carry of the code is 2.4 LSB, where a straight DAC gives 1.
     - medium
     - Not fixed. With low-threshold devices, lower source density stops helping near -6 mV of margin at ss_hot_rc08, because the card's ``vdssat`` stays near 0.11 V at 100 C. Four-fin units with slvt pairs kept 71 mV at every corner but stopped the h1 loop from toggling on its deck, and slvt devices lie outside the lane's low-threshold devices (``doc/failures/crossed_bias_tails.rst``, attempt 8). Attempt 9 switched three sources a bit at their gates, in unit cells of 16 fins, under pairs of 1.14 units a fin with 28-fin h1 buffers. It kept 75 mV at every corner and the h1 loop within 83 ps, but a code change settled too slowly for the characterisation's 200 ps phases, so the DAC steps came out 20% small, a logic bench case failed and CI failed. It was not kept (attempt 9, and ``doc/failures/tap_state_mismatch.rst``).
     - Our row ``tap_source_margin`` (at least 50 mV at every corner), pending in ``signoff/pending``; the ``bias`` bench's input spread and carry steps, which on commit 04875d2 read 2.8% and 1.72 to 1.74 LSB at ss_hot (CI's signoff run) and 5.0% and 2.51 to 2.52 LSB at ss_hot_rc08 (``make crossed``)
   * - 53
     - The single-stage replica amplifiers left up to 13 mV of offset on the tap line at the slow crossings and the CTLE line 7.7% high at ff_hot_low_rc12, so the worst tail missed 5% at three crossings.
     - medium
     - A second gain stage in the CTLE, summer and tap replica amplifiers (attempt 7). Every tail of the CTLE and summer is within 1.5% at the eleven corners, and the worst tail misses only at ss_hot_rc08 (6.8%), where the tap sources of finding 52 are in triode. The h1 loop at ss_hot with the wires doubled moved from 78.11 to 77.93 ps.
     - ``bias_tails`` at the locked corners; our row ``crossed_bias_tails``, pending at ss_hot_rc08; ``make crossed``
   * - 54
     - The threshold bench loaded ``vcm_ref`` with one ``thr_dac``, while the lane has two. At ff_hot_low_rc12 the second lifted ``vcm_ref`` by 1.4 mV and the threshold by about 0.3 mV on a row met by 0.29 mV, and the threshold nodes sat on 3 kohm and 6 fF, where the clock's kickback made the threshold pair about 2% weak.
     - high
     - The bench carries both paths' ``thr_dac`` on one ``vcm_ref``. Each ``thr_dac`` drives its ties from a follower of ``vcm_ref`` through a replica of its half-code node, so ``vcm_ref`` carries only a gate and one path's code no longer moves the other's level, and its outputs carry 40 fF. The level follows ``vcm_ref`` fully, 0.0045 vdd under it (``doc/failures/error_threshold.rst``).
     - ``error_threshold`` at the locked corners and in ``make crossed``, every corner by at least seven ramp steps on the cells of the threshold bench
   * - 55
     - The crossings were judged on old circuits. Their tables predated the triode CTLE, the replica attempts and the per-bit tap DAC, and the lane, the model and the h1 loop had not run at the crossings since. The lane, model and offset benches ran there under other names, so no row judged them.
     - medium
     - The lane, model and offset commands accept the crossings' names, and ``make crossed`` runs every bench at the six crossings and ff_cold_rc12 side by side and relays signoff's own verdict on each row. The offset bench also runs at ff_hot_low_rc12 over seeds 9 to 40.
     - ``make crossed`` (``doc/corners.rst``, with the commit that made its table); ``make offset_seeds OFFSET_CORNER=ff_hot_low_rc12`` (``doc/offset.rst``)
