Bias lines short at the slow corners
====================================

With the first bias cell, the summer main tail came out 9% below its share of the 0.26 vdd load current at ss_hot and 13% below at ss_cold, the CTLE tails 5% and 9% below, and the summer output sat 14 mV above vcm_ref at ss_cold. The block benches had used an ideal current source into a diode and never saw it.

Three things added up, and the drain voltage was the largest. Each line was a 4-fin diode at about 0.39 V of drain voltage, while the tails it mirrors sit at 0.15 V (CTLE), 0.16 V (summer) and 0.25 V (tap sources) at ss_cold. On ASAP7 a 20 nm device at those currents loses about 14% between 0.4 V and 0.15 V of drain voltage, and most of that loss is below 0.2 V, so the stages had been oversized by hand to make up for it at tt and fell short wherever the tail voltage moved. The copy of I_u into the pmos diode also ran at 0.35 V against 0.50 V on the replica device, and the single amplifier left 4 mV on the replica at ss_cold because its output sat 67 mV above its mirror node.

The cell now gives each line its own replica of its stage: a load scaled from the stage's own, a copy of the input device with its gate at 0.74 vdd, and a copy of the tail, in the stage's own current density. An amplifier per line drives the line so that the replica load drops 0.26 vdd, and the input copy holds the tail copy at the tail's own drain voltage, so no mirror runs at a different drain voltage from its tail. Wider amplifier loads (6 fins) put the mirror node within 60 mV of the line at every corner.

The tap sources still depend on the code, because at full scale all 63 units run through one 40-fin steering device instead of the two of the split pair, so their drain voltage falls from 0.24 V to 0.18 V at ss_hot and the full-scale current is up to 7% below the code-0 current. The tap replica copies a steering density between the two, so both ends stay within 4% of the target. A wider steering pair in ``tap_dac`` would remove the spread.

The bias bench prints every tail against its target at code 0 and with h1 at full scale. Worst errors after the change are 2.8% at tt, 3.7% at ss_hot, 3.9% at ss_cold and 3.6% at ff_cold, and the summer output common mode lies within 4.3 mV of vcm_ref.
