* salvo_pad: the pad network between the buffer's output (out, where feedback is taken) and the
* bonded pad (10 pF outside). Hand-written SPICE.
* Ports: out pad hold vdd vss
*   XRISO  series res_high_po R_iso, about 0.2 kOhm: isolates the 10 pF from the Miller loop
*          (zero 1/(2 pi R_iso 10 pF) near 80 MHz, architecture section 3) and limits the current
*          into the clamps. 5.73 um wide (the widest kit body) so that the full slew current and
*          a discharge pulse pass without current crowding; 3.5 um long: 0.61 squares of
*          325 Ohm/sq plus the contacts.
*   XMCN   grounded-gate nfet clamp, pad to vss: off while the pad is inside the rails; conducts
*          when the pad is pulled below vss. W 20 um at L 0.5 um: an ESD-sized drain, about
*          20 fF of junction on the pad.
*   XMCP   gate-at-vdd pfet clamp, pad to vdd: the mirror of XMCN for a pad pulled above vdd.
*   XMH    weak hold pull-down: with hold high and the output stage off, pulls the pad to vss
*          through about 20 kOhm (W/L 0.42/1, a few tens of uA at full gate drive), weak enough
*          that a hold left high cannot load the buffer much.
.subckt salvo_pad out pad hold vdd vss
XRISO out pad vss sky130_fd_pr__res_high_po_5p73 l=3.5
XMCN pad vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XMCP pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XMH pad hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends salvo_pad
