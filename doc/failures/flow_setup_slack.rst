Core setup slack at the slow library
====================================

With the platform's defaults (RVT cells and its adder map), the worst setup
slack at the slow library was -2.67 ns after the floorplan's repair and
-2.32 ns after the clock tree, on 526 core endpoints. The worst path runs
from e_core through the vote sums of ``votes.sv`` and the accumulators and
code update of ``path_loop.sv`` to paths[1].loop.codes[31], about 80 cells
and 5 ns at the library's SS corner (0.63 V, 100 C) against the 2.67 ns core
period. The repair after the tree had gained 56 ps in ten iterations when the
run was stopped.

The second run used the LVT cells, the threshold of the lane's own devices.
The slack after the floorplan's repair rose to -1.30 ns on the same path, and
that run was stopped there too.

The path was long because the platform's adder map (ADDER_MAP_FILE) extracts
full and half adders from every adder and maps them to FA and HA cells before
ABC runs. ABC cannot restructure those cells, so each adder of the path
stays a ripple chain. With the map left out, ABC maps the arithmetic from the
flow's Kogge-Stone carry network, and the same path at synthesis (LVT, ideal
clocks, no wires) went from -1.53 ns to within the period. The worst core
endpoint at synthesis is then the gearbox-to-core crossing, timed as one
clk_word cycle. The third run uses both settings and is the one in
``doc/flow.rst``.
