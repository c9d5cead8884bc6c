# ----------------------------------------------------------------------------
# allcells.sdc   clock and port delays of the allcells block
# ----------------------------------------------------------------------------

current_design allcells

set period 5.0

create_clock -name clk -period $period [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
