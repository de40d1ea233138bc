SALVO loop bench: phase margin of the unity-gain loop with mux, bias, pad network and 10 pF
* The port's blocks instantiated one by one so that a Tian probe can break the feedback wire
* between the core's output (a) and its inverting input (b): Vi in series (b = a + vi) and Ii
* injecting into b. Run 1 (Vi ac 1, Ii 0) gives the voltage loop gain Tv = -v(a)/v(b); run 2
* (Vi 0, Ii ac 1) the current loop gain Ti = -iy/ix, iy the current from a into b, ix = iy + 1
* the current into the load. Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2).
* Printed: pm_deg (180 deg plus the phase of T where |T| = 1), ugf_mhz.
.include $ROOT/cells/salvo_core.sp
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
ac dec 40 1k 1G
let tv = -v(out)/v(inm)
let ivi1 = i(Vi)
alter Vi acmag = 0
alter Ii acmag = 1
ac dec 40 1k 1G
let iy = -i(Vi)
let ti = -iy/(iy + 1)
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
let ugfm = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
.endc
.end
