Slicer trim offset from switched-node parasitics
================================================

The first capacitor trim on the StrongARM integration nodes left about 56 mV of offset at the centre code, and a varactor trim on the outputs was non-monotonic at the 15 to 16 step. In both cases the number of switched nodes (each with its own 0.15 fF and junction) or the bounce of the varactor control nodes differed between the two sides at code 16. The trim now hangs every weight on both sides as a capacitor in series with an NMOS switch to vss, so each side keeps the same nodes at every code, and the capacitor values are fitted for the step they give in series with their own node.
