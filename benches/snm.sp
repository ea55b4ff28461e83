* Bitcell static noise margins

.include ../spice/bitcell.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* read: rwl high, read bitlines precharged, write bitlines idle at vdd
xread_a low high high high high high vdd vss bitcell
xread_b low high high high high high vdd vss bitcell

* hold: both wordlines low
xhold_a low low high high high high vdd vss bitcell
xhold_b low low high high high high vdd vss bitcell

* force one storage node of each half cell from the sweep
vunit unit 0 dc 0
esweep sweep 0 unit 0 {vdd}
vforce_read_a xread_a.q sweep dc 0
vforce_read_b xread_b.qb sweep dc 0
vforce_hold_a xhold_a.q sweep dc 0
vforce_hold_b xhold_b.qb sweep dc 0

* Write margin is the highest wbl voltage that flips a cell holding q=1 with wwl high.
* Ramp wbl slowly from vdd to 0 so that the cell tracks it quasi-statically.
xwrite high low wbl_ramp high high high vdd vss bitcell
vramp wbl_ramp 0 pwl(0 {vdd} 1n {vdd} 21n 0)
.ic v(xwrite.q)={vdd} v(xwrite.qb)=0

.control
set wr_singlescale
set wr_vecnames
dc vunit 0 1 1m
wrdata butterfly.txt v(sweep) v(xread_a.qb) v(xread_b.q) v(xhold_a.qb) v(xhold_b.q)

tran 5p 22n
meas tran flip_v find v(wbl_ramp) when v(xwrite.q)=v(xwrite.qb)
let write_margin = flip_v * 1000
echo "write_margin_mv = $&write_margin"
.endc

.end
