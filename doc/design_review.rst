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
     - handled; at the five corners gm_ratio 1.22 to 1.51 (sf_cold), schematic stages, CI run of 2026-12-25; at the seven crossings doc/crossings.md (``make crossings``)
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
     - handled: benches/core_loop.sp in signoff/salvo_core.toml holds the extracted core, salvo_bias's schematic fed by the bench's 10 uA reference, the pad network's kit devices, 10 pF and a Tian probe; row ``core_phase_margin`` met at the five corners (``signoff run signoff/salvo_core.toml``, extracted core, figures in Round 3, F1)
   * - R8
     - the 1:3 switches conduct together
     - vrn, vrp from replica diodes of the pairs with a dead band between the trips (salvo_bias_in); row ``tail_max`` (largest tail over the sweep up and down, at most 4.2 I_U): 2.6 (ss_cold) to 3.9 I_U (ff_hot); 9 f_n f_p at most 0.2 (doc/failures.md, 16)
     - handled; tail_max 3.94 (fs_hot) to 4.09 I_U (ss_cold) at the five corners (gm bench, schematic stages, CI run of 2026-12-25); crossings in doc/crossings.md
   * - R9
     - a select change closes two gates at once
     - en is the last input of every gate driver and both gates of a TG come from complementary outputs of that last stage (salvo_mux); the function bench changes code by three edges (en_mux low, then s1 s0, then en_mux high). The logic (rtl/salvo_ctrl.sv) changes code in three edges, s moving only on an edge where en_mux is low and stays low; its self-checking bench (benches/logic_tb.sv, Icarus) compares every cycle with its model and fails if s differs at two checks a cycle apart while en_mux is high at either, with changes back to back and in flight: row ``logic_bench`` 0 failures in 86880 checks over four seeds (RTL; 272 more in the reset test), row ``logic_gate_bench`` 0 on the routed netlist (flow bench). The planted fault ``select_same_edge`` (s and en_mux on one edge) gives 5766 failures (logic bench on the patched copy)
     - handled: circuit, logic (RTL and routed netlist) and the whole port. The function bench drives the top cell salvo (cells/salvo.sp, the logic as the kit's transistors): the transceiver changes sel1 sel0 between clock edges and salvo_ctrl moves the mux in three edges; ``stray_gate_v``, the highest NMOS gate voltage of any transmission gate but the selected one from 25 ns after each change, 0.014 to 0.020 V at the five corners; after each change the pad stays within 46 mV of the range between the old and the new input (``step_mv``, 45.7 mV at ff_hot on the full falling step) and each code settles within 0.24 to 0.52 mV (row ``function``). Clean-clone CI runs of commits 2800b0d (06:22 UTC) and a5803ec (08:21 UTC, SIGNOFF PASS), the same figures in both, extracted core
   * - R10
     - no defined state without iref, or in power-down
     - the iref diode stays on, en gates only the mirrored branches, bias_ok gates the output stage (salvo_bias, salvo_output). irefoff bench (CI run), rows ``iref_absent_idd`` and ``iref_absent_ok``: supply current 0.0015 to 0.62 uA, bias_ok below 0.1 mV, both output gates at their rails, out held near vss by the off output nfet's leakage (62 to 73 mV). The logic holds hold high and en_mux low while its synchronised bias_ok is low and runs the release again when it returns (logic bench: bias_ok lost for 1, 2 and 30 cycles in each phase; rows ``logic_bench``, ``logic_gate_bench``). Power-down and wake-up: the pd bench on the top cell salvo (G1)
     - handled: iref absent (irefoff bench) and power-down (pd bench on the top cell salvo, the logic as transistors: rows pd_idd, pd_pad, wake_up; CI run of 2026-12-25, see G1)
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
     - handled; at the five corners rail_slew 1.007 (ss_cold) to 1.236 on the extracted core (CI run of 2026-12-25); the margin at ss_cold is thin (doc/failures.md, 34)
   * - R14
     - small number slips (gamma_eff, R_iso's second pole)
     - noise bench 92 to 126 uVrms at 0.9 V at the four corners (budget 120 at typical); loop bench with the pad network's R_iso and 10 pF in place
     - handled in the benches; the model (model/salvo_buf.va) takes its second pole with R_iso in place, p2 = gm_out / (C_L (1 + gm_out R_iso)), fitted at each corner by the model bench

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

Round 3: review of the first circuit (F1 to F8)
-----------------------------------------------

The figures below are from ``signoff run signoff/salvo.toml`` of 2026-12-25 (the CI run: the
five locked corners tt, ss_cold, sf_cold, fs_hot, ff_hot; salvo_core simulated from its extracted
layout in every bench that holds it; salvo_mux, salvo_bias and salvo_pad from their schematics;
the gm bench from the three stages' schematics) and ``signoff run signoff/salvo_core.toml`` of the
same day, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 20 55 20

   * - id
     - finding
     - bench or run that shows it
     - status
   * - F1
     - two crossings (sf, 1.71 V, -40 C; fs, 1.71 V, 85 C, high passives) miss binding rows
     - sf_cold and fs_hot are locked corners of the CI run. Mended at their causes: top headroom at the hot corners and vap at the cold ones (lvt class-AB pfet and replica, lvt FCS pfet, vcp diode 1/0.6, top mirror and cascodes resized: doc/failures.md 23), the 1:3 mirrors centred (32), I_b up 15 % (33), the bottom cascodes and vcn diode for rail_slew (34). CI run, five corners: gm_ratio 1.512 (sf_cold, limit 1.6); branch_min 32.97 % (sf_cold, at least 25); latch_recovery 6.83 % (sf_cold, at most 10); function 0.52 mV (ff_hot, at most 5); thd -61.2 dBc (ss_cold; fs_hot better; at most -55); rail_slew 1.007 (ss_cold, at least 1); noise 133.5 uVrms and noise_any_cm 137.5 (at most 200); bandwidth 8.17 MHz (fs_hot, CM 1.6 V; at least 5); phase_margin 71.35 deg (sf_cold; at least 50); iq 470.9 uA (tt; at most 500); core_phase_margin 71.4 to 79.0 deg at the five corners (salvo_core.toml). ``make mismatch`` (doc/mismatch.md, 10 fixed-seed samples a corner): gm ratio worst sample 1.522 (ss_cold), latch_recovery 7.95 % and branch_min 31.9 % at sf_cold. ss_hot left CI and is a crossing (doc/crossings.md)
     - handled at the five corners, extracted core; rail_slew's margin thin (0.7 %)
   * - F2
     - the mux bench's DC sweep stalls at ff, 1.89 V, -40 C
     - traced to the kit's ff n-channel models at -40 C for L under 0.18 um with a free drain (doc/failures.md 31); the TG nfets, the NAND2 nfets and the lvt body switches of salvo_mux at L 0.18 um. The crossing ff_cold is kept in ``make crossings`` (doc/crossings.md: mux bench with its R_on there)
     - handled, schematic
   * - F3
     - hold does not hold the pad
     - hold turns the output devices off as en and bias_ok do (salvo_output); row ``hold_pad`` (function bench, hold high, amplifier on, mux open; at most 0.1 V): 1.4 to 2.9 uV at the five corners with the enables driven by the bench (CI run, 05:21 UTC), -0.36 to +0.03 mV with the bench driving the top cell salvo through its logic (CI runs of 06:22 and 08:21 UTC, the same figures); the bench's comment made true (doc/failures.md 20)
     - handled, schematic and extracted core
   * - F4
     - salvo_bias_ab's local loop MRP1, p2, MRL, p1 not shown stable
     - benches/biasloop.sp: a 2 uA step into p1 through a kit-pfet current source with real edges, both edges; row ``bias_loop_overshoot`` (overshoot of p2, at most 23 %, the overshoot of a two-pole loop at 45 deg): 0.28 % at most (sf_cold), p1's own overshoot 11.8 to 13.1 % (its zero) at the five corners (CI run)
     - handled, schematic
   * - F5
     - the 1:3 technique's 4 I_U at the rails not held; rail_slew margin 4 %
     - gm bench's unit tail mended (doc/failures.md 22), 1:3 mirrors centred (32). Stretch row ``tail_min_rail`` (at least 3.6 I_U): 3.57 (ff_hot) to 3.69 I_U (ss_cold), top rails 3.94 to 4.09 (row ``tail_max``, at most 4.2), CI run; rail_slew margin taken where the cause is known (doc/failures.md 34): 1.0007 before, 1.007 after at ss_cold (extracted core)
     - tail_min_rail missed at ff_hot only (stretch, signoff/pending); rail_slew held with thin margin
   * - F6
     - noise and offset set by the summing mirrors
     - analysis. Corrected after the review of the signed-off port (H4): the earlier text of this row named Mrp, MA1 and MTN among the large sources and put the mirrors at 37 % of the noise power; they are not. Per-device .noise of the noise bench's deck (tt, CM 0.9 V, 10 kHz to 10 MHz, the landed schematic of commit 7a195b3 for all four blocks, one ngspice run outside CI with .noise's per-device summary; total 114.9 uVrms): bottom summing mirror (XMN1A..D, XMN2A..D, 30.1 uVrms each) 54.7 % of the power, top summing mirror (XMP1A..D, XMP2A..D, 23.1 each) 32.4 %, the two pairs 7.2 % (N 13.7, P 7.2 uVrms a half), the summing cascodes 0.08 %; Mrp, MA1, MTN and the degeneration resistors under 0.5 % each. So the summing mirrors are about 87 % of the noise power. The current noise of a mirror goes as its gm, gm = 2 I / V_ov: a larger V_ov (more fold headroom) or a longer device lowers it; the headroom is what rail_slew and the P pair at CM 0 V share (doc/failures.md 34). Offset: the same mirrors' V_T mismatch over their gm ratio to the pairs'; one recorded attempt at four times the mirrors' gate area: offset -11.5 / +11.3 mV (3 sigma, tt) but gm_ratio 1.653 at sf_cold, not kept (doc/failures.md 24). The mend of H4 (round 5) lowers the mirrors' gm/I
     - recorded and corrected; offset and spot-noise stretch rows missed (signoff/pending); the mend in round 5 (H4)
   * - F7
     - the P pair's well is forward biased
     - gm bench prints ``bp_junction_ua`` (largest over the sweep) and ``bp_junction_mid_ua`` (CM 0.9 V): fs_hot 0.21 and 0.14 uA, ff_hot 0.085 and 0.052 uA, tt 0.002 uA, under 0.001 uA at the cold corners (CI run, schematic stages). The well with XMP1, XMP2, XMRP is drawn alone with its own n-tap ring and a p-tap guard ring (layout/salvo_core.py; doc/salvo_core_layout.png)
     - handled: printed and drawn
   * - F8
     - two documents folders
     - one folder, doc/: this table, doc/failures.md, doc/crossings.md, doc/mismatch.md, the layout PNG
     - handled

Round 4: review of the plan for the drawn core, the model and the logic (G1 to G5)
----------------------------------------------------------------------------------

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
     - handled. pd bench (benches/pd.sp, the top cell salvo with cells/salvo_ctrl.sp as the kit's transistors on the port's vdd, clean-clone CI run of commit a5803ec, 2026-12-25 08:21 UTC, SIGNOFF PASS, extracted core): power-down current with the clock stopped 0.044 uA at tt (row pd_idd, at most 1), 0.014 to 0.59 uA over the five corners (stretch row pd_idd_corners); with the clock running at 50 MHz 13.9 to 21.4 uA, 16.1 at tt (stretch row pd_idd_clock, printed, missed against 1 uA: signoff/pending); pad in power-down 23 to 40 mV (row pd_pad, at most 0.1 V); wake-up from pd falling to the pad within 1 % 1.49 to 1.51 us (row wake_up, at most 10 us)
   * - G2
     - the gm bench loses its cells once the core is drawn
     - benches/gm.sp includes cells/salvo_input.sp, salvo_sum.sp and salvo_output.sp itself (doc/failures.md 21); gm_ratio, gm_ratio_mismatch, tail_max, gm_flat_mid and tail_min_rail run there at the five corners (CI run), a schematic row as the specification says
     - handled
   * - G3
     - device probes inside the extracted core
     - the iq bench reads the output stage's current at the core's port son (the output nfet's source on its own port; the bench instantiates salvo_port's blocks one by one so that a 0 V ammeter carries son to vss), not by a device probe; row ``iq_output`` 95.0 to 139.2 uA at the five corners on the extracted core (CI run)
     - handled
   * - G4
     - a circuit fault in a drawn cell's schematic is never simulated
     - the circuit fault is in salvo_bias, which stays schematic: tests/faults/bias_replica_regular.patch (the class-AB replica MRP2 written as a regular pfet) caught by ``iq_output`` (a [[fault]] of signoff/salvo.toml, CI run of 08:21 UTC: 1222 to 3528 uA at the five corners, limit 66.7 to 150); the layout fault is in the script: tests/faults/layout_son_short.patch (the output nfet's guard ring strapped to son, shorting son to the substrate's vss) caught by LVS (signoff/salvo_core.toml, CI run). The model-moving fault is in the layout script and the schematic together: tests/faults/miller_cap_one_unit.patch (CM1 and CM2 each one MIM unit, not their 2 x 2 arrays; LVS still matches) caught by ``phase_margin`` (the third [[fault]] of signoff/salvo.toml, built with ``make layout`` on the patched copy and extracted; clean-clone CI run of commit a5803ec, 2026-12-25 08:21 UTC: 27.0 deg at sf_cold, all 15 values from 27.0 to 47.3 deg under the limit of 50), the model bench printing the moved parameter (model.cc 4.82 to 1.18 pF at tt; doc/failures.md, the model's entries)
     - handled
   * - G5
     - crossings can't run from signoff/
     - crossings/salvo_crossings.toml lives outside signoff/ with its own corners; ``make crossings`` drives ``signoff sim`` on it and writes doc/crossings.md
     - handled

Round 5: review of the signed-off port (H1 to H12)
---------------------------------------------------

Found after the specification stood, on the port as signed off (commit 7a195b3). "CI run" in this
table is the clean-clone .ci/run of commit 688980d (2026-12-25, both configurations SIGNOFF PASS):
salvo_core from its extracted layout as redrawn (H6 to H10), salvo_mux, salvo_bias and salvo_pad
from their schematics, the gm bench from the three stages' schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 20 55 20

   * - id
     - finding
     - bench or run that shows it
     - status
   * - H1
     - THD fails under ordinary mismatch (-51.5 dBc in one of 10 samples on the extracted core)
     - mended at the cause (doc/failures.md 80, 81): the N pair 8/1 -> 16/2 a device (two 8/2 halves), both pairs' degeneration resistors as res_high_po_5p73 (the kit's contact-resistance mismatch is a fixed share of a narrow body's value), the summing mirrors' gate area raised (top 140/0.7 -> 240/0.85, bottom 24/1 -> 32/2 a device), weighed against gm_ratio. Row ``thd_mismatch`` (thd bench, 10 fixed-seed samples at tt, at most -55 dBc in every sample): -66.1 to -62.5 dBc (CI run); ``thd`` at the five corners -65.8 to -62.4 dBc. Design target gm_ratio at most 1.5: 1.239 to 1.474 (sf_cold); ``gm_ratio_mismatch`` 1.29 to 1.41 (tt). Offset (stretch): -10.2 / +10.3 mV at 3 sigma over 30 samples (was -17.1 / +17.5)
     - handled, extracted core; offset stretch row missed by 0.3 mV (signoff/pending)
   * - H2
     - supply current over its limit under mismatch (508.8 uA in one of 10 samples)
     - salvo_bias's tail lines at half current and its replicas resized (doc/failures.md 82, 83: the trip lines kept at 10 uA, where half current lost one gm sample's operating point); output stage near 100 uA. Rows ``iq_mismatch`` (at most 500 uA) and ``iq_output_mismatch`` (66.7 to 150 uA), 10 samples at tt: 439.8 to 482.4 uA and 96.2 to 116.9 uA (CI run); ``iq`` 442.4 uA at tt (design target 450); ``iq_output`` 77.6 (ss_cold) to 117.7 uA (ff_hot). The replicas are drawn beside the devices they copy when the bias block is drawn (architecture section 7, step C)
     - handled, extracted core
   * - H3
     - rail_slew measures bandwidth, not slew
     - slew bench: every step 0.5 V at every supply (doc/failures.md 91); ``rail_slew`` 1.035 (fs_hot) to 1.320 (ss_cold 1.072, was 1.007). New bench benches/slew_ol.sp: the drawn core open loop (closed at DC by a bench L and C), driven symmetrically by two step sizes about CM 0.2, 0.9 and 1.6 V, both edges, slopes read away from the rails (doc/failures.md 93). Stretch row ``slew_ol_ratio`` (rail over mid-rail, worse edge, at least 1.5): 1.620 (tt), 1.666 (ss_cold), 1.546 (sf_cold), 1.519 (fs_hot), 1.211 (ff_hot); better edge 1.60 to 1.71 (1.23 at ff_hot); the two step sizes agree within 2.0 to 6.1 %, 16.2 % at ff_hot, where CM 1.6 V is 0.29 V from vdd and the larger step brings the P pair in (CI run). The closed-loop 30-70 % rates stay printed (slew bench)
     - handled; slew_ol_ratio missed at ff_hot (stretch, signoff/pending)
   * - H4
     - the noise analysis misplaced the source; the band stopped inside the loop's bandwidth
     - F6 corrected (round 3): the summing mirrors are 87 % of the in-band noise power at tt. The mirrors' gm/I lowered as far as the fold headroom allows (bottom 8/2 units; doc/failures.md 84, 85): in-band noise 110.8 uVrms at tt (115.1 before, schematic), 86.5 (sf_cold) to 127.8 (fs_hot), ``noise_any_cm`` 89.5 to 132.8 (CI run); split at tt after: bottom mirror 49.8 %, top 36.0 %, pairs 7.9 %. Row ``noise_wide`` (10 kHz to 100 MHz, at most 200 uVrms): 125.8 (ss_cold) to 183.5 (ff_hot), 153.7 at tt (CI run). The datasheet states that the kit's poly resistor model has no flicker noise and that the degeneration resistors carry DC (a comment beside XRN1, XRN2, XRD1, XRD2 too)
     - rows met; the design target of 100 uVrms in band at every corner missed (127.8 at fs_hot): the mirrors' current, I_b plus half a pair's, against the pairs' gm sets it (doc/failures.md 84)
   * - H5
     - no real protection at the pad
     - salvo_pad's comments call XMCN and XMCP what they are (secondary protection behind R_iso); every bench holding the pad loads it with the kit's sky130_ef_io__analog_esd_pad through benches/pad_load.sp beside the 10 pF (its diodes at their scaled geometry, 0.40 to 0.43 pF; doc/failures.md 92, 96); the datasheet names the pad cell and what protects the pad
     - handled
   * - H6
     - the drawn core's floorplan makes sensitive nets long
     - layout/salvo_core.py redrawn by signal flow (input, summing, output blocks; doc/failures.md 100 to 110): 222.3 x 106.2 um, 23 617 um2 (salvo_core.area_um2, CI run; 65 517 before); fold straps dn1/dn2 39.0/39.0 um, dp1/dp2 28.5/28.5 um, irt2 165.1 um (printed by ``make layout``); inp and inm on the left edge, routed alike; the enable nets kept 2 um from gp, gn and the Miller nodes by a check in the script. The N pair is one row A B B A between dummies (common centroid along the row), not the two-row quad: the quad cost 1 347 um2 and left 36 um2 of the budget (doc/failures.md 109); the P pair stays a quad
     - handled, extracted core
   * - H7
     - output and supply straps at minimum width
     - the output devices face to face on one 1.88 um metal3 out strap with via arrays, son, vdd and the rails 1.35 um; doc/straps.md (written by the script): every strap on the shorted pad's 9 mA path within the kit's densities
     - handled, drawn
   * - H8
     - dummies behind their own rings
     - one ring for each matched group, units abutted at the diffusion spacing, dummy units at the rows' ends tied to the ring (layout/salvo_core.py, doc/salvo_core_layout.png)
     - handled, drawn
   * - H9
     - Miller capacitors' bottom plates on the high-impedance nodes
     - CM1 and CM2 with their top plates on cpn and gn and their bottom plates on zp and zn, in cells/salvo_output.sp and the layout; LVS matches (``signoff run signoff/salvo_core.toml``, CI run); the planted fault miller_cap_one_unit made again for the new script and caught by ``phase_margin`` (CI run)
     - handled
   * - H10
     - guard rings tied on one side
     - every ring strapped all round in metal1 and tied at four points or more; a substrate wall between the summing and the output blocks (layout/salvo_core.py); DRC clean in both decks (CI run)
     - handled, drawn
   * - H11
     - CI time on a smaller machine
     - function and pd with the clock in bursts, shorter windows and fewer points (doc/failures.md 94, 95); KLU in the function, pd, slew and thd decks and the mux sweep on a 10 mV grid (97); .ci/run prints the run folders' sum and the longest run (measure/ci_time.py) against the budget of 5 400 s and 600 s. CI run of bad3559: 6 252 s summed, function at sf_cold 611 s (over both); CI run of 688980d: 209 runs, 3 808 s summed, the longest function at sf_cold, 334 s; 602 s on 8 cores; no corner or row dropped. Clean-clone CI run of 581c8b1: the same figures, 4 327 s summed, the longest 374 s, 667 s on 8 cores
     - handled
   * - H12
     - supply current away from mid-rail stated nowhere
     - the slew bench writes the supply current (vdd pin and iref) over its slow common-mode ramp (idd_cm.txt) and prints its largest value: 439.8 (sf_cold) to 568.6 uA (ff_hot), 508.8 uA at tt at 1.65 V (CI run); the datasheet plots it at each corner and has the slewing-current section, the 100 MHz noise row and the pad cell
     - handled

Found after round 5: the reference current
------------------------------------------

"CI run" here is the clean-clone .ci/run of commit a57910c (2026-12-26, both configurations
SIGNOFF PASS, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 5 20 55 20

   * - id
     - finding
     - bench or run that shows it
     - status
   * - I1
     - benches fed 9 uA into iref; at 10 uA rail slew missed at ss_cold
     - benches/iref_source.sp feeds 9.97 to 10.02 uA; XRD1/XRD2 l 21.36 -> 17 (doc/failures.md 111); CI run: rail_slew 1.026 (fs_hot) to 1.289
     - handled, extracted core
