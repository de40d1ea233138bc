SALVO iref-absent bench: the port with its reference current off and the amplifier enabled (review R10)
* The transceiver's reference source is turned off by its pd (the kit pfet mirror's switch),
* while en_amp and en_mux are high and hold is low: the case the review found undefined. The
* bias diode stays on, bias_ok must fall, and the output stage must hold both output devices
* off. Printed after 20 us of a transient from a supply ramp: idd_ua (vdd pin), bias_ok_v,
* out_v (the buffer's output, ahead of the pad network), gp_v and gn_v (output device gates).
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp

Vdd vdd 0 pwl(0 0 1u {vdd})
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Xref nrefo pdn vddr salvo_tb_iref
* pd high: the reference source is off
Vpd c_pd 0 pwl(0 0 1u {vdd})
Rpd c_pd pdn 1k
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
Rena c_ena en_amp 1k
Renm c_ena en_mux 1k
Rhold 0 hold 1k
Rs0 0 s0 1k
Rs1 0 s1 1k

Xdut in0 in1 in2 in3 s0 s1 en_mux en_amp hold iref pad bias_ok vdd vss salvo_port
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load

.save i(Vdd) i(Viref) v(bias_ok) v(xdut.out) v(xdut.xcore.gp) v(xdut.xcore.gn) v(vdd)
.control
tran 10n 20u 0 50n
* the current into the iref pin with the bench's source turned off (iref absent)
meas tran irefa avg i(Viref) from=18u to=20u
let irefu = 1e6*irefa
echo "iref_ua = $&irefu"
let idd = -i(Vdd)
meas tran iddq avg idd from=18u to=20u
meas tran okv avg v(bias_ok) from=18u to=20u
meas tran outv avg v(xdut.out) from=18u to=20u
meas tran gpv avg v(xdut.xcore.gp) from=18u to=20u
meas tran gnv avg v(xdut.xcore.gn) from=18u to=20u
let iu = 1e6*iddq
echo "idd_ua = $&iu"
echo "bias_ok_v = $&okv"
echo "out_v = $&outv"
echo "gp_v = $&gpv"
echo "gn_v = $&gnv"
.endc
.end
