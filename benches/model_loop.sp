SALVO model bench, loop run: the unity-gain loop's gain of the drawn core, written for the fit
* The loop bench's circuit (benches/loop.sp): mux, bias, the extracted salvo_core, pad network and
* 10 pF, in0 selected at {vcm} through 1 kOhm, a Tian probe between the core's output (a = out)
* and its inverting input (b = inm): run 1 (Vi ac 1) gives Tv = -v(a)/v(b), run 2 (Ii ac 1) the
* current loop gain Ti; Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2). Swept from 0.01 Hz so that
* the first pole lies inside the sweep.
* Written: loop_t.txt, a header line and four columns: frequency (Hz), real and imaginary part of
* T, and |v(pad)/v(out)| of run 1 (the pad network's own pole, 1 / (2 pi R_iso C_pad)).
* The model bench's driver adds the corner's header and the configured netlist (salvo_mux,
* salvo_bias, salvo_pad, the extracted salvo_core) ahead of this deck.
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp
.param vcm=0.9

Vdd vdd 0 {vdd}
* the reference source runs from its own supply (the transceiver's)
Vddr vddr 0 {vdd}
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
Vhi c_hi 0 {vdd}
Rena c_hi en_amp 1k
Renm c_hi en_mux 1k
Rhold 0 hold 1k
Rs0 0 s0 1k
Rs1 0 s1 1k

* the blocks of salvo_port, with the feedback wire out -> inm broken by the probe
xmux in0 in1 in2 in3 s0 s1 en_mux vin vdd vss salvo_mux
xbias iref en_amp vbn vbp vcn vcp van vap vrn vrp bias_ok vdd vss salvo_bias
xcore vin inm out en_amp bias_ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2
+ vss vdd vss salvo_core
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

* Tian probe: a = out, b = inm
Vi inm out dc 0 ac 1
Ii 0 inm dc 0 ac 0

.control
op
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
let irefu = 1e6*i(Viref)
echo "iref_ua = $&irefu"
ac dec 40 0.01 1G
let tv = -v(out)/v(inm)
let padr = abs(v(pad)/v(out))
alter Vi acmag = 0
alter Ii acmag = 1
ac dec 40 0.01 1G
let iy = -i(Vi)
let ti = -iy/(iy + 1)
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tr = real(t)
let tim = imag(t)
let padr2 = ac1.padr
set wr_singlescale
set wr_vecnames
wrdata loop_t.txt tr tim padr2
echo "model loop run: written"
.endc
.end
