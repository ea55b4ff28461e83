* Read column

.subckt read_column rbl rblb pre_b az azb sae rst_n dout vbn vdd vss
xprecharge pre_b rbl rblb vdd precharge
xsense rbl rblb az azb sae rst_n dout vbn vdd vss sense_amp
.ends read_column
