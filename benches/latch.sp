* Sense latch offset, latch alone

.include ../spice/sense_amp.spice
.include ../spice/sense_bias.spice

.param vdiff=0 vcm=1.2 rforce=1e15

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
ireference vdd ibias 10u
xbias ibias vbn vdd vss sense_bias

* auto-zero held, bitlines at vdd, one sae pulse
vlow_in low_in 0 0
vhigh_in high_in 0 {vdd}
vsae_in sae_in 0 pwl(0 0 3n 0 3.1n {vdd} 4.5n {vdd} 4.6n 0)
vrst_in rst_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbuf_az high_in vss vss vdd_bench vdd_bench az sky130_fd_sc_hd__buf_2
xbuf_azb low_in vss vss vdd_bench vdd_bench azb sky130_fd_sc_hd__buf_2
xbuf_sae sae_in vss vss vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_2
xbuf_rst rst_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
vbitline rbl 0 {vdd}

xsa rbl rbl az azb sae rst_n dout vbn vdd vss sense_amp
cdout dout vss 10f

* wire loads inside the sense amplifier, from the extracted read column
.include sense_amp_wires.inc

* latch inputs forced through 1 Ohm once the common mode is known
vforce_p force_p 0 {vcm+vdiff/2}
vforce_n force_n 0 {vcm-vdiff/2}
rforce_p xsa.xcore.outp force_p {rforce}
rforce_n xsa.xcore.outn force_n {rforce}

.control
set wr_singlescale
save v(vdd) v(sae) v(xsa.xcore.outp) v(xsa.xcore.outn) v(xsa.xcore.sa_n) v(xsa.xcore.sa_p)

* search state, kept outside the plots of the runs
let low = -0.06
let high = 0.06
let steps = 0
let middle = 0
let common = 0

* common mode of the preamplifier outputs
tran 5p 5n 0 50p
let vcm_now = (v(xsa.xcore.outp) + v(xsa.xcore.outn)) / 2
meas tran common_now find vcm_now at=2.9n
let common = common_now
alterparam vcm = $&common
alterparam rforce = 1

* bisect the input difference at which sa_n and sa_p swap
while steps < 12
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 5p 5n 0 50p
  let decision = v(xsa.xcore.sa_p) - v(xsa.xcore.sa_n)
  meas tran decided find decision at=4.4n
  * outp above outn pulls sa_n low, so a positive decision means outp won
  if decided > 0
    let high = middle
  else
    let low = middle
  end
  let steps = steps + 1
end
let latch_offset_mv = 1000 * (low + high) / 2
let latch_cm_v = common
echo "latch_offset_mv = $&latch_offset_mv"
echo "latch_cm_v = $&latch_cm_v"
.endc

.end
