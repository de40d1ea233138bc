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

## Pins

salvo (the top cell, `cells/salvo.sp`: salvo_port and its control logic salvo_ctrl on one vdd
and vss), ports in order `in0 in1 in2 in3 sel0 sel1 pd clk rst_n iref pad vdd vss`:

| Pin | Direction | Level | What it does |
|---|---|---|---|
| in0 in1 in2 in3 | analog in | 0 V to VDD | the four observed nodes: baseband I, baseband Q, RSSI, reference |
| sel1 sel0 | digital in | CMOS, 0 / VDD, synchronous to clk | select code 00..11 picks in0..in3; the logic moves the mux in three clock edges (en_mux low, then s1 s0, then en_mux high) |
| pd | digital in | CMOS, asynchronous | high: power-down with no clock edge: hold high (pad pulled low), mux open, bias and amplifier off; the transceiver's reference source turns off with the same pd. Falling: wake-up (en_amp, bias_ok, a count of 64 clocks, hold low, then the mux closes) |
| clk | digital in | CMOS, 50 MHz, edges of 0.5 ns | the logic's clock; it may be stopped while pd is high or once the logic has released the pad (its state is static) |
| rst_n | digital in | CMOS, asynchronous | low: the same safe state as pd, with no clock edge; released on clock edges |
| iref | current in | 10 uA into the pin (an nfet diode to vss) | the transceiver's reference current; absent, bias_ok stays low, the output stays off and the logic holds the pad |
| pad | analog out | 0 V to VDD | the bonded pad, 10 pF outside, through R_iso (about 0.2 kOhm) and the clamps |
| vdd vss | supply | 1.71 to 1.89 V | supply and ground of the port and the logic |

salvo_port (the port without its control logic), ports in order `in0 in1 in2 in3 s0 s1 en_mux
en_amp hold iref pad bias_ok vdd vss`:

| Pin | Direction | Level | What it does |
|---|---|---|---|
| in0 in1 in2 in3 | analog in | 0 V to VDD | the four observed nodes: baseband I, baseband Q, RSSI, reference |
| s1 s0 | digital in | CMOS, 0 / VDD | select code 00..11 picks in0..in3; changed only while en_mux is low |
| en_mux | digital in | CMOS | high lets the selected transmission gate close |
| en_amp | digital in | CMOS | high turns on the bias branches and the amplifier |
| hold | digital in | CMOS | high turns the output devices off and pulls the pad low (about 20 kOhm) |
| iref | current in | 10 uA into the pin (an nfet diode to vss) | the transceiver's reference current; absent, bias_ok stays low and the output stays off |
| pad | analog out | 0 V to VDD | the bonded pad, 10 pF outside, through R_iso (about 0.2 kOhm) and the clamps |
| bias_ok | digital out | CMOS | high while the bias block's mirrored current is above about half its value; it gates the output devices, and in salvo it is the logic's input |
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
| salvo_core (salvo_input, salvo_sum, salvo_output) | cells/salvo_core.sp and its three stages | layout/salvo_core.py (`make layout`), DRC clean in the kit's KLayout deck and Magic's full rules, LVS match | capacitance (Magic), simulated in every row whose bench holds the core | not built (Verilog-A, comes later) |
| salvo_port | cells/salvo_port.sp (a level above) | - | - | - |
| salvo_ctrl (control logic) | rtl/salvo_ctrl.sv; cells/salvo_ctrl.sp, the routed netlist in the kit's sky130_fd_sc_hd cells (generated) | the stock OpenROAD flow | - | - |
| salvo (port with control logic) | cells/salvo.sp (a level above salvo_port and salvo_ctrl) | - | - | - | - |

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

    make function     # the main job: the top cell salvo (port and logic) at typical, woken by pd,
                      # pad error for each select code
    make pd           # power-down and wake-up of salvo (CORNER=tt)
    make test         # the measurement code's tests (pytest, in build/venv from requirements.txt)
    make layout       # the drawn core, build/gds/salvo_core.gds (layout/salvo_core.py: Magic's
                      # kit device generators placed and strapped with klayout.db)
    make layout-png   # doc/salvo_core_layout.png from that GDS
    make core_loop    # the drawn core's loop bench on its extracted netlist (CORNER=tt)

`make BENCH CORNER=C` runs any bench (function noise ac loop gm slew thd iq offset mux irefoff
biasloop pd) at one corner through `signoff sim`; `make signoff` runs the whole sign-off;
`.ci/run` is CI (tests, then the sign-off, then it prints `signoff/pending`).

.ci/run on a clean clone with an empty HOME took 86 s on 8 cores on 2026-12-24 (tests 2 s,
sign-off 77 s); it ends SIGNOFF OPEN, the open items being those in signoff/pending.

## Documents

- `doc/design_review.rst`: the design review's findings R1 to R14, the run that shows each handled, status.
- `doc/design_review.rst`: the cases of the second review of the plan.
- `doc/failures.md`: each design failure met, with its cause and fix.
