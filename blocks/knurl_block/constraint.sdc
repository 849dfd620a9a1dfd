# One clock; every input and output is registered inside the block.
current_design knurl_block

set clk_period $::env(KNURL_CLOCK_NS)
set clk_io_pct 0.2

create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
