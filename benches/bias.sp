* Sense amplifier bias point, gain and headroom

.include ../spice/sense_amp.spice
.include ../spice/sense_bias.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
ireference vdd ibias 10u
xbias ibias vbn vdd vss sense_bias

* az high until 18 ns, then the auxiliary gates hold
* az falls one inverter delay after azb rises, as the timing generator makes them
* their DC values, used by the ac run alone, leave the switches open
vaz_in az_in 0 dc 0 pwl(0 {vdd} 18.05n {vdd} 18.15n 0)
vazb_in azb_in 0 dc {vdd} pwl(0 0 18n 0 18.1n {vdd})
vlow_in low_in 0 0
vhigh_in high_in 0 {vdd}
xbuf_az az_in vss vss vdd_bench vdd_bench az sky130_fd_sc_hd__buf_2
xbuf_azb azb_in vss vss vdd_bench vdd_bench azb sky130_fd_sc_hd__buf_2
xbuf_sae low_in vss vss vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_2
xbuf_rst high_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2

* bitlines at vdd, with a 4 mV differential step in the loop (6 ns) and out of it (19 ns)
* the ac magnitudes serve the output time constant
vrbl rbl 0 pwl(0 {vdd} 6n {vdd} 6.1n {vdd+2m} 12n {vdd+2m} 12.1n {vdd} 19n {vdd} 19.1n {vdd+2m}) ac 0.5
vrblb rblb 0 pwl(0 {vdd} 6n {vdd} 6.1n {vdd-2m} 12n {vdd-2m} 12.1n {vdd} 19n {vdd} 19.1n {vdd-2m}) ac -0.5

xsa rbl rblb az azb sae rst_n dout vbn vdd vss sense_amp

* wire loads inside the sense amplifier, from the extracted read column
.include sense_amp_wires.inc

* second run: auxiliary gates tied to one source, so that the open gain has no feedback
* through the auxiliary pair's gate-drain capacitance
.param rtie=1e15 vtie=1.2
vtie tie 0 {vtie}
rtie_p xsa.auxp tie {rtie}
rtie_n xsa.auxn tie {rtie}

.control
* figures kept across both runs
let a1 = 0
let closed = 0
let headroom_mv = 0
let output_cm = 0
let loop_gain = 0
let injection_mv = 0
let vos1_mv = 0
let tau_ns = 0

save v(xsa.xcore.outp) v(xsa.xcore.outn) v(vbn) v(xsa.auxp) v(xsa.auxn)
save @m.xsa.xcore.xin_n.msky130_fd_pr__nfet_01v8[vds] @m.xsa.xcore.xin_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsa.xcore.xin_p.msky130_fd_pr__nfet_01v8[vds] @m.xsa.xcore.xin_p.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 25n 0 100p

* operating point, gates at vdd, at the end of the first quiet interval
let margin_n = @m.xsa.xcore.xin_n.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xcore.xin_n.msky130_fd_pr__nfet_01v8[vdsat]
let margin_p = @m.xsa.xcore.xin_p.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xcore.xin_p.msky130_fd_pr__nfet_01v8[vdsat]
meas tran headroom_n find margin_n at=5.9n
meas tran headroom_p find margin_p at=5.9n
meas tran vbn_v find v(vbn) at=5.9n
let vcm = (v(xsa.xcore.outp) + v(xsa.xcore.outn)) / 2
meas tran output_cm_v find vcm at=5.9n

* gain in the loop and out of it
let difference = v(xsa.xcore.outp) - v(xsa.xcore.outn)
meas tran closed_before find difference at=5.9n
meas tran closed_after find difference at=11.9n
meas tran open_before find difference at=18.9n
meas tran open_after find difference at=24.9n
let a1 = (open_after - open_before) / 4m
let closed = (closed_after - closed_before) / 4m
let headroom_mv = 1000 * min(headroom_n, headroom_p)
let output_cm = output_cm_v

* charge injection: step of the auxiliary gate difference as the switches open
let gate_difference = v(xsa.auxp) - v(xsa.auxn)
meas tran gates_closed find gate_difference at=17.9n
meas tran gates_open find gate_difference at=18.9n
let injection_mv = 1000 * (gates_open - gates_closed)

* loop gain T from the gain with the auxiliary gates held
alterparam rtie = 1
alterparam vtie = $&output_cm
reset
tran 10p 25n 0 100p
let difference = v(xsa.xcore.outp) - v(xsa.xcore.outn)
meas tran tied_before find difference at=18.9n
meas tran tied_after find difference at=24.9n
let a1_tied = (tied_after - tied_before) / 4m
let loop_gain = a1_tied / closed - 1

* preamplifier offset before cancellation, input-referred, with both auxiliary gates at one level
let vos1_mv = 1000 * tied_before / a1_tied

* output time constant from the differential gain's -3 dB point, auxiliary gates still tied
ac dec 40 1e6 1e11
let gain_ac = mag(v(xsa.xcore.outp) - v(xsa.xcore.outn))
let corner_gain = gain_ac[0] / sqrt(2)
meas ac corner_hz when gain_ac=$&corner_gain fall=1
let tau_ns = 1e9 / (2 * 3.14159265 * corner_hz)
echo "a1 = $&a1"
echo "loop_gain = $&loop_gain"
echo "headroom_mv = $&headroom_mv"
echo "output_cm_v = $&output_cm"
echo "vos1_mv = $&vos1_mv"
echo "injection_mv = $&injection_mv"
echo "tau_ns = $&tau_ns"
.endc

.end
