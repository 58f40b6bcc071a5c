Tap unit sources short of current
=================================

The first summer with 120 ohm loads, 32-fin steering devices and switches as wide as their sources sat 17 mV above 0.74 vdd at tt, and the tap LSB came out at 0.96 mV instead of 1.2 mV.
The one-fin unit sources ran at 0.16 V of drain voltage against 0.40 V on the bias diode, so each carried about 14% less than I_u/4, and the main tail was short for the same reason.
We widened the steering and split devices to 40 fins, doubled the switches to lift the sources to about 0.25 V, and raised the loads to 128 ohm, which puts the output common mode within 1 mV of 0.74 vdd at tt.
