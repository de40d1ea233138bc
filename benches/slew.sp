SALVO slew bench: summing-branch currents over the common mode, rail slew against mid-rail slew, recovery
* The port with in0 selected, fed through 1 kOhm, the pad cell and 10 pF at the pad
* (benches/pad_load.sp). The source runs:
*   0-5 us     power-up at 0.1 V (hold released at 3 us)
*   5-25 us    slow ramp 0.1 -> 1.7 -> 0.1 V (0.16 V/us): the reference of branch and supply current
*              against the input (0.04 V/us over 5-85 us until doc/failures.md, 95)
*   25-32 us   fast ramps 0.1 -> 1.7 V and back in 200 ns each (8 V/us, about 0.9 of the mid-rail
*              slew rate at tt), so the summing branches carry the slewing current while the
*              common mode crosses both rails, in both directions
*   32-62 us   steps with 2 ns edges, 2.5 us apart, of one size (0.5 V) at every supply: mid-rail
*              vdd/2-0.25 <-> vdd/2+0.25 V; top rail vdd-0.55 <-> vdd-0.05 V; bottom rail
*              0.55 <-> 0.05 V; then full range 0.05 <-> vdd-0.05 V. (The top step was
*              1.25 <-> vdd-0.05 V, 0.41 V at 1.71 V against 0.5 V mid-rail: a 30-70 % rate scales
*              with the step where the amplifier does not slew, doc/failures.md, 91.)
* The three summing branches are read from their kit sense resistors: the left branch (floating
* current source) from v(isl)-v(isr), the right branch's top end from v(irt1)-v(irt2) and its
* bottom end from v(irb1)-v(irb2); each is compared with its own value on the slow ramp at
* vdd/2, so the resistors' corner spread cancels.
* Printed: ibranch_min_pct (least current of the three branch ends over the slow and the fast
* common-mode ramps, both directions, % of its mid-rail value); ibranch_step_min_pct (the same
* during the full steps, where the right branch starves by design for the worse edge: printed,
* not held; recovery is held by idd_rec_err_pct);
* sr_mid_rise / sr_mid_fall and the rail slews (V/us, 30-70 % of each step at the pad, closed
* loop: at the rails these 0.5 V steps are not all slew, and the slewing current itself is read
* open loop by benches/slew_ol.sp), sr_rail_over_mid (worst rail and edge over mid-rail rate of
* the same edge), idd_rec_err_pct
* (largest difference between the supply current 2 us after a step and the slow ramp's at that
* input, R1 latch check); idd_cm_max_ua and idd_cm_max_at_v: the largest supply current (vdd
* pin plus iref, as the iq row counts it) over the slow ramp, both directions, and the source
* voltage where it falls (design review H12; a figure, no row).
* Written: idd_cm.txt, time, the source v(s_in0) and the supply current in uA (vdd pin plus
* iref) over the slow ramp (5 to 25 us, up then down) on an even 0.05 us grid: the supply current
* against the input common mode, for the datasheet. slew_mid.txt, v(pad) and the source v(s_in0)
* around the mid-rail steps (vdd/2-0.25 -> vdd/2+0.25 V at 34.5 us, back at 37 us) on an even
* 5 ns grid from 34 to 38.5 us, for the datasheet.
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp

Vdd vdd 0 pwl(0 0 1u {vdd})
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0

* the steps' levels: top rail vtl <-> vt, mid-rail ml <-> mh, each 0.5 V
.param vt={vdd-0.05} vtl={vdd-0.55} ml={vdd/2-0.25} mh={vdd/2+0.25}
V0 s_in0 0 pwl(0 0.1 5u 0.1 15u 1.7 25u 0.1
+ 25u 0.1 25.2u 1.7 28.2u 1.7 28.4u 0.1
+ 32u 0.1 32.002u {ml} 34.5u {ml} 34.502u {mh} 37u {mh} 37.002u {ml}
+ 39.5u {ml} 39.502u {vtl} 42u {vtl} 42.002u {vt} 44.5u {vt} 44.502u {vtl}
+ 47u {vtl} 47.002u 0.55 49.5u 0.55 49.502u 0.05 52u 0.05 52.002u 0.55
+ 54.5u 0.55 54.502u 0.05 57u 0.05 57.002u {vt} 59.5u {vt} 59.502u 0.05)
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

.save v(pad) v(s_in0) v(vdd) i(Vdd) i(Viref) v(xdut.isl) v(xdut.isr) v(xdut.irt1) v(xdut.irt2) v(xdut.irb1) v(xdut.irb2)
* KLU, ngspice's sparse solver for large circuits (never with .noise, which it breaks): the same
* figures as the default solver in a third less time (doc/failures.md, 97)
.option klu
.control
tran 2n 62u 0 10n
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
meas tran irefa avg i(Viref) from=5u to=62u
let irefu = 1e6*irefa
echo "iref_ua = $&irefu"
let idd = -i(Vdd)
let vddv = vecmax(v(vdd))
let bl = v(xdut.isl) - v(xdut.isr)
let bt = v(xdut.irt1) - v(xdut.irt2)
let bb = v(xdut.irb1) - v(xdut.irb2)
* mid-rail reference on the slow up-ramp: input at vdd/2
let vmid = vddv/2
let tmid = 5u + (vmid - 0.1)/0.16e6
let tm1 = tmid - 0.1u
let tm2 = tmid + 0.1u
meas tran blmid avg bl from=$&tm1 to=$&tm2
meas tran btmid avg bt from=$&tm1 to=$&tm2
meas tran bbmid avg bb from=$&tm1 to=$&tm2
meas tran blmin min bl from=5u to=32u
meas tran btmin min bt from=5u to=32u
meas tran bbmin min bb from=5u to=32u
meas tran blsmin min bl from=32u to=62u
meas tran btsmin min bt from=32u to=62u
meas tran bbsmin min bb from=32u to=62u
let ps1 = 100*blsmin/blmid
let ps2 = 100*btsmin/btmid
let ps3 = 100*bbsmin/bbmid
let psmin = ps1
if ps2 < psmin
  let psmin = ps2
end
if ps3 < psmin
  let psmin = ps3
end
echo "ibranch_step_min_pct = $&psmin"
let pl = 100*blmin/blmid
let pt = 100*btmin/btmid
let pb = 100*bbmin/bbmid
echo "ibranch_left_min_pct = $&pl"
echo "ibranch_rtop_min_pct = $&pt"
echo "ibranch_rbot_min_pct = $&pb"
let pmin = pl
if pt < pmin
  let pmin = pt
end
if pb < pmin
  let pmin = pb
end
echo "ibranch_min_pct = $&pmin"
* slew at the pad, 30-70 % of each 0.5 V step
let vtop = vddv - 0.05
let vtlo = vddv - 0.55
let mlo = vddv/2 - 0.25
let mhi = vddv/2 + 0.25
let m30 = mlo + 0.15
let m70 = mlo + 0.35
meas tran dmr trig v(pad) val=$&m30 rise=1 td=34.5u targ v(pad) val=$&m70 rise=1 td=34.5u
meas tran dmf trig v(pad) val=$&m70 fall=1 td=37u targ v(pad) val=$&m30 fall=1 td=37u
let a30 = vtlo + 0.15
let a70 = vtlo + 0.35
meas tran dtr trig v(pad) val=$&a30 rise=1 td=42u targ v(pad) val=$&a70 rise=1 td=42u
meas tran dtf trig v(pad) val=$&a70 fall=1 td=44.5u targ v(pad) val=$&a30 fall=1 td=44.5u
meas tran dbf trig v(pad) val=0.40 fall=1 td=49.5u targ v(pad) val=0.20 fall=1 td=49.5u
meas tran dbr trig v(pad) val=0.20 rise=1 td=52u targ v(pad) val=0.40 rise=1 td=52u
let srmr = 0.2/dmr/1e6
let srmf = 0.2/dmf/1e6
let srtr = 0.2/dtr/1e6
let srtf = 0.2/dtf/1e6
let srbf = 0.2/dbf/1e6
let srbr = 0.2/dbr/1e6
echo "sr_mid_rise = $&srmr"
echo "sr_mid_fall = $&srmf"
echo "sr_top_rise = $&srtr"
echo "sr_top_fall = $&srtf"
echo "sr_bot_rise = $&srbr"
echo "sr_bot_fall = $&srbf"
let q1 = srtr/srmr
let q2 = srtf/srmf
let q3 = srbr/srmr
let q4 = srbf/srmf
let q = q1
if q2 < q
  let q = q2
end
if q3 < q
  let q = q3
end
if q4 < q
  let q = q4
end
echo "sr_rail_over_mid = $&q"
* supply current 2 us after each step against the slow ramp's at the step's final input
let ts = vector(10)
let vf = vector(10)
let ts[0] = 32u
let vf[0] = mlo
let ts[1] = 34.5u
let vf[1] = mhi
let ts[2] = 37u
let vf[2] = mlo
let ts[3] = 42u
let vf[3] = vtop
let ts[4] = 44.5u
let vf[4] = vtlo
let ts[5] = 49.5u
let vf[5] = 0.05
let ts[6] = 52u
let vf[6] = 0.55
let ts[7] = 54.5u
let vf[7] = 0.05
let ts[8] = 57u
let vf[8] = vtop
let ts[9] = 59.5u
let vf[9] = 0.05
let emax = 0
let k = 0
while k < 10
  let t1 = ts[k] + 1.8u
  let t2 = ts[k] + 2u
  meas tran istep avg idd from=$&t1 to=$&t2
  * the slow up-ramp passes vf at tr; inputs below 0.1 V or above 1.7 V take the ramp's ends
  let vr = vf[k]
  if vr < 0.1
    let vr = 0.1
  end
  if vr > 1.7
    let vr = 1.7
  end
  let tr = 5u + (vr - 0.1)/0.16e6
  let tr1 = tr - 0.1u
  let tr2 = tr + 0.1u
  if tr1 < 4.8u
    let tr1 = 4.8u
    let tr2 = 5u
  end
  meas tran iramp avg idd from=$&tr1 to=$&tr2
  let e = 100*abs(istep - iramp)/iramp
  let iu1 = 1e6*istep
  let iu2 = 1e6*iramp
  set nm = "idd_step$&k"
  echo "{$nm}_ua = $&iu1"
  set nm = "idd_ramp$&k"
  echo "{$nm}_ua = $&iu2"
  if e > emax
    let emax = e
  end
  let k = k + 1
end
echo "idd_rec_err_pct = $&emax"
* supply current against the input over the slow ramp (vdd pin plus iref; review H12)
* (the figure is the largest point of the written curve, and the source voltage there)
let iddt = idd + i(Viref)
let idd_ua = 1e6*iddt
set tranplot = $curplot
let lin-tstart = 5u
let lin-tstop = 25u
let lin-tstep = 0.05u
linearize v(s_in0) idd_ua
set wr_singlescale
set wr_vecnames
wrdata idd_cm.txt v(s_in0) idd_ua
let ncm = length(idd_ua)
let icmu = idd_ua[0]
let vcmu = v(s_in0)[0]
let j = 1
while j < ncm
  if idd_ua[j] > icmu
    let icmu = idd_ua[j]
    let vcmu = v(s_in0)[j]
  end
  let j = j + 1
end
echo "idd_cm_max_ua = $&icmu"
echo "idd_cm_max_at_v = $&vcmu"
setplot $tranplot
let lin-tstart = 34u
let lin-tstop = 38.5u
let lin-tstep = 5n
linearize v(pad) v(s_in0)
set wr_singlescale
set wr_vecnames
wrdata slew_mid.txt v(pad) v(s_in0)
.endc
.end
