* salvo_bias_in: bias lines of salvo_input.
* ibn, ibn2: 10 uA each injected from vdd (pfet mirror outputs of the bias block)
* ibp, ibp2: 10 uA each sunk to vss (nfet mirror outputs of the bias block)
* Total bias current 40 uA.
.subckt salvo_bias_in ibn ibp ibn2 ibp2 vbn vbp vrn vrp vdd vss
* Each current lands on its own diode; each line leaves through a 13.6 kOhm res_high_po (no DC
* current) that with the gates it drives filters the diode's noise off the line.
XRF1 ibn vbn vss sky130_fd_pr__res_high_po_0p35 l=10
XRF2 ibp vbp vss sky130_fd_pr__res_high_po_0p35 l=10
XRF3 ibn2 vrn vss sky130_fd_pr__res_high_po_0p35 l=10
XRF4 ibp2 vrp vss sky130_fd_pr__res_high_po_0p35 l=10
* vbn: diode of the N tail unit (80/1 at 25 uA), scaled to 10 uA: 32/1.
XMBN ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* vbp: diode of the P tail unit (270/1 at 27 uA), scaled to 10 uA: 100/1.
XMBP ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* vrn: replica of an N pair device at its mid-rail current density (4/1 at 12.5 uA -> 3.2/1
* at 10 uA), body at its source as in the pair, over RRN (sets the N-side trip above the
* lowest CM at which the N tail stays saturated; 2.7 kOhm).
XMRNR ibn2 ibn2 rn1 rn1 sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XRRN rn1 vss vss sky130_fd_pr__res_high_po_0p35 l=2
* vrp: replica of a P pair device (L 0.15), at half the pair's mid-rail current density
* (2 x 272/0.15 at 10 uA): its well is at vdd, not forward biased like the pair's, and the
* wider replica gives back about 40 mV of that. RRP (0.7 kOhm) sets the P-side trip below the
* highest CM at which the P tail stays saturated. Trips run: 0.66/1.29 V tt, 0.71/0.95 ss_cold.
XMRPR rp1 rp1 vdd vdd sky130_fd_pr__pfet_01v8 w=544 l=0.15 nf=1 ad=157.76 as=157.76 pd=1088.58 ps=1088.58
XRRP rp1 ibp2 vss sky130_fd_pr__res_high_po_0p35 l=0.5
.ends salvo_bias_in
