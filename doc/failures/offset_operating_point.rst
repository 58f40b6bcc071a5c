Offset bench operating point at ff_cold_rc12
============================================

The first run of the offset bench at ff_cold_rc12 (``make crossed`` on
commit 04875d2) stopped on seed 8 before its first decision. Dynamic and
true gmin stepping, source stepping and the transient operating point all
failed with KLU, on the node ``iref``. Seeds 1 to 7 ran. This is the fault
that the lane met at tt with the per-bit tap DAC
(``lane_operating_point.rst``), and seed 8's draws at 0 C with the passives
at 1.2 are the first offset deck to show it. The bias cell's two-stage
replica amplifiers were new in that commit, and the corner had not been run
before.

The same deck found its operating point with Sparse in about 8 CPU-s by
dynamic gmin stepping, and KLU then started its transient from that point's
nodeset. A seed whose first stop fails on its operating point now writes an
op-only copy of its deck on Sparse with every node saved, takes the nodeset
of that point into its own deck and starts again. The other seeds pay
nothing for it.
