Design notes
============

Each entry is a design failure met while the circuit was built, with its
cause and the fix that is now in the cells. Figures come from schematic runs
of the block benches in ``benches/blocks`` unless an entry says otherwise.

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

M2 replica source drop too large
   The first source resistor of the M2 replica (229 Ohm) dropped 17.9 mV
   against the 14 mV of Ldown. It is now 177 Ohm (14.8 mV).
