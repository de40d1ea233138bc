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
* Drawn by layout/salvo_core.py (make layout); signoff/salvo_core.toml matches it to this
* schematic and simulates the extracted netlist. Each device's finger count and junction areas
* in the three stages are those drawn.
.subckt salvo_core inp inm out en ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2
+ son vdd vss
xin  inp inm dn1 dn2 dp1 dp2 vbn vbp vrn vrp vdd vss salvo_input
xsum dn1 dn2 dp1 dp2 gp gn isl isr irt1 irt2 irb1 irb2 vcn vcp van vap vdd vss salvo_sum
xout gp gn out en ok hold vdd vss irt2 son salvo_output
.ends salvo_core
