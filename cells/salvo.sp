* salvo: the SALVO observation port with its control logic, the top cell. Hand-written SPICE; a
* level above salvo_port (mux, bias, core, pad network) and salvo_ctrl (the control logic in the
* kit's sky130_fd_sc_hd cells, cells/salvo_ctrl.sp, typed out from the OpenROAD flow's netlist).
*
* Ports: in0..in3  the four transceiver nodes (in0 baseband I, in1 baseband Q, in2 RSSI, in3 reference)
*        sel0 sel1 the select code from the transceiver's logic, synchronous to clk: 00..11 picks
*                  in0..in3; the logic moves the mux by three edges (en_mux low, then s1 s0, then
*                  en_mux high; design review R9)
*        pd        power-down, high: the logic holds the pad, opens the mux and turns the bias and
*                  the amplifier off at once, with no clock edge (design review G1); the
*                  transceiver's reference source turns off with the same pd
*        clk       the logic's clock (20 ns); it may be stopped in power-down
*        rst_n     reset, low: the same safe state as pd high, with no clock edge
*        iref      10 uA reference current into the bias block (the transceiver's own source)
*        pad       the bonded pad (10 pF outside)
*        vdd vss   one supply for the port and the logic
*
* Wake-up (pd falling): en_amp rises on the logic's second clock edge; bias_ok comes up and,
* after its two-flop synchroniser and the logic's fixed count, hold falls and then en_mux rises.
* bias_ok lost raises hold and opens the mux (and the core turns its output devices off on
* bias_ok itself).
*
* The logic sits beside the port; each control net runs about 150 um. The C elements named Cw*
* are those estimated wire loads, not devices.
.subckt salvo in0 in1 in2 in3 sel0 sel1 pd clk rst_n iref pad vdd vss
xctrl clk rst_n pd sel1 sel0 bias_ok en_amp en_mux hold s1 s0 vdd vss salvo_ctrl
xport in0 in1 in2 in3 s0 s1 en_mux en_amp hold iref pad bias_ok vdd vss salvo_port
* estimated wire loads of the control nets between the logic and the port (about 150 um each)
Cwena en_amp vss 15f
Cwenm en_mux vss 15f
Cwhold hold vss 15f
Cws0 s0 vss 15f
Cws1 s1 vss 15f
Cwok bias_ok vss 15f
.ends salvo
