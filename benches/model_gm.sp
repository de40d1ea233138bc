SALVO model bench, gm run: the input stage's gm against common mode, written as a table for the fit
* The gm bench's circuit (benches/gm.sp): input, summing and output stages from their own
* schematics with the bias block, as a follower closed at DC only (bench L and C), AC at inp,
* 0 V ammeters between the input stage's drains and the fold nodes. gm = |(idn1 - idn2) -
* (idp1 - idp2)| per volt at inp, 1 kHz. The common mode is stepped 0 V to VDD in 49 points,
* each an op checked for the closed follower (as the gm bench does) and an AC point. At each op,
* the current that the two pairs carry, N pair plus P pair (schematic device probes of the four
* halves of each pair): what the pairs steer into the Miller node on a step, the slew current
* against common mode (the tails less what Mrn and Mrp divert).
* Written: gm_cm.txt, a header line and three columns: common mode (V above vss), gm (S), the
* pairs' current (A). No figure is printed here; measure/model_bench.py reads the table.
* The model bench's driver adds the corner's header and the configured netlist (salvo_bias,
* salvo_pad) ahead of this deck.
.include $ROOT/cells/salvo_input.sp
.include $ROOT/cells/salvo_sum.sp
.include $ROOT/cells/salvo_output.sp
.include $ROOT/benches/pad_load.sp
.include $ROOT/benches/iref_source.sp
.param cm0=0.9

Vdd vdd 0 {vdd}
* the reference source runs from its own supply (the transceiver's), as in the gm bench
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

.control
* const-plot vectors (made before the first analysis, seen from every later plot): the table,
* the operating-point search state (cm, found, tries) and the supply
let npt = 49
let cmt = vector(49)
let gmt = vector(49)
let itt = vector(49)
let st = vector(4)
op
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
let irefu = 1e6*i(Viref)
echo "iref_ua = $&irefu"
let st[3] = v(vdd)
set k = 0
repeat 49
  let st[0] = $k*st[3]/(npt - 1)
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
      if st[2] > 4
        echo "error: model gm run: no operating point with the follower closed near cm = $&cm"
        quit 1
      end
    end
  end
  ac lin 1 1k 1k
  let g = abs(real(i(Vpn1) - i(Vpn2) - i(Vpp1) + i(Vpp2)))
  let ipn = abs(@m.xin.xmn1a.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xin.xmn1b.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xin.xmn2a.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xin.xmn2b.msky130_fd_pr__nfet_01v8_lvt[id])
  let ipp = abs(@m.xin.xmp1a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xin.xmp1b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xin.xmp2a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xin.xmp2b.msky130_fd_pr__pfet_01v8[id])
  let cmt[$k] = st[0]
  let gmt[$k] = g
  let itt[$k] = ipn + ipp
  let kn = $k + 1
  set k = "$&kn"
end
setplot new
let cm = const.cmt
let gm = const.gmt
let itail = const.itt
setscale cm
set wr_singlescale
set wr_vecnames
wrdata gm_cm.txt gm itail
echo "model gm run: 49 points written"
.endc
.end
