* salvo_core: the SALVO amplifier core, the block that is drawn: complementary input stage,
* folded summing stage with floating current source and class-AB control, class-AB output with
* split Miller capacitors. Hand-written SPICE; a level above the leaf cells salvo_input,
* salvo_sum and salvo_output (cells/*.sp).
*
* Ports: inp inm   the buffer's inputs (inm is tied to out at the level above: unity gain)
*        out       the output, ahead of the pad network (feedback is taken here)
*        en ok     enable and bias-good: unless both are high the output devices are held off
*        hold      high holds the output devices off too (the pad network then pulls the pad low)
*        vbn vbp vcn vcp van vap vrn vrp   bias lines from salvo_bias
*        isl isr   ends of the left summing branch's sense resistor (the floating current source)
*        irt1 irt2 ends of the right branch's top sense resistor
*        irb1 irb2 ends of the right branch's bottom sense resistor
*        son       the output nfet's source, tied to vss at the level above (a bench reads the
*                  output stage's quiescent current there; review G3)
*        vdd vss
*
* Wire loads: the C elements named Cw* are estimated wiring capacitance of the nets that run
* between the three stages in the planned floorplan (about 0.1 fF/um of metal 1/2 over
* 100 to 150 um). They are estimates, not devices, and leave this schematic once the core is
* drawn and extracted.
.subckt salvo_core inp inm out en ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2
+ son vdd vss
xin  inp inm dn1 dn2 dp1 dp2 vbn vbp vrn vrp vdd vss salvo_input
xsum dn1 dn2 dp1 dp2 gp gn isl isr irt1 irt2 irb1 irb2 vcn vcp van vap vdd vss salvo_sum
xout gp gn out en ok hold vdd vss irt2 son salvo_output
* estimated wire loads: input-stage drains to the fold nodes (about 120 um each)
Cwdn1 dn1 vss 12f
Cwdn2 dn2 vss 12f
Cwdp1 dp1 vss 12f
Cwdp2 dp2 vss 12f
* summing stage to output-device gates (about 150 um each)
Cwgp gp vss 15f
Cwgn gn vss 15f
* output node: output devices, Miller capacitors and the feedback wire to inm (about 200 um)
Cwout out vss 20f
Cwinm inm vss 10f
.ends salvo_core
