* Power-up under reset, then the first write and read

.include ../spice/bitcell.spice
.include ../spice/array.spice
.include ../spice/predecoder.spice
.include ../spice/row_driver.spice
.include ../spice/access_register.spice
.include ../spice/write_driver.spice
.include ../spice/precharge.spice
.include ../spice/sense_amp.spice
.include ../spice/read_column.spice
.include ../spice/sense_bias.spice
.include ../spice/timing_gen.spice
.include ../spice/ctrl.spice
.include ../spice/linebuffer.spice

* KLU solves the matrix of the whole macro about 2.5 times faster than the default solver. Its
* operating point needs the 1 TOhm shunt on every node, which moves a floating net under the idle
* probe current just as far as before.
.option klu rshunt=1e12

* Supplies and the reference current ramp from zero to their values over 100 ns. Reset is held for
* 200 ns after that, so that vbn can charge its tail gates and decoupling. The clock starts at 296 ns.
vsupply vdd 0 pwl(0 0 100n {vdd})
vground vss 0 0
vbench vdd_bench 0 pwl(0 0 100n {vdd})
ireference vdd ibias pwl(0 0 100n 10u)

* constants for the measurements
vhalf half 0 {vdd/2}

* clock, edges at 296, 304, 312 and 320 ns
vclk clk_in 0 pulse(0 {vdd} {296n-50p} 100p 100p {4n-100p} 8n 4)
xbuf_clk clk_in vss vss vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

* Sequence, inputs change at the falling edges and follow the bench supply:
* reset released at 300 ns, away from a rising edge; write row 5 with 0xa5c3 (edge at 304 ns); read
* row 5 and write row 10 with 0x5a3c (312 ns); read row 10 (320 ns).
vrst rst_in 0 pwl(0 0 300n 0 300.1n {vdd})
vwen wen_in 0 pwl(0 0 300n 0 300.1n {vdd} 316n {vdd} 316.1n 0)
vren ren_in 0 pwl(0 0 308n 0 308.1n {vdd} 324n {vdd} 324.1n 0)
va0 a0_in 0 pwl(0 0 300n 0 300.1n {vdd} 308n {vdd} 308.1n 0)
va1 a1_in 0 pwl(0 0 308n 0 308.1n {vdd})
va2 a2_in 0 pwl(0 0 300n 0 300.1n {vdd} 308n {vdd} 308.1n 0)
va3 a3_in 0 pwl(0 0 308n 0 308.1n {vdd})
vb0 b0_in 0 pwl(0 0 308n 0 308.1n {vdd} 316n {vdd} 316.1n 0)
vb1 b1_in 0 pwl(0 0 316n 0 316.1n {vdd})
vb2 b2_in 0 pwl(0 0 308n 0 308.1n {vdd} 316n {vdd} 316.1n 0)
vb3 b3_in 0 pwl(0 0 316n 0 316.1n {vdd})
* the bits of 0xa5c3 take din_word, the others its complement
vdin_word din_word 0 pwl(0 0 300n 0 300.1n {vdd} 308n {vdd} 308.1n 0)
vdin_complement din_complement 0 pwl(0 0 308n 0 308.1n {vdd})

* input buffers
xbuf_rst rst_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
xbuf_wen wen_in vss vss vdd_bench vdd_bench wen_a sky130_fd_sc_hd__buf_2
xbuf_ren ren_in vss vss vdd_bench vdd_bench ren_b sky130_fd_sc_hd__buf_2
xbuf_a0 a0_in vss vss vdd_bench vdd_bench addr_a0 sky130_fd_sc_hd__buf_2
xbuf_a1 a1_in vss vss vdd_bench vdd_bench addr_a1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_in vss vss vdd_bench vdd_bench addr_a2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3_in vss vss vdd_bench vdd_bench addr_a3 sky130_fd_sc_hd__buf_2
xbuf_b0 b0_in vss vss vdd_bench vdd_bench addr_b0 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_in vss vss vdd_bench vdd_bench addr_b1 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_in vss vss vdd_bench vdd_bench addr_b2 sky130_fd_sc_hd__buf_2
xbuf_b3 b3_in vss vss vdd_bench vdd_bench addr_b3 sky130_fd_sc_hd__buf_2
xbuf_d0 din_word vss vss vdd_bench vdd_bench din_a0 sky130_fd_sc_hd__buf_2
xbuf_d1 din_word vss vss vdd_bench vdd_bench din_a1 sky130_fd_sc_hd__buf_2
xbuf_d2 din_complement vss vss vdd_bench vdd_bench din_a2 sky130_fd_sc_hd__buf_2
xbuf_d3 din_complement vss vss vdd_bench vdd_bench din_a3 sky130_fd_sc_hd__buf_2
xbuf_d4 din_complement vss vss vdd_bench vdd_bench din_a4 sky130_fd_sc_hd__buf_2
xbuf_d5 din_complement vss vss vdd_bench vdd_bench din_a5 sky130_fd_sc_hd__buf_2
xbuf_d6 din_word vss vss vdd_bench vdd_bench din_a6 sky130_fd_sc_hd__buf_2
xbuf_d7 din_word vss vss vdd_bench vdd_bench din_a7 sky130_fd_sc_hd__buf_2
xbuf_d8 din_word vss vss vdd_bench vdd_bench din_a8 sky130_fd_sc_hd__buf_2
xbuf_d9 din_complement vss vss vdd_bench vdd_bench din_a9 sky130_fd_sc_hd__buf_2
xbuf_d10 din_word vss vss vdd_bench vdd_bench din_a10 sky130_fd_sc_hd__buf_2
xbuf_d11 din_complement vss vss vdd_bench vdd_bench din_a11 sky130_fd_sc_hd__buf_2
xbuf_d12 din_complement vss vss vdd_bench vdd_bench din_a12 sky130_fd_sc_hd__buf_2
xbuf_d13 din_word vss vss vdd_bench vdd_bench din_a13 sky130_fd_sc_hd__buf_2
xbuf_d14 din_complement vss vss vdd_bench vdd_bench din_a14 sky130_fd_sc_hd__buf_2
xbuf_d15 din_word vss vss vdd_bench vdd_bench din_a15 sky130_fd_sc_hd__buf_2

xdut clk rst_n wen_a addr_a0 addr_a1 addr_a2 addr_a3
+ din_a0 din_a1 din_a2 din_a3 din_a4 din_a5 din_a6 din_a7 din_a8 din_a9 din_a10 din_a11 din_a12 din_a13 din_a14 din_a15
+ ren_b addr_b0 addr_b1 addr_b2 addr_b3
+ dout_b0 dout_b1 dout_b2 dout_b3 dout_b4 dout_b5 dout_b6 dout_b7 dout_b8 dout_b9 dout_b10 dout_b11 dout_b12 dout_b13 dout_b14 dout_b15
+ collision ibias vdd vss linebuffer

* output flops
xflop0 clk dout_b0 vss vss vdd_bench vdd_bench q0 sky130_fd_sc_hd__dfxtp_1
xflop1 clk dout_b1 vss vss vdd_bench vdd_bench q1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk dout_b2 vss vss vdd_bench vdd_bench q2 sky130_fd_sc_hd__dfxtp_1
xflop3 clk dout_b3 vss vss vdd_bench vdd_bench q3 sky130_fd_sc_hd__dfxtp_1
xflop4 clk dout_b4 vss vss vdd_bench vdd_bench q4 sky130_fd_sc_hd__dfxtp_1
xflop5 clk dout_b5 vss vss vdd_bench vdd_bench q5 sky130_fd_sc_hd__dfxtp_1
xflop6 clk dout_b6 vss vss vdd_bench vdd_bench q6 sky130_fd_sc_hd__dfxtp_1
xflop7 clk dout_b7 vss vss vdd_bench vdd_bench q7 sky130_fd_sc_hd__dfxtp_1
xflop8 clk dout_b8 vss vss vdd_bench vdd_bench q8 sky130_fd_sc_hd__dfxtp_1
xflop9 clk dout_b9 vss vss vdd_bench vdd_bench q9 sky130_fd_sc_hd__dfxtp_1
xflop10 clk dout_b10 vss vss vdd_bench vdd_bench q10 sky130_fd_sc_hd__dfxtp_1
xflop11 clk dout_b11 vss vss vdd_bench vdd_bench q11 sky130_fd_sc_hd__dfxtp_1
xflop12 clk dout_b12 vss vss vdd_bench vdd_bench q12 sky130_fd_sc_hd__dfxtp_1
xflop13 clk dout_b13 vss vss vdd_bench vdd_bench q13 sky130_fd_sc_hd__dfxtp_1
xflop14 clk dout_b14 vss vss vdd_bench vdd_bench q14 sky130_fd_sc_hd__dfxtp_1
xflop15 clk dout_b15 vss vss vdd_bench vdd_bench q15 sky130_fd_sc_hd__dfxtp_1

.tran 0.1n 328n 0 2n

.control
save v(half) v(xdut.vbn) v(dout_b0) v(dout_b1) v(dout_b2) v(dout_b3) v(dout_b4) v(dout_b5) v(dout_b6)
+ v(dout_b7) v(dout_b8) v(dout_b9) v(dout_b10) v(dout_b11) v(dout_b12) v(dout_b13) v(dout_b14) v(dout_b15)
+ v(xdut.xarray.xr5c0.q) v(xdut.xarray.xr5c1.q) v(xdut.xarray.xr5c2.q) v(xdut.xarray.xr5c3.q) v(xdut.xarray.xr5c4.q) v(xdut.xarray.xr5c5.q) v(xdut.xarray.xr5c6.q) v(xdut.xarray.xr5c7.q) v(xdut.xarray.xr5c8.q) v(xdut.xarray.xr5c9.q) v(xdut.xarray.xr5c10.q) v(xdut.xarray.xr5c11.q) v(xdut.xarray.xr5c12.q) v(xdut.xarray.xr5c13.q) v(xdut.xarray.xr5c14.q) v(xdut.xarray.xr5c15.q)
+ v(xdut.xarray.xr10c0.q) v(xdut.xarray.xr10c1.q) v(xdut.xarray.xr10c2.q) v(xdut.xarray.xr10c3.q) v(xdut.xarray.xr10c4.q) v(xdut.xarray.xr10c5.q) v(xdut.xarray.xr10c6.q) v(xdut.xarray.xr10c7.q) v(xdut.xarray.xr10c8.q) v(xdut.xarray.xr10c9.q) v(xdut.xarray.xr10c10.q) v(xdut.xarray.xr10c11.q) v(xdut.xarray.xr10c12.q) v(xdut.xarray.xr10c13.q) v(xdut.xarray.xr10c14.q) v(xdut.xarray.xr10c15.q)
run
meas tran h find v(half) at=320n

* compare each read and each written row with the data written
let errors = 0
meas tran read_first find v(dout_b0) at=319.9n
meas tran read_second find v(dout_b0) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c0.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c0.q) at=327.9n
let errors = errors + ((read_first gt h) ne 1) + ((read_second gt h) ne 0)
let errors = errors + ((cell_first gt h) ne 1) + ((cell_second gt h) ne 0)
meas tran read_first find v(dout_b1) at=319.9n
meas tran read_second find v(dout_b1) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c1.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c1.q) at=327.9n
let errors = errors + ((read_first gt h) ne 1) + ((read_second gt h) ne 0)
let errors = errors + ((cell_first gt h) ne 1) + ((cell_second gt h) ne 0)
meas tran read_first find v(dout_b2) at=319.9n
meas tran read_second find v(dout_b2) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c2.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c2.q) at=327.9n
let errors = errors + ((read_first gt h) ne 0) + ((read_second gt h) ne 1)
let errors = errors + ((cell_first gt h) ne 0) + ((cell_second gt h) ne 1)
meas tran read_first find v(dout_b3) at=319.9n
meas tran read_second find v(dout_b3) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c3.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c3.q) at=327.9n
let errors = errors + ((read_first gt h) ne 0) + ((read_second gt h) ne 1)
let errors = errors + ((cell_first gt h) ne 0) + ((cell_second gt h) ne 1)
meas tran read_first find v(dout_b4) at=319.9n
meas tran read_second find v(dout_b4) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c4.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c4.q) at=327.9n
let errors = errors + ((read_first gt h) ne 0) + ((read_second gt h) ne 1)
let errors = errors + ((cell_first gt h) ne 0) + ((cell_second gt h) ne 1)
meas tran read_first find v(dout_b5) at=319.9n
meas tran read_second find v(dout_b5) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c5.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c5.q) at=327.9n
let errors = errors + ((read_first gt h) ne 0) + ((read_second gt h) ne 1)
let errors = errors + ((cell_first gt h) ne 0) + ((cell_second gt h) ne 1)
meas tran read_first find v(dout_b6) at=319.9n
meas tran read_second find v(dout_b6) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c6.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c6.q) at=327.9n
let errors = errors + ((read_first gt h) ne 1) + ((read_second gt h) ne 0)
let errors = errors + ((cell_first gt h) ne 1) + ((cell_second gt h) ne 0)
meas tran read_first find v(dout_b7) at=319.9n
meas tran read_second find v(dout_b7) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c7.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c7.q) at=327.9n
let errors = errors + ((read_first gt h) ne 1) + ((read_second gt h) ne 0)
let errors = errors + ((cell_first gt h) ne 1) + ((cell_second gt h) ne 0)
meas tran read_first find v(dout_b8) at=319.9n
meas tran read_second find v(dout_b8) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c8.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c8.q) at=327.9n
let errors = errors + ((read_first gt h) ne 1) + ((read_second gt h) ne 0)
let errors = errors + ((cell_first gt h) ne 1) + ((cell_second gt h) ne 0)
meas tran read_first find v(dout_b9) at=319.9n
meas tran read_second find v(dout_b9) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c9.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c9.q) at=327.9n
let errors = errors + ((read_first gt h) ne 0) + ((read_second gt h) ne 1)
let errors = errors + ((cell_first gt h) ne 0) + ((cell_second gt h) ne 1)
meas tran read_first find v(dout_b10) at=319.9n
meas tran read_second find v(dout_b10) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c10.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c10.q) at=327.9n
let errors = errors + ((read_first gt h) ne 1) + ((read_second gt h) ne 0)
let errors = errors + ((cell_first gt h) ne 1) + ((cell_second gt h) ne 0)
meas tran read_first find v(dout_b11) at=319.9n
meas tran read_second find v(dout_b11) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c11.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c11.q) at=327.9n
let errors = errors + ((read_first gt h) ne 0) + ((read_second gt h) ne 1)
let errors = errors + ((cell_first gt h) ne 0) + ((cell_second gt h) ne 1)
meas tran read_first find v(dout_b12) at=319.9n
meas tran read_second find v(dout_b12) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c12.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c12.q) at=327.9n
let errors = errors + ((read_first gt h) ne 0) + ((read_second gt h) ne 1)
let errors = errors + ((cell_first gt h) ne 0) + ((cell_second gt h) ne 1)
meas tran read_first find v(dout_b13) at=319.9n
meas tran read_second find v(dout_b13) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c13.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c13.q) at=327.9n
let errors = errors + ((read_first gt h) ne 1) + ((read_second gt h) ne 0)
let errors = errors + ((cell_first gt h) ne 1) + ((cell_second gt h) ne 0)
meas tran read_first find v(dout_b14) at=319.9n
meas tran read_second find v(dout_b14) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c14.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c14.q) at=327.9n
let errors = errors + ((read_first gt h) ne 0) + ((read_second gt h) ne 1)
let errors = errors + ((cell_first gt h) ne 0) + ((cell_second gt h) ne 1)
meas tran read_first find v(dout_b15) at=319.9n
meas tran read_second find v(dout_b15) at=327.9n
meas tran cell_first find v(xdut.xarray.xr5c15.q) at=327.9n
meas tran cell_second find v(xdut.xarray.xr10c15.q) at=327.9n
let errors = errors + ((read_first gt h) ne 1) + ((read_second gt h) ne 0)
let errors = errors + ((cell_first gt h) ne 1) + ((cell_second gt h) ne 0)

* vbn settles to 1% of its value at the release of reset
meas tran vbn_final find v(xdut.vbn) at=300n
let low = 0.99*vbn_final
meas tran vbn_settled when v(xdut.vbn)=$&low cross=last
let vbn_settle_ns = (vbn_settled - 100n)*1e9

echo "errors = $&errors"
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "vbn_final_v = $&vbn_final"
.endc

.end
