* salvo_bias_in: bias lines of salvo_input.
* ibn: about 5.5 uA injected from vdd (a pfet mirror output of the bias block, 4/2 against the
*      8/2 diode); ibn2: 10 uA from vdd
* ibp: about 4.6 uA sunk to vss (an nfet mirror output, 2/2 against the 4/2 reference); ibp2:
*      10 uA to vss
* Total bias current 30 uA (40 uA until the supply current was won back, design review H2;
* doc/failures.md 82). The half-width mirror outputs do not give half the current (the narrow
* devices' thresholds differ): the tail diodes take the currents that the schematic gives at tt,
* so that each keeps the current density of the tail it copies. The trip lines ibn2, ibp2 stay at
* 10 uA: at half current one mismatch sample of ten at tt lost the gm bench's operating point
* near the lower trip (doc/failures.md 83).
.subckt salvo_bias_in ibn ibp ibn2 ibp2 vbn vbp vrn vrp vdd vss
* Each current lands on its own diode; each line leaves through a 13.6 kOhm res_high_po (no DC
* current) that with the gates it drives filters the diode's noise off the line.
XRF1 ibn vbn vss sky130_fd_pr__res_high_po_0p35 l=10
XRF2 ibp vbp vss sky130_fd_pr__res_high_po_0p35 l=10
XRF3 ibn2 vrn vss sky130_fd_pr__res_high_po_0p35 l=10
XRF4 ibp2 vrp vss sky130_fd_pr__res_high_po_0p35 l=10
* vbn: diode of the N tail unit (80/1 at 25 uA), scaled to 5.5 uA: 17.7/1.
XMBN ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=17.7 l=1 nf=1 ad=5.133 as=5.133 pd=35.98 ps=35.98
* vbp: diode of the P tail unit (270/1 at 27 uA), scaled to 4.6 uA: 45.5/1.
XMBP ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=45.5 l=1 nf=1 ad=13.195 as=13.195 pd=91.58 ps=91.58
* vrn: replica of an N pair device at its former mid-rail current density (8/1 at 12.5 uA ->
* 6.4/1 at 10 uA; the pair is 16/2 now, at the same W/L), body at its source as in the pair, over
* RRN (sets the N-side trip above the lowest CM at which the N tail stays saturated; 2.7 kOhm).
XMRNR ibn2 ibn2 rn1 rn1 sky130_fd_pr__nfet_01v8_lvt w=6.4 l=1 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
XRRN rn1 vss vss sky130_fd_pr__res_high_po_0p35 l=2
* vrp: replica of a P pair device, W/L 272/0.15 at 10 uA: four times Mrp's current density at
* 12.5 uA, so that its V_SG falls less with temperature than the pair's and the P-side trip keeps
* about 0.1 V below the highest CM at which the P tail stays saturated at the hot corners too;
* L 0.15 (below the pair's 0.18) gives back the level. Its well is at vdd, not forward biased
* like the pair's. RRP (1.1 kOhm). Trips (CM where the switch carries half the tail):
* 0.62/1.23 V tt, 0.67/0.92 ss_cold, 0.63/1.23 ss_hot, 0.57/1.50 ff_hot.
XMRPR rp1 rp1 vdd vdd sky130_fd_pr__pfet_01v8 w=272 l=0.15 nf=1 ad=78.88 as=78.88 pd=544.58 ps=544.58
XRRP rp1 ibp2 vss sky130_fd_pr__res_high_po_0p35 l=0.5
.ends salvo_bias_in
* salvo_bias_ab: cascode and class-AB bias lines of the SALVO summing stage.
* Current inputs, 10 uA each (total 50 uA):
*   i1n  10 uA injected from vdd (pfet mirror output) -> vcn diode
*   i2p  10 uA sunk to vss (nfet mirror output)       -> vcp diode
*   i3n  10 uA injected from vdd                       -> van replica stack
*   i4p  10 uA sunk to vss                             -> lvt level-shift replica (node i4p = p1)
*   i5p  10 uA sunk to vss                             -> vap (class-AB pfet replica)
* van = V_GS(out n @ I_Q) + V_GS(class-AB n @ I_b/2), replicas MRN1 (14.5/0.5 at 10 uA against
* the 120/0.5 output nfet: I_Q about 100 uA at tt) and MRN2 (4 units against 15 at 37.5 uA).
* MRN1 and MRP1 are a fifth wider than W/10 and W/5: the output stage's quiescent current was 117 uA
* at tt, 111.6 to 133.3 uA in mismatch samples, and now reads 100 uA (doc/failures.md 82).
* vap = vdd - V_SG(out p) + V_GS(lvt follower) - V_SG(class-AB p):
*   MRP1 (145/0.5, output pfet at W/4.1) carries 20 uA into p2; MRL (lvt follower at W/4, body at source)
*   drops from p2 to p1 with the 10 uA of i4p; MRP2 (the lvt class-AB pfet's replica, 12/0.35
*   against 42/0.35 at 35 uA) drops from p2 to vap with the 10 uA of i5p. MRP1's gate is p1, so the loop MRP1 -> p2 -> MRL -> p1 sets
*   p1 = vdd - V_SG(out p at 20 uA / (W/5)). Cf1 holds that local loop stable.
* Each diode's gate is fed from its drain through a res_high_po (about 11 kOhm): with the gate
* capacitance of the lines it filters the bias noise; at DC the line equals the diode's drain.
* vcn/vcp: single diodes giving the cascode gate plus about 0.25 V for the mirror (wide swing);
* the vcp diode at W/L 1/0.6 leaves the top mirror 0.17 to 0.21 V and the 120/0.7 top cascodes the
* rest of the top headroom (at 0.42/0.6 the mirror took 0.26 V and the cascodes were in triode at
* fs_hot);
* the vcn diode at W/L 2.2/4 (vcn a little under the 0.85 V it gave at 2/4) against the 120/1 bottom cascodes (2.2, not 2,
* gives back the P pair's headroom at CM 0 V that the wider cascodes took: gm_ratio 1.512, not 1.574,
* at sf_cold; at 2/6 it was 2.59 at fs_hot, doc/failures.md 34): the bottom mirror's
* V_DS is 0.21 V at ss_cold and 0.30 V at ff_hot, the right bottom cascode keeps 0.15 V of V_DS
* against its vdsat of 0.11 V at ff_hot, and the P pair keeps its headroom at CM 0 V (doc/failures.md);
* the four level-shift sinks in salvo_sum are copies of the vcn diode.
.subckt salvo_bias_ab i1n i2p i3n i4p i5p vcn vcp van vap vdd vss
XMBN i1n vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=4 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRF1 i1n vcn vss sky130_fd_pr__res_high_po_0p35 l=10
XMBP i2p vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF2 i2p vcp vss sky130_fd_pr__res_high_po_0p35 l=10
XMRN2 i3n van n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=14.5 l=0.5 nf=2 ad=2.1025 as=4.205 pd=15.08 ps=30.16
XRF3 i3n van vss sky130_fd_pr__res_high_po_0p35 l=10
XMRP1 p2 i4p vdd vdd sky130_fd_pr__pfet_01v8 w=145 l=0.5 nf=12 ad=21.025 as=24.5292 pd=148.48 ps=173.2267
XMRL p2 p2 i4p i4p sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMRP2 i5p vap p2 p2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRF5 i5p vap vss sky130_fd_pr__res_high_po_0p35 l=10
XCF1 p2 vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends salvo_bias_ab
* ----------------------------------------------------------------------------------------------
* salvo_bias: the bias block. The reference current iref (10 uA, the transceiver's own source)
* lands on the diode MNR, which stays on whatever en does (review R10: with en low ngspice, and
* silicon, would otherwise drive iref to an absurd voltage). en gates only the mirrored branches:
* each nfet mirror output has an nfet switch in series, and the pfet mirror's diode gate is pulled
* to vdd when en is low. Every mirrored branch is 10 uA (1:1 from MNR, L = 2 um for output
* resistance; W/L 4/2 at 10 uA is about 0.2 V overdrive), but the two tail lines ibp, ibn:
* half-width outputs (nfet 2/2, pfet 4/2), about 4.6 and 5.5 uA (salvo_bias_in), 10 uA less
* supply current.
*   sinks (nfet mirror outputs, 10 uA to vss):  ibp ibp2 (input-stage lines), i2p i4p i5p
*                                              (summing/class-AB lines), the pfet mirror's diode,
*                                              the bias_ok sense branch
*   sources (pfet mirror outputs, 10 uA from vdd): ibn ibn2 (input stage), i1n i3n (summing)
* bias_ok: the sense branch's 10 uA pulls node kok down against RKOK (about 180 kOhm to vdd): k
* falls below an inverter's threshold (about vdd/2) while the mirrored current is above about
* half its value; three inverters make bias_ok = not k. With iref absent or en low, k sits at
* vdd and bias_ok is low, which holds the output stage off (R10).
* ----------------------------------------------------------------------------------------------
.subckt salvo_bias iref en vbn vbp vcn vcp van vap vrn vrp bias_ok vdd vss
* reference diode, always on
XMNR iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet mirror outputs (1:1 from MNR), each with its en switch (W/L 2/0.15, about 60 mV at 10 uA)
XMS1 s1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW1 ibp en s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 s2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 ibp2 en s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 s3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW3 i2p en s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 s4 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW4 i4p en s4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 s5 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW5 i5p en s5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pfet mirror's reference branch
XMS6 s6 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW6 pd1 en s6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the bias_ok sense branch
XMS7 s7 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW7 kok en s7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet mirror: diode MPD (W/L 8/2 at 10 uA, about 0.25 V overdrive) and 1:1 outputs
XMPD pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPU pd1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 ibn pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 ibn2 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 i1n pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 i3n pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bias_ok: RKOK 180 kOhm res_high_po (0.35 um wide, 194 um long) from vdd to kok
XRKOK vdd kok vss sky130_fd_pr__res_high_po_0p35 l=194
XMK1 k1 kok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK2 k1 kok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMK3 k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK4 k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMK5 bias_ok k2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMK6 bias_ok k2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* the input stage's lines and the summing stage's lines
xbin ibn ibp ibn2 ibp2 vbn vbp vrn vrp vdd vss salvo_bias_in
xbab i1n i2p i3n i4p i5p vcn vcp van vap vdd vss salvo_bias_ab
.ends salvo_bias
