Design notes
============

Each entry is a design failure met while the circuit was built, with its
cause and the fix that is now in the cells. Figures come from schematic runs,
of the block benches in ``benches/blocks`` or of the whole circuit's benches,
as each entry says.

Bias generator
--------------

Plain beta multiplier lost a third of the RF gm when cold
   With the core at L 1 to 3 um and K from 4 to 16, the RF copies lost 29 to
   34 % of their gm at ss_m40C_0v9. The sg13_lv NMOS has an Early voltage of
   only 1.5 to 4 V even at L = 3 um, so the drain of MN2, which followed vdd,
   moved the core current by 7 to 10 %. Long core devices also drift towards
   weak inversion faster than the 0.15 um replicas when cold. The pair is now
   0.15 um long and sits under 3 um cascodes that share its gate, which cut
   the supply error to about 3 % and the temperature error to about 2 %.

Other cores dropped
   A PMOS-referenced core kept the supply error. A feed-forward rppd from vdd
   into the core resistor traded it for a temperature error of 20 to 40 %.

Start-up released too early when cold
   With a 0.5 um long sense device the core stayed off at ss_m40C_0v9 (0.06 uA).
   The reverse short-channel effect gives L = 0.5 um a threshold 130 mV below
   that of L = 0.15 um, so the start-up let go before the pair conducted. The
   sense device is now 0.15 um long and 0.5 um wide.

Start-up stalled when it injected into nbias
   Injecting from pbias into nbias stopped at nbias near start less a
   threshold, with about 70 nA charging the mirror gates. XMS1 now pulls pbias
   to vss instead.

Wide PMOS fingers ran the core out of headroom
   Fingers of 30 um raise the PMOS threshold by about 80 mV, and MC2 left
   saturation by 87 to 120 mV at 0.9 V. The PMOS now use 10 um fingers, K is 4
   to cut the resistor drop, and MC2 is 2.5 times MC1.

Start-up pull-up drew too much when fast and cold
   A 10 um long pull-up drew 1.1 to 1.7 % of the core current at
   ff_m40C_1v32. At L = 20 um it draws 0.78 %.

M2 replica source drop wrong
   The first source resistor of the M2 replica (229 Ohm) dropped 17.9 mV
   against the 14 mV of a 2 nH Ldown. Once Ldown became 2.9 nH the resistor
   went to 300 Ohm, as the last entry of this page describes.

Bias core out of saturation at the hot 0.9 V crossings
   The bias block bench, run once at the crossing corners, showed MN2 of the
   pair 0.8 mV into triode at ff_125C_0v9, and the start-up pull-up drawing
   1.04 % of the core current at ff_m40C_1v32_rwcs. MC2 is now 250 um wide
   instead of 200 um, which splits the hot 0.9 V headroom between MN2 and MC2
   (least margin 2.1 mV at ff_125C_0v9 and 4.3 mV at ss_125C_0v9_rbcs), and
   the pull-up is 40 um long instead of 20 um (at most 0.51 %). The headroom
   of the core at 125 C and 0.9 V stays thin.

Operating point lost at the slow cold corner with the passives at bcs
   On the extracted core the operating point of the ac, noise and stability
   benches failed at ss_m40C_0v9_pbcs. Dynamic gmin, true gmin and source
   stepping all failed, and ngspice's transient operating point then ran past
   30 minutes. ``make op-sweep`` on that core found the same failure at both
   cap corners of ss, 0.9 V, -40 C with the resistors at bcs, and 46 of the 48
   combinations converged. The circuit itself had one state there: with nbias
   forced and swept, the current that the loop asks of the source crosses zero
   once, at 0.507 V, with no hysteresis up or down. The stepping did not. A
   shunt of 1e-12 to 1e-2 S from every bias node to vss, swept down and up,
   left the core partly on (nbias 0.26 to 0.29 V) down to about 6e-6 S and
   then jumped 200 mV, with 220 to 230 mV of hysteresis at both slow cold
   corners at 0.9 V and under 1 mV at the others. The start-up drove pbias
   low from a node that a 0.08 uA pull-up held high, so the shunt of the
   stepping held it off, and the core, still in weak inversion at 0.39 V of
   nbias when cold, could not carry itself against the shunt. The start-up is
   now active low: XMS3, with its gate at pbias, holds start low while the
   core is off, XMS1 drives nbias up from vdd, and XMS2 senses the core
   current and lifts start to vdd. The shunt sweep shows no hysteresis at any
   corner, and all 48 combinations converge (see the crossings record).

First active-low start-up pull-downs
   A pull-down with its gate at vdd (0.3 by 40 um) drew 1.4 to 1.9 uA at
   1.32 V, more than the sense finger's 1.7 uA, so start stayed at 0.5 to
   0.6 V, XMS1 injected 13 to 20 uA and MN1 fell 68 mV into triode at
   ff_m40C_1v32_rwcs. A PMOS pull-down with its gate at vss pulled start only
   down to its threshold, so XMS1 conducted weakly and the bias settled 4 to
   5 us after the ramp at the slow cold corners. The pull-down is now an
   NMOS of 0.15 by 40 um with its gate at pbias, which is near vdd while the
   core is off. It draws at most 0.40 % of the core current once the core
   runs (ff_m40C_1v32_rwcs), and the bias settles by the end of the ramp at
   every corner.

MN1 and MC1 out of saturation at the hot 0.9 V corners
   MC1 and MN1 stood between nbias and vss, and at ff_125C_0v9 nbias is
   0.29 V while their VDSsat are 165 and 159 mV (the pair runs in weak
   inversion, where VDSsat does not fall with width). MC1 sat 28 mV inside
   triode there, and MN1 had 25 mV at ss_125C_0v9_rbcs. Widening MC1 to 400
   or 1600 um only moved the shortfall between the two, whose margins summed
   to -30 to -33 mV. MC1 is now a diode at stack_top, and one cell of MN1
   (XMN1_16) is a diode at nbias that draws about 1/12 of the branch through
   XRSHIFT and XRCASCODE. stack_top sits 126 mV above nbias at tt and 135 mV
   at ff_125C_0v9, a drop that rises with temperature like VDSsat, and MC2's
   gate taps the string 71 mV above nbias. The higher VDS of MN1 lowered the
   core current by 5 to 6 % through DIBL, so XRCORE went from 870 to
   820 Ohm. The least margins are now 53 mV (MN1), 48 mV (MC1) and 37 mV
   (MN2) at ff_125C_0v9 and 34 mV (MC2) at ss_125C_0v9_rbcs.

Start-up fingers made the mirror row too long
   The two PMOS fingers of the start-up, drawn as cells of their own in the
   mirror row, ran it 17.5 um past the vdd2 decoupling. They now stand at
   the row's ends in place of the two dummies, which keeps the row's length.

Gain stage
----------

Too much gain ahead of M3
   In the gain block bench, with the d2 tank damped by its coil alone (Rp
   about ten times the coil's reactance), the gain to M3's gate was 20 to
   21 dB against about +10 dB wanted. The fix is a capacitive tap: Cc2 from
   d2 into M3's gate and Ct from the gate to vss, with no resistor at d2.

Step too small at ss_m40C_0v9 with a 360 um M3
   The step was 4.6 to 5.2 dB in the gain block bench. M3's Miller
   capacitance changes with the swing at x from one range to the other and
   retunes the high-Q d2 tank, and the capacitance at x costs another 0.2 dB.
   The tap's capacitance now dilutes the Miller change, M3 is 300 um wide, and
   Rl (390 Ohm) sets the loaded Q of d3 to about 2.3.

Wider steering pair cut the step
   Ma and Mb at 300 um added enough capacitance at x to bring the step down to
   5.15 to 5.35 dB. They stay at 240 um, between step and headroom.

Gain block bench errors
   A control vector named ``scale`` clashed with the plot's scale vector, so
   the vb3 search ran to its limit and put M3 in triode. A ``{param}`` cannot
   be read inside ``.control`` either. The vector is renamed and the target
   is a control vector. The d3 centre read from v(d3)/v(x) was 6.0 GHz; a
   probe current into d3 shows the true 5.71 GHz.

Whole circuit
-------------

Noise figure and match missed at the slow corners
   The first whole-circuit run met every row but two: the noise figure was
   5.25 dB at ss_125C_0v9 and S11 was -7.9 dB at ss_m40C_0v9. The d2 tank
   then took about 90 % of its capacitance from MIM and had a loaded Q of 9,
   so the wcs capacitors pulled its centre to 5.48 GHz and the gain to M3's
   gate fell to 4 dB at the upper band edge, where M3's noise then dominated.
   Ct went from 3.0 to 1.35 pF, which raises the gain to M3's gate to about
   +11 dB, and L2 from 0.73 to 0.86 nH, which centres the tank for the slow
   corners. The input was matched again with Lg 2.0 nH and Ls 0.5 nH. The
   worst noise figure is now 3.44 dB and the worst S11 -14.6 dB, and P1dB
   stays at -17.2 dBm or better.

   The d2 tank still breaks two budgets of the plan: its loaded Q is about 9
   (plan: at most 5) and most of its capacitance is MIM (plan: at most 40 %).
   Without a resistor at d2 only the coil damps it. Its detuning over the cap
   corners is covered by every row at every corner, not by those budgets.

Replica currents off after the RF devices were resized
   With M2 at 200 um and M3 at 300 um in 4 um fingers, the power bench read
   3.14, 1.85 and 3.53 mA in M1, M2 and M3 against 3.5, 2.0 and 3.0 mA. The
   M3 replica had kept 5 um fingers, and the M2 replica's source resistor
   copied the drop of a 2 nH Ldown instead of the 2.9 nH one. The M3 replica
   now has 4 um fingers like M3, the M2 replica sits on 300 Ohm (20 mV at
   its current), and the mirrors have 41, 24 and 28 fingers. The power bench
   reads 3.49, 2.05 and 3.10 mA.

Drawn core
----------

Guard rings of unequal cells shorted contacts
   Two RF cells of different height that shared a guard ring put their ring
   contacts out of line, and the merged contacts broke CntB.a1, CntB.b,
   CntB.b2 and Cnt.b. Rings are now shared only between cells of equal
   height. Other NMOS neighbours sit 0.4 um apart and PMOS neighbours abut
   well to well.

Facing rows on one strap track
   Two rows that strapped onto the same Metal3 track overlapped their Via3
   arrays (V3.a, V3.b) and risked Metal3 shorts. Each row now has its own
   tracks, and common nets are joined by Metal5 jumpers or the bias spine.

Fixed track extensions
   Extensions typed as fixed lengths broke when the Ma and Mb column grew,
   and the vdd2 via stack landed on the Metal5 plate of the vdd2 decoupling,
   which shorted vdd2 to vss. Extensions are now computed to absolute
   targets, and via stacks keep apart (the vdd port and the start-up riser
   had broken V4.a and V4.b).

Unplaced PCells written as top cells
   PCells that were read but not placed left extra top cells in the GDS.
   Only the top cell and the cells under it are written now.

Narrow RF cells
   Cells with fingers of 1 um or less are too short for two straps. Their
   strips run out on Metal2 over the gate ring and are strapped there.

KLayout batch mode hid a failed PCell
   ``raise SystemExit("...")`` in a ``klayout -b`` script exits with 0 and
   prints nothing. haclna/pcells.py raises RuntimeError, which exits with 1
   and shows the message.

Two nets through the mb_gate bypass plates
   The mb_gate path from the inverter to the Mb gates and the only vss link
   between the west and east halves both ran through the plates of XCmb. The
   planted fault no_mb_gate_bypass exposed it: without XCmb, mb_gate split
   and the range NMOS reached vss only through the substrate. Both nets now
   have Metal4 links under the capacitor.

MIM plates and the slit rule
   No metal outside a MIM may be wider than 30 um, so the decoupling plates
   are joined by 10 um bridges. A TopMetal1 tab that crosses the MIM edge
   passes MIM.e, and the Metal5 island of a TopMetal1 to Metal4 stack keeps
   0.6 um from the plate's Metal5.

Strap count against capacitance
   Two strap columns per RF cell give almost the capacitance of eight (d1
   to s1 went only from 73 to 70 fF), because most of the drain-source
   coupling is in the kit cell's own interleaved Metal1 and Metal2 strips,
   about 8.7 fF per cell of 6 x 5 um. Two columns are used.

Third range in one steering column
   The steering cells (8 Ma, 9 Mb1 and 20 Mb2) and two dummies make a
   column of 271 um, which no longer fitted between the vdd2 decoupling and
   the north edge. The column now stands east of the decoupling over the
   core's height, and the M3 cells face its middle. Each group is spread
   evenly over one half of the column and mirrored into the other, so every
   group's centroid is at the centre, and Mb1's odd cell sits in the
   middle. The decoder, Cmb1, Cmb2a, Cmb2b and Cout sit in a lane east of
   the column's tracks. Cmb1 hangs from the decoder and Cmb2a and Cmb2b
   stand on Cout, so a fault that drops one bypass moves no other device
   or port. Each bypass ties its bottom plate to the track of the net that
   the schematic gives it (vss for Cmb1, vdd2 for Cmb2a and Cmb2b). With
   20 Mb2 cells the column's south end came to lie between two rows of the
   vdd2 decoupling, so the vdd2 track now runs on south into the row
   below. The core is 440 by 346 um. The extraction puts 587 fF of wiring
   capacitance on x and 166 fF on d3, most of it in the cells' own strips
   (about 9 fF a cell between source and drain).

RF model
--------

Noise figure over budget at the hot corners on the RF model
   With M1 to Mb on the kit's RF model (eight to ten RF cells each), the
   noise figure on the schematic was 4.50 dB at ss_125C_0v9 and 4.51 dB at
   ff_125C_0v9 against 4.3 dB wanted. The noise shares bench put 0.75 of
   F - 1 (1.76) in stage two, and 0.25 of it in the loss of L2 alone, whose
   0.86 nH tank had a parallel resistance of only 308 Ohm. L2 is now 1.62 nH
   (about 580 Ohm), and the tap is smaller (Cc2 0.46 pF, Ct 0.62 pF), so the
   gain to M3's gate rose by about 3 dB rather than 6 dB. The hot noise
   figure fell to 3.86 dB on the schematic, and P1dB stayed at -18 dBm or
   better.

Shallow input match on the extracted core
   The first extraction gave S11 of -9.8 to -10.9 dB. Each extracted finger
   carries the RF model's fixed gate resistance in parallel with every other
   finger, so about 5 Ohm of real input resistance left the match, and the
   extracted gate capacitance moved its centre. Ls went from 0.5 to 0.9 nH
   and Lg from 2.0 to 2.2 nH, which gives S11 of -14.9 dB or better at every
   corner on the extracted core.

Tanks low on the extracted core
   The d2 and d3 tanks peaked at 5.36 to 5.40 GHz at the slow corners and
   5.71 to 5.76 GHz at the fast ones. L2 went to 1.62 nH and Lout to 2.2 nH,
   which centres both between the cap corners.

Block bench transients too slow on the RF model
   The gain block's stepped-tone and range-toggle transients took sub-ps
   steps with the RF devices and did not finish in 15 minutes. The p1db and
   function rows cover both, so the gain block bench keeps its operating
   point, tank and band sweeps only.

Row transients too slow on the extracted core
   On the extracted core one transient step cost about 100 ms with the
   default solver, and the p1db bench took about 20 minutes a corner. KLU
   cuts that about three times, so every transient bench sets it. The p1db
   bench now steps from -30 dBm in 24 steps at a step limit of 8.8 ps, and
   the function bench's tone bursts are 8 ns long with the last 4 ns read.

Cold start-up stalled on the RF model
   At the -40 C corners the startup bench never finished. The bias core
   starts at the end of the supply ramp there, and the RF model's
   non-quasi-static charge nodes then forced sub-ps steps at reltol 1e-4,
   which the plain model did not. The startup, power and function benches
   set reltol to 1e-3, and the extracted start-up at ss_m40C_0v9 then ran in
   15 s.

Mirror row wider than its place in the drawn bias
   The bias cell with 435 mirror fingers of 10 um did not fit west of the
   vdd2 decoupling. Every mirror PMOS was scaled by 0.89 (core 48 fingers,
   outputs 115, 71 and 105), which keeps each ratio within 0.3 %. MC2 then
   keeps 31.9 mV and MN2 37.9 mV at their worst corners.

Bias spread with mismatch
   The 5 and 20 um pair had about 5.6 mV of offset against 60 mV across the
   core resistor, so the core current had a sigma of 9.5 %. Each instance
   draws its own channel length as well, about 1.7 mV for a 0.15 um device,
   so one wider device barely helps. The pair is now K = 8 in 16 and 16 unit
   cells, and each replica is two 10 um cells, which took the sigma of the
   copies' supply current from 0.67 to 0.19 mA in the bias block bench.

Pair out of saturation with 3 um cascodes
   MN2 sat 11 mV under VDSsat at tt and 86 mV under at ff_125C_0v9, and the
   3 um threshold moved with process unlike the 0.15 um pair's. The
   cascodes are now 0.3 um long, and XRCASCODE lifts their gates by about
   60 mV at tt, a drop that rises with temperature like VDSsat.

Bias bench copies at fixed drain voltages
   Node x held at 0.35 V read M3's current 17 % low, because x sits at
   0.57 V at tt. The bias block bench now carries the rails, the coils and
   Ma copies, and XRSOURCE1 copies the loss of Ls. The bench's coil values
   must be kept equal to those of haclna.

Whole-circuit transient unmeasured on the extracted core
   The function bench ramps the supply and then reads three 8 ns tone
   bursts at a step limit of 1 ns. At reltol 1e-3 the step control gave
   only 6 samples in 22 periods of a burst, because the -40 dBm tone is too
   small against the bias charges to set the step, and 1 ns steps alias it.
   At reltol 1e-4 the cold start-up stalls (see above), and trtol of 1 ran
   past 12 minutes a corner. A third try forced time points inside the
   bursts with one PULSE source a burst at a sixteenth of the tone period,
   and it did not finish within 5 minutes at tt_27C_1v2. The fourth try
   holds the bursts' steps with a pacing network that is connected to
   nothing else: a 1 V sine at twice the tone on its own 1 pF, switched on
   only during the bursts by a PWL marker, whose corners are breakpoints
   that cut the step at each burst start before it can alias the sine. A
   sine at the tone itself gave 7.3 samples a period, and the third burst
   6 in 22 periods, because its first steps aliased the sine. At twice the tone the
   bench gives about 15 samples a period and reads 27.7 dB high, 21.4 dB
   low and 27.7 dB high again at tt_27C_1v2 on the extracted core, in
   2 min 39 s (``signoff sim signoff/haclna.toml function --corner
   tt_27C_1v2``). The bursts after a range change got fewer points than the
   rest, and the pacing sine was replaced by a fixed grid (Merged extracted
   view).

Model fit of the input reactance lost its capacitor
   The first fit of Zin solved for lin and 1/cin together, columns that
   differ in scale by about 1e21, and the least-squares solver dropped the
   smaller one as rank deficient. Both columns are now scaled to order one
   about the mean frequency.

Model noise counted the mixer load twice
   The first noise fit gave back 1.41 to 1.83 times the output noise of a
   model with a known card. The bench's 1 kOhm mixer load adds its own
   thermal noise to the transistors' F - 1, and again to the model's. The
   fit now takes 4kT/1 kOhm at the corner's temperature out of ino.

Stepped tone read before its tanks settled
   The model bench's first stepped tone jumped 14 dB from its small-signal
   step and read each 12-period step over its last 6 periods. The loaded Q
   of about 7 gives the tanks a time constant of 0.4 ns, so a step read
   after a large jump came out low, and the gain seemed to rise by 0.1 to
   0.3 dB before it fell. A least-squares cubic over those steps came out
   nearly linear, with an IIP3 of -1.2 dBm against a P1dB of -16 dBm at
   tt_27C_1v2. The first step now lasts 24 periods, the later ones rise by
   3 to 6 dB, and each is read over its last 3 periods. The third-order
   term is the cubic that compresses by 1 dB where the stepped tone does,
   so the model's P1dB is that of the extracted core and its IIP3 lies
   9.6 dB above it, as for every cubic. A model simulated with a known a3
   now gives it back within 0.2 %.

P1dB reference taken from an unsettled step
   The p1db bench's first step starts the tanks from rest and read about
   0.5 dB low, which pulled the small-signal reference (the mean of the
   first three steps) 0.2 dB down and moved the P1dB about 0.3 dB up. The
   post script now skips the first step. To keep CI within its time, the
   sweep rises in 2 dB steps from -31 to -9 dBm (12 steps, about half the
   time of the 24 steps of 1 dB). The highest P1dB of the corners,
   -10.8 dBm at ss_m40C_0v9, lies inside it.

High-range stepped tone stalled at the default charge tolerance
   The model bench's stepped tone in the high range had not reached 2.5 ns
   after 1.7 CPU minutes at reltol 1e-4, where the low range took 12 s. The
   bench's transistor decks set chgtol to 1e-11, which ran the high range's
   2.5 ns in 13 s, and the step limit of 16 points a period then sets the
   accuracy.

Model bench stopped on a circuit whose gain had fallen
   The first stepped tone had fixed steps. Slips that cut the gain by 10 dB
   or more (Cc2 a fifth of its size, Rl a seventh, M3's mirror miscounted)
   moved the 1 dB point past the top step, or made the gain rise with
   level, and the fit stopped without figures (runs by hand outside CI). At
   the slow corners, with a P1dB up to -10.8 dBm, the steps stopped short
   as well. The steps now start from the small-signal gain
   that the ac sweep has just measured, their top 5 dB above the middle of
   the corners' spread of P1dB plus gain. When they still stop short of
   1 dB, the tone runs again 8 dB higher, up to twice, and a stage that
   compresses by at least 0.2 dB but less than 1 dB gets the cubic through
   its most compressed step. The planted model fault is a narrow core
   resistor, which lowers every bias current and raises the noise figure
   over 5 dB at the slow corners at 125 C.

CI over its 30 minutes with the model
   With the model bench at every corner and the model fault, a clean CI run
   was still in its fault runs after 44 minutes, when it was stopped, and
   took 29 min 8 s after a first trim. The p1db bench
   now steps by 2 dB, the model bench runs its two ranges side by side and
   steps its tone at 16 points a period, and the model's noise row, which
   the fault fails, is held at the two slow corners at 125 C, where the
   extracted core's noise figure is highest.

Model's third-order term taken from the compression point
   The model's a3 was the cubic through the stepped tone's 1 dB point, so its
   IIP3 lay 9.6 dB above the extracted core's P1dB by construction and was
   never compared with the transistors. A two-tone of the extracted core's
   low range (5.65 and 5.70 GHz at -36 and -30 dBm a tone, products read by
   an exact-bin DFT over 10 to 30 ns, slope about 2.9) gave an IIP3 of about
   -11.7 dBm at tt_27C_1v2, -8.1 dBm at ff_125C_0v9 and -13.5 dBm at
   ss_m40C_0v9, where the model printed -7.4, -9.5 and -2.0 dBm. The model
   bench now runs a short two-tone of the transistors in each range and
   fits a3 so that the model's equations read the same intercept with the
   same tones. It prints the transistors' intercept beside the model's own
   two-tone. The stepped tone is gone, because the p1db bench reads the
   compression point.

Model noise figure above the transistors'
   The model's added noise was one white current at rfout, whose share of
   F - 1 follows the output tank alone. Its noise figure read above the
   extracted core's at every corner (2.84 against 2.65 dB at tt_27C_1v2,
   4.25 against 3.97 dB at ss_125C_0v9, 3.87 against 3.49 dB at ff_125C_0v9).
   The model now has three white sources, a voltage in series with the input,
   a current into the interstage tank and a current at rfout, and the fit
   takes their densities by non-negative least squares on the relative error
   of F - 1 over the band. Two sources (interstage and output) still left up
   to 0.02 dB of error, and three leave under 0.004 dB on the extracted data
   of tt_27C_1v2 and ss_125C_0v9. A simulation of the compiled model with a
   known card gives all three densities back within 1e-5.

Two-tone read before the tanks settled
   With 3 ns from the start of the tones to the window, the low range's
   intercept read -11.27 dBm at tt_27C_1v2, against -10.86 to -10.87 dBm
   after 4, 5, 6 and 10 ns. The tanks' own ringing from the start still
   reached the product bins, which lie 58 dB under the tones. The window now
   starts after 4 ns, about ten time constants of the loaded tanks.

High range's two-tone too close to the floor
   At -46 dBm a tone the high range's products lay 70 dB under the tones, and
   the first short two-tone read -11.09 dBm against -10.34 dBm for the slow
   reference. Both ranges' intercepts lie near -11 dBm, so both now run at
   -40 dBm a tone.

Two-tone 200 MHz apart misread the tanks
   Tones at 5.6 and 5.8 GHz fit a 5 ns window, but they read the low range's
   intercept 0.55 dB above the reference, where the model's own tanks give
   0.87 dB for the same change. With tones 100 MHz apart the transistors and
   the model's tanks agree to 0.01 dB (0.12 dB each), so the bench uses 5.6
   and 5.7 GHz and a 10 ns window.

Two-tone reader gave an intercept for a linear stage
   The spline of tone_amplitude leaves about 1.5e-7 of each tone in the
   product bins, so a linear stage read an intercept about 68 dB above its
   tones. The reader now refuses products under 1e-6 of the tones.

Noise deck stuck at ss_m40C_0v9_pbcs
   At the slow cold corner with the passives at bcs the noise deck's
   operating point failed gmin and source stepping on the default solver and
   was still in its transient operating point after 5 minutes, where the ac
   deck's KLU converged in 23 s. The ac deck now writes its operating point,
   and the noise deck starts from it by .nodeset. It then ran both ranges in
   6.7 s.

Model bench over its CPU budget
   With the stepped tones the bench took about 250 CPU seconds a corner, 93
   and 123 s of them in the two tones. The first two-tone at 20 points a
   period with one noise deck a range took 142.6 s of ngspice at
   tt_27C_1v2, 154 s with signoff's own work. The two-tone now runs at 16
   points a period and one noise deck serves both ranges.

Compiled model older than its source
   After a fresh checkout the model bench refused to run, because the
   checkout left build/model/haclna.osdi older than model/haclna.va. Run
   ``make model`` first.

Two-tone shortcuts against a slow reference
   Each shortcut of the transistors' two-tone was checked once at
   tt_27C_1v2 on the extracted core against a slow reference: tones at 5.65
   and 5.70 GHz, 10 ns of settling, a 20 ns window and 32 points a period.
   The table gives the intercept that each run read and its CPU time. The
   bench's own run reads 0.09 dB above the reference in the low range and
   0.05 dB above it in the high range, and its products rise with a slope of
   2.93 like the reference's, so the fundamentals still lie in the
   third-order region at -40 dBm.

   .. list-table::
      :header-rows: 1

      * - Range
        - Tones (GHz)
        - Settling (ns)
        - Window (ns)
        - Points a period
        - Level (dBm a tone)
        - IIP3 (dBm)
        - CPU (s)
      * - low
        - 5.65, 5.70
        - 10
        - 20
        - 32
        - -40, -34
        - -10.99, -10.76
        - 144, 136
      * - high
        - 5.65, 5.70
        - 10
        - 20
        - 32
        - -46, -40
        - -10.34, -10.34
        - 145, 151
      * - low
        - 5.6, 5.7
        - 10
        - 10
        - 20
        - -40
        - -10.87
        - 68
      * - low
        - 5.6, 5.7
        - 3, 4, 5, 6
        - 10
        - 20
        - -40
        - -11.27, -10.86, -10.87, -10.85
        - 45 to 54
      * - low
        - 5.6, 5.7
        - 3
        - 10
        - 16, 20, 32
        - -40
        - -11.16, -11.27, -11.20
        - 41, 45, 72
      * - low
        - 5.6, 5.7
        - 5
        - 10
        - 20
        - -34
        - -10.67
        - 46
      * - low
        - 5.6, 5.8
        - 3, 5
        - 5
        - 20
        - -40
        - -10.54, -10.44
        - 36, 32
      * - high
        - 5.6, 5.7
        - 3
        - 10
        - 20
        - -46
        - -11.09
        - 38
      * - low, bench
        - 5.6, 5.7
        - 4
        - 10
        - 16
        - -40
        - -10.90
        - 35
      * - high, bench
        - 5.6, 5.7
        - 4
        - 10
        - 16
        - -40
        - -10.29
        - 34

   The CPU times vary by about 20 % with the load of the machine. The bench's
   two-tone and the reference read the products of a range 100 and 50 MHz
   apart, so the intercept differs by the tanks' slope across the products.
   The model's own tanks give 0.12 dB for that change, and the model's IIP3
   (20 MHz apart) reads 0.15 to 0.17 dB under the bench's two-tone at
   tt_27C_1v2.

Model bench with three ranges
   With the lowest range's parameter set and a third two-tone on the
   transistors, the model bench took 20.9 to 24.2 s of ngspice a corner on
   the schematic at tt_27C_1v2, ss_m40C_0v9, ss_125C_0v9 and ff_m40C_1v32.
   The two-range bench on the two-range schematic took 14.6 and 12.4 s at
   tt_27C_1v2 and ss_m40C_0v9. Every ac sweep solved its own operating
   point from scratch, in up to 400 iterations at ss_m40C_0v9 and about 280
   in the lowest range at tt_27C_1v2. An op deck now runs first, and every
   other deck starts from its nodes by .nodeset in 5 to 35 iterations. The
   model's own two-tone moved from 5.69 and 5.71 GHz in a 100 ns window to
   5.68 and 5.72 GHz in 25 ns, which moves its intercept by under 0.02 dB.
   The bench then took 16.5 to 21.4 s at the same corners over two runs.

Two-tone points a period on the schematic
   On the schematic with three ranges at tt_27C_1v2, the transistors'
   two-tone read the intercepts below at 12, 16 and 32 points a period.
   The bench's 16 points read about 0.4 dB under 32, where the extracted
   core of two ranges moved by under 0.1 dB (the table above). a3 is
   fitted to whatever the bench reads, so the agreement rows do not see
   this.

   .. list-table::
      :header-rows: 1

      * - Range
        - 12 points (dBm)
        - 16 points (dBm)
        - 32 points (dBm)
      * - high
        - -9.85
        - -9.45
        - -9.03
      * - lowest
        - -10.40
        - -10.03
        - -9.63

Low range IIP3
--------------

IIP3 set by M3 and node x
   The two-tone node benches (``benches/blocks/two_tone_nodes.sp`` on the
   schematic, ``two_tone_nodes_drawn.sp`` on the extracted core) drive
   haclna in the low range with the model bench's tones (5.6 and 5.7 GHz,
   -40 dBm a tone, 4 ns of settling and a 10 ns window) and read the tones
   and the third-order products at every node of the signal path. The
   intercept referred to a node is the tone level plus half the distance in
   dB between the tones and the products at that node, so the node where it
   first falls is the stage that makes the products. The table gives the
   amplitude of one tone at -40 dBm and that intercept, from ``signoff sim
   signoff/haclna.toml two_tone_nodes_drawn --corner tt_27C_1v2`` on the
   extracted core as it stood before the attempts below, and from
   ``two_tone_nodes --schematic`` at tt_27C_1v2 and ss_m40C_0v9. The
   schematic deck also reads the channel current of M1, M2 and M3
   (``[ids]`` of one cell times the cell count).

   .. list-table::
      :header-rows: 1

      * - Node
        - Extracted, tt_27C_1v2
        - Schematic, tt_27C_1v2
        - Schematic, ss_m40C_0v9
      * - rfin
        - 2.76 mV, +2.4 dBm
        - 3.53 mV, +7.3 dBm
        - 3.32 mV, +4.1 dBm
      * - M1 gate
        - 5.68 mV, +2.8 dBm
        - 5.45 mV, +6.4 dBm
        - 5.04 mV, +3.2 dBm
      * - s1
        - 3.96 mV, +2.0 dBm
        - 3.83 mV, +9.0 dBm
        - 3.29 mV, +5.5 dBm
      * - M1 current
        -
        - 110 uA, +8.3 dBm
        - 92.9 uA, +5.0 dBm
      * - d1
        - 6.54 mV, -1.3 dBm
        - 4.77 mV, +3.0 dBm
        - 5.48 mV, +0.5 dBm
      * - s2
        - 7.30 mV, -0.9 dBm
        - 5.24 mV, +3.3 dBm
        - 5.78 mV, +0.6 dBm
      * - d2
        - 50.7 mV, -3.8 dBm
        - 35.0 mV, 0.0 dBm
        - 33.3 mV, -3.4 dBm
      * - M3 gate
        - 14.7 mV, -4.1 dBm
        - 10.4 mV, 0.0 dBm
        - 10.3 mV, -3.6 dBm
      * - M3 current
        -
        - 389 uA, -5.1 dBm
        - 264 uA, -7.0 dBm
      * - x
        - 11.8 mV, -10.3 dBm
        - 7.94 mV, -7.4 dBm
        - 6.97 mV, -11.0 dBm
      * - d3
        - 43.9 mV, -10.9 dBm
        - 30.5 mV, -6.9 dBm
        - 21.2 mV, -11.2 dBm
      * - rfout
        - 37.9 mV, -10.9 dBm
        - 26.6 mV, -6.9 dBm
        - 18.7 mV, -11.1 dBm

   The products first rise at M3. Up to M3's gate the input stage keeps its
   intercept at -4.1 dBm on the extracted core (0 to -3.6 dBm on the
   schematic), 6 to 7 dB above the whole circuit's, and the path from M3's
   gate to node x takes it to -10.3 dBm. About half of that fall is M3's
   own transconductance (its channel current reads -5.1 and -7.0 dBm on the
   schematic) and the rest is node x, where the capacitance of M3's drain
   and of the pair takes part of M3's current at a voltage that Ma and Mb
   set through their square law. From x to rfout the intercept moves by
   under 0.7 dB, so the output swing adds almost nothing, and both ranges
   read nearly the same intercept. The extracted core reads 4 dB below the
   schematic because its gain to M3's gate is 3 dB higher (14.7 against
   10.4 mV a tone) and its node x swings 3.4 dB more.

   At the -40 dBm a tone where the intercept is read, M3's gate swings by
   14.7 mV a tone (29 mV peak for both tones), M1's gate by 5.7 mV, d1 by
   6.5 mV, s2 by 7.3 mV and d2 by 51 mV, on the extracted core at
   tt_27C_1v2. Each product lies 58 to 86 dB under its tone, so the
   stages are read well inside their third-order region.

   With the bias and the steering pair as they are, the gain to M3's gate
   is the lever. Noise bounds it before gain does, because the same tap
   sets how far the noise of M3 and Ma is referred to the input. In the
   noise shares bench at ss_125C_0v9 on the schematic, stage two (M3, Ma,
   Rl, Lout and the mixer) holds 0.52 of F - 1 (1.79).

Schematic screening of the levers
   Each lever was first run on the schematic at ss_125C_0v9 and ss_m40C_0v9
   (``two_tone_nodes``, ``ac`` and ``noise`` with ``--schematic``). A tap
   with 0.8 dB less gain at an unchanged load on the d2 tank (Cc2 0.44 pF,
   Ct 0.76 pF) raised the intercept by 0.86 to 0.96 dB and the noise figure
   by 0.17 dB. Twice that cut raised the noise figure by 0.51 dB at
   ss_125C_0v9. More degeneration (Ls 1.2 nH, Lg 1.9 nH) raised M1's
   current intercept by 2.8 dB but the whole circuit's by only 1.0 dB, and
   it cost 0.46 dB of noise figure and 9 dB of S11 (-11.6 dB). The tap
   was therefore taken to the extracted core, and Ls was not.

Attempt 1, a smaller tap ahead of M3
   Cc2 went from 0.46 to 0.44 pF (17.1 um square) and Ct from 0.62 to
   0.76 pF (22.4 um square), which cuts the gain to M3's gate by about
   0.8 dB and keeps the tap's load on the d2 tank, so the tank stays where
   it was. The table gives the model's two-tone IIP3 in the low range (the
   transistors' own in parentheses) and the rows it moved, from ``signoff
   sim signoff/haclna.toml ac noise model`` on the extracted core at each
   corner. At ss_m40C_0v9_pbcs the gain, step, S11 and noise figure are
   those of the model bench's own transistor decks, because the ``ac``
   deck's operating point stalled there (see below). P1dB at ff_125C_0v9,
   the worst corner, reads -16.69 dBm, against -17.9 dBm before.

   .. list-table::
      :header-rows: 1

      * - Corner
        - IIP3, low range (dBm)
        - Gain, high range (dB)
        - Step (dB)
        - Noise figure (dB)
        - S11 (dB)
      * - tt_27C_1v2
        - -10.13 (-9.97)
        - 26.89
        - 6.36 to 6.62
        - 2.73
        - -15.6
      * - ss_m40C_0v9
        - -12.17 (-11.98)
        - 19.80
        - 5.86 to 5.91
        - 3.29
        - -14.9
      * - ss_125C_0v9
        - -7.56 (-7.36)
        - 21.15
        - 5.80 to 5.91
        - 4.18
        - -16.1
      * - ff_125C_0v9
        - -6.44 (-6.38)
        - 24.13
        - 6.28 to 6.58
        - 3.63
        - -15.4
      * - ff_m40C_1v32
        - -9.19 (-9.26)
        - 26.30
        - 6.75 to 6.95
        - 2.35
        - -15.6
      * - ss_125C_0v9_rbcs
        - -7.23 (-7.04)
        - 22.17
        - 5.92 to 6.01
        - 3.86
        - -17.7
      * - ss_m40C_1v32
        - -12.33 (-12.07)
        - 24.74
        - 6.35 to 6.44
        - 2.55
        - -17.5
      * - ff_m40C_1v32_rwcs
        - -11.33 (-11.11)
        - 26.49
        - 6.52 to 6.66
        - 2.34
        - -17.7
      * - ss_m40C_0v9_pbcs
        - -11.45 (-11.45)
        - 21.70
        - 6.01 to 6.19
        - 2.96
        - -15.7

   The intercept rose by 0.9 dB where it was known before (-11.05 to
   -10.13 dBm at tt_27C_1v2, -13.23 to -12.33 dBm at ss_m40C_1v32), and the
   noise figure at ss_125C_0v9 rose from 3.97 to 4.18 dB. Every row was
   met, but the gain at ss_m40C_0v9 fell by 0.9 dB to 19.80 dB and the
   noise figure sat 0.02 dB under the 4.2 dB that the attempts were held
   to, so no deeper cut fits.

Attempt 2, a larger load resistor after M3
   With the tap of attempt 1, Rl went from 390 to 495 Ohm (4.5 um long) to
   win the gain back after M3, where it adds no products. The gain at
   ss_m40C_0v9 came back to 20.62 dB and the noise figure at ss_125C_0v9
   fell to 4.16 dB, while the intercept held (-10.08 dBm at tt_27C_1v2,
   -12.17 dBm at ss_m40C_0v9, -7.57, -6.57 and -9.19 dBm at ss_125C_0v9,
   ff_125C_0v9 and ff_m40C_1v32). The loaded Q of d3 rose with it, and the
   step at ff_m40C_1v32 reached 6.90 to 7.15 dB, 0.22 dB above the 6.93 dB
   of before, so Rl was not kept at that value.

Row ac deck stalled at the slow cold corners
   The ``ac`` deck's operating point on the default solver failed gmin and
   source stepping on the extracted core at ss_m40C_0v9_pbcs, and it was
   still in its transient operating point after 8 minutes, when it was
   stopped. On the schematic the same deck stalled at ss_m40C_0v9 for the
   circuit as it stood and for the Ls variant, and was stopped after
   100 s, while the tap variants converged in seconds. The figures at those
   corners were read instead from the model bench's own ac and noise
   decks, which solve the operating point with KLU and give the same gain,
   step, S11 and noise figure as the row decks to 0.01 dB where both ran.

Attempt 3, a smaller step in Rl
   With the tap of attempt 1, Rl went to 443 Ohm (4 um long), halfway to
   attempt 2. Over the nine corners (ss_m40C_0v9_pbcs from the model
   bench's decks) the gain was 20.25 dB or more (ss_m40C_0v9), the step
   5.84 to 7.05 dB, the noise figure at most 4.17 dB (ss_125C_0v9) and S11
   at most -14.9 dB. The intercept read -10.10 dBm at tt_27C_1v2,
   -12.18 dBm at ss_m40C_0v9 and -12.30 dBm at ss_m40C_1v32. The drawn
   core passed DRC and LVS. The p1db bench at
   ff_125C_0v9 stopped with too small a time step at 12.4 ns, in its top
   step at -8 dBm, so the row had no figure, and the change was not kept.

What was kept and what is left
   None of the three attempts was kept. Attempt 1 met every row, but it cut
   the worst gain from 20.7 to 19.8 dB and raised the worst noise figure from
   3.97 to 4.18 dB, so the binding rows would lose margin for a stretch row,
   and the tap stays at Cc2 0.46 pF and Ct 0.62 pF. With attempt 1 the low
   range's intercept read -6.44 to -12.33 dBm over the nine corners, the
   best figure found, and it met -10 dBm only at ff_125C_0v9, ss_125C_0v9,
   ss_125C_0v9_rbcs and ff_m40C_1v32. Because the products come from M3 and
   node x and the noise figure bounds the tap, the rest can come only from
   more current or more overdrive in M3, or a lower impedance at x, which
   are set by the bias generator and the steering pair.

p1db bench stopped at the top step
   With Rl at 443 Ohm the p1db deck at ff_125C_0v9 stopped at 12.41 ns with
   a time step of 1e-23 s at node vdd, in the last 0.2 ns of the -8 dBm
   step. The same deck ran through with Rl at 390 Ohm and read -16.69 dBm.
   The cause was not found, so Rl stays at 390 Ohm.

Merged extracted view
---------------------

Every row now runs on the merged view that ``make view`` writes with
``python3 -m haclna.view`` from the netlist of ``signoff extract``. The
figures below come from ``signoff sim`` runs on 2026-12-24, on the merged
view unless a line names the finger-by-finger view (Magic's own netlist,
``-D view=build/extracted/haclna_core.spice``).

Finger-by-finger extraction slow and short of gate resistance
   Magic returned 1,112 MOS instances, 864 of them single fingers of the bias
   generator's DC devices and 248 single fingers of the RF cells. Each one
   was a PSP evaluation at every time point, so the p1db bench took about
   190 s a corner, and the kit's RF model put its 40 Ohm gate lump on every
   finger, so M1's 48 fingers read 0.83 Ohm of gate resistance where its 8
   drawn cells read 5 Ohm. The view merges parallel DC fingers of one size
   on the same nets into one device (w summed, ng the count, junction areas
   and perimeters summed in the merged device's orientation) and splits each
   RF group into as many instances as the schematic has on the same nets,
   each with the schematic's finger count. That leaves 20 DC and 44 RF
   devices. The kit draws a device's mismatch from its total w and l, so a
   merged device keeps the sigma of its fingers together. With the coils of
   the next entry, the two views read:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Fingers, tt_27C_1v2
        - Merged, tt_27C_1v2
        - Fingers, ss_125C_0v9
        - Merged, ss_125C_0v9
      * - Gain, high range, least over the band (dB)
        - 26.82
        - 26.75
        - 22.46
        - 22.61
      * - Step (dB)
        - 6.27 to 6.28
        - 6.41 to 6.45
        - 5.74 to 5.84
        - 5.85 to 5.94
      * - S11, both ranges (dB)
        - -13.5 and -13.4
        - -14.6 and -14.5
        - -12.4 and -12.2
        - -15.4 and -15.2
      * - Noise figure, high range (dB)
        - 2.70
        - 2.75
        - 4.05
        - 4.09
      * - P1dB, low range (dBm)
        - -15.68
        - -15.48
        - -14.95
        - -14.75
      * - Supply power, high and low range (mW)
        - 11.07 and 11.18
        - 11.07 and 11.18
        - 7.41 and 7.51
        - 7.41 and 7.51
      * - Step over 30 seeds at tt_27C_1v2 (dB)
        - 6.19 to 6.36
        -
        -
        - 6.23 to 6.62 (merged)

   The ac, noise, p1db and power benches took 19.5, 9.5, 296 and 14 s a
   corner on the fingers and 1.6, 2.8, 63 and 3.0 s on the merged view, in
   runs that shared the machine with other simulations (the p1db bench took
   15 to 18 s a corner on the merged view on a quieter machine). The seeds
   draw different numbers on the two netlists, because the instances
   differ, so the two spreads are not sample for sample.

Match and step off centre on the merged view
   With each drawn cell's gate lump back, the input resonance moved and the
   gain of the high range rose more than the low range's. Over the nine
   corners S11 read -11.3 dB at tt_27C_1v2 and -10.67 dB at ff_m40C_1v32
   (target -12 dB), and the step over 30 seeds at every corner reached
   7.38 dB at ff_m40C_1v32 (target 7.2 dB). Lg 2.2 nH, Ls 0.9 nH and Lout
   2.2 nH were the coils then. Three attempts followed, each run on the
   ac and noise decks of the merged view at the nine corners with the coils
   as parameters.

   1. Lg from 1.9 to 2.6 nH against Ls from 0.6 to 1.0 nH. Lg 2.4 nH and
      Ls 0.8 nH put S11 under -14 dB at every corner, but the step kept its
      spread, because the match hardly moves the step.
   2. The steering pair and the load. Ma and Mb at 0.15 um instead of
      0.13 um left the step where it was. Rl at 3.0 um instead of 3.5 um
      took 0.14 dB off the step and 0.55 dB off the least gain. Mb's drains
      on vdd instead of vdd2 took 0.25 dB off, so part of the step's excess
      is vdd2 ripple that reaches Ma's gate, but it moves a drawn net.
      None was kept.
   3. Lout from 1.6 to 2.2 nH, which moves the d3 tank against the
      high range's larger gm at node x. 1.8 nH gave a step of 5.77 to
      6.91 dB, 1.75 nH 5.70 to 6.83 dB with a least gain of 21.53 dB, and
      1.7 nH 5.61 to 6.72 dB.

   Lg is now 2.4 nH, Ls 0.8 nH and Lout 1.7 nH. The step over 30 seeds at
   every corner is 5.35 (ss_m40C_0v9) to 6.88 dB (ff_m40C_1v32), S11 is
   -14.3 dB at worst (ff_m40C_1v32), the noise figure 4.09 dB at worst
   (ss_125C_0v9) and the least gain 21.16 dB (ss_m40C_0v9_pbcs).

Bypass fault near the step's limit
   Without XCmb, on a view remade from the patched layout, the step fell
   only to 4.47 to 5.11 dB over the nine corners, so no_mb_gate_bypass
   fails gain_step at ss_m40C_0v9 alone, by 0.03 dB (faults check of
   ``signoff run signoff/haclna.toml --only faults``). A second entry,
   no_mb_gate_bypass_mismatch, plants the same patch against the step over
   30 seeds at every corner, where 39 of 540 values fall under 4.5 dB
   (4.34 dB at worst). Both entries are caught.

P1dB reference read from unsettled steps
   The p1db bench read its reference from the first steps of 8 periods,
   which were still rising when read, so P1dB read 0.4 to 2.1 dB high. The
   deck now runs a .ac at 5.7 GHz in the same run and takes the reference
   from it. Holding the first level at -24 dBm for 24 periods did not give
   the ac gain either: it read 0.22 dB high at a step limit of T/20 and kept
   rising for about 200 periods, to 0.37 dB over the ac gain. At -40 dBm the
   same run settled within 20 periods, 0.07 dB over the ac gain at T/40 and
   0.02 dB at T/80, and at -30 dBm it rose by 0.08 dB. The rise is gain
   expansion: in the saved nodes of that run mb_gate falls by 4.5 mV over
   those 200 periods and node x by 2.8 mV, so the tone shifts the steering
   pair's bias. The tone now holds -40 dBm for 24 periods, which must
   read the ac gain within 0.2 dB, and then rises from -26 dBm in ten 2 dB
   steps of 10 periods at a step limit of T/40 (4.386 ps), each read over
   its last 2 periods. A slow reference at tt_27C_1v2 with steps of 60
   periods at T/80 read -14.32 dBm against -15.48 dBm, in 148 s of ngspice
   against 27 s. The longer steps let the expansion build (up to 0.5 dB),
   so the short steps read the compression about 1.2 dB low, on the safe
   side of the row. Every corner ran through with the trapezoidal method and
   the default trtol, so no deck needs method=gear. The settling level read
   -0.06 to +0.15 dB from the ac gain over the nine corners.

Function bursts at a varying step density
   The pacing sine of the function bench gave 14.7 points a period in the
   bursts after a range change and 23 to 27 elsewhere, and the bursts read
   -0.49 to +1.14 dB from the ac gain at 5.7 GHz over the nine corners. Each
   burst now has a pulse train of its own, connected to nothing else, whose
   corners are breakpoints 3 ns / 516 apart (T/30.17). ngspice cuts the
   order and the step at each breakpoint, so the bursts take 134 to 331
   points a period, and the post script fails a burst whose longest step is
   over T/30. The bursts now read -0.20 to +0.07 dB from the ac gain and
   the step -0.03 to +0.12 dB from it. At ss_m40C_0v9 grids of T/60 and
   T/120 read the low burst 0.06 and 0.09 dB higher than T/30, and the last
   high burst read 21.794 dB after two range changes against 21.797 dB with
   the pin held. The older deck on this tree read 21.736 against 21.734 dB
   there, so the 0.84 dB gap between those two runs seen on the earlier
   core did not come back. A stop time on the last grid corner stalled the
   run at ss_m40C_0v9 for over 15 minutes, and corners past the stop time
   stopped it with too small a time step, so the run stops 1 ns after the
   last burst. The bench takes 9 to 18 s of ngspice a corner against 3 to
   5 s before.

Layout build started KLayout for every PCell
   ``make all`` took 2 min 47 s of wall time and 3.8 CPU-minutes on a clean
   tree, and 150 s of that went to the layout, which started a KLayout
   process for each of its 38 kit cells. Each start loads the kit's PCell
   library in about 3 s. The layout now keeps one KLayout process that
   draws every cell it asks for, over its stdin, and fails on any answer
   but a drawn cell. ``make all -j4`` on a clean tree then took 24 s of wall
   time and 1.5 CPU-minutes, and the GDS has the same shapes and labels on
   every layer as before (a KLayout XOR of both files, run once).

Third gain range
----------------

The lowest range (pin ``lowest_range``, Mb2 and the decoder of
``lna_range``) is in the cells and drawn. The first three entries come
from the finger-by-finger core of an earlier design that was not kept, as
``signoff sim`` ran it outside CI. The others come from the merged view:
from ``signoff run signoff/haclna.toml`` at every corner, or from single
decks of its run folders run again in ngspice with one change, as each
entry says, on 2026-12-24 and 2026-12-25.

Steps short with equal steering cells
   With Ma, Mb1 and Mb2 at 8, 8 and 16 equal cells, the steps were 5.22 to
   5.41 dB and 5.15 to 5.25 dB at tt_27C_1v2, and 4.66 and 4.90 dB at
   ss_125C_0v9, and the high range's gain fell from 27.6 to 24.2 dB at
   tt_27C_1v2. Node x carries the gm of the devices that are on and about
   0.5 pF of wiring (309 fF with two ranges), most of it the kit cell's own
   interleaved strips. The low and lowest ranges have two and four groups
   on, so their gm at x is larger and they lose less signal into its
   capacitance than the high range does. The gain block bench on the
   schematic prints the share of M3's current that reaches Ma in each
   range: 0.70, 0.35 and 0.19 at tt_27C_1v2. With 10 and 22 cells against
   Ma's 8, the steps were 5.22 to 6.98 dB and 5.48 to 6.33 dB over seven
   corners.

High-range gain lost at node x
   The 40 cells put 628 fF of wiring on x and 172 fF on d3, and the d3 tank
   sat below the band. Lout at 1.82 nH, Rl at about 650 Ohm and Ct at
   0.49 pF brought the high range's gain to 26.3 dB at tt_27C_1v2 and
   19.9 dB at ss_m40C_0v9, with a noise figure of 4.30 dB at ss_125C_0v9
   (3.97 dB with two ranges). The core grew to 437 by 402 um.

Compression transients stopped on a time step
   The p1db bench stopped with "Timestep too small" at node vdd at
   ss_m40C_0v9 (10.8 ns into the sweep, near -10.5 dBm), and the lowest
   range's bench at tt_27C_1v2 and ss_m40C_0v9 (near -11 dBm), at trtol 20
   or 40, with or without chgtol 1e-11. The same design took about 100
   time points a period at small signal at the default chgtol, against 20
   with two ranges. The cause of the stop was not found. On the merged
   view, with the charge tolerance of the entry below, both ranges'
   sweeps ran through at all nine corners in every run since.

First step over its limit with ten Mb1 cells
   On the merged view, with 10 Mb1 cells and Lout at 1.6 nH, the first
   step reached 7.31 to 7.43 dB at ff_m40C_1v32 (ac bench at the nine
   corners), over the specification's 7.5 dB with mismatch, and the noise
   figure rose to 4.46 dB at ss_125C_0v9. The step spreads by about 2 dB
   over the corners because the high range loses the part omega Cx / gm_a
   of its current at node x, which is largest at the slow corners. Rl at
   500 Ohm did not narrow that spread. Mb1 has 9 cells now, and the
   interleave puts the odd group's spare cell in the middle of the column.
   Lout then set the high range's gain against the step: at 1.6 nH the
   least gain was 20.43 dB (ss_m40C_0v9_pbcs) and 21.08 dB at
   ss_m40C_0v9, with a step of 5.36 to 6.95 dB; at 1.5 nH the gain was
   19.28 and 20.14 dB. Lout went to 1.55 nH, until the entries below.

Off steering cells slowed the compression transients
   On the cells of that time (9 Mb1 and 22 Mb2 cells, Lout at 1.55 nH),
   a 4.2 ns transient of the p1db deck at tt_27C_1v2 took 109,000 time
   points (about 4,500 a period, 290 s) at the default chgtol of 1e-14,
   1,421 points at 1e-13 and 1,012 at 1e-12 or 1e-11. The off steering
   cells' charges in the kit's RF model set the step. At chgtol 1e-13 the
   p1db deck read -14.525 dBm in the low range and -13.463 dBm in the
   lowest, in 51 s, against -14.512 and -13.464 dBm at 1e-12. The function
   deck read its bursts at 27.068, 20.719, 14.414 and 27.071 dB in 37 s at
   1e-13, against 27.123, 20.784, 14.419 and 27.118 dB in 117 s at the
   default, so the steps moved by 0.009 and 0.060 dB. Both decks hold
   chgtol at 1e-13.

Lowest range compressed early at the hot slow corners
   The first full run of the three ranges read the lowest range's P1dB at
   -17.00 dBm at ss_125C_0v9_rbcs and -15.20 dBm at ss_125C_0v9, under the
   -15 dBm aimed for, where the low range read -15.07 and -13.25 dBm. The
   node voltages of the p1db deck at ss_125C_0v9_rbcs, fitted to the tone
   over the last 2 periods of each step, showed the lowest range 0.6 dB
   down at -22 dBm, with M3's gate swing unchanged. A large tone raises
   stage two's DC current, and vdd2 fell from 860 to 777 mV over the sweep.
   Ma's gate is vdd2, but the Mb gates were bypassed to vss by 17.8 pF
   behind the driver's on-resistance, so they lagged vdd2 by up to 41 mV
   and Ma's share of the current fell. The same deck, run with one change
   to the merged view each time, read:

   - vdd2 held by an ideal source: 7.17 dB small-signal gain in the lowest
     range against 6.45 dB, and no early loss;
   - the Mb drains on vdd: P1dB near -12 dBm, but the low and lowest
     ranges' gains rose by 0.27 and 0.67 dB, which moves the steps;
   - Ma's gate fed from vdd2 through 1 kOhm and 3 pF: both ranges 1 dB
     lower, and the early loss stayed;
   - Lout returned to vdd: 0.5 dB of early loss stayed;
   - Cmb1, Cmb2a and Cmb2b returned to vdd2: the small-signal gain within
     0.05 dB of before, and P1dB near -12.3 dBm.

   With the three bypasses on vdd2, a full run read the lowest range's
   P1dB at -12.25 dBm at worst (ss_125C_0v9_rbcs) and the low range's at
   -15.41 dBm (ff_125C_0v9). The first step, though, rose to 7.04 dB at
   ff_m40C_1v32 (5.44 dB at ss_125C_0v9), out of the design's window of 5.0
   to 7.0 dB, and to 7.22 dB over 30 seeds.

Steps re-centred with Cmb1 on vss
   The ac deck of that run, at five corners with one change each time,
   read the first step and the second step as below. Cmb1 on vss with
   Cmb2a and Cmb2b on vdd2 took the first step down at the fast cold corner
   and the second step up. Two Mb2 cells fewer took the second step down
   by about 0.4 dB, and Lout at 1.45 nH took the first step down against
   the high range's gain.

   .. list-table::
      :header-rows: 1

      * - Bypasses, Mb2, Lout
        - First step (dB)
        - Second step (dB)
        - Gain at ss_m40C_0v9 (dB)
      * - all on vss, 22, 1.55 nH
        - 5.42 to 6.90
        - 5.84 to 6.72
        - 20.77
      * - all on vdd2, 22, 1.55 nH
        - 5.44 to 7.04
        - 5.81 to 6.66
        - 20.75
      * - Cmb1 on vss, 22, 1.55 nH
        - 5.36 to 6.85
        - 5.90 to 6.85
        - 20.75
      * - Cmb1 on vss, 20, 1.5 nH
        - 5.42 to 6.83
        - 5.57 to 6.45
        - 20.31
      * - Cmb1 on vss, 20, 1.45 nH
        - 5.38 to 6.75
        - 5.58 to 6.45
        - 19.59

   Over 30 seeds the last two read 6.50 to 7.01 dB and 6.41 to 6.92 dB at
   ff_m40C_1v32, and 5.14 to 5.65 dB and 5.10 to 5.61 dB at ss_m40C_0v9.
   The last is in the cells: Cmb1 on vss, Cmb2a and Cmb2b on vdd2, Mb2 at
   20 cells and Lout at 1.45 nH. The p1db deck with Cmb1 on vss, 22 Mb2
   cells and Lout at 1.5 nH read the lowest range at -13.11, -11.38 and -11.84 dBm at ss_125C_0v9_rbcs,
   ss_125C_0v9 and ff_125C_0v9, and the low range at -14.74, -12.90 and
   -15.57 dBm. The high range keeps 19.59 dB at ss_m40C_0v9, 1.66 dB under
   the 21.25 dB of the two-range core.

   The full run of these cells on 2026-12-25 read the first step at 5.39
   to 6.77 dB and the second at 5.60 to 6.47 dB over the nine corners, and
   5.18 to 7.03 dB and 5.44 to 6.60 dB over 30 seeds at each. The lowest
   range's P1dB is -13.07 dBm at worst (ss_125C_0v9_rbcs) and -8.65 dBm at
   tt_27C_1v2, and the low range's -15.02 dBm (ff_125C_0v9) and
   -12.96 dBm. The high range's gain is 24.95 dB at tt_27C_1v2, 19.57 dB at
   ss_m40C_0v9 and 18.71 dB at ss_m40C_0v9_pbcs, its noise figure 2.96 dB
   at tt_27C_1v2 and 4.38 dB at ss_125C_0v9, and S11 is -14.04 dB at worst
   in any range. Over 30 seeds the first step passes the window's 7.0 dB
   by 0.03 dB at ff_m40C_1v32 (sample 9). That follows the attempts of
   this entry and the one before it (ten Mb1 cells, Rl at 500 Ohm, Lout at
   1.55 nH, the bypasses on vdd2), so the figure stands on
   ``signoff/pending``.

Bypass faults inside the specification's steps
   In the first full run, without Cmb1 the first step fell to 4.70 dB at
   worst (ss_125C_0v9), and without Cmb2a and Cmb2b the second step to
   4.77 dB (ss_125C_0v9_rbcs), both inside the specification's 4.5 dB, so
   neither fault failed gain_step or gain_step2. The rows gain_step_window
   and gain_step2_window hold both steps at every corner in the design's
   window of 5.0 to 7.0 dB, which keeps room for mismatch, and the two
   faults are planted against them. In the full run of the
   cells on 2026-12-25, no_mb_gate_bypass took the first step to 4.74 dB
   (ss_m40C_0v9, 8 of 18 values out of the window) and no_mb2_gate_bypass
   the second to 4.52 dB (ss_125C_0v9_rbcs, all 18 out), so both are
   caught. no_mb_gate_bypass_mismatch plants the same patch against the
   first step over 30 seeds at every corner, and there the step fell only
   to 4.52 dB (ss_m40C_0v9 sample 21), so that entry is no longer caught.
   It stays in the configuration and stands on ``signoff/pending`` as a
   listed miss.

Low-range intercept lower with three ranges
   The model bench's two-tone on the transistors reads the low range's IIP3
   at -13.15 dBm at tt_27C_1v2 and -15.87 dBm at worst (ss_m40C_1v32) in
   the full run of 2026-12-25, against -10.48 and -12.53 dBm with two
   ranges. The high and lowest ranges read -14.42 and -11.10 dBm at
   tt_27C_1v2. The cells that changed between the two figures are the
   twenty off Mb2 cells on node x, its wiring, Lout and the bypasses, and
   which of them costs the intercept was not run apart. The stretch row
   iip3 was already unmet with two ranges and stands on
   ``signoff/pending`` (Low range IIP3).

CI budget
---------

Each shortcut below was run once against the slower bench it replaces, at
tt_27C_1v2 on the extracted core (``signoff sim signoff/haclna.toml BENCH
--corner tt_27C_1v2``), and the seconds are those of the ngspice run.

P1dB read high from short steps
   The p1db bench took 283 s for 12 steps of 12 periods. With 3 dB steps of
   6 periods the P1dB read -16.03 dBm, and with 2 dB steps of 6 periods
   -15.84 dBm, against -16.68 dBm. A compressed step's output rises by less
   than its drive, so its own settling error is smaller than that of the
   small-signal steps, and the compression reads low. Steps of 8 periods,
   read over their last 2, bring it back. The compressed steps took up to 90
   time points a period, against the 20 that the step limit sets. trtol 40
   halved that at a cost of 0.05 dB at tt_27C_1v2, but in the first sign-off
   run with it the bench stopped with too small a time step at node vdd near
   -10.5 dBm at ff_m40C_1v32, ff_m40C_1v32_rwcs, ss_m40C_0v9_pbcs and
   ss_m40C_1v32, and so did trtol 20, trtol 200 and reltol 1e-3 in other
   runs. The bench keeps the default trtol. It rose by 2.5 dB every 8
   periods from -28 to -8 dBm, and read -16.69 dBm at tt_27C_1v2 in about
   185 s on the finger-by-finger core. Its reference was still rising, and
   the deck now reads against its own .ac (Merged extracted view).

Function bench bursts
   The bursts of 8 ns, read over their last 4 ns, and the 1 ns step limit of
   the settling part took 167 s. Bursts of 3 ns read over their last 1.5 ns,
   with a 5 ns step limit outside the bursts, read 27.62, 21.30 and 27.61 dB
   against 27.69, 21.42 and 27.70 dB, in 44 s. The tanks are then 0.1 dB
   short of settled, against a margin of more than 11 dB on the rows. The
   bursts keep that length, on the fixed grid of the entry Function bursts
   at a varying step density.

Power bench step
   A 10 ns step limit instead of 5 ns gives the same 11.067 and 11.184 mW in
   10 s instead of 15 s.

ac and stability decks on the default solver
   With three ranges the full run of 2026-12-25 took 2,499 s in the bench
   folders (41.7 CPU-minutes), and its fault no_mb_gate_bypass_mismatch ran
   270 ac decks one after another in 516 s. The ac and stability decks were
   the only row decks left on ngspice's default solver. One ac deck of that
   run (tt_27C_1v2, seed 3) took 0.96 s of CPU alone, 0.41 s of it the
   operating point, and 0.52 s with KLU. In the ac decks of the run before
   (all bypasses on vdd2, 22 Mb2 cells), the first and second steps, the
   gain and S11 read the same to the last printed digit with KLU at
   ff_m40C_1v32, ss_125C_0v9, ss_m40C_0v9, tt_27C_1v2 and ss_m40C_0v9_pbcs.
   Both decks now solve with KLU.

Compression steps at T/30 and chgtol 1e-12
   The p1db deck spends about 80 s a corner on two sweeps. At a step limit
   of T/30 instead of T/40 it took 87, 97 and 84 s at tt_27C_1v2,
   ss_m40C_0v9 and ff_m40C_1v32_rwcs against 110, 134 and 114 s in the full
   run, with the same P1dB in both ranges, but the lowest range's settling
   level read 0.249 dB over the ac gain at tt_27C_1v2, past the deck's
   0.2 dB check. At chgtol 1e-12 instead of 1e-13, run side by side with the
   1e-13 deck, the three corners took 65, 74 and 76 s against 79, 84 and
   75 s, with P1dB within 0.01 dB and the low range's settling level at
   tt_27C_1v2 0.137 dB over the ac gain against 0.100 dB. Neither was kept.

High range's compression sweep ended short
   The p1db_high deck, run by no row, stepped the high range from -32 to
   -14 dBm. With three ranges the high range's gain fell by 1 to 2 dB, and
   in a run of 2026-12-25 at the nine corners the sweep ended before a
   1 dB loss at ss_m40C_0v9, ss_m40C_0v9_pbcs and ss_m40C_1v32 (0.02,
   -0.12 and 0.16 dB at -14 dBm), and ss_m40C_0v9_pbcs took over 20
   minutes at the default chgtol. The deck now holds -42 dBm and steps from
   -28 dBm, and holds chgtol at 1e-13 as the p1db deck does. Its run of the
   same day read P1dB at every corner, -12.04 to -18.91 dBm, in 40 s a
   corner. The six corners that both runs read agree within 0.05 dB
   (ff_m40C_1v32_rwcs) and four of them within 0.005 dB.
