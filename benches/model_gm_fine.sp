SALVO model record: the model's gain-bandwidth against common mode on a fine grid
* The model alone (model/salvo_core_model.sp) as a follower closed at DC only (bench L and C, as
* the gm bench), inp from a source at the common mode through 1 kOhm, out into the pad network
* (salvo_pad) and 10 pF. At each of 361 common modes from 30 mV to VDD - 30 mV (inside the
* model's output swing, where the follower is closed): op, then AC at 100 kHz,
* where the open loop is the Miller integrator's (p1 a few hundred Hz, p2 tens of MHz):
* |v(out)/v(inp)| 100 kHz is the gain-bandwidth gm / (2 pi cc). Run by
* measure/model_records.py with the fitted card and osdi of a corner.
* Written: gbw_cm.txt, a header line and two columns: common mode (V), gain-bandwidth (Hz).
.include $ROOT/benches/pad_load.sp
.param cm0=0.9
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm s_inp 0 {cm0} ac 1
Rs s_inp inp 1k
xbuf inp inm out en ok hold vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2
+ son vdd vss salvo_core_model
Rhold hold 0 1k
xpad out pad hold vdd vss salvo_pad
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load
Lf out inm 1e9
Cf inm 0 1

.control
let npt = 361
let cmt = vector(361)
let gbt = vector(361)
* the supply and the common mode of the point (const-plot vector)
let vs = vector(2)
op
let vs[0] = v(vdd)
set k = 0
repeat 361
  let vs[1] = 0.03 + $k*(vs[0] - 0.06)/(npt - 1)
  let cm = vs[1]
  alter Vcm dc = $&cm
  op
  ac lin 1 100k 100k
  let cmt[$k] = vs[1]
  let gbt[$k] = abs(v(out)/v(inp))*100e3
  let kn = $k + 1
  set k = "$&kn"
end
setplot new
let cm = const.cmt
let gbw = const.gbt
setscale cm
set wr_singlescale
set wr_vecnames
wrdata gbw_cm.txt gbw
echo "model gbw run: written"
.endc
.end
