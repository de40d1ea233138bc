* salvo_port: the SALVO observation port without its control logic: 4:1 mux, bias, the core as a
* unity-gain buffer (inm tied to out) and the pad network. Hand-written SPICE; a level above the
* leaf cells (cells/*.sp) and salvo_core.
*
* Ports: in0..in3  the four transceiver nodes (in0 baseband I, in1 baseband Q, in2 RSSI, in3 reference)
*        s0 s1     static select pins, 00..11 select in0..in3
*        en_mux    high lets the selected gate close (a select change: en_mux low, then s1 s0, then high)
*        en_amp    high turns on the bias branches and the core
*        hold      high turns the output devices off and pulls the pad low
*        iref      10 uA reference current into the bias block (the transceiver's own source)
*        pad       the bonded pad (10 pF outside)
*        bias_ok   output of the bias block: high while the mirrored bias current is above about
*                  half its value (it gates the output devices here, and the logic in salvo)
*        vdd vss
*
* The C elements named Cw* are estimated wire loads between blocks placed apart on the die; they
* are estimates, not devices.
.subckt salvo_port in0 in1 in2 in3 s0 s1 en_mux en_amp hold iref pad bias_ok vdd vss
xmux in0 in1 in2 in3 s0 s1 en_mux vin vdd vss salvo_mux
xbias iref en_amp vbn vbp vcn vcp van vap vrn vrp bias_ok vdd vss salvo_bias
xcore vin out out en_amp bias_ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2
+ vss vdd vss salvo_core
xpad out pad hold vdd vss salvo_pad
* estimated wire loads: mux output to the core's input (about 300 um), core output to the pad
* network (about 200 um), bias bus lines (about 400 um each)
Cwvin vin vss 30f
Cwout out vss 20f
Cwbn vbn vss 40f
Cwbp vbp vss 40f
Cwcn vcn vss 40f
Cwcp vcp vss 40f
Cwan van vss 40f
Cwap vap vss 40f
Cwrn vrn vss 40f
Cwrp vrp vss 40f
.ends salvo_port
