SALVO power-down bench: the top cell salvo, logic as transistors on the port's vdd (every corner)
* The port comes up from a 1 us supply ramp in power-down (pd high, rst_n low until 1.5 us): the
* logic holds the pad (hold high), opens the mux and keeps the bias and the amplifier off, and the
* transceiver's reference source (salvo_tb_iref) is off with the same pd. The clock is held low
* until tclk, then runs at 50 MHz (20 ns, 0.5 ns edges, through 1 kOhm); pd falls at tpd (5 ns
* after a rising clock edge) and the logic wakes the port on its own: en_amp on its second edge,
* bias_ok through its two-flop synchroniser, its count of 64 edges, hold low, then en_mux high on
* code 00. The clock stops (held low) 1.5 us after pd falls, once the logic has released the pad
* and raised en_mux (1.356 and 1.376 us after pd at all five corners), which the logic allows (its state is static; reset and pd need no
* edge); its outputs are static from the release on. If the logic has not released by then, the
* pad never settles and the wake-up row fails.
* Integration: Gear, with the integrator's steps held short just ahead of each clock edge and
* through pd's falling edge by the breakpoints of Vtk and Vtkp (see there).
* Printed:
*   idd_pd_ua      supply current of the vdd pin in power-down, clock stopped (4.5 to 5 us; the
*                  leakage is still falling from the supply ramp then, so this is an upper bound)
*   idd_pd_clk_ua  the same with the clock running, over the 5 whole periods ahead of tpd
*                  (5 periods after the clock starts; 25 periods until doc/failures.md, 94)
*   pad_pd_v       the pad's highest voltage from the end of the supply ramp to tpd
*   t_ena_us t_ok_us t_hold_us t_enm_us   from pd falling: en_amp rising, bias_ok rising, hold
*                  falling, en_mux rising (the logic's count shows as t_hold_us - t_ok_us, about
*                  66 periods)
*   t_wake_us      from pd falling, the time after which the pad stays within 1 % of its input
*                  (in0, 0.9 V: 9 mV); if the pad is outside that band at the end of the run
*                  (10.5 us after pd), 10.5 is printed, and the row (at most 10 us) fails
*   idd_on_ua      supply current in the last 0.5 us, the port awake (clock stopped)
* The vdd pin feeds the port and the logic alike; the reference source and the clock source are
* the transceiver's, on their own supplies. The run's length is set by its clock periods (about
* 5.5 s of one core a period at sf_cold on a shared machine): 85 periods, paced ahead of the
* rising edges alone, steps of at most 20 ns elsewhere (doc/failures.md, 94; 593 s at sf_cold
* with 130 periods paced at both edges and steps of at most 10 ns).
.include $ROOT/cells/salvo_core.sp
.include $ROOT/cells/salvo_port.sp
.include $ROOT/cells/salvo.sp
.include $ROOT/benches/iref_source.sp
.include $ROOT/benches/pad_load.sp

.param tr=1u tclk=5.4u tpd=5.605u te=5n
* supply ramp 0 -> vdd in 1 us; the reference source on its own (the transceiver's) supply
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Vddr vddr 0 pwl(0 0 {tr} {vdd})
Vss vss 0 0

* pd: high with the supply, falls at tpd; one node drives the port's pd and the reference's
Vpd c_pd 0 pwl(0 0 {tr} {vdd} {tpd} {vdd} {tpd+te} 0)
Rpd c_pd pd 1k
* rst_n: low through the ramp, high at 1.5 us
Vrst c_rst 0 pwl(0 0 1.5u 0 {1.5u+te} {vdd})
Rrst c_rst rst_n 1k
* clock: held low until tclk, then 85 periods of 50 MHz (10 ahead of pd falling, the last
* rising edge at tpd + 1.475 us) with 0.5 ns edges
Vclk c_clk 0 pulse(0 {vdd} {tclk} 0.5n 0.5n 9.5n 20n 85)
* Vtk: a pacing source for the integrator, connected to nothing of the circuit (1 MOhm to ground):
* each corner of its waveform is a breakpoint, four in the 1.5 ns ahead of each rising clock
* edge, so that the steps just before an edge are short (the falling edges were paced too until
* doc/failures.md, 94, where the logic's timing came out the same without). With steps of 5 ns or more ahead of the edges
* the kit's flip-flops in salvo_ctrl took wrong states on some edges under either integration
* rule (the wake-up count ran 10 -> 12, 15 -> 1; doc/failures.md); so paced, or with every step
* under 1 ns, they counted right at every corner. A ceiling on every step would cost the whole
* run what the edges cost.
Vtk tk 0 pulse(0 1 {tclk-1.5n} 0.5n 0.5n 0.5n 20n 85)
* and a breakpoint every 0.125 ns for 10 ns from pd falling, while the logic's reset synchroniser
* is released (at sf_cold, with pd falling on a clock edge and steps of 1 ns there, both of its
* flops took the release on one edge; doc/failures.md)
Vtkp tkp tk pulse(0 1 {tpd} 0.125n 0.125n 0.125n 0.5n 20)
Rtk tkp 0 1meg
Rclk c_clk clk 1k
* select code 00 (in0), static
Rsel0 0 sel0 1k
Rsel1 0 sel1 1k

* reference: the transceiver's 10 uA source, a kit pfet mirror that pd turns off
Xref nrefo pd vddr salvo_tb_iref
Viref nrefo iref 0

* sources: each transceiver node through 1 kOhm; the selected one at mid-rail
V0 s_in0 0 0.9
V1 s_in1 0 0.3
V2 s_in2 0 1.1
V3 s_in3 0 1.5
R0 s_in0 in0 1k
R1 s_in1 in1 1k
R2 s_in2 in2 1k
R3 s_in3 in3 1k

Xdut in0 in1 in2 in3 sel0 sel1 pd clk rst_n iref pad vdd vss salvo
* the pad cell with its ESD diodes and the 10 pF outside (benches/pad_load.sp)
Xpadload pad vdd vss salvo_tb_pad_load

* charge meter (bench only): the vdd pin's current into 1 uF, so that v(qdd) is the charge drawn
* from vdd (1 V a microcoulomb), integrated by the same rule as the circuit; the currents below
* are its slopes (an average of the sampled current would depend on where the steps fell)
Fqdd 0 qdd Vdd -1
Cqdd qdd 0 1u
* the meter starts at 0 (it has no DC path of its own: the operating point holds it there)
.ic v(qdd)=0

* Gear integration: under the trapezoidal rule the kit's flip-flops in salvo_ctrl took wrong
* states on some edges (doc/failures.md)
* KLU, ngspice's sparse solver for large circuits (never with .noise, which it breaks): the same
* figures as the default solver in a third less time (doc/failures.md, 97)
.option method=gear klu
.save v(pad) i(Vdd) i(Viref) v(qdd) v(xdut.bias_ok) v(xdut.en_amp) v(xdut.hold) v(xdut.en_mux)
* the times that .control measures from, taken from the .param line above
.csparam tclk={tclk}
.csparam tpd={tpd}
.control
tran 10n 16.2u 0 20n
* the reference current into the iref pin (the bench's source, benches/iref_source.sp), awake
meas tran irefa avg i(Viref) from=15.6u to=16.1u
let irefu = 1e6*irefa
echo "iref_ua = $&irefu"
let idd = -i(Vdd)
* windows: clock stopped, 4.5 to 5 us; clocked, the 0.1 us (5 periods) ending 5 ns ahead of
* pd falling (t0); awake, 15.6 to 16.1 us
let t0 = tpd - 5n
let tq3 = t0 - 0.1u
meas tran q1 find v(qdd) at=4.5u
meas tran q2 find v(qdd) at=5u
meas tran q3 find v(qdd) at=$&tq3
meas tran q4 find v(qdd) at=$&t0
meas tran q5 find v(qdd) at=15.6u
meas tran q6 find v(qdd) at=16.1u
let ipdstop = 1e-6*(q2 - q1)/0.5u
let ipdclk = 1e-6*(q4 - q3)/0.1u
let ion = 1e-6*(q6 - q5)/0.5u
meas tran padpd max v(pad) from=1u to=$&t0
let a = 1e6*ipdstop
echo "idd_pd_ua = $&a"
let a = 1e6*ipdclk
echo "idd_pd_clk_ua = $&a"
echo "pad_pd_v = $&padpd"
let a = 1e6*ion
echo "idd_on_ua = $&a"
* the meter's own check: with the port awake and the clock stopped the current is steady, and
* the charge's slope must agree with the sampled average within 2 %; if not, the run is voided
* (an unknown vector is an ngspice error), so that no current figure stands on a broken meter
meas tran ionsamp avg idd from=15.6u to=16.1u
if abs(ion - ionsamp) > 0.02*abs(ionsamp)
  echo "the charge meter disagrees with the sampled supply current"
  let void = charge_meter_check_failed
end
* the logic's edges after pd falls (each must happen: a missing one voids the run)
meas tran tena when v(xdut.en_amp)=0.9 rise=1 from=$&t0
meas tran tok when v(xdut.bias_ok)=0.9 rise=1 from=$&t0
meas tran thold when v(xdut.hold)=0.9 fall=1 from=$&t0
meas tran tenm when v(xdut.en_mux)=0.9 rise=1 from=$&t0
let a = 1e6*(tena - tpd)
echo "t_ena_us = $&a"
let a = 1e6*(tok - tpd)
echo "t_ok_us = $&a"
let a = 1e6*(thold - tpd)
echo "t_hold_us = $&a"
let a = 1e6*(tenm - tpd)
echo "t_enm_us = $&a"
* wake-up: the pad's distance from its input less 1 % of the input; the last crossing of zero
* after tpd is the time from which the pad stays inside the band, provided it ends inside
let dev = abs(v(pad) - 0.9) - 0.009
meas tran devend max dev from=16u to=16.1u
meas tran tin when dev=0 cross=last from=$&t0
let tw = 1e6*(tin - tpd)
if devend > 0
  let tw = 10.5
end
echo "t_wake_us = $&tw"
.endc
.end
