# Design failures

Each design failure met while building SALVO: what failed, its cause, and the fix. Figures name
the run that made them (bench, corner, schematic or extracted). Newest last.

## Input stage (salvo_input), first cut, on its own block bench (schematic)

1. **No overlap of the two pairs at ss_cold.** The first sizing left a dead band at mid-rail
   at ss, 1.71 V, -40 C (design review R2): with the P pair's V_SG near 1.2 V at L = 1 um and
   the lvt N pair's V_GS, the two pairs and their tails did not fit under 1.71 V.
   Fix: forward bias of the P pair's n-well (XRW, XMW: about 0.35 V below its sources), longer-L
   tails at low saturation voltage, and the trips vrn, vrp retuned from replica diodes.
2. **Rail gm twice the mid-rail gm with a weak-inversion P pair.** W/L 340/0.15 at 12.5 uA is in
   weak inversion, where gm grows with current, so the 4 I_U rail gm was about 2x.
   Fix: 1.36 kOhm res_high_po degeneration in each P source (XRD1, XRD2).
3. **gm ratio 1.44 with an 8/1 N pair.** Fix: 4/1 lvt devices with 0.5 kOhm degeneration
   (XRN1, XRN2).
4. **The upward DC sweep of the input stage latched at CM 1.69 V** (tails at 9.2 I_U) while the
   summing stage was still a bench stand-in. Not met again since the real summing stage is in
   place: the gm bench's up and down sweeps agree (gm bench, tt, schematic: sweep_diff_pct
   about 1e-6 %, itail_max_ratio 3.79).

## Whole port (salvo_port), schematic, typical corner

5. **Pad error 4.25 mV at the 0.3 V input** (function bench, tt, schematic; limit 3 mV).
   Cause: a systematic mismatch of the summing stage's mirrors. The bottom lvt mirror (L 0.5 um)
   sat at 0.24 V V_DS, near its 0.16 V saturation voltage, and its cascode drains differ by
   about 0.2 V between the left branch (mirror gate) and the right (gn): the copy was 0.4 %
   off, 0.37 uA, which the pairs must balance. The top mirror at L 0.35 added 0.12 %.
   Fix: both summing mirrors and their cascodes at twice the length and width (bottom 24/1,
   cascodes 20/1; top 70/0.7, cascodes 60/0.7). Function bench, tt: worst error 1.25 mV.
6. **The supply-current figures counted the bench's reference diode.** The bench's 10 uA
   reference mirror ran from the port's vdd, so iq read 10 uA high and the iref-absent run read
   10 uA (limit 5). Fix (bench): the reference source runs from its own supply (the
   transceiver's). irefoff bench, tt: 0.011 uA.
7. **Rising slew held at 15 V/us at every common mode, rail slew 0.98 of mid-rail** (slew bench,
   tt, schematic; limit at least 1.0). Cause: CM1 returned to gp, the output of the lvt
   level-shift follower, so its current flowed through the follower and not the summing node;
   a rising edge was set by the follower's fixed 35 uA sink (2 pF x 15 V/us = 30 uA), and CM1
   gave no Miller action on the p side.
   Attempt: twice the follower sink (eight copies, 70 uA): rising slew 27 V/us, rail over mid
   0.957, supply current up 35 uA. Reverted.
   Fix: CM1 returns to irt2, the class-AB control's top end ahead of the follower (salvo_output
   port cpn). Slew bench, tt: rail over mid 1.09; loop bench, tt: phase margin 75 deg at
   0.2, 0.9 and 1.6 V, unity gain 7.3 to 8.4 MHz; noise 127 uVrms at 0.9 V.
8. **Branch minimum read on the full steps, -3 %.** The first slew bench took the least branch
   current over the whole run, steps included, where the right branch starves for the worse
   edge by design (architecture, section 2). The specification's row is across the common-mode
   sweep. Fix (bench): the minimum is over the slow ramp and the fast ramps (8 V/us, both
   directions); the steps' minimum is printed as ibranch_step_min_pct and the recovery after
   them is held by the latch_recovery row.

## Whole port at the four corners (first full `signoff run signoff/salvo.toml`, schematic)

11. **Mux on-resistance 6.9 kOhm at ss_cold** (mux bench, limit 1.5 kOhm; worst at a = 1.05 V).
    Cause: with fixed bodies (p-well at vss, n-well at vdd) both switches are in weak inversion
    around 1.0 to 1.05 V at 1.71 V, -40 C: the lvt nfet's threshold rises by the body effect of
    about 1 V source-to-body, the pfet's by about 0.65 V.
    Attempt 1: five times the widths (40 and 80 um): 2.2 kOhm, input capacitance 379 fF. Not kept.
    Attempt 2: switched bodies (each well tied to the input while the gate is closed, to its rail
    while open) with the kit's parasitic well-diode models beside them: the whole port's
    operating point at 0 V supply did not converge (the diode models stall ngspice's DC solution
    even alone with a resistor). The wells' junctions now stand as their estimated capacitance.
    Attempt 3: the well tied to the input through one nfet only: the well floats with the input
    near vdd and the mux bench's DC sweep did not converge. Fix: each well goes to the input
    through a small CMOS pair.
    Result (mux bench): 748 Ohm at ss_cold, 198 at tt, 127 at ff_hot; input capacitance 167 to
    187 fF. The bench's en-low isolation figure left out (the output node floated on the open
    gates' leakage: -7 dB at ff_hot with either design); crosstalk from the three unselected
    inputs with code 00 selected is printed instead (-61 dB at ff_hot, -92 dB at tt).

## Benches (measurement faults)

9. **gm bench: tail probes unread and a negative tail ratio.** Device probes in a DC sweep need
   .save; the pfet's drain-current probe is positive for a pfet conducting from source to
   drain, and the bench had negated it. Fixed in benches/gm.sp.
10. **noise bench: spot noise not measured.** ngspice's meas does not run on a noise analysis.
    Fix: a second .noise at 1 MHz alone gives the spot figure.

## Input-stage gm flatness at the corners (gm bench, schematic)

12. **gm_ratio 1.82 at ss_cold and 2.58 at ff_hot** (limit 1.6; tt 1.54, ss_hot 1.30). Where:
    the minimum sat at CM 0 V at both corners (ss_cold 166 uS against 200 to 222 uS over the rest
    of the P-only range; ff_hot 83 uS against 130 to 146 uS), the maximum at the N-side handover
    at ss_cold (302 uS at 0.78 V, both switches partly on) and with the N pair alone near vdd at
    ff_hot (214 uS at 1.77 V). Cause: the P pair at L 0.15 has gds 0.09 to 0.14 of its gm; the
    bench's follower is open at AC, the right fold nodes swing 1.5 V per volt of input (2.4 V at
    CM 0 V, where the output stage saturates), and the pair's gds against that swing took up to
    40 % of its gm. At ff_hot and CM 0 V the pair's V_SG (0.41 V, forward-biased well, weak
    inversion) left it 67 mV of V_SD over the 0.34 V fold node: triode.
    Attempt 1: P pair, Mrp and the vrp replica at L 0.18 (and 0.25): ff_hot 1.29, tt 1.27 away
    from the ends, but at ss_cold the trips closed to 0.77/0.88 V (9 f_n f_p 1.21, 409 uS at
    0.82 V, ratio 1.99). Not kept.
    Attempt 2: the ss_cold window widened by a stronger forward well bias (XRW l=300, near 0.6 V)
    and a replica well biased alike: ss_cold 1.42, but at CM = vdd, ss_hot, Mrp no longer held
    the P tail in saturation (26 mV across it, N tail 2.2 I_U, 148 uS); 0.6 V forward on the
    well at 85 C would also inject into the substrate. Not kept.
    Attempt 3: N pair 8/1 (lower V_GS: N trip 0.65 V at ss_cold) with XRN l=3.5, P source
    degeneration l=0.6: gm_ratio 1.43 ss_cold, 1.39 ff_hot, 1.30 tt, 1.41 ss_hot, but the tails
    at the rails fell to 2.7 to 3.2 I_U (tail devices at 36 to 55 mV). Not kept.
    Fix: attempt 3 with Mrn 24/1 (sn 60 to 75 mV at CM 0 V), Mrp at L 0.16 and the vrp replica
    272/0.15 at four times Mrp's current density (its V_SG falls less with temperature, so the
    P trip keeps its distance from the P tail's limit at the hot corners). Trips 0.67/0.92 V
    ss_cold, 0.62/1.23 tt, 0.63/1.23 ss_hot, 0.57/1.50 ff_hot. gm bench, schematic: gm_ratio
    1.526 ss_cold, 1.296 tt, 1.348 ss_hot, 1.403 ff_hot; tail_max 2.52 / 3.81 / 3.58 / 3.87;
    ratio_mid 1.32 / 1.15 / 1.19 / 1.19 (stretch 1.12 still missed); mismatch at tt worst
    1.269. The same gds against the fold swing stays in the P pair at L 0.18: the CM 0 V point is
    still the lowest at ss_cold, tt and ff_hot.
    Rest of the port at tt, schematic: noise 115 uVrms at 0.9 V (was 127); loop phase margin
    73.4 to 75.3 deg (was 75); function error 0.74 mV (was 1.25); slew bench rail_slew 1.18
    (was 1.09), latch_recovery 4.4 %, branch_min 44.5 %; thd -65.9 dBc at tt (was -63.4) and
    -57.1 dBc at ff_hot (was -52.1, limit -55).
