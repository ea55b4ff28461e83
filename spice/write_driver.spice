* Write bitline driver

.subckt write_driver d wde wbl wblb vdd vss

* data complement
xinv_d_n d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_d_p d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wblb low for d=1, a NAND of wde and d
* 1.2 um stack: it writes every cell of the checkerboard at fs, the write corner, and puts 40% less gate
* on wde than the 2 um it had
xpull_wblb_n1 wblb wde wblb_s vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpull_wblb_n0 wblb_s d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* pull-ups restore the bitline before the next read; 0.6 um, half the pull-down, so the
* pull-down wins while wde is rising
xhold_wblb_p1 wblb wde vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xhold_wblb_p0 wblb d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* wbl low for d=0, the same NAND on the data complement
xpull_wbl_n1 wbl wde wbl_s vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpull_wbl_n0 wbl_s d_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xhold_wbl_p1 wbl wde vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xhold_wbl_p0 wbl d_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* estimated wire load, a local run of about 2.5 um at 0.2 fF/um to the two gates it drives
cwire_d_b d_b vss 0.5f

.ends write_driver
