* Port B access time and timing events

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

.param period_ns=8
* The first edge comes half a cycle after the reset is released, and the reset is released
* 0.5 ns into the run, so the run starts start_ns ahead of the pattern's own time base.
.param start_ns={0.5*period_ns-0.5}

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
vtenth tenth 0 {vdd/10}
vperiod period 0 {period_ns}
vstart start 0 {start_ns}

* clock, edge e at (e+1) periods
vclk clk_in 0 pulse(0 {vdd} {(period_ns-start_ns)*1n-50p} 100p 100p {period_ns*0.5n-100p} {period_ns*1n})
xbuf_clk clk_in vss vss vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

* Sequence, inputs change at the falling edges:
* reset until edge 0; write row 0 with ones (edge 0) and row 1 with zeros (edge 1); read row 0
* (edge 2, every dout rises from its reset value) and row 1 (edge 3, every dout falls) while rows 2
* and 3 are written; edge 4 neither reads nor writes, so that both registered enables fall.
vrst rst_in 0 pwl(0 0 {(0.5*period_ns-start_ns)*1n} 0 {(0.5*period_ns-start_ns)*1n+100p} {vdd})
vwen wen_in 0 pwl(0 0 {(0.5*period_ns-start_ns)*1n} 0 {(0.5*period_ns-start_ns)*1n+100p} {vdd} {(4.5*period_ns-start_ns)*1n} {vdd}
+ {(4.5*period_ns-start_ns)*1n+100p} 0)
vren ren_in 0 pwl(0 0 {(2.5*period_ns-start_ns)*1n} 0 {(2.5*period_ns-start_ns)*1n+100p} {vdd} {(4.5*period_ns-start_ns)*1n} {vdd}
+ {(4.5*period_ns-start_ns)*1n+100p} 0)
* addr_a 0, 1, 2, 3 at edges 0 to 3
va0 a0_in 0 pwl(0 0 {(1.5*period_ns-start_ns)*1n} 0 {(1.5*period_ns-start_ns)*1n+100p} {vdd} {(2.5*period_ns-start_ns)*1n} {vdd}
+ {(2.5*period_ns-start_ns)*1n+100p} 0 {(3.5*period_ns-start_ns)*1n} 0 {(3.5*period_ns-start_ns)*1n+100p} {vdd})
va1 a1_in 0 pwl(0 0 {(2.5*period_ns-start_ns)*1n} 0 {(2.5*period_ns-start_ns)*1n+100p} {vdd})
va2 a2_in 0 0
va3 a3_in 0 0
* din ones at edges 0 and 2
vdin din_in 0 pwl(0 0 {(0.5*period_ns-start_ns)*1n} 0 {(0.5*period_ns-start_ns)*1n+100p} {vdd} {(1.5*period_ns-start_ns)*1n} {vdd}
+ {(1.5*period_ns-start_ns)*1n+100p} 0 {(2.5*period_ns-start_ns)*1n} 0 {(2.5*period_ns-start_ns)*1n+100p} {vdd}
+ {(3.5*period_ns-start_ns)*1n} {vdd} {(3.5*period_ns-start_ns)*1n+100p} 0)
* addr_b 1, 1, 0, 1 at edges 0 to 3
vb0 b0_in 0 pwl(0 {vdd} {(2.5*period_ns-start_ns)*1n} {vdd} {(2.5*period_ns-start_ns)*1n+100p} 0 {(3.5*period_ns-start_ns)*1n} 0
+ {(3.5*period_ns-start_ns)*1n+100p} {vdd})
vb1 b1_in 0 0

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
xbuf_b2 b1_in vss vss vdd_bench vdd_bench addr_b2 sky130_fd_sc_hd__buf_2
xbuf_b3 b1_in vss vss vdd_bench vdd_bench addr_b3 sky130_fd_sc_hd__buf_2
xbuf_d0 din_in vss vss vdd_bench vdd_bench din_a0 sky130_fd_sc_hd__buf_2
xbuf_d1 din_in vss vss vdd_bench vdd_bench din_a1 sky130_fd_sc_hd__buf_2
xbuf_d2 din_in vss vss vdd_bench vdd_bench din_a2 sky130_fd_sc_hd__buf_2
xbuf_d3 din_in vss vss vdd_bench vdd_bench din_a3 sky130_fd_sc_hd__buf_2
xbuf_d4 din_in vss vss vdd_bench vdd_bench din_a4 sky130_fd_sc_hd__buf_2
xbuf_d5 din_in vss vss vdd_bench vdd_bench din_a5 sky130_fd_sc_hd__buf_2
xbuf_d6 din_in vss vss vdd_bench vdd_bench din_a6 sky130_fd_sc_hd__buf_2
xbuf_d7 din_in vss vss vdd_bench vdd_bench din_a7 sky130_fd_sc_hd__buf_2
xbuf_d8 din_in vss vss vdd_bench vdd_bench din_a8 sky130_fd_sc_hd__buf_2
xbuf_d9 din_in vss vss vdd_bench vdd_bench din_a9 sky130_fd_sc_hd__buf_2
xbuf_d10 din_in vss vss vdd_bench vdd_bench din_a10 sky130_fd_sc_hd__buf_2
xbuf_d11 din_in vss vss vdd_bench vdd_bench din_a11 sky130_fd_sc_hd__buf_2
xbuf_d12 din_in vss vss vdd_bench vdd_bench din_a12 sky130_fd_sc_hd__buf_2
xbuf_d13 din_in vss vss vdd_bench vdd_bench din_a13 sky130_fd_sc_hd__buf_2
xbuf_d14 din_in vss vss vdd_bench vdd_bench din_a14 sky130_fd_sc_hd__buf_2
xbuf_d15 din_in vss vss vdd_bench vdd_bench din_a15 sky130_fd_sc_hd__buf_2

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

* A 50 ps step keeps each event within about 15 ps of a 25 ps step's, where 100 ps moved
* clock-to-data by 40 ps.
.tran 50p {(5*period_ns-start_ns)*1n+1.5n} 0 50p

.control
save v(clk) v(half) v(tenth) v(period) v(start) v(vdd) v(xdut.re) v(xdut.we) v(xdut.az) v(xdut.pre_b) v(xdut.sae)
+ v(xdut.wde) v(xdut.rwl_en) v(xdut.wwl_en) v(xdut.xtiming.dt1) v(xdut.b_low0) v(xdut.b_low1)
+ v(addr_b0) v(xdut.b_dlow0) v(xdut.b_dlow1)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.wwl1) v(xdut.wwl2)
+ v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7)
+ v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
+ v(xdut.rblb0) v(xdut.rblb1) v(xdut.rblb2) v(xdut.rblb3) v(xdut.rblb4) v(xdut.rblb5) v(xdut.rblb6) v(xdut.rblb7)
+ v(xdut.rblb8) v(xdut.rblb9) v(xdut.rblb10) v(xdut.rblb11) v(xdut.rblb12) v(xdut.rblb13) v(xdut.rblb14) v(xdut.rblb15)
+ v(dout_b0) v(dout_b1) v(dout_b2) v(dout_b3) v(dout_b4) v(dout_b5) v(dout_b6) v(dout_b7)
+ v(dout_b8) v(dout_b9) v(dout_b10) v(dout_b11) v(dout_b12) v(dout_b13) v(dout_b14) v(dout_b15)
run

let h = v(half)[0]
let h10 = v(tenth)[0]
let tp = v(period)[0]*1e-9
let t0 = v(start)[0]*1e-9
let supply = v(vdd)[0]

* reads at edge 2 (every dout rises) and at edge 3 (every dout falls), the latest of each event
let c2d = 0
let t_reg = 0
let t_az_fall = 0
let t_pre_rise = 0
let t_rwl_en = 0
let t_rwl_en_off = 0
let t_rwl = 0
let t_rwl10 = 0
let t_sae = 0
let az_margin = 1
let pre_margin = 1
let enable_margin = 1
let split = 10
let peak = 10
foreach edge 2 3
  let from = ($edge + 0.75)*tp - t0
  let to = ($edge + 1.75)*tp - t0
  if $edge = 2
    set row = 0
    set sense = rise
    set old = 1
  else
    set row = 1
    set sense = fall
    set old = 0
  end
  meas tran line_new trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.b_low$row) val=$&h td=$&from rise=1
  meas tran line_old trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.b_low$old) val=$&h td=$&from fall=1
  meas tran az trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.az) val=$&h td=$&from fall=1
  meas tran pre trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.pre_b) val=$&h td=$&from rise=1
  meas tran rwl_en trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.rwl_en) val=$&h td=$&from rise=1
  meas tran rwl trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.rwl$row) val=$&h td=$&from rise=1
  meas tran rwl10 trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.rwl$row) val=$&h10 td=$&from rise=1
  meas tran sae trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.sae) val=$&h td=$&from rise=1
  meas tran rwl_en_off trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.rwl_en) val=$&h td=$&from fall=1
  meas tran rwl_peak max v(xdut.rwl$row) from=$&from to=$&to
  let reg = line_new + (line_old - line_new)*(line_old gt line_new)
  let t_reg = t_reg + (reg - t_reg)*(reg gt t_reg)
  let t_az_fall = t_az_fall + (az - t_az_fall)*(az gt t_az_fall)
  let t_pre_rise = t_pre_rise + (pre - t_pre_rise)*(pre gt t_pre_rise)
  let t_rwl_en = t_rwl_en + (rwl_en - t_rwl_en)*(rwl_en gt t_rwl_en)
  let t_rwl = t_rwl + (rwl - t_rwl)*(rwl gt t_rwl)
  let t_rwl_en_off = t_rwl_en_off + (rwl_en_off - t_rwl_en_off)*(rwl_en_off gt t_rwl_en_off)
  let t_rwl10 = t_rwl10 + (rwl10 - t_rwl10)*(rwl10 gt t_rwl10)
  let t_sae = t_sae + (sae - t_sae)*(sae gt t_sae)
  let peak = peak + (rwl_peak - peak)*(rwl_peak lt peak)
  let margin = rwl10 - az
  let az_margin = az_margin + (margin - az_margin)*(margin lt az_margin)
  let margin = rwl10 - pre
  let pre_margin = pre_margin + (margin - pre_margin)*(margin lt pre_margin)
  let margin = rwl_en - az
  let enable_margin = enable_margin + (margin - enable_margin)*(margin lt enable_margin)
  let margin = rwl_en - pre
  let enable_margin = enable_margin + (margin - enable_margin)*(margin lt enable_margin)
  meas tran t_sense when v(xdut.sae)=$&h td=$&from rise=1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran vt find v(xdut.rbl$bit) at=$&t_sense
    meas tran vc find v(xdut.rblb$bit) at=$&t_sense
    let bit_split = abs(vt - vc)
    let split = split + (bit_split - split)*(bit_split lt split)
    meas tran dout trig v(clk) val=$&h td=$&from rise=1 targ v(dout_b$bit) val=$&h td=$&from $sense=1
    let c2d = c2d + (dout - c2d)*(dout gt c2d)
  end
end

* lead of each gate's inputs on the gate
* read and write gates: the registered enable against the delayed clock, rising (re at edge 2, we at
* edge 0) and falling (both at edge 4); row gates: the old row's line falling and the new row's rising
* against rwl_en, at edges 2 and 3
let lead = 1
foreach gate 1 2 3 4
  set node = re
  set sense = rise
  let from = 2.75*tp - t0
  if $gate = 2
    set sense = fall
    let from = 4.75*tp - t0
  end
  if $gate = 3
    set node = we
    let from = 0.75*tp - t0
  end
  if $gate = 4
    set node = we
    set sense = fall
    let from = 4.75*tp - t0
  end
  meas tran input_at when v(xdut.$node)=$&h td=$&from $sense=1
  meas tran gate_at when v(xdut.xtiming.dt1)=$&h td=$&from rise=1
  let margin = gate_at - input_at
  let lead = lead + (margin - lead)*(margin lt lead)
end
let lead_enables = lead
foreach edge 2 3
  let from = ($edge + 0.75)*tp - t0
  if $edge = 2
    set new = 0
    set old = 1
  else
    set new = 1
    set old = 0
  end
  meas tran line_new when v(xdut.b_low$new)=$&h td=$&from rise=1
  meas tran line_old when v(xdut.b_low$old)=$&h td=$&from fall=1
  meas tran gate_at when v(xdut.rwl_en)=$&h td=$&from rise=1
  let margin = gate_at - line_new
  let lead = lead + (margin - lead)*(margin lt lead)
  let margin = gate_at - line_old
  let lead = lead + (margin - lead)*(margin lt lead)
end

* port B's predecoder, from addr_b0 changing at the falling edges before edges 2 and 3 to the
* predecoded lines at the access register's inputs
let predecode = 0
foreach edge 2 3
  let from = ($edge + 0.4)*tp - t0
  if $edge = 2
    set new = 0
    set old = 1
    set sense = fall
  else
    set new = 1
    set old = 0
    set sense = rise
  end
  meas tran pin_at when v(addr_b0)=$&h td=$&from $sense=1
  meas tran line_new when v(xdut.b_dlow$new)=$&h td=$&from rise=1
  meas tran line_old when v(xdut.b_dlow$old)=$&h td=$&from fall=1
  let late = line_new + (line_old - line_new)*(line_old gt line_new)
  let predecode = predecode + (late - pin_at - predecode)*((late - pin_at) gt predecode)
end

* writes at edge 1 (no read) and edge 2 (with a read): the data's lead on the wordline, and the
* earliest rise of either write gate, which bounds ctrl's address and data outputs
let data_lead = 1
let write_gate = 10
foreach edge 1 2
  let from = ($edge + 0.75)*tp - t0
  let after = ($edge + 1)*tp - t0
  meas tran wde_at trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.wde) val=$&h td=$&after rise=1
  meas tran wwl_at trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.wwl$edge) val=$&h td=$&after rise=1
  meas tran wwl_en_at trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.wwl_en) val=$&h td=$&after rise=1
  let margin = wwl_at - wde_at
  let data_lead = data_lead + (margin - data_lead)*(margin lt data_lead)
  let write_gate = write_gate + (wde_at - write_gate)*(wde_at lt write_gate)
  let write_gate = write_gate + (wwl_en_at - write_gate)*(wwl_en_at lt write_gate)
end

* write events of edge 2, row 2, and the end of its read
let from = 2.75*tp - t0
let after = 3*tp - t0
meas tran wde_rise trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.wde) val=$&h td=$&after rise=1
meas tran wwl_rise trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.wwl2) val=$&h td=$&after rise=1
meas tran wwl_fall trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.wwl2) val=$&h td=$&after fall=1
meas tran wde_fall trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.wde) val=$&h td=$&after fall=1
meas tran rwl_fall trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.rwl0) val=$&h td=$&after fall=1
meas tran sae_fall trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.sae) val=$&h td=$&after fall=1
meas tran pre_fall trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.pre_b) val=$&h td=$&after fall=1
meas tran az_rise trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.az) val=$&h td=$&after rise=1
meas tran reg trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.re) val=$&h td=$&from rise=1
meas tran gate trig v(clk) val=$&h td=$&from rise=1 targ v(xdut.xtiming.dt1) val=$&h td=$&from rise=1

* report in ns
let points = length(time)
echo "time_points = $&points"
let ns = 1e9
let v1 = c2d*ns
echo "clock_to_data_ns = $&v1"
let v1 = reg*ns
echo "t_re_ns = $&v1"
let v1 = gate*ns
echo "t_gate_ns = $&v1"
let v1 = t_reg*ns
echo "t_reg_ns = $&v1"
let v1 = t_az_fall*ns
echo "t_az_fall_ns = $&v1"
let v1 = t_pre_rise*ns
echo "t_pre_rise_ns = $&v1"
let v1 = t_rwl_en*ns
echo "t_rwl_en_ns = $&v1"
let v1 = t_rwl_en_off*ns
echo "t_rwl_en_fall_ns = $&v1"
let v1 = t_rwl10*ns
echo "t_rwl10_ns = $&v1"
let v1 = t_rwl*ns
echo "t_rwl_ns = $&v1"
let v1 = t_sae*ns
echo "t_sae_ns = $&v1"
let v1 = c2d*ns
echo "t_dout_ns = $&v1"
let v1 = rwl_fall*ns
echo "t_rwl_fall_ns = $&v1"
let v1 = sae_fall*ns
echo "t_sae_fall_ns = $&v1"
let v1 = pre_fall*ns
echo "t_pre_fall_ns = $&v1"
let v1 = az_rise*ns
echo "t_az_rise_ns = $&v1"
let v1 = wde_rise*ns
echo "t_wde_rise_ns = $&v1"
let v1 = wwl_rise*ns
echo "t_wwl_rise_ns = $&v1"
let v1 = wwl_fall*ns
echo "t_wwl_fall_ns = $&v1"
let v1 = wde_fall*ns
echo "t_wde_fall_ns = $&v1"
let v1 = (wde_rise - sae_fall)*ns
echo "write_after_sense_ns = $&v1"
let v1 = (wde_fall - wwl_fall)*ns
echo "wordline_before_data_end_ns = $&v1"

* clock-to-data budget terms, from the latest of each event over both reads
let v1 = t_reg*ns
echo "term_clock_to_register_ns = $&v1"
let v1 = (t_rwl - t_reg)*ns
echo "term_register_to_rwl_ns = $&v1"
let v1 = (t_sae - t_rwl)*ns
echo "term_rwl_to_sae_ns = $&v1"
let v1 = (c2d - t_sae)*ns
echo "term_sae_to_dout_ns = $&v1"
let v1 = split*1000
echo "split_at_sae_mv = $&v1"
let v1 = peak/supply
echo "rwl_peak_ratio = $&v1"

* margins and leads
let v1 = az_margin*ns
echo "az_margin_ns = $&v1"
let v1 = pre_margin*ns
echo "pre_margin_ns = $&v1"
let v1 = enable_margin*ns
echo "wordline_after_autozero_ns = $&v1"
let v1 = lead_enables*ns
echo "enable_lead_ns = $&v1"
let v1 = lead*ns
echo "register_lead_ns = $&v1"
let v1 = data_lead*ns
echo "write_data_to_wordline_ns = $&v1"
let v1 = write_gate*ns
echo "write_gate_ns = $&v1"
let v1 = predecode*ns
echo "addr_b_predecode_ns = $&v1"
.endc

.end
