Hold buffers on the word-to-core crossing
=========================================

The third run (LVT cells, no adder map) closed setup in the flow's own
session, which loads both libraries at once. In that session a divided clock
takes the slow library's latency up to its divider at the fast corner too, so
clk_core looked about 100 ps later at the fast corner than it is. The flow
then saw hold misses of up to 0.38 ns after the clock tree and 0.23 ns after
global routing on paths into clk_core, and filled them with chains of up to
16 BUFx2. They sit on the gearbox-to-core crossing (gear.d_word and e_word
to d_core and e_core) and on the word reset's path into the core reset
synchroniser. Timed with the fast library alone, the same database after the
tree met hold by 4 ps. Timed with the slow library alone, the crossing, which
STA gives a single clk_word cycle of 667 ps, missed setup by 82 ps, and the
word reset's recovery into the gearbox met it by 16 ps.

The crossing has two clk_word cycles in the design. The gearbox loads d_word
and e_word on the edge that takes phase from 3 to 0, and clk_core rises on
the edge that takes phase from 1 to 2. The next run should state that in the
SDC, which also keeps the flow from eating the setup margin with hold
buffers:

::

  set_multicycle_path -setup -start 2 -from [get_cells {gear.d_word* gear.e_word*}] -to [get_cells {d_core* e_core* data_word*}]
  set_multicycle_path -hold -start 1 -from [get_cells {gear.d_word* gear.e_word*}] -to [get_cells {d_core* e_core* data_word*}]

The names are those that synthesis gives the registers, so each pattern must
be checked to match in every stage's SDC. The word reset releases the core
reset's synchroniser two clk_word cycles before clk_core can rise, because
the same reset holds the clock register low. A removal check at the edge
where both clocks rise together is therefore false, and a
set_false_path -hold from the word reset's last stage to the core
synchroniser would keep the flow from delaying that reset too. Neither
exception has been run.

Fourth run
----------

The fourth run carried both exceptions as proposed, with the crossing's hold
check left at the launch edge (-hold -start 1), and skipped the flow's
second repair after global routing (SKIP_INCREMENTAL_REPAIR). Every pattern
matched the expected 64, 64, 1 and 2 registers, and each stage's SDC kept
the three exceptions. The setup of the crossing now has two clk_word
cycles, and it met setup at the slow corner after global routing with
143 ps to spare.

The hold check at the launch edge is where the two-library session invents
its miss, so the repair after the clock tree still saw -378 ps on 310
endpoints and inserted 2,793 BUFx2 (11.7% of the cell area). It put them on
the gearbox word registers' own output net, ahead of the inverter that feeds
both the core register and the register's hold path (its enable mux).
That loop has one clk_word cycle, and after global routing it missed setup
by 304 ps at the slow corner (gear.e_word[31] to itself). With the second
repair skipped, nothing took the buffers out again. The run routed with no
violations, and timed one library at a time it missed setup at the slow
library by 0.3146 ns and met the other three slacks (``doc/flow.rst``).

Fix
---

The gearbox word changes only on every fourth clk_word edge, two cycles
after the core edge that captures it, so the hold check belongs at that
next load. In OpenSTA's terms the default hold of a two-cycle setup
multicycle sits one launch cycle after the setup's launch edge (+667 ps),
-hold -start 1 puts it on the capture edge (0 ps, the fourth run), -start 2
one cycle after it (-667 ps) and -start 3 at the next load (-1333 ps). A
short STA session on the synthesised netlist showed these four relations,
and the template now carries -hold -start 3. The logic bench holds the RTL
to it: its ``crossing`` case fails when the word changes within one
clk_word cycle of a clk_core rise, as it does on the late-load test bug in
``tests/cases/crossing_late_load.patch``.

The fifth run, on the lean logic, put no hold buffer on the crossing. The
repair after the clock tree inserted 111 hold buffers. Of them, 45 sit on
wdata and re, whose minimum input delay of 100 ps is taken from the ideal
core edge, 32 on the gearbox's byte shift registers, whose flip-flops feed
each other directly, and the rest on short paths into the register block.
It routed with no violations and met setup and hold at both libraries
(``doc/flow.rst``).
