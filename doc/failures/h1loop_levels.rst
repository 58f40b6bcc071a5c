h1loop input levels from small-signal gain
==========================================

With the input levels scaled from the summer's small-signal gain, the slicers saw between 3 and 11 mV instead of 8 mV and the paths stopped toggling at tt.
The main pair compresses at the 60 to 80 mV inputs that carry the h1 term, so its gain there is about 5% lower than at 10 mV.
The bench now finds each level with a few operating points on a replica summer, and a run whose decisions do not toggle prints a delay of 999 ps.
