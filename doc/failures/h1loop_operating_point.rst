h1 loop bench stalled in its operating point
============================================

The first h1loop bench took 6 minutes at tt and had not finished after 20 minutes at ss_cold. It solved the operating point of both loops eleven times, and the bistable latches left Newton, gmin and source stepping without a solution at 0 C, so ngspice fell back to its slow transient operating point. The bench now sweeps the replica summer alone with the loops' supply at zero to find its input levels, and starts each transient with ``uic`` from initial conditions that set every latch and bias line, so it finishes in about 2 minutes at every corner.
