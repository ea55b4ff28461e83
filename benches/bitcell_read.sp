* Bitcell read current

.include ../spice/bitcell.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}

* hold the read bitlines at vdd through current probes
vrbl vdd rbl 0
vrblb vdd rblb 0

* raise rwl at 1 ns through a real gate
vrwl rwl_src 0 pwl(0 0 1n 0 1.05n {vdd})
xbuf_rwl rwl_src vss vss vdd_bench vdd_bench rwl sky130_fd_sc_hd__buf_2

* keep the write port idle with q at 0
xdut vss rwl vdd vdd rbl rblb vdd vss bitcell
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
save i(vrbl) v(rwl) v(xdut.q)
tran 1p 3n

* read the settled current 1.5 ns after the edge
meas tran read_current find i(vrbl) at=2.5n
meas tran q_disturb max v(xdut.q) from=1n to=3n
let read_current_ua = read_current * 1e6
let disturb_mv = q_disturb * 1000
echo "read_current_ua = $&read_current_ua"
echo "q_disturb_mv = $&disturb_mv"
.endc

.end
