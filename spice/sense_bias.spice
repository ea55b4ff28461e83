* Sense amplifier bias

.subckt sense_bias ibias vbn vdd vss
* diode for the 10 uA reference; the tails mirror it at L 0.5
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter against kickback from the tails
* about 11 kOhm with 0.4 pF, 5 ns; no DC flows, so vbn equals the diode voltage
xfilter ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=10
xdecap vbn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends sense_bias
