* Line buffer top level

.subckt linebuffer clk rst_n wen_a addr_a0 addr_a1 addr_a2 addr_a3
+ din_a0 din_a1 din_a2 din_a3 din_a4 din_a5 din_a6 din_a7 din_a8 din_a9 din_a10 din_a11 din_a12 din_a13 din_a14 din_a15
+ ren_b addr_b0 addr_b1 addr_b2 addr_b3
+ dout_b0 dout_b1 dout_b2 dout_b3 dout_b4 dout_b5 dout_b6 dout_b7 dout_b8 dout_b9 dout_b10 dout_b11 dout_b12 dout_b13 dout_b14 dout_b15
+ collision ibias vdd vss

* clock buffer of ctrl
xclkbuf_ctrl clk vss vss vdd vdd clk_ctrl sky130_fd_sc_hd__clkbuf_4

* port A registers and collision flag
xctrl clk_ctrl rst_n wen_a addr_a0 addr_a1 addr_a2 addr_a3
+ din_a0 din_a1 din_a2 din_a3 din_a4 din_a5 din_a6 din_a7 din_a8 din_a9 din_a10 din_a11 din_a12 din_a13 din_a14 din_a15
+ ren_b addr_b0 addr_b1 addr_b2 addr_b3 a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 collision vdd vss ctrl

* port B predecoder ahead of the access register
xpredecoder_b addr_b0 addr_b1 addr_b2 addr_b3 b_dlow0 b_dlow1 b_dlow2 b_dlow3 b_dhigh0 b_dhigh1 b_dhigh2 b_dhigh3
+ vdd vss predecoder

* access register and timing generator on one clock buffer
xaccess clk rst_n b_dlow0 b_dlow1 b_dlow2 b_dlow3 b_dhigh0 b_dhigh1 b_dhigh2 b_dhigh3 ren_b wen_a
+ clk_buf b_low0 b_low1 b_low2 b_low3 b_high0 b_high1 b_high2 b_high3 re we vdd vss access_register
xtiming clk_buf re we rst_n pre_b az azb rwl_en sae wde wwl_en vdd vss timing_gen

* port A predecoder after ctrl's address register
xpredecoder_a a_q0 a_q1 a_q2 a_q3 a_low0 a_low1 a_low2 a_low3 a_high0 a_high1 a_high2 a_high3 vdd vss predecoder

* row drivers, port A on the write wordlines and port B on the read wordlines
xrow_a a_low0 a_low1 a_low2 a_low3 a_high0 a_high1 a_high2 a_high3 wwl_en
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss row_driver
xrow_b b_low0 b_low1 b_low2 b_low3 b_high0 b_high1 b_high2 b_high3 rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss row_driver

* write drivers
xwrite0 d_q0 wde wbl0 wblb0 vdd vss write_driver
xwrite1 d_q1 wde wbl1 wblb1 vdd vss write_driver
xwrite2 d_q2 wde wbl2 wblb2 vdd vss write_driver
xwrite3 d_q3 wde wbl3 wblb3 vdd vss write_driver
xwrite4 d_q4 wde wbl4 wblb4 vdd vss write_driver
xwrite5 d_q5 wde wbl5 wblb5 vdd vss write_driver
xwrite6 d_q6 wde wbl6 wblb6 vdd vss write_driver
xwrite7 d_q7 wde wbl7 wblb7 vdd vss write_driver
xwrite8 d_q8 wde wbl8 wblb8 vdd vss write_driver
xwrite9 d_q9 wde wbl9 wblb9 vdd vss write_driver
xwrite10 d_q10 wde wbl10 wblb10 vdd vss write_driver
xwrite11 d_q11 wde wbl11 wblb11 vdd vss write_driver
xwrite12 d_q12 wde wbl12 wblb12 vdd vss write_driver
xwrite13 d_q13 wde wbl13 wblb13 vdd vss write_driver
xwrite14 d_q14 wde wbl14 wblb14 vdd vss write_driver
xwrite15 d_q15 wde wbl15 wblb15 vdd vss write_driver

xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15 vdd vss array

* read columns, output latches cleared by rst_n
xread0 rbl0 rblb0 pre_b az azb sae rst_n dout_b0 vbn vdd vss read_column
xread1 rbl1 rblb1 pre_b az azb sae rst_n dout_b1 vbn vdd vss read_column
xread2 rbl2 rblb2 pre_b az azb sae rst_n dout_b2 vbn vdd vss read_column
xread3 rbl3 rblb3 pre_b az azb sae rst_n dout_b3 vbn vdd vss read_column
xread4 rbl4 rblb4 pre_b az azb sae rst_n dout_b4 vbn vdd vss read_column
xread5 rbl5 rblb5 pre_b az azb sae rst_n dout_b5 vbn vdd vss read_column
xread6 rbl6 rblb6 pre_b az azb sae rst_n dout_b6 vbn vdd vss read_column
xread7 rbl7 rblb7 pre_b az azb sae rst_n dout_b7 vbn vdd vss read_column
xread8 rbl8 rblb8 pre_b az azb sae rst_n dout_b8 vbn vdd vss read_column
xread9 rbl9 rblb9 pre_b az azb sae rst_n dout_b9 vbn vdd vss read_column
xread10 rbl10 rblb10 pre_b az azb sae rst_n dout_b10 vbn vdd vss read_column
xread11 rbl11 rblb11 pre_b az azb sae rst_n dout_b11 vbn vdd vss read_column
xread12 rbl12 rblb12 pre_b az azb sae rst_n dout_b12 vbn vdd vss read_column
xread13 rbl13 rblb13 pre_b az azb sae rst_n dout_b13 vbn vdd vss read_column
xread14 rbl14 rblb14 pre_b az azb sae rst_n dout_b14 vbn vdd vss read_column
xread15 rbl15 rblb15 pre_b az azb sae rst_n dout_b15 vbn vdd vss read_column

xbias ibias vbn vdd vss sense_bias

* estimated wire loads at 0.2 fF/um
* clock: 20 um to each clock buffer, 60 um along ctrl's registers
cwire_clk clk vss 8f
cwire_clk_ctrl clk_ctrl vss 12f
* buffered clock, 20 um from the access register to the timing generator
cwire_clk_buf clk_buf vss 4f
* registered enables, 20 um to the timing generator
cwire_we we vss 4f
cwire_re re vss 4f
* wordline enables, 30 um to each row driver
cwire_wwl_en wwl_en vss 6f
cwire_rwl_en rwl_en vss 6f
* column-wide lines, 20 um from the timing generator; the drawn columns hold their own 80 um
cwire_pre_b pre_b vss 4f
cwire_az az vss 4f
cwire_azb azb vss 4f
cwire_sae sae vss 4f
* write enable, 80 um across the write drivers at the column pitch and 20 um from the timing generator
cwire_wde wde vss 20f
* read data, about 50 um of met2 from each column to the output flop's D pin
cwire_dout0 dout_b0 vss 10f
cwire_dout1 dout_b1 vss 10f
cwire_dout2 dout_b2 vss 10f
cwire_dout3 dout_b3 vss 10f
cwire_dout4 dout_b4 vss 10f
cwire_dout5 dout_b5 vss 10f
cwire_dout6 dout_b6 vss 10f
cwire_dout7 dout_b7 vss 10f
cwire_dout8 dout_b8 vss 10f
cwire_dout9 dout_b9 vss 10f
cwire_dout10 dout_b10 vss 10f
cwire_dout11 dout_b11 vss 10f
cwire_dout12 dout_b12 vss 10f
cwire_dout13 dout_b13 vss 10f
cwire_dout14 dout_b14 vss 10f
cwire_dout15 dout_b15 vss 10f
* sense bias, 48 um across the columns and 20 um from the bias
cwire_vbn vbn vss 14f
* reset, 40 um through the registers and 60 um along the columns
cwire_rst_n rst_n vss 20f
* addresses, 20 um from ctrl to port A's predecoder
cwire_a_q0 a_q0 vss 4f
cwire_a_q1 a_q1 vss 4f
cwire_a_q2 a_q2 vss 4f
cwire_a_q3 a_q3 vss 4f
* predecoded lines, 20 um between blocks
cwire_a_low0 a_low0 vss 4f
cwire_a_low1 a_low1 vss 4f
cwire_a_low2 a_low2 vss 4f
cwire_a_low3 a_low3 vss 4f
cwire_a_high0 a_high0 vss 4f
cwire_a_high1 a_high1 vss 4f
cwire_a_high2 a_high2 vss 4f
cwire_a_high3 a_high3 vss 4f
cwire_b_dlow0 b_dlow0 vss 4f
cwire_b_dlow1 b_dlow1 vss 4f
cwire_b_dlow2 b_dlow2 vss 4f
cwire_b_dlow3 b_dlow3 vss 4f
cwire_b_dhigh0 b_dhigh0 vss 4f
cwire_b_dhigh1 b_dhigh1 vss 4f
cwire_b_dhigh2 b_dhigh2 vss 4f
cwire_b_dhigh3 b_dhigh3 vss 4f
cwire_b_low0 b_low0 vss 4f
cwire_b_low1 b_low1 vss 4f
cwire_b_low2 b_low2 vss 4f
cwire_b_low3 b_low3 vss 4f
cwire_b_high0 b_high0 vss 4f
cwire_b_high1 b_high1 vss 4f
cwire_b_high2 b_high2 vss 4f
cwire_b_high3 b_high3 vss 4f
* write data, 40 um on average from the registers to each column
cwire_d_q0 d_q0 vss 8f
cwire_d_q1 d_q1 vss 8f
cwire_d_q2 d_q2 vss 8f
cwire_d_q3 d_q3 vss 8f
cwire_d_q4 d_q4 vss 8f
cwire_d_q5 d_q5 vss 8f
cwire_d_q6 d_q6 vss 8f
cwire_d_q7 d_q7 vss 8f
cwire_d_q8 d_q8 vss 8f
cwire_d_q9 d_q9 vss 8f
cwire_d_q10 d_q10 vss 8f
cwire_d_q11 d_q11 vss 8f
cwire_d_q12 d_q12 vss 8f
cwire_d_q13 d_q13 vss 8f
cwire_d_q14 d_q14 vss 8f
cwire_d_q15 d_q15 vss 8f

.ends linebuffer
