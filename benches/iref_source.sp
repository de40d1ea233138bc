* salvo_tb_iref: the bench's reference current, standing for the transceiver's own 10 uA source
* (architecture, section 4): a kit pfet mirror fed from its own supply vddr, turned off by pd
* high through the series pfet switch. Not part of the IP; the benches include it. iref is the
* mirror output, into the port's iref pin (a bench puts its 0 V ammeter in series).
.subckt salvo_tb_iref iref pd vddr
Iref0 nrefd 0 10u
XMr1 nrefd nrefd vddr vddr sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr2 iref nrefd nsw vddr sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsw nsw pd vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends salvo_tb_iref
