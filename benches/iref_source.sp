* salvo_tb_iref: the bench's reference current, standing for the transceiver's own 10 uA source
* (architecture, section 4): a kit pfet mirror fed from its own supply vddr, turned off by pd
* high through the series pfet switch. Not part of the IP; the benches include it. iref is the
* mirror output, into the port's iref pin (a bench puts its 0 V ammeter in series and prints the
* current it reads as iref_ua).
* It delivers 10 uA into the pin at every corner: 9.97 to 10.02 uA into the pin's nfet diode
* (0.72 to 0.80 V) over the five corners, 9.96 to 10.02 uA in 10 mismatch samples at tt (an op
* point of this cell alone on a 4/2 nfet diode; doc/failures.md 111).
*   - lvt mirror devices, W/L 20/4: V_SG 0.82 V at 10 uA (tt), L 4 for output resistance
*   - source degeneration 0.3 V (res_high_po_0p69 l=60, about 30 kOhm): the current is set by
*     the two resistors' match, the output resistance is raised by about 1 + gm R = 10, and the
*     output keeps 0.5 V of V_SD above the pin at 1.71 V, -40 C
*   - the pd switch XMsw (2/0.15, a few mV at 10 uA) has a twin XMsd in the diode's leg, always
*     on, so both legs drop the same
.subckt salvo_tb_iref iref pd vddr
Iref0 nrefd 0 10u
XMsd na 0 vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 na n1 vddr sky130_fd_pr__res_high_po_0p69 l=60
XMr1 nrefd nrefd n1 vddr sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsw nsw pd vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 nsw n2 vddr sky130_fd_pr__res_high_po_0p69 l=60
XMr2 iref nrefd n2 vddr sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends salvo_tb_iref
