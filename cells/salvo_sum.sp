* salvo_sum: folded summing stage of the SALVO buffer (Hogervorst summing circuit).
* Cascoded pfet mirror on top and cascoded lvt nfet mirror below, both with their inputs in the
* left branch. N pair drains fold into the top, P pair drains into the bottom: dn1/dp1 (the +
* input's devices) go to the RIGHT folds so that the output follows inp.
* Left branch: floating current source (FCS, MF1 pfet + MF2 nfet, gates at vap/van) sets
* I_b = 75 uA. Right branch: class-AB control (MA1 pfet + MA2 nfet, gates at vap/van) between
* u (irt2) and gn (irb1). R5 level shift: the output pfet gate gp is u minus V_GS of an
* nfet_01v8_lvt follower (MLR, drain at vdd, own p-well with body at source) carrying a fixed
* 40 uA, so the P side of the translinear loop reads
*   vdd - vap = V_SG(out p) - V_GS(lvt follower) + V_SG(MA1)
* and no node sits two PMOS V_SG below vdd. The top mirror's input is taken through the same
* follower (MLL, 10 uA) so that the FCS sees the class-AB's voltages. The follower current comes
* from vdd, not from a branch, so both summing branches carry I_b alone.
* Fold nodes sit about 0.25 V from their rails (set by vcp/vcn). Clamps MKT/MKB feed a right fold
* only when it is pulled far from its rail (the starving edge of design-review R1).
* Sense resistors: isl-isr (left), irt1-irt2 and irb1-irb2 (right), res_high_po_1p41 l=0.5 (~0.19 kOhm
* tt, about 15 mV at I_b). Short, since each sits in a cascode's drain headroom: at l=2 irb1-irb2
* (55 mV) put the right bottom cascode in triode at the hot corners (doc/failures.md).
* Bias (salvo_bias_ab): vcp, vcn wide-swing cascode gates; van, vap translinear replicas.
* The follower sinks (MS*) are copies of the vcn bias diode (10 uA each).
.subckt salvo_sum dn1 dn2 dp1 dp2 gp gn isl isr irt1 irt2 irb1 irb2 vcn vcp van vap vdd vss
* --- top pfet mirror (input = left), W/L 70/0.7: vdsat about 0.16 V at 87.5 uA, V_SD near 0.25 V
* (each drawn as four units of two fingers, interdigitated with its partner, dummies at the ends)
XMP1A dn2 xl vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.7 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
XMP1B dn2 xl vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.7 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
XMP1C dn2 xl vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.7 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
XMP1D dn2 xl vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.7 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
XMP2A dn1 xl vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.7 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
XMP2B dn1 xl vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.7 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
XMP2C dn1 xl vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.7 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
XMP2D dn1 xl vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.7 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
* top cascodes, gate vcp
XMPC1A isl vcp dn2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.7 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPC1B isl vcp dn2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.7 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPC1C isl vcp dn2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.7 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPC1D isl vcp dn2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.7 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPC2A irt1 vcp dn1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.7 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPC2B irt1 vcp dn1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.7 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPC2C irt1 vcp dn1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.7 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPC2D irt1 vcp dn1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.7 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
* --- bottom lvt nfet mirror (input = left), W/L 24/1: vdsat 0.15 to 0.17 V at 87 to 120 uA
* (each drawn as four one-finger units, interdigitated with its partner, dummies at the ends)
XMN1A dp2 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1B dp2 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1C dp2 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1D dp2 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2A dp1 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2B dp1 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2C dp1 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2D dp1 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bottom cascodes, gate vcn. The right one's drain is gn - I_b R_B (0.45 V at ff_hot), the left one's
* the mirror gate bl (0.6 V). W/L 80/1 (moderate inversion, vdsat 0.07 to 0.11 V): on the bottom
* rail's rising edge the right one carries I_b + 4 I_U, and at 20/1 its V_GS rose 40 mV, pulled dp1
* to 0.13 V and the right mirror device into triode at ss_cold (9 uA of the slew current lost,
* rail_slew 0.91, doc/failures.md). Quiescent, vcn leaves each mirror 0.21 V (ss_cold) to 0.30 V
* (ff_hot), and the right cascode 0.15 V of V_DS against its 0.11 V vdsat at ff_hot.
* (each drawn as four units of four fingers, interdigitated with its partner)
XMNC1A bl vcn dp2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMNC1B bl vcn dp2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMNC1C bl vcn dp2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMNC1D bl vcn dp2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMNC2A irb2 vcn dp1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMNC2B irb2 vcn dp1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMNC2C irb2 vcn dp1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMNC2D irb2 vcn dp1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* --- input stage drains: + input's devices to the right folds
* (the fold nodes are the ports themselves: dn1, dn2, dp1, dp2)
* --- left branch: sense resistor, FCS, top-mirror follower
XRL isl isr vss sky130_fd_pr__res_high_po_1p41 l=0.5
XMF1 bl vap isr isr sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMF2 isr van bl vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=29 as=29 pd=200.58 ps=200.58
* lvt follower into the top mirror gate (10 uA): ten times MLR's current density, whose higher
* V_GS sets isl within 20 mV of irt1, so the top mirror's two drains agree (both top cascodes
* run near triode at the hot corners and would pass a difference on)
XMLL vdd isr xl xl sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL1 xl vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- right branch: sense resistors, class-AB control, level-shift follower
XRT irt1 irt2 vss sky130_fd_pr__res_high_po_1p41 l=0.5
XRB irb1 irb2 vss sky130_fd_pr__res_high_po_1p41 l=0.5
* gn is the class-AB's bottom end (irb1) seen through a short gate resistor (no DC current,
* about 0.13 kOhm), so irb1 and gn stay two ports of one node at DC
XRG irb1 gn vss sky130_fd_pr__res_high_po_5p73 l=1
* class-AB pfet: 15 units of 2/0.25 (short L: low pfet threshold, keeps vap off vss at ss_cold) (replica in salvo_bias_ab: 4 units at 10 uA -> 37.5 uA here)
XMA1 irb1 vap irt2 irt2 sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* class-AB nfet: 15 units of 1/0.5 (replica: 4 units at 10 uA)
XMA2 irt2 van irb1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
* level shift: lvt follower u -> gp, 40 uA from four vcn-copy sinks (replica: W/4 at 10 uA)
XMLR vdd irt2 gp gp sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSR1 gp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR2 gp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR3 gp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR4 gp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- R1 starving clamps on the right folds (off at 0.25 V from the rail, on beyond about 0.45 V)
XMKT vdd vdd dn1 dn1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKB dp1 dp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends salvo_sum
