current_design tismira_cal

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The flow reads this file again once the tree is built, and the clock must then stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# INPUTS
# range_5u is a static configuration pin and range_latched moves only while the logic is held in
# reset, so the latch between them is left untimed and range_5u has no input delay. The latch's
# enable comes from rst_n and en rather than a clock, and check_setup lists it as unclocked.
set inputs [get_ports {rst_n en below}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n en range_5u}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports below]
set_input_delay -clock clk -max 200 $inputs
set_input_delay -clock clk -min 0 $inputs

# OUTPUTS
# Each output drives a kit buffer at the analog core, estimated with its route at 10 fF.
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
