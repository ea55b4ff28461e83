* Sense amplifier input offset with a real bitcell

.include ../spice/bitcell.spice
.include ../spice/precharge.spice
.include ../spice/sense_amp.spice
.include ../spice/sense_bias.spice

* search state, changed between runs
.param data=1 share=0 autozero=1 rtie=1e15 vtie=1.2

.param sae_delay=0.23

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
ireference vdd ibias 10u

* control edges (ns): a full-swing read, 3 ns of auto-zero, then the measured read
* sae rises sae_delay ns after the wordline PWL edge, about 0.19 ns between 50% points at tt as in the macro
vaz_in az_in 0 pwl(0 {autozero*vdd} 0.3n {autozero*vdd} 0.4n 0 1.2n 0 1.3n {autozero*vdd}
+ 4.2n {autozero*vdd} 4.3n 0)
vazb_in azb_in 0 pwl(0 {(1-autozero)*vdd} 0.3n {(1-autozero)*vdd} 0.4n {vdd} 1.2n {vdd}
+ 1.3n {(1-autozero)*vdd} 4.2n {(1-autozero)*vdd} 4.3n {vdd})
vpre_in pre_in 0 pwl(0 0 0.35n 0 0.45n {vdd} 1.1n {vdd} 1.2n 0 4.25n 0 4.35n {vdd})
vrwl_in rwl_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.0n {vdd} 1.1n 0 4.5n 0 4.6n {vdd})
vsae_in sae_in 0 pwl(0 0 {(0.5+sae_delay)*1n} 0 {(0.6+sae_delay)*1n} {vdd} 1.13n {vdd} 1.23n 0
+ {(4.5+sae_delay)*1n} 0 {(4.6+sae_delay)*1n} {vdd})
vrst_in rst_in 0 pwl(0 0 0.1n 0 0.2n {vdd})

xbuf_az az_in vss vss vdd_bench vdd_bench az sky130_fd_sc_hd__buf_2
xbuf_azb azb_in vss vss vdd_bench vdd_bench azb sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vss vss vdd_bench vdd_bench pre_b sky130_fd_sc_hd__buf_2
xbuf_rwl rwl_in vss vss vdd_bench vdd_bench rwl sky130_fd_sc_hd__buf_2
xbuf_sae sae_in vss vss vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_2
xbuf_rst rst_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2

* column under test
* the write port is idle: wwl low, write bitlines at vdd
xcell vss rwl vdd vdd cell_t cell_c vdd vss bitcell
vsense_t rbl cell_t 0
vsense_c rblb cell_c 0
xpre pre_b rbl rblb vdd precharge
xsa rbl rblb az azb sae rst_n dout vbn vdd vss sense_amp
xbias ibias vbn vdd vss sense_bias

* estimated array loads: bitline wire with 15 unselected cells, wordline wire with 15 gates
cbl rbl vss 14f
cblb rblb vss 14f
cwl rwl vss 18f
cdout dout vss 10f

* split current: a share of the cell's own read current fed back into the falling bitline,
* so that the split keeps the cell's time course and rbl stays near vdd
fsplit_t vss rbl vsense_t {min(share,1)*(1-data)}
fsplit_c vss rblb vsense_c {min(share,1)*data}
* past a whole share, the excess pulls the other bitline down instead, which keeps both
* sources away from the positive feedback of lifting a bitline above vdd
freverse_t rblb vss vsense_t {max(share-1,0)*(1-data)}
freverse_c rbl vss vsense_c {max(share-1,0)*data}

* auxiliary gates start away from their settled value
.ic v(xsa.auxp)={vdd-0.53} v(xsa.auxn)={vdd-0.57}
.ic v(xcell.q)={data*vdd} v(xcell.qb)={(1-data)*vdd}

* offset_before_mv: both auxiliary gates tied to one source at the outputs' common mode
vtie tie 0 {vtie}
rtie_p xsa.auxp tie {rtie}
rtie_n xsa.auxn tie {rtie}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rbl) v(rblb) v(rwl) v(sae) v(dout) v(xsa.xcore.outp) v(xsa.xcore.outn)

* search settings
let nsteps = 14
let narrow = 1e-3
let expand = 8e-3
let tdecide = 6.05e-9
let taz = 4.2e-9

let result0 = 0
let result1 = 0
let result2 = 0
let result3 = 0
let cm0 = 0
let cm1 = 0
let full0 = 0
let full1 = 0
let gain_sum = 0
let gain_count = 0
let sae_after_wl_ns = 0
let held_mv = 0
let released_mv = 0
let found0 = 0
let found1 = 0
let widest0 = 0
let widest1 = 0
let voided = 0

let modes = 0
while modes < 2
  if modes = 1
    alterparam autozero = 0
    alterparam rtie = 1
    alterparam vtie = $&cm0
  end
  let pol = 0
  while pol < 2
    let datum = 1 - pol
    alterparam data = $&datum

    * bracket in margin, the split in the direction of the stored bit
    let have_hi = 0
    let have_lo = 0
    let m_hi = 0
    let m_lo = 0
    let s_hi = 0
    let s_lo = 0
    let d_hi = 0
    let d_lo = 0
    let widen = 0
    let step = 0
    let total = nsteps
    if modes = 0
      let total = nsteps + 1
    end
    if pol = 0
      let m_full = full0
    else
      let m_full = full1
    end

    while step < total
      * choose the next share of the cell current
      let first = 0
      if modes = 0
        if step = 0
          let first = 1
        end
      end
      if first = 1
        let snext = 0
      else
        if have_hi = 0
          if have_lo = 1
            let target = m_lo + expand * 2^widen
            let widen = widen + 1
          else
            let target = 0
          end
        else
          if have_lo = 0
            if m_hi > expand
              let target = 0
            else
              let target = m_hi - expand * 2^widen
              let widen = widen + 1
            end
          else
            let target = (m_hi + m_lo) / 2
          end
        end
        let snext = 1 - target / m_full
        if have_hi = 1
          if have_lo = 1
            let snext = s_hi + (target - m_hi) * (s_lo - s_hi) / (m_lo - m_hi)
          end
        end
      end

      alterparam share = $&snext
      reset
      tran 2p 6.1n 0 50p
      let vhalf = v(vdd)[0] / 2
      let split = v(rbl) - v(rblb)
      let vdiff = v(xsa.xcore.outp) - v(xsa.xcore.outn)
      meas tran split_sae find split when v(sae)=$&vhalf rise=2
      meas tran diff_sae find vdiff when v(sae)=$&vhalf rise=2
      meas tran dout_end find v(dout) at=$&tdecide
      if step = 0
        if pol = 0
          meas tran wordline_rise when v(rwl)=$&vhalf rise=2
          meas tran diff_held find vdiff at=$&taz
          meas tran diff_released find vdiff at=4.5e-9
          if modes = 0
            let held_mv = 1000 * diff_held
            let released_mv = 1000 * diff_released
          end
          meas tran sense_rise when v(sae)=$&vhalf rise=2
          let sae_after_wl_ns = (sense_rise - wordline_rise) * 1e9
          let vcm = (v(xsa.xcore.outp) + v(xsa.xcore.outn)) / 2
          meas tran cm_now find vcm at=$&taz
          if modes = 0
            let cm0 = cm_now
          else
            let cm1 = cm_now
          end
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

      if modes = 0
        if step = 0
          if pol = 0
            let full0 = margin
          else
            let full1 = margin
          end
          let m_full = margin
        end
      end

      * void a step whose split at sae lies outside the supply, since its measure failed
      let usable = 1
      if abs(margin) > 2 * vhalf
        let usable = 0
        let voided = voided + 1
        echo "step void: split at sae out of range"
      end

      * keep the full-swing read out of the bracket, or a first miss at share 1
      * leaves the bisection starting from the full split
      if first + 1 - usable = 0
        if correct = 1
          if have_hi = 0
            let have_hi = 1
            let m_hi = margin + 1
          end
          if margin < m_hi
            let m_hi = margin
            let s_hi = snext
            let d_hi = diff_sae
          end
        else
          if have_lo = 0
            let have_lo = 1
            let m_lo = margin - 1
          end
          if margin > m_lo
            let m_lo = margin
            let s_lo = snext
            let d_lo = diff_sae
          end
        end
      end
      let step = step + 1

      * stop once the bracket is narrow
      if have_hi + have_lo = 2
        if abs(m_hi - m_lo) < narrow
          let step = total
        end
      end
    end

    * threshold in split terms, signed as rbl - rblb
    if have_hi = 1
      if have_lo = 1
        let threshold = (m_hi + m_lo) / 2 * (2 * datum - 1)
        if modes = 0
          let found0 = found0 + 1
          if abs(m_hi - m_lo) > widest0
            let widest0 = abs(m_hi - m_lo)
          end
        else
          let found1 = found1 + 1
          if abs(m_hi - m_lo) > widest1
            let widest1 = abs(m_hi - m_lo)
          end
        end
        echo "threshold mode=$&modes data=$&datum split=$&threshold bracket=$&m_lo,$&m_hi"
        if modes = 0
          if pol = 0
            let result0 = threshold
          else
            let result1 = threshold
          end
          if abs(m_hi - m_lo) > 0.2e-3
            let gain_sum = gain_sum + abs((d_hi - d_lo) / (m_hi - m_lo))
            let gain_count = gain_count + 1
          end
        else
          if pol = 0
            let result2 = threshold
          else
            let result3 = threshold
          end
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
if ok1 = 0
  echo "offset search without auto-zero failed: $&found1 of 2 brackets, widest $&widest1 V"
end
let cm_autozero_v = cm0
let cm_before_v = cm1
let split_full_mv = (full0 + full1) / 2 * 1000
let offset_bracket_mv = 1000 * widest0
let before_bracket_mv = 1000 * widest1
echo "offset_bracket_mv = $&offset_bracket_mv"
echo "before_bracket_mv = $&before_bracket_mv"
echo "void_steps = $&voided"
if ok0 = 1
  echo "offset_mv = $&offset_mv"
end
if ok1 = 1
  echo "offset_before_mv = $&offset_before_mv"
end
echo "cm_autozero_v = $&cm_autozero_v"
echo "cm_before_v = $&cm_before_v"
let cm_difference_mv = 1000 * abs(cm0 - cm1)
echo "cm_difference_mv = $&cm_difference_mv"
echo "split_full_mv = $&split_full_mv"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "diff_held_mv = $&held_mv"
echo "diff_released_mv = $&released_mv"
if gain_count > 0
  let a1_at_sae = gain_sum / gain_count
  echo "a1_at_sae = $&a1_at_sae"
end
.endc

.end
