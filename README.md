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
The control logic `salvo_ctrl` (`rtl/salvo_ctrl.sv`: reset and power-down without a clock edge,
the wake-up count after bias_ok, the three-edge select change) goes through the kit's stock
OpenROAD flow by `flow/run.sh`; its routed netlist, typed into the kit's hd cells, is
`cells/salvo_ctrl.sp` (ports `clk rst_n pd sel1 sel0 bias_ok en_amp en_mux hold s1 s0 vdd vss`).
The
behavioural model `model/salvo_buf.va` (Verilog-A, OpenVAF) stands in the core's place for
records too long for CI; the model bench (`measure/model_bench.py`) fits it at each corner from
that corner's transistor runs and compares its closed-loop bandwidth with the transistors'.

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
| salvo_core (salvo_input, salvo_sum, salvo_output) | cells/salvo_core.sp and its three stages | layout/salvo_core.py (`make layout`), drawn by signal flow, 23 617 um^2, DRC clean in the kit's KLayout deck and Magic's full rules, LVS match; straps in doc/straps.md | capacitance (Magic), simulated in every row whose bench holds the core | model/salvo_buf.va (Verilog-A, OpenVAF), fitted at each corner by the model bench; model/salvo_core_model.sp puts it in salvo_core's port list |
| salvo_port | cells/salvo_port.sp (a level above) | - | - | - |
| salvo_ctrl (control logic) | rtl/salvo_ctrl.sv (SystemVerilog) | placed and routed by the kit's stock OpenROAD flow, sky130hd (`flow/run.sh`; GDS in build/flow, not committed) | cells/salvo_ctrl.sp: the routed netlist as the kit's hd cells (flow/spice_netlist.py), no wire capacitance | the logic bench's reference model (benches/logic_tb.sv) |
| salvo (port with control logic) | cells/salvo.sp (a level above salvo_port and salvo_ctrl) | - | - | - |

![salvo_core layout](doc/salvo_core_layout.png)

The drawn core (doc/salvo_core_layout.png, made by `make layout-png`; 222.3 x 106.2 um,
23 617 um2, salvo_core.area_um2 of `signoff run signoff/salvo_core.toml`), drawn by signal flow
in two bands. Lower band, left to right: the P tail and PMOS 1:3 mirror with the P pair's
resistors over them, the P pair and Mrp in their forward-biased well, the bottom summing mirrors
under their cascodes with the FCS and class-AB devices and the clamp XMKB over them. Upper band:
the NMOS 1:3 mirror and N tail, the N pair's resistors, the N pair (one row A B B A) and Mrn in
an isolated p-well, the top summing cascodes under the top mirror. Right: the output nfet under
the output pfet on one wide out strap, the enable gates and nulling resistors beside the nfet,
the follower XMLR over the pfet with the clamp XMKT, the follower sinks and the follower XMLL
over it; the two Miller capacitors as 2 x 2 MIM arrays at the right edge.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds each row's least, typical and greatest
value over the corners with its run; the table below is its summary.

Figures from `signoff run signoff/salvo.toml` and `signoff run signoff/salvo_core.toml` of
2026-12-26, 00:21 to 00:47 UTC (the clean-clone CI run of commit a57910c), at the five locked
corners: tt; ss_cold ss 1.71 V -40 C; sf_cold sf 1.71 V -40 C; fs_hot fs 1.71 V 85 C; ff_hot ff
1.89 V 85 C, with 10 uA into iref (the benches' reference source, benches/iref_source.sp, fed
9.97 to 10.02 uA in the nominal runs and 9.92 to 10.07 uA in the mismatch samples; each bench
that feeds iref prints it as iref_ua). View: "extracted core" is salvo_core from its extracted layout with salvo_mux,
salvo_bias and salvo_pad from their schematics (signoff's status column says "met on the
schematic" for these rows because three of the four blocks are schematics); "stages" is the gm
bench, which holds the three stages' schematics. Every bench that holds the pad loads it with the
kit's analog pad cell and 10 pF. Mismatch rows take 10 fixed-seed samples (offset 30). The full
table, with each row's corner, is build/signoff/salvo/spec/table.md after a run.

iq counts the port's vdd pin and the 10 uA into iref, with the logic static (clock stopped). A
running clock adds the logic's own switching current on the same vdd: no row holds it with the
port awake; in power-down it is 14.0 to 20.0 uA at 50 MHz, 16.4 uA at tt (row pd_idd_clock). A
supply budget for salvo with its clock running takes iq and the logic's current together.

| Row | Limit | Worst (corner) | Range over the corners | View | Status |
|---|---|---|---|---|---|
| noise (CM 0.9 V, 10 kHz to 10 MHz) | <= 200 uVrms | 123.0 (fs_hot) | 84.0 to 123.0 | extracted core | met |
| noise_any_cm (CM 0.2, 1.6 V) | <= 200 uVrms | 132.7 (fs_hot, 1.6 V) | 81.0 to 132.7 | extracted core | met |
| noise_wide (10 kHz to 100 MHz) | <= 200 uVrms | 180.8 (ff_hot) | 124.4 to 180.8 | extracted core | met |
| spot_noise at 1 MHz (stretch) | <= 20 nV/rtHz | 42.3 (fs_hot) | 27.3 to 42.3 | extracted core | missed (stretch) |
| bandwidth | >= 5 MHz | 8.90 (fs_hot, 1.6 V) | 8.90 to 18.4 | extracted core | met |
| phase_margin | >= 50 deg | 66.4 (ff_hot, 0.2 V) | 66.4 to 77.5 | extracted core | met |
| gm_ratio | <= 1.6 | 1.446 (sf_cold) | 1.211 to 1.446 | stages | met |
| gm_ratio_mismatch (tt) | <= 1.6 | 1.385 | 1.320 to 1.385 | stages | met |
| branch_min | >= 25 % | 40.30 (ss_cold) | 40.30 to 64.4 | extracted core | met |
| rail_slew (0.5 V steps with 2 ns edges: 0.05 to 0.55 V, VDD-0.55 to VDD-0.05 V, VDD/2-0.25 to VDD/2+0.25 V; slope over 30-70 % of each step at the pad, each rail's edge over the same edge at mid-rail) | >= 1 | 1.026 (fs_hot) | 1.026 to 1.289 | extracted core | met |
| slew_ol_ratio (open loop, worse edge; stretch) | >= 1.5 | 1.219 (ff_hot) | 1.219 to 1.683 | extracted core | missed at ff_hot (stretch) |
| thd (1 Vpp, 100 kHz) | <= -55 dBc | -59.5 (ss_cold) | -65.0 to -59.5 | extracted core | met |
| thd_mismatch (tt) | <= -55 dBc | -60.5 | -64.7 to -60.5 | extracted core | met |
| iq (tt; vdd pin and the 10 uA into iref, logic static) | <= 500 uA | 487.9 | - | extracted core | met |
| iq_mismatch (tt; as iq) | <= 500 uA | 498.1 | 474.7 to 498.1 | extracted core | met |
| offset, 3 sigma, 30 samples (stretch) | within 10 mV | -14.4 / +12.0 | - | extracted core | missed (stretch) |
| function_tt | <= 3 mV | 0.448 | - | extracted core | met |
| function | <= 5 mV | 0.893 (ff_hot) | 0.264 to 0.893 | extracted core | met |
| mux_ron | <= 1500 ohm | 661.7 (ss_cold) | 129.8 to 661.7 | schematic | met |
| latch_recovery | <= 10 % | 2.99 (ff_hot) | 1.47 to 2.99 | extracted core | met |
| latch_recovery_mismatch (sf_cold) | <= 10 % | 1.75 | 1.42 to 1.75 | extracted core | met |
| branch_min_mismatch (sf_cold) | >= 25 % | 39.96 | 39.96 to 44.28 | extracted core | met |
| tail_max | <= 4.2 I_U | 4.072 (ff_hot) | 3.947 to 4.072 | stages | met |
| tail_min_rail (stretch) | >= 3.6 I_U | 3.533 (ff_hot) | 3.533 to 3.712 | stages | missed (stretch) |
| gm_flat_mid (stretch) | <= 1.12 | 1.327 (ss_cold) | 1.133 to 1.327 | stages | missed (stretch) |
| iq_output | 66.7 to 150 uA | 89.7 (ss_cold) | 89.7 to 127.6 | extracted core | met |
| iq_output_mismatch (tt) | 66.7 to 150 uA | 105.8 | 105.8 to 112.9 | extracted core | met |
| iref_absent_idd | <= 5 uA | 0.761 (ff_hot) | 0.039 to 0.761 | extracted core | met |
| iref_absent_ok | <= 0.1 V | 6.8e-5 (ff_hot) | - | extracted core | met |
| hold_pad (function bench through the logic) | <= 0.1 V | 1.6e-4 (sf_cold) | -4.8e-4 to 1.6e-4 | extracted core | met |
| bias_loop_overshoot | <= 23 % | 1.39 (ss_cold) | 0.13 to 1.39 | schematic (salvo_bias) | met |
| pd_idd (clock stopped, tt) | <= 1 uA | 0.042 | 0.014 to 0.600 (stretch row at every corner) | extracted core, logic as transistors | met |
| pd_idd_clock (50 MHz, stretch) | <= 1 uA | 20.0 (ff_hot) | 14.0 to 20.0 | extracted core, logic as transistors | missed (stretch) |
| pd_pad | <= 0.1 V | 0.053 (fs_hot) | 0.030 to 0.053 | extracted core, logic as transistors | met |
| wake_up (pd falling to pad within 1 %) | <= 10 us | 1.49 (fs_hot) | 1.47 to 1.49 | extracted core, logic as transistors | met |
| core_phase_margin (salvo_core.toml) | >= 50 deg | 66.5 (ff_hot) | 66.5 to 77.6 | extracted core | met |
| model_bandwidth | <= 15 % | 9.19 (ss_cold) | 6.08 to 9.19 | model against extracted core | met |
| logic_bench, logic_reset (RTL) | 0 failures, 0 unknown | 0, 0 | no corner | RTL (Icarus) | met |
| flow_setup, flow_hold (slow and fast, 5 % derate) | >= 0 ns | 12.30, 0.090 | no corner | routed netlist | met |
| flow_violations | 0 | 0 | no corner | routed netlist | met |
| flow_netlist, logic_gate_bench, logic_gate_reset | 0 | 0, 0, 0 | no corner | routed netlist | met |

Beside the rows (the same CI run): the supply current over the slow common-mode ramp peaks at
503.8 (sf_cold) to 616.2 uA (ff_hot), 562.8 uA at tt near 1.64 V (slew bench, idd_cm_max_ua; the
datasheet plots it at each corner), against iq 487.9 uA at 0.9 V.

salvo_core.toml: DRC (the kit's KLayout deck and Magic's full rules) zero errors, LVS match,
capacitance extracted, area 23 617 um^2, the layout fault caught: SIGNOFF PASS. salvo.toml: every
row met, the three planted faults caught, the stretch rows of signoff/pending printed as missed:
SIGNOFF PASS. Both from the one CI run named above.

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
    make crossings    # each block's shortest benches at the seven crossings of the ranges
                      # (crossings/salvo_crossings.toml, outside CI): doc/crossings.md;
                      # CROSS_JOBS runs at once (2 by default)
    make mismatch     # the gm ratio in 10 fixed-seed samples at each corner, the slew bench's
                      # sample rows at sf_cold: doc/mismatch.md; MISMATCH_JOBS runs at once
                      # (1 by default, two cores each)
    make logic        # the control logic in Icarus: self-checking bench and reset test (RTL)
    make flow         # the logic through the stock OpenROAD flow (sky130hd, slow and fast
                      # corners, 5 % derate): slacks, routing violations, the committed netlist
                      # against the flow's, the logic bench on the routed netlist (about 70 s)
    make ctrl_netlist # cells/salvo_ctrl.sp made again from a flow run
    make ctrl_spice   # cells/salvo_ctrl.sp in ngspice at tt (reset, wake-up, a select change,
                      # pd with the clock running and stopped); outside CI, no row yet
    make datasheet    # doc/datasheet.md and its plots from a whole sign-off run's records
                      # (build/signoff/salvo and build/signoff/salvo_core: run make signoff or
                      # .ci/run first); measure/datasheet.py runs no simulation, and fails if a
                      # record is missing

    make model        # the model bench at one corner (CORNER=tt): fit of model/salvo_buf.va from
                      # that corner's transistor runs, OpenVAF, closed-loop bandwidth against
                      # the transistors (row model_bandwidth); about a minute a corner
    make model-records  # records on the model at the five corners (gm flatness on a fine grid,
                      # THD against amplitude and frequency), outside CI: doc/model_records.md


`make logic` and `make flow` run the two command benches, which have no corners (Icarus; the flow
times the kit's slow and fast Liberty itself). `make BENCH CORNER=C` runs any bench (function
noise ac loop gm slew slew_ol thd iq offset mux irefoff biasloop model pd)
at one corner through `signoff sim`; `make signoff` runs the whole sign-off; `.ci/run` is CI
(tests, then the sign-off, then the datasheet from that run's records into build/datasheet/,
then the CI's work from the run folders: the sum of every run's length, deck written to last
file, and the longest run, by measure/ci_time.py, printed against the budget of 5 400 s summed
and 600 s for one run (a missing record fails; the seconds themselves gate nothing); then it
prints `signoff/pending`). Every bench that holds the pad loads it with the kit's
analog pad cell sky130_ef_io__analog_esd_pad and the 10 pF (benches/pad_load.sp).

.ci/run on a clean clone with an empty HOME took 1 546 s (25 min 46 s) on 8 cores on
2026-12-26, 00:21 to 00:47 UTC (commit a57910c), both configurations SIGNOFF PASS. Its 209 runs
summed to 10 334 s of one core, the longest the function bench at sf_cold, 719 s: over the
budget of 5 400 s summed (about 32 minutes of runs on a 2-core machine) and 600 s for one run,
which signoff/pending lists. This machine runs the same decks about 2.3 times slower per core
than the one of the earlier runs: the mux bench, whose deck holds no reference source, took 71 s
at tt alone against 30 s at ss_cold there (three runs sharing that machine), and the function
bench at tt alone took 314 s with the benches' reference source and 323 s with the former one
(doc/failures.md 112). The last clean-clone run, of commit 8c2d560 (the records of `make
crossings` and `make mismatch`, `make ctrl_wake` mended, words), took 1 358 s at 01:17 to 01:40
UTC on 2026-12-26, summed 8 708 s with the longest run 580 s (function at sf_cold), and printed
the same values.csv figures on both configurations, SIGNOFF PASS. .ci/run
prints the sum and the longest run from the run folders (measure/ci_time.py). doc/datasheet.md
is from the run of a57910c (`make datasheet DS_RUN=... DS_CORE_RUN=...` on its records).

## Documents

- [doc/datasheet.md](doc/datasheet.md): the datasheet (what SALVO is, pins, conditions and corners, each row's
  least, typical and greatest value with its limit, view and run, the model's parameters and the
  power-down figures at each corner, curves and layout), generated by `measure/datasheet.py`
  (`make datasheet`) from a sign-off run's records, with its plots `doc/datasheet_*.png`.
- `doc/design_review.rst`: the design review's findings (R1 to R14, the second review's two cases,
  F1 to F8 on the first circuit, G1 to G5 on the plan for the drawn core, H1 to H12 on the
  signed-off port, I1 on the reference current), the run that shows each handled, and its status.
- `doc/straps.md`: the drawn core's straps on the output current's path, each sized for a pad
  shorted to a rail (written by layout/salvo_core.py, `make layout`).
- `doc/crossings.md`, `doc/mismatch.md`: records of `make crossings` and `make mismatch`.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/model_records.md`: records on the model (make model-records), generated.
