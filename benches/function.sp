SALVO function bench: the whole port from a supply ramp, each select code in turn (typical and every corner)
* The port powers up from a 1 us supply ramp with the amplifier enabled and the pad held low;
* at 4 us hold is released and the mux closes on code 00. Each code then holds for 10 us; a
* select change takes three edges (en_mux low, then s1 s0, then en_mux high; review R9). The
* codes run 00 01 10 11 and back to 00, so the port sees three rising steps and one full falling
* step. Printed: the pad error against the selected source at the end of each code (err<k>_mv,
* worst err_mv), the supply current at the end of each code (idd<k>_ua; latch check, R1), and the
* pad's highest voltage from 2 to 4 us, while hold is high, the amplifier on and the mux open:
* hold turns the output devices off and the pad network's pull-down holds the pad low
* (hold_pad_v; design review F3).
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp

.param tr=1u tb=4u tw=10u te=5n
* supply ramp 0 -> vdd in 1 us
Vdd vdd 0 pwl(0 0 {tr} {vdd})
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 pwl(0 0 {tr} {vdd})
Vss vss 0 0

* reference: the transceiver's 10 uA source, a kit pfet mirror that pd turns off (pd low here)
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0

* sources: each transceiver node through 1 kOhm
V0 s_in0 0 0.3
V1 s_in1 0 0.7
V2 s_in2 0 1.1
V3 s_in3 0 1.5
R0 s_in0 in0 1k
R1 s_in1 in1 1k
R2 s_in2 in2 1k
R3 s_in3 in3 1k

* controls: static levels with real 5 ns edges through 1 kOhm
* en_amp follows the supply; hold high until tb; en_mux high from tb+40n
Vena c_ena 0 pwl(0 0 {tr} {vdd})
Vhold c_hold 0 pwl(0 0 {tr} {vdd} {tb} {vdd} {tb+te} 0)
Venm c_enm 0 pwl(0 0 {tb+40n} 0 {tb+40n+te} {vdd}
+ {tb+tw} {vdd} {tb+tw+te} 0 {tb+tw+40n} 0 {tb+tw+40n+te} {vdd}
+ {tb+2*tw} {vdd} {tb+2*tw+te} 0 {tb+2*tw+40n} 0 {tb+2*tw+40n+te} {vdd}
+ {tb+3*tw} {vdd} {tb+3*tw+te} 0 {tb+3*tw+40n} 0 {tb+3*tw+40n+te} {vdd}
+ {tb+4*tw} {vdd} {tb+4*tw+te} 0 {tb+4*tw+40n} 0 {tb+4*tw+40n+te} {vdd})
* s0: 0 1 0 1 0 ; s1: 0 0 1 1 0 (changes 20 ns after en_mux falls)
Vs0 c_s0 0 pwl(0 0 {tb+tw+20n} 0 {tb+tw+20n+te} {vdd} {tb+2*tw+20n} {vdd} {tb+2*tw+20n+te} 0
+ {tb+3*tw+20n} 0 {tb+3*tw+20n+te} {vdd} {tb+4*tw+20n} {vdd} {tb+4*tw+20n+te} 0)
Vs1 c_s1 0 pwl(0 0 {tb+2*tw+20n} 0 {tb+2*tw+20n+te} {vdd} {tb+4*tw+20n} {vdd} {tb+4*tw+20n+te} 0)
Rena c_ena en_amp 1k
Rhold c_hold hold 1k
Renm c_enm en_mux 1k
Rs0 c_s0 s0 1k
Rs1 c_s1 s1 1k

Xdut in0 in1 in2 in3 s0 s1 en_mux en_amp hold iref pad vdd vss salvo_port
Cpad pad 0 10p

.save v(pad) i(Vdd) i(Viref) v(s_in0) v(s_in1) v(s_in2) v(s_in3)
.control
tran 10n 54u 0 20n
let idd = -i(Vdd)
meas tran holdmax max v(pad) from=2u to=3.99u
echo "hold_pad_v = $&holdmax"
let tb = 4u
let tw = 10u
let code = 0
let errmax = 0
* windows: codes 0 1 2 3 0 ; the source voltage of each window
let src = vector(5)
let src[0] = 0.3
let src[1] = 0.7
let src[2] = 1.1
let src[3] = 1.5
let src[4] = 0.3
let k = 0
while k < 5
  let t1 = tb + k*tw + tw - 1u
  let t2 = tb + k*tw + tw - 0.05u
  meas tran padavg avg v(pad) from=$&t1 to=$&t2
  meas tran iddavg avg idd from=$&t1 to=$&t2
  let e = 1000*abs(padavg - src[k])
  let iu = 1e6*iddavg
  set nm = "err$&k"
  echo "{$nm}_mv = $&e"
  set nm = "idd$&k"
  echo "{$nm}_ua = $&iu"
  if e > errmax
    let errmax = e
  end
  let k = k + 1
end
echo "err_mv = $&errmax"
.endc
.end
