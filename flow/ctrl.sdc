# ctrl timing constraints

set period 8.0

# Time from the rising edge at the macro's clk pin to the first rise of wwl_en or wde at the slow
# corner: write_gate_ns of the access bench at ss, 1.62 V, -40 C, 2.68 ns, in a write cycle with no
# read (signoff sim signoff/linebuffer.toml access --corner ss on commit dc9ddc9; 2.82 ns at 85 C)
set write_gate_ns 2.68

# Keep a_q and d_q settled 0.6 ns ahead of those gates. The margin covers the macro's clock buffer
# ahead of ctrl's clk port, and port A's predecoder (under 0.4 ns at ss) still settles the row
# gates before wwl_en, which rises about 0.4 ns after wde.
set write_margin_ns 0.6

# Set-up of the user's sky130_fd_sc_hd__dfxtp_1 in the kit's ss_n40C_1v60 Liberty: 0.48 ns for a
# falling D at the flag's own 0.24 ns slew and a sharp clock, rounded up
set user_setup_ns 0.5

set inputs [get_ports {rst_n wen_a ren_b addr_a[*] addr_b[*] din_a[*]}]
set write_outputs [get_ports {a_q[*] d_q[*]}]

# Clocks
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# Propagate the tree once it is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive the clock as the macro's clock buffer does
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Input budgets
set_input_delay -max [expr {$period - 0.3}] -clock clk $inputs
set_input_delay -min 0.35 -clock clk $inputs

# Port A outputs, due before the write chain's gates can rise
set_output_delay -max [expr {$period - ($write_gate_ns - $write_margin_ns)}] -clock clk $write_outputs
set_output_delay -min 0 -clock clk $write_outputs

# Collision flag, sampled by the user's register at the next edge
set_output_delay -max $user_setup_ns -clock clk [get_ports collision]
set_output_delay -min 0 -clock clk [get_ports collision]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# The reset is asynchronous, and the macro's user releases it away from a
# rising clock edge, so it has no recovery or removal budget here.
set_false_path -from [get_ports rst_n]
