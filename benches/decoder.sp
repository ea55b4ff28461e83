* Row decoder walk over every address

.include ../spice/row_decoder.spice

.param step=2.5n

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0

* Count the address up twice, once with en low and once with an en pulse in every step.
* Each PWL repeats from its second point, so its period is exactly two half periods.
vaddr0 addr0_src 0 pwl(0 0 0.05n 0 {step-0.05n} 0 {step+0.05n} {vdd}
+ {2*step-0.05n} {vdd} {2*step+0.05n} 0) r=0.05n
vaddr1 addr1_src 0 pwl(0 0 0.05n 0 {2*step-0.05n} 0 {2*step+0.05n} {vdd}
+ {4*step-0.05n} {vdd} {4*step+0.05n} 0) r=0.05n
vaddr2 addr2_src 0 pwl(0 0 0.05n 0 {4*step-0.05n} 0 {4*step+0.05n} {vdd}
+ {8*step-0.05n} {vdd} {8*step+0.05n} 0) r=0.05n
vaddr3 addr3_src 0 pwl(0 0 0.05n 0 {8*step-0.05n} 0 {8*step+0.05n} {vdd}
+ {16*step-0.05n} {vdd} {16*step+0.05n} 0) r=0.05n
ven en_src 0 pwl(0 0 {16*step} 0 {16*step+0.55n} 0 {16*step+0.65n} {vdd}
+ {16*step+1.75n} {vdd} {16*step+1.85n} 0 {17*step} 0) r={16*step}

* input buffers
xbuf_addr0 addr0_src vss vss vdd_bench vdd_bench a0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr1_src vss vss vdd_bench vdd_bench a1 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr2_src vss vss vdd_bench vdd_bench a2 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr3_src vss vss vdd_bench vdd_bench a3 sky130_fd_sc_hd__buf_2
xbuf_en en_src vss vss vdd_bench vdd_bench en sky130_fd_sc_hd__buf_2

xdut a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* Load each wordline with 16 cells' access pair as one device a side, one onto a stored 0
* and one onto a stored 1 with the bitlines precharged, and with the array's wordline wire.
vbitline bitline 0 {vdd}
xload0_zero bitline wl0 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload0_one bitline wl0 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl0 wl0 vss 9.6f
xload1_zero bitline wl1 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload1_one bitline wl1 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl1 wl1 vss 9.6f
xload2_zero bitline wl2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload2_one bitline wl2 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl2 wl2 vss 9.6f
xload3_zero bitline wl3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload3_one bitline wl3 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl3 wl3 vss 9.6f
xload4_zero bitline wl4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload4_one bitline wl4 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl4 wl4 vss 9.6f
xload5_zero bitline wl5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload5_one bitline wl5 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl5 wl5 vss 9.6f
xload6_zero bitline wl6 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload6_one bitline wl6 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl6 wl6 vss 9.6f
xload7_zero bitline wl7 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload7_one bitline wl7 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl7 wl7 vss 9.6f
xload8_zero bitline wl8 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload8_one bitline wl8 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl8 wl8 vss 9.6f
xload9_zero bitline wl9 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload9_one bitline wl9 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl9 wl9 vss 9.6f
xload10_zero bitline wl10 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload10_one bitline wl10 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl10 wl10 vss 9.6f
xload11_zero bitline wl11 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload11_one bitline wl11 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl11 wl11 vss 9.6f
xload12_zero bitline wl12 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload12_one bitline wl12 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl12 wl12 vss 9.6f
xload13_zero bitline wl13 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload13_one bitline wl13 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl13 wl13 vss 9.6f
xload14_zero bitline wl14 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload14_one bitline wl14 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl14 wl14 vss 9.6f
xload15_zero bitline wl15 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
xload15_one bitline wl15 bitline vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
cwire_wl15 wl15 vss 9.6f

.control
tran 25p 80.5n

* thresholds
let supply = v(vdd)[0]
let half = supply / 2
let low_limit = supply * 0.1
let high_limit = supply * 0.9

* Count each step's wrong wordline above 10% and selected wordline short of 90%.
* The first 16 steps hold en low, so every wordline must stay low in them.
let errors = 0
let decode = 0
* keep equal to the step parameter above
let step = 2.5e-9
let k = 0
while k < 32
  let start = k * step
  let window = (time ge start) and (time lt start + step)
  let row = 0
  while row < 16
    set row_name = "$&row"
    let peak = vecmax(v(wl$row_name) * window)
    if (k - 16) eq row
      if peak gt high_limit
        meas tran delay trig v(en) val=$&half rise=1 td=$&start targ v(wl$row_name) val=$&half rise=1 td=$&start
        if delay gt decode
          let decode = delay
        end
      else
        let errors = errors + 1
      end
    else
      if peak gt low_limit
        let errors = errors + 1
      end
    end
    let row = row + 1
  end
  let k = k + 1
end

* figures
let decode_ns = decode * 1e9
echo "errors = $&errors"
echo "decode_ns = $&decode_ns"
.endc

.end
