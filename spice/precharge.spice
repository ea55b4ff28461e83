* Read bitline precharge and equalize

.subckt precharge pre_b rbl rblb vdd
* pull-ups at half the width they first had, for a lighter pre_b: they still restore the
* bitlines between reads in the checkerboard at every corner and at 200 MHz at tt
xpre_t rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_c rblb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equalizer, half the pull-ups' width
xequ rbl pre_b rblb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends precharge
