SALVO wake-up against the control logic's count: bias start-up, bias_ok, and the pad after the release (outside CI)
* What the count HOLD_CLOCKS of rtl/salvo_ctrl.sv must cover. The port (salvo_port) on a steady
* supply; the reference source (the transceiver's, pd-gated) and en_amp come up from power-down,
* controls through 1 kOhm with 5 ns edges as the logic would drive them (no logic here):
*   pd falls at 0.5 us (the reference source turns on); en_amp rises at 0.56 us (the logic's
*   reset synchroniser: two to three clocks of 20 ns); hold high, mux open, select code 11
*   (in3 = 1.5 V through 1 kOhm: the largest step from the held-low pad).
* Run 1, hold high throughout to 8 us: t_ok (en_amp to bias_ok at half supply) and the time for
* all eight bias lines to settle within 1 % of their value at 8 us (t_bias_ns, from bias_ok).
* Run 2: the logic's release at the count under test: hold falls at
*   t_ok_abs + 60 ns (synchroniser, 2 to 3 clocks) + hold_clocks x 20 ns,
* en_mux rises 20 ns later. Printed: the pad's settling to 1 % of 1.5 V (15 mV) from the release
* (t_pad_ns) and the whole wake-up from pd falling (t_wake_us; specification: under 10 us).
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp
.param hold_clocks=64 te=5n

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vss vss 0 0
Xref nrefo c_pdr vddr salvo_tb_iref
Vpd c_pdr 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+te} 0)
Viref nrefo iref 0

V0 s_in0 0 0.3
V1 s_in1 0 0.7
V2 s_in2 0 1.1
V3 s_in3 0 1.5
R0 s_in0 in0 1k
R1 s_in1 in1 1k
R2 s_in2 in2 1k
R3 s_in3 in3 1k

Vena c_ena 0 pwl(0 0 0.56u 0 {0.56u+te} {vdd})
* hold and en_mux: held (run 1); run 2 sets the release from bias_ok
Vhold c_hold 0 pwl(0 {vdd} 20u {vdd})
Venm c_enm 0 pwl(0 0 20u 0)
Vs0 c_s0 0 {vdd}
Vs1 c_s1 0 {vdd}
Rena c_ena en_amp 1k
Rhold c_hold hold 1k
Renm c_enm en_mux 1k
Rs0 c_s0 s0 1k
Rs1 c_s1 s1 1k

Xdut in0 in1 in2 in3 s0 s1 en_mux en_amp hold iref pad bias_ok vdd vss salvo_port
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load

.csparam vddc={vdd}
.csparam nhold={hold_clocks}
.save v(pad) v(bias_ok) v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.van)
+ v(xdut.vap) v(xdut.vrn) v(xdut.vrp) v(en_amp) i(Viref)
.control
tran 5n 8u 0 20n
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
meas tran irefa avg i(Viref) from=7.5u to=8u
let irefu = 1e6*irefa
echo "iref_ua = $&irefu"
let half = vddc/2
meas tran ten when v(en_amp)=$&half rise=1
meas tran tok when v(bias_ok)=$&half rise=1
let tok_ns = 1e9*(tok - ten)
echo "t_ok_ns = $&tok_ns"
* settling of the bias lines: the last time each is outside 1 % of its value at 8 us
let tset = tok
foreach nd xdut.vbn xdut.vbp xdut.vcn xdut.vcp xdut.van xdut.vap xdut.vrn xdut.vrp
  let vv = v($nd)
  let vfin = vv[length(vv)-1]
  let dev = abs(vv - vfin) - 0.01*abs(vfin)
  let tt = time
  let k = length(vv) - 1
  while k > 0
    if dev[k] > 0
      break
    end
    let k = k - 1
  end
  if tt[k] > tset
    let tset = tt[k]
  end
end
let tbias_ns = 1e9*(tset - tok)
echo "t_bias_ns = $&tbias_ns"
* run 2: the release at the count under test
let trel = tok + 60n + nhold*20n
let trel2 = trel + 5n
let tmux = trel + 20n
let tmux2 = tmux + 5n
set trels = $&trel
alter @vhold[pwl] = [ 0 $&vddc $&trel $&vddc $&trel2 0 20u 0 ]
alter @venm[pwl] = [ 0 0 $&tmux 0 $&tmux2 $&vddc 20u $&vddc ]
tran 5n 8u 0 20n
let e = abs(v(pad) - 1.5) - 0.015
let tt = time
let k = length(e) - 1
while k > 0
  if e[k] > 0
    break
  end
  let k = k - 1
end
let tpad_ns = 1e9*(tt[k] - $trels)
let twake_us = 1e6*(tt[k] - 0.5u)
let tend = tt[length(tt)-1]
echo "t_pad_ns = $&tpad_ns"
echo "t_wake_us = $&twake_us"
meas tran padend avg v(pad) from=7.5u to=8u
echo "pad_end_v = $&padend"
.endc
.end
