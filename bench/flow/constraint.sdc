# sevrx logic constraints in the kit's units (ps, fF); sevrx/flow.py fills in the word input delays
current_design sevrx_logic

# clocks
create_clock -name clk_word -period 666.667 [get_ports clk_word]

# clk_core is defined on the gate behind the divider's clock register. The
# tree builder crashes on a generated clock at the register's own pin, and the
# flow's clock inverter repair deletes an inverter there, so either stops here.
set core_driver [get_pins -of_objects [get_nets clk_core] -filter "direction == output"]
if {[llength $core_driver] != 1
    || [regexp {^(DFF|INV)} [get_property [get_cells -of_objects $core_driver] ref_name]]} {
  error "clk_core is not driven by one gate after the divider's register"
}
create_generated_clock -name clk_core -source [get_ports clk_word] -divide_by 4 $core_driver

# Jitter of clk_word from the lane's dividers, and its share in clk_core
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port environment
set data_inputs [get_ports {d[*] e[*] addr[*] wdata[*] we re}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $data_inputs
set_load 2 [all_outputs]

# The demux launches d and e on the falling edge of clk_word. The delays are
# its measured launch times after the rising edge at our clk_word pin, earliest
# at the fast corner and latest at the slow ones.
set_input_delay -clock clk_word -min @INPUT_DELAY_MIN_PS@ [get_ports {d[*] e[*]}]
set_input_delay -clock clk_word -max @INPUT_DELAY_MAX_PS@ [get_ports {d[*] e[*]}]

# The bus master runs on our clk_core output, so it launches at least a
# buffer and a clock-to-output after the edge (100 ps), and we leave it
# 1000 ps of the 2667 ps period for its own logic and wiring. Its capture
# registers get the same 1000 ps.
set bus_inputs [get_ports {addr[*] wdata[*] we re}]
set_input_delay -clock clk_core -min 100 $bus_inputs
set_input_delay -clock clk_core -max 1000 $bus_inputs
set bus_outputs [get_ports {rdata[*] data_word[*] pattern_word[*]}]
set_output_delay -clock clk_core -min 0 $bus_outputs
set_output_delay -clock clk_core -max 1000 $bus_outputs

# Codes and cal to the lane's DACs change at most once per vote window of 8
# core cycles, and the words sampled while a DAC settles are dropped. They are
# still timed in one core cycle, with half of it left for the wiring to the DACs.
set lane_outputs [get_ports {cal e_* o_*}]
set_output_delay -clock clk_core -min 0 $lane_outputs
set_output_delay -clock clk_core -max 1333 $lane_outputs

# rst asserts asynchronously, and both reset synchronisers retime its release
# on clk_word, so no path from the pin is timed.
set_false_path -from [get_ports rst]

# A pattern that matches nothing would drop its exception without a word, so
# each one is counted against the RTL.
proc sevrx_cells {pattern count} {
  set cells [get_cells $pattern]
  if {[llength $cells] != $count} {
    error "'$pattern' matches [llength $cells] cells instead of $count"
  }
  return $cells
}

# Word to core crossing. The gearbox loads its word as phase goes from 3 to
# 0, and clk_core rises as it goes from 1 to 2, so the word stands two
# clk_word cycles before and two after every core edge. Setup gets the two
# cycles before, and the hold check moves to the next load, two cycles after
# the core edge (three launch cycles past the default hold edge).
set gear_words [concat [sevrx_cells gear.d_word* 32] [sevrx_cells gear.e_word* 32]]
set core_words [concat [sevrx_cells data_word* 32] [sevrx_cells e_core* 32]]
set_multicycle_path -setup -start 2 -from $gear_words -to $core_words
set_multicycle_path -hold -start 3 -from $gear_words -to $core_words

# The word reset releases while the clock register is held low, two clk_word cycles before clk_core can rise.
set_false_path -hold -from [sevrx_cells word_reset.chain*3* 1] -to [sevrx_cells core_reset.chain* 2]
