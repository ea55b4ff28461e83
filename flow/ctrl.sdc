# ctrl timing constraints

set period 8.0
set address_inputs [get_ports {addr_a[*] addr_b[*]}]
set control_inputs [get_ports {rst_n wen_a ren_b din_a[*]}]
set address_outputs [get_ports {a_q[*] b_q[*]}]
set control_outputs [get_ports {we re d_q[*]}]

# Clocks
create_clock -name clk_addr -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk_addr]
create_clock -name clk_ctrl -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk_ctrl]

# Propagate the tree once it is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive the clocks as the macro's clkbuf_4 cells do
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk_addr clk_ctrl}]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Input budgets
set_input_delay -max 7.7 -clock clk_addr $address_inputs
set_input_delay -min 0.35 -clock clk_addr $address_inputs
set_input_delay -max 7.7 -clock clk_ctrl $control_inputs
set_input_delay -min 0.35 -clock clk_ctrl $control_inputs

# Output budgets
# The outputs are held to the first half of the cycle. The macro's own netlist clocks these
# registers from one clkbuf_4 with no tree, and the enables' lead on the timing generator's
# gate is judged on that netlist by the access and checkerboard benches, not here.
set_output_delay -max 4.0 -clock clk_addr $address_outputs
set_output_delay -min 0 -clock clk_addr $address_outputs
set_output_delay -max 4.0 -clock clk_ctrl $control_outputs
set_output_delay -min 0 -clock clk_ctrl $control_outputs

# The collision pin is sampled by the user's register at the next edge
set_output_delay -max 1.0 -clock clk_ctrl [get_ports collision]
set_output_delay -min 0 -clock clk_ctrl [get_ports collision]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# The reset is asynchronous, and the macro's user releases it away from a
# rising clock edge, so it has no recovery or removal budget here.
set_false_path -from [get_ports rst_n]
