SALVO thd bench: 1.0 Vpp, 100 kHz sine at {vcm} through the mux to the pad, 10 pF, nominal matching
* The port powers up, in0 is selected, and the source (1 kOhm) carries a 0.5 V-amplitude sine
* around {vcm} from 5 us. The pad waveform is written to thd_pad.txt on an even 5 ns grid;
* measure/thd.py takes the coherent FFT of its last whole period (15 to 25 us, --periods 1) and
* prints thd_dbc (harmonics 2 to 9 against the fundamental). One period, ten microseconds after
* the sine starts: on the record of a 65 us run (extracted core, tt) the last period of 15-25 us
* gave -66.7147 dBc against -66.7148 from the last four of 25-65 us (doc/failures.md, 90).
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp
.param vcm=0.9
* KLU, ngspice's sparse solver for large circuits (never with .noise, which it breaks): the same
* figures as the default solver in a third less time (doc/failures.md, 97)
.options reltol=1e-5 vntol=1e-7 klu

Vdd vdd 0 pwl(0 0 1u {vdd})
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0

V0 s_in0 0 sin({vcm} 0.5 100k 5u 0 0)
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

.save v(pad) i(Viref)
.control
tran 5n 25u 0 5n
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
meas tran irefa avg i(Viref) from=20u to=25u
let irefu = 1e6*irefa
echo "iref_ua = $&irefu"
linearize v(pad)
set wr_singlescale
set wr_vecnames
wrdata thd_pad.txt v(pad)
let vpk = vecmax(v(pad))
echo "pad_max_v = $&vpk"
.endc
.end
