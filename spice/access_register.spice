* Port B access register

.subckt access_register clk rst_n dlow0 dlow1 dlow2 dlow3 dhigh0 dhigh1 dhigh2 dhigh3 ren_b wen_a
+ clk_buf low0 low1 low2 low3 high0 high1 high2 high3 re we vdd vss

* clock buffer
* The timing generator hangs on clk_buf too, so its gates and these registers share one clock path.
* 1.5/3 um into 5/10 um: ten register clocks of about 5 fF, the timing generator's input and 60 um
* of wire, in about 0.15 ns from the pin at ss
xck1_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck1_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck2_n clk_buf clk_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xck2_p clk_buf clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* predecoded lines of port B
xlow0 dlow0 clk_buf rst_n low0 vdd vss access_flop
xlow1 dlow1 clk_buf rst_n low1 vdd vss access_flop
xlow2 dlow2 clk_buf rst_n low2 vdd vss access_flop
xlow3 dlow3 clk_buf rst_n low3 vdd vss access_flop
xhigh0 dhigh0 clk_buf rst_n high0 vdd vss access_flop
xhigh1 dhigh1 clk_buf rst_n high1 vdd vss access_flop
xhigh2 dhigh2 clk_buf rst_n high2 vdd vss access_flop
xhigh3 dhigh3 clk_buf rst_n high3 vdd vss access_flop

* enables
xren ren_b clk_buf rst_n re vdd vss access_flop
xwen wen_a clk_buf rst_n we vdd vss access_flop

* estimated wire loads at 0.2 fF/um
* clk_n 5 um, clk_buf and rst_n 60 um along ten registers of about 6 um
cwire_clk_n clk_n vss 1f
cwire_clk_buf clk_buf vss 12f
cwire_rst_n rst_n vss 12f

.ends access_register

* Positive-edge register, cleared while rst_n is low
* Transmission-gate master and slave. The master opens while ck is low, the slave while ck is high.
.subckt access_flop d ck rst_n q vdd vss

* local clock complement, minimum width: ten of them hang on clk_buf, so each um here adds ten to
* the clock's load, and every gate input still leads its gate by 0.1 ns or more (register_lead)
xckn_n ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckn_p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master gate
xmg_n d ckn m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg_p d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master stage, high while rst_n is low
* 1.68 um on both sides drive the slave gate and s1, with the output driver's gates, when ck rises
xm2_pa m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_pb m2 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_na m2 m1 sm2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_nb sm2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* master keeper, closed while ck is high
xmk_pa mk_p m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk_pc m1 ckn mk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk_nc m1 ck mk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk_na mk_n m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave gate
* 1.26 um each; the NMOS side takes ck itself, one inverter ahead of ckn, for the faster rising output
xsg_n m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsg_p m2 ckn s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* slave keeper, a NAND of s2 and rst_n closed while ck is low, so a reset holds s1 high
xs2_n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk_pc sk_p ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk_pa s1 s2 sk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk_pb s1 rst_n sk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk_nc s1 ckn sk_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk_na sk_n1 s2 sk_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk_nb sk_n2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* 3/1.5 um: four row gates, 44 um of line along the rows and the wire from the register, about
* 30 fF, within 0.45 ns of the clock pin at ss
xq_n q s1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq_p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire loads, local runs of a few um inside the register
cwire_ckn ckn vss 1f
cwire_m1 m1 vss 0.5f
cwire_m2 m2 vss 1f
cwire_s1 s1 vss 1f
cwire_s2 s2 vss 0.5f

.ends access_flop
