Core clock root in the stock flow
=================================

In the first run of the stock flow, clk_core was the counter's top bit, and
synthesis placed one inverter behind the divider's QN flop. That inverter
drove the clock pins of all 1,077 core registers and also the counter's
adder and the gearbox's load enable. The generated clock sat on its output,
so the resizer treated the data loads on that net like any other: it cloned
and split the inverter, and the flow's SDC followed the clock to a clone
inside the gearbox enable logic. The tree builder then found a clock net with
one sink and skipped it ("Net net5723 has 1 sinks"), the core registers were
left on an unbalanced net, and the worst setup slack after the tree was
-8.0 ns. The run was stopped there.

We first gave the core clock a register of its own in ``rtl/clkdiv.sv``. It
toggles with phase[1] but is fed back from itself, so Yosys cannot merge it
with the counter, and the inverter behind it drove clock pins only. The tree
builder then crashed with signal 11 in its buffer characterisation. The
flow's clock stage starts with repair_clock_inverters, which clones every
inverter in a clock network next to its registers and deletes the original.
That left the generated clock on a pin with no instance ("/Y" in the SDC
written back), which the tree builder cannot handle. Without that repair, or
with the generated clock removed, the same database built its tree.

The fix is an AND of the clock register with the divider's own reset. It
changes nothing in function, because the reset clears the register too, but
it maps to a NOR2 on the register's QN output, which the inverter repair
leaves alone. The SDC finds the gate as the driver of the clk_core net and
stops with an error when that driver is a register or an inverter.
