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
Benches are plain ngspice decks in `benches/`; the THD measurement is Python in `measure/`. The
behavioural model `model/salvo_buf.va` (Verilog-A, OpenVAF) stands in the core's place for
records too long for CI; the model bench (`measure/model_bench.py`) fits it at each corner from
that corner's transistor runs and compares its closed-loop bandwidth with the transistors'.

## Pins

salvo_port (the port without its control logic; the top cell `salvo` with the logic comes later):

| Pin | Direction | Level | What it does |
|---|---|---|---|
| in0 in1 in2 in3 | analog in | 0 V to VDD | the four observed nodes: baseband I, baseband Q, RSSI, reference |
| s1 s0 | digital in | CMOS, 0 / VDD | select code 00..11 picks in0..in3; changed only while en_mux is low |
| en_mux | digital in | CMOS | high lets the selected transmission gate close |
| en_amp | digital in | CMOS | high turns on the bias branches and the amplifier |
| hold | digital in | CMOS | high turns the output devices off and pulls the pad low (about 20 kOhm) |
| iref | current in | 10 uA into the pin (an nfet diode to vss) | the transceiver's reference current; absent, bias_ok stays low and the output stays off |
| pad | analog out | 0 V to VDD | the bonded pad, 10 pF outside, through R_iso (about 0.2 kOhm) and the clamps |
| vdd vss | supply | 1.71 to 1.89 V | supply and ground |

salvo_core (the drawn amplifier, `layout/salvo_core.py`), ports in order: `inp inm out en ok hold
vbn vbp vcn vcp van vap vrn vrp isl isr irt1 irt2 irb1 irb2 son vdd vss`: the inputs (inm tied to
out at the level above), the output ahead of the pad network, enable, bias_ok and hold (the output
devices are off unless en and ok are high and hold is low), eight bias lines from salvo_bias, the
ends of the three summing-branch sense resistors (for the benches), the output nfet's source son
(tied to vss at the level above; the iq bench reads the output stage's current there), vdd, vss.

## Views

| Block | Schematic | Layout | Extracted | Model |
|---|---|---|---|---|
| salvo_mux | cells/salvo_mux.sp | not drawn | - | - |
| salvo_bias | cells/salvo_bias.sp | not drawn | - | - |
| salvo_pad | cells/salvo_pad.sp | not drawn | - | - |
| salvo_core (salvo_input, salvo_sum, salvo_output) | cells/salvo_core.sp and its three stages | layout/salvo_core.py (`make layout`), DRC clean in the kit's KLayout deck and Magic's full rules, LVS match | capacitance (Magic), simulated in every row whose bench holds the core | model/salvo_buf.va (Verilog-A, OpenVAF), fitted at each corner by the model bench; model/salvo_core_model.sp puts it in salvo_core's port list |
| salvo_port | cells/salvo_port.sp (a level above) | - | - | - |
| salvo (port with control logic) | not built | - | - | - |

![salvo_core layout](doc/salvo_core_layout.png)

The drawn core (doc/salvo_core_layout.png, made by `make layout-png`): row P (P pair and Mrp in
their forward-biased well, PMOS 1:3 mirror, top summing mirrors and cascodes, FCS and class-AB
pfets in their own wells, output pfet) over row N (NMOS 1:3 mirror, N pair and Mrn in an isolated
p-well, bottom summing mirrors and cascodes, lvt followers in their own isolated p-wells, output
nfet, enable gates); the two Miller capacitors as 2 x 2 MIM arrays on the right.

## Results

RESULTS_PLACEHOLDER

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
    make model        # the model bench at one corner (CORNER=tt): fit of model/salvo_buf.va from
                      # that corner's transistor runs, OpenVAF, closed-loop bandwidth against
                      # the transistors (row model_bandwidth); about a minute a corner
    make model-records  # records on the model at the five corners (gm flatness on a fine grid,
                      # THD against amplitude and frequency), outside CI: doc/model_records.md

`make BENCH CORNER=C` runs any bench (function noise ac loop gm slew thd iq offset mux irefoff
biasloop model)
at one corner through `signoff sim`; `make signoff` runs the whole sign-off; `.ci/run` is CI
(tests, then the sign-off, then it prints `signoff/pending`).

.ci/run on a clean clone with an empty HOME took 86 s on 8 cores on 2026-12-24 (tests 2 s,
sign-off 77 s); it ends SIGNOFF OPEN, the open items being those in signoff/pending.

## Documents

- `doc/design_review.rst`: the design review's findings R1 to R14, the run that shows each handled, status.
- `doc/design_review.rst`: the cases of the second review of the plan.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/model_records.md`: records on the model (make model-records), generated.
