* Offset-cancelled sense amplifier

* The core keeps the storage nodes (hold) apart from the auxiliary gates (aux), so that
* the loop bench can break both gate paths. The sense amplifier ties them together.
.subckt sense_amp rbl rblb az azb sae rst_n dout vbn vdd vss
xcore rbl rblb az azb sae rst_n dout vbn vdd vss auxp auxn auxp auxn sense_amp_core
.ends sense_amp

.subckt sense_amp_core rbl rblb az azb sae rst_n dout vbn vdd vss holdp holdn auxp auxn

* preamplifier input pair
* even two-finger sizes for a common-centroid layout, wide enough for gm/Id near 17 at ff
xin_n outn rbl tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xin_p outp rblb tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 2.2x the bias diode's width, about 25 uA at tt with its higher drain voltage; at 4.6 um the
* mirror gave about 1.1 uA more in each column, 32 uW over sixteen, where power had no room left
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.38 ps=9.38

* loads
* 26.8 kOhm typical: about 0.5 V drop at ff, the most that keeps the input pair
* saturated at sf, 85 C, and at ss with its high resistance
xload_n vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=26
xload_p vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=26

* auxiliary pair on its own tail
* two fingers, still in weak inversion, at half the drain load of four on the outputs
xaux_n outn auxn auxtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xaux_p outp auxp auxtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 1.7x the bias diode's width, about 17 uA, so that T is 3 or more where A1 is 4
xauxtail auxtail vbn vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38

* auto-zero switches, each output to its own auxiliary gate
* lvt because the outputs sit near 1.0 V at 1.62 V (ss, sf and fs), where a plain PMOS barely conducts
xsw_n outn azb holdn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsw_p outp azb holdp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies take back the channel charge that the switches release
xdummy_n holdn az holdn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_p holdp az holdp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset storage, about 27 fF: above 18 fF for kT/C, and large enough to dilute the
* switches' charge mismatch while the loop still settles within 1.5 ns at sf
xhold_n holdn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xhold_p holdp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* StrongARM latch, fired by sae
* sa_n falls when outp is above outn, that is when the cell holds q=1
* half the width it had: a smaller latch draws less charge from vdd on each read, and sae with it
xsa_tail satail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair kept small: its kickback lands on the 27 kOhm preamplifier outputs
xsa_in_n xn outp satail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsa_in_p xp outn satail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* cross-coupled pair at L 0.3, NMOS two and PMOS one times the input width: half the widths
* of the first sizing, so that their gates hold half the charge that each read takes from vdd,
* and still resolving within the sae pulse at ss, -40 C
xsa_nn sa_n sa_p xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=4 ad=0.58 as=0.87 pd=4.58 ps=6.87
xsa_np sa_p sa_n xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=4 ad=0.58 as=0.87 pd=4.58 ps=6.87
xsa_pn sa_n sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsa_pp sa_p sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* reset devices hold every latch node high while sae is low
xsa_rn sa_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa_rp sa_p sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa_rxn xn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa_rxp xp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch output buffers
* equal loads on sa_n and sa_p, whatever state the output latch holds; twice the minimum
* width, like the output latch below, to shorten sae to dout at ss
xset_p set sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xset_n set sa_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclr_p clear sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclr_n clear sa_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output latch
* NOR set-reset pair: set makes dout 1, clear makes it 0, both low hold it
xq_pa q1 clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_pb q qb q1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_na q clear q2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_nb q qb q2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* always on: matches the reset device under qb, so that a race between set and clear
* during a slow decision favours neither bit
xq_nr q2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqb_pa qb1 set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_pb qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_na qb set qb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqb_nb qb q qb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset devices: rst_n low pulls qb high and cuts its pull-down, so dout reads 0
xqb_pr qb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqb_nr qb2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output driver into the wire to the output flop
xout_p dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n dout qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sense_amp_core
