* Row decoder walk over every address, both ports

.include ../spice/predecoder.spice
.include ../spice/access_register.spice
.include ../spice/row_driver.spice

.param step=3n
* source width that gives en a 0.30 ns pulse at the row driver at ss
.param en_width=0.275n

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0

* Walk the addresses, port A up from 0 and port B down from 15, one address a step.
* In each step the addresses change at 0.1 ns, the clock rises at 0.7 ns and both enables
* pulse from 2 ns, once port B's registered lines have settled.
vaddr_a0 addr_a0_src 0 pulse(0 {vdd} {step+0.1n} 50p 50p {step-50p} {2*step})
vaddr_a1 addr_a1_src 0 pulse(0 {vdd} {2*step+0.1n} 50p 50p {2*step-50p} {4*step})
vaddr_a2 addr_a2_src 0 pulse(0 {vdd} {4*step+0.1n} 50p 50p {4*step-50p} {8*step})
vaddr_a3 addr_a3_src 0 pulse(0 {vdd} {8*step+0.1n} 50p 50p {8*step-50p} {16*step})
vaddr_b0 addr_b0_src 0 pulse({vdd} 0 {step+0.1n} 50p 50p {step-50p} {2*step})
vaddr_b1 addr_b1_src 0 pulse({vdd} 0 {2*step+0.1n} 50p 50p {2*step-50p} {4*step})
vaddr_b2 addr_b2_src 0 pulse({vdd} 0 {4*step+0.1n} 50p 50p {4*step-50p} {8*step})
vaddr_b3 addr_b3_src 0 pulse({vdd} 0 {8*step+0.1n} 50p 50p {8*step-50p} {16*step})
vclk clk_src 0 pulse(0 {vdd} 0.7n 50p 50p {step/2-50p} {step})
vrst rst_src 0 {vdd}
* read and write enables of the access register, held high
vread read_src 0 {vdd}
vwrite write_src 0 {vdd}
ven_a en_a_src 0 pulse(0 {vdd} 2n 20p 20p {en_width} {step})
ven_b en_b_src 0 pulse(0 {vdd} 2n 20p 20p {en_width} {step})

* input buffers
xbuf_addr_a0 addr_a0_src vss vss vdd_bench vdd_bench addr_a0 sky130_fd_sc_hd__buf_2
xbuf_addr_a1 addr_a1_src vss vss vdd_bench vdd_bench addr_a1 sky130_fd_sc_hd__buf_2
xbuf_addr_a2 addr_a2_src vss vss vdd_bench vdd_bench addr_a2 sky130_fd_sc_hd__buf_2
xbuf_addr_a3 addr_a3_src vss vss vdd_bench vdd_bench addr_a3 sky130_fd_sc_hd__buf_2
xbuf_addr_b0 addr_b0_src vss vss vdd_bench vdd_bench addr_b0 sky130_fd_sc_hd__buf_2
xbuf_addr_b1 addr_b1_src vss vss vdd_bench vdd_bench addr_b1 sky130_fd_sc_hd__buf_2
xbuf_addr_b2 addr_b2_src vss vss vdd_bench vdd_bench addr_b2 sky130_fd_sc_hd__buf_2
xbuf_addr_b3 addr_b3_src vss vss vdd_bench vdd_bench addr_b3 sky130_fd_sc_hd__buf_2
xbuf_rst rst_src vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
xbuf_ren read_src vss vss vdd_bench vdd_bench ren_b sky130_fd_sc_hd__buf_2
xbuf_wen write_src vss vss vdd_bench vdd_bench wen_a sky130_fd_sc_hd__buf_2
xbuf_clk clk_src vss vss vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

* Wordline enables
* A clkbuf_16 stands in for the timing generator's driver of each enable, and the wordline
* figures hold for enable edges as fast as its own. Each enable has 30 um of wire.
xbuf_en_a en_a_src vss vss vdd vdd en_a sky130_fd_sc_hd__clkbuf_16
xbuf_en_b en_b_src vss vss vdd vdd en_b sky130_fd_sc_hd__clkbuf_16
cwire_en_a en_a vss 6f
cwire_en_b en_b vss 6f

* port A: predecoder straight into the row driver, on the write wordlines
xpredecoder_a addr_a0 addr_a1 addr_a2 addr_a3 low_a0 low_a1 low_a2 low_a3 high_a0 high_a1 high_a2 high_a3
+ vdd vss predecoder
xrow_a low_a0 low_a1 low_a2 low_a3 high_a0 high_a1 high_a2 high_a3 en_a
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss row_driver

* port B: predecoder ahead of the registers, then the row driver on the read wordlines
xpredecoder_b addr_b0 addr_b1 addr_b2 addr_b3 d_low_b0 d_low_b1 d_low_b2 d_low_b3
+ d_high_b0 d_high_b1 d_high_b2 d_high_b3 vdd vss predecoder

xaccess clk rst_n d_low_b0 d_low_b1 d_low_b2 d_low_b3 d_high_b0 d_high_b1 d_high_b2 d_high_b3
+ ren_b wen_a clk_buf low_b0 low_b1 low_b2 low_b3 high_b0 high_b1 high_b2 high_b3 re we vdd vss
+ access_register

* Loads of the macro on the clock and the access register
* The clock pin also feeds ctrl's clkbuf_4. The timing generator's gates on clk_buf, re and we
* stand as inverters of the same widths.
xclkbuf_ctrl clk vss vss vdd vdd clk_ctrl sky130_fd_sc_hd__clkbuf_4
xload_clk_buf_n clk_buf_load clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_clk_buf_p clk_buf_load clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xload_re_n re_load re vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58
xload_re_p re_load re vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xload_we_n we_load we vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_we_p we_load we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_clk clk vss 8f
cwire_clk_buf clk_buf vss 4f
cwire_re re vss 4f
cwire_we we vss 4f

xrow_b low_b0 low_b1 low_b2 low_b3 high_b0 high_b1 high_b2 high_b3 en_b
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss row_driver

* Top-level wires of the lines, 20 um each at 0.2 fF/um. The row driver holds their runs
* along the rows.
cwire_low_a0 low_a0 vss 4f
cwire_low_a1 low_a1 vss 4f
cwire_low_a2 low_a2 vss 4f
cwire_low_a3 low_a3 vss 4f
cwire_high_a0 high_a0 vss 4f
cwire_high_a1 high_a1 vss 4f
cwire_high_a2 high_a2 vss 4f
cwire_high_a3 high_a3 vss 4f
cwire_d_low_b0 d_low_b0 vss 4f
cwire_d_low_b1 d_low_b1 vss 4f
cwire_d_low_b2 d_low_b2 vss 4f
cwire_d_low_b3 d_low_b3 vss 4f
cwire_d_high_b0 d_high_b0 vss 4f
cwire_d_high_b1 d_high_b1 vss 4f
cwire_d_high_b2 d_high_b2 vss 4f
cwire_d_high_b3 d_high_b3 vss 4f
cwire_low_b0 low_b0 vss 4f
cwire_low_b1 low_b1 vss 4f
cwire_low_b2 low_b2 vss 4f
cwire_low_b3 low_b3 vss 4f
cwire_high_b0 high_b0 vss 4f
cwire_high_b1 high_b1 vss 4f
cwire_high_b2 high_b2 vss 4f
cwire_high_b3 high_b3 vss 4f

* Wordline loads
* Each row's 16 cells load their wordline with one access device a side, one onto a stored 0
* and one onto a stored 1 with the bitlines high, and with the wire that the extracted cell holds
* (1.622 fF a cell on rwl, 1.452 fF on wwl).
vbitline bitline 0 {vdd}
.subckt wordline_load wl bitline vss wire=1f
xzero bitline wl vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xone bitline wl bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire wl vss {wire}
.ends wordline_load
xload_wwl0 wwl0 bitline vss wordline_load wire=23.23f
xload_wwl1 wwl1 bitline vss wordline_load wire=23.23f
xload_wwl2 wwl2 bitline vss wordline_load wire=23.23f
xload_wwl3 wwl3 bitline vss wordline_load wire=23.23f
xload_wwl4 wwl4 bitline vss wordline_load wire=23.23f
xload_wwl5 wwl5 bitline vss wordline_load wire=23.23f
xload_wwl6 wwl6 bitline vss wordline_load wire=23.23f
xload_wwl7 wwl7 bitline vss wordline_load wire=23.23f
xload_wwl8 wwl8 bitline vss wordline_load wire=23.23f
xload_wwl9 wwl9 bitline vss wordline_load wire=23.23f
xload_wwl10 wwl10 bitline vss wordline_load wire=23.23f
xload_wwl11 wwl11 bitline vss wordline_load wire=23.23f
xload_wwl12 wwl12 bitline vss wordline_load wire=23.23f
xload_wwl13 wwl13 bitline vss wordline_load wire=23.23f
xload_wwl14 wwl14 bitline vss wordline_load wire=23.23f
xload_wwl15 wwl15 bitline vss wordline_load wire=23.23f
xload_rwl0 rwl0 bitline vss wordline_load wire=25.95f
xload_rwl1 rwl1 bitline vss wordline_load wire=25.95f
xload_rwl2 rwl2 bitline vss wordline_load wire=25.95f
xload_rwl3 rwl3 bitline vss wordline_load wire=25.95f
xload_rwl4 rwl4 bitline vss wordline_load wire=25.95f
xload_rwl5 rwl5 bitline vss wordline_load wire=25.95f
xload_rwl6 rwl6 bitline vss wordline_load wire=25.95f
xload_rwl7 rwl7 bitline vss wordline_load wire=25.95f
xload_rwl8 rwl8 bitline vss wordline_load wire=25.95f
xload_rwl9 rwl9 bitline vss wordline_load wire=25.95f
xload_rwl10 rwl10 bitline vss wordline_load wire=25.95f
xload_rwl11 rwl11 bitline vss wordline_load wire=25.95f
xload_rwl12 rwl12 bitline vss wordline_load wire=25.95f
xload_rwl13 rwl13 bitline vss wordline_load wire=25.95f
xload_rwl14 rwl14 bitline vss wordline_load wire=25.95f
xload_rwl15 rwl15 bitline vss wordline_load wire=25.95f

.control
save vdd clk clk_buf en_a en_b addr_a0 addr_a1 addr_a2 addr_a3 addr_b0 addr_b1 addr_b2 addr_b3
+ low_a0 low_a1 low_a2 low_a3 high_a0 high_a1 high_a2 high_a3
+ d_low_b0 d_low_b1 d_low_b2 d_low_b3 d_high_b0 d_high_b1 d_high_b2 d_high_b3
+ low_b0 low_b1 low_b2 low_b3 high_b0 high_b1 high_b2 high_b3
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
tran 25p 48n

* thresholds
let supply = v(vdd)[0]
let half = supply / 2
let low_limit = supply * 0.1
let high_limit = supply * 0.9
* keep equal to the step parameter above
let step = 3e-9

* enable pulse at the row driver, first step
meas tran en_rise_at when v(en_b)=$&half rise=1
meas tran en_fall_at when v(en_b)=$&half fall=1
meas tran en_low_at when v(en_b)=$&low_limit rise=1
meas tran en_high_at when v(en_b)=$&high_limit rise=1

* Judge every step: a wordline other than the selected one above 10% of vdd, or the selected
* one short of 90% or still high at the end of the step, is an error. Port A selects row k in
* step k, port B row 15 - k. Each figure below is the worst over the steps, port A first.
* The level is the selected wordline's when en falls through 50%, so inside the enable pulse.
* Its peak comes later and can pass vdd, because the falling edge couples into it at first.
let errors = 0
let other = 0
let delay = vector(2) * 0
let off = vector(2) * 0
let rise = vector(2) * 0
let fall = vector(2) * 0
let level = vector(2) + 2
let crest = vector(2) + 2
let k = 0
while k < 16
  let start = k * step
  let finish = start + step - 0.05e-9
  let window = (time ge start) and (time lt start + step)
  let port = 0
  while port < 2
    if port eq 0
      set wordline = wwl
      set enable = en_a
      let selected = k
    else
      set wordline = rwl
      set enable = en_b
      let selected = 15 - k
    end
    let row = 0
    while row < 16
      set name = "$wordline$&row"
      let peak = vecmax(v($name) * window)
      if row eq selected
        meas tran ending find v($name) at=$&finish
        if (peak gt high_limit) and (ending lt low_limit)
          meas tran en_on when v($enable)=$&half rise=1 td=$&start
          meas tran en_off when v($enable)=$&half fall=1 td=$&start
          meas tran wl_on when v($name)=$&half rise=1 td=$&start
          meas tran wl_off when v($name)=$&half fall=1 td=$&start
          meas tran rise_10 when v($name)=$&low_limit rise=1 td=$&start
          meas tran rise_90 when v($name)=$&high_limit rise=1 td=$&start
          meas tran fall_90 when v($name)=$&high_limit fall=1 td=$&start
          meas tran fall_10 when v($name)=$&low_limit fall=1 td=$&start
          meas tran reached find v($name) at=$&en_off
          if wl_on - en_on gt delay[port]
            let delay[port] = wl_on - en_on
          end
          if wl_off - en_off gt off[port]
            let off[port] = wl_off - en_off
          end
          if rise_90 - rise_10 gt rise[port]
            let rise[port] = rise_90 - rise_10
          end
          if fall_10 - fall_90 gt fall[port]
            let fall[port] = fall_10 - fall_90
          end
          if reached / supply lt level[port]
            let level[port] = reached / supply
          end
          if peak / supply lt crest[port]
            let crest[port] = peak / supply
          end
        else
          let errors = errors + 1
        end
      else
        if peak / supply gt other
          let other = peak / supply
        end
        if peak gt low_limit
          let errors = errors + 1
        end
      end
      let row = row + 1
    end
    let port = port + 1
  end
  let k = k + 1
end

* Predecode delay: from the first changed address bit of a pair to each line that changes,
* at the register inputs on port B and at the row driver on port A.
let predecode = vector(2) * 0
let k = 1
while k < 16
  let before = k * step - 0.05e-9
  let after = k * step + 0.7e-9
  let port = 0
  while port < 2
    if port eq 0
      set address = addr_a
      set lines = ( low_a high_a )
    else
      set address = addr_b
      set lines = ( d_low_b d_high_b )
    end
    let pair = 0
    while pair < 2
      let first = 1
      let bit = 2 * pair
      while bit < 2 * pair + 2
        meas tran value_before find v($address$&bit) at=$&before
        meas tran value_after find v($address$&bit) at=$&after
        if abs(value_after - value_before) gt half
          meas tran bit_at when v($address$&bit)=$&half cross=1 td=$&before
          if bit_at lt first
            let first = bit_at
          end
        end
        let bit = bit + 1
      end
      let line = 0
      while line < 4
        set name = "$lines[$&pair]$&line"
        meas tran value_before find v($name) at=$&before
        meas tran value_after find v($name) at=$&after
        if abs(value_after - value_before) gt half
          meas tran line_at when v($name)=$&half cross=1 td=$&before
          if line_at - first gt predecode[port]
            let predecode[port] = line_at - first
          end
        end
        let line = line + 1
      end
      let pair = pair + 1
    end
    let port = port + 1
  end
  let k = k + 1
end

* Registered lines of port B: from the clock pin until each line that changes is within 10% of
* its rail, and from then until en_b rises, so that no row opens on a stale line
let settle = 0
let margin = 1
set lines = ( low_b0 low_b1 low_b2 low_b3 high_b0 high_b1 high_b2 high_b3 )
let k = 0
while k < 16
  let start = k * step
  let before = start + 0.5e-9
  let after = start + 1.9e-9
  meas tran clock_at when v(clk)=$&half rise=1 td=$&start
  meas tran en_at when v(en_b)=$&half rise=1 td=$&start
  foreach name $lines
    meas tran value_before find v($name) at=$&before
    meas tran value_after find v($name) at=$&after
    if abs(value_after - value_before) gt half
      if value_after gt half
        meas tran line_at when v($name)=$&high_limit rise=1 td=$&before
      else
        meas tran line_at when v($name)=$&low_limit fall=1 td=$&before
      end
      if line_at - clock_at gt settle
        let settle = line_at - clock_at
      end
      if en_at - line_at lt margin
        let margin = en_at - line_at
      end
    end
  end
  let k = k + 1
end

* figures
let decode_ns = vecmax(delay) * 1e9
let en_to_wl_a_ns = delay[0] * 1e9
let en_to_wl_b_ns = delay[1] * 1e9
let wl_off_a_ns = off[0] * 1e9
let wl_off_b_ns = off[1] * 1e9
let wl_rise_a_ns = rise[0] * 1e9
let wl_rise_b_ns = rise[1] * 1e9
let wl_fall_a_ns = fall[0] * 1e9
let wl_fall_b_ns = fall[1] * 1e9
let wl_level_a_pct = level[0] * 100
let wl_level_b_pct = level[1] * 100
let wl_peak_a_pct = crest[0] * 100
let wl_peak_b_pct = crest[1] * 100
let other_wl_pct = other * 100
let predecode_a_ns = predecode[0] * 1e9
let predecode_b_ns = predecode[1] * 1e9
let line_settle_b_ns = settle * 1e9
let line_to_en_b_ns = margin * 1e9
let en_pulse_ns = (en_fall_at - en_rise_at) * 1e9
let en_rise_ns = (en_high_at - en_low_at) * 1e9
echo "errors = $&errors"
echo "decode_ns = $&decode_ns"
print en_to_wl_a_ns en_to_wl_b_ns wl_off_a_ns wl_off_b_ns wl_rise_a_ns wl_rise_b_ns
+ wl_fall_a_ns wl_fall_b_ns wl_level_a_pct wl_level_b_pct wl_peak_a_pct wl_peak_b_pct
+ other_wl_pct predecode_a_ns
+ predecode_b_ns line_settle_b_ns line_to_en_b_ns en_pulse_ns en_rise_ns
.endc

.end
