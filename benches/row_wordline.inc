* The read wordline's other 15 cells of the row, shared by the split and offset benches
* The decoder drives the gates and the wire that the drawn cells hold, as in the macro. Their read
* bitlines are held at the precharge level, so the coupling of the macro's falling bitlines into
* the wordline is left out. The row holds a checkerboard.
xrow1 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow2 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow3 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow4 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow5 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow6 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow7 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow8 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow9 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow10 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow11 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow12 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow13 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow14 vss rwl vdd vdd vdd vdd vdd vss bitcell
xrow15 vss rwl vdd vdd vdd vdd vdd vss bitcell
.ic v(xrow1.q)={vdd} v(xrow1.qb)=0
.ic v(xrow2.q)=0 v(xrow2.qb)={vdd}
.ic v(xrow3.q)={vdd} v(xrow3.qb)=0
.ic v(xrow4.q)=0 v(xrow4.qb)={vdd}
.ic v(xrow5.q)={vdd} v(xrow5.qb)=0
.ic v(xrow6.q)=0 v(xrow6.qb)={vdd}
.ic v(xrow7.q)={vdd} v(xrow7.qb)=0
.ic v(xrow8.q)=0 v(xrow8.qb)={vdd}
.ic v(xrow9.q)={vdd} v(xrow9.qb)=0
.ic v(xrow10.q)=0 v(xrow10.qb)={vdd}
.ic v(xrow11.q)={vdd} v(xrow11.qb)=0
.ic v(xrow12.q)=0 v(xrow12.qb)={vdd}
.ic v(xrow13.q)={vdd} v(xrow13.qb)=0
.ic v(xrow14.q)=0 v(xrow14.qb)={vdd}
.ic v(xrow15.q)={vdd} v(xrow15.qb)=0
