SALVO iq bench: quiescent supply current of the whole port, from a transient
* The port powers up from a 1 us supply ramp with in0 selected at {vcm}; the supply current
* (vdd pin) plus the reference current into iref is averaged over 8-10 us (18-20 us until
* doc/failures.md, 94). A transient, not
* an operating point, so that a start-up that went wrong shows.
* The port's blocks are instantiated one by one, as in salvo_port, so that a 0 V ammeter (Vson,
* bench equipment) carries the wire from the core's port son (the output nfet's source) to vss:
* it reads the output stage's current at a port, which stays the same once the core is drawn and
* extracted (device probes inside the core do not: its devices are renumbered; review G3).
* Printed: idd_ua (vdd pin plus iref), iref_ua, iq_out_ua (output-stage quiescent current, the
* current out of son; at DC no current leaves by the pad, so it equals the output pfet's).
.include $ROOT/cells/salvo_core.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp
.param vcm=0.9

Vdd vdd 0 pwl(0 0 1u {vdd})
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0

V0 s_in0 0 {vcm}
V1 s_in1 0 0.7
V2 s_in2 0 1.1
V3 s_in3 0 1.5
R0 s_in0 in0 1k
R1 s_in1 in1 1k
R2 s_in2 in2 1k
R3 s_in3 in3 1k
Vena c_ena 0 pwl(0 0 1u {vdd})
Vhold c_hold 0 pwl(0 0 1u {vdd} 3u {vdd} 3.005u 0)
Rena c_ena en_amp 1k
Renm c_ena en_mux 1k
Rhold c_hold hold 1k
Rs0 0 s0 1k
Rs1 0 s1 1k

* the blocks of salvo_port; the core's son goes to vss through the ammeter Vson
xmux in0 in1 in2 in3 s0 s1 en_mux vin vdd vss salvo_mux
xbias iref en_amp vbn vbp vcn vcp van vap vrn vrp bias_ok vdd vss salvo_bias
xcore vin out out en_amp bias_ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2
+ son vdd vss salvo_core
Vson son vss 0
xpad out pad hold vdd vss salvo_pad
* estimated wire loads as in salvo_port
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
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load

.save i(Vdd) i(Viref) i(Vson)
.control
tran 10n 10u 0 20n
let idd = -i(Vdd)
let iin = i(Viref)
meas tran iddq avg idd from=8u to=10u
meas tran irq avg iin from=8u to=10u
let tot = 1e6*(iddq + irq)
let ir = 1e6*irq
echo "idd_ua = $&tot"
echo "iref_ua = $&ir"
let iop = i(Vson)
meas tran iqo avg iop from=8u to=10u
let iqu = 1e6*iqo
echo "iq_out_ua = $&iqu"
.endc
.end
