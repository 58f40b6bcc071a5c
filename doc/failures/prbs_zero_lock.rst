PRBS checker locking on a dead lane
===================================

A test of the twin's checker counted 13 errors for 3 injected. Before loopback was selected the checker read an all-zero data word, and a zero history predicts zeros, so the self-synchronising checker locked on nothing and then counted the PRBS31 bits as errors. On the lane the same property would let a stuck data path pass the check step with no errors. The checker now locks only on a word of correct predictions that is not all zeros, in the RTL and in the twin, and a twin test feeds zeros and requires it to stay unlocked.
