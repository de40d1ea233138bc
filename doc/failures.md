# Design failures

Each design failure met while building SALVO: what failed, its cause, and the fix. Figures name
the run that made them (bench, corner, schematic or extracted). Newest last within each part; the
entries of the control logic, the model, power-down and the datasheet are numbered by part (40,
50, 60, 70 onwards), so some numbers between the parts are unused.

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

## Benches (measurement faults)

9. **gm bench: tail probes unread and a negative tail ratio.** Device probes in a DC sweep need
   .save; the pfet's drain-current probe is positive for a pfet conducting from source to
   drain, and the bench had negated it. Fixed in benches/gm.sp.
10. **noise bench: spot noise not measured.** ngspice's meas does not run on a noise analysis.
    Fix: a second .noise at 1 MHz alone gives the spot figure.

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

## Summing stage at the hot corners (function bench, schematic)

12. **Pad error 6.52 mV at ff_hot and 3.66 mV at ss_hot** (function bench; limit 5 mV at every
    corner), worst at the 0.3 V input; a DC sweep of the follower (gm bench's netlist, ff_hot)
    read out minus input -9.1 mV at CM 0.4 V and -3.9 mV at 0.9 V.
    Cause: the right bottom cascode XMNC2 in triode. Its drain is gn less the sense resistor's
    drop (0.48 - 0.055 = 0.43 V at ff_hot), the left cascode's is the mirror gate bl (0.63 V);
    with vcn leaving the bottom mirror 0.31 V of V_DS (vdsat 0.17), XMNC2 had 0.12 V (vdsat
    0.16). The 0.2 V between the two cascode drains reached the mirror drains as 31 mV (7 mV at
    tt), and the lvt mirror copied 0.75 % low: MN2 0.9 uA under MN1 at CM 0.4 V, which the pairs
    must balance (their gm there about 80 uS). The top mirror added 0.14 to 0.26 uA the same way
    (both top cascodes near triode, drains 10 to 20 mV apart); the clamps MKT, MKB 10 and 55 nA.
    Attempt 1: the vcn diode and its sink copies at twice the width (vcn 0.14 V lower): fold
    drains agreed within 3 mV but the mirror sat at its saturation edge; DC sweep, tt: -4.5 mV
    at CM 0.4 V (was -1.7). Not kept.
    Attempt 2: a 2.6 kOhm res_high_po between bl and the left cascode's drain, so that both
    cascode drains sit equally low: both cascodes in triode, still 17 to 22 mV between the mirror
    drains at ff_hot; DC sweep -6.5 mV at ff_hot. Not kept.
    Attempt 3: bottom mirror and cascodes at twice the width: their lower V_GS raised the fold
    nodes and squeezed the cascode further; DC sweep up to +31 mV at ss_hot. Not kept.
    Fix: the vcn diode and its five copies at W/L 1.6/4 (vcn about 60 mV lower) and the three
    sense resistors at l=0.5 (15 mV each, not 55): the right bottom cascode keeps 0.19 to
    0.23 V at the hot corners, the bottom mirror 0.27 V; the top cascodes gain about 8 mV.
    Function bench (schematic), worst pad error, before -> after: tt 1.25 -> 1.14 mV, ss_cold
    0.67 -> 1.05, ss_hot 3.66 -> 2.10 (at the 1.5 V input, set by the top mirror), ff_hot
    6.52 -> 1.92. Offset bench, tt, 3-sigma: -23.95 -> -23.51 mV. Left: rail_slew at tt fell
    from 1.08 to 1.02 (bottom-rail rising edge 11.0 -> 10.2 V/us; limit 1.0, still met); at
    ff_hot it stays 0.86, missed before and after.

## Rail slew at the hot corners (slew bench, schematic) (mended later: entries 19 and 34)

13. **rail_slew 0.923 at ss_hot and 0.861 at ff_hot** (limit at least 1.0; tt 1.094, ss_cold
    1.036). The worse edge is the top rail's rising one at both: sr_top_rise 8.03 against
    sr_mid_rise 8.70 V/us (ss_hot), 10.07 against 11.70 (ff_hot). Device currents over the
    30-70 % window (a copy of the slew deck saving drain currents) show the cause in the input
    stage, not in the summing stage: the right branch does not starve in the window (right top
    cascode 31 to 45 uA), the clamps MKT/MKB carry nothing and the summing stage passes the pairs'
    net current to the Miller capacitors unchanged.
    - ff_hot: the P-side trip sits near 1.7 V. vrp is vdd minus a weak-inversion pfet V_SG, which
      is 0.26 V when fast and hot (vrp 1.63 V; 0.40 V at ss_hot, 0.51 tt, 0.76 ss_cold). The
      top step's window (1.43 to 1.67 V) lies below the trip: Mrp carries 2.6 to 11.7 uA, the P
      pair still conducts and the N tail is 1.1 to 2 I_U, a mid-rail step. At vdd - 0.05 V the
      N tail reaches only 3.2 I_U.
    - ss_hot: the trip is 1.3 V with about 0.4 V of handover, so the N tail is 2.6 to 3.1 I_U in
      the window (1.37 to 1.54 V). The top step is 0.41 V at 1.71 V against 0.5 V at mid-rail,
      and in the window neither stage is slew-limited: the 4/1 N pair at 60 to 80 uA is still
      linear (MN2 carries 13 to 29 uA at 0.12 to 0.29 V of differential input), so the figure
      goes as step times large-signal gm, and the gm at the top equals the mid-rail gm (gm
      bench, ss_hot: 188 to 221 uS against 202).
    - The starving edge of R1/R13 is not the worse one: at the bottom rail the starving (falling)
      edge is 1.36 to 1.38 of mid-rail; the rising one is 1.00 (ss_hot) and 1.035 (ff_hot).
14. **Attempt 1: a second P-side switch Mrv (one pair unit beside Mrp) with its gate at van**
    (vss-referenced, 1.07 V ff_hot to 1.31 V ss_cold), so that the P trip is the lower of the
    two: about van when hot or fast, Mrp's at ss_cold. Slew, schematic: ff_hot 0.984 (top rise
    16.9 V/us, 1.42 of mid-rail; bottom rise now the worse edge), ss_hot 0.956 (top fall 6.90
    against mid fall 7.22: the 1.15 V start of the mid step now sits in the handover). With the
    N pair's degeneration halved or cut to a fifth as well: ss_hot 0.977, 0.990. Not kept.
15. **Attempt 2: Mrv and the N pair at W/L 8/1** (steers its 4 I_U within the window). Slew,
    schematic: tt 1.099, ss_cold 1.013, ss_hot 1.019, ff_hot 1.034 (bottom rise the worse edge at
    every corner); latch_recovery 2.4 to 4.2 %, branch_min 36 to 55 %; loop 71.7 to 76.7 deg
    (tt, ff_hot); noise 115.6 (tt) and 125.6 uVrms (ff_hot); iq 425.7 uA (tt), iq_out 90 and 111
    uA; function 1.25 mV (tt); bandwidth 9.4 and 9.9 MHz; thd -55.9 dBc at ff_hot (was -52.1).
    But the gm bench at tt misses gm_ratio: 20.5 (1.536 before). Two causes, each shown alone at
    tt: the gm at the top rail rises to 295 uS against 152 to 180 at the bottom (W/L 6/1 without
    Mrv: 1.77), and with Mrv the DC-closed follower of the gm bench lands on odd points near the
    N trip (gm 14 to 162 uS at 0.56 to 0.71 V; Mrv alone with the 4/1 pair: ratio 5.1).
    Attempt 3: Mrv and W/L 6/1: slew ss_hot 1.0095, gm_ratio at tt 6.98. Not kept; the cells
    are as before.
    Still open: the top-rail gm cannot rise much above the bottom's 150 to 180 uS (gm_ratio at
    most 1.6), so the rail window needs the full 4 I_U (a lower P trip when hot that leaves the
    mid-rail step and the gm bench's operating points alone, e.g. its own vss-referenced bias
    line rather than van) and the bottom rail's rising edge needs the same look at the N trip
    (about 0.6 V, next to the bottom step's 0.55 V start).

## Input-stage gm flatness at the corners (gm bench, schematic)

16. **gm_ratio 1.82 at ss_cold and 2.58 at ff_hot** (limit 1.6; tt 1.54, ss_hot 1.30). Where:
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

## Rail slew at ss_cold (slew bench, schematic)

17. **rail_slew 0.908 at ss_cold** (limit at least 1.0; tt 1.127, ss_hot 1.065, ff_hot 1.174).
    The worse edge is the bottom rail's rising one: sr_bot_rise 9.24 against sr_mid_rise
    10.18 V/us. A copy of the slew deck saving device currents over the 30-70 % windows
    (schematic, ss_cold) shows three terms, none of them the class-AB control, the level-shift
    follower (MLR keeps 33 uA, gp moves 60 mV) or the output stage (MOP gives 186 uA):
    - the bottom summing mirror: on that edge the right bottom cascode carries I_b plus the P
      pair's 4 I_U (116 uA against 70 quiescent); at W/L 20/1 its V_GS rose 40 mV, dp1 fell from
      0.17 to 0.13 V and the right mirror device went into triode: 118.4 uA against 127.7 in
      the left one, 9 uA of about 50 uA of net slew current lost at the window's start, 4 uA
      at its end (1 uA on the mid-rail edge);
    - the P pair at 4 I_U over its 1.6 kOhm (tt; 1.69 at ss_cold) source resistors is not fully
      steered in the window: MP1 still carries 2.3 to 17 uA of about 62, so the figure goes as
      the rail's large-signal gm, not its tail;
    - the mid-rail step (0.65 to 1.15 V) crosses both trips at ss_cold (0.67 and 0.92 V): Mrp
      diverts 8 to 17 uA of the P tail during the step and the N tail runs at 37 to 67 uA, so
      it gets the handover's gm (gm bench, ss_cold: 326 to 352 uS between 0.6 and 0.9 V, 252 to
      270 on the P side).
    The P tail at the bottom rail is 68 uA, not 4 I_U (80 uA at ss_cold): MTN has 60 mV across
    it there (17.1 uA against 20.3 saturated). The measurement is sound: both steps are 0.5 V,
    the same 30-70 % window, and the falling bottom edge (the starving one of R1/R13) is 1.34 of
    mid-rail. The same mirror term sits on top: at ss_hot the top rail's falling edge loses
    12 uA in the top mirror (MP2 110.6 against 122.9 uA), and that edge binds there (1.065).
18. **Attempts not kept** (slew and gm benches, schematic):
    - bottom cascodes 80/1 alone (fold nodes 70 mV higher): rail_slew 1.008 ss_cold, 1.211 tt,
      1.035 ss_hot, 1.171 ff_hot, but gm_ratio 1.589 at ss_cold: the CM 0 V point fell to
      223 uS (the fold swing of the gm bench's open follower against the P pair's smaller V_SD).
      With the top cascodes at 120/0.7 as well: 1.106 at ss_hot, but gm_ratio 1.394 tt and
      1.376 ff_hot (the CM = vdd point, N pair's headroom).
    - bottom mirror 48/1 with cascodes 40/1 and P degeneration l=0.45 (0p35): 1.038 at ss_cold,
      but 0.912 at ss_hot (falling edges 6.0 and 6.6 V/us, from 8.4 and 7.8).
    - Mrn 48/1 or 96/1 (sn higher, the N tail saturated at the bottom rail): the N trip moves up
      into the P trip, handover gm 422 and 499 uS, gm_ratio 1.74 and 2.04, rail_slew 0.96 and
      0.90 at ss_cold (the mid step gains more).
    - MTN 160/1 with its diode 64/1: sr_top_rise 10.83 to 9.42 V/us at ss_cold (0.969).
    - P degeneration 1.31 kOhm (0p69 l=1.67) with the fix below: 1.057 at ss_cold, but gm_ratio
      1.534 at ss_hot, where mismatch adds about 0.05 (1.442 nominal, 1.495 worst sample before).
19. **Fix**: bottom cascodes MNC1/MNC2 at 80/1 (vdsat 0.07 to 0.11 V: dp1 falls 28 mV, not 40,
    at I_b + 4 I_U), the vcn diode and its five copies at 2/4 (fold nodes 30 to 45 mV higher
    than before, not 70: mirror V_DS 0.21 V ss_cold to 0.30 V ff_hot; right cascode 0.15 V of
    V_DS against vdsat 0.11 at ff_hot, 0.19 before against 0.19), and the P pair's source
    resistors res_high_po_0p69 l=1.8 (1.37 kOhm tt, 1.50 ss_cold; 0p35 l=0.6 before).
    Schematic, before -> after:
    - slew: rail_slew ss_cold 0.908 -> 1.044 (sr_bot_rise 9.24 -> 10.65, sr_mid_rise 10.18 ->
      10.21), tt 1.127 -> 1.219, ss_hot 1.065 -> 1.044 (top falling edge 8.29 against mid 7.95),
      ff_hot 1.174 -> 1.157; branch_min 42.1 / 43.7 / 39.6 / 52.5 -> 43.4 / 44.9 / 39.4 / 51.2 %
      (ss_cold / tt / ss_hot / ff_hot); latch_recovery 4.61 / 4.37 / 2.25 / 4.14 -> 4.57 / 4.33 /
      2.20 / 4.04 %.
    - gm: gm_ratio ss_cold 1.400 -> 1.425 (mismatch, worst of 10: 1.481 -> 1.516), ff_hot
      1.264 -> 1.353 (mismatch worst 1.461 after), ss_hot 1.442 -> 1.511
      (mismatch worst 1.495 -> 1.568, the least margin left), tt 1.246 -> 1.320 (mismatch worst
      1.409 after); tail_max 2.55 -> 2.56
      (ss_cold), 3.87 -> 3.87 (ff_hot). Stretch gm_flat_mid: ss_cold 1.320 -> 1.264, ff_hot
      1.099 -> 1.140 and tt 1.117 -> 1.157 (now missed there too), ss_hot 1.142 -> 1.175.
    - loop phase margin: ff_hot 72.4-73.6 -> 70.6-72.0 deg; after: ss_cold 72.4-76.7, tt
      72.4-75.5, ss_hot 74.1-77.3 deg.
    - thd at 0.9 V: ss_cold -61.85 -> -63.08 dBc, ff_hot -61.45 -> -62.83 dBc; tt -66.75 after.
    - function: ss_hot 2.40 -> 2.76 mV (1.5 V input); after: tt 0.35, ss_cold 0.44, ff_hot
      1.08 mV.
    - after only: noise ff_hot 125.5 uVrms (0.9 V), iq tt 425.7 uA, iq_out 89.9 uA, bandwidth
      ss_hot 8.52 to 10.07 MHz.

## Review of the first circuit (F1 to F8): hold and the five corners (schematic)

20. **hold did not hold the pad** (design review F3; function bench, tt, 1 to 4 us: hold high,
    amplifier on, mux open). The pad sat at 1.78 V: the pad network's 20 kOhm pull-down could not
    hold a pad that a live output stage drove, and with the mux open the buffer's input floated to
    a rail. Fix: hold is a third input of the output stage's enable gate in salvo_output
    (on = en AND ok AND NOT hold), so hold turns both output devices off as en and bias_ok do; the
    core gains a port hold after ok. Function bench, tt, schematic: the pad's highest voltage from
    2 to 4 us is 0.7 uV (hold_pad_v; project row hold_pad, at most 0.1 V at every corner).

## Benches ahead of the drawn core (schematic)

21. **The gm bench lost its cells** (design review G2). gm bench, tt, schematic, with a scratch
    copy of signoff/salvo.toml whose cells list held salvo_mux, salvo_bias and salvo_pad only (the
    list once the drawn salvo_core replaces the three stages): ngspice stopped at "unknown subckt
    ... salvo_input" and every gm row was not measured. Cause: the bench took salvo_input,
    salvo_sum and salvo_output from the configuration's cells list. Fix: the bench includes the
    three schematics itself; with the scratch list it prints the same figures as with the full
    one (tt: ratio 1.3203, tail_max 4.0433, and the same 10 mismatch samples, 1.2725 to 1.4091).
22. **The gm bench's unit tail was no unit at the cold corners** (gm bench, five corners,
    schematic; design review F5). The unit I_U was the mean of the whole N and P tails at VDD/2 on
    the up sweep. At ss_cold and sf_cold VDD/2 (0.855 V) lies inside the P-side handover (trip
    0.92 V at ss_cold): Mrp already carries part of the P tail into the NMOS 1:3 mirror, so that
    mean was 34.8 and 33.8 uA against 22.3 and 22.4 uA in the tail devices themselves, and every
    tail read 1.5 to 1.6 times too low in unit tails. Row tail_max (review R8, at most 4.2) read
    2.56 at ss_cold where the N tail at the top rail is 4.11 tail-device currents. Fix: I_U is the
    mean of the tail devices' own currents at VDD/2 (MTN; MTP less the well bias through XRW), and
    the P tail leaves out that well bias. itail_max_ratio before -> after: tt 3.81 -> 4.04,
    ss_cold 2.56 -> 4.11, sf_cold 2.62 -> 4.07, fs_hot 3.67 -> 3.87, ff_hot 3.87 -> 4.02 (all
    met; 2 % margin at ss_cold; 4.00 to 4.12 over the 10 mismatch samples at tt, where the row
    does not sample).

## The two new corners (schematic; review F1)

23. **Top headroom at the hot corners, vap at the cold ones** (review F1; `signoff run
    signoff/salvo.toml`, five corners, schematic). Misses as landed: function 10.4 mV at the 1.5 V
    input, thd -53.3 dBc and rail_slew 1.000 at fs_hot; gm_ratio 1.658, branch_min 24.1 % and
    latch_recovery 9.9 % at sf_cold. Operating points of the whole port (0.3, 0.9 and 1.5 V
    input, five corners) gave two causes in salvo_sum and salvo_bias_ab:
    - The right top cascode's drain sits at irt1 = vdd - V_SG(output pfet) + V_GS(lvt level
      shift) + I_b R_T. A pfet's V_SG falls about 0.3 V from -40 to 85 C, the lvt follower's far
      less, so at fs_hot both top cascodes ran at V_SD 0.06 V against vdsat 0.23 V (in triode at
      every input; 0.09 V at ff_hot, 0.13 V at tt): the summing stage lost its top cascode gain.
    - vap = vdd - V_SG(out p) + V_GS(follower) - V_SG(class-AB p) fell to 0.04 V at sf_cold and
      0.13 V at ss_cold: the vap replica's sink ran in triode and MA1 carried 9 uA instead of 29.
    Fix (one change, kept): MA1, MF1 and their replica MRP2 are lvt pfets (V_SG about 0.5 V
    lower: vap 0.41 V at sf_cold, 0.54 V at ss_cold); the level shift MLR runs at a sixth of its
    current density (240/0.5, replica MRL 60/0.5, MLL 6/0.5 to keep I_b; V_GS 65 mV lower); the
    top mirror 140/0.7 and the top cascodes 120/0.7 (vdsat 0.11 to 0.15 and 0.09 to 0.14 V); the
    sense resistors res_high_po_5p73 (40 mV less drop at fs_hot); the vcp diode 1/0.6 (the mirror
    gets 0.17 to 0.21 V, the cascode the rest). Top cascode V_SD at fs_hot 0.17 to 0.22 V. Whole
    run after (schematic): function 0.60 mV worst (ff_hot), thd -62.9 dBc worst (ss_cold), branch_min
    34.0 % (ss_cold), gm_ratio 1.537 (sf_cold), latch_recovery 6.3 % (sf_cold), rail_slew 1.006
    (fs_hot, still thin), phase margin 72.6 deg, bandwidth 8.5 MHz, noise 133.7 / 137.0 uVrms
    (was 125.5 / 129.8: the wider top mirror), iq 447.7 uA (was 425.7).
24. **Offset with four times the mirrors' gate area** (review F6, the one attempt at the offset
    stretch row; offset bench at tt, 30 samples, and gm bench at sf_cold with 10 samples,
    schematic, on top of entry 23). Top mirror 200/1 and bottom mirror 48/2 (four times the gate
    area of 70/0.7 and 24/1 at the same W/L): offset -11.5 / +11.3 mV at three sigma (was -18.6 /
    +17.6; stretch 10), but gm_ratio 1.653 at sf_cold (limit 1.6) and 1.654 in a tt mismatch
    sample. Top mirror alone at 200/1: -16.3 mV, gm_ratio 1.566 (1.613 in a sf_cold sample);
    bottom alone at 48/2: -14.0 mV, gm_ratio 1.619. The gm bench reads the pairs' currents into
    the fold nodes, where the mirrors' output conductance against the short-L P pair's (340/0.18,
    31 kOhm) takes part of the signal current near the bottom rail. Not kept: the binding gm
    ratio goes first. The offset row stays a missed stretch row (-18.6 / +17.6 mV).
25. **The gm bench's operating point fell back to a transient op** (gm bench, tt, mismatch
    sample 3 and later sample 9, schematic, after entry 23). One of the 49 points found no
    operating point by gmin or source stepping; ngspice's transient op then left the DC follower
    open (inm held at 0.8 mV by the bench's 1 F, out at 1.8 V) and the point's gm near zero: ratio
    842 and 141. Any small change of the circuit or of the common mode (0.5 mV) converges, so it
    is the Newton start, not a second state (the up and down sweeps agree). Fix in the bench: each
    point's op is checked (out equals inm within 1 mV) and the common mode moves up by 0.5 mV, at
    most four times, before the run stops with an error; gm_op_nudges prints the moves (tt: 0 in
    the nominal run, 1 and 3 in two of ten samples).

## The drawn core (layout/salvo_core.py, signoff/salvo_core.toml)

26. **XRW drawn as a snake extracted short.** The well-bias resistor (res_high_po_0p35, l 180)
    drawn as Magic's snake of 6 segments of 30 um extracted at l 176.49 (the bends count less than
    their centre line), 1.95 % under the schematic, and LVS refused it (1 % tolerance;
    `signoff extract signoff/salvo_core.toml salvo_core`). Fix: segment length from the extracted
    figure: 12 segments of 15.23 um extract at l 180.03.
27. **First DRC of the drawn core.** KLayout and Magic found licon spacing at the corners of the
    drawn tap rings (a horizontal and a vertical contact 0.25 um apart at each corner) and metal4
    under its least area on tracks of nets with one pin (vbp, vrp, vrn, son: a 0.4 x 0.4 um via
    pad alone). Fix: ring contacts start 0.8 um from each corner; every track is at least 1 um
    long. (`signoff run signoff/salvo_core.toml --only drc`.)
28. **Magic's full rules refuse res_high_po at the kit's least length** (mended: l 0.51).
    The three sense resistors of salvo_sum (XRL, XRT, XRB: 1p41, l 0.5) read as 0.34 um of
    resistor body in Magic (P+poly.1a, 0.35), because Magic's GDS input grows each contact head
    0.08 um into the body before it checks width in both directions; the kit's KLayout deck passes
    them and the generator's own least l is 0.5. Drawn at l 0.51 they pass Magic (zero errors,
    checked) and LVS then reports the 2 % difference from the schematic's l 0.5. Fix: the sense
    resistors at res_high_po_5p73 l 0.51 in salvo_sum and in the layout script together (with F1's
    mend, entry 23); `signoff run signoff/salvo_core.toml`: DRC in both decks and LVS pass.
29. **Counting the drawn fingers moves two marginal rows at the new corners** (mended by entries
    32 to 34; schematic,
    `signoff sim signoff/salvo.toml slew`). The input stage was simulated with one finger per
    device (XMTN 80 um, XMTP 270 um, the pairs 340 um wide in one finger); drawn, the fingers are
    5 to 15 um wide and the kit's models take another size bin. latch_recovery at sf_cold goes
    from 9.91 to 11.50 % (limit 10): 11.09 % with only the tails' and 1:3 mirrors' fingers
    counted, 10.21 % with only the pairs' and switches'; rail_slew at fs_hot from 1.000 to 0.997
    (limit 1); branch_min at sf_cold from 24.1 (missed) to 26.3 % (met). The schematics now
    carry the drawn fingers, so the circuit work at sf_cold and fs_hot sees what is drawn.
30. **The extracted core loses branch_min at sf_cold** (mended by entries 32 and 33: 32.9 % at
    sf_cold on the extracted core in the CI run). The slew bench on the extracted
    core (`signoff sim` of a configuration that lists salvo_core with its layout in place of its
    three stages, as signoff/salvo.toml will once it lists the drawn core): branch_min 19.3 %
    at sf_cold (26.3 % on the schematic with the drawn fingers; limit 25), latch_recovery
    11.4 % (sf_cold), rail_slew 0.984 (fs_hot); fs_hot branch_min 27.7 %. About half of the
    loss follows the wiring capacitance: with every extracted capacitor scaled to 55 %,
    branch_min reads 20.8 %. The extraction holds 3.66 pF of wiring, mostly coupling between
    neighbouring metal4 tracks and stubs (dp1 212 fF, of which 44 fF to dp2; gp 177 fF).

## The mux's R_on sweep at ff, 1.89 V, -40 C (design review F2; mux bench, schematic)

31. **The DC sweep ran gmin stepping at every point** at ff, 1.89 V, -40 C (the crossing ff_cold
    of crossings/salvo_crossings.toml): 384 "Starting dynamic gmin stepping" notes for 379
    points, the sweep 151.7 s of analysis and the bench 2 min 40 s
    (`signoff sim crossings/salvo_crossings.toml mux --corner ff_cold`, one run at a time on
    a shared machine; at tt the sweep took 35.7 s with no gmin stepping).
    Cause: not a floating well. On reduced decks at that corner (ngspice, the kit's ff models):
    one mux copy stalled at every point with its TG bodies fixed and the body switches removed,
    and with the TGs replaced by resistors; a lone salvo_mux_nand2 stalled with both inputs
    high (output low) and in no other state, the inverters and NOR2s never. A lone
    nfet_01v8 0.84/0.15 with its gate at vdd and its drain pulled up through 1 GOhm, 1 MOhm or
    10 kOhm stalled at every point: with the gate at 1.6 V it did not, at 1.7 V it did; at
    -20 C and above, and at tt, ss, sf and fs at -40 C, it did not. Fingers of 0.42 to 0.75 um
    settled, 0.78 um and wider (up to 8 um) did not; nfet_01v8_lvt the same from 0.65 um; at
    L = 0.16 and 0.17 um still not, at 0.18 um (the kit's next length bin) and longer they
    settled. With the drain held by a source the device's I-V is smooth: Newton does not settle
    when the drain is a free node, a fault of the kit's ff n-channel models for L from 0.15 up
    to 0.18 um at -40 C with the gate about 1.65 V or more above the source (seen on these
    decks; the model card was not traced further). In the mux that is the pull-down stack
    (0.84/0.15) of each NAND2 whose output is low (the selected code's decode and its PMOS-gate
    driver), and a closed TG's nfet_01v8_lvt (16/0.15, two fingers of 8 um) with its input below
    about 0.24 V (the NAND2s alone at 0.18 um left 3 points of one copy's sweep stalling); with
    those two at 0.18 um, the lvt body switches XMnb1 and XMpb2 (0.42/0.15, gate at vdd) still
    sent 3 points of the whole bench's sweep near 0.17 V to gmin stepping.
    Fix (salvo_mux): the TG nfet at 16/0.18, the NAND2 nfets at 0.84/0.18 and the lvt body
    switches at 0.42/0.18. Mux bench, ff_cold: 1 gmin-stepping note left (the sweep's first
    point; sf_cold has one too), the sweep 23.1 s, the bench 27 s (one run at a time); in
    `make crossings` (two runs at once, the machine shared) the sweep took 22 to 42 s at the
    seven crossings, 34 s at ff_cold.
    mux_ron before -> after, mux bench, schematic: tt 199.5 -> 197.9, ss_cold 748.0 -> 661.7,
    sf_cold 510.7 -> 511.6, fs_hot 199.5 -> 196.7, ff_hot 126.8 -> 129.8 ohm
    (`signoff sim signoff/salvo.toml mux --corner C`); at the crossings ss_hot 252.6 -> 244.3,
    ff_lowv_hot 164.1 -> 169.7, ff_cold 160.3 -> 166.6, sf_hot 206.6 -> 208.1, fs_cold
    406.7 -> 387.2, ss_cold_rlow 748.0 -> 661.7, ff_hot_rhigh 126.8 -> 129.8 ohm (limit 1500;
    after: doc/crossings.md). Input capacitance 164 to 181 fF before, 165 to 183 after. The
    body switches at 0.18 um moved no R_on figure (five corners and ff_cold, same runs).
    Not changed here: salvo_bias (XMW1 to XMW7 at 2/0.15, XMK5 at 0.84/0.15) and salvo_output
    (XG1, XG2, XG9, XG5 at 1/0.15, XMSWN at 2/0.15) have n-channel devices of the same bin with
    their gates at vdd; their benches at ff_cold ran in seconds (doc/crossings.md).

## The drawn core in the sign-off (extracted core, mended sizes)

32. **The rail tails apart: tail_max over its row, rail_slew under its row** (gm bench,
    schematic, and slew bench on the extracted core; ss_cold). With the drawn fingers and the
    unit of entry 22, the top rail's N tail read 4.21 unit tails (row tail_max, at most 4.2) and
    the bottom rail's P tail 3.57; on the extracted core the bottom rail's rising slew fell under
    mid-rail's (rail_slew 0.985, at least 1). Cause: MTN's current runs 19.1 uA at CM 0 V (its
    V_DS 62 mV, where the Mrn switch holds sn), 21.4 uA at mid-rail and 24.3 uA at the top rail
    (V_DS 0.9 V); the bottom tail is three copies of MTN's starved current, the top one MTN at its
    largest. Tried and not kept: MTN 160/2 and 240/1 (with their bias diodes), tail ratios
    unchanged within 0.07; a higher vrn (XRRN l 4), bottom tail 3.71 but gm_ratio 1.63 at ss_cold.
    Fix: the 1:3 mirrors centred by their diodes, the NMOS diode 31.2/1 against 30/1 outputs
    (0.96 each) and the PMOS diode 57/1 against 60/1 (1.05 each): ss_cold top 4.09, bottom 3.69;
    rail_slew 1.008 on the extracted core (thin; tt 1.23).
33. **branch_min under mismatch at sf_cold** (`make mismatch`, slew bench, 10 samples, extracted
    core). Sample 1 read 24.65 % (limit 25; nominal 28.6 %): the right bottom branch, which the
    P pair's drain current leans on during the fast ramps, starved under the bottom mirror's
    mismatch. Fix: I_b up by 15 % (FCS MF1 104/0.35 and MF2 115/0.5, class-AB MA1 48/0.35 and
    MA2 17.25/0.5 with them, so the output stage's quiescent current holds): nominal 32.9 %,
    worst sample 31.7 %; latch_recovery worst sample 8.0 %. The two sample rows
    (latch_recovery_mismatch, branch_min_mismatch, sf_cold) moved into signoff/salvo.toml, so CI
    holds them (slew bench with ten samples: about 100 s on 8 cores).
34. **rail_slew with under 1 % of margin** (slew bench, extracted core, ss_cold; design review
    F5 asks for margin where a cause is known). After entry 33 the row read 1.0007 at ss_cold
    (limit 1): the bottom rail's rising edge, where the right bottom cascode carries I_b + 4 I_U,
    its V_GS rises and pulls dp1 down until the right bottom mirror device nears triode and
    loses slew current. Attempts (`signoff sim signoff/salvo.toml slew|gm --corner C`, extracted
    core for slew, stage schematics for gm):
    - a. bottom cascodes 80/1 -> 120/1 (four units of 30/1 in four fingers each, drawn the
      same): rail_slew 1.012 at ss_cold, but gm_ratio 1.502 -> 1.574 at sf_cold (worst of ten
      samples 1.580; limit 1.6): the cascodes' lower V_GS lifts the fold nodes quiescent and
      takes the P pair's V_SD at CM 0 V. Not kept alone.
    - b. a, and the vcn diode with its five sink copies 2/4 -> 2/6: rail_slew 1.026 ss_cold,
      1.020 fs_hot, but gm_ratio 2.59 at fs_hot and gm_ratio_mismatch 1.71 at tt (full run):
      vcn rose and the P pair left saturation at CM 0 V. Not kept.
    - c. a, and the vcn diode with its copies 2/4 -> 2.2/4 (vcn a little lower, the fold nodes'
      quiescent level near where it was, the cascode's smaller V_GS rise on the edge kept):
      rail_slew 1.007 ss_cold, 1.095 sf_cold, 1.023 fs_hot; gm_ratio 1.512 at sf_cold (worst
      sample 1.518). Kept: the margin is 0.7 %, no longer 0.07 %, and the gm ratio's is held.
    The trade is the bottom fold's quiescent level: the mirror's V_DS on the edge against the
    P pair's V_SD at CM 0 V; a wider margin on both needs a lower-V_GS bottom mirror (larger
    area, against the offset and noise of entry 24) and stays an open margin, not a missed row.

## The control logic (rtl/salvo_ctrl.sv, its benches, the flow and its transistor netlist)

40. **The power-up check of the logic bench saw every output unknown** (benches/logic_tb.sv,
    RTL, Icarus, first run: one failure at 1 ns, "en_amp x hold x en_mux x s xx"). rst_n was low
    from time 0, and the RTL's clear is written on the falling edge of arst_n, which a signal
    that starts low never has; in silicon, and in the kit's flop models, the clear is a level.
    Fix (benches): rst_n starts unknown and falls at 0.5 ns in the logic bench; the reset test
    (benches/logic_reset_tb.sv) holds rst_n high at 1 ns (all five outputs unknown, which it
    requires) and asserts reset or pd at 2 ns. Both then read every output known, on the RTL
    and on the routed netlist.
41. **The first transistor-level check of the logic checked nothing** (benches/ctrl_spice.sp,
    `signoff sim flow/ctrl_spice.toml ctrl_spice --corner tt`, first run: fails = 0). Its
    thresholds were written as {vdd} inside .control, which ngspice does not substitute there:
    each comparison met an unknown vector and was skipped, so the count of failed checks stayed
    at zero. Fix (deck): the supply reaches .control by .csparam. The next run found the
    failures of entry 42.
42. **The transistor netlist counted wrongly under the trapezoidal rule** (ctrl_spice deck, tt,
    cells/salvo_ctrl.sp, tran step ceiling 0.5 ns): hold fell at 1230.8 ns, after 50 counted
    edges instead of 64 (expected 1510 ns); the count ran 4 -> 7, 12 -> 15, 20 -> 23, always
    with count bit 1 set on the edge where bit 0 rises with bit 2 high. The same netlist counted
    4 -> 5 with a 0.1 ns ceiling, or with Gear integration at 0.5 ns (400 ns runs of the same
    deck), and the gate-level Icarus bench passes on the same routed netlist: not the logic,
    but the trapezoidal rule's error at a flip-flop's internal nodes on 0.2 ns edges. Fix
    (deck): `.option method=gear`; then every check passed (entry's run: en_amp 131.2 ns, hold
    falls 1510.8 ns, en_mux rises 1530.8 ns; a select change 1610.7 / 1630.8 / 1650.8 ns, three
    edges). Any deck that holds cells/salvo_ctrl.sp needs Gear integration or a step ceiling of
    0.1 ns.

## Behavioural model (model/salvo_buf.va) and the model bench

Figures from `signoff sim -j 1 signoff/salvo.toml model --corner C` (the model against the
extracted core, with mux, bias and pad network as schematics) unless an entry says otherwise.

50. **The model's closed-loop bandwidth 4.5 to 14.9 % under the transistors', 14.9 % at ff_hot,
    0.2 V** (row model_bandwidth, at most 15; 7.0 tt, 5.9 ss_cold, 10.0 sf_cold, 4.5 fs_hot).
    The first model had two poles only: a0 at DC, p2 from the loop gain's phase at the
    unity-gain frequency fu, p1 so that |T(fu)| = 1. The
    extracted core's loop gain loses phase past fu while |T| still falls at 20 dB/decade
    (-109 deg at 11 MHz, -168 deg at 50 MHz, sf_cold): a right-half-plane zero, the Miller
    capacitors' feedforward, which the nulling resistors leave at 54 to 58 MHz. Two poles
    cannot follow it: matching the phase at fu cost magnitude past fu, and the model's
    gain-bandwidth came out 5 to 12 % above the transistors' mid-band |T| f. Fix: the zero zr
    in the model (vz = V(x) - (dV(x)/dt) / (2 pi zr) ahead of the output), and fit_loop takes p1
    from |T| at fu/10 and p2 and zr from T at fu, magnitude and phase (p2 30 to 35 MHz, zr 54
    to 58 MHz at the five corners). bw_err 2.8 % tt, 3.0 % ss_cold, 3.8 % sf_cold, 6.9 %
    fs_hot, 10.2 % ff_hot; the model's gain-bandwidth now equals the transistors' mid-band one.
51. **ff_hot at 0.2 V keeps 10.2 %** (open, within the row). The model's loop is fitted at
    0.9 V; at 0.2 and 1.6 V it follows the schematic gm(vcm) of the gm run, which at ff_hot is
    0.92 of its 0.9 V value at 0.2 V, while the extracted core's closed-loop bandwidth there
    is that at 0.9 V (14.23 against 14.13 MHz). The model reads 12.79 MHz. A loop fit at each
    common mode would take it in; not done, the row holds with 4.8 points of margin.
52. **The model's slew rate under its slew current.** The first slew limit was one current,
    the fastest step's slew rate times cc (69 uA at tt): on a 0.5 V step the tanh's knee
    keeps vid short of full steering and the model's 30-70 % slew rate read under islew/cc, and
    one current cannot give both the mid-rail (2 I_U) and the rail (4 I_U) slew. Fix: islew
    against common mode, 13 knots through the current the two pairs carry at each point of the
    gm run (schematic device probes of the pairs' halves), 51 uA mid-rail and 100 uA at the
    rails at tt. The bench runs benches/model_slew.sp on the model too: mid-rail / rail slew
    model against transistors 9.4 / 12.7 against 9.5 / 12.2 V/us at tt; the cold corners' mid
    rail reads high on the model (ss_cold 10.6 against 8.7 V/us), where VDD/2 lies in the P
    side's handover and the 0.65 to 1.15 V step crosses it. Printed, not held by a row.
53. **The pairs' current first read as the whole tails.** N tail device plus the NMOS 1:3
    outputs, P tail device plus the PMOS outputs (as the gm bench reads tail_max) counted the
    current that Mrn and Mrp divert: 111 uA at CM 0 V at tt against the pairs' 90 uA. Fix: the
    four halves of each pair read directly.
54. **An ngspice deck with errors ran to exit 0.** The first gm deck of the model bench read a
    vector made after the first analysis from another plot: every point failed with "Error:"
    in the log, ngspice still exited 0 and wrote a table of zeros. The driver
    (measure/model_bench.py) now fails a run on any error line, a failed measure or a
    time-out, as well as on its exit code, and each table is read with its column count
    checked.
55. **The fine gm grid on the model read 1.8 uS at CM 0 V** (make model-records, tt). With the
    input at a rail the model's output cannot follow it (swing vlo, vhi from the extracted
    core: 1.5 and 1.8 mV at tt), the DC follower opens and the AC gain collapses. The grid
    runs from 30 mV to VDD - 30 mV, and the record says so.
56. **With the planted fault miller_cap_one_unit the model misses too** (patched copy, tt):
    bw_err 17.2 % (limit 15), the model fitted to a loop of 35 deg phase margin; the fault's
    row is phase_margin, caught at every corner (27 to 43 deg).
57. **The model's loop gain fell near the rails** (make model-records, first run: the fine gm
    grid read 16 uS at 30 mV against 282 uS mid-rail at tt, and THD at 0.85 V peak -36 dBc at
    the 1.71 V corners). The soft clamp that keeps the Miller node x from running away started
    at the rails themselves with a 10 mV knee: 30 mV inside a rail it already loaded x with
    about 47 uS, against 1/r1 of 7.5 nS, and the loop gain there dropped to a few. Fix: the
    clamp starts 0.3 V beyond either rail (under gx exp(-30) inside them); the model's own test
    now checks its loop gain at 0.1 V from each rail, which the old clamp fails. The records'
    largest amplitude is 0.8 V peak (0.1 to 1.7 V): 0.85 V peak took the source to 1.75 V,
    above the 1.71 V supply of three corners.
58. **The model bench failed at every corner after salvo_port gained a port** (clean-clone
    .ci/run of commit 2800b0d, row model_bandwidth: "incomplete or empty netlist" at the five
    corners; every other row met). The top cell brought salvo_port's bias_ok output (after pad),
    and the benches that hold the port took it, but benches/model_slew.sp and model_thd.sp (the
    transistor side of the model bench's slew and THD runs) and benches/ctrl_wake.sp still
    called salvo_port with the old port list, so ngspice read one node too few and the run was
    voided. Fix (decks): each instance names bias_ok; the model bench, run alone at the five
    corners, read bw_err 2.8 to 10.2 % again. Any change of a cell's ports is checked with
    `grep` over benches/ for every instance of it.

## The datasheet (measure/datasheet.py, the benches' curves)

70. **The gm bench's curve came out as one row.** The gm values and common modes of the bench's
    op and ac loop were first gathered in two vectors made before the first analysis (ngspice's
    const plot, like the bench's accumulators) and written with wrdata: with wr_singlescale
    ngspice refused them ("vectors have different lengths"), without it it wrote one row, because
    wrdata pairs each vector with the current plot's scale, which after the loop is the last
    one-point ac run's. Seen on a scratch deck before the bench was changed. Fix (benches/gm.sp):
    after the printed figures, the two vectors are copied into a new plot whose scale is the
    common mode (setplot new, setscale) and written from there: gm_cm.txt, 49 rows. The bench's
    printed figures at tt are line for line those of the CI run of 2026-12-25 (`signoff sim
    signoff/salvo.toml gm --corner tt`, schematic), as are the ac, noise and slew benches' after
    their wrdata lines (extracted core).
71. **A view read from the run's netlist alone named the bias loop's figure extracted.** The
    datasheet takes each figure's view from the run's cells.spice (extracted core where it holds
    the extracted salvo_core). The biasloop bench holds the whole port, so its folder holds the
    extracted core, but its figure is the overshoot of salvo_bias's local loop, a schematic.
    Fix (measure/datasheet.py): the benches whose figure is not that of the netlists they hold
    (biasloop) or that hold none (model, logic, flow) take a fixed view, tested in
    tests/test_datasheet.py; the others still read theirs from their records.

72. **The datasheet stopped on the step plot** (clean-clone .ci/run of commit bad3559: "curve
    from 34 to 38.5 us does not cover 95.95 to 96.4 us"). The slew bench's steps had moved
    (2.5 us apart, the mid-rail step at 34.5 us and back at 37 us; doc/failures.md 95) while
    measure/datasheet.py still cut its window at 96 and 100 us. The generator failed, as it
    must on a record that does not cover its window. Fix: STEP_RISE_US and STEP_FALL_US at 34.5
    and 37 us, the test's slew_mid.txt case at those times; the CI run of 688980d wrote the
    datasheet.

## Power-down and the top cell salvo (pd bench, function bench on salvo)

The port alone was measured first (a scratch deck outside the project, on salvo_port with the
controls driven by the bench through 1 kOhm with 5 ns edges, extracted core, the five corners):
with en_amp low, en_mux low, hold high and the reference source off, the vdd pin drew 0.010
(ss_cold), 0.017 (sf_cold), 0.027 (tt), 0.28 (fs_hot) and 0.57 uA (ff_hot), the pad stayed under
3 mV; from en_amp rising, bias_ok rose in 23 to 26 ns, the bias lines settled within 1 % in
0.10 to 0.27 us, and with hold released 2 us after en_amp the pad was within 1 % of 0.9 V
0.14 to 0.16 us later. While the amplifier came up with hold high, the pad dipped to -51 to
-61 mV for about 0.1 us (the clamps stay off). Nothing in the circuit needed mending for the
power-down. bias_ok rises ahead of the bias lines' settling; the logic's count of 64 clocks
(1.28 us) covers it.

60. **The whole port with its logic miscounted at long steps** (pd bench, tt, salvo with
    cells/salvo_ctrl.sp, Gear integration, steps of at most 5 ns: hold never fell within the
    clock burst; the wake-up count ran 10 -> 12, 15 -> 1). Gear alone, the fix of the logic's own
    transistor deck under the trapezoidal rule, was not enough here: that deck also steps at
    most 0.5 ns. Runs of the logic alone (scratch
    decks, 1.9 us, 0.5 ns clock edges): Gear counted right with steps of at most 1 or 2 ns and
    wrong at 5 ns (tt); breakpoints every 1 ns did not help; four breakpoints in the 1.5 ns
    ahead of every clock edge did, at tt and ff_hot, with steps of up to 5 or 20 ns elsewhere.
    A 1 ns ceiling on the whole pd run (7 us) took 329 s at tt, most of it in the unclocked
    parts. Fix (benches): Gear, and a pacing source (Vtk in benches/pd.sp and
    benches/function.sp, 1 MOhm to ground, nothing of the circuit) whose waveform puts those
    four breakpoints ahead of every edge of each clock burst. The 1 ns-ceiling run and the paced
    run agree at tt (hold falls 1.361 us after pd, 66 periods after en_amp; wake-up 1.507 us).
    The clock runs in bursts (the wake-up, each select change) and is held low between them.
    Slower clock edges need shorter steps still: with 2 ns edges at ff_hot the logic alone
    counted wrong at 1 ns steps and right at 0.2 ns; the benches keep 0.5 ns edges.
61. **Both flops of the reset synchroniser took pd's release on one edge** (pd bench, sf_cold,
    paced as in entry 60, pd falling on a rising clock edge): en_amp rose 5.6 ns after pd, not
    on the second edge; the saved waveforms show the release of arst_n, the first flop, the
    second flop and the hold buffer after it all within one step of about 0.5 to 1 ns, 4 ns
    after the edge, where the pacing breakpoints had stopped: a numerical result (a hold buffer
    that switches in 0.4 ns), not the circuit. Logic-alone runs at sf_cold with pd falling from
    7 ns ahead of the edge to 0.5 ns after it (0.05 ns apart where the first flop's capture
    changes edge) never saw it: the first flop took the release on one edge or the next, the
    second one edge later. Fix (benches): pd falls 5 ns after a rising edge, and a second pacing
    source puts a breakpoint every 0.125 ns for 10 ns from pd falling (Vtkp).
62. **Clocked supply current read from sampled current** (pd bench, tt): the average of the
    sampled vdd current over 25 clock periods read 12.6 uA with a 1 ns ceiling and 14.0 uA when
    paced, while the charge drawn (the current integrated into 1 uF by the same rule as the
    circuit) read 16.2 uA. The logic alone (scratch deck, tt): charge 19.4 uA with steps of at
    most 0.1 ns and 20.0 uA paced, sampled average 17.9 uA in both; the sampled average misses
    the edges' spikes. Fix (bench): the pd bench's currents are slopes of that charge (Fqdd,
    Cqdd).
63. **The hold buffers' model at ss is unphysical** (scratch decks at the five corners, one
    transistor of each size in the netlist's cells; then one sky130_fd_sc_hd__dlygate4sd3_1
    alone). Run without signoff's start-up file, ngspice stops with "Fatal: Pclm = -0.186547 is
    not positive" (and Dsub = -0.14) for sky130_fd_pr__pfet_01v8_hvt at W 0.42 um, L 0.5 um: bin
    46 of the kit's ss parameters, at -40 C and at 27 C alike. signoff's start-up file, like the
    kit's own, sets ng_nomodcheck, so the benches ran at ss_cold, with those parameters. Every
    other transistor size of the sky130_fd_sc_hd library passes the check at ss, and every size
    of the netlist's cells at tt, sf, fs and ff. Of the library's cells only dlygate4sd3_1 uses
    that size; the flow's hold repair put seven of them in salvo_ctrl (hold12 to hold18). One
    such cell alone, static: 52 nA from vdd at ss_cold, 0.01 to 0.09 nA at tt and ff_hot; the pd
    bench's clock-stopped current at ss_cold read 0.38 uA, about 0.36 uA of it this model. Fix
    (flow/config.mk): DONT_USE_CELLS adds sky130_fd_sc_hd__dlygate4sd3_1; the flow's hold repair
    took clkdlybuf4s25_1 and clkdlybuf4s50_1 instead (flow bench: hold slack 0.09 ns, setup
    12.30 ns, no routing violation; the logic bench on the routed netlist 0 failures) and
    cells/salvo_ctrl.sp was generated again. The clean-clone CI run of commit 2800b0d then read
    0.026 uA at ss_cold (row pd_idd_corners).

## Yield and noise (schematic)

Runs of this part: `signoff sim` on a scratch configuration that holds the three core stages as
schematics in place of the drawn salvo_core (the bench decks of signoff/salvo.toml, the same
limits), tt unless named, with `--samples 10` (fixed seeds) where samples are named. A scratch
DC sweep of the port in unity gain (pad minus source, 0.3 to 1.5 V, 10 samples) read the offset
against common mode; a scratch copy of the noise bench printed each device's integrated noise.
None of these figures is from the extracted core.

80. **THD over its row in mismatch samples** (design review H1; thd bench, 10 samples:
    -53.5 to -59.8 dBc, four samples over -55; nominal -67.4). The DC sweep put the cause in an
    offset that moves with common mode: 0.9 to 8.2 mV from 0.4 to 1.4 V (rms over the samples
    4.46 mV), with steps at the two trips. Two causes, found one change at a time on the sweep:
    - The pairs' degeneration resistors. The kit's res_high_po mismatch has a contact term
      (rend_mm) that does not shrink with length: 6.4 % of 390 Ohm for 0p69, 3.3 % of 255 Ohm for
      1p41, 1 % of 68 Ohm for 5p73. XRD1/XRD2 (0p69, l 1.8, 1.27 kOhm) differed by about 50 Ohm
      (one sigma), and the pair's current rises from 12.5 to 50 uA a device between mid-rail and
      the rail: about 2 mV of offset that appears only below the lower trip. XRD and XRN as
      res_high_po_5p73 at the same values (l 21.36 and 17.57): span rms 4.46 -> 2.5 mV with the
      other changes of this entry.
    - The static offset, about 9 mV rms, most of it the summing mirrors' current mismatch on
      I_b; the input gm changes by up to 1.4 times over the common mode, and so does the offset
      that this current makes. The N pair's gate area (8/1 a device, the P pair's 61 um2) is
      its own share. N pair 16/2 a device (four times the area at the same W/L): span rms 4.46 ->
      4.14 mV alone. The mirrors: entry 81.
    With both and the mirrors of entry 81 (final sizes): thd -58.8 to -65.2 dBc in the ten
    samples, nominal -66.2 (`signoff sim ... thd --corner tt --samples 10`); -62.7 dBc worst
    over the five corners, nominal matching (ss_cold).
81. **Mirror sizes against gm_ratio at sf_cold** (gm bench, sf_cold, with entry 80's input
    stage: gm_ratio 1.496; thd bench, 10 samples). Both mirrors at twice the gate area and the
    same W/L (bottom 8/1.5, top 49.5/0.99 units): thd -58.8 dBc worst sample, but gm_ratio
    1.569. One at a time: top 35/1 units 1.599, bottom 6/1.5 units 1.501, bottom 8/2 1.518,
    bottom 6/1.5 with top 45/0.7 1.438. The gm minimum is at CM 0 V (237 against 248 uS):
    a longer top mirror at the same width raises its V_SG and costs the bottom rail's gm; a
    wider one gives it back. Tried with bottom 8/2 units: top 52.5/0.7, gm_ratio 1.416, thd
    -57.5 dBc worst sample, noise 114.5 uVrms (tt); top 70/0.7, 1.350, -57.7 dBc, 119.6 uVrms
    (the wider mirror's gm/I rises as fast as its area: the offset did not fall); top 60/0.85,
    1.454, -58.7 dBc, 111 uVrms. Kept: bottom mirror units 8/2 (W/L 32/2 a side, was 24/1),
    top mirror units 60/0.85 (240/0.85, was 140/0.7). Final sizes: gm_ratio 1.239 (fs_hot) to
    1.474 (sf_cold), in ten samples at tt 1.292 to 1.406.
82. **iq over its row in mismatch samples** (design review H2; iq bench, 10 samples: 463 to 510
    uA, output stage 111.6 to 133.3 uA, sigma 6.5 uA on 120; nominal 470.9 and 117.3). Tried
    first: the translinear replicas at twice their area and current (MRN1 24/0.5 and MRN2 8/0.5
    on 20 uA, MRP2 24/0.35 on 20 uA, MRP1 207/0.5): the output stage's sigma 6.8 uA on 109, no
    better. Its spread follows I_b (MF1 + MF2, sigma 3.6 uA a branch, which the class-AB pair's
    share and V_GS follow) and the small class-AB nfet MA2 more than the replicas; the whole
    supply current's spread (sigma 14 uA) is the sum of many 10 uA branches, I_b twice and the
    output stage. Not kept (20 uA more). Kept: margin in the mean. The two tail lines run at half
    current (nfet 2/2 and pfet 4/2 mirror outputs, tail diodes 17.7/1 and 45.5/1 for the currents
    that the narrower outputs give, about 5.5 and 4.6 uA; 10 uA less); the replicas MRN1 14.5/0.5
    and MRP1 145/0.5 (a fifth wider than W/10 and W/5) set the output stage to 98.6 uA at tt (9
    uA less); the FCS 5 % wider (MF1 109/0.35, MF2 120/0.5) keeps I_b at 77 uA. After: iq 442.4
    uA at tt, 434.8 to 478.6 uA in the ten samples; output stage 94.0 to 112.3 uA in the
    samples, 78.5 (ss_cold) to 117.1 uA (ff_hot) over the corners.
83. **The trip lines at half current lost the gm bench's operating point** (gm bench, tt, 10
    samples). With all four input-stage lines at half current (the trip replicas XMRNR 3.54/1,
    XMRPR 124/0.15 and RRN, RRP doubled for the same drops), one sample read gm_ratio 2.97: at
    CM 0.71 and 0.75 V the gm fell to 147 and 111 uS (about 310 either side), out still equal to
    inm; with the input stage and the bias otherwise of entry 80 the same run gave 4.85 (sample
    3) and 100.2 (sample 5). The same sample's port in unity gain (DC op at 0.73 V) was normal.
    Not explained: a second DC state of the gm bench's open loop, or the Newton start of entry
    25. Fix: the trip lines ibn2, ibp2 and their replicas as before (10 uA); only the tail lines
    run at half current. gm_ratio_mismatch then 1.292 to 1.406.
84. **Noise: the summing mirrors, and a band that stopped inside the loop's bandwidth** (design
    review H4; noise bench, per-device integrated noise, tt, 0.9 V). Before: 115.1 uVrms in band
    on the schematic (133.5 at ff_hot on the extracted core), bottom summing mirror 55 % of the
    power, top mirror 32 %, the N pair 6 %, the P pair 2 %, the degeneration resistors 5 %; the
    mirrors' share is their channel thermal noise (1/f under a tenth). The bottom mirror's gm/I
    could fall only as far as its V_DS allows (0.20 V at ss_cold, 0.27 V at the hot corners,
    set by vcn and the P pair's headroom at CM 0 V): 8/2 units (entry 81), 9.0 -> 7.0 /V at
    the hot corners. The top mirror could not: longer costs gm_ratio (entry 81), and its V_SD is
    0.17 V at the cold corners. After (final sizes): 110.7 uVrms at tt, 86.1 (sf_cold) to 127.7
    (fs_hot); split in entry 85. The design target of 100 uVrms at every corner is not met: the
    mirrors' current (I_b plus half a pair's) against the pairs' gm sets it, which sizes within
    the fold's headroom do not change. benches/noise.sp now also integrates 10 kHz to 100 MHz
    (noise.vn_100mhz_uvrms, row noise_wide, at most 200): 126.7 (ss_cold) to 186.2 uVrms
    (ff_hot) on the schematic, a thin 7 % margin at ff_hot that the extracted core's wiring
    will take part of.
85. **The noise split after entries 80 to 84** (scratch copy of the noise bench with each
    device's integrated noise, 10 kHz to 10 MHz, 0.9 V, schematic; share of the output noise
    power, before -> after at tt): bottom summing mirror 54.7 -> 49.8 %, top mirror 32.4 ->
    36.0 %, N pair 5.7 -> 6.2 %, P pair 1.6 -> 1.7 %, degeneration resistors 2.3 -> 2.5 % (their
    flicker noise is not in the kit's model), bias block 1.2 %, bench source resistors 1.2 %,
    cascodes, tails, 1:3 mirrors, FCS, class-AB, output stage, mux and pad network under 1 %
    together with the rest; total 115.1 -> 110.7 uVrms. At ff_hot after: 127.2 uVrms, bottom
    mirror 50.4 %, top mirror 35.5 %, N pair 6.3 %, P pair 2.0 %.
86. **A trial on the extracted core** (not a failure; the record of what the sizes do once
    drawn). The present layout/salvo_core.py with these sizes in its constants and the four
    degeneration resistors as 5p73 (a local trial, not committed): `make layout`, then `signoff
    run signoff/salvo_core.toml` SIGNOFF PASS (DRC, LVS, extraction, core_loop), 602.8 x 125.4
    um, 75 595 um2 against 65 517 in the same floorplan. On that extraction (`signoff sim
    signoff/salvo.toml BENCH`): thd -58.9 to -64.5 dBc in the ten samples at tt (nominal -65.5);
    iq 442.5 uA at tt, 437.1 to 482.5 uA in the ten samples, output stage 97.3 to 117.3 uA;
    noise 87.1 (sf_cold) to 128.7 uVrms (fs_hot); noise_wide 128.8 to 187.5 uVrms (ff_hot).

## The core redrawn by signal flow

100. **The first signal-flow floorplan came to 32 000 um2 before the Miller arrays** (`make
    layout`, area of the top cell). Input, summing and output blocks each as one column of
    groups: the input block alone stood 157 um tall (P quad with Mrp 55 um, the two 1:3 mirror
    groups 60 um, the N quad's isolated p-well 38 um). Fix: two bands, each quad in the band of
    the summing rows its drains fold into (P quad and the bottom mirror below, N quad and the top
    mirror above), the tails and 1:3 mirror rows beside the quads, the P pair's resistors and
    the follower sinks in the holes above shorter groups, the clamp XMKT and the follower XMLL
    stacked:
    23 805 um2 with the rails and the outer ring (`signoff run signoff/salvo_core.toml`).
101. **Abutted units broke the implant and resistor rules** (`signoff run
    signoff/salvo_core.toml --only drc`, first cut: nsdm.1 45 and psdm.1 68 places, rpm.2 9).
    Units at the diffusion spacing leave 0.02 um between their own nsdm or psdm (0.38 needed);
    resistors at the generator's array pitch leave 0.08 um between their rpm (0.84). Fix: each
    row's implants, lvt layer and, for resistors, rpm and npc drawn once over the whole row. npc
    drawn over a transistor row covers the source and drain contacts (licon.4a, 8 343 places),
    so it is drawn over resistor rows only.
102. **One net's own shapes too close** (same run). Two tracks of one net at nearly one height
    took two via3 that merged into one 0.4 um via (via3.1b) or sat 0.16 um apart (via3.2); a
    via2 array wider than its metal2 riser left 0.03 um notches (met2.2); the output pfet's and
    the output nfet's via2 arrays, landing on the out strap from both sides at different pitches,
    came within 0.03 um of each other (m2.2, 52 places). Fix: one via3 where two tracks of a net
    lie within 0.45 um; one metal2 pad over each via2 array; each output device's vias on its
    own half of the out strap, widened to 1.88 um for them.
103. **Gate contacts on both sides at short lengths** (`make layout` of the first cut, the kit's
    generator). At L 0.15 to 0.18 um the generator puts every other finger's gate contact on the
    far side of the diffusion even with one side asked for, so a gate bar on one side leaves half
    the fingers open. Fix: a gate bar on each side that has contacts, and a via on it at every
    strip whose metal2 riser leaves the other way; such gates take a track on both sides.
104. **The son short fault first broke the build** (`signoff run signoff/salvo_core.toml`,
    faults). Planted as the output group's body net changed to son, the group's extra body
    track took the out strap's shared place and the spines found no room: a fault that does not
    build catches nothing. Fix: a group names its ring net apart from its body; the patch sets
    the output group's ring net to son only, the drawing is otherwise unchanged, and LVS reports
    the short.
105. **Fold straps of one pair unequal** (`make layout`, strap lengths it prints: dn1 50.8 um,
    dn2 41.8 um, dp1 60.7 um, dp2 54.5 um). In the interdigitated rows A B A B B A B A the A
    units take both ends, so one net's drain tracks ran longer than the other's and the spine
    drew the shorter ones on further. Fix: both tracks of a pair drawn to one extent in each
    group and the pair's tracks ordered so that their spines span equal heights: dn1 and dn2
    38.9 um each, dp1 and dp2 28.3 um each. The clamps XMKT on dn1 and XMKB on dp1 add their
    own straps (31.6 and 26.2 um) to one net of each pair, as the schematic puts them there.
106. **The resized core broke the deep n-well spacing** (scratch copy: N pair 4 fingers of
    4/2, top mirror units 10/1.4 nf 4, bottom mirror units 8/2, schematic changed to match;
    `signoff run signoff/salvo_core.toml`: dnwell.2 in KLayout, dnwell.3 in Magic). With the
    wider top mirror the upper band became the wider one and the output block was placed
    from its edge, 5.1 um from XMKT's deep n-well to XMLR's. Fix: the output block starts
    past the followers' deep n-wells by their spacing; the resized core then passes DRC in
    both decks and LVS.
107. **The N pair's resistors left open at sn** (the resized core, res_high_po_5p73 l=17.57 and
    21.36: `signoff run signoff/salvo_core.toml`, LVS res_high_po 10 against 11 and a well net
    unmatched against xin/sn; KLayout m3.2 at (27.35, 93.015), Magic met3.2 12 markers). The
    longer resistors put their sn track 0.42 um above the N mirror's: the spine gave both one
    via3, as for tracks within 0.45 um (102), but the two 0.4 um tracks did not overlap, so the
    resistors' track stayed open 0.02 um away. Fix: where one via3 serves two tracks of a net,
    metal3 joins them at the spine; LVS then matches and m3.2 is gone.
108. **The top mirror's 15 um fingers too far from an n tap** (same run: Magic LU.3, 16 markers
    near (100-103, 85.2)). With units of 15/0.85 nf 4 the lower edge of the mirror row's
    diffusion lay more than 15 um from the ring, which runs above the row and below the
    cascode row. Fix: an n tap bar across the ring between the cascode and the mirror rows
    (layout/salvo_core.py, Group.taps), so the schematic's nf 4 stays; DRC is clean in both
    decks.
109. **The resized core came to 30 153 um2** (`make layout`: 248.1 x 121.5 um). The N quad's
    isolated p-well stood 46.9 um tall and the P pair's resistors 31.6 um, so the upper band
    rose by 7 um; the longer N resistors and the wider top mirror pushed XMKT and XMLL, and
    with them the output block, 25 um to the right, which left 45 x 97 um over the output
    block empty. Fix: the N pair's four units in one row A B B A between dummies (common
    centroid along the row; the group 33.2 um tall); the N pair and the top mirror placed as
    low over the lower band as their spacing allows (deep n-well to the P pair's n-well inside
    its substrate ring taken as 2.6 um between outlines, so 4.6 um well to well); XMKT, the
    follower sinks and XMLL in one row over XMLR, which starts right of the top mirror; the
    substrate wall up to the top mirror. 222.3 x 106.2 um, 23 617 um2 (`signoff run
    signoff/salvo_core.toml`, salvo_core.area_um2), DRC and LVS clean. With the other moves
    and the N pair kept as its two-row quad, `make layout` gave 24 964 um2, 36 um2 under the
    budget: the one row was taken for the margin, at the cost of the quad's cross-coupling in
    the second direction (the P pair stays a quad).
110. **Fold straps of one pair unequal again** (`make layout` after 109: dn1 37.7 um, dn2
    37.0 um). The N pair's one row gives each of dn1 and dn2 one track there against two in
    the top mirror's group, so the net whose spine lay nearer the N pair drew its two mirror
    tracks further on; the printed length also counted 0.2 um less than drawn at each track
    drawn on to a spine. Fix: the pair's tracks in each group drawn past both spines, and the
    length counted as drawn: dn1 and dn2 39.0 um, dp1 and dp2 28.5 um each; the clamps' straps
    take one track of their net (dn1 to XMKT 34.5 um, dp1 to XMKB 25.2 um).

## Benches: slew, pad cell, CI time

Runs named here are `signoff sim signoff/salvo.toml BENCH --corner C --samples 0 -j 1` on the
extracted core (salvo_mux, salvo_bias and salvo_pad from their schematics), on a machine shared
with other runs; "before" is the committed benches of the clean-clone CI run of c0fcd0a, run
again here.

90. **THD read over four periods where one gives the same figure** (thd bench, tt; design review
    H11). The bench ran 65 us and measure/thd.py took the last four periods (25 to 65 us). On that
    record (before, tt: -66.7148 dBc) the last period of a record cut at 25 us gives -66.7147 dBc
    and two periods of one cut at 35 us -66.7148. Fix (benches/thd.sp, signoff/salvo.toml): the
    bench runs 25 us and the post step takes `--periods 1` (15 to 25 us); measure/datasheet.py's
    spectrum takes the same period. After (with the pad cell of entry 92): tt -66.717 dBc
    (before -66.715), ss_cold -61.176 (before -61.18, the CI run's datasheet); the run 58 -> 22 s
    at tt, 90 -> 19 s at ss_cold. In 10 mismatch samples at tt (row thd_mismatch, `--samples
    10`) the one period gives -61.92 to -51.54 dBc, -53.76 and -51.54 over -55: the two samples
    and figures that design review H1 names from the four-period window (-53.8, -51.5).
91. **rail_slew compared steps of different sizes** (slew bench; design review H3). The top-rail
    step was 1.25 <-> vdd-0.05 V: 0.41 V at 1.71 V against the 0.5 V mid-rail step, and a 30-70 %
    rate of a step that is not all slew scales with the step, which lowered the ratio at low
    supply (1.007 at ss_cold). Fix (benches/slew.sp): every step is 0.5 V at every supply
    (mid-rail vdd/2 -+ 0.25 V, top rail vdd-0.55 <-> vdd-0.05 V, bottom 0.05 <-> 0.55 V); the row
    keeps its figure and limit; the slewing current is read by the new open-loop bench (entry 93).
    rail_slew before -> after: tt 1.2355 -> 1.2325 (the steps are the same at 1.8 V), sf_cold
    1.0949 -> 1.0924, ss_cold 1.0072 -> 1.0289 (top step 11.75 / 10.36 -> 13.24 / 11.43 V/us,
    rise / fall).
92. **The kit's pad cell is not physical in ngspice as written** (design review H5; stand-alone
    op and AC decks of the cell at 1 MHz, P_CORE at 0.05, 0.9, 1.75 V, VDDIO 1.8 V). The kit's
    sky130_ef_io__analog_esd_pad writes its ten diodes as D elements with area=5e+13 pj=1.02e+08,
    numbers scaled by .option scale=1e-6 (squared for the area) that ngspice does not apply to a
    diode: on the kit's ngspice cards the diodes read 0.31 F and 13 mA of reverse current each at
    0.9 V (tt). The models that signoff loads (libs.tech/combined) hold these diodes as
    subcircuits (area, perim) whose series resistance is 981e-12 ohm um2; at the scaled 50 um2
    that is 2e-11 Ohm (5e10 S), and its rounding put about 10 uA of false current on the pad: iq
    bench, tt, 487.8 uA against 470.9, iq_out 105.0 against 117.3 uA; function bench, tt, pad
    errors to 19 mV. The cell's metal5 strap (about 10 uOhm, 1e5 S) did the same: pd bench,
    sf_cold, the held pad at 1.97 V and wake_up 10.5 us. Fix (benches/pad_load.sp, one include in
    every bench that holds the pad): the kit's netlist with D elements at area=50 pj=102 (um2,
    um) on the kit's device-library cards (libs.ref/sky130_fd_pr/spice, rs 981 ohm um2: 19.6 Ohm),
    their junction multipliers at 1, the strap left out (its ends one net), VDDIO and VSSIO tied
    to the bench's vdd and vss; tests/test_pad_load.py checks it against the kit's file. The ten
    diodes then add 0.40 to 0.43 pF (tt, 27 C) over 0.05 to 1.75 V, leak pA, and begin to clamp
    (0.12 uA) at 0.6 V above VDDIO. After, with the cell: iq 470.899 uA and iq_out 117.267 uA at
    tt (before the same to the last digit); function sf_cold err 0.2355 mV, hold_pad 2.8e-5 V
    (before 0.2355, 2.9e-5); pd sf_cold idd_pd 0.0250, idd_pd_clk 14.22 uA, pad_pd 0.027 V,
    t_wake 1.4925 us (before 0.0251, 14.21, 0.023, 1.4925).
93. **An open-loop step driven on one input was not fully steered at the rails; the transient
    stalled at the rail** (new bench benches/slew_ol.sp; design review H3). With inm held at the
    common mode and inp alone stepped, 0.25 and 0.4 V gave slopes 15 to 25 % apart at both rails
    (tt, 0.2 V: fall 13.3 / 16.9, rise 12.7 / 14.8 V/us), and 0.6 V turned the other pair on (at
    CM 0.2 V inp reached 0.8 V: the rising slope fell from 14.8 to 10.4 V/us). Fix: inp and inm
    stepped apart symmetrically (each gate 0.2 or 0.3 V from the common mode, differential 0.4 and
    0.6 V): the two sizes agree within 3.4 % (tt) to 4.7 % (sf_cold) at every common mode and
    edge (steer_diff_pct). Then, at sf_cold and ss_cold, the transient of CM 0.9 V stalled with
    the output held at the top rail (a run 15 minutes in at 2.2 us); with the DC closure's
    inductor replaced by a resistor it stalled at tt instead. Stand-alone runs of that deck: under
    Gear integration it ran in 7 s (sf_cold) and 11 s (tt) with the inductor. Fix: Gear in the
    deck, the gm bench's inductor kept (runs of 18 to 22 s). Figures (`signoff sim
    signoff/salvo.toml slew_ol --corner C --samples 0`, extracted core), worse / better edge's
    ratio, steer_diff_pct, mid-rail slope fall / rise: tt 1.673 / 1.711, 3.4 %, 10.13 / 10.14
    V/us (0.2 V 17.33 / 16.96, 1.6 V 17.29 / 18.28); sf_cold 1.539 / 1.638, 4.7 %, 9.69 / 9.71;
    ss_cold 1.672 / 1.686, 4.0 %, 8.52 / 8.55; fs_hot 1.480 / 1.582, 7.7 %, 9.00 / 9.06; ff_hot
    1.200 / 1.219, 15.5 %, 11.91 / 11.93. Open (stretch row slew_ol_ratio, at least 1.5, in
    signoff/pending): at ff_hot (1.89 V, hot) CM 1.6 V is 0.29 V from vdd and the 0.6 V step
    brings the P pair in (16.2 V/us at 0.4 V, 14.3 at 0.6 V); at fs_hot the slow P pair is not
    fully steered at 0.4 V. The better edge reads 1.6 to 1.7, not the technique's 2: mid-rail
    slews at 10 V/us at tt, not 12.5 (2 I_U / 4 pF), and the rails at 1.7 to 1.8 times that on
    either edge.
94. **CI over its time** (design review H11: the runs of one CI summed about 7 200 s of one core,
    function 2 512 s and pd 2 026 s, function at sf_cold 876 s). A run of the function or pd bench
    costs about 5.5 s of one core for each clock period at sf_cold (a stand-alone run of the
    function deck to 2.9 us: 2 021 time points, 16 427 iterations, 86 points a period, 8
    iterations a point, model evaluation 70 % of the time; KLU in place of Sparse 1.3 gave the
    same time); the unclocked microseconds cost about a quarter of a period each. Fixes:
    - function bench: the wake-up burst 105 -> 76 periods (to 1.5 us after pd; the logic raises
      en_mux 1.376 us after pd at all five corners, pd bench), each select burst 10 -> 5 periods
      (from 10 ns ahead of the change: the logic's three edges and one to spare), 3 us a code in
      place of 10 (the error read over the last microsecond, the step over 2 us), 54 -> 19 us;
    - pd bench: 130 -> 85 periods (10 ahead of pd, the clocked current over the last 5 whole
      periods, not 25; the clock stops 1.5 us after pd, not 2.0), steps of at most 20 ns away
      from the edges (10 before);
    - both: the pacing breakpoints ahead of the rising edges alone (the falling edges only open
      the flops' master latches; a stand-alone run to 2.9 us: 16 % fewer points). The logic's
      timing came out the same: hold 1.3561 us and en_mux 1.3761 us after pd at sf_cold (before
      1.3562, 1.3761), hold at 3.961 us in the function bench at tt and sf_cold;
    - thd (entry 90) and slew (entry 95) benches shorter; iq and offset read at 8 to 10 us, not
      18 to 20 (tt: iq 470.897 against 470.899 uA, iq_out 117.267 both, vos -0.17004 mV both;
      sf_cold: iq 428.80 against 429.06 uA, iq_out 97.10 against 97.15 uA).
    Run lengths, before -> after (deck written to last file, machine shared by other runs):
    function sf_cold 803 -> 454 s (err 0.2355 -> 0.2355 mV, hold_pad 2.9e-5 -> 2.8e-5 V),
    function tt 237 s (err 0.3384 mV; 0.3383 in the CI run of c0fcd0a, 330 to 420 s then);
    pd sf_cold 593 -> 425 s (idd_pd 0.0251 -> 0.0250 uA, idd_pd_clk 14.21 -> 14.47 uA over 5
    periods, pad_pd 0.023 -> 0.027 V, t_wake 1.4925 us both), pd tt 175 s (idd_pd 0.0444 uA,
    idd_pd_clk 16.42, pad_pd 0.036 V, t_wake 1.502 us; CI run of c0fcd0a 0.0444, 16.13, 0.030,
    1.502, 4.5 to 6 minutes then); thd tt 58 -> 22 s, ss_cold
    90 -> 19 s; slew tt 46 -> 30 s, sf_cold 40 -> 31 s, ss_cold 51 -> 23 s; new: slew_ol 18 to
    22 s a corner, thd in 10 samples 423 s (11 runs, three runs sharing the machine), iq in 10
    samples 72 s (12 runs). An estimate, not a CI run: review H11's 7 200 s with function and pd
    scaled by their sf_cold ratios (0.565, 0.717), thd and slew by theirs (about 0.3 and 0.6) and
    the new runs added comes to about 5 300 to 5 500 s; the longest runs are function and pd at
    sf_cold (454 and 425 s here; the CI run of c0fcd0a was 9 % slower than this machine on
    function at sf_cold). .ci/run now prints the sum of all run folders' lengths and the longest
    run (measure/ci_time.py) against the budget of 5 400 s and 600 s, printed and not a gate (a
    run's seconds follow the machine's load): the next CI run decides.
95. **The slew bench's recovery check compared one step with the wrong input** (slew bench,
    every corner). The full-range steps were 1 and 2 us apart (0.05 V at 128 us, vdd-0.05 V at
    129 us), and the supply current read 1.8 to 2.0 us after the step at 128 us fell after the
    next one: the current at vdd-0.05 V was compared with the slow ramp's at 0.05 V. That one
    entry set latch_recovery at sf_cold: 6.83 % (455.0 against 425.9 uA); read right it is
    2.0 %. Fix (benches/slew.sp): all steps 2.5 us apart, each read 1.8 to 2.0 us after it; the
    slow ramp at 0.16 V/us (0.04 before; the pad's 10.4 pF then draws 1.7 uA, 0.4 % of the supply
    current), the bench 133 -> 62 us. latch_recovery before -> after: tt 3.44 -> 2.48 %, sf_cold
    6.83 -> 2.01 %, ss_cold 6.48 -> 1.82 %; branch_min tt 47.85 -> 47.68 %, sf_cold 32.97 ->
    32.90 %, ss_cold 33.33 -> 33.26 %. The largest supply current over the slow ramp
    (idd_cm_max_ua, design review H12): tt 539.6 uA at 1.644 V, sf_cold 467.6 at 1.604 V,
    ss_cold 476.7 at 1.596 V (iq at 0.9 V, tt: 470.9); the curve is idd_cm.txt in the run folder.
96. **The pad load named the kit by a fixed path** (benches/pad_load.sp as first written). The
    two diode model cards were included from /opt/pdk, where this machine keeps the kit; a
    machine whose $PDK_ROOT differs would have simulated every bench without them or failed.
    A deck sees only $ROOT (signoff substitutes no other variable in a deck). Fix: the cards
    are included by the [spice] include of signoff/salvo.toml and signoff/salvo_core.toml from
    $PDK_ROOT, and tests/test_pad_load.py checks that both configurations name them. The model
    bench's decks take them through the same configuration (`signoff sim signoff/salvo.toml
    model --corner tt`: model_bandwidth 3.53 %, extracted core of the resized circuit).
97. **CI's runs summed over their budget** (clean-clone .ci/run of commit bad3559, 2026-12-25
    13:53 UTC, 8 cores: both configurations SIGNOFF PASS in 966 s, but the run folders summed
    to 6 252 s against 5 400, and function at sf_cold took 611 s against 600; function 1 836 s
    over its five runs, pd 1 602, slew 559, thd 540, mux 343). Cause: the transistor-level
    logic's clocked periods in function and pd, solved with ngspice's default sparse solver,
    and the mux bench's DC sweep on a 5 mV grid (about 60 s of its 66 at each corner). Fix:
    `.option klu` in the function, pd, slew and thd decks (never in a .noise deck), and the mux
    sweep on a 10 mV grid. Runs on one thread, three sharing the machine: function at sf_cold
    449 -> 305 s, every printed figure the same but hold_pad_v (1.3328 -> 1.3362 mV); pd at
    sf_cold 475 s in the CI run -> 237 s, pd_pad 29.649 -> 29.653 mV, the other figures the
    same; slew at sf_cold and thd at tt and ss_cold: the same figures as the CI run; mux at
    ss_cold 66 -> 30 s, ron_max_ohm 661.709 on both grids (a 20 mV grid read 657.4: not taken);
    at the other corners the 10 mV grid reads up to 0.6 Ohm less (sf_cold 511.6 -> 511.0, CI runs
    of bad3559 and 688980d). The CI run of 688980d: 3 808 s summed, function at sf_cold 334 s the
    longest run, 602 s on 8 cores.
111. **The benches fed 9 uA into iref, and at 10 uA the rail slew missed at ss_cold**
    (benches/iref_source.sp, every bench that holds the port; slew bench at ss_cold). The pin
    tables give iref as 10 uA into the pin, but the benches' source, a 4/2 pfet mirror behind its
    pd switch, sat with its diode at V_SG 1.40 V and its output at V_SD 1.04 V (tt): it
    delivered 8.70 (ss_cold) to 9.19 uA (ff_hot), 8.99 at tt, and 8.81 to 9.27 uA in the 10
    mismatch samples at tt (op point of the source alone on a 4/2 nfet diode), so every bias
    current of the port ran about 10 % low. Fix of the bench: lvt mirror devices 20/4 with 0.3 V
    of source degeneration (res_high_po_0p69 l=60) and a twin of the pd switch in the diode's
    leg, always on: 9.97 to 10.02 uA at the five corners, 9.96 to 10.02 uA in the 10 samples;
    every bench prints the current it feeds as iref_ua. `signoff run signoff/salvo.toml` of the
    tree with the new source (2026-12-25, 22:53 to 23:16 UTC): rail_slew 0.979 at ss_cold
    (sr_bot_rise 11.01 against sr_mid_rise 11.24 V/us), the other rows met; iq 488.0 uA at tt
    (442.4 at 8.99 uA), iq_mismatch 474.8 to 493.3 uA in its 10 samples; the stretch row offset
    met (-9.21 / +8.73 mV at three sigma; -10.2 / +10.3 at 8.99 uA).
    Cause of the miss, on the slew deck at ss_cold with the voltages across XRD1 and XRD2 saved
    (extracted netlist, the run's own .spiceinit): before the bottom rail's rising step each
    carries 60 mV; at the pad's 30 % crossing 7 and 93 mV, at its 70 % crossing 29 and 74 mV:
    one P device still carries 28 % of the tail, so the edge is not slewing over the window. The
    mid-rail step at ss_cold starts at 0.605 V, under the lower trip (0.67 V), where part of the
    N tail is already handed to the P side: its rising slope is 17 % above its falling one.
    Tried on the same deck, with only the extracted netlist's devices changed: XRD1/XRD2 l 21.36
    -> 19, 18, 17, 14: 1.008, 1.020, 1.032, 1.076 (the mid-rail rise falls and the bottom rise
    grows as the resistors shrink); the PMOS 1:3 diode MQ0 narrower (54 and 51 um against 57),
    more bottom-rail tail: 0.989 and 1.000, since the mid-rail rise grows with it (not taken).
    Fix: XRD1/XRD2 res_high_po_5p73 l 21.36 -> 17 (about 1.27 -> 1.0 kOhm at tt), in
    cells/salvo_input.sp and layout/salvo_core.py (DRC clean, LVS match, area 23 617 um2). gm
    bench at 10 uA, before -> after: gm_flat_mid at ss_cold 1.247 -> 1.327 (+6.4 %), tail_min_rail
    3.532 -> 3.533, gm_ratio 1.476 -> 1.446 (l 14 read gm_flat_mid 1.396 at ss_cold, over a
    tenth worse: not taken). `signoff run` of both configurations with the mended circuit
    (2026-12-25 23:41 UTC, SIGNOFF PASS both): rail_slew 1.026 (fs_hot) to 1.289 (ff_hot),
    1.031 at ss_cold; spot_noise 43.5 -> 42.3 nV/rtHz at fs_hot; slew_ol_ratio 1.232 -> 1.219 at
    ff_hot; pd_idd_clock unchanged; thd at ss_cold -61.1 -> -59.5 dBc (limit -55). The stretch
    row offset read -14.4 / +12.0 mV (-9.2 / +8.7 before): the shorter resistors renumbered the
    extracted devices (XRD2 X183 -> X180), so each fixed seed draws another sample. On the 30
    folders of the new run with only XRD1/XRD2 set back to l=21.36 (the same draws) the offset
    reads -14.7 / +12.3 mV: the change itself moves it by less than 0.4 mV; a sigma estimated
    from 30 samples has a standard error of about 13 %, and the two sets of draws differ by 47 %.
112. **CI's runs over their budget on this machine** (clean-clone .ci/run of commit a57910c,
    2026-12-26 00:21 UTC, 8 cores: both configurations SIGNOFF PASS in 1 546 s, but the run
    folders summed to 10 334 s against 5 400, and function at sf_cold took 719 s against 600).
    Cause: the machine, not the decks. The same decks, one ngspice each with the run's own
    .spiceinit and nothing else running: mux at tt 71 s (its deck holds no reference source;
    30 s at ss_cold in the runs of failure 97, three sharing that machine); function at tt 314 s
    with the benches' new reference source and 323 s with the former 4/2 mirror. Under the full
    sign-off, eight runs at once, function took 570 to 1 015 s a corner (`signoff run` of
    2026-12-25 23:41 UTC). Not mended: the sum and the longest run stay listed in
    signoff/pending; the seconds gate nothing in CI.
113. **`make ctrl_wake` stopped at its first measure** (outside CI; seen when the deck was given
    its iref_ua print, and the same at ee0c9b7): the deck read v(xdut.bias_ok), but bias_ok is a
    port of salvo_port tied to the bench's node bias_ok, so no such vector exists and every
    figure after it was void. Fix: the deck reads v(bias_ok). `make ctrl_wake` at tt
    (2026-12-26, schematic): it runs to its end and prints iref_ua 9.99 and t_wake_us 1.51.
