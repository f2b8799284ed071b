haclna datasheet
================

haclna is a 5.7 GHz low-noise amplifier with three gain ranges about 6 dB
apart, for the receive front end of an industrial wireless-link chip on IHP
SG13G2. You feed it from a 1.2 V rail that may sag to 0.9 V, from -40 to
125 C. It draws about 11 mW, takes a 50 Ohm source and drives a mixer input
of 200 fF in parallel with 1 kOhm. You select the range with the
``low_range`` and ``lowest_range`` pins.

The input stage is a decoupled cascode. The inductively degenerated device M1
carries its DC in its own drain tank, and a coupling capacitor passes its
signal current into the source of the common-gate device M2, which has a DC
path of its own. A current-steering stage follows, in which M3 drives three
groups of equal RF cells on one node x. Ma (8 cells) carries its share of
the signal current into the output tank, and Mb1 (9 cells) and Mb2 (20
cells) send theirs to the rail when they are turned on. The range decoder
lna_range drives the gates of Mb1 with ``low_range`` OR ``lowest_range`` and
the gates of Mb2 with ``lowest_range``. A constant-gm bias with start-up
feeds both stages.

::

   rfin ─ Lg ─[g1]─ Cin ─ M1 ─[s1]─ Ls ─ vss        vdd ─ Rf1 ─ vdd1    vdd ─ Rf2 ─ vdd2
                          │ d1 ─ Ld ─ vdd1
                          └ Ccoup ─ M2 ─[s2]─ Ldown ─ vss
                                    M2 drain ─[d2]─ L2 ─ vdd1
                                    └ Cc2 ─ M3 ─ x ┬ Ma ─[d3]─ Lout, Rl ─ vdd2
                                                   ├ Mb1 ─ vdd2   gate mb1_gate, Cmb1 to vss
                                                   └ Mb2 ─ vdd2   gate mb2_gate, Cmb2a and Cmb2b to vdd2
                                                     d3 ─ Cout ─ rfout
   low_range, lowest_range ─ lna_range ─ mb1_gate, mb2_gate     bias ─ M1, M2 and M3 gates

Pins
----

The drawn core, haclna_core, holds every transistor, resistor and capacitor.
The six coils lie outside it and join it at its coil pins. The amplifier
haclna has the ports rfin, rfout, low_range, lowest_range, vdd and vss. The
core has rfout, low_range, lowest_range, vdd and vss, and in place of rfin
the coil pins and the two stage rails below, 13 ports in all.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - rfin
     - RF input
     - 50 Ohm input, through Lg to g1 (on the amplifier, not on the core)
   * - rfout
     - RF output
     - to the mixer, through Cout (1.35 pF) from d3, with no DC path inside the block
   * - low_range
     - digital input
     - high (vdd) selects the low range while lowest_range is low
   * - lowest_range
     - digital input
     - high (vdd) selects the lowest range, whatever low_range is
   * - vdd
     - supply
     - 0.9 to 1.32 V
   * - vss
     - ground
     -
   * - g1, s1
     - coil pins
     - M1 gate side of Cin (Lg from rfin) and M1 source (Ls to vss)
   * - d1, s2, d2, d3
     - coil pins
     - tanks of M1 (Ld to vdd1), M2 source (Ldown to vss), M2 drain (L2 to vdd1) and Ma drain (Lout to vdd2)
   * - vdd1, vdd2
     - filtered rails
     - stage rails behind 10 Ohm and 20 pF each, for the tanks' supply ends

You place the six coils off the core. The figures of this datasheet take
each one as an inductor with a series resistance that gives a Q of 10 at
5.7 GHz, at the values below, which are centred on the extracted core. A
coil of another Q or value moves the match, the gain and both steps, so
simulate your own coil models with the core before you change them.

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Value
   * - Lg
     - rfin and g1
     - 2.4 nH
   * - Ls
     - s1 and vss
     - 0.8 nH
   * - Ld
     - d1 and vdd1
     - 5 nH
   * - Ldown
     - s2 and vss
     - 2.9 nH
   * - L2
     - d2 and vdd1
     - 1.62 nH
   * - Lout
     - d3 and vdd2
     - 1.45 nH

Gain ranges
-----------

``lowest_range`` high selects the lowest range whatever ``low_range`` is.
``low_range`` high alone selects the low range. The share of M3's signal
current at 5.7 GHz that Ma keeps comes from the gain block bench on the
schematic at tt_27C_1v2 (run of 2026-12-25). The gain is the least over the
band from the ac bench of the full sign-off run of 2026-12-25 on the merged
extracted view, at tt_27C_1v2.

.. list-table::
   :header-rows: 1

   * - low_range
     - lowest_range
     - Range
     - mb1_gate
     - mb2_gate
     - Cells on at node x
     - Ma's share
     - Gain, least over the band (dB)
   * - low
     - low
     - high
     - low
     - low
     - Ma
     - 0.73
     - 24.95
   * - high
     - low
     - low
     - high
     - low
     - Ma, Mb1
     - 0.38
     - 18.63
   * - low or high
     - high
     - lowest
     - high
     - high
     - Ma, Mb1, Mb2
     - 0.19
     - 12.48

Even in the high range Ma keeps less than the whole current, because part
of the signal is lost to the capacitance on node x.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 0.9 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 125 C
   * - Process
     - IHP SG13G2 typical, slow and fast MOS corners, resistors and MIM capacitors at their own corners
   * - Band
     - 5.6 to 5.8 GHz
   * - Source
     - 50 Ohm
   * - Load
     - 200 fF in parallel with 1 kOhm (the mixer input)
   * - low_range
     - CMOS level, switched at about vdd/2
   * - lowest_range
     - CMOS level, switched at about vdd/2

Gain is the voltage at rfout over half the source's open-circuit voltage,
with the mixer load in place. The noise figure is referred to a 50 Ohm source
at 290 K at every corner temperature.

Using the block
---------------

- rfin is DC open. Lg leads to Cin, whose other plate is M1's gate, biased
  inside the core. You need no DC block ahead of it.
- rfout comes from d3 through Cout, a 1.35 pF MIM capacitor (30 by 30 um),
  seven times the mixer's 200 fF. Nothing inside the block sets the DC level
  of rfout, so your mixer's input sets it. Keep it between vss and vdd.
- vdd feeds two stage rails, vdd1 and vdd2, each behind about 10 Ohm of
  rppd and 20 pF of MIM inside the core. Return Ld and L2 to vdd1 and Lout to
  vdd2 as the coil table says, not to vdd.
- The bias starts by itself on a supply ramp. After a 10 us ramp from 0 V
  the core draws at least 5.0 mA at every corner (row startup).
- A change of ``low_range`` or ``lowest_range`` moves the supply current by
  about 0.1 mA (Supply current and power), and the gain of the range you
  switch to has settled 100 ns later (rows function_step, function_step2
  and function_high_change).

The function bench checks the range changes in one transient of the whole
amplifier. The supply ramps from 0 V to vdd over 1 us. Bursts of a 5.7 GHz
tone at -40 dBm, 3 ns each, are read over their last 1.5 ns: in the high
range at 3.097 us, in the low range at 3.197 us after ``low_range`` rises at
3.1 us, in the lowest range at 3.297 us after ``lowest_range`` rises at
3.2 us with ``low_range`` still high, and in the high range again at
3.407 us after both pins fall at 3.3 us. At every corner, the steps read in
this transient lie within 0.06 dB of the ac steps at 5.7 GHz, taken from the
ac gains of the p1db bench in the full sign-off run and of the p1db_high run
of 2026-12-25. The high range returns to its first reading (row
function_high_change).

Characteristics
---------------

The table gives every row of the specification and the project's own rows,
from the full ``signoff run signoff/haclna.toml`` made on 2026-12-25 on the
merged extracted view: the netlist that Magic extracts (capacitance only)
from haclna_core, with parallel DC fingers merged and the RF fingers
regrouped by drawn cell so that each cell keeps the kit's gate resistance,
and with the coils as lumped models. A row marked model comes from the
behavioural model fitted to that view. The typical figure is at tt_27C_1v2.
The worst figure is taken over the four corners of the specification and
five crossing corners: ss_125C_0v9_rbcs, ff_125C_0v9, ff_m40C_1v32_rwcs,
ss_m40C_0v9_pbcs and ss_m40C_1v32. A row whose limit says own row is the
project's, not the specification's.

Every binding row is met. Two figures are not:

- The stretch row iip3 is met only at ff_125C_0v9 (-8.46 dBm). It reads
  -13.12 dBm at tt_27C_1v2 and -15.98 dBm at ss_m40C_1v32.
- The design aims to keep the first step within 5.0 to 7.0 dB over the 30
  seeds at every corner, 0.5 dB inside the specification's limits. One of
  the 270 seeded runs leaves that window, at 7.03 dB (ff_m40C_1v32,
  sample 9). No row holds this aim, and it stands on the list of open items,
  ``signoff/pending``, beside the iip3 row.

The row of the analog configuration (``signoff run
signoff/haclna_core.toml`` of 2026-12-25), the high range's gain on the
drawn core with its off-core coils, reads 24.95 dB at tt_27C_1v2 and
19.57 dB at worst (ss_m40C_0v9) over its four corners, as the gain row does
at those corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Quantity
     - Limit
     - Typical
     - Worst
     - Corner
     - From
   * - gain
     - Gain, high range, least over the band
     - at least 10 dB
     - 24.95 dB
     - 18.71 dB
     - ss_m40C_0v9_pbcs
     - extracted
   * - gain_step
     - First step, high less low range, least and greatest over the band
     - 4.5 to 7.5 dB
     - 6.28 to 6.32 dB
     - 5.39 to 6.77 dB
     - ss_m40C_0v9, ff_m40C_1v32
     - extracted
   * - gain_step2
     - Second step, low less lowest range, least and greatest over the band
     - 4.5 to 7.5 dB (own row)
     - 6.01 to 6.15 dB
     - 5.60 to 6.46 dB
     - ss_m40C_0v9, ff_m40C_1v32
     - extracted
   * - gain_step_window
     - First step, design window
     - 5.0 to 7.0 dB (own row)
     - 6.28 to 6.32 dB
     - 5.39 to 6.77 dB
     - ss_m40C_0v9, ff_m40C_1v32
     - extracted
   * - gain_step2_window
     - Second step, design window
     - 5.0 to 7.0 dB (own row)
     - 6.01 to 6.15 dB
     - 5.60 to 6.46 dB
     - ss_m40C_0v9, ff_m40C_1v32
     - extracted
   * - gain_step_mismatch
     - First step, 30 fixed seeds at tt_27C_1v2, untrimmed
     - 4.5 to 7.5 dB
     - 6.09 to 6.58 dB
     - 6.09 to 6.58 dB
     - tt_27C_1v2 samples 28 and 9
     - extracted
   * - gain_step_mismatch_corners
     - First step, 30 fixed seeds at each of the nine corners
     - 4.5 to 7.5 dB (own row)
     - 6.09 to 6.58 dB
     - 5.18 to 7.03 dB
     - ss_m40C_0v9 sample 20, ff_m40C_1v32 sample 9
     - extracted
   * - gain_step2_mismatch
     - Second step, 30 fixed seeds at each of the nine corners
     - 4.5 to 7.5 dB (own row)
     - 5.90 to 6.29 dB
     - 5.44 to 6.60 dB
     - ss_m40C_0v9 sample 20, ff_m40C_1v32 sample 13
     - extracted
   * - nf
     - Noise figure, high range, greatest over the band
     - at most 5.0 dB
     - 2.96 dB
     - 4.38 dB
     - ss_125C_0v9
     - extracted
   * - nf_typical
     - Noise figure, high range, stretch, typical corner
     - at most 3.5 dB
     - 2.96 dB
     -
     -
     - extracted
   * - s11
     - S11, each range, greatest over the band
     - at most -8 dB
     - -14.47 to -14.18 dB
     - -14.04 dB
     - ss_m40C_0v9, lowest range
     - extracted
   * - p1db
     - Input P1dB, low range, stepped tone at 5.7 GHz against the ac gain
     - at least -22 dBm
     - -12.96 dBm
     - -15.02 dBm
     - ff_125C_0v9
     - extracted
   * - p1db_lowest
     - Input P1dB, lowest range, the same bench
     - at least -22 dBm (own row)
     - -8.65 dBm
     - -13.07 dBm
     - ss_125C_0v9_rbcs
     - extracted
   * - power
     - Supply power, each range, 1.2 V, 27 C
     - at most 14 mW
     - 11.07 to 11.29 mW
     - 11.29 mW
     - tt_27C_1v2, lowest range
     - extracted
   * - power_mismatch
     - Supply power, each range, 30 fixed seeds at tt_27C_1v2
     - at most 14 mW (own row)
     - 9.83 to 11.94 mW
     - 11.94 mW
     - sample 9, lowest range
     - extracted
   * - stability
     - Rollett k, each range, 1 to 20 GHz, mixer load in place
     - above 1
     - 93.5 to 742
     - 70.9
     - ff_m40C_1v32, high range
     - extracted
   * - startup
     - Supply current after a 10 us supply ramp from 0 V
     - at least 2 mA
     - 9.22 mA
     - 5.01 mA
     - ss_m40C_0v9
     - extracted
   * - function_typical
     - Whole-circuit gain in a transient, high range, typical corner
     - at least 10 dB
     - 26.22 dB
     -
     -
     - extracted
   * - function
     - Whole-circuit gain in a transient, high range
     - at least 10 dB
     - 26.22 dB
     - 20.03 dB
     - ss_m40C_0v9
     - extracted
   * - function_step
     - Whole-circuit first step, first high-range burst less the low-range burst
     - 4.5 to 7.5 dB (own row)
     - 6.31 dB
     - 5.36 to 6.73 dB
     - ss_m40C_0v9, ff_m40C_1v32
     - extracted
   * - function_step2
     - Whole-circuit second step, low-range burst less the lowest-range burst
     - 4.5 to 7.5 dB (own row)
     - 6.10 dB
     - 5.64 to 6.45 dB
     - ss_m40C_0v9, ff_m40C_1v32
     - extracted
   * - function_high_change
     - Whole-circuit change of the high-range gain across the range changes
     - at most 0.5 dB (own row)
     - 0.007 dB
     - 0.013 dB
     - ss_m40C_1v32
     - extracted
   * - model_agreement
     - Model against transistors, gain at 5.7 GHz, each range
     - at most 1 dB
     - 0.033 to 0.050 dB
     - 0.068 dB
     - ff_m40C_1v32_rwcs, lowest range
     - model against extracted
   * - model_iip3_agreement
     - Model against transistors, two-tone IIP3, each range
     - at most 1.0 dB (own row)
     - 0.016 to 0.028 dB
     - 0.140 dB
     - ff_m40C_1v32, high range
     - model against extracted
   * - model_nf_agreement
     - Model against transistors, noise figure, greatest difference over the band, each range
     - at most 0.2 dB (own row)
     - 0.0002 to 0.010 dB
     - 0.137 dB
     - ss_125C_0v9, lowest range
     - model against extracted
   * - model_gain_high
     - Model gain, high range, least over the band
     - at least 10 dB (own row)
     - 25.03 dB
     - 18.82 dB
     - ss_m40C_0v9_pbcs
     - model
   * - model_nf
     - Model noise figure, high range, at ss_125C_0v9 and ss_125C_0v9_rbcs
     - at most 5.0 dB (own row)
     -
     - 4.37 dB
     - ss_125C_0v9
     - model
   * - iip3
     - IIP3, low range, stretch, from the model's two-tone
     - at least -10 dBm
     - -13.12 dBm (unmet)
     - -15.98 dBm
     - ss_m40C_1v32
     - model

The noise figure of the low and lowest ranges is judged by no row. From the
model fitted at each corner in the same run, the low range reads 3.53 dB at
tt_27C_1v2 and 5.25 dB at worst (ss_125C_0v9), and the lowest range 4.83 dB
and 6.99 dB (ss_125C_0v9). The model lies within 0.137 dB of the
transistors there (row model_nf_agreement).

Supply current and power
------------------------

The table gives the supply current and power of each range at each corner,
from ``signoff sim signoff/haclna.toml power`` at the nine corners on the
merged view, run on 2026-12-25. The power bench runs one transient. The
supply ramps from 0 V to vdd over 1 us, ``low_range`` rises at 3.2 us and
``lowest_range`` at 3.6 us, with ``low_range`` still high. Each figure is a
mean over 200 ns: 3.0 to 3.2 us in the high range, 3.4 to 3.6 us in the low
range and 3.8 to 4.0 us in the lowest range. The power is taken at the
bench's source, ahead of its 1 Ohm rail resistor, which takes about 0.09 mW
of it at 9 mA. The power row of the specification holds tt_27C_1v2 alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current, high (mA)
     - Current, low (mA)
     - Current, lowest (mA)
     - Power, high (mW)
     - Power, low (mW)
     - Power, lowest (mW)
   * - tt_27C_1v2
     - 9.22
     - 9.33
     - 9.41
     - 11.07
     - 11.19
     - 11.29
   * - ss_125C_0v9
     - 8.23
     - 8.35
     - 8.45
     - 7.41
     - 7.52
     - 7.61
   * - ss_m40C_0v9
     - 5.01
     - 5.07
     - 5.11
     - 4.51
     - 4.56
     - 4.60
   * - ff_m40C_1v32
     - 9.45
     - 9.54
     - 9.61
     - 12.48
     - 12.59
     - 12.69
   * - ss_125C_0v9_rbcs
     - 9.77
     - 9.92
     - 10.04
     - 8.79
     - 8.93
     - 9.03
   * - ff_125C_0v9
     - 11.65
     - 11.83
     - 11.97
     - 10.49
     - 10.64
     - 10.77
   * - ff_m40C_1v32_rwcs
     - 8.00
     - 8.08
     - 8.14
     - 10.56
     - 10.66
     - 10.74
   * - ss_m40C_0v9_pbcs
     - 6.04
     - 6.11
     - 6.17
     - 5.44
     - 5.50
     - 5.55
   * - ss_m40C_1v32
     - 6.55
     - 6.61
     - 6.65
     - 8.65
     - 8.72
     - 8.78

The current follows the constant-gm bias. It falls when cold at 0.9 V and
rises when hot, and the power follows the current and the supply. Each lower
range draws 0.05 to 0.18 mA more than the range above it. Of these nine
corners, ff_m40C_1v32 draws the most, 12.69 mW in the lowest range. Fast
transistors at 1.32 V and 125 C, inside the operating conditions, draw
more. There the operating-point sweep in Crossing corners (section Operating
point over process, supply, temperature and passives), run on 2026-12-24 on
the extracted core before the lowest range was drawn, reads 14.19 mA,
18.7 mW, in the high range with the resistors at bcs. The sweep runs the
high range alone, so the lower ranges were not run there.

Output interface
----------------

rfout is the far plate of Cout (1.35 pF) from d3, the drain node of Ma with
its tank Lout and Rl to vdd2. The table gives S22 between 50 Ohm ports and
the output impedance that your mixer sees at rfout, both at 5.7 GHz, for the
amplifier alone, without the mixer load, from ``make touchstone``
(``signoff sim signoff/haclna.toml sparams`` at the nine corners on the
merged view), run on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner
     - S22, high (dB)
     - S22, low (dB)
     - S22, lowest (dB)
     - Zout, high (Ohm)
     - Zout, low (Ohm)
     - Zout, lowest (Ohm)
   * - tt_27C_1v2
     - -3.95
     - -4.52
     - -4.61
     - 42.4 + j75.3
     - 43.7 + j68.8
     - 43.9 + j67.9
   * - ss_125C_0v9
     - -3.93
     - -4.22
     - -4.21
     - 44.2 + j77.3
     - 43.8 + j72.8
     - 43.4 + j72.5
   * - ss_m40C_0v9
     - -3.43
     - -3.74
     - -3.86
     - 38.6 + j79.3
     - 40.2 + j76.1
     - 41.0 + j75.2
   * - ff_m40C_1v32
     - -3.95
     - -4.75
     - -5.01
     - 39.7 + j72.5
     - 43.2 + j65.6
     - 44.6 + j63.9
   * - ss_125C_0v9_rbcs
     - -4.24
     - -4.63
     - -4.65
     - 46.4 + j74.8
     - 46.3 + j69.6
     - 46.1 + j69.2
   * - ff_125C_0v9
     - -4.67
     - -5.32
     - -5.38
     - 48.2 + j70.7
     - 47.4 + j62.7
     - 47.1 + j61.9
   * - ff_m40C_1v32_rwcs
     - -3.52
     - -4.07
     - -4.19
     - 39.6 + j78.9
     - 41.9 + j73.0
     - 42.5 + j72.0
   * - ss_m40C_0v9_pbcs
     - -3.93
     - -4.39
     - -4.59
     - 39.6 + j72.7
     - 41.9 + j68.7
     - 43.1 + j67.4
   * - ss_m40C_1v32
     - -3.37
     - -3.82
     - -3.97
     - 37.3 + j78.8
     - 39.9 + j74.5
     - 41.0 + j73.5

The output is not matched to 50 Ohm. Lout tunes d3 against Ma's drain
capacitance and the mixer's 200 fF, so the inductive part of Zout largely
cancels your mixer's input capacitance. Between 50 Ohm ports S21 reads about
11 dB under the gain into the mixer load. At tt_27C_1v2 and 5.7 GHz, S21 is
14.69 dB in the high range, 9.12 dB in the low range and 3.15 dB in the
lowest range, against a gain
of 26.24, 19.93 and 13.84 dB into the mixer load (the curves run of
``make plots`` on 2026-12-25). Use the gain rows of this datasheet for your
level plan, and S-parameters for a system simulation with your own load.

Compression and intercept
-------------------------

All three ranges are given at every corner, on the merged view. P1dB is the
available input power at which the gain at 5.7 GHz is 1 dB under the
small-signal gain of a .ac at 5.7 GHz in the same run. The tone first holds
a small level for 24 periods, which must read that ac gain within 0.2 dB,
then rises in ten 2 dB steps of 10 periods, each read over its last 2
periods. P1dB is interpolated linearly between the two steps that bracket
the 1 dB line. The levels follow each range's gain.

.. list-table::
   :header-rows: 1

   * - Range
     - Settling level (dBm)
     - First step (dBm)
     - Last step (dBm)
     - Run
   * - high
     - -42
     - -28
     - -10
     - ``signoff sim signoff/haclna.toml p1db_high`` at the nine corners, 2026-12-25, run by no row
   * - low
     - -40
     - -26
     - -8
     - p1db bench of the full sign-off run, 2026-12-25 (row p1db)
   * - lowest
     - -36
     - -22
     - -4
     - p1db bench of the full sign-off run, 2026-12-25 (row p1db_lowest)

At the three cold slow corners (ss_m40C_0v9, ss_m40C_0v9_pbcs and
ss_m40C_1v32) the gain rises over the ac gain before it compresses, by up to
2.6 dB in the high range (ss_m40C_0v9 at -18 dBm) and up to 2.1 dB in the
low and lowest ranges. P1dB does not show this expansion, so allow for it in
your level plan. Short steps leave out a slower expansion that builds over
about 200 periods. On the two-range design, a reference at tt_27C_1v2 with
steps of 60 periods read P1dB 1.2 dB higher than the short steps. That
reference has not been repeated on the three-range design.

IIP3 comes from the model bench's two-tone on the transistors, the same in
every range: tones at 5.6 and 5.7 GHz of -40 dBm each, from a 50 Ohm source,
read at rfout over a 10 ns window after 4 ns. The third-order products lie
at 5.5 and 5.8 GHz. The intercept is the tone's available power plus half
the distance in dB between the mean amplitude of the two tones and the mean
amplitude of the two products at rfout. These figures come from the model
bench of the full sign-off run of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB, high (dBm)
     - P1dB, low (dBm)
     - P1dB, lowest (dBm)
     - IIP3, high (dBm)
     - IIP3, low (dBm)
     - IIP3, lowest (dBm)
   * - tt_27C_1v2
     - -15.90
     - -12.96
     - -8.65
     - -14.42
     - -13.15
     - -11.10
   * - ss_125C_0v9
     - -14.95
     - -12.63
     - -11.33
     - -12.47
     - -10.89
     - -9.69
   * - ss_m40C_0v9
     - -12.04
     - -9.39
     - -7.78
     - -17.32
     - -15.84
     - -14.72
   * - ff_m40C_1v32
     - -16.16
     - -12.86
     - -7.22
     - -12.55
     - -12.39
     - -10.61
   * - ss_125C_0v9_rbcs
     - -17.26
     - -14.48
     - -13.07
     - -10.66
     - -10.19
     - -8.88
   * - ff_125C_0v9
     - -18.91
     - -15.02
     - -11.68
     - -2.24
     - -8.50
     - -7.24
   * - ff_m40C_1v32_rwcs
     - -16.92
     - -13.95
     - -8.95
     - -15.81
     - -15.05
     - -13.37
   * - ss_m40C_0v9_pbcs
     - -12.60
     - -9.47
     - -7.55
     - -15.33
     - -14.02
     - -12.60
   * - ss_m40C_1v32
     - -12.92
     - -10.42
     - -6.25
     - -17.12
     - -15.87
     - -14.16

The second table gives the intercept from the larger of the two products
alone, which is the figure to use if your interferers sit on one side of the
wanted signal, and the model's own two-tone (the low range's is row iip3).
The model's two-tone has its tones at 5.68 and 5.72 GHz, 30 dB under the
intercept of its equations, read over 25 ns after 10 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Larger product, high (dBm)
     - Larger product, low (dBm)
     - Larger product, lowest (dBm)
     - Model, high (dBm)
     - Model, low (dBm)
     - Model, lowest (dBm)
   * - tt_27C_1v2
     - -14.85
     - -13.15
     - -11.13
     - -14.44
     - -13.12
     - -11.08
   * - ss_125C_0v9
     - -12.60
     - -10.92
     - -9.72
     - -12.56
     - -10.97
     - -9.77
   * - ss_m40C_0v9
     - -17.60
     - -15.94
     - -14.84
     - -17.40
     - -15.93
     - -14.80
   * - ff_m40C_1v32
     - -13.11
     - -12.53
     - -10.67
     - -12.41
     - -12.32
     - -10.48
   * - ss_125C_0v9_rbcs
     - -10.67
     - -10.37
     - -8.98
     - -10.76
     - -10.29
     - -8.96
   * - ff_125C_0v9
     - -2.86
     - -8.58
     - -7.37
     - -2.17
     - -8.46
     - -7.15
   * - ff_m40C_1v32_rwcs
     - -16.08
     - -15.33
     - -13.59
     - -15.94
     - -15.12
     - -13.44
   * - ss_m40C_0v9_pbcs
     - -15.90
     - -14.35
     - -12.96
     - -15.25
     - -13.92
     - -12.48
   * - ss_m40C_1v32
     - -17.45
     - -15.90
     - -14.18
     - -17.22
     - -15.98
     - -14.24

The high range's IIP3 at ff_125C_0v9 reads -2.24 dBm, 8 dB over any other
corner. Its products there lie 75.5 dB under the tones, against 45 to 59 dB
at the other corners. A null of this kind is read at one tone level and need
not hold at others, so plan with the other corners.

The intercept does not sit the 9.6 dB above P1dB of a pure third-order term.
In the high range it lies from 5.3 dB under P1dB (ss_m40C_0v9) to 6.6 dB
above it (ss_125C_0v9_rbcs), leaving out ff_125C_0v9. In the low range it
lies from 6.5 dB under P1dB (ss_m40C_0v9) to 6.5 dB above it (ff_125C_0v9),
and in the lowest range from 7.9 dB under (ss_m40C_1v32) to 4.4 dB above
(ff_125C_0v9). They are read at different levels: IIP3 at -40 dBm a tone,
where the products come from M3 and node x, and P1dB where the output swing
and the bias shift of the steering cells take part. Plan with each figure as
read, not one derived from the other.

Curves
------

The curves come from ``make plots``, run on 2026-12-25 on the merged view
with the coils as lumped models. Each shows the worst corner of its figure,
as the full sign-off run of 2026-12-25 found it, and the gain, step, noise
and match plots show tt_27C_1v2 beside it.

.. figure:: gain.png

   Gain in the three ranges at tt_27C_1v2 and ss_m40C_0v9_pbcs. The band is
   shaded.

.. figure:: gain_step.png

   Both gain steps, high less low and low less lowest range, at tt_27C_1v2,
   ss_m40C_0v9 (least) and ff_m40C_1v32 (greatest).

.. figure:: noise_figure.png

   Noise figure of the high range at tt_27C_1v2 and ss_125C_0v9.

.. figure:: s11.png

   Input match in the three ranges at tt_27C_1v2 and ss_m40C_0v9.

.. figure:: p1db.png

   Compression of the low and lowest ranges at ff_125C_0v9, the low range's
   worst corner, from the p1db bench: the gain of each 2 dB step of 10
   periods against the ac gain at 5.7 GHz of the same run. The lowest
   range's worst corner is ss_125C_0v9_rbcs (-13.07 dBm).

.. figure:: stability.png

   Rollett k of the three ranges from 1 to 20 GHz at ff_m40C_1v32, its worst
   corner, with the mixer load in place.

Layout
------

.. figure:: layout.png

   haclna_core, 440 by 346 um, drawn by the layout script in haclna/layout
   and plotted by ``make layout-plot`` from the layout of the sign-off run.

The input stage sits on the west edge, the cascode row in the north-west and
the bias generator in the south-west. The gain stage stands on the east edge,
with Ma, Mb1 and Mb2 (8, 9 and 20 cells) interleaved in one column against
the M3 cells, and the range decoder, the Mb gate bypasses and Cout in a lane
east of it. The MIM decoupling of vdd1 and vdd2 forms the rails. In the run
of ``signoff run signoff/haclna_core.toml`` named above, the core passes the
kit's KLayout DRC deck with zero markers and matches its schematic in LVS
(148 devices and 13 ports). On the same layout, ``make rules`` run on
2026-12-25 finds no part of an N+ area farther than 5.8 um from a substrate
tie (LU.b allows 20 um) and no wide-line spacing violation.

Behavioural model
-----------------

model/haclna.va is a Verilog-A model of the amplifier with the coils, with
the same pins as haclna. ``make model`` compiles it with OpenVAF into
build/model/haclna.osdi. For each range it carries a series R, L and C at the
input, a transconductance from the voltage across that C with a third-order
term, a unit-peak interstage tank, a 1 S stage into an output tank, and three
white noise sources: a voltage in series with the input, a current into the
interstage tank and a current at the output. ``lowest_range`` above vdd/2
selects the lowest range's parameters whatever ``low_range`` is, and
``low_range`` above vdd/2 alone selects the low range's.

The model bench fits the parameters at each corner from simulations of the
merged view: ac sweeps from 4.7 to 6.7 GHz for the input, gain and output
impedance, .noise over the band for the three noise densities, and the
two-tone of each range above for the third-order term. a3 is set so that the
model's equations read the transistors' intercept with the same tones. To
get the parameter card of a corner, run

::

   signoff sim signoff/haclna.toml model --corner tt_27C_1v2

which writes ``haclna_card.mod`` into
build/signoff/haclna.sim.model/spec/model/tt_27C_1v2/. Load the model and
the card with

::

   .control
   pre_osdi build/model/haclna.osdi
   .endc
   .include haclna_card.mod
   Ndut rfin rfout low_range lowest_range vdd vss haclna_card

The suffix ``_hi`` names the high range, ``_lo`` the low range and ``_lw``
the lowest range. The table gives the values that the model bench fitted at
tt_27C_1v2 in the full sign-off run of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - High range (_hi)
     - Low range (_lo)
     - Lowest range (_lw)
   * - rin
     - input resistance
     - Ohm
     - 38.29
     - 38.00
     - 37.84
   * - lin
     - input series inductance
     - nH
     - 4.756
     - 4.774
     - 4.781
   * - cin
     - input series capacitance
     - fF
     - 156.9
     - 155.9
     - 155.5
   * - gm
     - transconductance from the voltage across cin
     - mS
     - 45.20
     - 24.72
     - 12.80
   * - fm
     - interstage resonance
     - GHz
     - 5.893
     - 5.915
     - 5.938
   * - qm
     - interstage quality
     -
     - 6.118
     - 6.413
     - 6.818
   * - ro
     - output resistance
     - Ohm
     - 157.0
     - 136.2
     - 133.2
   * - lo
     - output inductance
     - nH
     - 0.9331
     - 0.9469
     - 0.9608
   * - co
     - output capacitance
     - fF
     - 533.4
     - 517.3
     - 506.9
   * - a3
     - third-order term of the transconductance
     - 1/V^2
     - -22.937
     - -16.778
     - -10.320
   * - eni
     - input noise voltage density
     - V^2/Hz
     - 3.721e-19
     - 9.564e-20
     - 0
   * - inm
     - interstage noise current density
     - A^2/Hz
     - 1.724e-21
     - 1.216e-21
     - 4.564e-22
   * - ino
     - output noise current density
     - A^2/Hz
     - 1.229e-21
     - 7.260e-22
     - 3.923e-22
   * - idd
     - supply current, every range
     - mA
     - 9.224
     - 9.224
     - 9.224

The fit puts eni_lw at its bound of zero, so the lowest range's noise is
carried by its interstage and output sources. The model draws idd from vdd
in every range. That is the high range's current, and the transistors draw
0.19 mA more in the lowest range at tt_27C_1v2 and up to 0.32 mA more at
ff_125C_0v9 (Supply current and power).

With these cards the model's gain at 5.7 GHz lies within 0.068 dB of the
merged view's at every corner and in every range (row model_agreement), its
noise figure within 0.137 dB over the band (row model_nf_agreement), and its
IIP3 within 0.140 dB of the transistors' two-tone (row
model_iip3_agreement), as the tables of Compression and intercept show.

The speed bench (``signoff sim signoff/haclna.toml speed --corner
tt_27C_1v2``, run by no row) runs the same low-range two-tone on both. Two
runs on 2026-12-25 took 3.82 and 3.88 CPU seconds on the merged view's
transistors and 0.24 and 0.20 s on the model, a ratio of 16 to 19.

S-parameters
------------

``make touchstone`` writes the 50 Ohm S-parameters of the amplifier alone
(without the mixer load) from 1 to 20 GHz, for each range at each of the
nine corners, into build/touchstone/ as haclna_high_CORNER.s2p,
haclna_low_CORNER.s2p and haclna_lowest_CORNER.s2p. They come from the
merged view, and are meant for system simulation. Read the Output interface
section before you compare S21 with the gain.
