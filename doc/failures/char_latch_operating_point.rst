DAC probes with the latches at their midpoint
=============================================

The first characterisation read the h1 and h2 LSBs from operating points with
the taps stepped through their codes. Every SR latch sat at its metastable
point (q and qb both at 0.34 V at tt), because the bistable latches leave the
operating point to gmin stepping and gmin stepping drops every ``.nodeset``.
The tap pairs then split their current, the summer output did not move with
the h1 or h2 code, and the common mode rose by 10 mV. Holding the clocks high
did not help either: a StrongARM with both pairs conducting has no latched DC
state, and its outputs stayed 0.11 V apart.

The probes now run in the transient ahead of the steps. One clock pulse with
the offset code at -63 makes every slicer decide a one, the clocks then stay
low and the latches hold it, and each tap code is read at the end of its own
150 ps phase. The bench checks that each steering bit is high during its probe.
