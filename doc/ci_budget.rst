CI budget
=========

CI must finish within 60 minutes on an 8-core machine and within 120 minutes on a 2-core one, so
the budget is kept in core-minutes (CPU time, user plus system): at most 240 in all. Every CI run
prints a ``time:`` line for each build step, with its wall time and the user and system CPU of the
step and all its child processes, and a last line for the whole run.

Measured cost
-------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit 3ec4f7f, on this
8-core machine, with an empty home folder and ``CI=true``. The run took 1012 s of wall time and
4319 s of CPU time (72.0 core-minutes) from start to end. Where a step runs several commands, the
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
     - 43.4
     - 42.2
     - 0.70
     - 5, with the unit tests
   * - unit tests (681 tests)
     - 173.7
     - 190.3
     - 3.17
     - 5, with the set-up
   * - cell layouts (8 cells, inv_1, xor2_1, mux2_1, dlxtp_1 and dfxtp_1 by lclayout)
     - 225.4
     - 237.3
     - 3.96
     - 10
   * - LEF views and the route page
     - 3.7
     - 4.5
     - 0.08
     - 10, with the layouts
   * - extraction (``signoff extract``, 8 cells and 5 kit cells)
     - 22.1
     - 33.7
     - 0.56
     - 60, with the characterisation
   * - characterisation (8 cells at 3 corners, 18 of them constraint sessions)
     - 479.9
     - 3575.3
     - 59.59
     - 60
   * - cell_compare bench (5 cells beside their kit cells)
     - 42.7
     - 144.9
     - 2.41
     - 60, with the characterisation
   * - ``signoff run signoff/cells.toml`` (no faults yet)
     - 17.1
     - 85.9
     - 1.43
     - 60

The characterisation, the extraction and the cell_compare bench, which share the 60 core-minutes of
the characterisation's line, came to 62.6 core-minutes in this run, so that line is over its budget
by 2.6 core-minutes with eight cells. A second run, on a clean clone of 0539331 with the same
decks and sessions, took 51.6 core-minutes for the characterisation and 54.9 for the line, so the
same work lands on either side of the budget from one run to the next. The projection below breaks
it by far more either way.
``plan:budget:charz_projection`` in ``signoff/pending`` holds it open, and the finding goes back to
review (R13).

The architecture gives the cell_compare bench no line of its own, so it is counted here with the
characterisation, which simulates the same cells.

The apt step installed nothing on this machine, because its packages were already there, so its
7 s are not a measure of a fresh machine. ``.ci/run`` prints its wall time from the shell's own
clock. The unit tests run after the layouts, because some of them read the finished cells.

Where the time goes
-------------------

dlxtp_1 and dfxtp_1 take 70 and 130 of the layouts' 237 CPU seconds. CI routes each with lclayout
from its stored placement under Debian's Python 3.13.5, with a limit of its recorded count plus
10, and stops where the count differs from the record: 88 iterations for dlxtp_1, at about 0.8 s
an iteration, and 71 for dfxtp_1, at about 1.8 s. xor2_1 (15 iterations) and mux2_1 (16) take 11
and 17 s, inv_1 5 s, and the three cells without transistors about 1.5 s each, mostly in starting
Python. ``make routes``, which is never run in CI, prints the CPU of every recorded lclayout route
against the 10 core-minute layout budget. The record gives 3.56 core-minutes for the five lclayout
cells, and this run spent 3.87 on them. The run at c91ddd0, with the same record, spent 5.55, so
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

The characteriser runs one ngspice deck for each cell at each corner, and for dlxtp_1 and dfxtp_1
also one constraint session for each group (setup, hold, pulse width) at each corner, all on a pool
of eight workers in CI. In the run above they took, in CPU seconds at tt, ss and ff:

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
     - 6.6, 6.3, 6.8
   * - xor2_1
     - 10
     - 104
     - 70.0, 72.0, 71.0
   * - mux2_1
     - 12
     - 188
     - 230.1, 220.0, 231.9
   * - dlxtp_1, clocked edges and leakage
     - 16
     - 66
     - 174.9, 173.8, 173.2
   * - dfxtp_1, clocked edges and leakage
     - 24
     - 48
     - 174.6, 181.0, 158.6
   * - dlxtp_1 setup session
     - 16
     - 8
     - 85.9, 81.9, 81.2
   * - dlxtp_1 hold session
     - 16
     - 8
     - 94.0, 86.6, 90.5
   * - dlxtp_1 pulse-width session
     - 16
     - 4
     - 29.9, 26.9, 23.2
   * - dfxtp_1 setup session
     - 24
     - 8
     - 109.8, 102.2, 110.2
   * - dfxtp_1 hold session
     - 24
     - 8
     - 122.3, 113.9, 119.0
   * - dfxtp_1 pulse-width session
     - 24
     - 8
     - 111.1, 118.0, 114.0

The 18 constraint sessions took 27.0 of the step's 59.6 core-minutes, and the two decks of clocked
edges 17.3. A deck's cost is the model loading plus the transient, and the transient grows with
the number of copies times the transistors in each. The decks of cells with logic cost about 6 s
plus 0.09 to 0.12 s for each copy-transistor, and the decks of clocked edges, whose copies make up
to seven edges each, about 0.15 s. All figures rise by some 20% when eight runs share the eight
cores: the same characterisation on six workers outside CI took 49.7 core-minutes (runs of
2026-12-20).

One bisection session
~~~~~~~~~~~~~~~~~~~~~

One session is one ngspice process that loads the models once (about 7 s) and runs 12 short
transients, one for each end of the brackets and one for each of the 10 halvings, each over every
copy of the group. A setup session of dfxtp_1 at tt, with 8 copies (2 x 2 table points and two D
edges), took 109.8 s of CPU in CI, or 1.83 core-minutes: about 1.07 s for each copy and transient
after the loading, or 0.045 s for each transistor, copy and transient. dlxtp_1's come to 0.051 s.
The cost of one transient grows faster than its copies, because each copy's data edge lands at its
own time and adds its own time steps to every copy: a 3 x 3 session of dfxtp_1 at tt (18 copies,
14 transients) took 282 s against 82 s for the 2 x 2 one (8 copies, 12 transients), in runs of
2026-12-20 outside CI with six workers. The tables are therefore 2 x 2, and the Liberty header says
so.

Projection
~~~~~~~~~~

The six cells with logic that are not built yet (inv_4, buf_2, nand2_1, nor2_1, or4_1 and conb_1)
are projected at about 17 core-minutes at three corners, by the cost model of the decks above.

The Razor register has six constraint groups: setup and hold of D to CLK, of D to CLKD, and of
RESTORE to CLK. Its transistors are those of dfxtp_1, dlxtp_1, mux2_1 and xor2_1 and one
inverter, about 64. At 0.048 s for each transistor, copy and transient, one 2 x 2 session of 8
copies and 12 transients costs about 7 + 96 x 64 x 0.048, or 302 s, and the six groups at three
corners about 5440 s, or 91 core-minutes. That is a lower bound, because each of the register's
copies is also conditioned through a delayed edge, which lengthens its window. The minimum low width
of CLKD and the largest lead of CLKD over CLK are two more searches of the same kind, about 30
core-minutes more at three corners. Its deck of clocked edges, with four arcs (CLK to Q, CLK to
ERR, CLKD to ERR, D to ERR) of 25 copies each, would cost about 64 core-minutes at three corners
by the 0.15 s for each copy-transistor of dfxtp_1's deck.

The characterisation therefore projects to about 59.6 (measured) + 17 + 91 + 30 + 64, or 262
core-minutes, against its budget of 60, and the register's six constraint groups alone break it.
With the rest of this run's 12.4 core-minutes, the cell_compare bench among them, CI would need about 275
core-minutes before the stage's flows, its benches and its faults, against 240 in all. Neither
budget holds. The row ``plan:budget:charz_projection`` in ``signoff/pending`` keeps this open, and
the budget goes back to review (R13). Settings that would move the cost, none of them taken yet:
``trtol`` of 1 in place of 0.15 cut the analysis of one 18-copy setup transient of dfxtp_1 from
22.5 s to 15.7 s and moved its crossings of Q by under 0.2 ps (runs outside CI, on 2026-12-20), and
a register characterised
only at the slews and loads that the stage presents needs one table point in place of four.

The cell_compare bench runs one deck for each cell with logic at the typical corner, with both the
sc12t cell and the kit cell in it, and one deck and two one-point setup sessions for each storage
cell. In the run above it took 2.41 core-minutes for five cells.
