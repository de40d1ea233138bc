* salvo_bias_ab: cascode and class-AB bias lines of the SALVO summing stage.
* Current inputs, 10 uA each (total 50 uA):
*   i1n  10 uA injected from vdd (pfet mirror output) -> vcn diode
*   i2p  10 uA sunk to vss (nfet mirror output)       -> vcp diode
*   i3n  10 uA injected from vdd                       -> van replica stack
*   i4p  10 uA sunk to vss                             -> lvt level-shift replica (node i4p = p1)
*   i5p  10 uA sunk to vss                             -> vap (class-AB pfet replica)
* van = V_GS(out n @ I_Q) + V_GS(class-AB n @ I_b/2), replicas MRN1 (W/10 at 10 uA) and MRN2
* (4 units against 15 at 37.5 uA).
* vap = vdd - V_SG(out p) + V_GS(lvt follower) - V_SG(class-AB p):
*   MRP1 (output pfet at W/5) carries 20 uA into p2; MRL (lvt follower at W/4, body at source)
*   drops from p2 to p1 with the 10 uA of i4p; MRP2 (class-AB pfet, 4 units) drops from p2 to vap
*   with the 10 uA of i5p. MRP1's gate is p1, so the loop MRP1 -> p2 -> MRL -> p1 sets
*   p1 = vdd - V_SG(out p at 20 uA / (W/5)). Cf1 holds that local loop stable.
* Each diode's gate is fed from its drain through a res_high_po (about 11 kOhm): with the gate
* capacitance of the lines it filters the bias noise; at DC the line equals the diode's drain.
* vcn/vcp: single diodes giving the cascode gate plus about 0.25 V for the mirror (wide swing);
* the four level-shift sinks in salvo_sum are copies of the vcn diode.
.subckt salvo_bias_ab i1n i2p i3n i4p i5p vcn vcp van vap vdd vss
XMBN i1n vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XRF1 i1n vcn vss sky130_fd_pr__res_high_po_0p35 l=10
XMBP i2p vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRF2 i2p vcp vss sky130_fd_pr__res_high_po_0p35 l=10
XMRN2 i3n van n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRF3 i3n van vss sky130_fd_pr__res_high_po_0p35 l=10
XMRP1 p2 i4p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMRL p2 p2 i4p i4p sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRP2 i5p vap p2 p2 sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRF5 i5p vap vss sky130_fd_pr__res_high_po_0p35 l=10
XCF1 p2 vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends salvo_bias_ab
