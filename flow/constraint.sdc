# ---------------------------------------------------------------------------
# constraint.sdc : timing constraints of the digitizer logic
# ---------------------------------------------------------------------------
current_design pulse_width

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  [expr {$clk_period * 0.2}] -clock clk [get_ports {rst hit str}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]
