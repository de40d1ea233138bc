SALVO function bench: the top cell salvo from a supply ramp, woken by pd, each select code in turn through the logic (typical and every corner)
* The port and its logic (salvo: salvo_port and salvo_ctrl as transistors on one vdd) come up
* from a 1 us supply ramp in power-down (pd high, rst_n low until 1.5 us). pd falls at tpd; the
* logic raises en_amp, waits for bias_ok and its count, releases hold and closes the mux on code
* 00 near tb (about 1.4 us after pd). Each code then holds for 3 us; the transceiver's logic
* changes sel1 sel0 at tb + k x tw (3 us), between clock edges, and salvo_ctrl moves the mux by three
* edges (en_mux low, then s1 s0, then en_mux high; review R9). The codes run 00 01 10 11 and back
* to 00, so the port sees three rising steps and one full falling step.
* Clock: 50 MHz (0.5 ns edges, through 1 kOhm) in bursts, held low between them: 76 periods
* from 25 ns ahead of pd falling to 1.5 us after it (the wake-up; pd falls 5 ns after a rising
* edge; the logic raises en_mux 1.376 us after pd at all five corners, pd bench: six edges to
* spare), and 5 periods around each select change (the change 10 ns after the burst's first
* rising edge: the logic's three edges are the burst's 2nd to 4th, one to spare). The
* logic's state is static and needs no edge to hold (G1); between bursts its outputs do not
* move, and each clocked period costs about as much simulation time as a microsecond of the
* unclocked port.
* Printed:
*   err<k>_mv, err_mv   the pad against the selected source over the last microsecond of each
*                       code (k = 0..4), and the worst
*   idd<k>_ua           supply current of the vdd pin (port and logic) at the end of each code,
*                       clock stopped (latch check, review R1)
*   hold_pad_v          the pad's highest voltage while hold is high with the amplifier on and
*                       the mux open: from 0.3 us after pd falls (en_amp up, the bias settled) to
*                       20 ns before the logic lets hold fall (review F3)
*   stray_gate_v        the highest NMOS gate voltage of any transmission gate other than the
*                       selected code's, over each code's time from 25 ns after its select change
*                       (the old gate opened on the first edge; the select lines move on the
*                       second): no wrong code on the way
*   step<k>_mv, step_mv after each select change (k = 1..4), how far the pad went outside the
*                       range between the old and the new source in the following 2 us, and the
*                       worst
* Integration: Gear, with the steps held short just ahead of each clock edge and through pd's
* falling edge by the breakpoints of Vtk0 to Vtk4 and Vtkp (see there). The run's length is
* set by its clock periods (about 5.5 s of one core a period at sf_cold, on a shared machine):
* 3 us a code, 76 and 5 clock periods and pacing ahead of the rising edges alone are those of
* doc/failures.md, 94 (the run was 803 s at sf_cold with 10 us a code, 105 and 10 periods, and
* pacing ahead of both edges).
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/cells/salvo.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp

.param tr=1u tpd=2.605u tb=4u tw=3u te=5n
* supply ramp 0 -> vdd in 1 us
Vdd vdd 0 pwl(0 0 {tr} {vdd})
* the reference source runs from its own supply (the transceiver's), so that idd is the port's vdd pin alone
Vddr vddr 0 pwl(0 0 {tr} {vdd})
Vss vss 0 0

* pd: high with the supply, falls at tpd; one node drives the port's pd and the reference's
Vpd c_pd 0 pwl(0 0 {tr} {vdd} {tpd} {vdd} {tpd+te} 0)
Rpd c_pd pd 1k
* rst_n: low through the ramp, high at 1.5 us
Vrst c_rst 0 pwl(0 0 1.5u 0 {1.5u+te} {vdd})
Rrst c_rst rst_n 1k

* reference: the transceiver's 10 uA source, a kit pfet mirror that pd turns off
Xref nrefo pd vddr salvo_tb_iref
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

* select code from the transceiver's logic, 5 ns edges through 1 kOhm, at tb + k tw:
* sel0 0 1 0 1 0 ; sel1 0 0 1 1 0
Vs0 c_s0 0 pwl(0 0 {tb+tw} 0 {tb+tw+te} {vdd} {tb+2*tw} {vdd} {tb+2*tw+te} 0
+ {tb+3*tw} 0 {tb+3*tw+te} {vdd} {tb+4*tw} {vdd} {tb+4*tw+te} 0)
Vs1 c_s1 0 pwl(0 0 {tb+2*tw} 0 {tb+2*tw+te} {vdd} {tb+4*tw} {vdd} {tb+4*tw+te} 0)
Rs0 c_s0 sel0 1k
Rs1 c_s1 sel1 1k

* clock bursts, one source each, in series (each is 0 V outside its burst): rising edges from
* 25 ns ahead of pd falling (76 periods, the last edge at tpd + 1.475 us; pd falls 5 ns after an
* edge), and from 10 ns ahead of each select change (5)
Vck0 c_clk ck1 pulse(0 {vdd} {tpd-25n} 0.5n 0.5n 9.5n 20n 76)
Vck1 ck1 ck2 pulse(0 {vdd} {tb+tw-10n} 0.5n 0.5n 9.5n 20n 5)
Vck2 ck2 ck3 pulse(0 {vdd} {tb+2*tw-10n} 0.5n 0.5n 9.5n 20n 5)
Vck3 ck3 ck4 pulse(0 {vdd} {tb+3*tw-10n} 0.5n 0.5n 9.5n 20n 5)
Vck4 ck4 0 pulse(0 {vdd} {tb+4*tw-10n} 0.5n 0.5n 9.5n 20n 5)
Rclk c_clk clk 1k
* Vtk*: pacing sources for the integrator, connected to nothing of the circuit (1 MOhm to
* ground): each corner of their waveforms is a breakpoint, four in the 1.5 ns ahead of each
* rising clock edge of the bursts, so that the steps just before an edge are short. With steps
* of 5 ns or more ahead of the edges the kit's flip-flops in salvo_ctrl took wrong states on some
* edges (the wake-up count ran 10 -> 12, 15 -> 1; doc/failures.md); so paced they counted right.
* The flops take their data on the rising edge; the falling edges were paced too until
* doc/failures.md, 94, where the logic's timing came out the same without (hold and en_mux at
* the same edges at tt and sf_cold).
Vtk0 tk tk1 pulse(0 1 {tpd-26.5n} 0.5n 0.5n 0.5n 20n 76)
Vtk1 tk1 tk2 pulse(0 1 {tb+tw-11.5n} 0.5n 0.5n 0.5n 20n 5)
Vtk2 tk2 tk3 pulse(0 1 {tb+2*tw-11.5n} 0.5n 0.5n 0.5n 20n 5)
Vtk3 tk3 tk4 pulse(0 1 {tb+3*tw-11.5n} 0.5n 0.5n 0.5n 20n 5)
Vtk4 tk4 0 pulse(0 1 {tb+4*tw-11.5n} 0.5n 0.5n 0.5n 20n 5)
* and a breakpoint every 0.125 ns for 10 ns from pd falling, while the logic's reset synchroniser
* is released (at sf_cold, with pd falling on a clock edge and steps of 1 ns there, both of its
* flops took the release on one edge; doc/failures.md)
Vtkp tkp tk pulse(0 1 {tpd} 0.125n 0.125n 0.125n 0.5n 20)
Rtk tkp 0 1meg

Xdut in0 in1 in2 in3 sel0 sel1 pd clk rst_n iref pad vdd vss salvo
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load

* Gear integration: under the trapezoidal rule the kit's flip-flops in salvo_ctrl took wrong
* states on some edges (doc/failures.md)
* KLU, ngspice's sparse solver for large circuits (never with .noise, which it breaks): the same
* figures as the default solver in a third less time (doc/failures.md, 97)
.option method=gear klu
.save v(pad) i(Vdd) i(Viref) v(xdut.hold) v(xdut.xport.xmux.ng0) v(xdut.xport.xmux.ng1)
+ v(xdut.xport.xmux.ng2) v(xdut.xport.xmux.ng3)
* the times that .control measures from, taken from the .param line above
.csparam tpd={tpd}
.csparam tb={tb}
.csparam tw={tw}
.control
tran 10n 19u 0 20n
* the reference current into the iref pin (the bench's source, benches/iref_source.sp)
meas tran irefa avg i(Viref) from=18u to=19u
let irefu = 1e6*irefa
echo "iref_ua = $&irefu"
let idd = -i(Vdd)
* hold high, amplifier on, mux open: from tpd + 0.3 us to 20 ns before hold falls (hold's fall
* is looked for from 5 ns ahead of pd falling)
let t0 = tpd - 5n
let t1 = tpd + 0.3u
meas tran thold when v(xdut.hold)=0.9 fall=1 from=$&t0
let th2 = thold - 20n
meas tran holdmax max v(pad) from=$&t1 to=$&th2
echo "hold_pad_v = $&holdmax"
let errmax = 0
let stray = 0
let stepmax = 0
* windows: codes 0 1 2 3 0 ; the code and source voltage of each window
let code = vector(5)
let code[0] = 0
let code[1] = 1
let code[2] = 2
let code[3] = 3
let code[4] = 0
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
* gates other than this code's: off from 25 ns after the select change (the first window: from
* the end of the supply ramp)
  let ts = tb + k*tw + 25n
  if k = 0
    let ts = 1u
  end
  let te2 = tb + k*tw + tw
  let j = 0
  while j < 4
    if j <> code[k]
      meas tran gmax max v(xdut.xport.xmux.ng$&j) from=$&ts to=$&te2
      if gmax > stray
        let stray = gmax
      end
    end
    let j = j + 1
  end
* the step into this code: the pad's excursion beyond the old and the new source
  if k > 0
    let lo = src[k-1]
    let hi = src[k]
    if src[k] < src[k-1]
      let lo = src[k]
      let hi = src[k-1]
    end
    let ts = tb + k*tw
    let tq = ts + 2u
    meas tran pmax max v(pad) from=$&ts to=$&tq
    meas tran pmin min v(pad) from=$&ts to=$&tq
    let ov = 0
    if pmax > hi
      let ov = pmax - hi
    end
    if lo - pmin > ov
      let ov = lo - pmin
    end
    let ov = 1000*ov
    set nm = "step$&k"
    echo "{$nm}_mv = $&ov"
    if ov > stepmax
      let stepmax = ov
    end
  end
  let k = k + 1
end
echo "err_mv = $&errmax"
echo "stray_gate_v = $&stray"
echo "step_mv = $&stepmax"
.endc
.end
