Design review
=============

The plan of haclna was reviewed before any design work by reviewers who had
no part in it. They worked concrete cases through it by hand and with small
numerical models of its nodes. The table keeps each fault that they could
show, with its fix and the run that now covers it. Cases 9 to 13 came from a
second review, after the first circuit was built, of the RF devices and the
drawn core. Cases 14 and 15 came from a reading of the specification's
crossing corners. Cases 16 to 19 came from a third review, once the
specification was signed off, of the third gain range, the second band, the
CI budget and the layout script, and cases 20 to 23 from a review of that
signed-off landing. Cases 24 to 28 came from a fourth review, of the
extracted view that the rows were judged on, the compression and function
benches, and the CI budget.

Every row is now judged on the merged extracted view (case 24). The figures
in cases 6, 7, 9, 10, 12, 18, 20, 21 and 24 to 28 come from the ``signoff
run`` of both configurations on that view, made on 2026-12-24 with Lg
2.4 nH, Ls 0.8 nH and Lout 1.7 nH over the nine corners of the
configuration, unless a line names another run; case 16 names the CI run
that doc/ci_budget.rst records. The other cases keep the figures of the
runs they were first covered by, as the record of those runs: cases 1 to 5,
8, 14 and 15 the schematic of the first circuit on the plain MOS model, in
one ``signoff run signoff/haclna.toml`` over the four locked corners and
the four crossing corners of that time (tt_27C_1v2, ss_125C_0v9,
ss_m40C_0v9, ff_m40C_1v32, ss_125C_0v9_rbcs, ff_125C_0v9,
ff_m40C_1v32_rwcs, ss_m40C_1v32); cases 11 and 13 the finger-by-finger
extracted core in the ``signoff run`` of both configurations that
``.ci/run`` made on 2026-12-24, unless a line names a block bench on the
schematic; and cases 17, 19, 22 and 23 the finger-by-finger extracted core
in the ``signoff run signoff/haclna.toml`` of 2026-12-24 after the bias
rework, or the run that a line names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, with figure
   * - 1
     - Low range at every corner. mb_gate is held only by the inverter, so
       Mb's gate follows its source and the step falls to 2 to 5 dB.
     - high
     - 4.5 pF of MIM (XCmb) from mb_gate to vss at Mb, with small inverters.
     - ac bench, rows gain_step and gain_step_mismatch. The step is 5.01 to
       6.33 dB over every corner, and 5.30 to 6.19 dB over the 30 mismatch
       samples at tt_27C_1v2. Without XCmb the ac bench gives 3.43 to 4.07 dB
       over the same corners (one run outside CI). The planted fault
       no_mb_gate_bypass removes XCmb and must fail gain_step.
   * - 2
     - High range at tt_27C_1v2 and ss_125C_0v9. With too little gain ahead
       of M3, its channel noise and the output load push the noise figure to
       4.7 to 5.0 dB when hot.
     - high
     - No resistor at d2. The d2 tank and the capacitive tap of Cc2 and Ct
       put +9 to +12 dB ahead of M3.
     - noise bench, rows nf and nf_typical, with g3_db from the ac bench.
       The noise figure is 2.44 dB at tt_27C_1v2 (g3_db 11.5) and 3.39 dB at
       ss_125C_0v9 (g3_db 11.1). The worst is 3.44 dB at ff_125C_0v9
       (g3_db 8.9).
   * - 3
     - Both ss corners at 0.9 V. Node x sits at 0.19 to 0.28 V, and constant
       gm scales M3's overdrive by 0.65 and 1.4, so M3 can leave saturation
       and P1dB falls when cold.
     - high
     - M3 (300 um, 0.15 um) sized from the gm/ID tables at both slow corners
       first, with x at least 50 mV above its VDSsat.
     - ac bench prints vx, vdsat_m3 and x_margin. The margin is 150 mV at
       ss_m40C_0v9, 127 mV at ss_125C_0v9 and 407 mV at tt_27C_1v2. The
       p1db row is met at both -40 C corners (-12.9 dBm at ss_m40C_0v9,
       -16.5 dBm at ff_m40C_1v32) and everywhere else, worst -17.2 dBm.
   * - 4
     - tt_27C_1v2. Diode replicas at VDS = VGS copy 30 to 50 % too much
       current into M1 and M2, and the supply power reaches 13 to 16 mW.
     - high
     - Replica finger ratios set from simulated currents at each RF device's
       own VDS and source drop. The M2 replica sits on 300 Ohm of rppd that
       copies the 20 mV drop of Ldown.
     - power bench, row power, prints each RF device's current. At
       tt_27C_1v2 M1 draws 3.49 mA (budget 3.5), M2 2.05 mA (2.0) and M3
       3.10 mA (3.0). The supply power is 10.7 mW in the high range and
       10.9 mW in the low range.
   * - 5
     - tt_27C_1v2 at a detuned band edge. The two current divisions between
       M1 and M2 pass 0.64 to 0.69 of M1's current, not 0.8.
     - medium
     - Ldown of 2.9 nH keeps its tank ten times above 1/gm2 (40 Ohm), and
       Ccoup is 2.4 pF (12 Ohm).
     - ac bench, row gain, worst 22.5 dB at ss_m40C_0v9. The transfer from
       M1 to M2 is not printed yet, because ngspice gives no AC current of a
       PSP device. The input block bench prints the transconductance from
       the input to M2's drain instead (51 to 53 mS at tt_27C_1v2).
   * - 6
     - Every corner. Ld, L2 and Lout on one rail close a positive loop
       through the 1 Ohm rail and move the step by 1 to 3 dB.
     - medium
     - Separate rails vdd1 and vdd2, each fed through rppd (Rf1, Rf2) and
       held by 20 pF of MIM.
     - ac bench (gain_step) and stability bench, both with the 1 Ohm rail.
       Rollett k is at least 64.5 from 1 to 20 GHz in both ranges at every
       corner (ff_m40C_1v32), on the merged view. The loop gain through the
       supply is not printed.
   * - 7
     - Every corner. No row saw a range change, so a slow mb_gate would pass.
     - medium
     - The function bench runs tones in the high, low and high range, and
       takes gain_high_db 100 ns after the second toggle.
     - function bench, rows function_typical, function, function_step and
       function_high_change, on the merged view. The last tone gives
       27.54 dB at tt_27C_1v2 and at least 21.79 dB everywhere
       (ss_m40C_0v9), within 0.003 dB of the first high-range tone at every
       corner, and the step between the first high and the low tone is 5.73
       to 6.70 dB.
   * - 8
     - ss_125C_0v9. Mirror PMOS of 10 um length settle too slowly for a tone
       inside 600 ns.
     - medium
     - Mirror PMOS of L 2 um. The function bench lets the bias settle for
       2 us at a coarse step before its tones.
     - function and startup benches at every corner. The startup row is met
       everywhere (least 5.0 mA at ss_m40C_0v9). The bias block bench, with
       a 1 us ramp in a copy run outside CI, settled within 0.33 us.
   * - 9
     - ss_125C_0v9 and ff_125C_0v9, high range, extracted. On the RF model
       the noise figure rises towards 4.9 to 5.5 dB once gate capacitance and
       Cin's bottom plate are added.
     - high
     - Cin's top plate faces M1's gate. The d2 tank has a 1.62 nH coil and a
       smaller tap, so stage two's share of F - 1 fell. The rows of M1, M2
       and M3 cells were drawn, and the coils set on the extracted netlist.
     - noise bench, row nf, on the merged view. The worst is 4.09 dB at
       ss_125C_0v9 (target 4.5), against 3.97 dB on the finger-by-finger
       core before each drawn cell's gate lump was kept (case 26). The noise shares bench prints each block's
       share of F - 1 on the schematic. At ss_125C_0v9 and 5.7 GHz, with F - 1
       of 1.79, M1 takes 0.46, M3 0.26, M2 0.26, Lg 0.22, L2 0.19 and Ma 0.17.
       At ff_125C_0v9, with 1.77, M1 takes 0.43, M3 0.40, Lg 0.22 and M2 0.22.
   * - 10
     - ss_m40C_0v9 and ss_125C_0v9, gain step, extracted. Finger by finger
       the step falls towards 4.4 to 4.5 dB at the slow corners.
     - high
     - The M3 cells face the Ma and Mb column across one node x track. Ma
       and Mb alternate with a dummy at each end. Lout (2.2 nH) is centred on
       the extracted d3 tank.
     - ac bench, rows gain_step, gain_step_mismatch and
       gain_step_mismatch_corners, on the merged view. The step is 5.61 to
       6.72 dB over every corner, 6.23 to 6.62 dB over the 30 seeds at
       tt_27C_1v2, and 5.35 (ss_m40C_0v9) to 6.88 dB (ff_m40C_1v32) over the
       30 seeds at every corner.
   * - 11
     - Every corner once the core is drawn. Row benches probed inner devices
       and nets, which extraction renames, so ngspice stops.
     - high
     - Row benches read only the amplifier's ports and haclna_core's own
       nets. Node x, the gain to M3's gate and the branch currents moved to
       the block benches, which run on the schematic.
     - Every row bench on the extracted core gives its figures (ac, noise,
       stability, p1db, power, startup, function). The function bench reads
       27.7 dB in the high range at tt_27C_1v2 after the second toggle and at
       least 21.2 dB at every corner (ss_m40C_0v9), in the sign-off run of
       2026-12-24 before the CI budget cut its bursts.
   * - 12
     - Faults once the core is drawn. A fault that patches only spice/
       changes nothing that is simulated.
     - medium
     - no_mb_gate_bypass patches spice/lna_gain.spice and the layout script
       together, and its build remakes the GDS.
     - faults check of signoff/haclna.toml, which passes. Each circuit
       fault's build remakes the merged view from its own GDS. Without XCmb
       the step falls to 4.47 to 5.11 dB over the nine corners, so
       no_mb_gate_bypass fails gain_step at ss_m40C_0v9, and
       no_mb_gate_bypass_mismatch fails gain_step_mismatch_corners (39 of
       540 values under 4.5 dB, 4.34 dB at worst). The layout fault open_via
       fails LVS in signoff/haclna_core.toml.
   * - 13
     - The analog configuration had no locked limits of its own.
     - medium
     - signoff/haclna_core.limits.toml is a copy of the locked file, and
       signoff/haclna_core.toml includes it.
     - ``signoff run signoff/haclna_core.toml``: zero DRC markers, an LVS
       match, and core_gain met at the four corners.
   * - 14
     - The extracted layout never reaches the benches, so the binding rows
       are judged on the schematic alone, and the estimated wire loads would
       be counted twice once extraction is added.
     - high
     - haclna_core is drawn and extracted. The estimated wire loads left
       haclna_core, and every row of signoff/haclna.toml runs on the
       extracted core.
     - Every row bench on the extracted core, see cases 9 to 13.
   * - 15
     - ss_125C_0v9 with resistors at bcs. M3's overdrive rises by about
       1.25 against the wcs case and can push it into triode.
     - medium
     - The configuration holds every row at the corner ss_125C_0v9_rbcs as
       well. M3 needed no resizing.
     - ac and p1db rows at ss_125C_0v9_rbcs. The x margin is 97 mV, P1dB
       -16.5 dBm, gain 24.4 dB and the step 5.22 to 5.40 dB.
   * - 16
     - CI with every range and band at every corner comes to 160 to 230
       CPU-minutes, past CI's 120 minutes on 2 cores.
     - high
     - CI is planned as a table in doc/ci_budget.rst. Mismatch runs the ac
       steps and the power bench at tt_27C_1v2 only, and each transient was
       shortened against a slow reference run.
     - ``.ci/run`` prints each bench's seconds. Its run on a clean clone of
       commit 4b963d8 with an empty HOME, on 8 cores, took 24.6
       CPU-minutes and 6 min 18 s with two ranges on the merged view (case
       24), against 90.2 CPU-minutes and 14 min 33 s on the
       finger-by-finger core; an earlier run of the same circuit took 29.1
       CPU-minutes. With the third range, its run on a clean clone of
       commit d0bb2a0 took 39.1 CPU-minutes and 8 min 2 s on 8 cores, and
       the same cells at commit 688cd1d took 69.7 CPU-minutes and 14 min
       28 s on a slower machine of 8 cores, over the budget of 40. The
       second band is estimated to bring it to 65 to 70 CPU-minutes on the
       first machine and 120 to 125 on the second (doc/ci_budget.rst).
   * - 17
     - Band B through a shared output tank loads d3 to 20 to 99 Ohm or pulls
       band A to 4.1 GHz.
     - high
     - Band B is a path of its own with its own input and output.
     - Not built yet; it stands on ``signoff/pending`` as second_band.
   * - 18
     - ss, 0.9 V, -40 C with rppd and MIM at bcs. The operating point of
       the ac, noise and stability benches fails there.
     - high
     - The corner ss_m40C_0v9_pbcs holds every row. The start-up is now
       active-low, so the gmin stepping of the operating point no longer
       holds the core in a partly-on state, and MC1 sits on a shifted
       stack so that MN1, MN2, MC1 and MC2 keep at least 30 mV over VDSsat.
     - Every row at ss_m40C_0v9_pbcs, on the merged view: gain 21.16 dB
       (the least of the nine corners), step 5.81 to 5.93 dB, S11 -15.5 dB,
       noise figure 2.87 dB, k at least 110.9, start-up current 6.04 mA,
       P1dB -12.46 dBm. ``make op-sweep`` converges at 48 of 48 combinations
       (46 before). The bias block bench's least margin is 37 mV (MN2 at
       ff_125C_0v9), doc/crossings.rst.
   * - 19
     - A core placed on tracks typed for today's sizes must be redrawn by
       hand for the third range, and a count change fails LVS.
     - medium
     - haclna/layout/ draws one file a block, each handing the core its
       outline and port boxes. The split drew the same core (KLayout XOR
       empty on every layer).
     - The third range's column of 8, 9 and 20 cells is drawn by the same
       script on the core of 440 by 346 um, DRC clean with 148 devices and
       13 ports matched in LVS (``signoff run signoff/haclna_core.toml``,
       2026-12-25). Each circuit fault drops a device from the cell and the
       layout script in one patch, and in the faults check of the full run
       of 2026-12-25 each failed a row, not LVS: no_mb_gate_bypass
       gain_step_window (4.74 dB), no_mb2_gate_bypass gain_step2_window
       (4.52 dB), narrow_core_resistor model_nf. no_mb_gate_bypass_mismatch
       remade its view and passed LVS but no longer fails its row, and is a
       listed miss (doc/design_notes.rst, Third gain range).
   * - 20
     - The model's IIP3 was P1dB + 9.6 dB by construction and never
       compared with the transistors.
     - medium
     - The model's third-order term is fitted to a two-tone of the
       transistors in each range, and the row model_iip3_agreement holds
       them within 1 dB.
     - model bench at every corner, on the merged view: the transistors'
       low range reads -10.48 dBm at tt_27C_1v2 and -12.53 dBm at worst
       (ss_m40C_1v32), and the model agrees within 0.175 dB. The stretch row
       iip3 is unmet at 5 of 9 corners after three recorded attempts
       (doc/design_notes.rst, Low range IIP3).
   * - 21
     - The model's noise figure read 0.2 to 0.4 dB above the transistors'.
     - medium
     - Three white noise sources in the model, fitted over the band.
     - model bench, row model_nf_agreement: at most 0.025 dB apart
       (ss_m40C_0v9), on the merged view.
   * - 22
     - MC1 sat 28 mV inside triode at ff_125C_0v9, and the 30 seeds there
       were run on a mirror of 54 fingers, not the 48 drawn.
     - medium
     - The shifted cascode stack of case 18.
     - bias block bench, 30 seeds at ff_125C_0v9 on the core as drawn: copy
       currents within 7.1 % of nominal, least margins 31 mV (MN2) and
       41 mV (MN1), doc/crossings.rst.
   * - 23
     - Stale documents: case 11 of this table, the datasheet's noise plot at
       a corner that is not the worst, and a p1db plot from an older bench.
     - low
     - Case 11 updated. Each plot shows the typical corner and its figure's
       worst corner, and ``make plots`` was run again.
     - doc/datasheet.rst, plots from ``make plots`` of 2026-12-24.
   * - 24
     - Every transient at every corner. Magic returns 1,112 MOS instances,
       864 of them single fingers of the bias generator's DC devices, each a
       PSP evaluation at every time point, so the p1db bench took about
       180 s a corner and the third range and band B did not fit the CI
       budget.
     - high
     - ``make view`` writes a merged view from the netlist of ``signoff
       extract`` (``python3 -m haclna.view``): parallel DC fingers of one
       size on the same nets become one device, RF fingers are regrouped by
       drawn cell (case 26), resistors and capacitors pass through. Both
       configurations name it with ``extracted``, and each circuit fault
       remakes it from its own GDS.
     - Every row runs on the view (20 DC and 44 RF devices). Both views
       were run at tt_27C_1v2 and ss_125C_0v9 and the step over 30 seeds at
       tt_27C_1v2 on both (doc/design_notes.rst, Merged extracted view):
       the p1db bench took 63 s a corner on the view against 296 s on the
       fingers in that run, the ac bench 1.6 s against 19.5 s. LVS and pex
       of ``signoff run signoff/haclna_core.toml`` pass on the view. The
       faults check catches no_mb_gate_bypass on a remade view (case 12).
       tests/test_view.py holds the view's counts and sums on a small
       netlist, and its failures on a garbled line and on a finger count
       that the cells do not divide.
   * - 25
     - Compression transients at the cold corners stopped with 'Timestep
       too small' at node vdd, and a looser trtol that ran through read
       P1dB 1.7 dB high.
     - high
     - Compression transients keep the default trtol, and run with
       method=gear only where the trapezoidal run stops. Each change of the
       deck is checked once against a slow reference at one corner.
     - p1db row at every corner: on the merged view every corner ran
       through with the trapezoidal method at the default trtol, so no deck
       uses gear. A slow reference at tt_27C_1v2 (60-period steps at T/80)
       read -14.32 dBm against the row's -15.48 dBm (doc/design_notes.rst,
       P1dB reference read from unsettled steps). The lowest range's
       compression is not built yet (third_range on signoff/pending).
   * - 26
     - Every corner, noise figure and gain. The kit's RF model puts its
       40 Ohm gate lump on every extracted finger, so M1's 48 fingers read
       0.83 Ohm of gate resistance where its 8 drawn cells read 5 Ohm, and
       the noise figure read about 0.3 dB low.
     - medium
     - The view splits each RF device's fingers into as many instances as
       the schematic has on the same nets, each with the schematic's finger
       count; a count that the cells do not divide is an error. Lg, Ls and
       Lout were re-centred on the view (2.4, 0.8 and 1.7 nH).
     - noise and ac rows on the merged view. At tt_27C_1v2 the noise figure
       reads 2.75 dB against 2.70 dB on the fingers, and 4.09 against
       4.05 dB at ss_125C_0v9 (both with the new coils). Over the nine
       corners the gain is at least 21.16 dB, the step 5.61 to 6.72 dB and
       5.35 to 6.88 dB over 30 seeds at every corner, S11 at most -14.27 dB
       and the noise figure at most 4.09 dB. The three attempts of the
       re-centring are in doc/design_notes.rst (Match and step off centre
       on the merged view).
   * - 27
     - P1dB at every corner. The small-signal steps were still rising when
       read, so the reference read 0.2 to 0.6 dB under the ac gain at
       5.7 GHz and P1dB read high.
     - medium
     - The p1db deck runs a .ac at 5.7 GHz in the same run and takes the
       reference from it. A settling level at -40 dBm for 24 periods must
       read that ac gain within 0.2 dB, then ten 2 dB steps of 10 periods
       from -26 dBm, at a step limit of T/40.
     - p1db row at every corner: -15.48 dBm at tt_27C_1v2 and -16.83 dBm
       at worst (ff_125C_0v9), against the limit of -22 dBm. The settling
       level read -0.06 to +0.15 dB from the ac gain. The high range's
       bench p1db_high, run by no row, reads -18.50 dBm at tt_27C_1v2 and
       -20.49 dBm at ff_125C_0v9 (``signoff sim`` runs of 2026-12-24).
   * - 28
     - Whole-circuit function at ss_m40C_0v9. The bursts after a range
       change got fewer time points than the rest, the readings were -1.1
       to +0.66 dB from the ac gain, and no row held the step in the whole
       circuit.
     - low
     - Each burst runs on a fixed grid of breakpoints 3 ns / 516 apart
       (T/30.17), and the post script fails a burst whose longest step is
       over T/30. Rows of the project's own, function_step and
       function_high_change, hold the step to 4.5 to 7.5 dB and the two
       high bursts within 0.5 dB, at every corner.
     - function bench at every corner: step 5.73 to 6.70 dB, the two high
       bursts within 0.003 dB, and the bursts -0.20 to +0.07 dB from the
       ac gain. At ss_m40C_0v9 the last high burst reads 21.794 dB after
       two range changes against 21.797 dB with the pin held, so the
       0.84 dB gap did not come back on this core.
