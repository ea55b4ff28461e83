* Smallest split resolved by the read column on a 16-cell bitline pair

.include ../spice/bitcell.spice
.include ../spice/precharge.spice
.include ../spice/sense_amp.spice
.include ../spice/read_column.spice
.include ../spice/sense_bias.spice
.include ../spice/timing_gen.spice
.include ../spice/access_register.spice
.include ../spice/row_driver.spice

* search state, changed between runs
.param data=1 share=0
.param period_ns=8

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
ireference vdd ibias 10u

* clock: a full-swing read at the first edge (0.5 ns), the measured read one period later
vclk_in clk_in 0 pulse(0 {vdd} 0.45n 100p 100p {period_ns*0.5n-100p} {period_ns*1n} 2)
vrst_in rst_in 0 pwl(0 0 0.02n 0 0.1n {vdd})
vren_in ren_in 0 {vdd}
vlow_in low_in 0 0
xbuf_clk clk_in vss vss vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
* a clock buffer releases the registers well ahead of the first edge at ss
xbuf_rst rst_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__clkbuf_4
xbuf_ren ren_in vss vss vdd_bench vdd_bench ren_b sky130_fd_sc_hd__buf_2
xbuf_select ren_in vss vss vdd_bench vdd_bench select sky130_fd_sc_hd__buf_2
xbuf_low low_in vss vss vdd_bench vdd_bench low sky130_fd_sc_hd__buf_2

* access register on row 0, timing generator and row driver as in the macro
xaccess clk rst_n select low low low select low low low ren_b low
+ clk_buf low0 low1 low2 low3 high0 high1 high2 high3 re we vdd vss access_register
xtiming clk_buf re we rst_n pre_b az azb rwl_en sae wde wwl_en vdd vss timing_gen
xrow low0 low1 low2 low3 high0 high1 high2 high3 rwl_en rwl rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss row_driver

* estimated loads of the macro
* clock pin: 20 um to each clock buffer and ctrl's clock buffer input; buffered clock, enables and
* predecoded lines: 20 um between blocks; wordline enable: 30 um to the row driver
cclk clk vss 10f
cclk_buf clk_buf vss 4f
cre re vss 4f
cwe we vss 4f
clow0 low0 vss 4f
clow1 low1 vss 4f
clow2 low2 vss 4f
clow3 low3 vss 4f
chigh0 high0 vss 4f
chigh1 high1 vss 4f
chigh2 high2 vss 4f
chigh3 high3 vss 4f
crwl_en rwl_en vss 6f
* the other 15 columns' gate load and the wire each drawn column holds, and 20 um from the
* timing generator: pre_b 4.35 + 1.2 fF a column (three PMOS), az 2.9 + 1.6 fF (two dummies),
* azb 5.7 + 1.6 fF (two switches), sae 7.0 + 4.1 fF (latch tail and four reset gates)
cpre_b pre_b vss 88f
caz az vss 71f
cazb azb vss 114f
csae sae vss 171f
* wordline: the row's other 15 drawn cells
.include row_wordline.inc
* read data wire to the output flop, and its D pin
cdout dout vss 12f

* column under test, write port idle
xcolumn rbl rblb pre_b az azb sae rst_n dout vbn vdd vss read_column
xbias ibias vbn vdd vss sense_bias

* bitline pair: the selected cell, and 15 holding the opposite bit
xcell0 vss rwl vdd vdd cell_t cell_c vdd vss bitcell
vsense_t rbl cell_t 0
vsense_c rblb cell_c 0
xcell1 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell2 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell3 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell4 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell5 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell6 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell7 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell8 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell9 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell10 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell11 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell12 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell13 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell14 vss vss vdd vdd rbl rblb vdd vss bitcell
xcell15 vss vss vdd vdd rbl rblb vdd vss bitcell

* split current: from halfway through the first cycle, a share of the selected cell's read
* current is fed back into the falling bitline, so that the split keeps the cell's time course
* and the first read swings fully
vgate gate 0 pwl(0 0 {period_ns*0.5n} 0 {period_ns*0.5n+100p} 1)
bsplit_t vss rbl i = {min(share,1)*(1-data)} * i(vsense_t) * v(gate)
bsplit_c vss rblb i = {min(share,1)*data} * i(vsense_c) * v(gate)
* past a whole share, the excess pulls the other bitline down instead, which keeps both
* sources away from the positive feedback of lifting a bitline above vdd
breverse_t rblb vss i = {max(share-1,0)*(1-data)} * i(vsense_t) * v(gate)
breverse_c rbl vss i = {max(share-1,0)*data} * i(vsense_c) * v(gate)

* auxiliary gates start away from their settled value
.ic v(xcolumn.xsense.auxp)={vdd-0.53} v(xcolumn.xsense.auxn)={vdd-0.57}
.ic v(xcell0.q)={data*vdd} v(xcell0.qb)={(1-data)*vdd}
.ic v(xcell1.q)={(1-data)*vdd} v(xcell1.qb)={data*vdd}
.ic v(xcell2.q)={(1-data)*vdd} v(xcell2.qb)={data*vdd}
.ic v(xcell3.q)={(1-data)*vdd} v(xcell3.qb)={data*vdd}
.ic v(xcell4.q)={(1-data)*vdd} v(xcell4.qb)={data*vdd}
.ic v(xcell5.q)={(1-data)*vdd} v(xcell5.qb)={data*vdd}
.ic v(xcell6.q)={(1-data)*vdd} v(xcell6.qb)={data*vdd}
.ic v(xcell7.q)={(1-data)*vdd} v(xcell7.qb)={data*vdd}
.ic v(xcell8.q)={(1-data)*vdd} v(xcell8.qb)={data*vdd}
.ic v(xcell9.q)={(1-data)*vdd} v(xcell9.qb)={data*vdd}
.ic v(xcell10.q)={(1-data)*vdd} v(xcell10.qb)={data*vdd}
.ic v(xcell11.q)={(1-data)*vdd} v(xcell11.qb)={data*vdd}
.ic v(xcell12.q)={(1-data)*vdd} v(xcell12.qb)={data*vdd}
.ic v(xcell13.q)={(1-data)*vdd} v(xcell13.qb)={data*vdd}
.ic v(xcell14.q)={(1-data)*vdd} v(xcell14.qb)={data*vdd}
.ic v(xcell15.q)={(1-data)*vdd} v(xcell15.qb)={data*vdd}

.csparam second_edge={0.5e-9+period_ns*1e-9}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rbl) v(rblb) v(sae) v(dout)

* search settings
let nsteps = 8
* The figure is the bracket's correct end, so a wider bracket can only raise it
let narrow = 4e-3
let expand = 4e-3
let tsecond = second_edge
* dout_b follows the edge within about 3.2 ns at ss (clock_to_data); 4 ns leaves a slow decision
* 0.8 ns more, and each step runs 7% shorter
let tdecide = second_edge + 4e-9
let tstop = second_edge + 4.2e-9

* results and search state, kept outside the plots of the runs
let need0 = 0
let need1 = 0
let full_sum = 0
let found = 0
let m_full = 0
let m_one = 0
let target = 0
let snext = 0

let pol = 0
while pol < 2
  let datum = 1 - pol
  alterparam data = $&datum

  * bracket in margin, the split at sae in the direction of the stored bit
  let have_hi = 0
  let have_lo = 0
  let m_hi = 0
  let m_lo = 0
  let s_hi = 0
  let s_lo = 0
  let widen = 0
  let step = 0
  while step < nsteps
    * choose the next share of the cell current, starting from no split at all
    if have_hi = 0
      if have_lo = 1
        let target = m_lo + expand * 2^widen
        let widen = widen + 1
      else
        let target = 0
      end
    else
      if have_lo = 0
        let target = m_hi - expand * 2^widen
        let widen = widen + 1
      else
        let target = (m_hi + m_lo) / 2
      end
    end
    * between bracket ends, interpolate; before that, follow the line through the full-swing
    * read (share 0) and the first step (share 1)
    let snext = 1
    if step > 0
      let snext = (target - m_full) / (m_one - m_full)
    end
    if have_hi = 1
      if have_lo = 1
        let snext = s_hi + (target - m_hi) * (s_lo - s_hi) / (m_lo - m_hi)
      end
    end

    alterparam share = $&snext
    reset
    tran 2p $&tstop 0 100p
    let vhalf = v(vdd)[0] / 2
    let split = v(rbl) - v(rblb)
    meas tran split_first find split when v(sae)=$&vhalf rise=1
    meas tran split_sae find split when v(sae)=$&vhalf rise=1 td=$&tsecond
    meas tran dout_end find v(dout) at=$&tdecide

    * margin is positive when the split favours the stored bit
    let margin = split_sae * (2 * datum - 1)
    if step = 0
      let m_full = split_first * (2 * datum - 1)
      let m_one = margin
      let full_sum = full_sum + m_full / 2
    end
    let correct = 0
    if dout_end > vhalf
      if datum = 1
        let correct = 1
      end
    else
      if datum = 0
        let correct = 1
      end
    end
    echo "step data=$&datum share=$&snext margin=$&margin correct=$&correct"

    if correct = 1
      if have_hi = 0
        let have_hi = 1
        let m_hi = margin + 1
      end
      if margin < m_hi
        let m_hi = margin
        let s_hi = snext
      end
    else
      if have_lo = 0
        let have_lo = 1
        let m_lo = margin - 1
      end
      if margin > m_lo
        let m_lo = margin
        let s_lo = snext
      end
    end
    let step = step + 1

    * stop once the bracket is narrow
    if have_hi + have_lo = 2
      if abs(m_hi - m_lo) < narrow
        let step = nsteps
      end
    end
  end

  * smallest margin read correctly, with its bracket
  if have_hi + have_lo = 2
    let found = found + 1
    echo "threshold data=$&datum bracket=$&m_lo,$&m_hi"
    if pol = 0
      let need1 = m_hi
    else
      let need0 = m_hi
    end
  end
  let pol = pol + 1
end

* a search that never bracketed its flip prints no figure
let split_at_sae_mv = 1000 * full_sum
echo "split_at_sae_mv = $&split_at_sae_mv"
if found = 2
  let min_split_mv = 1000 * max(need0, need1)
  echo "min_split_mv = $&min_split_mv"
end
.endc

.end
