* Read column decisions at a fixed bitline split

.include ../spice/sense_bias.spice

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
ireference vdd ibias 10u
xbias ibias vbn vdd vss sense_bias

* control edges (ns): two reads, each after 4 ns of auto-zero with the bitlines precharged
* read 1 pulls rblb down (dout 1), read 2 pulls rbl down (dout 0)
vrst_in rst_in 0 pwl(0 0 1n 0 1.1n {vdd})
vaz_in az_in 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 8.2n 0 8.3n {vdd} 12n {vdd} 12.1n 0)
vazb_in azb_in 0 pwl(0 0 4n 0 4.1n {vdd} 8.2n {vdd} 8.3n 0 12n 0 12.1n {vdd})
vpre_in pre_in 0 pwl(0 0 4.2n 0 4.3n {vdd} 8n {vdd} 8.1n 0 12.2n 0 12.3n {vdd})
vsae_in sae_in 0 pwl(0 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 14n 0 14.1n {vdd})

xbuf_rst rst_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
xbuf_az az_in vss vss vdd_bench vdd_bench az sky130_fd_sc_hd__buf_2
xbuf_azb azb_in vss vss vdd_bench vdd_bench azb sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vss vss vdd_bench vdd_bench pre_b sky130_fd_sc_hd__buf_2
xbuf_sae sae_in vss vss vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_2

* column under test with estimated bitline and output loads
xcolumn rbl rblb pre_b az azb sae rst_n dout vbn vdd vss read_column
cbl rbl vss 14f
cblb rblb vss 14f
cdout dout vss 10f

* split sources: each bitline is pulled 30 mV below vdd through 2 kOhm after the precharge is released
.param split=0.03
vsplit_t split_t 0 pwl(0 {vdd} 12.4n {vdd} 13.4n {vdd-split} 16n {vdd-split})
vsplit_c split_c 0 pwl(0 {vdd} 4.4n {vdd} 5.4n {vdd-split} 8n {vdd-split} 8.5n {vdd})
rsplit_t split_t rbl 2k
rsplit_c split_c rblb 2k

.control
save v(vdd) v(rbl) v(rblb) v(sae) v(dout)
tran 5p 16n
let vhalf = v(vdd)[0] / 2
let split = v(rbl) - v(rblb)

* a read whose measure fails counts as wrong
let dout_one = 0
let dout_two = v(vdd)[0]

* split at each sae edge and the output just before sae falls or the run ends
meas tran split_one find split when v(sae)=$&vhalf rise=1
meas tran split_two find split when v(sae)=$&vhalf rise=2
meas tran dout_one find v(dout) at=7.9n
meas tran dout_two find v(dout) at=15.9n
meas tran sae_one when v(sae)=$&vhalf rise=1
meas tran dout_rise when v(dout)=$&vhalf rise=1
meas tran sae_two when v(sae)=$&vhalf rise=2
meas tran dout_fall when v(dout)=$&vhalf fall=1

let errors = 0
if dout_one < vhalf
  let errors = errors + 1
end
if dout_two > vhalf
  let errors = errors + 1
end
let split_one_mv = 1000 * split_one
let split_two_mv = 1000 * split_two
echo "split_one_mv = $&split_one_mv"
echo "split_two_mv = $&split_two_mv"
echo "decision_errors = $&errors"

* the slower of the two decisions
let delay_one = (dout_rise - sae_one) * 1e9
let delay_two = (dout_fall - sae_two) * 1e9
let sense_to_dout_ns = max(delay_one, delay_two)
echo "sense_to_dout_ns = $&sense_to_dout_ns"
.endc

.end
