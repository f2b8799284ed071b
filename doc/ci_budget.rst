CI budget
=========

CI runs ``.ci/run`` on a clean clone: it builds the gm/ID tables, the drawn
core and the model, runs the tests and the rule script, then ``signoff run``
on both configurations. A later machine may have only 2 cores and CI stops
after 120 minutes, so the whole run is planned to stay under 100 CPU-minutes,
with room left for the second band. ``.ci/run`` prints the seconds of every
bench of each configuration (``python3 -m haclna.budget``) and its own CPU
time at the end, so you can hold each run against this table.

The table comes from a ``signoff run signoff/haclna.toml`` of 2026-12-24 on
8 cores, on the tree with two ranges, the reworked bias and the two-tone
model, and from ``signoff sim`` runs of the p1db bench at every corner after
it went back to the default trtol. Each figure is the wall time of the run's
own folder, which equals its CPU time while no more runs than cores are
started. The runs shared the 8 cores with each other, so they read up to
1.5 times the seconds of the same run alone (the ac bench takes 14 s alone
at tt_27C_1v2 and 14.8 s a run here).

.. list-table::
   :header-rows: 1

   * - Bench
     - States
     - Corners
     - Samples
     - Seconds a run
     - Seconds
   * - ac
     - high, low
     - 9
     - 30 at tt_27C_1v2
     - 14.8
     - 576
   * - noise
     - high
     - 9
     -
     - 8.2
     - 74
   * - stability
     - high, low
     - 9
     -
     - 18.7
     - 168
   * - p1db
     - low
     - 9
     -
     - 200
     - 1800
   * - power
     - high, low
     - tt_27C_1v2
     - 30
     - 16.5
     - 513
   * - startup
     - high
     - 9
     -
     - 19.0
     - 171
   * - function
     - high, low, high
     - 9
     -
     - 82.1
     - 739
   * - model
     - high, low (two-tone of each)
     - 9
     -
     - 115.3
     - 1038
   * - faults no_mb_gate_bypass (ac) and narrow_core_resistor (model)
     - as their rows
     - 9 and 2
     -
     -
     - 322
   * - Total of signoff/haclna.toml
     -
     -
     -
     -
     - 5401 (90 minutes)

The analog configuration (DRC, LVS, the ac bench at four corners and the
open_via fault), the build and the tests come on top of this. In the
sign-off run above, the CPU time of ``signoff run signoff/haclna.toml`` as a
whole, with the p1db bench at trtol 40 (871 s in all), was 73.6 minutes of
user time and 1.4 minutes of system time, against 74.5 minutes in the table's
sum of its parts at that time.

The matrix was cut before the time step. Mismatch runs the ac bench's steps
and the power bench at tt_27C_1v2 alone. Each transient was shortened and
checked once against a slow reference run, as doc/design_notes.rst (CI
budget) records: the function bench from 167 to 44 s, the power bench from
15 to 10 s, the model bench from about 250 s to 83 to 132 s, and the p1db
bench from 283 to about 185 s at tt_27C_1v2.

The plan aimed at 75 CPU-minutes with the third range in. With two ranges
the p1db bench alone takes 30 minutes at the default trtol, because the
extracted core's compressed steps need up to 90 time points a period, and a
looser trtol stops at the cold corners (doc/design_notes.rst). That leaves
about 10 CPU-minutes under 100 for the third range, which adds its own
compression bench at five corners, a third state to the ac, stability,
power and function benches, and a third two-tone to the model bench. The
third range therefore needs a cheaper compression transient before it can
join CI.
