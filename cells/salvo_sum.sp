* salvo_sum: folded summing stage of the SALVO buffer (Hogervorst summing circuit).
* Cascoded pfet mirror on top and cascoded lvt nfet mirror below, both with their inputs in the
* left branch. N pair drains fold into the top, P pair drains into the bottom: dn1/dp1 (the +
* input's devices) go to the RIGHT folds so that the output follows inp.
* Left branch: floating current source (FCS, MF1 pfet + MF2 nfet, gates at vap/van) sets
* I_b (77 uA at tt, 0.9 V: MF1 70, MF2 8; op of the whole port, schematic). Right branch: class-AB control (MA1 pfet + MA2 nfet, gates at vap/van) between
* u (irt2) and gn (irb1). R5 level shift: the output pfet gate gp is u minus V_GS of an
* nfet_01v8_lvt follower (MLR, drain at vdd, own p-well with body at source) carrying a fixed
* 40 uA, so the P side of the translinear loop reads
*   vdd - vap = V_SG(out p) - V_GS(lvt follower) + V_SG(MA1)
* and no node sits two PMOS V_SG below vdd. Top headroom: the right top cascode's drain sits at
* irt1 = vdd - V_SG(out p) + V_GS(MLR) + I_b R_T, so V_SG(out p) - V_GS(MLR) must hold the top
* mirror's and the top cascode's V_SD. The pfet V_SG falls about 0.3 V from -40 to 85 C, the lvt
* V_GS far less: hot corners are short of top headroom (both top cascodes were in triode at
* fs_hot and ff_hot, 10 mV error at the 1.5 V input), cold corners short of vap (0.04 V at
* sf_cold, the vap sink in triode, MA1 at a third of its current). MA1 and MF1 are lvt pfets
* (vap up by about 0.5 V at every corner) and MLR runs at low current density (V_GS 65 mV
* lower), which buys the top back (doc/failures.md, review F1). The top mirror's input is taken through the same
* follower (MLL, 10 uA) so that the FCS sees the class-AB's voltages. The follower current comes
* from vdd, not from a branch, so both summing branches carry I_b alone.
* Fold nodes sit about 0.25 V from their rails (set by vcp/vcn). Clamps MKT/MKB feed a right fold
* only when it is pulled far from its rail (the starving edge of design-review R1).
* Sense resistors: isl-isr (left), irt1-irt2 and irb1-irb2 (right), res_high_po_5p73 l=0.51 (a few
* mV at I_b; 0.51, not the kit's least 0.5, so that Magic's P+poly.1a passes the drawn contact heads). Short and wide, since each sits in a cascode's drain headroom: at l=2 irb1-irb2
* (55 mV) put the right bottom cascode in triode at the hot corners, and the 1p41 width still
* took 40 mV of the top headroom at fs_hot (doc/failures.md).
* Bias (salvo_bias_ab): vcp, vcn wide-swing cascode gates; van, vap translinear replicas.
* The follower sinks (MS*) are copies of the vcn bias diode (10 uA each).
.subckt salvo_sum dn1 dn2 dp1 dp2 gp gn isl isr irt1 irt2 irb1 irb2 vcn vcp van vap vdd vss
* --- top pfet mirror (input = left), W/L 240/0.85 (was 140/0.7): vdsat 0.09 (ss_cold) to 0.12 V
* (ff_hot) at 88 to 105 uA, V_SD 0.17 to 0.19 V (op at 0.9 V input, schematic). At 70/0.7 its
* vdsat (0.19 V at fs_hot) and the cascode's left the cascode in triode. Its current mismatch
* (gm/I times the V_T mismatch) on I_b is most of the static offset, which the gm's variation
* over the common mode turns into an offset that moves with the input (THD in mismatch samples):
* 240/0.85 has 2.1 times the gate area of 140/0.7. Longer at the same W/L costs gm_ratio at
* sf_cold, CM 0 V (a higher V_SG: 35/1 units gave 1.599, 49.5/0.99 with the bottom mirror 1.569);
* wider lowers it (doc/failures.md 81).
* (each drawn as four units of four fingers, interdigitated with its partner, dummies at the ends)
XMP1A dn2 xl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.85 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMP1B dn2 xl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.85 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMP1C dn2 xl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.85 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMP1D dn2 xl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.85 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMP2A dn1 xl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.85 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMP2B dn1 xl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.85 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMP2C dn1 xl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.85 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMP2D dn1 xl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.85 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
* top cascodes, gate vcp: W/L 120/0.7, vdsat 0.09 to 0.14 V; V_SD 0.17 V or more at every corner
* (at 60/0.7 they sat at 0.06 V in triode at fs_hot)
* (each drawn as four units of four fingers, interdigitated with its partner, dummies at the ends)
XMPC1A isl vcp dn2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.7 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMPC1B isl vcp dn2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.7 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMPC1C isl vcp dn2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.7 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMPC1D isl vcp dn2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.7 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMPC2A irt1 vcp dn1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.7 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMPC2B irt1 vcp dn1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.7 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMPC2C irt1 vcp dn1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.7 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMPC2D irt1 vcp dn1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.7 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
* --- bottom lvt nfet mirror (input = left), W/L 32/2 (was 24/1): the largest noise source
* (55 % of the output noise power at tt with 24/1): W/L 4 against 6 lowers its gm/I at the hot
* corners from 9.0 to 7.0 /V (vdsat 0.22 V against V_DS 0.27 V at fs_hot and ff_hot; 0.13 V
* against 0.20 V at ss_cold; op at 0.9 V input, schematic), and 2.7 times the gate area lowers
* its share of the offset. Longer still leaves no V_DS margin at the hot corners, where the
* quiescent V_DS is set by vcn and the P pair's headroom at CM 0 V (doc/failures.md 34, 81).
* (each drawn as four one-finger units, interdigitated with its partner, dummies at the ends)
XMN1A dp2 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1B dp2 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1C dp2 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1D dp2 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2A dp1 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2B dp1 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2C dp1 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2D dp1 bl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bottom cascodes, gate vcn. The right one's drain is gn - I_b R_B (0.45 V at ff_hot), the left one's
* the mirror gate bl (0.6 V). W/L 120/1 (moderate inversion, vdsat 0.07 to 0.11 V): on the bottom
* rail's rising edge the right one carries I_b + 4 I_U, and at 20/1 its V_GS rose 40 mV, pulled dp1
* to 0.13 V and the right mirror device into triode at ss_cold (9 uA of the slew current lost,
* rail_slew 0.91); at 80/1 rail_slew was 1.0007 at ss_cold, at 120/1 with the vcn diode at 2.2/4
* it is 1.007 (doc/failures.md 19 and 34). Quiescent, vcn leaves each mirror 0.21 V (ss_cold) to
* 0.30 V (ff_hot), and the right cascode 0.15 V of V_DS against its 0.11 V vdsat at ff_hot.
* (each drawn as four units of 30/1 in four fingers, interdigitated with its partner)
XMNC1A bl vcn dp2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMNC1B bl vcn dp2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMNC1C bl vcn dp2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMNC1D bl vcn dp2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMNC2A irb2 vcn dp1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMNC2B irb2 vcn dp1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMNC2C irb2 vcn dp1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMNC2D irb2 vcn dp1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
* --- input stage drains: + input's devices to the right folds
* (the fold nodes are the ports themselves: dn1, dn2, dp1, dp2)
* --- left branch: sense resistor, FCS, top-mirror follower
XRL isl isr vss sky130_fd_pr__res_high_po_5p73 l=0.51
* FCS: lvt pfet 109/0.35 and lvt nfet 120/0.5 (15 % over 90 and 100: the right bottom branch kept
* 25 % of its mid-rail current in only nine of ten mismatch samples at sf_cold, doc/failures.md 33;
* 5 % more again with the replicas MRN1, MRP1 widened for the output stage's current, which
* lowered van and raised vap, doc/failures.md 82)
XMF1 bl vap isr isr sky130_fd_pr__pfet_01v8_lvt w=109 l=0.35 nf=8 ad=15.805 as=19.7563 pd=111.32 ps=139.15
XMF2 isr van bl vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48
* lvt follower into the top mirror gate (10 uA): ten times MLR's current density, whose higher
* V_GS sets isl within 20 mV of irt1, so the top mirror's two drains agree (both top cascodes
* run near triode at the hot corners and would pass a difference on)
XMLL vdd isr xl xl sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSL1 xl vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=4 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* --- right branch: sense resistors, class-AB control, level-shift follower
XRT irt1 irt2 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRB irb1 irb2 vss sky130_fd_pr__res_high_po_5p73 l=0.51
* gn is the class-AB's bottom end (irb1) seen through a short gate resistor (no DC current,
* about 0.13 kOhm), so irb1 and gn stay two ports of one node at DC
XRG irb1 gn vss sky130_fd_pr__res_high_po_5p73 l=1
* class-AB pfet: lvt 48/0.35 (replica MRP2 in salvo_bias_ab, 12/0.35 at 10 uA -> 40 uA here). lvt
* keeps vap 0.4 V or more off vss at the cold corners; as a regular pfet (30/0.25) vap fell to
* 0.04 V at sf_cold and this device carried 9 uA (review F1). 48 and MA2's 17.25 follow the FCS's
* 15 % more I_b (doc/failures.md, 33), so the output stage's quiescent current holds
XMA1 irb1 vap irt2 irt2 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* class-AB nfet: 15 units of 1/0.5 (replica: 4 units at 10 uA)
XMA2 irt2 van irb1 vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=0.5 nf=3 ad=2.501 as=2.501 pd=17.83 ps=17.83
* level shift: lvt follower u -> gp, 40 uA from four sinks, each a copy of the vcn diode (2.2/4 at
* 10 uA; replica: W/4 at 10 uA)
XMLR vdd irt2 gp gp sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMSR1 gp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=4 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMSR2 gp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=4 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMSR3 gp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=4 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMSR4 gp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=4 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* --- R1 starving clamps on the right folds (off at 0.25 V from the rail, on beyond about 0.45 V)
XMKT vdd vdd dn1 dn1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKB dp1 dp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends salvo_sum
