# haclna

haclna is a 5.7 GHz variable-gain low-noise amplifier for the receive front end of an industrial wireless-link chip, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). It runs from a 1.2 V rail that may sag to 0.9 V, from -40 to 125 C, and has three gain ranges about 6 dB apart, selected by the `low_range` and `lowest_range` pins.

The input stage is a decoupled cascode (the capacitively coupled resonator). The inductively degenerated input device M1 carries its DC in its own drain tank, and the coupling capacitor Ccoup passes its signal current into the source of the common-gate device M2, whose DC runs in a separate path through L2 and Ldown. Each device therefore sees nearly the whole rail. A current-steering gain stage follows: M3 drives three groups of equal RF cells on one node x, Ma (8 cells) into the output tank and Mb1 (9 cells) and Mb2 (20 cells) into the rail. Asserting `low_range` turns Mb1 on, so that Ma keeps about 0.38 of M3's signal current, and asserting `lowest_range` turns Mb1 and Mb2 on, so that Ma keeps about 0.19. A constant-gm bias with start-up feeds both stages. The six coils are lumped models with a Q of 10 and lie outside the core.

```
 rfin ─ Lg ─[g1]─ Cin ─ M1 ─[s1]─ Ls ─ vss          vdd ─ Rf1 ─ vdd1     vdd ─ Rf2 ─ vdd2
                        │ d1 ─ Ld ─ vdd1
                        └ Ccoup ─ M2 source ─[s2]─ Ldown ─ vss
                                  M2 drain ─[d2]─ L2 ─ vdd1
                                  └ Cc2 ─ M3 gate (Ct, Rb3 from vb3)
                                          M3 drain x ─ Ma ─[d3]─ Lout, Rl ─ vdd2
                                                     ├ Mb1 ─ vdd2 (gate mb1_gate, Cmb1 to vss)
                                                     └ Mb2 ─ vdd2 (gate mb2_gate, Cmb2a, Cmb2b to vdd2)
                                                 d3 ─ Cout ─ rfout ─ mixer (200 fF || 1 kOhm)
 low_range, lowest_range ─ lna_range ─ mb1_gate, mb2_gate      lna_bias ─ vb1, vb2, vb3
```

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 Ohm, AC coupled |
| rfout | output | RF output to the mixer, AC coupled |
| low_range | input | high selects the low gain range (about 6 dB less) |
| lowest_range | input | high selects the lowest gain range (about 12 dB less), whatever low_range is |
| vdd | supply | 0.9 to 1.32 V |
| vss | supply | ground |

The range decoder (`lna_range`) drives mb1_gate with low_range OR lowest_range and mb2_gate with lowest_range. The shares come from the gain block bench on the schematic and the gains (least over the band) from the ac bench on the merged view, both at tt_27C_1v2 in the runs of 2026-12-25.

| low_range | lowest_range | Range | Steering cells on | Ma's share of M3's current | Gain (dB) |
|---|---|---|---|---|---|
| low | low | high | Ma | 0.73 | 24.95 |
| high | low | low | Ma, Mb1 | 0.38 | 18.63 |
| either | high | lowest | Ma, Mb1, Mb2 | 0.19 | 12.48 |

## Results

Every row is judged on the merged extracted view of the core: `make view` extracts the drawn haclna_core with Magic (capacitance only) through `signoff extract`, merges the parallel fingers of each DC device and regroups the RF fingers by drawn cell, so that each cell keeps the gate resistance of the kit's RF model (`python3 -m haclna.view`). `signoff/haclna.toml` simulates that view with the six coils as lumped SPICE models off the core. The model rows come from the Verilog-A model, fitted at each corner to the same view by the model bench. The figures below come from the `signoff run signoff/haclna.toml` on the merged view made on 2026-12-25 on this tree (rows in `build/signoff/haclna/spec/table.md`; the CI run of doc/ci_budget.rst gave the same table), and the analog configuration's row from `signoff run signoff/haclna_core.toml` on the same drawn core. The worst case is taken over the four locked corners and the five crossing corners of the configuration, and the rows with mismatch over 30 fixed seeds. The [datasheet](doc/datasheet.rst) gives every row with its curves, the supply current of each range at every corner, the output interface, and P1dB and IIP3 of every range.

| Row | Limit | tt_27C_1v2 | Worst | Where | From |
|---|---|---|---|---|---|
| Gain, high range (dB) | at least 10 | 24.95 | 18.71 | ss_m40C_0v9_pbcs | merged view |
| Gain, high range, analog configuration (dB) | at least 10 | 24.95 | 19.57 | ss_m40C_0v9 (its four corners) | merged view |
| Gain step, high to low range (dB) | 4.5 to 7.5 | 6.28 to 6.32 | 5.39 to 6.77 | ss_m40C_0v9, ff_m40C_1v32 | merged view |
| Gain step with mismatch (dB) | 4.5 to 7.5 | 6.09 to 6.58 over 30 seeds | 6.09 to 6.58 | tt_27C_1v2 | merged view |
| Gain step with mismatch, every corner, own row (dB) | 4.5 to 7.5 | 6.09 to 6.58 over 30 seeds | 5.18 to 7.03 | ss_m40C_0v9 sample 20, ff_m40C_1v32 sample 9 | merged view |
| Second gain step, low to lowest range, own row (dB) | 4.5 to 7.5 | 6.01 to 6.15 | 5.60 to 6.47 | ss_m40C_0v9, ff_m40C_1v32 | merged view |
| Second gain step with mismatch, every corner, own row (dB) | 4.5 to 7.5 | 5.90 to 6.29 over 30 seeds | 5.44 to 6.60 | ss_m40C_0v9 sample 20, ff_m40C_1v32 sample 13 | merged view |
| Both steps in the design window, own rows (dB) | 5.0 to 7.0 | as above | 5.39 to 6.77 | ss_m40C_0v9, ff_m40C_1v32 | merged view |
| Noise figure, high range (dB) | at most 5.0 | 2.96 | 4.38 | ss_125C_0v9 | merged view |
| S11, every range (dB) | at most -8 | -14.5 to -14.2 | -14.0 | ss_m40C_0v9 | merged view |
| Input P1dB, low range (dBm) | at least -22 | -12.96 | -15.02 | ff_125C_0v9 | merged view |
| Input P1dB, lowest range, own row (dBm) | at least -22 | -8.65 | -13.07 | ss_125C_0v9_rbcs | merged view |
| Supply power, every range (mW) | at most 14 | 11.07 to 11.29 | 11.29 | tt_27C_1v2 | merged view |
| Supply power with mismatch (mW) | at most 14 | 9.83 to 11.94 over 30 seeds | 11.94 | tt_27C_1v2, sample 9 | merged view |
| Rollett k, every range, 1 to 20 GHz | above 1 | 93.5 to 742 | 70.9 | ff_m40C_1v32 | merged view |
| Supply current after start-up (mA) | at least 2 | 9.22 | 5.01 | ss_m40C_0v9 | merged view |
| Whole-circuit gain in a transient, typical (dB) | at least 10 | 26.22 | 26.22 | tt_27C_1v2 | merged view |
| Whole-circuit gain in a transient (dB) | at least 10 | 26.22 | 20.03 | ss_m40C_0v9 | merged view |
| Whole-circuit gain step in a transient, own row (dB) | 4.5 to 7.5 | 6.31 | 5.36 to 6.73 | ss_m40C_0v9, ff_m40C_1v32 | merged view |
| Whole-circuit second gain step in a transient, own row (dB) | 4.5 to 7.5 | 6.10 | 5.64 to 6.45 | ss_m40C_0v9, ff_m40C_1v32 | merged view |
| Whole-circuit change of the high-range gain across the range changes, own row (dB) | at most 0.5 | 0.007 | 0.013 | ss_m40C_1v32 | merged view |
| Model against transistors, gain at 5.7 GHz, each range (dB) | at most 1 | 0.033 to 0.050 | 0.068 | ff_m40C_1v32_rwcs | model against merged view |
| Model against transistors, two-tone IIP3, each range (dB) | at most 1.0 | 0.016 to 0.028 | 0.140 | ff_m40C_1v32 | model against merged view |
| Model against transistors, noise figure over the band, each range (dB) | at most 0.2 | 0.0002 to 0.010 | 0.137 | ss_125C_0v9 | model against merged view |
| IIP3, low range, stretch (dBm) | at least -10 | -13.12 (unmet) | -15.98 | ss_m40C_1v32 | model |
| Noise figure at typical, stretch (dB) | at most 3.5 | 2.96 | 2.96 | tt_27C_1v2 | merged view |
| Model gain, high range (dB) | at least 10 | 25.03 | 18.82 | ss_m40C_0v9_pbcs | model |
| Model noise figure, high range, slow corners at 125 C (dB) | at most 5.0 | | 4.37 | ss_125C_0v9 | model |

The stretch row for IIP3 is met at ff_125C_0v9 alone. The transistors' own two-tone reads -13.15 dBm at tt_27C_1v2 and -15.87 dBm at ss_m40C_1v32 in the low range, against -10.48 and -12.53 dBm with two ranges. M3 and node x make the third-order products, and three attempts to raise the intercept each cost the binding rows margin (doc/design_notes.rst, Low range IIP3). Two figures that the design aims for beyond the specification's limits are unmet and stand in `signoff/pending`: the first step over 30 seeds reaches 7.03 dB at ff_m40C_1v32 against a window of 5.0 to 7.0 dB (doc/design_notes.rst, Third gain range).

The drawn core passes the kit's KLayout DRC deck with zero markers and matches its schematic in the sign-off's LVS. The project's own rule script (`make rules`) finds no violation of LU.b (farthest N+ part 5.8 um from a substrate tie) or of the wide-line spacing rules. Each circuit fault runs on a view remade from its own patched layout. no_mb_gate_bypass moves the first step out of the design window (4.74 dB at ss_m40C_0v9), no_mb2_gate_bypass moves the second step out of it (4.52 dB at ss_125C_0v9_rbcs), narrow_core_resistor raises the model's noise figure over its row, and open_via fails LVS. The two bypass faults leave both steps inside the specification's limits at every corner, so they are caught by the design windows. no_mb_gate_bypass_mismatch plants the first of them against the step over 30 seeds and is no longer caught there (4.52 dB at worst, ss_m40C_0v9 sample 21), so it is a listed miss. Open items are listed in `signoff/pending`, which CI prints: the second band of the specification's later work is not built yet, the IIP3 stretch row and the step's window over mismatch are unmet, and no_mb_gate_bypass_mismatch is a listed miss.

![Drawn haclna_core, 440 by 346 um](doc/layout.png)

The core is 440 by 346 um. The input stage sits on the west edge with M1's source track under the s1 port, the cascode row in the north-west, and the bias generator in the south-west. The gain stage stands on the east edge: Ma, Mb1 and Mb2 (8, 9 and 20 cells) are interleaved in one column with a dummy at each end, and every group's centroid is at the column's centre. The M3 cells face its middle across the node x track. The range decoder, the Mb gate bypasses and Cout sit in a lane east of the column's tracks. The 20 pF of MIM decoupling on vdd1 and vdd2 forms the rails.

## Behavioural model

`model/haclna.va` is a Verilog-A model with the pins of haclna, compiled by OpenVAF (`make model`). For each range it carries the input impedance, the gain with its resonances, three white noise sources (at the input, in the interstage tank and at the output) and a third-order term. The model bench (`python3 -m haclna.model.bench`, run by signoff at every corner) fits it to ac and noise sweeps of the merged view and to a two-tone of each range (5.6 and 5.7 GHz at -40 dBm a tone), and writes the fitted card into its run folder. It prints the transistors' two-tone IIP3 beside the model's, and the greatest difference of the noise figures over the band. It takes 16 to 19 s of ngspice a corner on the merged view with three ranges (full run of 2026-12-25). The speed bench (`signoff sim signoff/haclna.toml speed --corner tt_27C_1v2`, run by no row) runs the same low-range two-tone on both: two runs on 2026-12-25 took 3.82 and 3.88 CPU seconds on the merged view's transistors and 0.24 and 0.20 s on the model, a ratio of 16 to 19.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, OpenVAF, Python 3 and the sign-off command `signoff`, which judges every row against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

On a fresh machine, run the sign-off (the main job) with

    python3 -m pip install -r requirements.txt && make signoff

which builds the gm/ID tables, the drawn core (`make layout`, about 10 s), the merged view (`make view`) and the compiled model (`make model`), and runs both configurations, `signoff/haclna.toml` (every row on the merged view, and the model) and `signoff/haclna_core.toml` (DRC, LVS and the core's own gain row). The whole CI run is planned to stay under 100 CPU-minutes with every range and band in, which doc/ci_budget.rst breaks down by bench; its last run on a clean clone (2026-12-25, commit 688cd1d) took 69.7 CPU-minutes and 14 min 28 s on 8 cores with three ranges, over the budget of 40 CPU-minutes and 10 minutes that the same cells met at 39.1 CPU-minutes and 8 min 2 s on a faster machine (listed in signoff/pending), and `.ci/run` prints each bench's seconds and its own CPU time. Outside CI, `make crossings` runs the block benches on the schematic at the five crossing corners (doc/crossings.rst), `make op-sweep` takes the operating point of the extracted core at the 48 combinations of process, supply, temperature and passives (about 2.5 minutes with `OP_JOBS=2`, recorded in doc/crossings.rst), `make plots` redraws the datasheet's curves from runs on the merged view (about 2 minutes), and `make touchstone` writes the S-parameters of each of the three ranges at each corner into build/touchstone/.

and the tests of the measurement code with

    python3 -m pytest -v tests

`bash .ci/run` does both after installing every package it uses, as CI does.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file: coil, lna_input, lna_gain, lna_bias, lna_range, haclna_core, haclna |
| model/ | the Verilog-A model, haclna.va |
| benches/ | ngspice decks of the rows (ac, noise, stability, p1db, power, startup, function), the high range's compression (p1db_high), the curves and sparams decks of the plots and Touchstone files, and the block benches used for sizing |
| haclna/ | gm/ID tables (`make gmid`, written to build/gmid), measurement code, post scripts of the benches, the model's fit and bench (haclna/model), the layout script (haclna/layout, one file a block with the shared drawing parts in parts.py and the floorplan in core.py, and pcells.py, `make layout`), the merged extracted view (view.py, `make view`), its plot (layoutplot.py, `make layout-plot`), the rule script (rules.py, `make rules`), the plots (plots.py), the Touchstone writer (touchstone.py), the operating-point sweep (opsweep.py, `make op-sweep`) and the bench time report (budget.py) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, their decks in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, the crossings record, the CI budget, the curves and the layout plot |
