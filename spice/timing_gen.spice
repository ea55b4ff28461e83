* Read and write timing generator

.subckt timing_gen clk re we rst_n pre_b az azb rwl_en sae wde wwl_en vdd vss

* delayed clock
* The gates open a fixed delay after the clock edge, which must outlast the access register's
* clock-to-output by 0.1 ns at every corner, so that an enable that falls after a read or a write
* leaves no runt pulse. The delay is a poly resistor into a gate read by an lvt inverter, which
* grows less from ff to ss than the register's own gates do and keeps the lead short at ss.
xnck0 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpck0 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnd1d d1d clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1d d1d clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1d d1d d1a vss sky130_fd_pr__res_high_po w=0.35 l=22
xc1d vss d1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd1m dm1 d1a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1m dm1 d1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd1t dt1 dm1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1t dt1 dm1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* read and write clocks
xnrc0 rclkb dt1 src vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrc1 src re vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xprc0 rclkb dt1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xprc1 rclkb re vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrcd rclk rclkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xprcd rclk rclkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnwc0 wclkb dt1 swc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwc1 swc we vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpwc0 wclkb dt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpwc1 wclkb we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwcd wclk wclkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwcd wclk wclkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* read delay chain
* Stages 1 and 3 set their delay with a poly resistor into a gate, stages 2, 4 and 5 with a
* long-channel inverter, and two minimum inverters restore each edge. Stages 1 and 2 use lvt
* inverters, whose delay spreads less between ff and ss.
* stage 1 to rm1, the wordline start
* rwl_en must follow az and pre_b by 0.2 ns or more at ff, where the gates are fastest.
xr1 rclkb r1a vss sky130_fd_pr__res_high_po w=0.35 l=23
xc1 vss r1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr1m rm1 r1a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr1m rm1 r1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr1t rt1 rm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr1t rt1 rm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 2 to rm2, the wordline end
* The shortest pulse that still takes the wordline to vdd at ff; it leaves about 450 mV of split
* at ss and fs, where the cells are three times weaker.
xnr2l r2a rt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr2l r2a rt1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnr2m rm2 r2a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr2m rm2 r2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr2t rt2 rm2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr2t rt2 rm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 3 to rm3, the sense start, after the wordline has fallen
* The split holds while the preamplifier settles towards its full gain, so this interval is set by
* a poly resistor of the loads' type into a gate capacitance and tracks the preamplifier's own RC.
xnr3d r3d rt2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr3d r3d rt2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3 r3d r3a vss sky130_fd_pr__res_high_po w=0.35 l=26
xc3 vss r3a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3m rm3 r3a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpr3m rm3 r3a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnr3t rt3 rm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr3t rt3 rm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 4 to rm4, the end of sense and of the precharge release, after the latch has resolved
xnr4l r4a rt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr4l r4a rt3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnr4m rm4 r4a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr4m rm4 r4a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr4t rt4 rm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr4t rt4 rm4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 5 to rt5, the end of auto-zero release, after pre_b falls
xnr5l r5a rt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr5l r5a rt4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnr5m rm5 r5a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr5m rm5 r5a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr5t rt5 rm5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr5t rt5 rm5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write delay chain
* stages 1 to 3 to wm3, the write driver start, after the read has been sensed
* Each long-channel stage takes a 0.42 um PMOS, whose length sets the rising delay: a quarter of
* the gate area of the 1.5 um PMOS the stages had, and so a quarter of the charge that the
* stage before moves in every write. Lengths set so that wde and wwl rise and fall within 0.05 ns
* of the chain with 1.5 um PMOS at ss, so the first write gate stays where flow/ctrl.sdc budgets it.
xnw1l w1a wclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw1l w1a wclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw1m wm1 w1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw1m wm1 w1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnw1t wt1 wm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw1t wt1 wm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xnw2l w2a wt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.03 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw2l w2a wt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw2m wm2 w2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw2m wm2 w2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnw2t wt2 wm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw2t wt2 wm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xnw3l w3a wt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw3l w3a wt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw3m wm3 w3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw3m wm3 w3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnw3t wt3 wm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw3t wt3 wm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stages 4 to 8 run from the write start, so that the write keeps its length after a late read
* stage 4 to wt4
xnw4l w4a nws vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.86 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw4l w4a nws vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.58 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw4m wm4 w4a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw4m wm4 w4a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnw4t wt4 wm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw4t wt4 wm4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stages 5 to 7 to wt7, the write wordline end, a pulse of about 1.5 ns at ss
xnw5l w5a wt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.08 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw5l w5a wt4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw5m wm5 w5a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw5m wm5 w5a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnw5t wt5 wm5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw5t wt5 wm5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xnw6l w6a wt5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.86 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw6l w6a wt5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.58 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw6m wm6 w6a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw6m wm6 w6a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnw6t wt6 wm6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw6t wt6 wm6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xnw7l w7a wt6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.86 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw7l w7a wt6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.58 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw7m wm7 w7a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw7m wm7 w7a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnw7t wt7 wm7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw7t wt7 wm7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 8 to wm8, the write driver end, after the wordline falls
xnw8l w8a wt7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw8l w8a wt7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw8m wm8 w8a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw8m wm8 w8a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnw8t wt8 wm8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw8t wt8 wm8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* auto-zero window, from the delayed clock with re to rt5
xnazw0 azw dt1 sazw0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnazw1 sazw0 re sazw1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnazw2 sazw1 rt5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpazw0 azw dt1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpazw1 azw re vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpazw2 azw rt5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch gates of sixteen columns and wire
xnazb azb azw vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpazb azb azw vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* dummy gates of sixteen columns and wire
* az is taken from azb, so the dummies turn on only after the switches have opened and take
* back the charge that the switches release
xnaz az azb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpaz az azb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* precharge release window, from the delayed clock with re to rm4
xnpr0 npr dt1 spr0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpr1 spr0 re spr1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpr2 spr1 rm4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppr0 npr dt1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppr1 npr re vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppr2 npr rm4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sixteen columns of three precharge gates and wire, about 180 fF
xnpre pre_b npr vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xppre pre_b npr vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* read wordline window, rm1 to rm2, closed by reset within two gates
xnrw0 nrw rm1 srw0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrw1 srw0 rm2 srw1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrw2 srw1 rst_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprw0 nrw rm1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprw1 nrw rm2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprw2 nrw rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sixteen row gates of 3 and 1.5 um and 44 um of line, about 80 fF
xnrwl rwl_en nrw vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprwl rwl_en nrw vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* sense window, rm3 to rm4
xnse0 nse rm3 sse vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnse1 sse rm4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpse0 nse rm3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpse1 nse rm4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* three stages tapered by about three into sixteen latch tails, reset gates and wire, about 180 fF
xnse1b se1 nse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpse1b se1 nse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnse2 se2 se1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpse2 se2 se1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsae sae se2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpsae sae se2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* end of the read: high once neither the precharge release nor sae is on
* The write drivers wait for it, so that the write bitlines never swing while a read is sensed.
xnrd0 read_done sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrd1 read_done pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprd0 srd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xprd1 read_done sae srd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* write start, once wm3 has come and the read has ended
xnws0 nws wm3 sws vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnws1 sws read_done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpws0 nws wm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpws1 nws read_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnws ws nws vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpws ws nws vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* write driver window, from the write start to wm8
xnwd0 nwd ws swd vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xnwd1 swd wm8 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xpwd0 nwd ws vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpwd1 nwd wm8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* sixteen write drivers and wire, about 180 fF
xnwde wde nwd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwde wde nwd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* write wordline start, a copy of wde that follows it by two gates
xnwdb wde_b wde vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwdb wde_b wde vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwdd wde_d wde_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwdd wde_d wde_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write wordline window, wde_d to wt7, closed by reset within two gates
xnww0 nww wde_d sww0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnww1 sww0 wt7 sww1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnww2 sww1 rst_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpww0 nww wde_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpww1 nww wt7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpww2 nww rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sixteen row gates and 44 um of line, about 80 fF; 5/10 um, since the write wordline's pulse is
* long enough for the weaker rise to take it to vdd at every corner
xnwwl wwl_en nww vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpwwl wwl_en nww vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire loads, local runs of about 2.5 um at 0.2 fF/um between neighbouring gates; the
* nodes inside a stack share
* diffusion and carry none
cwire_clkb clkb vss 0.5f
cwire_d1d d1d vss 0.5f
cwire_d1a d1a vss 0.5f
cwire_dm1 dm1 vss 0.5f
cwire_dt1 dt1 vss 0.5f
cwire_rclkb rclkb vss 0.5f
cwire_rclk rclk vss 0.5f
cwire_wclkb wclkb vss 0.5f
cwire_wclk wclk vss 0.5f
cwire_r1a r1a vss 0.5f
cwire_rm1 rm1 vss 0.5f
cwire_rt1 rt1 vss 0.5f
cwire_r2a r2a vss 0.5f
cwire_rm2 rm2 vss 0.5f
cwire_rt2 rt2 vss 0.5f
cwire_r3d r3d vss 0.5f
cwire_r3a r3a vss 0.5f
cwire_rm3 rm3 vss 0.5f
cwire_rt3 rt3 vss 0.5f
cwire_r4a r4a vss 0.5f
cwire_rm4 rm4 vss 0.5f
cwire_rt4 rt4 vss 0.5f
cwire_r5a r5a vss 0.5f
cwire_rm5 rm5 vss 0.5f
cwire_rt5 rt5 vss 0.5f
cwire_w1a w1a vss 0.5f
cwire_wm1 wm1 vss 0.5f
cwire_wt1 wt1 vss 0.5f
cwire_w2a w2a vss 0.5f
cwire_wm2 wm2 vss 0.5f
cwire_wt2 wt2 vss 0.5f
cwire_w3a w3a vss 0.5f
cwire_wm3 wm3 vss 0.5f
cwire_wt3 wt3 vss 0.5f
cwire_w4a w4a vss 0.5f
cwire_nws nws vss 0.5f
cwire_wm4 wm4 vss 0.5f
cwire_wt4 wt4 vss 0.5f
cwire_w5a w5a vss 0.5f
cwire_wm5 wm5 vss 0.5f
cwire_wt5 wt5 vss 0.5f
cwire_w6a w6a vss 0.5f
cwire_wm6 wm6 vss 0.5f
cwire_wt6 wt6 vss 0.5f
cwire_w7a w7a vss 0.5f
cwire_wm7 wm7 vss 0.5f
cwire_wt7 wt7 vss 0.5f
cwire_w8a w8a vss 0.5f
cwire_wm8 wm8 vss 0.5f
cwire_wt8 wt8 vss 0.5f
cwire_azw azw vss 0.5f
cwire_npr npr vss 0.5f
cwire_nrw nrw vss 0.5f
cwire_nse nse vss 0.5f
cwire_se1 se1 vss 0.5f
cwire_se2 se2 vss 0.5f
cwire_read_done read_done vss 0.5f
cwire_ws ws vss 0.5f
cwire_nwd nwd vss 0.5f
cwire_wde_b wde_b vss 0.5f
cwire_wde_d wde_d vss 0.5f
cwire_nww nww vss 0.5f

.ends timing_gen
