* salvo_output: class-AB common-source output stage of the SALVO buffer.
* MOP/MON: output devices, sized for a saturation voltage under 70 mV at I_Q = 100 uA (weak to
* moderate inversion, review R12): pfet 600/0.5, lvt nfet 120/0.5. BSIM vdsat at the quiescent
* point of the iq bench's transient (tt, about 94 uA): 67 mV (pfet), 66 mV (nfet).
* CM1 (out to the p side) and CM2 (out to gn side): cap_mim_m3_1 32 x 32 um (about 2 pF each),
* set by the noise budget (integrated output noise goes as kT/Cc); each with a res_high_po
* nulling resistor (1p41, l=1, about 0.5 kOhm at tt, near 1/gm of the output devices).
* en, ok, hold: unless en and ok are high and hold is low, MSWP pulls gp to vdd and MSWN pulls gn
* to vss (output off). hold turns the output off too, so that the pad network's weak pull-down
* holds the pad low: with the mux open the buffer's input floats, and a live output stage drove
* the pad to a rail against the 20 kOhm pull-down (design review F3, doc/failures.md).
* cpn: the node CM1 returns to, the class-AB control's top end (irt2 in salvo_sum), ahead of the
* lvt level-shift follower that drives gp. On gp itself CM1's current would flow through the
* follower rather than the summing node: no Miller action on the p side and a rising slew set by
* the follower's 35 uA sink (doc/failures.md). The port list is the plan's with hold after ok, then cpn,
* then son: the output nfet's source on its own port, tied to vss at the port level, so that a
* bench reads the output stage's quiescent current there (review G3: device probes are renumbered
* in the extracted core).
.subckt salvo_output gp gn out en ok hold vdd vss cpn son
* output pfet: L 0.5 so that V_SG exceeds the lvt level shift by the top cascode headroom
XMOP out gp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=60 ad=174 as=174 pd=1200.58 ps=1200.58
* output nfet (lvt, L 0.5; replica in salvo_bias_ab at W/10 and 10 uA)
XMON out gn son vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58
* split Miller capacitors with nulling resistors
XRZ1 out zp vss sky130_fd_pr__res_high_po_1p41 l=1
* each 32 x 32 um drawn as four 16 x 16 um units in parallel (a 2 x 2 array, top plate first):
* top plates on cpn and gn; the bottom plates (metal3, with their capacitance to the substrate)
* on the nulling-resistor side zp and zn, which out drives, not on the high-impedance nodes
XCM1A cpn zp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCM1B cpn zp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCM1C cpn zp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCM1D cpn zp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRZ2 out zn vss sky130_fd_pr__res_high_po_1p41 l=1
XCM2A gn zn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCM2B gn zn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCM2C gn zn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCM2D gn zn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* enable: hb = NOT(hold); nd = NAND(en, ok, hb); on = NOT(nd). Minimum-size static gates; the
* NAND's series nfets at twice the width so that its pull-down matches one nfet.
XG7 hb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG8 hb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1 nd en x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 x1 ok x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG9 x2 hb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 nd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 nd ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG10 nd hb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 on nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6 on nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off switches: wide enough to overpower the summing stage's drive of gp/gn (tens of uA)
XMSWP gp on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSWN gn nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends salvo_output
