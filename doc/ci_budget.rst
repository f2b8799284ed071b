CI budget
=========

CI runs ``.ci/run`` on a clean clone: it builds the gm/ID tables, the drawn
core, the merged extracted view and the model, runs the tests and the rule
script, then ``signoff run`` on both configurations. A later machine may have
only 2 cores and CI stops after 120 minutes, so the whole run is planned to
stay under 100 CPU-minutes with every range and band in. With three ranges it
is held under 40 CPU-minutes and 10 minutes of wall time on 8 cores, which
leaves the rest for the second band. ``.ci/run`` prints the seconds of every
bench of each configuration (``python3 -m haclna.budget``) and its own CPU
time at the end, so you can hold each run against this table.

The run
-------

The figures come from one run of ``.ci/run`` on a clean clone of main at
commit 688cd1d, with an empty HOME, on 8 cores (8 virtual CPUs of a Xeon at
2.00 GHz), made on 2026-12-25 under ``/usr/bin/time -v``. Every row runs on
the merged extracted view. Its circuits, benches and rows are those of
commit d0bb2a0, whose run on a clean clone on another machine of 8 cores
took 39.1 CPU-minutes (2,214 s user, 130 s system) and 8 min 2 s.

.. list-table::
   :header-rows: 1

   * - Measure
     - Figure
     - Budget
   * - Wall time, whole run
     - 14 min 28 s (867.8 s), over the budget
     - under 10 minutes on 8 cores
   * - CPU time, whole run (user and system)
     - 69.7 minutes (4,010 s user, 170 s system), over the budget
     - under 40 minutes
   * - ``signoff run signoff/haclna.toml``
     - 707 s of wall time, SIGNOFF OPEN
     -
   * - ``signoff run signoff/haclna_core.toml``
     - 56 s of wall time, SIGNOFF PASS
     -
   * - Packages, ``make all``, tests and rule script
     - 105 s of wall time (the rest of the 868 s)
     -
   * - Largest resident memory of one process
     - 472 MB
     -

The run misses the budget of 40 CPU-minutes and 10 minutes, and
signoff/pending lists it as ci_budget. Every bench took 1.6 to 2.0 times
its seconds of the run at d0bb2a0 on the same cells. After the run, the
p1db bench alone at tt_27C_1v2 (``signoff sim signoff/haclna.toml p1db
--corner tt_27C_1v2``, nothing else running) took 188 s of wall time,
against 79 s for the same deck side by side with another in the run that
the design notes record (section CI budget, Compression steps at T/30 and
chgtol 1e-12). The machine is slower, and the design was not changed to
make up for it.

``signoff/haclna.toml`` ended SIGNOFF OPEN because the fault
no_mb_gate_bypass_mismatch is a listed miss in signoff/pending, and every
row passed. CI printed the open items of signoff/pending: that fault, the
first step's window over mismatch, the second band, which is not built, and
the IIP3 stretch row, which ran at every corner and was printed as missed.

Benches
-------

Each figure is the wall time of the run's own folder, as ``python3 -m
haclna.budget`` printed it in that run. A folder's wall time equals its CPU
time while no more runs than cores are started, which holds for every row
bench. The runs shared the 8 cores with each other. A fault's folder holds
its rebuild of the merged view from its own patched layout and its rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - States
     - Corners
     - Samples
     - Runs
     - Seconds a run
     - Seconds
   * - ac
     - high, low, lowest
     - 9
     - 30 at each of the 9 corners
     - 279
     - 1.9
     - 537
   * - noise
     - high
     - 9
     -
     - 9
     - 2.6
     - 23
   * - stability
     - high, low, lowest
     - 9
     -
     - 9
     - 4.4
     - 40
   * - p1db
     - low, lowest
     - 9
     -
     - 9
     - 175.3
     - 1,578
   * - power
     - high, low, lowest
     - tt_27C_1v2
     - 30
     - 31
     - 4.3
     - 133
   * - startup
     - high
     - 9
     -
     - 9
     - 4.5
     - 40
   * - function
     - high, low, lowest, high
     - 9
     -
     - 9
     - 58.8
     - 529
   * - model
     - high, low, lowest (ac, noise and a two-tone of each)
     - 9
     -
     - 9
     - 34.2
     - 308
   * - faults no_mb_gate_bypass (ac), no_mb_gate_bypass_mismatch (ac, 30
       seeds), no_mb2_gate_bypass (ac) and narrow_core_resistor (model)
     - as their rows
     - 9, 9, 9 and 2
     - 30 at each corner for the second
     - 4
     - 92.4
     - 369 (wall)
   * - signoff/haclna_core.toml: ac and the open_via fault
     - high
     - 4
     -
     - 5
     - 6.2
     - 31
   * - Total of the bench folders
     -
     -
     -
     - 373
     -
     - 3,588 (59.8 minutes)

The rest of the 69.7 CPU-minutes is signoff's own work, the extractions of
the core and of each fault's view, DRC and LVS, ``make all`` and the tests.

What changed the cost
---------------------

The last CI run with two ranges, at commit 4b963d8, took 6 min 18 s and
24.6 CPU-minutes (doc/design_notes.rst, Third gain range and CI budget).
The figures below compare it with the run at d0bb2a0 on the same machine:

- The p1db bench runs a second sweep for the lowest range, and the off
  steering cells of the lowest range need chgtol held at 1e-13 in the p1db
  and function decks. It rose from 26.1 to 93.5 s a run.
- The ac, stability, power and function benches run a third state, the
  model bench a third two-tone, and the faults check gained
  no_mb2_gate_bypass.
- The ac and stability decks now solve with KLU, which took one ac deck from
  0.96 to 0.52 s of CPU alone. Before that change the bench folders of a full
  sign-off run of the same cells took 2,499 s and the fault
  no_mb_gate_bypass_mismatch alone 516 s of wall time.
- A step limit of T/30 in the p1db deck took about a quarter off its time
  but failed the deck's check of its settling level, and chgtol 1e-12 saved
  up to a fifth at two of three corners, so neither was kept.

Room for the later work
-----------------------

The figures below are estimates, not measurements. The second band adds a
second signal path whose benches run alongside band A's, about the cost of
today's row benches again. On the machine of the run at d0bb2a0 that is
about 25 to 30 CPU-minutes, and CI would take about 65 to 70 CPU-minutes
and, on 2 cores, about 35 minutes of wall time. On the machine of this run
the row benches took 3,188 s (53 CPU-minutes), and CI would take about 120
to 125 CPU-minutes, past the 100 of the plan, and about an hour of wall
time on 2 cores against CI's 120 minutes. Each addition is timed again by the CI run
that lands it, and this table is brought to that run.
