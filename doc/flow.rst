Logic through the stock OpenROAD flow
=====================================

The training logic (``rtl/sevrx_logic.sv`` and the modules it instantiates)
goes through the kit's stock OpenROAD flow on the asap7 platform with no
change to the flow's own scripts. ``python3 -m sevrx.flow`` fills in the SDC,
runs the flow to its final stage in a run folder, times the routed block once
at each corner and prints the figures that signoff holds. Under ``signoff``
it is the command bench ``flow`` (no corners) and works in its own run
folder. By hand it works in ``build/flow``, and ``make flow`` also draws
``doc/logic_routed.png``. Nothing is ever written into the flow's install.

Flow settings
-------------

``bench/flow/config.mk`` holds every setting that differs from the
platform's defaults.

======================= ============================== ==============================================
Variable                Value                          Reason
======================= ============================== ==============================================
SYNTH_HDL_FRONTEND      slang                          the RTL is SystemVerilog with a package
ASAP7_USE_VT            LVT                            the lane's own threshold, and setup needs it
ADDER_MAP_FILE          (empty)                        ABC maps the adders, see below
ABC_AREA                1                              see below
ABC_CLOCK_PERIOD_IN_PS  2667                           the core period, see below
CORNER                  WC                             synthesis maps to the slow library
CORNERS                 slow fast                      timing and repair see both libraries
SLOW_LIB_FILES          $(WC_NLDM_LIB_FILES)           SS, 0.63 V, 100 C
FAST_LIB_FILES          $(BC_NLDM_LIB_FILES)           FF, 0.77 V, 25 C
SETUP_SLACK_MARGIN      20 ps                          repair aims past zero
HOLD_SLACK_MARGIN       20 ps                          repair aims past zero
SKIP_INCREMENTAL_REPAIR 1                              no second repair after global routing
CORE_UTILIZATION        40 %                           see below
CORE_ASPECT_RATIO       1
CORE_MARGIN             2 um
PLACE_DENSITY           0.60                           the platform's default
BUFFER_PORTS_ARGS       -inputs                        see below
======================= ============================== ==============================================

The bench runs the flow's tools on four threads (NUM_CORES, fewer when the
run may use fewer CPUs) with ``OMP_WAIT_POLICY=PASSIVE``. OpenMP threads
otherwise spin while they wait, which tripled the CPU time of global
placement.

Nearly all the logic runs on clk_core, so ABC maps for area against the
2.67 ns core period instead of for speed against clk_word's 667 ps, which it
would take from the first clock of the SDC. The clk_word side is a shift
register, a divider and two synchronisers. ``make synth`` (Yosys with its
generic cells) gives 7,855 cells, and the flow's synthesis 10,344 LVT
cells, 580 of them flip-flops with an asynchronous reset and 553 without.
Every asap7 flip-flop with an asynchronous reset also has a set pin, so the
flow adds a TIEHI cell for each, and the floorplan adds 422 endcaps and 213
tap cells. The data registers carry no reset for that reason: the gearbox
and its error copy, the loops' sums, means and checkpoints, the trims' last
codes and the PRBS checker's history. At 40% utilisation the core is about
57 um square.

The core's longest path runs from the captured error word through the vote
sums and the accumulators of ``path_loop.sv`` to the code registers. With the
platform's adder map every adder on it becomes a ripple of FA and HA cells
that ABC cannot restructure, and the path missed the 2.67 ns core period by
2.3 ns in RVT cells and 1.3 ns in LVT cells. Leaving the map out lets ABC map
the arithmetic on the flow's Kogge-Stone carry network
(``doc/failures/flow_setup_slack.rst``).

The clock stage starts by cloning every inverter in a clock network next to
its registers and deleting the original, and the tree builder skips a clock
net that already carries a buffer. The core clock therefore leaves the
divider through a NOR2 gate (an AND with the divider's reset in
``rtl/clkdiv.sv``), and output ports are not buffered, so that no port
buffer sits on the clk_core root. ``doc/failures/flow_clock_root.rst`` has
the two runs that failed before this.

Constraints
-----------

``bench/flow/constraint.sdc`` is the template. It is in the kit's units
(ps and fF), and the flow reads it at every stage through the SDC that each
stage writes back.

==================== ================================================================================
Item                 Constraint
==================== ================================================================================
clk_word             666.667 ps (1.5 GHz) at the clk_word pin
clk_core             clk_word divided by 4, generated on the gate behind the divider's clock register
uncertainty          20 ps setup, 10 ps hold, both clocks
derate               0.95 early and 1.05 late, on cell and net delays
d, e                 against clk_word, -min and -max from ``bench/flow/launch.json``
addr, wdata, we, re  against clk_core, 100 ps min and 1000 ps max
bus outputs          rdata, data_word and pattern_word against clk_core, 0 ps min and 1000 ps max
cal and DAC codes    against clk_core, 0 ps min and 1333 ps max
rst                  false path
word-to-core         multicycle path from gear.d_word and gear.e_word to the core registers (data_word
                     and e_core after synthesis), setup 2 and hold 3 clk_word cycles (-start)
core reset release   hold false path from the word reset's last stage to the core reset synchroniser
input drive          BUFx2
output load          2 fF
==================== ================================================================================

The bus master runs on our clk_core output, so it launches at least one
buffer and a clock-to-output after the edge, and we give it 1000 ps of the
2667 ps period for its logic and wiring in each direction. The codes and cal
change at most once per vote window of 8 core cycles, and the words sampled
while a DAC settles are dropped, but they are still timed in one core cycle
with half of it left for the wires to the DACs. rst asserts asynchronously
and both reset synchronisers retime its release, so no path from the pin is
timed.

The gearbox loads its 32-bit words on the clk_word edge that takes phase from
3 to 0, and clk_core rises on the edge that takes it from 1 to 2, so the
word stands two clk_word cycles before and two after every core edge. The
setup check gets the two cycles before. The hold check belongs at the next
load, two cycles after the core edge. In OpenSTA the default hold of a
two-cycle setup multicycle sits one launch cycle after the setup's launch,
and -hold -start 3 moves it to the next load, which a short STA session on
the synthesised netlist showed as a hold relation of -1333 ps. With the
check at the core edge (-start 1) the flow's two-library session invented a
hold miss of about 380 ps and filled the crossing with 2,793 buffers
(``doc/failures/flow_hold_over_repair.rst``). The logic bench holds the RTL
to the two cycles with its ``crossing`` case.

The word reset releases the core reset synchroniser while it still holds the clock register low, so no clk_core
edge comes within two clk_word cycles of the release and the removal check
at the common edge is false. Its recovery check stays. Each exception names
its registers through a count, so the SDC stops the flow when a pattern
matches other than the 64, 64, 1 and 2 registers of the RTL, and the bench
fails unless the final SDC still holds all three exceptions on those
registers.

The flow's notes for a port budget that follows the clock tree
(SKIP_CTS_REPAIR_TIMING and a POST_CTS_TCL that sources the SDC again) do not
apply here. The word input delays are measured from clk_word at our own
clk_word pin, which is where the SDC's ideal edge sits, so they must not move
with the tree.

Word input delays
-----------------

The demux launches d and e on the falling edge of clk_word, and the logic
captures them on the next rising edge. ``python3 -m sevrx.launch`` takes the
lane's measured launch times after the rising edge at the logic's clk_word
pin, the earliest at ff_cold and the latest at ss_hot and ss_cold, widens
them by 10 ps and rounds them outward to 5 ps. The result is in
``bench/flow/launch.json`` only, and the bench writes the SDC of each run
from the template and those two numbers.

======== ================= ===============
Corner   Launch (ps)       Used for
======== ================= ===============
ff_cold  365.8 to 367.9    -min 355 ps
ss_hot   394.7 to 399.4    -max 410 ps
ss_cold  390.1 to 393.8
======== ================= ===============

A missing or garbled ``launch.json`` fails the bench before the flow starts.

Figures and how they are read
-----------------------------

Each figure comes from the flow's own tools and files.

==================== ===========================================================================
Figure               Source
==================== ===========================================================================
route_violations     the last violation count in the detailed router's log (5_2_route.log),
                     which must also say that routing completed
setup_slack_slow_ns  ``report_worst_slack -max`` in an OpenROAD session of the flow
hold_slack_slow_ns   (``make run`` with ``bench/flow/corner_slack.tcl``) on 6_final.odb with
setup_slack_fast_ns  the final SDC and SPEF, ``-min`` for hold, one session for each corner
hold_slack_fast_ns   with only that corner's library loaded
derate_pct           the set_timing_derate lines of 6_final.sdc, which the flow wrote back
                     from what it applied; the smaller of early and late on cells and nets
cells, area_um2,     the final metrics (6_report.json), standard cells
core_utilisation_pct
cpu_s                CPU time of the bench and every process it waited for
==================== ===========================================================================

One corner is loaded in each timing session because, with both loaded, a
divided clock takes the slow corner's latency up to its divider at the fast
corner too.

The flow's ``make lvs`` fails as installed. It is not run, and nothing
stands in for it.

Results
-------

The latest run is ``make flow`` in ``build/flow`` on the RTL, SDC and flow
settings of this commit (four threads, passive OpenMP waits). It routed with
no violations and met every row.

==================== ========== ==========
Figure               Run        Limit
==================== ========== ==========
route_violations     0          at most 0
setup_slack_slow_ns  0.2041     at least 0
hold_slack_slow_ns   0.0278     at least 0
setup_slack_fast_ns  0.2269     at least 0
hold_slack_fast_ns   0.0199     at least 0
derate_pct           5.00       at least 5
cells                11,403
hold_buffers         111
area_um2             1,378.68
core_utilisation_pct 42.32
cpu_s                5,113
==================== ========== ==========

None of the hold buffers sits on the word-to-core crossing. Of the 111, 45
sit on wdata and re, whose minimum input delay of 100 ps is taken from the
ideal core edge, 32 on the gearbox's byte shift registers, whose flip-flops
feed each other directly, and the rest on short paths into the register
block. The routed count misses the plan's 10,000 cells. Synthesis gives
10,344, and the floorplan adds 582 tie cells, 422 endcaps and 213 tap cells
before repair.

The bench took 5,113 CPU-s (85 minutes) and 28.5 minutes on an idle machine
with eight cores, against the plan's 30 CPU minutes. The stages took, in
CPU-s:

======================== ========
Stage                    CPU-s
======================== ========
synthesis                33
floorplan                46
placement                186
clock tree and repair    310
global routing           618
detailed routing         3,634
final report             199
fill, merge and slack    87
======================== ========

Detailed routing takes as long on four threads as on eight, and its first
pass over the 10,760 nets alone takes about 17 CPU minutes
(``doc/failures/flow_cpu.rst``). On a 2-core machine the flow's tools get two
threads. Most of the CPU time then runs two-wide, so the bench would take
about 45 to 50 minutes alone, and up to its 85 CPU minutes when it shares
the cores with other benches. Its ``minutes`` in ``signoff/sevrx.toml`` is
120 for that reason.

The runs before, each with its own failure, are in
``doc/failures/flow_clock_root.rst`` (no tree for clk_core, then a crash in
the tree builder), ``doc/failures/flow_setup_slack.rst`` (setup missed by
2.3 ns with RVT cells and 1.3 ns with LVT cells) and
``doc/failures/flow_hold_over_repair.rst`` (2,793 hold buffers on the
crossing and -0.31 ns of setup at the slow library).
``doc/logic_routed.png`` is drawn with ``bench/flow/routed_png.py`` from the
routed GDS of the run above (M1 to M7 and the cell boundaries).
