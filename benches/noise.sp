SALVO noise bench: integrated output noise at the pad, 10 kHz to 10 MHz and to 100 MHz, through the mux
* The port at its operating point with in0 selected and held at {vcm} through the source's
* 1 kOhm; 10 pF at the pad. .noise from the bench source to the pad over 10 kHz to 10 MHz;
* ngspice integrates the output spectrum over the analysed band (onoise_total, V rms).
* The 10 MHz band stops inside the closed-loop bandwidth (ac bench, 9.0 to 18.1 MHz over the
* corners and common modes, schematic core), so a second analysis integrates 10 kHz to 100 MHz,
* past the loop's roll-off: the noise near and above the closed-loop corner that the in-band
* figure leaves out (design review H4).
* Printed: vn_int_uvrms (10 kHz to 10 MHz), vn_100mhz_uvrms (10 kHz to 100 MHz),
* vn_1mhz_nvrthz (spot noise at 1 MHz).
* Written: noise_pad.txt, the output spectrum of the 10 kHz to 10 MHz run (frequency, V/rtHz),
* for the datasheet.
* The 1 kOhm source resistors are the bench's (the transceiver nodes' impedance) and their
* noise is counted: it is part of what the pad shows.
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp
.param vcm=0.9

Vdd vdd 0 {vdd}
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 {vdd}
Vss vss 0 0
* reference: the transceiver's 10 uA source, a kit pfet mirror (pd low)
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
* controls: code 00, mux and amplifier on, hold off (static levels through 1 kOhm)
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
let vo = v(pad)
echo "pad_dc_v = $&vo"
noise v(pad) V0 dec 40 10k 10MEG
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_pad.txt onoise_spectrum
setplot noise2
let vint = 1e6*onoise_total
echo "vn_int_uvrms = $&vint"
* the wide band, 10 kHz to 100 MHz at the same 40 points a decade: plots noise3 (spectrum)
* and noise4 (integrated), as the first analysis made noise1 and noise2
noise v(pad) V0 dec 40 10k 100MEG
setplot noise4
let vwide = 1e6*onoise_total
echo "vn_100mhz_uvrms = $&vwide"
* spot noise: a third analysis at 1 MHz alone (its spectrum is plot noise5)
noise v(pad) V0 lin 1 1MEG 1MEG
setplot noise5
let spn = 1e9*onoise_spectrum
echo "vn_1mhz_nvrthz = $&spn"
.endc
.end
