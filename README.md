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

RESULTS_TABLE

## Sign-off

The project's sign-off tool is `signoff` (installed on the machine; `signoff help`). CI runs
`signoff run` whole on each configuration in `signoff/` (now `signoff/salvo.toml`, kind models,
which includes the locked limits `signoff/salvo.limits.toml`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the one list of what is not met or not built yet, each row with its reason.

## Commands

    make function     # the main job: the whole port at typical, pad error for each select code
    make test         # the measurement code's tests (pytest, in build/venv from requirements.txt)

`make BENCH CORNER=C` runs any bench (function noise ac loop gm slew thd iq offset mux irefoff)
at one corner through `signoff sim`; `make signoff` runs the whole sign-off; `.ci/run` is CI
(tests, then the sign-off, then it prints `signoff/pending`).

CI_TIME

## Documents

- `docs/review.md`: the design review's findings R1 to R14, the run that shows each handled, status.
- `doc/design_review.rst`: the cases of the second review of the plan.
- `docs/failures.md`: each design failure met, with its cause and fix.
