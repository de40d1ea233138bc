SALVO open-loop slew bench: the drawn core's slewing current at common mode 0.2, 0.9 and 1.6 V, both edges, two step sizes
* The core (salvo_core: its extracted layout under signoff) with salvo_bias, the pad network
* (salvo_pad) and the pad load (benches/pad_load.sp: the kit's ESD pad cell and 10 pF) as its next
* stages, the wire loads of salvo_port, and the follower closed at DC only as in the gm bench: a
* bench inductor ties out to inm and a bench capacitor holds the far end of inm's source, so the
* operating point is the follower's at the common mode and the transient is open loop (over the
* run, the capacitor moves by nanovolts). Gear integration: under the trapezoidal rule the
* transient stalled with the output held at the top rail (CM 0.9 V, sf_cold and ss_cold; tt once
* the inductor was a resistor; doc/failures.md, 93).
* For each common mode (cm: 0.2, 0.9, 1.6 V, one operating point and one transient each), two
* sources (1 kOhm each, 2 ns edges) step inp and inm apart symmetrically about cm, to a
* differential input of +da, -da, +da, -db, +db (da = 0.4 V, db = 0.6 V: each gate 0.2 or 0.3 V
* from cm) every th = 0.6 us from 0.5 us: the output slews from rail to rail, and each edge is read
* at the core's output between vdd/2 - 0.3 and vdd/2 + 0.3 V, where it is away from both rails:
* four edges, a falling and a rising one for each step size. With the pair fully steered the
* slope is the slewing current over the Miller capacitance (CM1 + CM2, 4 pF) whatever the step:
* two step sizes giving one slope (steer_diff_pct) show it. The drive is symmetric and no larger
* because the other pair must stay off at the rails: with inm held at cm and inp alone stepped,
* 0.25 and 0.4 V gave slopes 15 to 25 % apart at both rails (not steered), and 0.6 V turned the
* N pair on at cm 0.2 V (the rising slope fell from 14.8 to 10.4 V/us; doc/failures.md, 93). Architecture,
* section 2: mid-rail 2 I_U on both edges (12.5 V/us); at either rail 4 I_U on the better edge
* and I_b = 3 I_U on the worse one, where the right branch starves (25 and 18.8 V/us).
* Printed:
*   sr_ol_<cm>_<rise|fall>_<da|db>   the slope of each edge at each common mode, V/us (cm as
*                                    0p2, 0p9, 1p6)
*   steer_diff_pct      the largest difference between the two step sizes' slopes of one edge
*                       at one common mode, % of the larger step's (a few % for a fully steered
*                       pair)
*   sr_ol_<bot|top>_<rise|fall>_ratio   each rail's slope over the mid-rail slope of the same
*                       edge (larger step, db)
*   sr_ol_better_ratio  at each rail the better edge's ratio, the less of the two rails (the
*                       technique's 2: 4 I_U over 2 I_U)
*   sr_ol_worse_ratio   at each rail the worse edge's ratio, the less of the two rails (the
*                       technique's 1.5: I_b = 3 I_U over 2 I_U; stretch row slew_ol_ratio)
*   dc_err_mv           the largest |out - inm| at the three operating points (the follower
*                       closed at DC). Over 1 mV, or an edge that does not
*                       cross the window, prints an error line and no slope or ratio.
.include $ROOT/cells/salvo_core.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp
.param cm0=0.9 da=0.4 db=0.6 th=0.6u

Vdd vdd 0 {vdd}
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 {vdd}
Vss vss 0 0
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0
Vhi c_hi 0 {vdd}
Ren c_hi en 1k
Rhold 0 hold 1k

* the bench sources: the common mode (Vcm, set for each run) and half the step train on it into
* inp; the other half, inverted, into inm on the held node nf; 1 kOhm each
Vcm s_cm 0 {cm0}
Vst s_inp s_cm pwl(0 0 0.5u 0 {0.5u+2n} {da/2}
+ {0.5u+th} {da/2} {0.5u+th+2n} {-da/2} {0.5u+2*th} {-da/2} {0.5u+2*th+2n} {da/2}
+ {0.5u+3*th} {da/2} {0.5u+3*th+2n} {-db/2} {0.5u+4*th} {-db/2} {0.5u+4*th+2n} {db/2})
Rs s_inp inp 1k
Vsm s_inm nf pwl(0 0 0.5u 0 {0.5u+2n} {-da/2}
+ {0.5u+th} {-da/2} {0.5u+th+2n} {da/2} {0.5u+2*th} {da/2} {0.5u+2*th+2n} {-da/2}
+ {0.5u+3*th} {-da/2} {0.5u+3*th+2n} {db/2} {0.5u+4*th} {db/2} {0.5u+4*th+2n} {-db/2})
Rm s_inm inm 1k

xbias iref en vbn vbp vcn vcp van vap vrn vrp bias_ok vdd vss salvo_bias
xcore inp inm out en bias_ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2
+ vss vdd vss salvo_core
xpad out pad hold vdd vss salvo_pad
* estimated wire loads as in salvo_port
Cwvin inp vss 30f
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
* the follower closed at DC only (bench elements): at DC inm = out and nf = inm; in the transient
* Cf holds nf
Lf out inm 1e9
Cf nf 0 1
.option method=gear

.save v(out) v(inm) v(vdd) i(Viref)
.csparam th={th}
.control
* const-plot results (made before the first analysis, seen from every later plot): the slopes
* in V/us at each common mode (index 0, 1, 2: 0.2, 0.9, 1.6 V) of the four edges: fall da,
* fall db, rise da, rise db; acc: the worst operating-point error (mV), failed edges
let sfa = vector(3)
let sfb = vector(3)
let sra = vector(3)
let srb = vector(3)
let acc = vector(2)
let acc[0] = 0
let acc[1] = 0
* the reference current into the iref pin at each common mode (benches/iref_source.sp)
let irefcm = vector(3)
set c = 0
foreach cmv 0.2 0.9 1.6
  alter Vcm dc = $cmv
  tran 1n 3.5u 0 2n
  meas tran irefa avg i(Viref) from=0 to=0.5u
  let irefcm[$c] = 1e6*irefa
  let vddv = v(vdd)[0]
  let vlo = vddv/2 - 0.3
  let vhi = vddv/2 + 0.3
  * the follower closed at DC: out equals inm at the operating point
  meas tran o0 find v(out) at=0
  meas tran m0 find v(inm) at=0
  let de = 1e3*abs(o0 - m0)
  if de > acc[0]
    let acc[0] = de
  end
  * edges: fall (da), rise (da), fall (db), rise (db); each measure is preset to -1 so that one
  * that fails (a failed measure keeps its old value) shows
  let t1 = 0.5u + th
  let t2 = 0.5u + 2*th
  let t3 = 0.5u + 3*th
  let t4 = 0.5u + 4*th
  let dt1 = -1
  let dt2 = -1
  let dt3 = -1
  let dt4 = -1
  meas tran dt1 trig v(out) val=$&vhi fall=1 td=$&t1 targ v(out) val=$&vlo fall=1 td=$&t1
  meas tran dt2 trig v(out) val=$&vlo rise=1 td=$&t2 targ v(out) val=$&vhi rise=1 td=$&t2
  meas tran dt3 trig v(out) val=$&vhi fall=1 td=$&t3 targ v(out) val=$&vlo fall=1 td=$&t3
  meas tran dt4 trig v(out) val=$&vlo rise=1 td=$&t4 targ v(out) val=$&vhi rise=1 td=$&t4
  if dt1 <= 0 | dt2 <= 0 | dt3 <= 0 | dt4 <= 0
    let acc[1] = acc[1] + 1
  else
    let sfa[$c] = 0.6/dt1/1e6
    let sra[$c] = 0.6/dt2/1e6
    let sfb[$c] = 0.6/dt3/1e6
    let srb[$c] = 0.6/dt4/1e6
  end
  let cn = $c + 1
  set c = "$&cn"
end
let dce = acc[0]
echo "dc_err_mv = $&dce"
let irefu = irefcm[1]
echo "iref_ua = $&irefu"
if acc[1] > 0
  echo "error: slew_ol bench: an edge did not cross vdd/2 -+ 0.3 V at the output"
else
  if dce > 1
    echo "error: slew_ol bench: the follower was not closed at DC ($&dce mV between out and inm)"
  else
    * the twelve slopes, and the largest difference between the two step sizes
    set c = 0
    let sd = 0
    foreach tg 0p2 0p9 1p6
      let f1 = sfa[$c]
      let f2 = sfb[$c]
      let r1 = sra[$c]
      let r2 = srb[$c]
      echo "sr_ol_{$tg}_fall_da = $&f1"
      echo "sr_ol_{$tg}_fall_db = $&f2"
      echo "sr_ol_{$tg}_rise_da = $&r1"
      echo "sr_ol_{$tg}_rise_db = $&r2"
      let d1 = 100*abs(f2 - f1)/f2
      let d2 = 100*abs(r2 - r1)/r2
      if d1 > sd
        let sd = d1
      end
      if d2 > sd
        let sd = d2
      end
      let cn = $c + 1
      set c = "$&cn"
    end
    echo "steer_diff_pct = $&sd"
    * rail over mid-rail, same edge, the larger step
    let bf = sfb[0]/sfb[1]
    let br = srb[0]/srb[1]
    let tf = sfb[2]/sfb[1]
    let tr = srb[2]/srb[1]
    echo "sr_ol_bot_fall_ratio = $&bf"
    echo "sr_ol_bot_rise_ratio = $&br"
    echo "sr_ol_top_fall_ratio = $&tf"
    echo "sr_ol_top_rise_ratio = $&tr"
    * at each rail the better and the worse edge; of each, the less of the two rails
    let bb = bf
    let bw = br
    if br > bf
      let bb = br
      let bw = bf
    end
    let tb = tf
    let tw = tr
    if tr > tf
      let tb = tr
      let tw = tf
    end
    let better = bb
    if tb < better
      let better = tb
    end
    let worse = bw
    if tw < worse
      let worse = tw
    end
    echo "sr_ol_better_ratio = $&better"
    echo "sr_ol_worse_ratio = $&worse"
  end
end
.endc
.end
