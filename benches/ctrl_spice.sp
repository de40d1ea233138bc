SALVO control logic as transistors: reset, wake-up, select changes, power-down (typical; outside CI)
* cells/salvo_ctrl.sp (the routed netlist typed into the kit's sky130_fd_sc_hd cells) on its own
* supply, clk 50 MHz with 0.2 ns edges, every input through 1 kOhm, each output loaded by 20 fF
* (the port's control pins). Stimulus and the expected levels, from rtl/salvo_ctrl.sv with
* HOLD_CLOCKS = 64 (rising clock edges at 10 ns + k x 20 ns):
*   rst_n low to 105 ns; en_amp rises on the edge at 130 ns (reset synchroniser)
*   bias_ok rises at 205 ns, is seen by its synchroniser at 230 ns; 64 edges with it seen, from
*   250 ns: hold falls at 1510 ns, en_mux rises at 1530 ns (s 00)
*   sel 10 at 1605 ns: en_mux low at 1610, s 10 at 1630, en_mux high at 1650 (three edges)
*   pd high at 1701 ns, between edges: the safe state (en_amp low, hold high, en_mux low, s 00)
*   with no clock edge, checked at 1708 ns; the clock stops (low) after its edge at 1790 ns,
*   pd falls at 1850 ns: en_amp stays low with no clock (checked at 1950 ns)
* Printed: fails (outputs not within 10 % of the expected rail at the 10 checks, 5 outputs
* each), t_pd_safe_ns (pd at half supply to the last of hold, en_mux, en_amp at half supply),
* idd_run_ua (supply current, clock running, 300 to 1500 ns: waiting for the count),
* idd_pd_run_ua (pd high, clock running, 1720 to 1790 ns), idd_pd_stop_ua (pd high, clock
* stopped, 1820 to 1845 ns).
.include $ROOT/cells/salvo_ctrl.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
.param te=0.2n tp=20n
Vclk c_clk 0 pulse(0 {vdd} {tp/2} {te} {te} {tp/2-te} {tp})
* the clock stops after its last rising edge at 1790 ns (a gate on the pulse: bench only)
Bclk c_clkg 0 v = v(c_clk) * (time < 1.8e-6 ? 1 : 0)
Vrst c_rst 0 pwl(0 0 105n 0 {105n+te} {vdd})
Vpd c_pd 0 pwl(0 0 1701n 0 {1701n+te} {vdd} 1850n {vdd} {1850n+te} 0)
Vok c_ok 0 pwl(0 0 205n 0 {205n+te} {vdd})
Vsel1 c_sel1 0 pwl(0 0 1605n 0 {1605n+te} {vdd})
Vsel0 c_sel0 0 0
Rclk c_clkg clk 1k
Rrst c_rst rst_n 1k
Rpd c_pd pd 1k
Rok c_ok bias_ok 1k
Rsel1 c_sel1 sel1 1k
Rsel0 c_sel0 sel0 1k

Xctrl clk rst_n pd sel1 sel0 bias_ok en_amp en_mux hold s1 s0 vdd vss salvo_ctrl
Cl1 en_amp 0 20f
Cl2 en_mux 0 20f
Cl3 hold 0 20f
Cl4 s1 0 20f
Cl5 s0 0 20f

* Gear integration: with the default trapezoidal rule at a 0.5 ns step ceiling, the kit's
* flip-flops took a wrong state on some edges (the count ran 4 -> 7; doc/failures.md)
.option method=gear
.csparam vddc={vdd}
.save v(clk) v(pd) v(en_amp) v(en_mux) v(hold) v(s1) v(s0) i(Vdd)
.control
tran 0.1n 2u 0 0.5n
let idd = -i(Vdd)
let fails = 0
let lo = 0.1*vddc
let hi = 0.9*vddc
* each check: time, and the expected level of en_amp hold en_mux s1 s0
compose tchk values 100n 200n 1500n 1520n 1540n 1620n 1640n 1660n 1708n 1950n
let nchk = length(tchk)
compose expa values 0 1 1 1 1 1 1 1 0 0
compose exph values 1 1 1 0 0 0 0 0 1 1
compose expm values 0 0 0 0 1 0 0 1 0 0
compose exps1 values 0 0 0 0 0 0 1 1 0 0
compose exps0 values 0 0 0 0 0 0 0 0 0 0
let k = 0
while k < nchk
  let t = tchk[k]
  meas tran va find v(en_amp) at=$&t
  meas tran vh find v(hold) at=$&t
  meas tran vm find v(en_mux) at=$&t
  meas tran v1 find v(s1) at=$&t
  meas tran v0 find v(s0) at=$&t
  let got = vector(5)
  let got[0] = va
  let got[1] = vh
  let got[2] = vm
  let got[3] = v1
  let got[4] = v0
  let want = vector(5)
  let want[0] = expa[k]
  let want[1] = exph[k]
  let want[2] = expm[k]
  let want[3] = exps1[k]
  let want[4] = exps0[k]
  let j = 0
  while j < 5
    let gj = got[j]
    if want[j] = 1
      if gj < hi
        let fails = fails + 1
        echo "check $&k output $&j at $&t s: $&gj V, expected high"
      end
    end
    if want[j] = 0
      if gj > lo
        let fails = fails + 1
        echo "check $&k output $&j at $&t s: $&gj V, expected low"
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "fails = $&fails"
* event times: en_amp rising, hold falling, en_mux rising and falling, s1 rising
meas tran tena when v(en_amp)=0.9 rise=1
meas tran thf when v(hold)=0.9 fall=1
meas tran tmr1 when v(en_mux)=0.9 rise=1
meas tran tmf1 when v(en_mux)=0.9 fall=1
meas tran ts1 when v(s1)=0.9 rise=1
meas tran tmr2 when v(en_mux)=0.9 rise=2
let e1 = 1e9*tena
let e2 = 1e9*thf
let e3 = 1e9*tmr1
let e4 = 1e9*tmf1
let e5 = 1e9*ts1
let e6 = 1e9*tmr2
echo "t_en_amp_ns = $&e1"
echo "t_hold_fall_ns = $&e2"
echo "t_en_mux_rise_ns = $&e3"
echo "t_en_mux_fall_ns = $&e4"
echo "t_s1_rise_ns = $&e5"
echo "t_en_mux_rise2_ns = $&e6"
meas tran tpd when v(pd)=0.9 rise=1
meas tran th when v(hold)=0.9 rise=1 from=1.7u
meas tran tm when v(en_mux)=0.9 fall=1 from=1.7u
meas tran ta when v(en_amp)=0.9 fall=1 from=1.7u
let tlast = th
if tm > tlast
  let tlast = tm
end
if ta > tlast
  let tlast = ta
end
let tsafe = 1e9*(tlast - tpd)
echo "t_pd_safe_ns = $&tsafe"
meas tran irun avg idd from=300n to=1500n
meas tran ipdrun avg idd from=1720n to=1790n
meas tran ipdstop avg idd from=1820n to=1845n
let a = 1e6*irun
let b = 1e6*ipdrun
let c = 1e6*ipdstop
echo "idd_run_ua = $&a"
echo "idd_pd_run_ua = $&b"
echo "idd_pd_stop_ua = $&c"
.endc
.end
