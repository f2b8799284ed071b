# haclna

haclna is a 5.7 GHz variable-gain low-noise amplifier for the receive front end of an industrial wireless-link chip, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). It runs from a 1.2 V rail that may sag to 0.9 V, from -40 to 125 C, and has two gain ranges 6 dB apart, selected by the `low_range` pin.

The input stage is a decoupled cascode (the capacitively coupled resonator). The inductively degenerated input device M1 carries its DC in its own drain tank, and the coupling capacitor Ccoup passes its signal current into the source of the common-gate device M2, whose DC runs in a separate path through L2 and Ldown. Each device therefore sees nearly the whole rail. A current-steering gain stage follows: M3 drives the equal-width pair Ma and Mb, and asserting `low_range` turns Mb on so that half of the signal current goes to the rail. A constant-gm bias with start-up feeds both stages. The six coils are lumped models with a Q of 10 and lie outside the core.

```
 rfin ─ Lg ─[g1]─ Cin ─ M1 ─[s1]─ Ls ─ vss          vdd ─ Rf1 ─ vdd1     vdd ─ Rf2 ─ vdd2
                        │ d1 ─ Ld ─ vdd1
                        └ Ccoup ─ M2 source ─[s2]─ Ldown ─ vss
                                  M2 drain ─[d2]─ L2 ─ vdd1
                                  └ Cc2 ─ M3 gate (Ct, Rb3 from vb3)
                                          M3 drain x ─ Ma ─[d3]─ Lout, Rl ─ vdd2
                                                     └ Mb ─ vdd2 (gate mb_gate, 4.5 pF)
                                                 d3 ─ Cout ─ rfout ─ mixer (200 fF || 1 kOhm)
 low_range ─ lna_range ─ mb_gate            lna_bias ─ vb1, vb2, vb3
```

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 Ohm, AC coupled |
| rfout | output | RF output to the mixer, AC coupled |
| low_range | input | high selects the low gain range (6 dB less) |
| vdd | supply | 0.9 to 1.32 V |
| vss | supply | ground |

## Results

Every figure below is from the schematic, simulated by `signoff run signoff/haclna.toml` on this tree (rows in `build/signoff/haclna/spec/table.md`). The worst case is taken over the four locked corners and the four crossing corners of the configuration, and the gain step with mismatch over 30 fixed seeds at tt_27C_1v2. The core is not drawn yet, so no figure comes from an extracted layout, and the model rows are not measured.

| Row | Limit | tt_27C_1v2 | Worst | Where | From |
|---|---|---|---|---|---|
| Gain, high range (dB) | at least 10 | 26.8 | 22.5 | ss_m40C_0v9 | schematic |
| Gain step (dB) | 4.5 to 7.5 | 5.57 to 6.01 | 5.01 | ss_m40C_0v9 | schematic |
| Gain step with mismatch (dB) | 4.5 to 7.5 | 5.30 to 6.19 | 5.30 | tt_27C_1v2, sample 12 | schematic |
| Noise figure, high range (dB) | at most 5.0 | 2.44 | 3.44 | ff_125C_0v9 | schematic |
| S11, both ranges (dB) | at most -8 | -18.1 | -14.6 | ss_m40C_0v9 | schematic |
| Input P1dB, low range (dBm) | at least -22 | -16.7 | -17.2 | ff_m40C_1v32_rwcs | schematic |
| Supply power, both ranges (mW) | at most 14 | 10.7 to 10.9 | 10.9 | tt_27C_1v2 (its only corner) | schematic |
| Rollett k, 1 to 20 GHz | above 1 | 204 | 128 | ff_125C_0v9 | schematic |
| Supply current after start-up (mA) | at least 2 | 8.94 | 5.04 | ss_m40C_0v9 | schematic |
| Whole-circuit gain in a transient (dB) | at least 10 | 27.8 | 23.0 | ss_m40C_0v9 | schematic |
| Model against transistors (dB) | at most 1 | not measured | | | model, not built |
| IIP3, low range, stretch (dBm) | at least -10 | not measured | | | model, not built |
| Noise figure at typical, stretch (dB) | at most 3.5 | 2.44 | | | schematic |

Open items are listed in `signoff/pending`, which CI prints.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Python 3 and the sign-off command `signoff`, which judges every row against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

On a fresh machine, run the sign-off (the main job) with

    python3 -m pip install -r requirements.txt && make signoff

and the tests of the measurement code with

    python3 -m pytest -v tests

`bash .ci/run` does both after installing every package it uses, as CI does.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file: coil, lna_input, lna_gain, lna_bias, lna_range, haclna_core, haclna |
| benches/ | ngspice decks of the rows (ac, noise, stability, p1db, power, startup, function) and the block benches used for sizing |
| haclna/ | gm/ID tables (`make gmid`, written to build/gmid), measurement code, post scripts of the benches |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, their decks in tests/cases, planted faults in tests/faults |
| doc/ | design review table and design notes |
