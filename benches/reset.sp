* Reset in the middle of a write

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

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
ireference vdd ibias 10u

* constants for the measurements
vhalf half 0 {vdd/2}

* clock, edge e at 8(e+1) ns
vclk clk_in 0 pulse(0 {vdd} {8n-50p} 100p 100p {4n-100p} 8n 7)
xbuf_clk clk_in vss vss vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

* Sequence, inputs change at the falling edges:
* write row 0 with 0xa5c3 (edge 0), write row 7 with 0x5a3c and read row 0 (edge 1), start a write of
* 0xffff to row 7 (edge 2), read row 0 (edge 5) and row 7 (edge 6).
* Reset falls inside the write wordline pulse of edge 2 and rises at 44 ns. The pulse lies between
* 2.7 and 5.1 ns after the edge over the corners, and ss and fs share their supply and temperature,
* so the pulse itself starts the reset: once wwl7 has passed half of vdd after 24 ns, 1 mA charges
* 1 pF, and reset falls as that node passes 0.1 to 0.2 V.
bstart 0 started i = {1m} * (v(xdut.wwl7) > {0.5*vdd} ? 1 : 0) * (time > 24n ? 1 : 0) * (time < 40n ? 1 : 0)
cstarted started 0 1p
brst rst_in 0 v = {vdd} * min(max((time - 4n)/100p, 0), 1)
+ * (1 - min(max((v(started) - 0.1)/0.1, 0), 1) * (1 - min(max((time - 44n)/100p, 0), 1)))
vwen wen_in 0 pwl(0 0 4n 0 4.1n {vdd} 28n {vdd} 28.1n 0)
vren ren_in 0 pwl(0 0 12n 0 12.1n {vdd} 20n {vdd} 20.1n 0 44n 0 44.1n {vdd} 60n {vdd} 60.1n 0)
va0 a0_in 0 pwl(0 0 12n 0 12.1n {vdd} 28n {vdd} 28.1n 0)
va1 a1_in 0 pwl(0 0 12n 0 12.1n {vdd} 28n {vdd} 28.1n 0)
va2 a2_in 0 pwl(0 0 12n 0 12.1n {vdd} 28n {vdd} 28.1n 0)
va3 a3_in 0 0
vb0 b0_in 0 pwl(0 0 52n 0 52.1n {vdd})
vb1 b1_in 0 pwl(0 0 52n 0 52.1n {vdd})
vb2 b2_in 0 pwl(0 0 52n 0 52.1n {vdd})
vb3 b3_in 0 0
* the bits of 0xa5c3 take din_word, the others its complement
vdin_word din_word 0 pwl(0 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n 0 20n 0 20.1n {vdd} 28n {vdd} 28.1n 0)
vdin_complement din_complement 0 pwl(0 0 12n 0 12.1n {vdd} 28n {vdd} 28.1n 0)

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

.tran 0.1n 62n 0 0.5n

.control
save v(half) v(rst_n) v(xdut.wwl7) v(dout_b0) v(dout_b1) v(dout_b2) v(dout_b3) v(dout_b4) v(dout_b5) v(dout_b6) v(dout_b7) v(dout_b8) v(dout_b9) v(dout_b10) v(dout_b11) v(dout_b12) v(dout_b13) v(dout_b14) v(dout_b15)
+ v(xdut.xarray.xr0c0.q) v(xdut.xarray.xr0c1.q) v(xdut.xarray.xr0c2.q) v(xdut.xarray.xr0c3.q) v(xdut.xarray.xr0c4.q) v(xdut.xarray.xr0c5.q) v(xdut.xarray.xr0c6.q) v(xdut.xarray.xr0c7.q) v(xdut.xarray.xr0c8.q) v(xdut.xarray.xr0c9.q) v(xdut.xarray.xr0c10.q) v(xdut.xarray.xr0c11.q) v(xdut.xarray.xr0c12.q) v(xdut.xarray.xr0c13.q) v(xdut.xarray.xr0c14.q) v(xdut.xarray.xr0c15.q)
run
meas tran h find v(half) at=60n

* dout must read 0 during reset
let reset_errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran held_a find v(dout_b$bit) at=31.9n
  meas tran held_b find v(dout_b$bit) at=39.9n
  meas tran held_c find v(dout_b$bit) at=43.9n
  let reset_errors = reset_errors + (held_a gt h) + (held_b gt h) + (held_c gt h)
end

* row 0 must keep 0xa5c3, read back and in its cells
meas tran read find v(dout_b0) at=55.9n
meas tran cell find v(xdut.xarray.xr0c0.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 1) + ((cell gt h) ne 1)
meas tran read find v(dout_b1) at=55.9n
meas tran cell find v(xdut.xarray.xr0c1.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 1) + ((cell gt h) ne 1)
meas tran read find v(dout_b2) at=55.9n
meas tran cell find v(xdut.xarray.xr0c2.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 0) + ((cell gt h) ne 0)
meas tran read find v(dout_b3) at=55.9n
meas tran cell find v(xdut.xarray.xr0c3.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 0) + ((cell gt h) ne 0)
meas tran read find v(dout_b4) at=55.9n
meas tran cell find v(xdut.xarray.xr0c4.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 0) + ((cell gt h) ne 0)
meas tran read find v(dout_b5) at=55.9n
meas tran cell find v(xdut.xarray.xr0c5.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 0) + ((cell gt h) ne 0)
meas tran read find v(dout_b6) at=55.9n
meas tran cell find v(xdut.xarray.xr0c6.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 1) + ((cell gt h) ne 1)
meas tran read find v(dout_b7) at=55.9n
meas tran cell find v(xdut.xarray.xr0c7.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 1) + ((cell gt h) ne 1)
meas tran read find v(dout_b8) at=55.9n
meas tran cell find v(xdut.xarray.xr0c8.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 1) + ((cell gt h) ne 1)
meas tran read find v(dout_b9) at=55.9n
meas tran cell find v(xdut.xarray.xr0c9.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 0) + ((cell gt h) ne 0)
meas tran read find v(dout_b10) at=55.9n
meas tran cell find v(xdut.xarray.xr0c10.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 1) + ((cell gt h) ne 1)
meas tran read find v(dout_b11) at=55.9n
meas tran cell find v(xdut.xarray.xr0c11.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 0) + ((cell gt h) ne 0)
meas tran read find v(dout_b12) at=55.9n
meas tran cell find v(xdut.xarray.xr0c12.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 0) + ((cell gt h) ne 0)
meas tran read find v(dout_b13) at=55.9n
meas tran cell find v(xdut.xarray.xr0c13.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 1) + ((cell gt h) ne 1)
meas tran read find v(dout_b14) at=55.9n
meas tran cell find v(xdut.xarray.xr0c14.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 0) + ((cell gt h) ne 0)
meas tran read find v(dout_b15) at=55.9n
meas tran cell find v(xdut.xarray.xr0c15.q) at=61.9n
let reset_errors = reset_errors + ((read gt h) ne 1) + ((cell gt h) ne 1)

* where reset fell in the wordline pulse
meas tran wwl_rise when v(xdut.wwl7)=$&h rise=2
meas tran reset_fall when v(rst_n)=$&h fall=1
meas tran wwl_at_reset find v(xdut.wwl7) when v(rst_n)=$&h fall=1
let reset_after_wwl_ns = (reset_fall - wwl_rise)*1e9
let wwl_at_reset = wwl_at_reset/(2*h)
* a reset that misses the pulse does not cut the write it is meant to cut, so it counts as an error
let reset_errors = reset_errors + (wwl_at_reset lt 0.5)

echo "reset_errors = $&reset_errors"
echo "reset_after_wwl_ns = $&reset_after_wwl_ns"
echo "wwl_at_reset_fraction = $&wwl_at_reset"
.endc

.end
