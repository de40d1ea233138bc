SALVO bias-loop bench: step response of salvo_bias_ab's local loop MRP1 -> p2 -> MRL -> p1 (review F4)
* The loop closes inside salvo_bias_ab on one net, p1 (port i4p: MRP1's gate, MRL's source and
* the 10 uA sink of salvo_bias), so there is no wire to cut for a loop-breaking probe. Instead a
* small current step enters p1 through a real source impedance: a voltage step with 0.2 ns edges
* through 1 MOhm (2 uA, a fifth of the branch's 10 uA; p1 moves about 7 mV), held 200 ns, then
* released. The source sits at p1's operating-point voltage, so it carries no current before.
* The port's blocks are all in place (bias lines loaded by the core's gates, unity gain at 0.9 V,
* pad network and 10 pF) as in salvo_port. The bias block stays a schematic: its inner nets are
* reached by name (ngspice names them xdut.xbias.i4p, xdut.xbias.xbab.p2; an element on that
* name joins the net).
* In the loop's two-pole picture (p2: MRP1's drain with Cf1; p1: MRP1's gate, driven by the
* follower MRL), the response of p2 to a current into p1 has the closed loop's two poles and no
* zero, (g_mL - g_mP1)/D(s); MRL's C_gs and MRP1's C_gd add a small feed-through (p2 first moves
* the wrong way). A two-pole loop overshoots 23 % at 45 deg of phase margin, 8.8 % at 60 deg,
* 1.4 % at 70 deg. The response of p1 carries the zero g_mL/C_p2 as well and overshoots more at
* the same margin: printed, not held.
* Printed, the worse of the two edges: os_p2_pct (overshoot of p2 beyond its final value, % of its
* change), ring_p2_pct (the largest swing past the final value on the far side after that peak,
* a slow tail included; 0 when there is none), os_p1_pct, ring_p1_pct, and dp1_mv, dp2_mv (the
* settled changes on the rising edge; p1 moves about 2 uA / g_mP1).
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp
* tight tolerances: the figures are a fraction of a few mV at nodes near 1 V
.options reltol=1e-6 vntol=1e-8 abstol=1e-14
.param vcm=0.9 dv=2 t1=20n t2=220n tend=420n te=0.2n

Vdd vdd 0 {vdd}
* the reference source runs from its own supply (the transceiver's), as in the other benches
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

Xdut in0 in1 in2 in3 s0 s1 en_mux en_amp hold iref pad bias_ok vdd vss salvo_port
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load

* the step: Vinj0 is set to p1's operating-point voltage, Vinj adds dv from t1 to t2
Vinj0 ninj0 0 dc 0
Vinj ninj ninj0 pwl(0 0 {t1} 0 {t1+te} {dv} {t2} {dv} {t2+te} 0)
Rinj ninj xdut.xbias.i4p 1meg

.save v(xdut.xbias.i4p) v(xdut.xbias.xbab.p2) i(Viref)
.control
op
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
let irefu = 1e6*i(Viref)
echo "iref_ua = $&irefu"
let v0 = v(xdut.xbias.i4p)
alter Vinj0 dc = $&v0
tran 0.05n 420n 0 0.05n
let t1 = 20n
let t2 = 220n
let tend = 420n
* node k: 0 = p2, 1 = p1; edge e: 0 = rising (t1..t2), 1 = falling (t2..tend)
let res = vector(4)
let dset = vector(2)
set k = 0
repeat 2
  if $k = 0
    let y = v(xdut.xbias.xbab.p2)
  else
    let y = v(xdut.xbias.i4p)
  end
  * settled levels: sample means over the last 10 to 20 ns before each edge and the end
  let ma = (time ge 10n) and (time le t1)
  let mb = (time ge 200n) and (time le t2)
  let mc = (time ge 400n) and (time le tend)
  let va = mean(y*ma)/mean(ma)
  let vb = mean(y*mb)/mean(mb)
  let vc = mean(y*mc)/mean(mc)
  let dset[$k] = 1e3*(vb - va)
  let osw = 0
  let rgw = 0
  set e = 0
  repeat 2
    if $e = 0
      let mw = (time ge t1) and (time le t2)
      let vf = vb
      let dd = vb - va
    else
      let mw = (time ge t2) and (time le tend)
      let vf = vc
      let dd = vc - vb
    end
    let sg = 1
    if dd < 0
      let sg = -1
    end
    * z: the response past its final value, in units of its change, positive beyond it
    let z = sg*(y - vf)/abs(dd)
    let zpk = vecmax(z*mw - 1e9*(1 - mw))
    let tpk = vecmax(time*mw*(z ge zpk))
    let mr = mw*(time ge tpk)
    let zrg = vecmax(-z*mr - 1e9*(1 - mr))
    if zpk > osw
      let osw = zpk
    end
    if zrg > rgw
      let rgw = zrg
    end
    let en = $e + 1
    set e = "$&en"
  end
  let res[2*$k] = 100*osw
  let res[2*$k + 1] = 100*rgw
  let kn = $k + 1
  set k = "$&kn"
end
let osp2 = res[0]
let rgp2 = res[1]
let osp1 = res[2]
let rgp1 = res[3]
let dp2 = dset[0]
let dp1 = dset[1]
echo "os_p2_pct = $&osp2"
echo "ring_p2_pct = $&rgp2"
echo "os_p1_pct = $&osp1"
echo "ring_p1_pct = $&rgp1"
echo "dp1_mv = $&dp1"
echo "dp2_mv = $&dp2"
.endc
.end
