* Smallest split resolved by the read column on a 16-cell bitline pair

.include ../spice/bitcell.spice
.include ../spice/precharge.spice
.include ../spice/sense_amp.spice
.include ../spice/read_column.spice
.include ../spice/sense_bias.spice

* search state, changed between runs
.param data=1 share=0

.param sae_delay=0.23

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
ireference vdd ibias 10u

* control edges (ns): a full-swing read, 3 ns of auto-zero, then the measured read
* sae rises sae_delay ns after the wordline PWL edge, about 0.19 ns between 50% points at tt as in the macro
vaz_in az_in 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 1.2n 0 1.3n {vdd} 4.2n {vdd} 4.3n 0)
vazb_in azb_in 0 pwl(0 0 0.3n 0 0.4n {vdd} 1.2n {vdd} 1.3n 0 4.2n 0 4.3n {vdd})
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

* estimated wire loads: bitline wire and its coupling to the idle write bitline,
* wordline wire with 15 gates
cbl rbl vss 8f
cblb rblb vss 8f
ccouple_t rbl vdd 1.6f
ccouple_c rblb vdd 1.6f
cwl rwl vss 18f

* split current: a share of the selected cell's read current fed back into the falling
* bitline, so that the split keeps the cell's time course
fsplit_t vss rbl vsense_t {min(share,1)*(1-data)}
fsplit_c vss rblb vsense_c {min(share,1)*data}
* past a whole share, the excess pulls the other bitline down instead, which keeps both
* sources away from the positive feedback of lifting a bitline above vdd
freverse_t rblb vss vsense_t {max(share-1,0)*(1-data)}
freverse_c rbl vss vsense_c {max(share-1,0)*data}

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

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rbl) v(rblb) v(sae) v(dout)

* search settings
let nsteps = 7
let expand = 8e-3
let tdecide = 6.05e-9

let need0 = 0
let need1 = 0
let full0 = 0
let found = 0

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
  let widen = 0
  let m_full = 0
  let step = 0
  while step < nsteps + 1
    * choose the next share of the cell current
    if step = 0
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
    meas tran split_sae find split when v(sae)=$&vhalf rise=2
    meas tran dout_end find v(dout) at=$&tdecide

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
    echo "step data=$&datum share=$&snext margin=$&margin correct=$&correct"
    if step = 0
      let m_full = margin
      let full0 = full0 + margin / 2
    end

    * keep the full-swing read out of the bracket, or a first miss at share 1
    * leaves the bisection starting from the full split
    if step > 0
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
  end

  * smallest margin read correctly, with its bracket
  if have_hi = 1
    if have_lo = 1
      let found = found + 1
      echo "threshold data=$&datum bracket=$&m_lo,$&m_hi"
      if pol = 0
        let need1 = m_hi
      else
        let need0 = m_hi
      end
    end
  end
  let pol = pol + 1
end

* a search that never bracketed its flip prints no figure
if found = 2
  let min_split_mv = 1000 * max(need0, need1)
  let split_full_mv = 1000 * full0
  echo "min_split_mv = $&min_split_mv"
  echo "split_full_mv = $&split_full_mv"
end
.endc

.end
