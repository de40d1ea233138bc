SALVO offset bench: input offset, pad against the selected input, at 0.9 V
* The port powers up with in0 selected at 0.9 V through 1 kOhm; the pad's difference from the
* source, averaged over 8-10 us of a transient (18-20 us until doc/failures.md, 94), is the
* offset (systematic plus this sample's
* mismatch). Printed: vos_mv.
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp

Vdd vdd 0 pwl(0 0 1u {vdd})
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0

V0 s_in0 0 0.9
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

Xdut in0 in1 in2 in3 s0 s1 en_mux en_amp hold iref pad bias_ok vdd vss salvo_port
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load

.save v(pad) v(s_in0) i(Viref)
.control
tran 10n 10u 0 20n
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
meas tran irefa avg i(Viref) from=8u to=10u
let irefu = 1e6*irefa
echo "iref_ua = $&irefu"
let d = v(pad) - v(s_in0)
meas tran vos avg d from=8u to=10u
let vm = 1000*vos
echo "vos_mv = $&vm"
.endc
.end
