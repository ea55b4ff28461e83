* Offset-storing loop of the sense amplifier

.include ../spice/sense_amp.spice
.include ../spice/sense_bias.spice

.param common=0 vstart=1.2 lbreak=1e9 cbreak=1

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
ireference vdd ibias 10u
xbias ibias vbn vdd vss sense_bias

* idle controls: auto-zero on, latch reset, output latch released
vhigh_in high_in 0 {vdd}
vlow_in low_in 0 0
xbuf_az high_in vss vss vdd_bench vdd_bench az sky130_fd_sc_hd__buf_2
xbuf_azb low_in vss vss vdd_bench vdd_bench azb sky130_fd_sc_hd__buf_2
xbuf_sae low_in vss vss vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_2
xbuf_rst high_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2

* precharged bitlines
vbitline rbl 0 {vdd}

* open loop: each storage node reaches its auxiliary gate only at DC
xopen rbl rbl az azb sae rst_n dout_open vbn vdd vss holdp holdn auxp auxn sense_amp_core
lbreak_p holdp auxp {lbreak}
lbreak_n holdn auxn {lbreak}
cinject_p auxp inject_p {cbreak}
cinject_n auxn inject_n {cbreak}
vinject_p inject_p 0 dc 0 ac 0.5
vinject_n inject_n 0 dc 0 ac {common-0.5}

* closed loop for the settling step
xclosed rbl rbl az azb sae rst_n dout_closed vbn vdd vss sense_amp
.ic v(xclosed.auxp)={vstart+0.01} v(xclosed.auxn)={vstart-0.01}

* wire loads inside the sense amplifier, from the extracted read column (signoff extract
* signoff/read_column.toml read_column), with the coupling across each pair as its own capacitor
* on both copies of the core; the figures are those of sense_amp_wires.inc, whose node names differ
cwire_open_outp xopen.outp vss 5.96f
cwire_open_outn xopen.outn vss 5.96f
ccouple_open_out xopen.outp xopen.outn 0.48f
cwire_open_holdp holdp vss 4.59f
cwire_open_holdn holdn vss 6.79f
ccouple_open_hold holdp holdn 0.64f
cwire_open_sa_p xopen.sa_p vss 3.8f
cwire_open_sa_n xopen.sa_n vss 3.64f
ccouple_open_sa xopen.sa_p xopen.sa_n 0.79f
cwire_open_xp xopen.xp vss 1.64f
cwire_open_xn xopen.xn vss 1.62f
ccouple_open_x xopen.xp xopen.xn 0.36f
cwire_closed_outp xclosed.xcore.outp vss 5.96f
cwire_closed_outn xclosed.xcore.outn vss 5.96f
ccouple_closed_out xclosed.xcore.outp xclosed.xcore.outn 0.48f
cwire_closed_holdp xclosed.auxp vss 4.59f
cwire_closed_holdn xclosed.auxn vss 6.79f
ccouple_closed_hold xclosed.auxp xclosed.auxn 0.64f
cwire_closed_sa_p xclosed.xcore.sa_p vss 3.8f
cwire_closed_sa_n xclosed.xcore.sa_n vss 3.64f
ccouple_closed_sa xclosed.xcore.sa_p xclosed.xcore.sa_n 0.79f
cwire_closed_xp xclosed.xcore.xp vss 1.64f
cwire_closed_xn xclosed.xcore.xn vss 1.62f
ccouple_closed_x xclosed.xcore.xp xclosed.xcore.xn 0.36f

.control
set wr_singlescale
set wr_vecnames

* differential loop
ac dec 40 1k 100g
let returned = v(holdp) - v(holdn)
let injected = v(auxp) - v(auxn)
let loop = -returned / injected
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_ac.txt loop_re loop_im

* common-mode loop
alterparam common = 1
reset
ac dec 40 1k 100g
let returned_cm = v(holdp) + v(holdn)
let injected_cm = v(auxp) + v(auxn)
let loop_cm = -returned_cm / injected_cm
let loop_cm_re = real(loop_cm)
let loop_cm_im = imag(loop_cm)
wrdata loop_cm.txt loop_cm_re loop_cm_im

* find where the auxiliary gates settle, then step them by 20 mV from there
* the open loop is closed for the transient: a 1 GH inductor stalls the time step
alterparam lbreak = 1e-9
alterparam cbreak = 1e-18
reset
tran 5p 6n 0 20p
meas tran settled find v(xclosed.auxp) at=6n
alterparam vstart = $&settled
reset
tran 5p 6n 0 20p
let gate_difference = v(xclosed.auxp) - v(xclosed.auxn)
wrdata settle.txt gate_difference
.endc

.end
