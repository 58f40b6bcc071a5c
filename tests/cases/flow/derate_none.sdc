current_design sevrx_logic
create_clock -name clk_word -period 666.6670 [get_ports {clk_word}]
set_load -pin_load 2.0000 [get_ports {cal}]
