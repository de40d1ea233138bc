SALVO design review: findings and the runs that show them handled
==================================================================

Each finding of the design review (../shared is not part of the project: the findings are
restated here) with the bench or run that shows it handled and its status. Every figure names its
run and whether it is from the schematic or the extracted layout. "CI run" is
``signoff run signoff/salvo.toml`` as .ci/run runs it; its figures are in
build/signoff/salvo/spec/values.csv after a run.

Round 1: the plan (R1 to R14)
-----------------------------

Figures in this table are from the first circuit's CI run at the four corners of that time (tt,
ss_cold, ss_hot, ff_hot), schematic, unless a later round below gives newer ones.

.. list-table::
   :header-rows: 1
   :widths: 5 20 55 20

   * - id
     - finding
     - bench or run that shows it
     - status
   * - R1
     - fixed top summing sources starve and latch the 1:3 loop
     - Hogervorst summing circuit in salvo_sum (cascoded mirrors with inputs in the left branch, floating current source at I_b = 3 I_U, floating class-AB control in the right branch); starving clamps MKT/MKB on the right folds. Slew bench (CI run, every corner): full steps both edges at mid-rail, both rails and full range; row ``latch_recovery`` (supply current 2 us after each step against the slow ramp's, at most 10 %): 2.2 to 4.6 %. Function bench: code steps up and one full step down, worst pad error 0.35 (tt) to 2.76 mV (ss_hot)
     - handled at the four corners, schematic
   * - R2
     - input pairs do not overlap at ss_cold
     - short-L wide P pair (340/0.18) with a forward-biased well, lvt N pair 8/1 with body at its source in an isolated p-well, tails under 80 mV. gm bench (CI run): no dead zone, gm_ratio 1.43 at ss_cold (limit 1.6), switch trips 0.67/0.92 V there (doc/failures.md, 16)
     - handled, schematic; the crossings are not run yet (signoff/pending: crossings)
   * - R3
     - one bias line for the P tail and the summing sources
     - own line vbp for the P tail (salvo_bias_in); summing mirrors self-biased from the left branch; gm bench's tail currents: tail_max 2.6 to 3.9 I_U over the sweep at every corner
     - handled, schematic
   * - R4
     - gm bench has no DC operating point
     - gm bench: the follower closed at DC only by a bench inductor and capacitor, AC at inp, 0 V ammeters at the four drains; DC sweeps up and down, ``sweep_diff_pct`` printed; gm_ratio 1.32 to 1.51 at the four corners, 1.27 to 1.41 over 10 mismatch samples at tt (CI run)
     - handled
   * - R5
     - the class-AB translinear loop does not fit at ss_cold
     - nfet_01v8_lvt level-shift follower on the P side (MLR in salvo_sum, MRL in the replica of salvo_bias_ab), short-L class-AB pfet. Row ``iq_output`` (CI run): output-stage quiescent current 70 (ss_cold) to 110 uA (ff_hot), within 1.5x of 100 uA; iq bench at tt: 426 uA for the whole port (limit 500)
     - handled, schematic
   * - R6
     - mux gates near cut-off at mid-rail, ss_cold
     - TGs of nfet_01v8_lvt 16/0.15 and pfet_01v8 32/0.15, each with its well switched to the input while closed (doc/failures.md, 11). Mux bench (CI run), row ``mux_ron``: 748 Ohm at ss_cold, 127 to 253 elsewhere (limit 1.5 kOhm over 0 to VDD, four codes); input capacitance 167 to 187 fF with all four TGs (plan: under 0.5 pF); thd -60.4 to -66.7 dBc at every corner
     - handled, schematic
   * - R7
     - core_loop bench leaves the core unbiased
     - the core_loop bench comes with the drawn core and its configuration; the loop bench of the port already holds salvo_bias's schematic fed by the 10 uA reference (phase margin 70.6 to 77.3 deg, CI run)
     - not built yet (signoff/pending: core_config)
   * - R8
     - the 1:3 switches conduct together
     - vrn, vrp from replica diodes of the pairs with a dead band between the trips (salvo_bias_in); row ``tail_max`` (largest tail over the sweep up and down, at most 4.2 I_U): 2.6 (ss_cold) to 3.9 I_U (ff_hot); 9 f_n f_p at most 0.2 (doc/failures.md, 16)
     - handled at the four corners, schematic; crossings not run
   * - R9
     - a select change closes two gates at once
     - en is the last input of every gate driver and both gates of a TG come from complementary outputs of that last stage (salvo_mux); the function bench changes code by three edges (en_mux low, then s1 s0, then en_mux high). The logic (rtl/salvo_ctrl.sv) changes code in three edges, s moving only on an edge where en_mux is low and stays low; its self-checking bench (benches/logic_tb.sv, Icarus) compares every cycle with its model and fails if s differs at two checks a cycle apart while en_mux is high at either, with changes back to back and in flight: row ``logic_bench`` 0 failures in 86880 checks over four seeds (RTL; 272 more in the reset test), row ``logic_gate_bench`` 0 on the routed netlist (flow bench). The planted fault ``select_same_edge`` (s and en_mux on one edge) gives 5766 failures (logic bench on the patched copy)
     - circuit and logic handled (RTL and routed netlist); the whole-port select-change run with the logic comes with the top cell (signoff/pending: salvo)
   * - R10
     - no defined state without iref, or in power-down
     - the iref diode stays on, en gates only the mirrored branches, bias_ok gates the output stage (salvo_bias, salvo_output). irefoff bench (CI run), rows ``iref_absent_idd`` and ``iref_absent_ok``: supply current 0.0015 to 0.62 uA, bias_ok below 0.1 mV, both output gates at their rails, out held near vss by the off output nfet's leakage (62 to 73 mV). The logic holds hold high and en_mux low while its synchronised bias_ok is low and runs the release again when it returns (logic bench: bias_ok lost for 1, 2 and 30 cycles in each phase; rows ``logic_bench``, ``logic_gate_bench``). Power-down and wake-up come later
     - iref absent handled, schematic; the logic's part handled; power-down not built yet (signoff/pending: power_down)
   * - R11
     - THD has no margin
     - switch trips centred and gm_N near gm_P at mid-rail (doc/failures.md, 16); gm bench's ratio over 0.4 to 1.4 V printed at every corner as the stretch row ``gm_flat_mid``: 1.16 tt, 1.26 ss_cold, 1.18 ss_hot, 1.14 ff_hot (target 1.12); thd bench: -66.7 tt, -63.1 ss_cold, -60.4 ss_hot, -62.8 dBc ff_hot (limit -55)
     - thd held at every corner; the 1.12 design target missed at every corner (signoff/pending: stretch_gm_flat_mid)
   * - R12
     - output and input saturation at the rails
     - output devices sized for under 70 mV saturation at I_Q (salvo_output); noise, bandwidth and phase margin at 0.2 and 1.6 V at every corner (CI run): noise at most 132 uVrms, bandwidth at least 8.5 MHz, phase margin at least 70.6 deg; gm bench up to CM = vdd at ff_hot
     - handled, schematic
   * - R13
     - slew table wrong at the bottom rail
     - slew bench: each rail and edge against mid-rail, row ``rail_slew``: tt 1.22, ss_cold 1.04 (bottom rail, rising edge), ss_hot 1.04 (top rail, falling edge), ff_hot 1.16; the bottom summing cascodes widened so that the right one stays saturated while it carries I_b and the whole P tail (doc/failures.md, 17 to 19)
     - handled at the four corners, schematic; narrow margin at ss_cold and ss_hot
   * - R14
     - small number slips (gamma_eff, R_iso's second pole)
     - noise bench 92 to 126 uVrms at 0.9 V at the four corners (budget 120 at typical); loop bench with the pad network's R_iso and 10 pF in place
     - handled in the benches; the model's poles come with the model

Round 3: the plan for the drawn core, the model and the logic (G1)
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 55 20

   * - id
     - finding
     - bench or run that shows it
     - status
   * - G1
     - power-down current with a running clock
     - reset and pd clear the logic's reset synchroniser with no clock edge, and its output clears every other flop (rtl/salvo_ctrl.sv; 14 flops). Logic bench (RTL and routed netlist): the safe state (en_amp low, hold high, en_mux low, s 00) 6 ns after rst_n or pd is asserted, before any edge, in every phase, and with the clock stopped, asserted and released. ctrl_spice deck (``make ctrl_spice``, tt, cells/salvo_ctrl.sp as transistors, no wire capacitance): safe state 1.42 ns after pd; supply current of the logic in pd 0.0025 uA with the clock stopped, 15.9 uA with it running at 50 MHz (18.8 uA while counting)
     - the logic's part handled at tt; the power-down row and its bench, the logic as transistors on the port's vdd, not built yet (signoff/pending: power_down)

Where the cells depart from the plan's port lists
-------------------------------------------------


- **salvo_sum** carries, after isl isr, the ends of the right branch's two sense resistors,
  ``irt1 irt2`` (top) and ``irb1 irb2`` (bottom), so that the slew bench reads the branch that can
  starve (second review, case 2). Ports: ``dn1 dn2 dp1 dp2 gp gn isl isr irt1 irt2 irb1 irb2 vcn
  vcp van vap vdd vss``.
- **salvo_output** has a last port ``cpn``, the node that CM1 returns to: the class-AB control's top
  end (irt2), ahead of the lvt level-shift follower that drives gp. With CM1 on gp its current
  flowed through the follower, not the summing node (doc/failures.md, entry 7).
- **salvo_core** carries the sense-resistor ends ``isl isr irt1 irt2 irb1 irb2`` before vdd vss.
- **salvo_bias** is one file holding ``salvo_bias_in`` (input-stage lines), ``salvo_bias_ab`` (summing
  stage lines) and ``salvo_bias`` (the plan's ports).

Round 2: a second reading of the plan (two cases)
-------------------------------------------------

Case 1: a latched 1:3 loop could pass every row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Held for the plan.** The plan's slew bench printed the supply current after each step but no
row held it, the function bench steps only once downward, and every other bench starts from a
fresh power-up. A port that latched in the Mrn, x3, Mrp, x3 loop after a legal step (review R1)
would still have been released.

**Handled.** The project's row ``latch_recovery`` (signoff/salvo.toml) holds
``slew.idd_rec_err_pct`` to at most 10 % at every corner: the supply current 1.8 to 2.0 us after
each of ten steps (mid-rail both edges; top rail both edges; bottom rail both edges; full range
both edges) against the slow ramp's supply current at the same input. Slew bench in the CI run
(``signoff run signoff/salvo.toml``), schematic: 4.3 % at tt, 2.2 to 4.6 % over the four corners.

Case 2: the branch sense read the branch that cannot starve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Held for the plan.** The plan read the summing branch from one sense resistor, in the left
branch, where the floating current source fixes I_b, and on a slow ramp that repeats a DC sweep.
The right branch, whose ends feed the class-AB control, is the one that starves when one input
drain asks more than I_b.

**Handled.** salvo_sum carries kit sense resistors (res_high_po) at both ends of the right branch,
irt1-irt2 at the top and irb1-irb2 at the bottom, besides isl-isr in the left. The slew bench
reports the least of the three currents, each against its own mid-rail value, over the slow ramp
(0.04 V/us) and fast ramps 0.1 to 1.7 V and back at 8 V/us, about 0.9 of the mid-rail slew rate
at tt, in both directions (``ibranch_min_pct``, row ``branch_min``). Slew bench in the CI run,
schematic: 44.9 % at tt, 39.4 to 51.2 % over the four corners, each time at one of the right
branch's ends (top 42 to 55 %, bottom 39 to 51 %); the left branch stays at 88 to 91 %. During the full steps the
right branch starves for the worse edge, as the plan's current table says it must; that minimum
is printed as ``ibranch_step_min_pct`` and the recovery after it is held by case 1's row.
