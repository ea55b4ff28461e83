* Row gates and wordline drivers

.subckt row_driver low0 low1 low2 low3 high0 high1 high2 high3 en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* Row k is a NAND3 of high(k div 4), low(k mod 4) and en, and an inverter onto wl(k). Every
* finger is at most 1.5 um wide, so that each row fits the bitcell's 2.74 um pitch.
*
* NAND3 pull-down, en next to wl_b
* The lines settle before en rises, so the devices below en have already discharged the stack
* and only en's device switches. With en at the bottom both edges were slower and en heavier.
* en's device is 1.5 um in one finger to keep en's load down. The line devices are 3 um in two
* fingers, so that little of the stack's resistance is theirs.
* NAND3 pull-up
* en's PMOS alone lifts wl_b when en falls, so it sets the wordline's fall: 3 um in two fingers.
* The line PMOS are minimum. The lines move only while en is low, so these only hold wl_b up in
* the rows that share one line with the selected row.
* Driver
* PMOS 10 um in eight fingers, for a 10 to 90% rise of 0.1 ns into 16 cells at ss. A wider one
* delays the fall, because en's PMOS must then lift more gate.
* NMOS 3 um in two fingers. A wider one sharpens the fall but barely advances it.

* row 0
xnand_wl0_n2 wl0_b en wl0_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl0_n1 wl0_s1 high0 wl0_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl0_n0 wl0_s0 low0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl0_p2 wl0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl0_p1 wl0_b high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl0_p0 wl0_b low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl0_n wl0 wl0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl0_p wl0 wl0_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 1
xnand_wl1_n2 wl1_b en wl1_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl1_n1 wl1_s1 high0 wl1_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl1_n0 wl1_s0 low1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl1_p2 wl1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl1_p1 wl1_b high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl1_p0 wl1_b low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl1_n wl1 wl1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl1_p wl1 wl1_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 2
xnand_wl2_n2 wl2_b en wl2_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl2_n1 wl2_s1 high0 wl2_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl2_n0 wl2_s0 low2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl2_p2 wl2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl2_p1 wl2_b high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl2_p0 wl2_b low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl2_n wl2 wl2_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl2_p wl2 wl2_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 3
xnand_wl3_n2 wl3_b en wl3_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl3_n1 wl3_s1 high0 wl3_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl3_n0 wl3_s0 low3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl3_p2 wl3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl3_p1 wl3_b high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl3_p0 wl3_b low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl3_n wl3 wl3_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl3_p wl3 wl3_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 4
xnand_wl4_n2 wl4_b en wl4_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl4_n1 wl4_s1 high1 wl4_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl4_n0 wl4_s0 low0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl4_p2 wl4_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl4_p1 wl4_b high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl4_p0 wl4_b low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl4_n wl4 wl4_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl4_p wl4 wl4_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 5
xnand_wl5_n2 wl5_b en wl5_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl5_n1 wl5_s1 high1 wl5_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl5_n0 wl5_s0 low1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl5_p2 wl5_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl5_p1 wl5_b high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl5_p0 wl5_b low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl5_n wl5 wl5_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl5_p wl5 wl5_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 6
xnand_wl6_n2 wl6_b en wl6_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl6_n1 wl6_s1 high1 wl6_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl6_n0 wl6_s0 low2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl6_p2 wl6_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl6_p1 wl6_b high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl6_p0 wl6_b low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl6_n wl6 wl6_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl6_p wl6 wl6_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 7
xnand_wl7_n2 wl7_b en wl7_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl7_n1 wl7_s1 high1 wl7_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl7_n0 wl7_s0 low3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl7_p2 wl7_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl7_p1 wl7_b high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl7_p0 wl7_b low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl7_n wl7 wl7_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl7_p wl7 wl7_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 8
xnand_wl8_n2 wl8_b en wl8_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl8_n1 wl8_s1 high2 wl8_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl8_n0 wl8_s0 low0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl8_p2 wl8_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl8_p1 wl8_b high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl8_p0 wl8_b low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl8_n wl8 wl8_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl8_p wl8 wl8_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 9
xnand_wl9_n2 wl9_b en wl9_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl9_n1 wl9_s1 high2 wl9_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl9_n0 wl9_s0 low1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl9_p2 wl9_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl9_p1 wl9_b high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl9_p0 wl9_b low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl9_n wl9 wl9_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl9_p wl9 wl9_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 10
xnand_wl10_n2 wl10_b en wl10_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl10_n1 wl10_s1 high2 wl10_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl10_n0 wl10_s0 low2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl10_p2 wl10_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl10_p1 wl10_b high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl10_p0 wl10_b low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl10_n wl10 wl10_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl10_p wl10 wl10_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 11
xnand_wl11_n2 wl11_b en wl11_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl11_n1 wl11_s1 high2 wl11_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl11_n0 wl11_s0 low3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl11_p2 wl11_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl11_p1 wl11_b high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl11_p0 wl11_b low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl11_n wl11 wl11_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl11_p wl11 wl11_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 12
xnand_wl12_n2 wl12_b en wl12_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl12_n1 wl12_s1 high3 wl12_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl12_n0 wl12_s0 low0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl12_p2 wl12_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl12_p1 wl12_b high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl12_p0 wl12_b low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl12_n wl12 wl12_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl12_p wl12 wl12_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 13
xnand_wl13_n2 wl13_b en wl13_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl13_n1 wl13_s1 high3 wl13_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl13_n0 wl13_s0 low1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl13_p2 wl13_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl13_p1 wl13_b high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl13_p0 wl13_b low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl13_n wl13 wl13_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl13_p wl13 wl13_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 14
xnand_wl14_n2 wl14_b en wl14_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl14_n1 wl14_s1 high3 wl14_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl14_n0 wl14_s0 low2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl14_p2 wl14_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl14_p1 wl14_b high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl14_p0 wl14_b low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl14_n wl14 wl14_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl14_p wl14 wl14_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* row 15
xnand_wl15_n2 wl15_b en wl15_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_wl15_n1 wl15_s1 high3 wl15_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl15_n0 wl15_s0 low3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl15_p2 wl15_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnand_wl15_p1 wl15_b high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_wl15_p0 wl15_b low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_wl15_n wl15 wl15_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xdrv_wl15_p wl15 wl15_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.812 pd=12.32 ps=15.4

* estimated wire loads at 0.2 fF/um
* lines and en, 44 um each along 16 rows of 2.74 um
cwire_low0 low0 vss 8.8f
cwire_low1 low1 vss 8.8f
cwire_low2 low2 vss 8.8f
cwire_low3 low3 vss 8.8f
cwire_high0 high0 vss 8.8f
cwire_high1 high1 vss 8.8f
cwire_high2 high2 vss 8.8f
cwire_high3 high3 vss 8.8f
cwire_en en vss 8.8f
* in each row: wl_b 4 um to the driver gates, each stack joint 1.5 um of local interconnect
* across its fingers, and the driver's drain strap 5 um to the array
cwire_wl0_b wl0_b vss 0.8f
cwire_wl0_s1 wl0_s1 vss 0.3f
cwire_wl0_s0 wl0_s0 vss 0.3f
cwire_wl0 wl0 vss 1f
cwire_wl1_b wl1_b vss 0.8f
cwire_wl1_s1 wl1_s1 vss 0.3f
cwire_wl1_s0 wl1_s0 vss 0.3f
cwire_wl1 wl1 vss 1f
cwire_wl2_b wl2_b vss 0.8f
cwire_wl2_s1 wl2_s1 vss 0.3f
cwire_wl2_s0 wl2_s0 vss 0.3f
cwire_wl2 wl2 vss 1f
cwire_wl3_b wl3_b vss 0.8f
cwire_wl3_s1 wl3_s1 vss 0.3f
cwire_wl3_s0 wl3_s0 vss 0.3f
cwire_wl3 wl3 vss 1f
cwire_wl4_b wl4_b vss 0.8f
cwire_wl4_s1 wl4_s1 vss 0.3f
cwire_wl4_s0 wl4_s0 vss 0.3f
cwire_wl4 wl4 vss 1f
cwire_wl5_b wl5_b vss 0.8f
cwire_wl5_s1 wl5_s1 vss 0.3f
cwire_wl5_s0 wl5_s0 vss 0.3f
cwire_wl5 wl5 vss 1f
cwire_wl6_b wl6_b vss 0.8f
cwire_wl6_s1 wl6_s1 vss 0.3f
cwire_wl6_s0 wl6_s0 vss 0.3f
cwire_wl6 wl6 vss 1f
cwire_wl7_b wl7_b vss 0.8f
cwire_wl7_s1 wl7_s1 vss 0.3f
cwire_wl7_s0 wl7_s0 vss 0.3f
cwire_wl7 wl7 vss 1f
cwire_wl8_b wl8_b vss 0.8f
cwire_wl8_s1 wl8_s1 vss 0.3f
cwire_wl8_s0 wl8_s0 vss 0.3f
cwire_wl8 wl8 vss 1f
cwire_wl9_b wl9_b vss 0.8f
cwire_wl9_s1 wl9_s1 vss 0.3f
cwire_wl9_s0 wl9_s0 vss 0.3f
cwire_wl9 wl9 vss 1f
cwire_wl10_b wl10_b vss 0.8f
cwire_wl10_s1 wl10_s1 vss 0.3f
cwire_wl10_s0 wl10_s0 vss 0.3f
cwire_wl10 wl10 vss 1f
cwire_wl11_b wl11_b vss 0.8f
cwire_wl11_s1 wl11_s1 vss 0.3f
cwire_wl11_s0 wl11_s0 vss 0.3f
cwire_wl11 wl11 vss 1f
cwire_wl12_b wl12_b vss 0.8f
cwire_wl12_s1 wl12_s1 vss 0.3f
cwire_wl12_s0 wl12_s0 vss 0.3f
cwire_wl12 wl12 vss 1f
cwire_wl13_b wl13_b vss 0.8f
cwire_wl13_s1 wl13_s1 vss 0.3f
cwire_wl13_s0 wl13_s0 vss 0.3f
cwire_wl13 wl13 vss 1f
cwire_wl14_b wl14_b vss 0.8f
cwire_wl14_s1 wl14_s1 vss 0.3f
cwire_wl14_s0 wl14_s0 vss 0.3f
cwire_wl14 wl14 vss 1f
cwire_wl15_b wl15_b vss 0.8f
cwire_wl15_s1 wl15_s1 vss 0.3f
cwire_wl15_s0 wl15_s0 vss 0.3f
cwire_wl15 wl15 vss 1f

.ends row_driver
