* Read bitline precharge and equalize

.subckt precharge pre_b rbl rblb vdd
* pull-ups restore about 25 fF from a full-swing read within 0.5 ns at ss
xpre_t rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_c rblb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equalizer
xequ rbl pre_b rblb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends precharge
