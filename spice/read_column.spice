* Read column

.subckt read_column rbl rblb pre_b az azb sae rst_n dout vbn vdd vss
xprecharge pre_b rbl rblb vdd precharge
xsense rbl rblb az azb sae rst_n dout vbn vdd vss sense_amp
* estimated wire load: about 50 um of met2 from the column to the output flop's D pin
cwire_dout dout vss 10f
.ends read_column
