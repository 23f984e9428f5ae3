CI budget
=========

CI must finish within 60 minutes on an 8-core machine and within 120 minutes on a 2-core one, so
the budget is kept in core-minutes (CPU time, user plus system): at most 240 in all. Every CI run
prints a ``time:`` line for each build step, with its wall time and the user and system CPU of the
step and all its child processes, and a last line for the whole run.

Measured cost
-------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit e2c2893, on this
8-core machine, with an empty home folder and ``CI=true``. The run took 71 s of wall time and
85.9 s of CPU time (1.4 core-minutes) from start to end.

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
     - 36.5
     - 35.6
     - 0.59
     - 5, with the unit tests
   * - unit tests (137 tests)
     - 20.0
     - 22.3
     - 0.37
     - 5, with the set-up
   * - cell layouts (4 cells, inv_1 by lclayout)
     - 2.6
     - 6.4
     - 0.11
     - 10
   * - LEF views and the route page
     - 1.5
     - 1.5
     - 0.03
     - 10, with the layouts
   * - characterisation
     - none yet
     - none yet
     - none yet
     - 60
   * - ``signoff run signoff/cells.toml`` (no faults yet)
     - 7.1
     - 17.0
     - 0.28
     - 60

The apt step installed nothing on this machine, because its packages were already there, so its
3 s are not a measure of a fresh machine. ``.ci/run`` prints its wall time from the shell's own
clock.

Where the time goes
-------------------

The layouts take 6.4 CPU seconds, of which 3.1 go to inv_1. lclayout routes it in one iteration
and its build record gives 1.2 s of wall time to lclayout, where the earlier route spent 9.3 s
failing after 1000 iterations before the gdstk generator drew the cell. The other three cells take
about 1 s each, mostly in starting Python.

A larger cell costs lclayout more. The xor2_1 test case (10 transistors, 9 sites) is routed once in
the unit tests. In a run of ``pytest tests --durations=6`` on commit 2c23373, routing it took 13.3 s
of the unit tests' 18.2 s, which is most of their growth from 10 s. The unit tests print their six
slowest steps in every CI run. The router stops on a
count of iterations (1000), not on time, so a cell that lclayout can't route costs the whole count.
The trials of lclayout on this template spent 8 to 21 minutes of one core on a latch or flip-flop
that did not route, which is why CI must never repeat such an attempt.

The sign-off of four cells spends most of its time in the two DRC engines and in the abutment
array. The abutment check grows with the number of junctions (36 for four cells, at most 500 for
the full library), so it is expected to grow several times. That estimate scales the measured
time and was not run.

The characterisation step, which carries the largest share of the budget, has no measurement yet.
