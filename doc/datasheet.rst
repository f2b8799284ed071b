haclna datasheet
================

haclna is a 5.7 GHz low-noise amplifier with two gain ranges 6 dB apart, for
the receive front end of an industrial wireless-link chip on IHP SG13G2. You
feed it from a 1.2 V rail that may sag to 0.9 V, from -40 to 125 C. It draws
about 11 mW, takes a 50 Ohm source and drives a mixer input of 200 fF in
parallel with 1 kOhm. You select the low range with the ``low_range`` pin.

The input stage is a decoupled cascode. The inductively degenerated device M1
carries its DC in its own drain tank, and a coupling capacitor passes its
signal current into the source of the common-gate device M2, which has a DC
path of its own. A current-steering stage follows, in which M3 drives the
equal pair Ma and Mb, and Mb sends half of the signal current to the rail in
the low range. A constant-gm bias with start-up feeds both stages.

::

   rfin ─ Lg ─[g1]─ Cin ─ M1 ─[s1]─ Ls ─ vss        vdd ─ Rf1 ─ vdd1    vdd ─ Rf2 ─ vdd2
                          │ d1 ─ Ld ─ vdd1
                          └ Ccoup ─ M2 ─[s2]─ Ldown ─ vss
                                    M2 drain ─[d2]─ L2 ─ vdd1
                                    └ Cc2 ─ M3 ─ Ma ─[d3]─ Lout, Rl ─ vdd2
                                                 └ Mb ─ vdd2
                                                   d3 ─ Cout ─ rfout
   low_range ─ inverters ─ Mb gate             bias ─ M1, M2 and M3 gates

Pins
----

The drawn core, haclna_core, holds every transistor, resistor and capacitor.
The six coils lie outside it and join it at its coil pins.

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
     - to the mixer, through Cout (1.35 pF) from d3; no DC path inside the block
   * - low_range
     - digital input
     - high (vdd) selects the low range, low selects the high range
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
5.7 GHz (spice/coil.spice), at the values below, which are centred on the
extracted core. A coil of another Q or value moves the match, the gain and
the step, so simulate your own coil models with the core before you change
them.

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
     - 1.7 nH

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
     - CMOS level, switched at about vdd/2; the gain settles within 100 ns

Gain is the voltage at rfout over half the source's open-circuit voltage,
with the mixer load in place. The noise figure is referred to a 50 Ohm source
at 290 K at every corner temperature.

Using the block
---------------

- rfin is DC open: Lg leads to Cin, whose other plate is M1's gate, biased
  inside the core. You need no DC block ahead of it.
- rfout comes from d3 through Cout, a 1.35 pF MIM capacitor (30 by 30 um),
  seven times the mixer's 200 fF. Nothing inside the block sets the DC level
  of rfout, so your mixer's input sets it; keep it between vss and vdd.
- vdd feeds two stage rails, vdd1 and vdd2, each behind about 10 Ohm of
  rppd and 20 pF of MIM inside the core. Return Ld and L2 to vdd1 and Lout to
  vdd2 as the coil table says, not to vdd.
- The bias starts by itself on a supply ramp: after a 10 us ramp from 0 V
  the core draws at least 5.0 mA at every corner (row startup).
- A change of ``low_range`` moves the supply current by about 0.1 mA, and
  the gain of the range you switch to has settled 100 ns later (rows
  function_step and function_high_change).

Characteristics
---------------

The table gives every row of the specification and the project's own rows,
from the ``signoff run signoff/haclna.toml`` made on 2026-12-24 on the merged
extracted view: the netlist that Magic extracts (capacitance only) from
haclna_core, with parallel DC fingers merged and the RF fingers regrouped by
drawn cell so that each cell keeps the kit's gate resistance, and with the
coils as lumped models. The CI run that doc/ci_budget.rst records, on a clean
clone of a later commit with the same circuit and layout, gave the same table
to the last digit. A row marked model comes from the behavioural model fitted
to that view. The worst figure is taken over the four corners of the
specification and five crossing corners: ss_125C_0v9_rbcs, ff_125C_0v9,
ff_m40C_1v32_rwcs, ss_m40C_1v32 and ss_m40C_0v9_pbcs. Every binding row is
met. The row of the analog configuration, the gain of the drawn core alone
(``signoff run signoff/haclna_core.toml`` of the same day), gives the same
26.75 dB at tt_27C_1v2 and 21.25 dB at ss_m40C_0v9.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Typical
     - Worst
     - Corner
     - From
   * - Gain, high range
     - least over the band
     - at least 10 dB
     - 26.75 dB
     - 21.16 dB
     - ss_m40C_0v9_pbcs
     - extracted
   * - Gain step
     - high less low range, over the band
     - 4.5 to 7.5 dB
     - 6.41 to 6.45 dB
     - 5.61 to 6.72 dB
     - ss_m40C_0v9, ff_m40C_1v32
     - extracted
   * - Gain step with mismatch
     - 30 fixed seeds, tt_27C_1v2
     - 4.5 to 7.5 dB
     - 6.23 to 6.62 dB
     - 6.23 to 6.62 dB
     - tt_27C_1v2, sample 4 greatest
     - extracted
   * - Gain step with mismatch, every corner
     - 30 fixed seeds at each of the nine corners
     - 4.5 to 7.5 dB
     - 6.23 to 6.62 dB
     - 5.35 to 6.88 dB
     - ss_m40C_0v9 sample 5, ff_m40C_1v32 sample 14
     - extracted
   * - Noise figure, high range
     - greatest over the band
     - at most 5.0 dB
     - 2.75 dB
     - 4.09 dB
     - ss_125C_0v9
     - extracted
   * - Noise figure, high range, stretch
     - typical corner
     - at most 3.5 dB
     - 2.75 dB
     -
     -
     - extracted
   * - S11
     - both ranges, greatest over the band
     - at most -8 dB
     - -14.6 to -14.5 dB
     - -14.3 dB
     - ff_m40C_1v32
     - extracted
   * - Input P1dB, low range
     - stepped tone at 5.7 GHz, against the ac gain
     - at least -22 dBm
     - -15.5 dBm
     - -16.8 dBm
     - ff_125C_0v9
     - extracted
   * - Supply power
     - both ranges, 1.2 V, 27 C
     - at most 14 mW
     - 11.07 to 11.18 mW
     -
     -
     - extracted
   * - Supply power with mismatch
     - 30 fixed seeds, tt_27C_1v2
     - at most 14 mW
     - 10.41 to 12.06 mW
     - 12.06 mW
     - sample 4
     - extracted
   * - Rollett k
     - both ranges, 1 to 20 GHz, mixer load in place
     - above 1
     - 78.9 to 224
     - 64.5
     - ff_m40C_1v32
     - extracted
   * - Supply current after start-up
     - 10 us supply ramp from 0 V
     - at least 2 mA
     - 9.22 mA
     - 5.01 mA
     - ss_m40C_0v9
     - extracted
   * - Whole-circuit gain in a transient
     - high range, after a supply ramp and two range changes
     - at least 10 dB
     - 27.54 dB
     - 21.79 dB
     - ss_m40C_0v9
     - extracted
   * - Whole-circuit gain step in a transient
     - first high-range burst less the low-range burst
     - 4.5 to 7.5 dB (own row)
     - 6.53 dB
     - 5.73 to 6.70 dB
     - ss_m40C_0v9, ff_m40C_1v32
     - extracted
   * - Whole-circuit change of the high-range gain
     - across two range changes
     - at most 0.5 dB (own row)
     - 0.003 dB
     - 0.003 dB
     - tt_27C_1v2
     - extracted
   * - Model against transistors
     - gain at 5.7 GHz, each range
     - at most 1 dB
     - 0.069 to 0.077 dB
     - 0.077 dB
     - tt_27C_1v2
     - model against extracted
   * - Model against transistors, IIP3
     - two-tone, each range
     - at most 1.0 dB
     - 0.086 to 0.119 dB
     - 0.175 dB
     - ss_m40C_1v32
     - model against extracted
   * - Model against transistors, noise figure
     - greatest difference over the band, each range
     - at most 0.2 dB
     - 0.0001 to 0.0002 dB
     - 0.025 dB
     - ss_m40C_0v9
     - model against extracted
   * - IIP3, low range, stretch
     - from the model's two-tone
     - at least -10 dBm
     - -10.56 dBm (unmet)
     - -12.70 dBm
     - ss_m40C_1v32
     - model
   * - Model gain, high range
     - least over the band
     - at least 10 dB
     - 26.70 dB
     - 21.19 dB
     - ss_m40C_0v9_pbcs
     - model
   * - Model noise figure, high range
     - slow corners at 125 C and 0.9 V
     - at most 5.0 dB
     -
     - 4.09 dB
     - ss_125C_0v9
     - model

The stretch row for IIP3 is met at four corners (ss_125C_0v9,
ss_125C_0v9_rbcs, ff_125C_0v9 and ff_m40C_1v32) and missed at the other
five; it stands on the list of open items, ``signoff/pending``. The noise
figure of the low range, judged by no row, reads 3.19 dB at tt_27C_1v2 and
5.01 dB at ss_125C_0v9 from the model fitted at each corner (within 0.025 dB
of the transistors).

Supply current and power
------------------------

The table gives the supply current and power of each range at each corner,
from ``signoff sim signoff/haclna.toml power`` at the nine corners on the
merged view, run on 2026-12-24. Each figure is a mean over 200 ns of one
transient that starts with a supply ramp: 3.0 to 3.2 us in the high range,
and 3.4 to 3.6 us after ``low_range`` rises at 3.2 us. The power row of the specification holds
tt_27C_1v2 alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current, high range (mA)
     - Current, low range (mA)
     - Power, high range (mW)
     - Power, low range (mW)
   * - tt_27C_1v2
     - 9.22
     - 9.32
     - 11.07
     - 11.18
   * - ss_125C_0v9
     - 8.23
     - 8.34
     - 7.41
     - 7.51
   * - ss_m40C_0v9
     - 5.01
     - 5.06
     - 4.51
     - 4.56
   * - ff_m40C_1v32
     - 9.45
     - 9.53
     - 12.48
     - 12.59
   * - ss_125C_0v9_rbcs
     - 9.77
     - 9.91
     - 8.79
     - 8.92
   * - ff_125C_0v9
     - 11.65
     - 11.81
     - 10.49
     - 10.63
   * - ff_m40C_1v32_rwcs
     - 8.00
     - 8.07
     - 10.56
     - 10.66
   * - ss_m40C_0v9_pbcs
     - 6.04
     - 6.11
     - 5.44
     - 5.50
   * - ss_m40C_1v32
     - 6.55
     - 6.60
     - 8.64
     - 8.72

The current follows the constant-gm bias: it falls when cold at 0.9 V and
rises when hot, and the power follows the current and the supply. At most
12.6 mW is drawn at any corner (ff_m40C_1v32, 1.32 V).

Output interface
----------------

rfout is the far plate of Cout (1.35 pF) from d3, the drain node of Ma with
its tank Lout and Rl to vdd2. The table gives S22 between 50 Ohm ports and
the output impedance that your mixer sees at rfout, both at 5.7 GHz, from
``make touchstone`` run on 2026-12-24 on the merged view (the amplifier
alone, without the mixer load).

.. list-table::
   :header-rows: 1

   * - Corner
     - S22, high range (dB)
     - S22, low range (dB)
     - Zout, high range (Ohm)
     - Zout, low range (Ohm)
   * - tt_27C_1v2
     - -4.44
     - -5.38
     - 50.1 + j75.1
     - 56.5 + j67.6
   * - ss_125C_0v9
     - -4.25
     - -4.93
     - 51.8 + j78.9
     - 56.7 + j73.0
   * - ss_m40C_0v9
     - -3.87
     - -4.46
     - 47.6 + j81.4
     - 53.8 + j77.5
   * - ff_m40C_1v32
     - -4.68
     - -5.79
     - 48.1 + j70.4
     - 56.2 + j63.2
   * - ss_125C_0v9_rbcs
     - -4.81
     - -5.58
     - 54.7 + j73.3
     - 59.5 + j66.7
   * - ff_125C_0v9
     - -5.17
     - -6.32
     - 54.9 + j69.1
     - 59.6 + j59.5
   * - ff_m40C_1v32_rwcs
     - -3.97
     - -4.82
     - 47.4 + j79.5
     - 54.9 + j73.3
   * - ss_m40C_0v9_pbcs
     - -4.62
     - -5.38
     - 49.2 + j72.0
     - 55.8 + j67.2
   * - ss_m40C_1v32
     - -3.85
     - -4.57
     - 45.7 + j80.0
     - 53.2 + j75.4

The output is not matched to 50 Ohm: Lout tunes d3 against Ma's drain and
the mixer's 200 fF, so the inductive part of Zout largely cancels your
mixer's input capacitance. The Touchstone files below are taken between
50 Ohm ports, so their S21 reads about 11 dB under the gain into the mixer
load: at tt_27C_1v2 and 5.7 GHz, S21 is 16.2 dB in the high range and
10.6 dB in the low range, against a gain of 27.6 and 21.2 dB into the mixer
load (curves run of ``make plots``). Use the gain rows of this datasheet for
your level plan, and the Touchstone files for a system simulation with your
own load.

Compression and intercept
-------------------------

Both ranges are given at every corner, on the merged view. P1dB is the
available input power at which the gain at 5.7 GHz is 1 dB under the
small-signal gain of a .ac at 5.7 GHz in the same run. The tone first holds
-40 dBm for 24 periods, which must read that ac gain within 0.2 dB, then
rises from -26 dBm in ten 2 dB steps of 10 periods, each read over its last 2
periods; P1dB is interpolated linearly between the two steps that bracket the
1 dB line. Short steps leave out a slow gain expansion of up to 0.5 dB that
builds over about 200 periods, so a long tone reads P1dB about 1 dB higher (a
reference run at tt_27C_1v2 with steps of 60 periods read -14.3 dBm against
-15.5 dBm); the figures below are on the safe side. The low range comes from
the p1db row's run above. The high range comes from ``signoff sim
signoff/haclna.toml p1db_high`` at the nine corners on 2026-12-24 (run by no
row), whose tone holds -46 dBm and then steps from -32 dBm, 6 dB lower to
match the range's higher gain.

IIP3 comes from the model bench's two-tone on the transistors: tones at 5.6
and 5.7 GHz of -40 dBm each, from a 50 Ohm source, read at rfout over a
10 ns window after 4 ns. The third-order products lie at 5.5 and 5.8 GHz.
The intercept is the tone's available power plus half the distance in dB
between the mean amplitude of the two tones and the mean amplitude of the
two products at rfout. The column "larger product" takes the larger of the
two products alone, which is the figure to use if your interferers sit on
one side of the wanted signal. The last column is the model's own two-tone
(row iip3).

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB, low range (dBm)
     - P1dB, high range (dBm)
     - IIP3, low range (dBm)
     - IIP3, low range, larger product (dBm)
     - IIP3, high range (dBm)
     - IIP3, high range, larger product (dBm)
     - IIP3, low range, model (dBm)
   * - tt_27C_1v2
     - -15.48
     - -18.50
     - -10.48
     - -11.09
     - -11.19
     - -11.38
     - -10.56
   * - ss_125C_0v9
     - -14.75
     - -17.20
     - -7.72
     - -8.06
     - -9.12
     - -9.25
     - -7.87
   * - ss_m40C_0v9
     - -11.56
     - -14.38
     - -12.43
     - -12.78
     - -13.83
     - -13.89
     - -12.58
   * - ff_m40C_1v32
     - -15.30
     - -18.24
     - -9.80
     - -10.66
     - -8.22
     - -8.48
     - -9.69
   * - ss_125C_0v9_rbcs
     - -16.00
     - -18.83
     - -7.56
     - -7.93
     - -10.14
     - -10.56
     - -7.70
   * - ff_125C_0v9
     - -16.83
     - -20.49
     - -7.13
     - -7.16
     - -10.86
     - -11.20
     - -7.08
   * - ff_m40C_1v32_rwcs
     - -16.23
     - -19.29
     - -11.59
     - -12.61
     - -11.33
     - -11.38
     - -11.75
   * - ss_m40C_0v9_pbcs
     - -12.46
     - -15.62
     - -11.85
     - -11.86
     - -12.81
     - -13.18
     - -11.82
   * - ss_m40C_1v32
     - -12.88
     - -15.28
     - -12.53
     - -13.19
     - -13.33
     - -13.34
     - -12.70

The intercept does not sit the 9.6 dB above P1dB of a pure third-order
term: over the corners it lies from 0.9 dB under P1dB (low range,
ss_m40C_0v9) to 9.7 dB above it (low range, ff_125C_0v9), and the two nearly
meet at the slow cold corners. They are read at different levels: IIP3 at
-40 dBm a tone, where the products come from M3 and node x, and P1dB where
the output swing and the bias shift of the steering pair take part. Plan
with each figure as read, not one derived from the other.

Curves
------

The curves come from ``make plots``, run on 2026-12-24 on the merged view
with the coils as lumped models. Each shows the typical corner beside the
worst corner of its figure, as the sign-off run above found it.

.. figure:: gain.png

   Gain in both ranges at tt_27C_1v2 and ss_m40C_0v9_pbcs. The band is
   shaded.

.. figure:: gain_step.png

   Gain step between the ranges at tt_27C_1v2, ss_m40C_0v9 (least) and
   ff_m40C_1v32 (greatest).

.. figure:: noise_figure.png

   Noise figure of the high range at tt_27C_1v2 and ss_125C_0v9.

.. figure:: s11.png

   Input match in both ranges at tt_27C_1v2 and ff_m40C_1v32.

.. figure:: p1db.png

   Compression of the low range at ff_125C_0v9, its worst corner, from the
   p1db bench: the gain of each 2 dB step of 10 periods against the ac gain
   at 5.7 GHz of the same run.

.. figure:: stability.png

   Rollett k of both ranges from 1 to 20 GHz at ff_m40C_1v32, its worst
   corner, with the mixer load in place.

Layout
------

.. figure:: layout.png

   haclna_core, 440 by 346 um, drawn by the layout script in haclna/layout.

The input stage sits on the west edge, the cascode row in the north-west and
the bias generator in the south-west. The gain stage stands on the east edge,
with Ma, Mb1 and Mb2 interleaved in one column against the M3 cells, and the
range decoder, the Mb gate bypasses and Cout in a lane east of it. The MIM
decoupling
of vdd1 and vdd2 forms the rails. In the run of ``signoff run
signoff/haclna_core.toml`` named above, the core passes the kit's KLayout DRC
deck with zero markers and matches its schematic in LVS. The project's rule
script finds no part of an N+ area farther than 5.8 um from a substrate tie
(LU.b allows 20 um) and no wide-line spacing violation.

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
model's equations read the transistors' intercept with the same tones. The
model's own IIP3 (row iip3) comes from a two-tone of the compiled model
40 MHz apart, 30 dB under its intercept. To get the parameter card of a
corner, run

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
the lowest range. The table gives the parameters of the high and low ranges,
with the values that the model bench fitted at tt_27C_1v2 in the sign-off run
named under Characteristics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - High range
     - Low range
   * - rin_hi, rin_lo
     - input resistance
     - Ohm
     - 37.64
     - 37.42
   * - lin_hi, lin_lo
     - input series inductance
     - nH
     - 5.315
     - 5.304
   * - cin_hi, cin_lo
     - input series capacitance
     - fF
     - 143.3
     - 143.1
   * - gm_hi, gm_lo
     - transconductance from the voltage across cin
     - mS
     - 45.73
     - 24.39
   * - fm_hi, fm_lo
     - interstage resonance
     - GHz
     - 5.825
     - 5.840
   * - qm_hi, qm_lo
     - interstage quality
     -
     - 6.273
     - 6.532
   * - ro_hi, ro_lo
     - output resistance
     - Ohm
     - 147.5
     - 126.5
   * - lo_hi, lo_lo
     - output inductance
     - nH
     - 1.146
     - 1.218
   * - co_hi, co_lo
     - output capacitance
     - fF
     - 407.0
     - 386.2
   * - a3_hi, a3_lo
     - third-order term of the transconductance
     - 1/V^2
     - -9.072
     - -7.641
   * - eni_hi, eni_lo
     - input noise voltage density
     - V^2/Hz
     - 3.512e-19
     - 9.270e-20
   * - inm_hi, inm_lo
     - interstage noise current density
     - A^2/Hz
     - 2.387e-21
     - 1.458e-21
   * - ino_hi, ino_lo
     - output noise current density
     - A^2/Hz
     - 1.095e-21
     - 6.627e-22
   * - idd
     - supply current, both ranges
     - mA
     - 9.223
     - 9.223

With these cards the model's gain at 5.7 GHz lies within 0.077 dB of the
merged view's at every corner (row model_agreement), its noise figure within
0.025 dB over the band (row model_nf_agreement), and its IIP3 within
0.175 dB of the transistors' two-tone (row model_iip3_agreement), as the
table of Compression and intercept shows for the low range.

The speed bench (``signoff sim signoff/haclna.toml speed --corner
tt_27C_1v2``, run by no row, on 2026-12-24) runs the same low-range
two-tone on both: it took 3.559 CPU seconds on the merged view's
transistors and 0.112 s on the model, a ratio of 31.8.

S-parameters
------------

``make touchstone`` writes the 50 Ohm S-parameters of the amplifier alone
(without the mixer load) from 1 to 20 GHz, for each range at each of the
nine corners, into build/touchstone/ as haclna_high_CORNER.s2p and
haclna_low_CORNER.s2p. They come from the merged view, and are meant for
system simulation. Read the Output interface section before you compare
their S21 with the gain.
