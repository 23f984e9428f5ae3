CI budget
=========

CI must finish within 60 minutes on an 8-core machine and within 120 minutes on a 2-core one, so
the budget is kept in core-minutes (CPU time, user plus system): at most 240 in all. Every CI run
prints a ``time:`` line for each build step, with its wall time and the user and system CPU of the
step and all its child processes, and a last line for the whole run.

Measured cost
-------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit 586b191, on this
8-core machine, with an empty home folder and ``CI=true``. The run took 88 s of wall time and
105.4 s of CPU time (1.8 core-minutes) from start to end.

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
     - 30.7
     - 29.8
     - 0.50
     - 5, with the unit tests
   * - unit tests (257 tests and one listed miss)
     - 44.3
     - 51.2
     - 0.85
     - 5, with the set-up
   * - cell layouts (4 cells, inv_1 by lclayout)
     - 2.1
     - 5.9
     - 0.10
     - 10
   * - LEF views and the route page
     - 1.1
     - 1.7
     - 0.03
     - 10, with the layouts
   * - characterisation
     - none yet
     - none yet
     - none yet
     - 60
   * - ``signoff run signoff/cells.toml`` (no faults yet)
     - 5.9
     - 13.1
     - 0.22
     - 60

The apt step installed nothing on this machine, because its packages were already there, so its
3 s are not a measure of a fresh machine. ``.ci/run`` prints its wall time from the shell's own
clock.

Where the time goes
-------------------

The layouts take 5.9 CPU seconds, of which 2.8 go to inv_1. CI routes inv_1 with lclayout from its
stored placement, with a limit of its recorded count (one iteration) plus 10. The other three cells
take about 1 s each, mostly in starting Python. ``make routes``, which is never run in CI, prints
the CPU of every recorded lclayout route against the 10 core-minute layout budget. The record at this
commit gives 0.04 core-minutes for the one lclayout cell.

A larger cell costs lclayout more. The unit tests route the xor2_1 test case twice, once with the
kept met1 tracks and once without, and the nand2_step test case once. In the run above these took
23.3 s, 10.8 s and 1.6 s of the unit tests' 44 s. Keeping the met1 tracks raised the xor2_1 test
case from 25 to 77 routing iterations. The unit tests print their six slowest steps in every CI
run. The router stops on a count of iterations (1000), not on time, so a cell that lclayout can't
route costs the whole count. The trials of lclayout on this template spent 8 to 21 minutes of one
core on a latch or flip-flop that did not route, which is why CI never repeats a failed attempt.

The sign-off of four cells spends most of its time in the two DRC engines and in the abutment
array. The abutment check grows with the number of junctions (36 for four cells, at most 500 for
the full library), so it is expected to grow several times. That estimate scales the measured
time and was not run.

The characterisation step, which carries the largest share of the budget, has no measurement yet.
