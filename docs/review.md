# SALVO design review: findings and the runs that show them handled

The review of the plan (findings R1 to R14) and where the project shows each one handled. Every
figure names its run; all are from the schematic (no block is drawn yet). "CI run" is
`signoff run signoff/salvo.toml` as .ci/run runs it, at the four corners tt, ss_cold (ss, 1.71 V,
-40 C), ss_hot (ss, 1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C); its figures are in
build/signoff/salvo/spec/values.csv after a run. The second round of the review (two cases) is in
doc/design_review.rst.

| id | finding | bench or run that shows it | status |
|---|---|---|---|
REVIEW_ROWS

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
