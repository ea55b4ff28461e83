* Sense amplifier input offset with a real bitcell, timed by the timing generator

.include ../spice/bitcell.spice
.include ../spice/precharge.spice
.include ../spice/sense_amp.spice
.include ../spice/sense_bias.spice
.include ../spice/timing_gen.spice
.include ../spice/access_register.spice
.include ../spice/row_driver.spice

* search state, changed between runs; before=1 adds the search without auto-zero
.param data=1 autozero=1 rtie=1e15 vtie=1.2 before=0
.param period_ns=8

* Most runs reach their operating point only by gmin stepping, after a plain Newton attempt of
* about 100 iterations fails; skip that attempt
.option noopiter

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
xtiming clk_buf re we rst_n pre_b az_tg azb_tg rwl_en sae wde wwl_en vdd vss timing_gen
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
caz az_tg vss 71f
cazb azb_tg vss 114f
csae sae vss 171f
* wordline: the row's other 15 drawn cells
.include row_wordline.inc
* 15 unselected drawn cells: 0.64 fF of wire and about 0.35 fF of junction each
cbl rbl vss 15f
cblb rblb vss 15f
* read data wire to the output flop, and its D pin
cdout dout vss 12f

* the sense amplifier takes az and azb from the timing generator; without auto-zero, from
* bench buffers that hold the switches open
vhold_in hold_in 0 {vdd}
xbuf_hold_azb hold_in vss vss vdd_bench vdd_bench azb_hold sky130_fd_sc_hd__buf_2
xbuf_hold_az low_in vss vss vdd_bench vdd_bench az_hold sky130_fd_sc_hd__buf_2
rselect_az az_tg az {1+1e12*(1-autozero)}
rselect_azb azb_tg azb {1+1e12*(1-autozero)}
rhold_az az_hold az {1+1e12*autozero}
rhold_azb azb_hold azb {1+1e12*autozero}

* column under test, write port idle
xcell vss rwl vdd vdd cell_t cell_c vdd vss bitcell
vsense_t rbl cell_t 0
vsense_c rblb cell_c 0
xpre pre_b rbl rblb vdd precharge
xsa rbl rblb az azb sae rst_n dout vbn vdd vss sense_amp
xbias ibias vbn vdd vss sense_bias

* split current: from halfway through the first cycle, a share of the cell's own read current
* is fed back into the falling bitline, so that the split keeps the cell's time course and the
* first read swings fully
vgate gate 0 pwl(0 0 {period_ns*0.5n} 0 {period_ns*0.5n+100p} 1)
* The cell current is sensed as a voltage (1 V per mA) into linear sources whose gains the search
* sets with alter, so a step needs no reset. A share node inside the product instead sent the
* operating point to a false state with the bitlines at hundreds of volts.
bcurrent_t current_t 0 v = 1000 * i(vsense_t) * v(gate)
bcurrent_c current_c 0 v = 1000 * i(vsense_c) * v(gate)
gsplit_t vss rbl current_t 0 0
gsplit_c vss rblb current_c 0 0
* past a whole share, the excess pulls the other bitline down instead, which keeps both
* sources away from the positive feedback of lifting a bitline above vdd
greverse_t rblb vss current_t 0 0
greverse_c rbl vss current_c 0 0

* wire loads inside the sense amplifier, from the extracted read column
.include sense_amp_wires.inc
* the drawn column's own wire on the read bitlines
cwire_rbl rbl vss 7.68f
cwire_rblb rblb vss 7.61f

* auxiliary gates start away from their settled value
.ic v(xsa.auxp)={vdd-0.53} v(xsa.auxn)={vdd-0.57}
.ic v(xcell.q)={data*vdd} v(xcell.qb)={(1-data)*vdd}

* offset without auto-zero: both auxiliary gates tied to one source at the outputs' common mode
vtie tie 0 {vtie}
rtie_p xsa.auxp tie {rtie}
rtie_n xsa.auxn tie {rtie}

.csparam measure_before={before}
.csparam second_edge={0.5e-9+period_ns*1e-9}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rbl) v(rblb) v(rwl) v(sae) v(dout) v(az_tg) v(azb_tg) v(xsa.xcore.outp) v(xsa.xcore.outn)
save v(xsa.xcore.set) v(xsa.xcore.clear)

* search settings
let nsteps = 12
* A 3 mV bracket adds at most 1.5 mV to a sample's offset, about 0.6 mV of sigma in quadrature,
* and saves a quarter of the search's runs against a 1 mV bracket
let narrow = 3e-3
* Steps of 2.7 mV close the bracket on the step that crosses the threshold. After four of them
* they double, so that a far threshold is still reached.
let expand = 2.7e-3
* reads lean about 1 mV toward the stored bit in each polarity at tt, ff and sf
let lean = 1e-3
let tsecond = second_edge
* dout_b follows the edge within about 3.2 ns at ss (clock_to_data); 4 ns leaves a slow decision
* 0.8 ns more, and each step runs 7% shorter
let tdecide = second_edge + 4e-9
let tstop = second_edge + 4.2e-9
let taz = second_edge - 0.1e-9
let gain_window = 30e-3

* results and search state, kept outside the plots of the runs
let result0 = 0
let result1 = 0
let result2 = 0
let result3 = 0
let cm0 = 0
let cm1 = 0
let full_sum = 0
let gain_n = 0
let gain_x = 0
let gain_y = 0
let gain_xx = 0
let gain_xy = 0
let gain_sxx = 0
let gain_sxy = 0
let sae_after_wl_ns = 0
let azb_to_az_ns = 0
let held_mv = 0
let released_mv = 0
let found0 = 0
let found1 = 0
let widest0 = 0
let widest1 = 0
let voided = 0
let m_full = 0
let target = 0
let snext = 0
let slope = 0
let s_last = 0
let m_last = 0
let m_one = 0
let start_known = 0
let start_margin = 0
let stride = expand
let dead_zone = 0

let modes = 0
while modes < 1 + measure_before
  if modes = 1
    alterparam autozero = 0
    alterparam rtie = 1
    alterparam vtie = $&cm0
  end
  let start_known = 0
  let pol = 0
  while pol < 2
    let datum = 1 - pol

    * the stored bit is an .ic, so a new polarity or mode needs a reset; the deck holds data=1
    if pol + modes > 0
      alterparam data = $&datum
      reset
    end

    * bracket in margin, the split at sae in the direction of the stored bit
    let have_hi = 0
    let have_lo = 0
    let m_hi = 0
    let m_lo = 0
    let s_hi = 0
    let s_lo = 0
    let widen = 0
    let stride = expand
    let step = 0
    while step < nsteps
      * choose the next margin and the share of the cell current for it
      if step = 0
        * the first polarity starts from no split at all, the second near the first one's
        * threshold
        let snext = 1
        if start_known = 1
          let target = start_margin
          let snext = 1 + (target - m_one) / slope
        end
      else
        if have_hi + have_lo = 2
          * between bracket ends, interpolate
          let target = (m_hi + m_lo) / 2
          let snext = s_hi + (target - m_hi) * (s_lo - s_hi) / (m_lo - m_hi)
        else
          * beyond the near end, follow the local line of margin against share
          let reach = stride
          if widen > 3
            let reach = stride * 2^(widen - 3)
          end
          let widen = widen + 1
          if have_hi = 1
            let target = m_hi - reach
            let snext = s_hi + (target - m_hi) / slope
          else
            let target = m_lo + reach
            let snext = s_lo + (target - m_lo) / slope
          end
        end
      end

      * set the share, and past a whole share the excess on the other bitline
      let forward = snext * 1e-3
      let excess = 0
      if snext > 1
        let forward = 1e-3
        let excess = (snext - 1) * 1e-3
      end
      let gain_split_t = forward * (1 - datum)
      let gain_split_c = forward * datum
      let gain_reverse_t = excess * (1 - datum)
      let gain_reverse_c = excess * datum
      alter gsplit_t gain = $&gain_split_t
      alter gsplit_c gain = $&gain_split_c
      alter greverse_t gain = $&gain_reverse_t
      alter greverse_c gain = $&gain_reverse_c
      tran 2p $&tstop 0 100p
      let vhalf = v(vdd)[0] / 2
      let split = v(rbl) - v(rblb)
      let vdiff = v(xsa.xcore.outp) - v(xsa.xcore.outn)
      meas tran split_first find split when v(sae)=$&vhalf rise=1
      meas tran split_sae find split when v(sae)=$&vhalf rise=1 td=$&tsecond
      meas tran diff_sae find vdiff when v(sae)=$&vhalf rise=1 td=$&tsecond
      meas tran dout_end find v(dout) at=$&tdecide

      * the first read of every run swings fully; in the first polarity it starts the line of
      * margin against share at share 0
      if step = 0
        let m_full = split_first * (2 * datum - 1)
        if modes = 0
          let full_sum = full_sum + m_full / 2
        end
        if start_known = 0
          let s_last = 0
          let m_last = m_full
        else
          * the second polarity's line starts at the first one's margin at share 1
          let s_last = 1
          let m_last = m_one
        end
      end

      * timing and levels, from the first run
      if step = 0
        if pol = 0
          meas tran wordline_rise when v(rwl)=$&vhalf rise=1 td=$&tsecond
          meas tran sense_rise when v(sae)=$&vhalf rise=1 td=$&tsecond
          let sae_after_wl_ns = (sense_rise - wordline_rise) * 1e9
          let treleased = wordline_rise - 0.1e-9
          meas tran diff_held find vdiff at=$&taz
          meas tran diff_released find vdiff at=$&treleased
          let vcm = (v(xsa.xcore.outp) + v(xsa.xcore.outn)) / 2
          meas tran cm_now find vcm at=$&taz
          * A latch that drives neither set nor clear past half of vdd with no split (most samples
          * at ss and fs) leaves dout at the stored bit over a dead zone, up to 27 mV wide at ss,
          * so both polarities' thresholds lie out against the stored bit.
          meas tran set_peak max v(xsa.xcore.set) from=$&tsecond to=$&tdecide
          meas tran clear_peak max v(xsa.xcore.clear) from=$&tsecond to=$&tdecide
          let dead_zone = 1
          if set_peak > vhalf
            let dead_zone = 0
          end
          if clear_peak > vhalf
            let dead_zone = 0
          end
          if modes = 0
            let held_mv = 1000 * diff_held
            let released_mv = 1000 * diff_released
            meas tran switch_open when v(azb_tg)=$&vhalf rise=1 td=$&tsecond
            meas tran dummy_on when v(az_tg)=$&vhalf fall=1 td=$&tsecond
            let azb_to_az_ns = (dummy_on - switch_open) * 1e9
            let cm0 = cm_now
          else
            let cm1 = cm_now
          end
        end
      end

      * a first polarity in the dead zone steps twice as far
      if step = 0
        if pol = 0
          let stride = expand * (1 + dead_zone)
        end
      end

      * margin is positive when the split favours the stored bit
      let margin = split_sae * (2 * datum - 1)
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
      echo "step mode=$&modes data=$&datum share=$&snext margin=$&margin diff=$&diff_sae correct=$&correct"

      * collect the preamplifier's differential output against the split near the threshold
      if modes = 0
        if abs(margin) < gain_window
          let gain_n = gain_n + 1
          let gain_x = gain_x + split_sae
          let gain_y = gain_y + diff_sae
          let gain_xx = gain_xx + split_sae^2
          let gain_xy = gain_xy + split_sae * diff_sae
        end
      end

      * void a step whose split at sae lies outside the supply, since its measure failed
      let usable = 1
      if abs(margin) > 2 * vhalf
        let usable = 0
        let voided = voided + 1
        echo "step void: split at sae out of range"
      end

      if usable = 1
        * local slope of margin against share, from this step and the last usable one when
        * they lie at least 1 mV apart
        if abs(margin - m_last) > 1e-3
          let secant = (margin - m_last) / (snext - s_last)
          if secant < 0
            let slope = secant
          end
        end
        if step = 0
          if start_known = 0
            let m_one = margin
          end
        end
        let s_last = snext
        let m_last = margin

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
      end
      let step = step + 1

      * stop once the bracket is narrow
      if have_hi + have_lo = 2
        if abs(m_hi - m_lo) < narrow
          let step = nsteps
        end
      end
    end

    * the read pulls a different bitline in each polarity, so each has its own intercept
    if modes = 0
      if gain_n > 1
        let gain_sxx = gain_sxx + gain_xx - gain_x^2 / gain_n
        let gain_sxy = gain_sxy + gain_xy - gain_x * gain_y / gain_n
      end
      let gain_n = 0
      let gain_x = 0
      let gain_y = 0
      let gain_xx = 0
      let gain_xy = 0
    end

    * threshold in split terms, signed as rbl - rblb
    if have_hi + have_lo = 2
      * the second polarity starts at the first one's threshold split, moved 2 mV against its
      * stored bit for the two leans; in the dead zone it starts at the first one's margin
      if pol = 0
        let start_known = 1
        let start_margin = (m_hi + m_lo) / 2
        if dead_zone = 0
          let start_margin = -start_margin - 2 * lean
        end
      end
      let threshold = (m_hi + m_lo) / 2 * (2 * datum - 1)
      echo "threshold mode=$&modes data=$&datum split=$&threshold bracket=$&m_lo,$&m_hi"
      if modes = 0
        let found0 = found0 + 1
        let widest0 = max(widest0, abs(m_hi - m_lo))
        if pol = 0
          let result0 = threshold
        else
          let result1 = threshold
        end
      else
        let found1 = found1 + 1
        let widest1 = max(widest1, abs(m_hi - m_lo))
        if pol = 0
          let result2 = threshold
        else
          let result3 = threshold
        end
      end
    end
    let pol = pol + 1
  end
  let modes = modes + 1
end

* print each offset only when both of its searches closed a narrow bracket
let offset_mv = (result0 + result1) / 2 * 1000
let offset_before_mv = (result2 + result3) / 2 * 1000
let ok0 = 1
if found0 < 2
  let ok0 = 0
end
if widest0 > 5e-3
  let ok0 = 0
end
let ok1 = 1
if found1 < 2
  let ok1 = 0
end
if widest1 > 5e-3
  let ok1 = 0
end
if ok0 = 0
  echo "offset search with auto-zero failed: $&found0 of 2 brackets, widest $&widest0 V"
end
let cm_autozero_v = cm0
let split_full_mv = 1000 * full_sum
let offset_bracket_mv = 1000 * widest0
echo "offset_bracket_mv = $&offset_bracket_mv"
echo "void_steps = $&voided"
if ok0 = 1
  echo "offset_mv = $&offset_mv"
end
echo "cm_autozero_v = $&cm_autozero_v"
if measure_before = 1
  if ok1 = 0
    echo "offset search without auto-zero failed: $&found1 of 2 brackets, widest $&widest1 V"
  end
  let before_bracket_mv = 1000 * widest1
  echo "before_bracket_mv = $&before_bracket_mv"
  if ok1 = 1
    echo "offset_before_mv = $&offset_before_mv"
  end
  let cm_before_v = cm1
  echo "cm_before_v = $&cm_before_v"
  let cm_difference_mv = 1000 * abs(cm0 - cm1)
  echo "cm_difference_mv = $&cm_difference_mv"
end
echo "split_full_mv = $&split_full_mv"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "diff_held_mv = $&held_mv"
echo "diff_released_mv = $&released_mv"
echo "azb_to_az_ns = $&azb_to_az_ns"

* gain at sae: slope of the differential output against the split over the search's steps
if gain_sxx > 0
  let gain_at_sae = gain_sxy / gain_sxx
  echo "gain_at_sae = $&gain_at_sae"
end
.endc

.end
