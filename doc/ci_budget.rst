CI budget
=========

CI must finish within 60 minutes on an 8-core machine and within 120 minutes on a 2-core one, so
the budget is kept in core-minutes (CPU time, user plus system): at most 240 in all. Every CI run
prints a ``time:`` line for each build step, with its wall time and the user and system CPU of the
step and all its child processes, and a last line for the whole run.

Measured cost
-------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit f894bb0, on this
8-core machine, with an empty home folder and ``CI=true``. The run took 56 s of wall time and
67.7 s of CPU time (1.1 core-minutes) from start to end.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - step
     - wall (s)
     - CPU (s)
     - core-minutes
     - budget (core-minutes)
   * - system packages (``apt-get``)
     - 3
     - not measured
     - not measured
     - part of set-up
   * - Python set-up (venv and pinned packages)
     - 26.5
     - 25.7
     - 0.43
     - 5, with the unit tests
   * - unit tests (92 tests)
     - 10.1
     - 11.6
     - 0.19
     - 5, with the set-up
   * - cell layouts (4 cells, lclayout tried on inv_1)
     - 10.4
     - 13.8
     - 0.23
     - 10
   * - LEF views and the route page
     - 1.0
     - 1.0
     - 0.02
     - 10, with the layouts
   * - characterisation
     - none yet
     - none yet
     - none yet
     - 60
   * - ``signoff run signoff/cells.toml`` (no faults yet)
     - 5.1
     - 12.8
     - 0.21
     - 60

The apt step installed nothing on this machine, because ``time`` and ``make`` were already there,
so its 3 s are not a measure of a fresh machine. ``.ci/run`` prints its wall time from the shell's
own clock.

Where the time goes
-------------------

Of the 13.8 CPU seconds of the layouts, 11.0 go to inv_1, and its build record gives 9.3 s of
wall time to lclayout, which fails to route after 1000 iterations before the gdstk generator
draws the cell. The other three cells take about 1 s each, mostly in starting Python. Every cell
with transistors pays this first attempt, so 11 more logic cells at the same cost would add about
2 core-minutes. A larger cell may take lclayout longer to give up, because its router stops on a
count of iterations (1000), not on time.

The sign-off of four cells spends most of its time in the two DRC engines and in the abutment
array. The abutment check grows with the number of junctions (36 for four cells, at most 500 for
the full library), so it is expected to grow several times. That estimate scales the measured
time and was not run.

The characterisation step, which carries the largest share of the budget, has no measurement yet.
