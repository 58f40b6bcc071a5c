Slicer trim reach
=================

The first capacitor trim on the integration nodes reached about ±42 mV at
ss_hot and -36/+34 mV at ff_cold, against the ±80 mV that the slicer offset
and its path's CTLE and summer offset need at every corner. Its weight is the
ratio of a switched capacitor to the node capacitance. The trim capacitors
scale with cfac, but the node capacitance is mostly the devices' own, so the
ratio moved with the corner, and larger capacitors would have slowed the h1
loop.

The trim is now a small auxiliary pair beside the input and threshold pairs,
with its gates driven by two R-2R ladders from the trim bits. Its weight is a
gm ratio between devices of the same kind at the same common mode, and the
ladder is a resistor ratio, so neither follows cfac or rfac. On a bench of the
slicer alone with its inputs swept (not a project bench), the reach came out
at -111/+109 mV at ss_hot with steps of 2.2 to 3.8 mV, and the h1 loop got
faster (52.5 ps at ss_hot against 55.2 ps), because the x nodes lost the
trim capacitors.
