Crossing corners
================

The specification's ranges cross in corners that the four locked corners do
not reach: slow and cold at the high supply, fast and hot at the low supply,
and the passives against the transistors both ways. The configuration holds
every row at these four corners too. You can run each block's own bench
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
   * - Process, supply, temperature, resistors, capacitors
     - ss, 1.32 V, -40 C, wcs, wcs
     - ff, 0.9 V, 125 C, bcs, bcs
     - ss, 0.9 V, 125 C, bcs, wcs
     - ff, 1.32 V, -40 C, wcs, wcs
   * - Bias block, supply current of the copies (mA)
     - 6.57
     - 11.59
     - 9.79
     - 7.96
   * - Bias block, MN2 and MC2 above VDSsat (mV)
     - 87, 519
     - 38, 115
     - 54, 32
     - 70, 601
   * - Bias block, least margin of any core or mirror device (mV)
     - 61
     - -28 (MC1)
     - 25 (MN1)
     - 40
   * - Bias block, settling after the ramp (us), start-up share (%)
     - 0, 0.06
     - 0, 0.02
     - 0, 0.004
     - 0, 0.14
   * - Gain block, node x above M3's VDSsat (mV), at bcs resistors
     - 528, 493
     - 212, 167
     - 119, 69
     - 612, 578
   * - Gain block, d2 tank centre (GHz)
     - 5.52
     - 5.86
     - 5.53
     - 5.51
   * - Gain block, gain to M3's gate, least over the band (dB)
     - 14.6
     - 14.9
     - 14.7
     - 14.3
   * - Gain block, step (dB)
     - 5.65 to 5.76
     - 5.73 to 6.24
     - 5.46 to 5.57
     - 5.73 to 5.83
   * - Input block, S11 (dB), noise figure of stage one (dB)
     - -22.6, 2.42
     - -9.7, 2.77
     - -14.7, 3.19
     - -10.9, 1.87

The input block holds vb1 and vb2 at their typical values, so its currents
and match at these corners show the stage alone, not the biased amplifier.
The S11 of -9.7 dB at ff_125C_0v9 is of that fixed bias. The ac row, which
runs the biased amplifier on the extracted core, holds S11 there.

At ff_125C_0v9 MC1 sits 28 mV inside triode. MC1 and MN1 share the stack
under nbias, whose 294 mV there is less than their two VDSsat (165 and
160 mV), so MC1 takes the shortfall and MN1 stays at its VDSsat. In a bias
block run of 30 seeds at that corner, made outside CI with the core mirror at
54 fingers instead of the 48 now drawn, the copy currents stayed within 5.5 %
of their nominal values.
