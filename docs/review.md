# SALVO design review: findings and the runs that show them handled

The review of the plan (findings R1 to R14) and where the project shows each one handled. Every
figure names its run; all are from the schematic (no block is drawn yet). "CI run" is
`signoff run signoff/salvo.toml` as .ci/run runs it, at the four corners tt, ss_cold (ss, 1.71 V,
-40 C), ss_hot (ss, 1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C); its figures are in
build/signoff/salvo/spec/values.csv after a run. The second round of the review (two cases) is in
doc/design_review.rst.

| id | finding | bench or run that shows it | status |
|---|---|---|---|
| R1 | fixed top summing sources starve and latch the 1:3 loop | Hogervorst summing circuit in salvo_sum (cascoded mirrors with inputs in the left branch, floating current source at I_b = 3 I_U, floating class-AB control in the right branch); starving clamps MKT/MKB on the right folds. Slew bench (CI run, every corner): full steps both edges at mid-rail, both rails and full range; row `latch_recovery` (supply current 2 us after each step against the slow ramp's, at most 10 %): 2.2 to 4.6 %. Function bench: code steps up and one full step down, worst pad error 0.35 (tt) to 2.76 mV (ss_hot) | handled at the four corners, schematic |
| R2 | input pairs do not overlap at ss_cold | short-L wide P pair (340/0.18) with a forward-biased well, lvt N pair 8/1 with body at its source in an isolated p-well, tails under 80 mV. gm bench (CI run): no dead zone, gm_ratio 1.43 at ss_cold (limit 1.6), switch trips 0.67/0.92 V there (docs/failures.md, 16) | handled, schematic; the crossings are not run yet (signoff/pending: crossings) |
| R3 | one bias line for the P tail and the summing sources | own line vbp for the P tail (salvo_bias_in); summing mirrors self-biased from the left branch; gm bench's tail currents: tail_max 2.6 to 3.9 I_U over the sweep at every corner | handled, schematic |
| R4 | gm bench has no DC operating point | gm bench: the follower closed at DC only by a bench inductor and capacitor, AC at inp, 0 V ammeters at the four drains; DC sweeps up and down, `sweep_diff_pct` printed; gm_ratio 1.32 to 1.51 at the four corners, 1.27 to 1.41 over 10 mismatch samples at tt (CI run) | handled |
| R5 | the class-AB translinear loop does not fit at ss_cold | nfet_01v8_lvt level-shift follower on the P side (MLR in salvo_sum, MRL in the replica of salvo_bias_ab), short-L class-AB pfet. Row `iq_output` (CI run): output-stage quiescent current 70 (ss_cold) to 110 uA (ff_hot), within 1.5x of 100 uA; iq bench at tt: 426 uA for the whole port (limit 500) | handled, schematic |
| R6 | mux gates near cut-off at mid-rail, ss_cold | TGs of nfet_01v8_lvt 16/0.15 and pfet_01v8 32/0.15, each with its well switched to the input while closed (docs/failures.md, 11). Mux bench (CI run), row `mux_ron`: 748 Ohm at ss_cold, 127 to 253 elsewhere (limit 1.5 kOhm over 0 to VDD, four codes); input capacitance 167 to 187 fF with all four TGs (plan: under 0.5 pF); thd -60.4 to -66.7 dBc at every corner | handled, schematic |
| R7 | core_loop bench leaves the core unbiased | the core_loop bench comes with the drawn core and its configuration; the loop bench of the port already holds salvo_bias's schematic fed by the 10 uA reference (phase margin 70.6 to 77.3 deg, CI run) | not built yet (signoff/pending: core_config) |
| R8 | the 1:3 switches conduct together | vrn, vrp from replica diodes of the pairs with a dead band between the trips (salvo_bias_in); row `tail_max` (largest tail over the sweep up and down, at most 4.2 I_U): 2.6 (ss_cold) to 3.9 I_U (ff_hot); 9 f_n f_p at most 0.2 (docs/failures.md, 16) | handled at the four corners, schematic; crossings not run |
| R9 | a select change closes two gates at once | en is the last input of every gate driver and both gates of a TG come from complementary outputs of that last stage (salvo_mux); the function bench changes code by three edges (en_mux low, then s1 s0, then en_mux high). The logic bench's assertion comes with the logic | circuit handled; the logic's part not built yet (signoff/pending: logic) |
| R10 | no defined state without iref, or in power-down | the iref diode stays on, en gates only the mirrored branches, bias_ok gates the output stage (salvo_bias, salvo_output). irefoff bench (CI run), rows `iref_absent_idd` and `iref_absent_ok`: supply current 0.0015 to 0.62 uA, bias_ok below 0.1 mV, both output gates at their rails, out held near vss by the off output nfet's leakage (62 to 73 mV). Power-down and wake-up come later | iref absent handled, schematic; power-down not built yet (signoff/pending: power_down) |
| R11 | THD has no margin | switch trips centred and gm_N near gm_P at mid-rail (docs/failures.md, 16); gm bench's ratio over 0.4 to 1.4 V printed at every corner as the stretch row `gm_flat_mid`: 1.16 tt, 1.26 ss_cold, 1.18 ss_hot, 1.14 ff_hot (target 1.12); thd bench: -66.7 tt, -63.1 ss_cold, -60.4 ss_hot, -62.8 dBc ff_hot (limit -55) | thd held at every corner; the 1.12 design target missed at every corner (signoff/pending: stretch_gm_flat_mid) |
| R12 | output and input saturation at the rails | output devices sized for under 70 mV saturation at I_Q (salvo_output); noise, bandwidth and phase margin at 0.2 and 1.6 V at every corner (CI run): noise at most 132 uVrms, bandwidth at least 8.5 MHz, phase margin at least 70.6 deg; gm bench up to CM = vdd at ff_hot | handled, schematic |
| R13 | slew table wrong at the bottom rail | slew bench: each rail and edge against mid-rail, row `rail_slew`: tt 1.22, ss_cold 1.04 (bottom rail, rising edge), ss_hot 1.04 (top rail, falling edge), ff_hot 1.16; the bottom summing cascodes widened so that the right one stays saturated while it carries I_b and the whole P tail (docs/failures.md, 17 to 19) | handled at the four corners, schematic; narrow margin at ss_cold and ss_hot |
| R14 | small number slips (gamma_eff, R_iso's second pole) | noise bench 92 to 126 uVrms at 0.9 V at the four corners (budget 120 at typical); loop bench with the pad network's R_iso and 10 pF in place | handled in the benches; the model's poles come with the model |

## Where the cells depart from the plan's port lists

- **salvo_sum** carries, after isl isr, the ends of the right branch's two sense resistors,
  `irt1 irt2` (top) and `irb1 irb2` (bottom), so that the slew bench reads the branch that can
  starve (second review, case 2). Ports: `dn1 dn2 dp1 dp2 gp gn isl isr irt1 irt2 irb1 irb2 vcn
  vcp van vap vdd vss`.
- **salvo_output** has a last port `cpn`, the node that CM1 returns to: the class-AB control's top
  end (irt2), ahead of the lvt level-shift follower that drives gp. With CM1 on gp its current
  flowed through the follower, not the summing node (docs/failures.md, entry 7).
- **salvo_core** carries the sense-resistor ends `isl isr irt1 irt2 irb1 irb2` before vdd vss.
- **salvo_bias** is one file holding `salvo_bias_in` (input-stage lines), `salvo_bias_ab` (summing
  stage lines) and `salvo_bias` (the plan's ports).
