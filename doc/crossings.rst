Crossing corners
================

The specification's ranges cross in corners that the four locked corners do
not reach: slow and cold at the high supply, fast and hot at the low supply,
and the passives against the transistors both ways. The configuration holds
every row at these five corners too. You can run each block's own bench
there, on the schematic and outside CI, with ``make crossings``, which writes
``build/crossings.log``.

The figures below come from that target, run on 2026-12-24 on the tree that
judges every row on the extracted core. Each figure is from the schematic of
its block. The coils are set for the extracted core, so the schematic's tanks
sit slightly off their extracted centres. Every bench ran, and none failed.

.. list-table::
   :header-rows: 1

   * - Corner
     - ss_m40C_1v32
     - ff_125C_0v9
     - ss_125C_0v9_rbcs
     - ff_m40C_1v32_rwcs
     - ss_m40C_0v9_pbcs
   * - Process, supply, temperature, resistors, capacitors
     - ss, 1.32 V, -40 C, wcs, wcs
     - ff, 0.9 V, 125 C, bcs, bcs
     - ss, 0.9 V, 125 C, bcs, wcs
     - ff, 1.32 V, -40 C, wcs, wcs
     - ss, 0.9 V, -40 C, bcs, bcs
   * - Bias block, supply current of the copies (mA)
     - 6.52
     - 11.59
     - 9.72
     - 7.96
     - 6.01
   * - Bias block, MN1, MN2, MC1 and MC2 above VDSsat (mV)
     - 120, 100, 299, 510
     - 53, 37, 48, 123
     - 89, 60, 146, 34
     - 94, 79, 201, 597
     - 115, 83, 302, 99
   * - Bias block, least margin of any core or mirror device (mV)
     - 100
     - 37 (MN2)
     - 34 (MC2)
     - 79
     - 83
   * - Bias block, settling after the ramp (us), start-up share (%)
     - 0, 0.23
     - 0, 0.05
     - 0, 0.02
     - 0, 0.40
     - 0, 0.01
   * - Bias block, node x above M3's VDSsat (mV)
     - 519
     - 163
     - 108
     - 575
     - 143
   * - Gain block, node x above M3's VDSsat (mV), at the gm of the typical
       corner and at 1.25 times it
     - 528, 493
     - 212, 167
     - 119, 69
     - 612, 578
     - 132, 95
   * - Gain block, node x above M3's VDSsat with vb3 from the bias generator
       (mV), M3's current (mA)
     - 545, 2.13
     - 202, 3.94
     - 139, 3.08
     - 608, 2.74
     - 163, 1.79
   * - Gain block, d2 tank centre (GHz)
     - 5.52
     - 5.86
     - 5.53
     - 5.51
     - 5.86
   * - Gain block, gain to M3's gate, least over the band (dB)
     - 14.6
     - 14.9
     - 14.7
     - 14.3
     - 14.9
   * - Gain block, step (dB)
     - 5.65 to 5.76
     - 5.73 to 6.24
     - 5.46 to 5.57
     - 5.73 to 5.83
     - 5.54 to 5.87
   * - Input block, S11 (dB), noise figure of stage one (dB)
     - -22.6, 2.42
     - -9.7, 2.77
     - -14.7, 3.19
     - -10.9, 1.87
     - -26.1, 2.72

The input block holds vb1 and vb2 at their typical values, so its currents
and match at these corners show the stage alone, not the biased amplifier.
The S11 of -9.7 dB at ff_125C_0v9 is of that fixed bias. The ac row, which
runs the biased amplifier on the extracted core, holds S11 there.

The bias block's node x carries the rails, the coil losses and the bias
generator's own vb3, so it is the figure to hold against the 50 mV that M3
needs. The gain block's first two figures set M3's gm by search and show the
headroom at a fixed gm.

At ff_125C_0v9 nbias is 0.29 V, less than the VDSsat of MC1 and MN1 (159 and
165 mV, both in weak inversion) together. MC1 is a diode at stack_top, which
the shift string holds 135 mV above nbias there, so MN1 keeps 53 mV and MC1
48 mV. In a bias block run of 30 seeds at that corner on the core as drawn
(48 core fingers), made outside CI, the copy currents stayed within 4.9 %
(M1, 4.11 to 4.53 mA), 4.2 % (M2, 2.40 to 2.60 mA) and 7.1 % (M3, 3.65 to
4.07 mA) of their nominal 4.32, 2.49 and 3.80 mA, with sigmas of 2.3, 2.1 and
2.6 %. The least margins over the seeds were 41 mV (MN1), 31 mV (MN2), 44 mV
(MC1) and 115 mV (MC2), and node x kept 151 mV.

Bias headroom at every corner
-----------------------------

The bias block bench prints each margin of the core. These come from one run
of it on the schematic at the nine corners of the configuration
(``signoff sim signoff/haclna.toml bias_block --schematic``).

.. list-table::
   :header-rows: 1

   * - Corner
     - MN1 (mV)
     - MN2 (mV)
     - MC1 (mV)
     - MC2 (mV)
     - Node x (mV)
   * - tt_27C_1v2
     - 96
     - 77
     - 189
     - 393
     - 416
   * - ss_125C_0v9
     - 87
     - 60
     - 137
     - 53
     - 133
   * - ss_m40C_0v9
     - 114
     - 83
     - 297
     - 112
     - 163
   * - ff_m40C_1v32
     - 95
     - 80
     - 207
     - 583
     - 553
   * - ss_125C_0v9_rbcs
     - 89
     - 60
     - 146
     - 34
     - 108
   * - ff_125C_0v9
     - 53
     - 37
     - 48
     - 123
     - 163
   * - ff_m40C_1v32_rwcs
     - 94
     - 79
     - 201
     - 597
     - 575
   * - ss_m40C_0v9_pbcs
     - 115
     - 83
     - 302
     - 99
     - 143
   * - ss_m40C_1v32
     - 120
     - 100
     - 299
     - 510
     - 519

Operating point over process, supply, temperature and passives
---------------------------------------------------------------

``make op-sweep`` extracts the drawn core and takes its operating point in
the ac bench's circuit, high range, at every combination of process (tt,
ss, ff), supply (0.9, 1.32 V), temperature (-40, 125 C) and resistor and
capacitor corner (bcs, wcs), one ngspice run each. It prints how each
operating point was reached (the direct solution, gmin stepping or source
stepping) or that it failed, and the supply current. ngspice's transient
operating point is switched off in these runs, so a failure reads as one.

It ran on 2026-12-24 on the drawn core of this tree in 2 min 19 s with
``OP_JOBS=2`` and printed 48 of 48 combinations converged, 16 by the direct
solution and 32 by gmin stepping. Both capacitor corners gave the same path
and current in every case, so the table gives each pair once.

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature
     - Resistors bcs: path, supply current (mA)
     - Resistors wcs: path, supply current (mA)
   * - tt, 0.9 V, -40 C
     - direct, 6.844
     - gmin, 5.717
   * - tt, 0.9 V, 125 C
     - direct, 10.784
     - direct, 9.137
   * - tt, 1.32 V, -40 C
     - gmin, 8.757
     - gmin, 7.388
   * - tt, 1.32 V, 125 C
     - gmin, 13.377
     - gmin, 11.424
   * - ss, 0.9 V, -40 C
     - gmin, 6.013
     - direct, 4.991
   * - ss, 0.9 V, 125 C
     - direct, 9.719
     - direct, 8.194
   * - ss, 1.32 V, -40 C
     - gmin, 7.775
     - gmin, 6.518
   * - ss, 1.32 V, 125 C
     - gmin, 12.178
     - gmin, 10.350
   * - ff, 0.9 V, -40 C
     - gmin, 7.452
     - gmin, 6.252
   * - ff, 0.9 V, 125 C
     - gmin, 11.589
     - direct, 9.850
   * - ff, 1.32 V, -40 C
     - gmin, 9.399
     - gmin, 7.961
   * - ff, 1.32 V, 125 C
     - direct, 14.189
     - gmin, 12.152

The same sweep on the core drawn before the start-up was made active low
converged at 46 of the 48 combinations. Both capacitor corners of ss, 0.9 V,
-40 C with the resistors at bcs failed in dynamic gmin, true gmin and source
stepping (see the design notes, section Bias generator).
