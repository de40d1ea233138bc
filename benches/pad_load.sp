* pad_load.sp: the load that every bench holding the pad puts on it: the kit's analog pad cell
* with its ESD diodes (sky130_ef_io__analog_esd_pad, the cell SALVO's pad is bonded through)
* and the 10 pF outside the die. Included by the benches; one subcircuit, salvo_tb_pad_load:
*
*   Xpadload pad vdd vss salvo_tb_pad_load
*
* salvo_tb_esd_pad is the kit's netlist of sky130_ef_io__analog_esd_pad
* ($PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_ef_io__analog.spice), the same port list
* and diodes: five pw2nd_11v0 diodes from VSSIO to P_CORE (the primary clamp for a pad pulled
* below VSSIO) and five pd2nw_11v0 diodes from P_CORE to VDDIO (above VDDIO), D elements as the
* kit writes them, on the kit's own diode cards of the device library in ngspice form
* (libs.ref/sky130_fd_pr/spice, included below). Changes, each found in ngspice 45
* (doc/failures.md, 92):
* - area and pj: the kit file writes area=5e+13 pj=1.02e+08, numbers meant to be scaled by
*   .option scale=1e-6 (squared for an area), which ngspice does not apply to a diode. Taken as
*   written, ngspice gives the ten diodes 0.31 F and 13 mA of reverse current each at 0.9 V (tt,
*   27 C, stand-alone op and AC). Here they carry the scaled geometry, area=50 (um2) and pj=102
*   (um), in the units of the cards (cj in F/um2, cjsw in F/um, rs in ohm um2): a 50 x 1 um
*   junction each, 19.6 Ohm of series resistance.
* - the cards: the models that signoff loads (libs.tech/combined) hold these two diodes as
*   subcircuits (parameters area and perim) whose series resistance is 981e-12 ohm um2: at 50 um2
*   that is 2e-11 Ohm, a conductance of 5e10 S, whose rounding errors put about 10 uA of false
*   current on the pad (iq bench, tt: iq 487.8 against 470.9 uA, iq_out 105.0 against 117.3 uA;
*   function bench, tt: pad errors to 19 mV). The device library's cards (rs = 981 ohm um2) give
*   the same junction and none of it. Their junction multipliers (sky130_fd_pr__{n,p}fet_g5v0d10v5
*   __{a,p}junction_mult, set by the kit's ngspice corner files, which signoff does not load) are
*   set to 1 here: the diodes keep their nominal junction at every corner.
* - the metal5 strap R0 from P_PAD to P_CORE (res_generic_m5 w=253 l=0.1, about 10 uOhm) is left
*   out and the two ends are one net in salvo_tb_pad_load: its conductance of about 1e5 S breaks
*   the solution the same way (pd bench, sf_cold: the held pad at 1.97 V).
* With these numbers the ten diodes add 0.40 to 0.43 pF at P_CORE for P_CORE from 0.05 to 1.75 V
* (tt, 27 C), about 4 % on the 10 pF; they leak pA, and begin to clamp (0.12 uA) with the pad
* 0.6 V above VDDIO: a stand-alone op and AC at 1 MHz of this cell, VDDIO 1.8 V.
* tests/test_pad_load.py checks this netlist against the kit's file.
*
* I/O supply ties: the cell's VDDIO (with VDDIO_Q, VDDA, VCCD, VCCHIB, VSWITCH) goes to the
* bench's vdd and VSSIO (with VSSIO_Q, VSSA, VSSD and the two analog mux buses, which the cell
* does not use) to its vss. A pad ring on a 3.3 V VDDIO would bias the five pd2nw diodes deeper
* and lower their capacitance a little; tied to the port's own supply, the diodes are at their
* largest capacitance and conduct first when the pad rises above vdd, the harder case for the
* buffer. Their leakage then flows in the bench's vdd pin and is counted in its supply current
* (pA; nothing a row reads).
.param sky130_fd_pr__nfet_g5v0d10v5__ajunction_mult=1 sky130_fd_pr__nfet_g5v0d10v5__pjunction_mult=1
.param sky130_fd_pr__pfet_g5v0d10v5__ajunction_mult=1 sky130_fd_pr__pfet_g5v0d10v5__pjunction_mult=1
* The two diode model cards (the kit's device library, $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/
* spice/sky130_fd_pr__diode_pw2nd_11v0.model.spice and ..._pd2nw_11v0.model.spice) are included by
* the configurations' [spice] include (signoff/salvo.toml, signoff/salvo_core.toml), where the
* kit's path is known; a deck sees only $ROOT.
.subckt salvo_tb_esd_pad P_CORE VSSA VSSD AMUXBUS_B AMUXBUS_A VDDIO_Q
+ VDDIO VSWITCH VSSIO VDDA VCCD VCCHIB VSSIO_Q P_PAD
* (R0, the metal5 strap P_PAD to P_CORE: left out, see above)
D0 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D1 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D2 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D3 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D4 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D5 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
D6 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
D7 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
D8 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
D9 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
.ends salvo_tb_esd_pad

* the port's pad pin on the cell's P_CORE, and P_PAD (the bond pad) on the same net, which carries
* the 10 pF of the bond wire, package and board to the bench's ground
.subckt salvo_tb_pad_load pad vddio vssio
Xesd pad vssio vssio vssio vssio vddio vddio vddio vssio vddio vddio vddio vssio pad salvo_tb_esd_pad
Cext pad 0 10p
.ends salvo_tb_pad_load
