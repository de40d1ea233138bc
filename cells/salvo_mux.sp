* salvo_mux: 4:1 CMOS transmission-gate mux with a static 2-to-4 decoder.
* s1 s0 = 00 selects in0, 01 in1, 10 in2, 11 in3; en low opens all four gates.
* Decoder: input inverter pairs on s0, s1, en; NAND2 of the select literals gives the active-low
* decode dkb, an inverter gives dk; the last stage of each gate driver is a NAND2 (dk, en_d) that
* drives the PMOS gate pgk and a NOR2 (dkb, en_b) that drives the NMOS gate ngk, so en enters every
* driver last and both gates of a TG come from complementary outputs of that one stage.
* TG: nfet_01v8_lvt in parallel with a wide pfet_01v8, both at L = 0.15 um, each with its body
* switched to the input while closed (salvo_mux_tg below). Sizes from benches/mux.sp (R_on sweep
* 0 to VDD, four codes, at ss_cold).
* Logic devices: nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 (minimum; drivers load a TG gate of
* about 20 fF, edges well under 1 ns); the NAND2 stacks 0.84/0.18 (see salvo_mux_nand2).

.subckt salvo_mux in0 in1 in2 in3 s0 s1 en out vdd vss

* ---- input buffers: each pin sees one minimum inverter; _b inverted, _d re-driven true ----
XIs0a s0b s0  vdd vss salvo_mux_inv
XIs0b s0d s0b vdd vss salvo_mux_inv
XIs1a s1b s1  vdd vss salvo_mux_inv
XIs1b s1d s1b vdd vss salvo_mux_inv
XIena en_b en  vdd vss salvo_mux_inv
XIenb en_d en_b vdd vss salvo_mux_inv

* ---- decode of s1 s0 (active low dkb, then dk) ----
XD0 d0b s1b s0b vdd vss salvo_mux_nand2
XD1 d1b s1b s0d vdd vss salvo_mux_nand2
XD2 d2b s1d s0b vdd vss salvo_mux_nand2
XD3 d3b s1d s0d vdd vss salvo_mux_nand2
XE0 d0 d0b vdd vss salvo_mux_inv
XE1 d1 d1b vdd vss salvo_mux_inv
XE2 d2 d2b vdd vss salvo_mux_inv
XE3 d3 d3b vdd vss salvo_mux_inv

* ---- last stage: en is the last input of every gate driver (R9) ----
* pgk = NOT(dk AND en), ngk = dk AND en = NOT(dkb OR en_b): complementary.
XP0 pg0 d0 en_d vdd vss salvo_mux_nand2
XN0 ng0 d0b en_b vdd vss salvo_mux_nor2
XP1 pg1 d1 en_d vdd vss salvo_mux_nand2
XN1 ng1 d1b en_b vdd vss salvo_mux_nor2
XP2 pg2 d2 en_d vdd vss salvo_mux_nand2
XN2 ng2 d2b en_b vdd vss salvo_mux_nor2
XP3 pg3 d3 en_d vdd vss salvo_mux_nand2
XN3 ng3 d3b en_b vdd vss salvo_mux_nor2

* ---- transmission gates ----
XT0 in0 out ng0 pg0 vdd vss salvo_mux_tg
XT1 in1 out ng1 pg1 vdd vss salvo_mux_tg
XT2 in2 out ng2 pg2 vdd vss salvo_mux_tg
XT3 in3 out ng3 pg3 vdd vss salvo_mux_tg

.ends salvo_mux

* One transmission gate with switched bodies: a is the input (the transceiver node), b the
* common output, ng/pg the NMOS/PMOS gates. Each switch sits in its own well; while the gate is
* closed its well is tied to a, so neither device has body effect (at ss_cold, 1.71 V, -40 C the
* fixed-body gate left both devices in weak inversion around a = 1.0 V: 6.9 kOhm, review R6;
* doc/failures.md). While the gate is open the wells return to vss and vdd, and the junctions
* to b stay reverse biased for any a and b in 0 to VDD.
* nfet_01v8_lvt W = 16 um at L = 0.18 um, pfet_01v8 W = 32 um (twice, for the hole mobility)
* at the shortest L = 0.15 um (the pfet's threshold rises with L in this kit); two and four
* fingers. The nfet is not at 0.15 um: the kit's n-channel models for L from 0.15 up to 0.18 um
* and fingers wider than about 0.6 um do not converge at ff, -40 C with the gate more than about
* 1.65 V above the source (a closed gate with its input near 0 V), and ngspice fell back to gmin
* stepping at every point of the R_on sweep (doc/failures.md, 21). 0.18 um is the next bin.
* Junctions of multi-finger devices: ad = as = W * 0.29 / 2 um2, pd = ps = W + 2 * 0.29 um.
.subckt salvo_mux_tg a b ng pg vdd vss
XMn a ng b pw sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp a pg b nw sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* body switches (minimum width, they carry only well leakage). Closed: each well goes to a
* through a small CMOS pair, so that it is held at any a from 0 to VDD (one nfet alone lets the
* well float with a near vdd). Open: pw to vss, nw to vdd. The two lvt nfets at L = 0.18 um for
* the same reason as XMn: at 0.15 um three points of the R_on sweep near a = 0.17 V still took
* gmin stepping at ff, -40 C.
XMnb1 pw ng a pw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb2 pw pg a nw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnb3 pw pg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpb1 nw pg a nw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpb2 nw ng a pw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpb3 nw ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* well junctions, estimated from the well outlines (isolated p-well over deep n-well at vdd,
* 10 x 4 um; n-well to substrate, 10 x 5 um): about 20 and 25 fF at mid-rail from the kit's
* junction capacitances. They are estimates like the wire loads and leave once the mux is drawn.
* (The kit's parasitic well-diode models stalled ngspice's operating point with the supply at
* 0 V, so the junctions stand here as their capacitance.)
Cwpw pw vdd 20f
Cwnw nw vss 25f
.ends salvo_mux_tg

* Minimum inverter: y = NOT a.
.subckt salvo_mux_inv y a vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends salvo_mux_inv

* NAND2: y = NOT(a AND b); b is the input next to the output (the late input in the last stage).
* The stacked nfets at L = 0.18 um, not 0.15: at 0.84/0.15 both inputs high (output low) did not
* converge at ff, -40 C (see salvo_mux_tg); the selects are static, the edge is not at stake.
.subckt salvo_mux_nand2 y a b vdd vss
XMn1 y b x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 x a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends salvo_mux_nand2

* NOR2: y = NOT(a OR b); b is the input next to the output.
.subckt salvo_mux_nor2 y a b vdd vss
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp2 y b x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends salvo_mux_nor2
