SALVO design review: second round
=================================

A second reading of the plan (architecture and specification) raised the cases below. Each was
checked with the shortest simulation that shows it; the figures name their run. Both cases held
for the plan as written, and both are handled in the project. docs/review.md is the project's
table of the first round's findings R1 to R14.

Case 1: a latched 1:3 loop could pass every row
-----------------------------------------------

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
-----------------------------------------------------------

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
