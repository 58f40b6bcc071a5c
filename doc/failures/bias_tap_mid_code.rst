Tap current at a mid code
=========================

The ``bias`` bench held each tap against its share of 0.26 vdd at code 0 and
at full scale only. A tap's units share the split pair at code 0 and run
through the steering device at full scale, but at a mid code they spread over
both, and their drains sit highest there. The h1 tap at code 24 drew 5.3%
over its target at ss_hot with the bias cell as it was, against the 5% of
``bias_tails``, while the bench reported 3.7%.

The bench now steps the h1 tap through codes 8 to 56 in steps of 8 and 63,
prints the worst as ``tap_h1_code_err_max_pct`` and counts it in
``tail_error_max_pct``. The bias cell's replica amplifiers got a second stage
and the tap DAC's steering and split pairs 44 fins in place of 40
(``doc/failures/crossed_bias_tails.rst``, attempt 3). The worst tail over the
sweep is then 2.7, 4.6, 3.2 and 2.2% at tt, ss_hot, ss_cold and ff_cold
(``signoff sim`` of the bias bench at each corner).
