CI budget
=========

CI runs ``.ci/run`` on a clean clone: it builds the gm/ID tables, the drawn
core and the model, runs the tests and the rule script, then ``signoff run``
on both configurations. A later machine may have only 2 cores and CI stops
after 120 minutes, so the whole run is planned to stay under 100 CPU-minutes,
with room left for the second band. ``.ci/run`` prints the seconds of every
bench of each configuration (``python3 -m haclna.budget``) and its own CPU
time at the end, so you can hold each run against this table.

The table comes from the run of ``.ci/run`` on a clean clone with an empty
HOME, on 8 cores, made on 2026-12-24 on the tree with two ranges, the
reworked bias and the two-tone model. Each figure is the wall time of the
run's own folder, which equals its CPU time while no more runs than cores
are started. The runs shared the 8 cores with each other, so they read up to
1.5 times the seconds of the same run alone (the ac bench takes 14 s alone
at tt_27C_1v2 and 11.1 s a run here, the p1db bench 185 s alone and 172.5 s
a run here).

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
     - 11.1
     - 431
   * - noise
     - high
     - 9
     -
     - 6.6
     - 60
   * - stability
     - high, low
     - 9
     -
     - 17.1
     - 154
   * - p1db
     - low
     - 9
     -
     - 172.5
     - 1553
   * - power
     - high, low
     - tt_27C_1v2
     - 30
     - 17.2
     - 534
   * - startup
     - high
     - 9
     -
     - 18.0
     - 162
   * - function
     - high, low, high
     - 9
     -
     - 65.5
     - 589
   * - model
     - high, low (two-tone of each)
     - 9
     -
     - 108.4
     - 975
   * - faults no_mb_gate_bypass (ac) and narrow_core_resistor (model)
     - as their rows
     - 9 and 2
     -
     -
     - 238
   * - signoff/haclna_core.toml: ac and the open_via fault
     - high
     - 4
     -
     - 11.6
     - 55
   * - Total of the benches
     -
     -
     -
     -
     - 4751 (79 minutes)

The whole run took 13 min 11 s of wall time and 82.4 CPU-minutes (80.7 of
user and 1.7 of system time, as ``times`` printed it), of which
signoff/haclna.toml took 627 s of wall time and signoff/haclna_core.toml
35 s. The build, the tests, the rule script, the extractions, DRC and LVS
make up the rest.

The matrix was cut before the time step. Mismatch runs the ac bench's steps
and the power bench at tt_27C_1v2 alone. Each transient was shortened and
checked once against a slow reference run, as doc/design_notes.rst (CI
budget) records: the function bench from 167 to 44 s, the power bench from
15 to 10 s, the model bench from about 250 s to 83 to 132 s, and the p1db
bench from 283 to about 185 s at tt_27C_1v2, each alone on the machine.

The plan aimed at 75 CPU-minutes and 15 minutes of wall time on 8 cores with
the third range in. With two ranges the whole run already takes 82 CPU-minutes,
and the p1db bench alone 26 of them at the default trtol, because the
extracted core's compressed steps need up to 90 time points a period, and a
looser trtol stops at the cold corners (doc/design_notes.rst). That leaves
about 18 CPU-minutes under 100 for the third range, which adds its own
compression bench at five corners, a third state to the ac, stability,
power and function benches, and a third two-tone to the model bench. The
third range therefore needs a cheaper compression transient before it can
join CI.
