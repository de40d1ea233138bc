# SALVO: analog observation port on SKY130

SALVO lets a test engineer watch one of four nodes of a SKY130 2.4 GHz transceiver (baseband I,
baseband Q, RSSI, the reference) on a bonded pad. A 4:1 transmission-gate mux selects the node and
a rail-to-rail, low-noise, class-AB unity-gain buffer drives the pad and its 10 pF. Its main
figure is the integrated output noise, held at any input common mode: the input stage's
transconductance stays flat from rail to rail (two complementary pairs whose tails are handed
over by 1:3 current mirrors), and the summing stage keeps its branches fed at every common mode
(a floating current source and a floating class-AB control, fed by three unit tails). Supply
1.71 to 1.89 V, -40 to 85 C.

```
 in0..in3 ---------------+
                         v
            +-------------------+ vin  +-------------------------------------------------+
 s1 s0 en_mux --> salvo_mux     |----->| salvo_core  inp                                 |
            +-------------------+      |  salvo_input ---> salvo_sum ---> salvo_output --+-|-- out
                                       |  lvt N pair,      two cascoded   class-AB,       | |
 iref --> salvo_bias ==bias bus==>     |  P pair, 1:3      mirrors, FCS,  CM1, CM2        | |
 en_amp --> (cascode) --bias_ok-->     |  mirrors          class-AB ctl                   | |
                                       |  inm <------------- feedback -------------------+ |
                                       +-------------------------------------------------+
                                 out --> salvo_pad (R_iso, clamps, hold) --> pad (10 pF)
```

Cells (hand-written SPICE, one block a file in `cells/`): `salvo_mux`, `salvo_bias`,
`salvo_input`, `salvo_sum`, `salvo_output`, `salvo_pad`, and the levels above them, `salvo_core`
(input, summing and output stages) and `salvo_port` (mux, bias, core in unity gain, pad network).
Benches are plain ngspice decks in `benches/`; the THD measurement is Python in `measure/`.

## Results

Copied from `build/signoff/salvo/spec/table.md` of `signoff run signoff/salvo.toml` (the CI run) on 2026-12-24. Every figure is from the **schematic** (no block is drawn or extracted yet), at the four corners tt, ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C). Rows marked 'extracted' in their wording are to be rerun on the extracted core once it is drawn; rows 'not measured' belong to parts not built yet (signoff/pending). The stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrated output noise at the pad, 10 kHz to 10 MHz, 10 pF, through the mux, common mode 0.9 V (.noise; extracted core) | at most 200 | 126.33 | uVrms | ss_hot vcm=0.9 | 92.03 | 126.33 | met on the schematic |
| The same integrated output noise held near either rail, common mode 0.2 and 1.6 V (.noise; extracted core) | at most 200 | 131.83 | uVrms | ss_hot vcm=1.6 | 98.918 | 131.83 | met on the schematic |
| Output spot noise at the pad at 1 MHz, common mode 0.9 V (stretch) | at most 20 | 43.965 | nV/rtHz | ss_hot vcm=0.9 | 30.84 | 43.965 | missed on the schematic (stretch) |
| Closed-loop -3 dB bandwidth from the selected input through the mux to the pad, 10 pF (extracted core) | at least 5 | 8.5156 | MHz | ss_hot vcm=1.6 | 8.5156 | 15.544 | met on the schematic |
| Phase margin of the unity-gain loop, pad network and 10 pF in place (extracted core) | at least 50 | 70.562 | deg | ff_hot vcm=0.2 | 70.562 | 77.315 | met on the schematic |
| Input-stage gm, maximum over minimum, common mode swept 0 V to VDD (schematic) | at most 1.6 | 1.5109 |  | ss_hot | 1.3203 | 1.5109 | met on the schematic |
| The same gm ratio in each of 10 fixed-seed mismatch samples at typical: the 1:3 mirrors' matching | at most 1.6 | 1.4091 |  | tt sample 7 | 1.2725 | 1.4091 | met on the schematic |
| Least summing-branch current across the common-mode sweep, as a share of its mid-rail value (extracted transient) | at least 25 | 39.432 | % | ss_hot | 39.432 | 51.234 | met on the schematic |
| Slew rate with the common mode at a rail over slew rate at mid-rail, the worse rail and edge (extracted transient) | at least 1 | 1.0436 |  | ss_hot | 1.0436 | 1.2186 | met on the schematic |
| THD at the pad of a 1.0 Vpp, 100 kHz sine centred at 0.9 V, 10 pF, nominal matching (transistors) | at most -55 | -60.412 | dBc | ss_hot vcm=0.9 | -66.749 | -60.412 | met on the schematic |
| Quiescent supply current of the whole port, common mode 0.9 V, taken from a transient (transistors) | at most 500 | 425.71 | uA | tt vcm=0.9 | 425.71 | 425.71 | met on the schematic |
| Input offset, pad against selected input, mean plus and minus three sigma over 30 mismatch samples, untrimmed (stretch) | at least -10, at most 10 | -19.493 | mV | tt, 3sigma of 30 samples | -19.493 | 16.342 | missed on the schematic (stretch) |
| Whole port from a supply ramp: for each of the four select codes the pad settles to its input, worst error (typical) | at most 3 | 0.3524 | mV | tt | 0.3524 | 0.3524 | met on the schematic |
| Whole port from a supply ramp: for each of the four select codes the pad settles to its input, worst error (every corner) | at most 5 | 2.755 | mV | ss_hot | 0.3524 | 2.755 | met on the schematic |
| The Verilog-A model's closed-loop -3 dB bandwidth against the transistors' at the same corner, parameters from that corner's block runs | at most 15 |  | % |  |  |  | not measured |
| Self-checking bench of the control logic against its reference model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed control logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed control logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-routing violations of the control logic | at most 0 |  |  |  |  |  | not measured |
| Mux on-resistance over 0 V to VDD, worst code (design review R6) | at most 1500 | 747.96 | ohm | ss_cold | 126.8 | 747.96 | met on the schematic |
| Supply current 2 us after each full step, both edges, both rails and mid-rail, against the slow ramp's at that input (design review R1) | at most 10 | 4.5719 | % | ss_cold | 2.1958 | 4.5719 | met on the schematic |
| Largest input-stage tail current over the common-mode sweep, up and down, in unit tails (design review R8) | at most 4.2 | 3.8749 | I_U | ff_hot | 2.5646 | 3.8749 | met on the schematic |
| Input gm max over min, common mode 0.4 to 1.4 V: the design target of review R11 | at most 1.12 | 1.264 |  | ss_cold | 1.1397 | 1.264 | missed on the schematic (stretch) |
| Output-stage quiescent current within a factor of 1.5 of 100 uA at every corner (design review R5) | at least 66.7, at most 150 | 69.778 | uA | ss_cold | 69.778 | 109.5 | met on the schematic |
| Supply current with the reference current absent and the amplifier enabled: bias_ok low, output devices off (design review R10) | at most 5 | 0.62087 | uA | ff_hot | 0.0014596 | 0.62087 | met on the schematic |
| bias_ok with the reference current absent: low (design review R10) | at most 0.1 | 6.76e-05 | V | ff_hot | 2.3464e-09 | 6.76e-05 | met on the schematic |

## Sign-off

The project's sign-off tool is `signoff` (installed on the machine; `signoff help`). CI runs
`signoff run` whole on each configuration in `signoff/` (now `signoff/salvo.toml`, kind models,
which includes the locked limits `signoff/salvo.limits.toml`; and `signoff/salvo_core.toml`, kind
analog, the drawn core's DRC, LVS, extraction and its core_loop bench on the extracted netlist,
which needs `make layout` first). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the one list of what is not met or not built yet, each row with its reason.

## Commands

    make function     # the main job: the whole port at typical, pad error for each select code
    make test         # the measurement code's tests (pytest, in build/venv from requirements.txt)
    make layout       # the drawn core, build/gds/salvo_core.gds (layout/salvo_core.py: Magic's
                      # kit device generators placed and strapped with klayout.db)
    make layout-png   # doc/salvo_core_layout.png from that GDS
    make core_loop    # the drawn core's loop bench on its extracted netlist (CORNER=tt)

`make BENCH CORNER=C` runs any bench (function noise ac loop gm slew thd iq offset mux irefoff)
at one corner through `signoff sim`; `make signoff` runs the whole sign-off; `.ci/run` is CI
(tests, then the sign-off, then it prints `signoff/pending`).

.ci/run on a clean clone with an empty HOME took 86 s on 8 cores on 2026-12-24 (tests 2 s,
sign-off 77 s); it ends SIGNOFF OPEN, the open items being those in signoff/pending.

## Documents

- `doc/design_review.rst`: the design review's findings R1 to R14, the run that shows each handled, status.
- `doc/design_review.rst`: the cases of the second review of the plan.
- `doc/failures.md`: each design failure met, with its cause and fix.
