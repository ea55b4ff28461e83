* Address predecoder

.subckt predecoder a0 a1 a2 a3 low0 low1 low2 low3 high0 high1 high2 high3 vdd vss

* address complements
* A falling complement starts the slow rise through a NOR's series PMOS, so the pull-down is
* nearly as wide as the pull-up.
xinv_a0_n a0_b a0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_a0_p a0_b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xinv_a1_n a1_b a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_a1_p a1_b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xinv_a2_n a2_b a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_a2_p a2_b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xinv_a3_n a3_b a3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_a3_p a3_b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Each line is a NOR2 of the two inputs that must be low, so a true input reaches the line
* through one gate and a complement through two.
* Series PMOS of 2 um and NMOS of 0.5 um. A cut with 3 um PMOS was 14 ps faster from the pin at
* ss but loaded the pin 1.4 times as much, and from a buf_2 it was slower.
* The complement, where there is one, is on the PMOS next to the line, because it arrives last.

* predecoder a1a0
xnor_low0_n0 low0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_low0_n1 low0 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_low0_p1 low0_s a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_low0_p0 low0 a0 low0_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xnor_low1_n0 low1 a0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_low1_n1 low1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_low1_p1 low1_s a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_low1_p0 low1 a0_b low1_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xnor_low2_n0 low2 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_low2_n1 low2 a1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_low2_p0 low2_s a0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_low2_p1 low2 a1_b low2_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xnor_low3_n0 low3 a0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_low3_n1 low3 a1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_low3_p1 low3_s a1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_low3_p0 low3 a0_b low3_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* predecoder a3a2
xnor_high0_n0 high0 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_high0_n1 high0 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_high0_p1 high0_s a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_high0_p0 high0 a2 high0_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xnor_high1_n0 high1 a2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_high1_n1 high1 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_high1_p1 high1_s a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_high1_p0 high1 a2_b high1_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xnor_high2_n0 high2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_high2_n1 high2 a3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_high2_p0 high2_s a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_high2_p1 high2 a3_b high2_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xnor_high3_n0 high3 a2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_high3_n1 high3 a3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_high3_p1 high3_s a3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_high3_p0 high3 a2_b high3_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads at 0.2 fF/um
* inputs and complements, 6 um each to an inverter and two NOR gates
cwire_a0 a0 vss 1.2f
cwire_a1 a1 vss 1.2f
cwire_a2 a2 vss 1.2f
cwire_a3 a3 vss 1.2f
cwire_a0_b a0_b vss 1.2f
cwire_a1_b a1_b vss 1.2f
cwire_a2_b a2_b vss 1.2f
cwire_a3_b a3_b vss 1.2f
* series PMOS joints, 1 um of local interconnect
cwire_low0_s low0_s vss 0.2f
cwire_low1_s low1_s vss 0.2f
cwire_low2_s low2_s vss 0.2f
cwire_low3_s low3_s vss 0.2f
cwire_high0_s high0_s vss 0.2f
cwire_high1_s high1_s vss 0.2f
cwire_high2_s high2_s vss 0.2f
cwire_high3_s high3_s vss 0.2f
* lines, 3 um each to the block edge
cwire_low0 low0 vss 0.6f
cwire_low1 low1 vss 0.6f
cwire_low2 low2 vss 0.6f
cwire_low3 low3 vss 0.6f
cwire_high0 high0 vss 0.6f
cwire_high1 high1 vss 0.6f
cwire_high2 high2 vss 0.6f
cwire_high3 high3 vss 0.6f

.ends predecoder
