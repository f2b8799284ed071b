haclna datasheet
================

haclna is a 5.7 GHz low-noise amplifier with two gain ranges 6 dB apart, for
the receive front end of an industrial wireless-link chip on IHP SG13G2. It
runs from a 1.2 V rail that may sag to 0.9 V, from -40 to 125 C, draws about
11 mW and drives a mixer input of 200 fF in parallel with 1 kOhm. The
``low_range`` pin selects the low range.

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
     - to the mixer, AC coupled by Cout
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

The coils are modelled as an inductor with a series resistance that gives a
Q of 10 at 5.7 GHz (spice/coil.spice). Their values are set for the
extracted core.

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Value
   * - Lg
     - rfin and g1
     - 2.2 nH
   * - Ls
     - s1 and vss
     - 0.9 nH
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
     - 2.2 nH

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

Gain is the voltage at rfout over half the source's open-circuit voltage.
The noise figure is referred to a 50 Ohm source at 290 K at every corner
temperature.

Characteristics
---------------

The table gives every row of the specification and the project's own rows,
from a ``signoff run signoff/haclna.toml`` made on 2026-12-24 outside CI,
except the P1dB row, which comes from ``signoff sim`` runs of the p1db bench
at the nine corners after it went back to the default trtol. Each figure comes from the extracted core (the
netlist that Magic extracts, capacitance only, from haclna_core, with the
coils as lumped models) or from the behavioural model fitted to it. The worst
figure is taken over the four corners of the specification and five crossing
corners: ss_125C_0v9_rbcs, ff_125C_0v9, ff_m40C_1v32_rwcs, ss_m40C_1v32 and
ss_m40C_0v9_pbcs. Every binding row is met, and the row of the analog configuration,
the gain of the drawn core alone (``signoff run signoff/haclna_core.toml``),
gives the same 27.6 dB at tt_27C_1v2 and 20.6 dB at ss_m40C_0v9.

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
     - 27.6 dB
     - 20.6 dB
     - ss_m40C_0v9
     - extracted
   * - Gain step
     - high less low range, over the band
     - 4.5 to 7.5 dB
     - 6.26 to 6.56 dB
     - 5.74 to 6.93 dB
     - ss_125C_0v9, ff_m40C_1v32
     - extracted
   * - Gain step with mismatch
     - 30 fixed seeds
     - 4.5 to 7.5 dB
     - 6.18 to 6.65 dB
     - 6.18 to 6.65 dB
     - tt_27C_1v2, samples 2 and 9
     - extracted
   * - Noise figure, high range
     - greatest over the band
     - at most 5.0 dB
     - 2.66 dB
     - 3.98 dB
     - ss_125C_0v9
     - extracted
   * - Noise figure, high range, stretch
     - typical corner
     - at most 3.5 dB
     - 2.66 dB
     -
     -
     - extracted
   * - S11
     - both ranges, greatest over the band
     - at most -8 dB
     - -16.1 to -15.7 dB
     - -14.9 dB
     - ss_m40C_0v9
     - extracted
   * - Input P1dB, low range
     - stepped tone at 5.7 GHz
     - at least -22 dBm
     - -16.7 dBm
     - -17.4 dBm
     - ff_125C_0v9
     - extracted
   * - Supply power
     - both ranges, 1.2 V, 27 C
     - at most 14 mW
     - 11.0 to 11.1 mW
     -
     -
     - extracted
   * - Supply power with mismatch
     - 30 fixed seeds, tt_27C_1v2
     - at most 14 mW
     - 10.6 to 11.5 mW
     - 11.5 mW
     - sample 27
     - extracted
   * - Rollett k
     - both ranges, 1 to 20 GHz, mixer load in place
     - above 1
     - 87.2 to 238
     - 75.5
     - ff_m40C_1v32
     - extracted
   * - Supply current after start-up
     - 10 us supply ramp from 0 V
     - at least 2 mA
     - 9.18 mA
     - 4.99 mA
     - ss_m40C_0v9
     - extracted
   * - Whole-circuit gain in a transient
     - high range, after a supply ramp and two range changes
     - at least 10 dB
     - 27.6 dB
     - 20.8 dB
     - ss_m40C_0v9
     - extracted
   * - Model against transistors
     - gain at 5.7 GHz, each range
     - at most 1 dB
     - 0.035 to 0.050 dB
     - 0.057 dB
     - ff_125C_0v9
     - model against extracted
   * - Model against transistors, IIP3
     - two-tone, each range
     - at most 1.0 dB
     - 0.15 to 0.17 dB
     - 0.24 dB
     - ss_m40C_1v32
     - model against extracted
   * - Model against transistors, noise figure
     - greatest difference over the band, each range
     - at most 0.2 dB
     - 0.0001 dB
     - 0.027 dB
     - ss_m40C_0v9
     - model against extracted
   * - IIP3, low range, stretch
     - from the model's two-tone
     - at least -10 dBm
     - -11.07 dBm (unmet)
     - -13.25 dBm
     - ss_m40C_1v32
     - model
   * - Model gain, high range
     - least over the band
     - at least 10 dB
     - 27.7 dB
     - 20.6 dB
     - ss_m40C_0v9
     - model
   * - Model noise figure, high range
     - slow corners at 125 C and 0.9 V
     - at most 5.0 dB
     -
     - 3.98 dB
     - ss_125C_0v9
     - model

Curves
------

The curves come from ``make plots``, run on 2026-12-24 on this tree. Every
one is simulated on the extracted core with the coils as lumped models, and
each shows the typical corner beside the worst corner of its figure, as the
sign-off run above found it.

.. figure:: gain.png

   Gain in both ranges at tt_27C_1v2 and ss_m40C_0v9. The band is shaded.

.. figure:: gain_step.png

   Gain step between the ranges at tt_27C_1v2, ss_125C_0v9 (least) and
   ff_m40C_1v32 (greatest).

.. figure:: noise_figure.png

   Noise figure of the high range at tt_27C_1v2 and ss_125C_0v9.

.. figure:: s11.png

   Input match in both ranges at tt_27C_1v2 and ss_m40C_0v9.

.. figure:: p1db.png

   Compression of the low range at ff_125C_0v9, its worst corner, from the
   stepped tone of the p1db bench (2.5 dB steps of 8 periods).

.. figure:: stability.png

   Rollett k of both ranges from 1 to 20 GHz at ff_m40C_1v32, its worst
   corner, with the mixer load in place.

Layout
------

.. figure:: layout.png

   haclna_core, 347 by 346 um, drawn by the layout script in haclna/layout.

The input stage sits on the west edge, the cascode row in the north-west, the
gain stage on the east edge with Ma and Mb alternating in one column against
the M3 column, and the bias generator in the south-west. The MIM decoupling
of vdd1 and vdd2 forms the rails. In the same CI run the core passes the
kit's KLayout DRC deck with zero markers and matches its schematic in LVS.
The project's rule script finds no part of an N+ area farther than 5.8 um
from a substrate tie (LU.b allows 20 um) and no wide-line spacing
violation.

Behavioural model
-----------------

model/haclna.va is a Verilog-A model of the amplifier with the coils, with
the same pins as haclna. ``make model`` compiles it with OpenVAF into
build/model/haclna.osdi. For each range it carries a series R, L and C at the
input, a transconductance from the voltage across that C with a third-order
term, a unit-peak interstage tank, a 1 S stage into an output tank, and three
white noise sources: a voltage in series with the input, a current into the
interstage tank and a current at the output. ``low_range`` above vdd/2
selects the low range's parameters.

The model bench fits the parameters at each corner from simulations of the
extracted core: ac sweeps from 4.7 to 6.7 GHz for the input, gain and output
impedance, .noise over the band for the three noise densities, and a
two-tone of each range for the third-order term. The two-tone drives 5.6 and
5.7 GHz at -40 dBm a tone and reads the products at 5.5 and 5.8 GHz over a
10 ns window that starts after 4 ns. a3 is set so that the model's equations
read the transistors' intercept with the same tones. The model's own IIP3
(row iip3) comes from a two-tone of the compiled model 20 MHz apart, 30 dB
under its intercept. To get the parameter card of a corner, run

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
   Ndut rfin rfout low_range vdd vss haclna_card

The table gives the parameters of each range, with the values that the model
bench fitted at tt_27C_1v2. The suffix ``_hi`` names
the high range and ``_lo`` the low range.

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
     - 39.12
     - 38.46
   * - lin_hi, lin_lo
     - input series inductance
     - nH
     - 4.913
     - 5.166
   * - cin_hi, cin_lo
     - input series capacitance
     - fF
     - 156.7
     - 148.9
   * - gm_hi, gm_lo
     - transconductance from the voltage across cin
     - mS
     - 41.37
     - 21.57
   * - fm_hi, fm_lo
     - interstage resonance
     - GHz
     - 5.785
     - 5.797
   * - qm_hi, qm_lo
     - interstage quality
     -
     - 7.302
     - 7.511
   * - ro_hi, ro_lo
     - output resistance
     - Ohm
     - 203.5
     - 172.6
   * - lo_hi, lo_lo
     - output inductance
     - nH
     - 1.808
     - 1.876
   * - co_hi, co_lo
     - output capacitance
     - fF
     - 300.6
     - 294.7
   * - a3_hi, a3_lo
     - third-order term of the transconductance
     - 1/V^2
     - -9.260
     - -9.460
   * - eni_hi, eni_lo
     - input noise voltage density
     - V^2/Hz
     - 3.567e-19
     - 1.897e-19
   * - inm_hi, inm_lo
     - interstage noise current density
     - A^2/Hz
     - 1.372e-21
     - 7.738e-22
   * - ino_hi, ino_lo
     - output noise current density
     - A^2/Hz
     - 6.799e-22
     - 4.488e-22
   * - idd
     - supply current, both ranges
     - mA
     - 9.222
     - 9.222

With these cards the model's gain at 5.7 GHz lies within 0.057 dB of the
extracted core's at every corner (row model_agreement), its noise figure
within 0.027 dB over the band (row model_nf_agreement), and its IIP3 within
0.24 dB of the transistors' two-tone (row model_iip3_agreement). The table
gives the low range's IIP3 at each corner, from the sign-off run of
2026-12-24 named under Characteristics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors' two-tone (dBm)
     - Model (dBm)
   * - tt_27C_1v2
     - -10.91
     - -11.07
   * - ss_125C_0v9
     - -8.25
     - -8.43
   * - ss_m40C_0v9
     - -12.88
     - -13.07
   * - ff_m40C_1v32
     - -10.37
     - -10.32
   * - ss_125C_0v9_rbcs
     - -7.87
     - -8.03
   * - ff_125C_0v9
     - -7.46
     - -7.45
   * - ff_m40C_1v32_rwcs
     - -12.04
     - -12.26
   * - ss_m40C_0v9_pbcs
     - -12.46
     - -12.47
   * - ss_m40C_1v32
     - -13.03
     - -13.25

The speed bench (``signoff sim signoff/haclna.toml speed --corner
tt_27C_1v2``, run by no row) runs the same low-range two-tone on both: it
took 37.3 CPU seconds on the extracted transistors and 0.154 s on the model,
a ratio of 242.

S-parameters
------------

``make touchstone`` writes the 50 Ohm S-parameters of the amplifier alone
(without the mixer load) from 1 to 20 GHz, for each range at each of the
nine corners, into build/touchstone/ as haclna_high_CORNER.s2p and
haclna_low_CORNER.s2p. They come from the extracted core, and are meant for
system simulation.
