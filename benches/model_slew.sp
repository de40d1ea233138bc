SALVO model bench, slew run: steps at mid-rail and at both rails on the extracted core
* The port (salvo_port: mux, bias, the extracted salvo_core, pad network) with in0 selected through
* 1 kOhm, 10 pF at the pad, as the slew bench. The source starts at 0.65 V (operating point) and
* steps with 2 ns edges every 1.5 us:
*   1.0 us 0.65 -> 1.15 V and 2.5 us back (mid-rail, rising and falling)
*   4.0 us -> 1.25 V, 5.5 us -> vdd - 0.05 V, 7.0 us -> 1.25 V (top rail, rising and falling)
*   8.5 us -> 0.55 V, 10.0 us -> 0.05 V, 11.5 us -> 0.55 V (bottom rail, falling and rising)
*   13.0 us -> 0 V, 14.5 us -> vdd (the output's swing at either rail), end at 16 us
* Written: slew.txt, a header line and three columns: time, the source (s_in0) and the pad.
* The model bench's driver adds the corner's header and the configured netlist ahead of this deck.
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp

Vdd vdd 0 {vdd}
* the reference source runs from its own supply (the transceiver's)
Vddr vddr 0 {vdd}
Vss vss 0 0
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0

.param vt={vdd-0.05}
V0 s_in0 0 pwl(0 0.65 1u 0.65 1.002u 1.15 2.5u 1.15 2.502u 0.65
+ 4u 0.65 4.002u 1.25 5.5u 1.25 5.502u {vt} 7u {vt} 7.002u 1.25
+ 8.5u 1.25 8.502u 0.55 10u 0.55 10.002u 0.05 11.5u 0.05 11.502u 0.55
+ 13u 0.55 13.002u 0 14.5u 0 14.502u {vdd})
V1 s_in1 0 0.7
V2 s_in2 0 1.1
V3 s_in3 0 1.5
R0 s_in0 in0 1k
R1 s_in1 in1 1k
R2 s_in2 in2 1k
R3 s_in3 in3 1k
Vhi c_hi 0 {vdd}
Rena c_hi en_amp 1k
Renm c_hi en_mux 1k
Rhold 0 hold 1k
Rs0 0 s0 1k
Rs1 0 s1 1k

Xdut in0 in1 in2 in3 s0 s1 en_mux en_amp hold iref pad bias_ok vdd vss salvo_port
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load

.save v(s_in0) v(pad) i(Viref)
.control
tran 1n 16u 0 10n
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
meas tran irefa avg i(Viref) from=15u to=16u
let irefu = 1e6*irefa
echo "iref_ua = $&irefu"
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(s_in0) v(pad)
echo "model slew run: written"
.endc
.end
