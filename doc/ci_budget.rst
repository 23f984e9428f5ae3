CI budget
=========

CI must finish within 60 minutes on an 8-core machine and within 120 minutes on a 2-core one, so
the budget is kept in core-minutes (CPU time, user plus system): at most 240 in all. Every CI run
prints a ``time:`` line for each build step, with its wall time and the user and system CPU of the
step and all its child processes, and a last line for the whole run.

Measured cost
-------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit 776c62e, on this
8-core machine, with an empty home folder and ``CI=true``. The run took 2048 s of wall time and
11233 s of CPU time (187.2 core-minutes) from start to end. Where a step runs several commands, the
wall time is the sum of theirs.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - step
     - wall (s)
     - CPU (s)
     - core-minutes
     - budget (core-minutes)
   * - system packages (``apt-get``)
     - 4
     - not measured
     - not measured
     - part of set-up
   * - Python set-up (venv from ``/usr/bin/python3`` and pinned packages)
     - 41.5
     - 40.5
     - 0.67
     - 5, with the unit tests
   * - unit tests (971 tests)
     - 302.0
     - 318.9
     - 5.31
     - 5, with the set-up
   * - cell layouts (9 cells, inv_1, xor2_1, mux2_1, dlxtp_1 and dfxtp_1 by lclayout, razor_dfxtp_1 tiled)
     - 256.3
     - 269.3
     - 4.49
     - 10
   * - LEF views and the route page
     - 4.4
     - 5.3
     - 0.09
     - 10, with the layouts
   * - extraction (``signoff extract``, 9 cells and 5 kit cells)
     - 24.8
     - 37.3
     - 0.62
     - 60, with the characterisation
   * - characterisation (9 cells at 3 corners, 39 decks and 48 constraint sessions)
     - 1226.0
     - 9663.4
     - 161.06
     - 60
   * - cell_compare bench (6 cells beside their kit cells)
     - 54.9
     - 213.5
     - 3.56
     - 60, with the characterisation
   * - ``signoff run signoff/cells.toml`` (the razor benches at 3 corners and 3 faults)
     - 133.7
     - 680.6
     - 11.34
     - 60

The characterisation line, with the extraction and the cell_compare bench, came to 165.2
core-minutes, almost three times its 60, and the whole run to 187.2 of the 240 before the stage's
flows, benches and faults. razor_dfxtp_1 alone took 128.9 core-minutes of the characterisation.
The unit tests and the set-up together took 5.98 core-minutes, over their 5, mostly for the
register's second-method test (about 170 s of ngspice) and its model tests in Icarus. The wall time,
34 minutes on 8 cores, holds CI's 60 minutes here, but on 2 cores the run would take about 94
minutes of CPU-bound work before the stage, within the 120 minutes only while nothing else is added.
``plan:budget:charz_projection`` in ``signoff/pending`` holds the overrun, and the finding goes back
to review (R13).

The architecture gives the cell_compare bench no line of its own, so it is counted here with the
characterisation, which simulates the same cells.

The apt step installed nothing on this machine, because its packages were already there, so its
4 s are not a measure of a fresh machine. ``.ci/run`` prints its wall time from the shell's own
clock. The unit tests run after the layouts, because some of them read the finished cells.

Where the time goes
-------------------

dlxtp_1 and dfxtp_1 take 86.6 and 139.6 of the layouts' 269.3 CPU seconds, and the tiler draws
razor_dfxtp_1 in 1.5 s. CI routes each with lclayout
from its stored placement under Debian's Python 3.13.5, with a limit of its recorded count plus
10, and stops where the count differs from the record: 88 iterations for dlxtp_1, at about 0.8 s
an iteration, and 71 for dfxtp_1, at about 1.8 s. xor2_1 (15 iterations) and mux2_1 (16) take 11
and 17 s, inv_1 5 s, and the three cells without transistors about 1.5 s each, mostly in starting
Python. ``make routes``, which is never run in CI, prints the CPU of every recorded lclayout route
against the 10 core-minute layout budget. The record gives 3.56 core-minutes for the five lclayout
cells, and the run at 3ec4f7f spent 3.87 on them. The run at c91ddd0, with the same record, spent 5.55, so
the layouts' CPU varies by half between CI runs on this machine, and the record's CPU times are a
lower bound of CI's, not a forecast.

Under pyenv's Python 3.11.7, the record of 99362b5 gave dlxtp_1 153 iterations and dfxtp_1 41,
from a 21-site placement. That placement takes 339 iterations and 689 s of CPU under 3.13.5, which
would have taken the layouts to about 15 core-minutes, so dfxtp_1 was given a 20-site placement
that routes in 71 (see Layout routes).

``make routes`` itself costs far more than CI's repeat of the record, because it also routes the
placement of lclayout's flat placer, and a route that does not converge costs the whole limit of
1000 iterations. For dlxtp_1 that attempt ran for 1270 s of CPU and did not route, beside 69 s for
the stored placement. For dfxtp_1 it ran for 1763 s and did not route, beside 123 s for the stored
placement, so one ``make routes`` of dfxtp_1 took 1764 s (29 minutes) of wall time with two jobs.
The hierarchical placer is skipped for both, because each has a stored placement. For inv_1,
xor2_1 and mux2_1 every attempt routed, and ``make routes`` of those three and dlxtp_1 together
took 1315 s of wall time with two jobs, almost all of it dlxtp_1's flat attempt.

The unit tests route the xor2_1 test case twice, once with the kept met1 tracks and once without,
the nand2_step test case once, and the cells xor2_1 and mux2_1 once more in a copy of the sources.
The xor2_1 test case needs 30 routing iterations with the kept tracks and 34 without (a run of
those tests outside CI). Four unit tests run ngspice with the kit's models: the plain sweep that
checks the bisection (30.7 s in the run above), the conditioned and unconditioned copies (16.0 s),
and two single decks (about 7 s each), most of it in loading the models. The unit tests print
their six slowest steps in every CI run.

The sign-off of eight cells spends most of its time in the two DRC engines and in the abutment
array. The abutment check grows with the number of junctions, up to 500 for the full library, so
it is expected to grow several times. That estimate scales the measured time and was not run.

Characterisation
----------------

The characteriser runs one deck for each cell with logic at each corner, one deck of clocked edges
and three constraint sessions for each of dlxtp_1 and dfxtp_1, and eight deck families and ten
sessions for razor_dfxtp_1, all on a pool of eight workers in CI. Every deck and session ran with
trtol 2, and the sessions with a largest step of 0.1 ns (see Characterisation). In the run above
they took, in CPU seconds at tt, ss and ff:

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 40

   * - deck or session
     - transistors
     - copies
     - CPU at tt, ss, ff (s)
   * - inv_1
     - 2
     - 27
     - 7.4, 8.8, 8.5
   * - xor2_1
     - 10
     - 104
     - 67.2, 59.5, 61.2
   * - mux2_1
     - 12
     - 188
     - 148.9, 141.8, 146.5
   * - dlxtp_1, clocked edges and leakage
     - 16
     - 66
     - 121.6, 113.0, 122.0
   * - dfxtp_1, clocked edges and leakage
     - 24
     - 48
     - 116.5, 106.6, 119.1
   * - dlxtp_1 setup, hold and pulse-width sessions
     - 16
     - 8, 8, 4
     - 27.6 + 32.2 + 15.0, 24.3 + 27.9 + 13.1, 24.9 + 33.5 + 14.7
   * - dfxtp_1 setup, hold and pulse-width sessions
     - 24
     - 8 each
     - 34.0 + 40.1 + 35.3, 39.7 + 42.0 + 42.9, 39.0 + 45.0 + 45.1
   * - razor_dfxtp_1, the seven arc families
     - 64
     - 25 each
     - 792.5, 737.6, 798.4
   * - razor_dfxtp_1, the quiet family and leakage
     - 64
     - 32
     - 157.5, 161.7, 163.6
   * - razor_dfxtp_1, setup and hold of D to CLK
     - 64
     - 8 each
     - 149.7 + 174.4, 116.2 + 125.0, 133.7 + 147.0
   * - razor_dfxtp_1, setup and hold of D to CLKD
     - 64
     - 8 each
     - 197.8 + 219.2, 148.1 + 176.9, 192.9 + 219.6
   * - razor_dfxtp_1, setup and hold of RESTORE to CLK, two sessions each
     - 64
     - 8 each
     - 739.9, 657.5, 762.4
   * - razor_dfxtp_1, lead of CLKD and its low width
     - 64
     - 8, 4
     - 197.9 + 50.1, 184.7 + 45.3, 234.4 + 47.3

The register took 128.9 of the step's 161.1 core-minutes: 46.9 in its decks and 82.0 in its 30
sessions. The eight other cells took 32.1, against 59.6 at 3ec4f7f with trtol 0.15. One of the
register's sessions of 8 copies costs 120 to 230 s, about 1.6 s for each copy and transient at tt,
or 2.4 s for each 100 transistors of a copy, against 1.5 s for dfxtp_1's setup session, because each
copy is also conditioned through the shadow and carries the wiring of five leaf cells. A deck family of 25 copies
costs about 100 to 135 s. The register's RESTORE groups run in two sessions each, one for each stored
value, because one session of 16 copies took about 500 s at each corner in a run outside CI (on
2026-12-20, at the step of 0.02 ns), against about 2 x 180 s.

One bisection session
~~~~~~~~~~~~~~~~~~~~~

One session is one ngspice process that loads the models once (about 7 s) and runs 12 short
transients, one for each end of the brackets and one for each of the 10 halvings, each over every
copy of the group. A setup session of dfxtp_1 at tt, with 8 copies (2 x 2 table points and two D
edges), took 109.8 s of CPU in CI at 3ec4f7f (trtol 0.15, a step of 0.02 ns), or 1.83 core-minutes:
about 1.07 s for each copy and transient after the loading, or 0.045 s for each transistor, copy and
transient. dlxtp_1's came to 0.051 s. In the run above, at trtol 2 and a step of 0.1 ns, the same
session took 34.0 s.
The cost of one transient grows faster than its copies, because each copy's data edge lands at its
own time and adds its own time steps to every copy: a 3 x 3 session of dfxtp_1 at tt (18 copies,
14 transients) took 282 s against 82 s for the 2 x 2 one (8 copies, 12 transients), in runs of
2026-12-20 outside CI with six workers. The tables are therefore 2 x 2, and the Liberty header says
so.

Against the budget
~~~~~~~~~~~~~~~~~~

The six cells with logic that are not built yet (inv_4, buf_2, nand2_1, nor2_1, or4_1 and conb_1)
were projected at about 17 core-minutes at three corners, by the cost model of the decks at trtol
0.15, so less at trtol 2. The characterisation then comes to about 180 core-minutes against its
60, and the register's sessions alone break it. With the rest of this run's 26 core-minutes, CI
needs about 205 core-minutes before the stage's flows, its benches and its faults, against 240 in
all, and the stage's own lines (15 for the ORFS block, 50 for its benches and faults, 40 for the
supply sweep) take it past 240. The row ``plan:budget:charz_projection`` in ``signoff/pending``
keeps this open, and the budget goes back to review (R13). A register characterised only at the
slews and loads that the stage presents needs one table point in place of four, which the supply
sweep does anyway (R12).

The cell_compare bench runs one deck for each cell with logic at the typical corner, with both the
sc12t cell and the kit cell in it, and one deck and two one-point setup sessions for each storage
cell and for the Razor register beside its kit composite. In the run above it took 3.56
core-minutes for six cells.
