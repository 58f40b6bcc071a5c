Tap sources that differ from state to state
===========================================

With gate-switched sources (attempt 9 of the note on CML tails at the
crossed corners) each bit of ``tap_dac`` has three sources, one under each
of its tails, and the code decides which one conducts. The offset bench then
missed its row at ss_cold: 14.39 mV against 12 mV, seed 7's odd error slicer
with the taps at mid code, where the same seeds had read 7.7 mV on the DAC
with one source a bit. At ss_hot it read 9.37 mV (4.2 mV before), and at
tt, ff_cold and ff_hot_low_rc12 7.52, 7.44 and 9.66 mV. These are
``signoff sim`` runs of the ``offset`` bench on commit 412c996.

The bench gives every device its own threshold shift of 10 mV rms, whatever
its fin count. A source at 4 fins a unit runs near weak inversion, where a
10 mV shift moves its current by about a third at 0 C. The bit's current in
its on state then differs from the current of its off state by tens of
percent, and at mid code (bit 5 on in both the h1 and the h2 tap) the summer
output's common mode moves by several millivolts from its value at code 0.
Each slicer's offset depends on its input common mode through its own
mismatch, so the slicers moved by up to 15 mV between the taps idle and at
mid code, after the trims had been made with the taps idle. With one source
a bit the three states shared one device, so the common mode did not move.

We split each source into unit cells of 16 fins (4 units): one device for
bits 0 to 2, and 2, 4 and 8 cells a tail for bits 3 to 5, so each state's
current averages the shift of several devices, as the cells of a real DAC
do. The bench's draws follow the devices' names, so each layout of the
sources meets different draws. On a hand-made netlist of 16-fin cells the
offset bench at ss_cold read 5.80 mV, and with cells of 8 fins 7.25 mV, for
twice the devices. On the drawn cells (commit f6e30e5) it read 8.08 mV at
ss_cold and 4.61 mV at ss_hot, against 7.7 and 4.2 mV with one source a bit.
All of these are ``signoff sim`` runs of the ``offset`` bench over seeds 1
to 8.

These sources were not kept, because their code changes settled too slowly
for the model bench (attempt 9 of the note on CML tails at the crossed
corners). A later gate-switched DAC needs its unit cells as well.
