* The cells of bench access
* read_column, extracted by Magic
.subckt read_column rbl rblb pre_b az azb sae rst_n dout vbn vdd vss
X0 rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends read_column
* ctrl
.subckt ctrl clk rst_n
.ends
