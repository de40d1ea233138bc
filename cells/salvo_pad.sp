* salvo_pad: the pad network between the buffer's output (out, where feedback is taken) and the
* bonded pad (10 pF outside). Hand-written SPICE.
* Ports: out pad hold vdd vss
*   XRISO  series res_high_po R_iso, about 0.2 kOhm: isolates the 10 pF from the Miller loop
*          (zero 1/(2 pi R_iso 10 pF) near 80 MHz, architecture section 3), limits the current
*          that the buffer drives into the clamps, and stands between the pad and the output
*          devices' drains. 5.73 um wide (the widest kit body) so that the full slew current
*          passes without current crowding; 3.5 um long: 0.61 squares of 325 Ohm/sq plus the
*          contacts.
*   XMCN   grounded-gate nfet clamp, pad to vss: off while the pad is inside the rails; conducts
*          when the pad is pulled below vss. Secondary protection: a thin-oxide device, W 20 um
*          at L 0.5 um, about 3 um2 of drain (about 20 fF of junction on the pad), no ESD clamp
*          (a 2 kV HBM pulse is about 1.3 A). The primary protection is the pad cell the port is
*          bonded through, the kit's sky130_ef_io__analog_esd_pad (five diodes to VDDIO, five to
*          VSSIO, with the chip's rail clamps outside this IP; the benches load the pad with it,
*          benches/pad_load.sp); R_iso keeps the output devices behind both.
*   XMCP   gate-at-vdd pfet clamp, pad to vdd: the mirror of XMCN for a pad pulled above vdd;
*          secondary protection like XMCN, the same size.
*   XMH    weak hold pull-down: with hold high and the output stage off, pulls the pad to vss
*          through about 20 kOhm (W/L 0.42/1, a few tens of uA at full gate drive), weak enough
*          that a hold left high cannot load the buffer much.
.subckt salvo_pad out pad hold vdd vss
XRISO out pad vss sky130_fd_pr__res_high_po_5p73 l=3.5
XMCN pad vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XMCP pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XMH pad hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends salvo_pad
