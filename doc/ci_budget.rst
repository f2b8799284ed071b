CI budget
=========

CI runs ``.ci/run`` on a clean clone: it builds the gm/ID tables, the drawn
core, the merged extracted view and the model, runs the tests and the rule
script, then ``signoff run`` on both configurations. A later machine may have
only 2 cores and CI stops after 120 minutes, so the whole run is planned to
stay under 100 CPU-minutes with every range and band in. With two ranges it
is held under 30 CPU-minutes and 8 minutes of wall time on 8 cores, which
leaves the rest for the third range and the second band. ``.ci/run`` prints
the seconds of every bench of each configuration (``python3 -m
haclna.budget``) and its own CPU time at the end, so you can hold each run
against this table.

The run
-------

The figures come from one run of ``.ci/run`` on a clean clone of main at
commit 4b963d8, with an empty HOME, on 8 cores, made on 2026-12-25 under
``/usr/bin/time -v``. Every row runs on the merged extracted view. An
earlier run of the same circuit and benches, at commit e504bf3, took
7 min 5 s and 29.1 CPU-minutes on the same machine and gave the same table
of rows, so the time of one run varies by about a fifth.

.. list-table::
   :header-rows: 1

   * - Measure
     - Figure
     - Budget
   * - Wall time, whole run
     - 6 min 18 s (378 s)
     - under 8 minutes on 8 cores
   * - CPU time, whole run (user and system)
     - 24.6 minutes (1,386 s user, 90 s system)
     - under 30 minutes
   * - ``signoff run signoff/haclna.toml``
     - 292 s of wall time, SIGNOFF PASS
     -
   * - ``signoff run signoff/haclna_core.toml``
     - 31 s of wall time, SIGNOFF PASS
     -
   * - Packages, ``make all``, tests and rule script
     - 55 s of wall time (the rest of the 378 s)
     -
   * - Largest resident memory of one process
     - 466 MB
     -

Both configurations ended SIGNOFF PASS, and CI printed the open items of
signoff/pending: the third range and its fault and the second band, which
are not built, and the IIP3 stretch row, which ran at every corner and was
printed as missed.

Benches
-------

Each figure is the wall time of the run's own folder, as ``python3 -m
haclna.budget`` printed it in that run. A folder's wall time equals its CPU
time while no more runs than cores are started, which holds for every row
bench. The runs shared the 8 cores with each other, so they read more
seconds than the same run alone (the p1db bench takes 15 to 18 s at
tt_27C_1v2 alone and 26.1 s a run here, the function bench 9 to 18 s alone
and 23.6 s here). A fault's folder holds its rebuild of the merged view from its
own patched layout and its rows, which run side by side, so its CPU time is
larger than its wall time.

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
     - high, low
     - 9
     - 30 at each of the 9 corners
     - 279
     - 1.0
     - 266
   * - noise
     - high
     - 9
     -
     - 9
     - 1.5
     - 14
   * - stability
     - high, low
     - 9
     -
     - 9
     - 2.3
     - 21
   * - p1db
     - low
     - 9
     -
     - 9
     - 26.1
     - 235
   * - power
     - high, low
     - tt_27C_1v2
     - 30
     - 31
     - 1.1
     - 34
   * - startup
     - high
     - 9
     -
     - 9
     - 1.9
     - 17
   * - function
     - high, low, high
     - 9
     -
     - 9
     - 23.6
     - 212
   * - model
     - high, low (ac, noise and a two-tone of each)
     - 9
     -
     - 9
     - 12.1
     - 109
   * - faults no_mb_gate_bypass (ac), no_mb_gate_bypass_mismatch (ac, 30
       seeds) and narrow_core_resistor (model)
     - as their rows
     - 9, 9 and 2
     - 30 at each corner for the second
     - 3
     - 63.1
     - 189 (wall)
   * - signoff/haclna_core.toml: ac and the open_via fault
     - high
     - 4
     -
     - 5
     - 3.0
     - 15
   * - Total of the bench folders
     -
     -
     -
     - 372
     -
     - 1,111 (18.5 minutes)

The rest of the 24.6 CPU-minutes is the CPU of the faults' rows beyond their
folders' wall time (the 288 ac runs and 2 model runs of the faults ran side
by side), signoff's own work, the extractions, DRC and LVS, ``make all``
(1.5 CPU-minutes on a clean tree) and the tests.

What changed the cost
---------------------

The CI run before these changes, on the finger-by-finger extraction, took
14 min 33 s of wall time and 90.2 CPU-minutes on 8 cores. Three changes
brought it to 24.6 (doc/design_notes.rst, Merged extracted view):

- The merged view puts 20 DC and 44 RF devices in place of 1,112 fingers.
  In one run of both views at tt_27C_1v2 and ss_125C_0v9 on a loaded
  machine, the older p1db deck took 63 s a corner on the view against 296 s
  on the fingers, and the ac bench 1.6 s against 19.5 s. The model bench
  fell from 83 to 119 s of ngspice a corner to 11 to 16 s.
- The p1db bench reads its reference from a .ac in the same run and steps
  from -26 dBm in 2 dB steps of 10 periods at a step limit of T/40. It takes
  15 to 18 s a corner alone on the view, against about 185 s for the older
  deck on the fingers.
- The layout draws every kit PCell in one KLayout process, which took
  ``make all`` from 3.8 to 1.5 CPU-minutes.

Two changes raised it. The step's mismatch row now runs its 30 seeds at every
corner (270 ac runs in the row and as many again in the fault
no_mb_gate_bypass_mismatch), and the function bench's bursts run on a fixed
grid of at most T/30, which took it from 3 to 5 s to 9 to 18 s a corner
alone.

Room for the later work
-----------------------

The figures below are estimates from the seconds of this run, not
measurements. The third range adds a third state to the ac, stability,
power and function benches, a third two-tone to the model bench, its own
compression bench at the corners of its row and its fault: about 10
CPU-minutes. The second band adds a second signal path whose benches run
alongside band A's, about the cost of today's row benches again: about 20
CPU-minutes. With both, CI would take about 55 to 60 CPU-minutes, which
leaves about 40 under the 100 of the plan, and on 2 cores about 30 minutes
of wall time against CI's 120. Each addition is timed again by the CI run that
lands it, and this table is brought to that run.
