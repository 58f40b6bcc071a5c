Lane operating point failed at the cold corners
===============================================

The first lane runs at ss_cold and ff_cold stopped before the transient: Newton, gmin and source stepping and the transient operating point all failed, on nodes in the bias and the CTLE. The bistable latches and the floating nodes of the TSPC flip-flops leave the matrix close to singular at 0 C. The lane deck now sets ``rshunt`` to 1 Gohm, after which dynamic gmin stepping finds the operating point at ff_cold. The shunt leaks under a nanoampere a node, so it holds a dynamic node of 0.5 fF for far longer than a run lasts.

With the per-bit tap DAC the lane's operating point failed again, this time
at tt, in the release run on commit cead77b: dynamic and true gmin stepping,
source stepping and the transient operating point all failed, with KLU as the
solver. The same deck found its operating point with Sparse in 21 CPU-s, and
KLU then converged from that point's nodeset in 1.3 CPU-s. The lane bench now
runs an op-only copy of its deck with Sparse first and starts the KLU
transient from its nodeset, the way the characterisation decks reuse theirs.
