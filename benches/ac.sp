SALVO ac bench: closed-loop -3 dB bandwidth from the selected input through the mux to the pad
* The port with in0 selected at {vcm} through 1 kOhm, 10 pF at the pad; small-signal AC from the
* source. The bandwidth is where |v(pad)/v(source)| falls 3 dB below its value at 1 kHz.
* Printed: f3db_mhz, peak_db (largest gain over the 1 kHz value, a sign of low phase margin).
* Written: ac_pad.txt, the response (frequency, gain in dB, phase in degrees) for the datasheet.
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp
.param vcm=0.9

Vdd vdd 0 {vdd}
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 {vdd}
Vss vss 0 0
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0

V0 s_in0 0 {vcm} ac 1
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

.control
op
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
let irefu = 1e6*i(Viref)
echo "iref_ua = $&irefu"
ac dec 50 1k 1G
let g = db(v(pad)/v(s_in0))
meas ac g0 find g at=1e3
let gm3 = g0 - 3
meas ac f3 when g=gm3 fall=1
meas ac gpk max g
let fm = f3/1e6
let pk = gpk - g0
echo "f3db_mhz = $&fm"
echo "peak_db = $&pk"
let ph = 180/pi*cph(v(pad)/v(s_in0))
set wr_singlescale
set wr_vecnames
wrdata ac_pad.txt g ph
.endc
.end
