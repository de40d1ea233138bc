SALVO gm bench: input-stage transconductance against common mode, 0 V to VDD, up and down
* Input, summing and output stages with the bias block, as a follower closed at DC only: a
* bench inductor ties out to inm and a bench capacitor holds inm at AC ground, so the DC point
* is the follower's (the summing stage's 80 dB cannot rail; review R4) while the AC response
* from inp is open loop. 0 V ammeters sit between the input stage's drains and the fold nodes.
* gm = |(idn1 - idn2) - (idp1 - idp2)| per volt at inp, at 1 kHz (the N and P pairs' drain
* currents add in the summing stage with these signs).
* The common mode is stepped 0 V to VDD in 49 points. The tail currents come from two DC sweeps
* of the follower, up and down (each point starts from the last: a bistable branch shows as a
* difference), from the drain currents of the tail devices (schematic device probes).
* Printed: ratio (gm max/min over 0 V to VDD), ratio_mid (over 0.4 to 1.4 V), gm_mid_us (at
* VDD/2), itail_max_ratio (largest N or P tail current in either sweep in unit tails),
* sweep_diff_pct (largest difference of the tail currents between the up and down sweeps, % of
* I_U); itail_bot_ratio, itail_top_ratio: the active pair's tail at each rail in unit tails, the
* less of the two sweeps (P tail at CM 0 V, N tail at CM = VDD; the 1:3 technique aims at 4),
* and itail_min_rail_ratio, the smaller of the two (review F5); itail_bot_ua, itail_top_ua: the
* same in uA.
* The unit tail I_U (iu_ua) is the mean of the two tail devices' own currents at VDD/2 on the up
* sweep: MTN, and MTP less the well bias it feeds through XRW. The mean of the whole N and P
* tails at VDD/2 (iu_sum_ua, printed) is no unit at the cold corners: VDD/2 lies inside the
* P-side handover there, and it reads 1.5 to 1.6 times the tail devices' current (doc/failures.md).
* Written: gm_cm.txt, gm in uS at each of the 49 common modes of the op and ac loop, for the
* datasheet.
* bp_junction_ua: the current that the P pair's forward-biased well junctions (sources of XMP1,
* XMP2, XMRP into the n-well bp) inject, the largest over the up sweep, and bp_junction_mid_ua at
* VDD/2 (review F7). By the current law at bp it is XMW's drain current less the well bias's own
* current through XRW (schematic device probes), which leaves by XMW to vss. bp_fwd_mid_mv: the
* well's forward bias below the pair's common source tp at VDD/2.
* The three core stages are this bench's own includes, not cells of the configuration: gm is held
* on the schematic, also once the core is drawn and extracted (the configuration then supplies the
* bias block and pad network alone).
.include $ROOT/cells/salvo_input.sp
.include $ROOT/cells/salvo_sum.sp
.include $ROOT/cells/salvo_output.sp
.include $ROOT/benches/pad_load.sp
.include $ROOT/benches/iref_source.sp
.param cm0=0.9

Vdd vdd 0 {vdd}
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 {vdd}
Vss vss 0 0
* the benches' 10 uA reference source (benches/iref_source.sp), on, through the ammeter Viref
Xref nrefo pdn vddr salvo_tb_iref
Vpd pdn 0 0
Viref nrefo iref 0
Vhi c_hi 0 {vdd}
Ren c_hi en 1k
Rhold 0 hold 1k

Vcm s_inp 0 {cm0} ac 1
Rs s_inp inp 1k
xbias iref en vbn vbp vcn vcp van vap vrn vrp bias_ok vdd vss salvo_bias
xin inp inm dn1a dn2a dp1a dp2a vbn vbp vrn vrp vdd vss salvo_input
Vpn1 dn1 dn1a 0
Vpn2 dn2 dn2a 0
Vpp1 dp1a dp1 0
Vpp2 dp2a dp2 0
xsum dn1 dn2 dp1 dp2 gp gn isl isr irt1 irt2 irb1 irb2 vcn vcp van vap vdd vss salvo_sum
xout gp gn out en bias_ok hold vdd vss irt2 vss salvo_output
xpad out pad hold vdd vss salvo_pad
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load
* the follower closed at DC only (bench elements)
Lf out inm 1e9
Cf inm 0 1

.save all @m.xin.xmtn.msky130_fd_pr__nfet_01v8[id] @m.xin.xmm1.msky130_fd_pr__nfet_01v8[id] @m.xin.xmm2.msky130_fd_pr__nfet_01v8[id] @m.xin.xmm3.msky130_fd_pr__nfet_01v8[id]
.save @m.xin.xmtp.msky130_fd_pr__pfet_01v8[id] @m.xin.xmq1.msky130_fd_pr__pfet_01v8[id] @m.xin.xmq2.msky130_fd_pr__pfet_01v8[id] @m.xin.xmq3.msky130_fd_pr__pfet_01v8[id]
.save @m.xin.xmw.msky130_fd_pr__nfet_01v8[id] @r.xin.xrw.x0.rbody[i]

.control
* const-plot accumulators (vectors made before the first analysis live in 'const' and are seen
* from every later plot): gmin gmax gmin(0.4..1.4) gmax(0.4..1.4) gm(vdd/2) vdd
let acc = vector(6)
* operating-point search state at each common mode: cm, found, tries; nudges in all
let st = vector(4)
* each common mode of the loop and its gm, for gm_cm.txt
let gmcm = vector(49)
let gmgm = vector(49)
let acc[0] = 1
let acc[1] = 0
let acc[2] = 1
let acc[3] = 0
let npt = 49
op
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
let irefu = 1e6*i(Viref)
echo "iref_ua = $&irefu"
let acc[5] = v(vdd)
let dv = acc[5]/(npt - 1)
let vtop = acc[5] + 1e-6
let vbot = -1e-6
let mdv = -dv
* tail currents on DC sweeps up and down: N tail = tail device + the three NMOS 1:3 outputs,
* P tail = tail device + the three PMOS 1:3 outputs, less the well bias that leaves tp by XRW
dc Vcm 0 $&vtop $&dv
let itn = @m.xin.xmtn.msky130_fd_pr__nfet_01v8[id] + @m.xin.xmm1.msky130_fd_pr__nfet_01v8[id] + @m.xin.xmm2.msky130_fd_pr__nfet_01v8[id] + @m.xin.xmm3.msky130_fd_pr__nfet_01v8[id]
let itp = @m.xin.xmtp.msky130_fd_pr__pfet_01v8[id] + @m.xin.xmq1.msky130_fd_pr__pfet_01v8[id] + @m.xin.xmq2.msky130_fd_pr__pfet_01v8[id] + @m.xin.xmq3.msky130_fd_pr__pfet_01v8[id] - @r.xin.xrw.x0.rbody[i]
* the well's junction current: XMW's drain current less the current that XRW brings from tp
let ijw = @m.xin.xmw.msky130_fd_pr__nfet_01v8[id] - @r.xin.xrw.x0.rbody[i]
* the tail devices alone
let itd = @m.xin.xmtn.msky130_fd_pr__nfet_01v8[id] + @m.xin.xmtp.msky130_fd_pr__pfet_01v8[id] - @r.xin.xrw.x0.rbody[i]
dc Vcm $&op1.vtop $&op1.vbot $&op1.mdv
let itn = @m.xin.xmtn.msky130_fd_pr__nfet_01v8[id] + @m.xin.xmm1.msky130_fd_pr__nfet_01v8[id] + @m.xin.xmm2.msky130_fd_pr__nfet_01v8[id] + @m.xin.xmm3.msky130_fd_pr__nfet_01v8[id]
let itp = @m.xin.xmtp.msky130_fd_pr__pfet_01v8[id] + @m.xin.xmq1.msky130_fd_pr__pfet_01v8[id] + @m.xin.xmq2.msky130_fd_pr__pfet_01v8[id] + @m.xin.xmq3.msky130_fd_pr__pfet_01v8[id] - @r.xin.xrw.x0.rbody[i]
* dc1 runs up, dc2 down (the down sweep reversed aligns it point by point)
let nu = length(dc1.itn)
let imid = 0.5*dc1.itd[(nu-1)/2]
let isum = 0.5*(dc1.itn[(nu-1)/2] + dc1.itp[(nu-1)/2])
let tmax = vecmax(dc1.itn)
if vecmax(dc1.itp) > tmax
  let tmax = vecmax(dc1.itp)
end
if vecmax(dc2.itn) > tmax
  let tmax = vecmax(dc2.itn)
end
if vecmax(dc2.itp) > tmax
  let tmax = vecmax(dc2.itp)
end
let trat = tmax/imid
echo "itail_max_ratio = $&trat"
* the tail at each rail: P tail at CM 0 V (first point up, last point down), N tail at CM = VDD
let tbot = dc1.itp[0]
if dc2.itp[nu-1] < tbot
  let tbot = dc2.itp[nu-1]
end
let ttop = dc1.itn[nu-1]
if dc2.itn[0] < ttop
  let ttop = dc2.itn[0]
end
let rbot = tbot/imid
let rtop = ttop/imid
let rrail = rbot
if rtop < rrail
  let rrail = rtop
end
echo "itail_bot_ratio = $&rbot"
echo "itail_top_ratio = $&rtop"
echo "itail_min_rail_ratio = $&rrail"
let iuu = 1e6*imid
let ius = 1e6*isum
let tbu = 1e6*tbot
let ttu = 1e6*ttop
echo "iu_ua = $&iuu"
echo "iu_sum_ua = $&ius"
echo "itail_bot_ua = $&tbu"
echo "itail_top_ua = $&ttu"
let ijmax = 1e6*vecmax(dc1.ijw)
let ijmid = 1e6*dc1.ijw[(nu-1)/2]
echo "bp_junction_ua = $&ijmax"
echo "bp_junction_mid_ua = $&ijmid"
let vfw = 1e3*(dc1.v(xin.tp)[(nu-1)/2] - dc1.v(xin.bp)[(nu-1)/2])
echo "bp_fwd_mid_mv = $&vfw"
let dmax = 0
let j = 0
while j < nu
  let jr = nu - 1 - j
  let d1 = abs(dc1.itn[j] - dc2.itn[jr])
  let d2 = abs(dc1.itp[j] - dc2.itp[jr])
  if d1 > dmax
    let dmax = d1
  end
  if d2 > dmax
    let dmax = d2
  end
  let j = j + 1
end
let dd = 100*dmax/imid
echo "sweep_diff_pct = $&dd"
* gm at each common mode: op + ac at 1 kHz (the loop counter is a control variable, global
* across plots; each ac makes a new plot). Each op starts from nothing, and in about one mismatch
* sample in ten one point of the 49 finds no operating point by gmin or source stepping; ngspice
* then falls back to a transient op, which leaves the DC follower open (inm held by Cf) and a gm
* near zero (ratio 842 at tt, sample 3). So the op is checked first: the follower closed means
* out equals inm within 1 mV. If not, the common mode moves up by 0.5 mV and the op is tried
* again, up to four times; then the run stops with an error. gm_op_nudges counts the moves.
set k = 0
let st[3] = 0
repeat 49
  let st[0] = $k*acc[5]/(npt - 1)
  let st[1] = 0
  let st[2] = 0
  while st[1] < 0.5
    let cm = st[0]
    alter Vcm dc = $&cm
    op
    let dcerr = abs(v(out) - v(inm))
    if dcerr < 1e-3
      let st[1] = 1
    else
      let st[0] = st[0] + 0.5e-3
      let st[2] = st[2] + 1
      let st[3] = st[3] + 1
      if st[2] > 4
        echo "error: gm bench: no operating point with the follower closed near cm = $&cm"
        let st[1] = 1
      end
    end
  end
  ac lin 1 1k 1k
  let g = abs(real(i(Vpn1) - i(Vpn2) - i(Vpp1) + i(Vpp2)))
  let gv = g
  let cmv = $k*acc[5]/(npt - 1)
  if gv < acc[0]
    let acc[0] = gv
  end
  if gv > acc[1]
    let acc[1] = gv
  end
  if cmv >= 0.399
    if cmv <= 1.401
      if gv < acc[2]
        let acc[2] = gv
      end
      if gv > acc[3]
        let acc[3] = gv
      end
    end
  end
  if $k = 24
    let acc[4] = gv
  end
  let gmcm[$k] = cmv
  let gmgm[$k] = gv
  let kn = $k + 1
  set k = "$&kn"
end
let r = acc[1]/acc[0]
let r2 = acc[3]/acc[2]
let gmn = 1e6*acc[0]
let gmx = 1e6*acc[1]
let gmd = 1e6*acc[4]
echo "gm_mid_us = $&gmd"
echo "gm_min_us = $&gmn"
echo "gm_max_us = $&gmx"
echo "ratio = $&r"
echo "ratio_mid = $&r2"
let nn = st[3]
echo "gm_op_nudges = $&nn"
setplot new
let vcm_v = const.gmcm
let gm_us = 1e6*const.gmgm
setscale vcm_v
set wr_singlescale
set wr_vecnames
wrdata gm_cm.txt gm_us
.endc
.end
