CI budget
=========

CI must finish within 60 minutes on an 8-core machine and within 120 minutes on a 2-core one, so
the budget is kept in core-minutes (CPU time, user plus system): at most 240 in all. Every CI run
prints a ``time:`` line for each build step, with its wall time and the user and system CPU of the
step and all its child processes, and a last line for the whole run.

Measured cost
-------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit c91ddd0, on this
8-core machine, with an empty home folder, ``CI=true`` and no pyenv folder on ``PATH``. The run
took 847 s of wall time and 1720 s of CPU time (28.7 core-minutes) from start to end. Where a step
runs several commands, the wall time is the sum of theirs.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - step
     - wall (s)
     - CPU (s)
     - core-minutes
     - budget (core-minutes)
   * - system packages (``apt-get``)
     - 7
     - not measured
     - not measured
     - part of set-up
   * - Python set-up (venv from ``/usr/bin/python3`` and pinned packages)
     - 54.0
     - 52.7
     - 0.88
     - 5, with the unit tests
   * - unit tests (581 tests)
     - 118.4
     - 135.1
     - 2.25
     - 5, with the set-up
   * - cell layouts (8 cells, inv_1, xor2_1, mux2_1, dlxtp_1 and dfxtp_1 by lclayout)
     - 329.9
     - 339.5
     - 5.66
     - 10
   * - LEF views and the route page
     - 4.4
     - 5.3
     - 0.09
     - 10, with the layouts
   * - extraction (``signoff extract``, 8 cells and 3 kit cells)
     - 21.3
     - 31.2
     - 0.52
     - 60, with the characterisation
   * - characterisation (inv_1, xor2_1 and mux2_1 at 3 corners)
     - 239.7
     - 982.8
     - 16.38
     - 60
   * - cell_compare bench (3 cells beside their kit cells)
     - 56.0
     - 99.6
     - 1.66
     - 60, with the characterisation
   * - ``signoff run signoff/cells.toml`` (no faults yet)
     - 16.2
     - 65.8
     - 1.10
     - 60

The architecture gives the cell_compare bench no line of its own, so it is counted here with the
characterisation, which simulates the same cells.

The apt step installed nothing on this machine, because its packages were already there, so its
7 s are not a measure of a fresh machine. ``.ci/run`` prints its wall time from the shell's own
clock. The unit tests run after the layouts, because some of them read the finished cells.

Where the time goes
-------------------

dlxtp_1 and dfxtp_1 take 107 and 188 of the layouts' 340 CPU seconds. CI routes each with lclayout
from its stored placement under Debian's Python 3.13.5, with a limit of its recorded count plus
10, and stops where the count differs from the record: 88 iterations for dlxtp_1, at about 1.2 s
an iteration, and 71 for dfxtp_1, at about 2.6 s. xor2_1 (15 iterations) and mux2_1 (16) take 13
and 20 s, inv_1 5 s, and the three cells without transistors about 1.8 s each, mostly in starting
Python. ``make routes``, which is never run in CI, prints the CPU of every recorded lclayout route
against the 10 core-minute layout budget. The record at this commit gives 3.56 core-minutes for
the five lclayout cells, and CI spent 5.55 on them. The same routes ran about 1.5 times slower in
this run than when they were recorded (dfxtp_1 187 s against 122.5 s, with the same 71
iterations), so the record's CPU times are a lower bound of CI's, not a forecast.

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
In the run above their set-up took 18.8 s, 21.1 s, 4.1 s and 25.9 s of the unit tests' 118 s. The
xor2_1 test case needs 30 routing iterations with the kept tracks and 34 without (a run of those
tests outside CI, on the same commit). Two unit tests run ngspice once each (7.4 s and 6.8 s in
the run above), almost all of it in loading the models. The unit tests print their six slowest
steps in every CI run.

The sign-off of eight cells spends most of its time in the two DRC engines and in the abutment
array. The abutment check grows with the number of junctions, up to 500 for the full library, so
it is expected to grow several times. That estimate scales the measured time and was not run.

Characterisation
----------------

The characteriser runs one ngspice deck for each cell with logic at each corner, eight at once in
CI. In the run above the decks took, in CPU seconds at tt, ss and ff:

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - cell
     - transistors
     - instances
     - CPU per deck (s)
   * - inv_1
     - 2
     - 27
     - 8.3, 10.6, 9.3
   * - xor2_1
     - 10
     - 104
     - 85.3, 94.0, 92.0
   * - mux2_1
     - 12
     - 188
     - 234.0, 216.9, 230.0

mux2_1's three decks are 681 of the step's 983 CPU seconds, and the longest of them sets the step's
wall time (240 s). A deck's cost is the model loading plus the transient, and the transient grows
with the number of instances times the transistors in each: the decks above cost about 6 s plus
0.08 to 0.10 s for each instance-transistor. The run at ac70c0d, on which the projection below was
made, gave 0.08 to 0.09 s. An earlier estimate of 0.044 s, from the xor2_1 test
case's schematic without parasitics run alone, was low by half, because the extracted netlists
carry their wiring capacitance and eight decks ran at once.

The table below projects the cells of the architecture that are not built yet with 6 s plus 0.09 s
for each instance-transistor, a corner, from the run at ac70c0d. The instance counts follow from each cell's function (25
table points for each arc, 5 for each quiet side state, one for each input state), and the
transistor counts are assumed.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - cell
     - transistors
     - instances
     - CPU per corner (s)
     - source
   * - inv_1, xor2_1, mux2_1
     - 2, 10, 12
     - 27, 104, 188
     - 9, 86, 208
     - measured in CI at ac70c0d
   * - inv_4, buf_2
     - 8, 6
     - 27 each
     - 25, 21
     - cost model
   * - nand2_1, nor2_1
     - 4 each
     - 64 each
     - 29 each
     - cost model
   * - or4_1
     - 10
     - 256
     - 236
     - cost model
   * - conb_1
     - 4
     - 1
     - 6
     - cost model
   * - tap_1, fill_1, fill_2
     - 0
     - 0
     - 0
     - no deck

The eleven cells with logic other than the three registers come to about 650 s a corner, or about
33 core-minutes at three corners, which leaves about 27 of the 60 core-minutes for dlxtp_1, dfxtp_1
and razor_dfxtp_1, and less with the cell_compare bench counted in the same line. Their constraint
search is not designed yet, so their cost is not projected here. As a bracket, a 2 x 2 table for
each of the Razor register's six constraint groups, each point found by a sweep of 10 offsets
refined once, would take about 960 instances of a cell of some 60 transistors, or about 5200 s a
corner by the cost model, which alone is far over the budget. The projection therefore does not
show 15 cells at three corners within 60 core-minutes, and the row
``plan:budget:charz_projection`` in ``signoff/pending`` holds it open until the sequential cells'
constraint decks are designed and measured.

Two settings move the cost. or4_1's 140 quiet instances (an input edge under each side state that
moves no output) are more than half of its deck, and one quiet side state for each input would cut
it to about 130 s. mux2_1's 30 quiet instances are a sixth of its deck. Raising ngspice's ``trtol``
from 0.15 to 1 cut the xor2_1 test deck from 51.3 s to 27.3 s of transient run alone (61 to 65 s
down to 46 to 52 s with four decks at once), and moved no delay by more than 0.22 ps, no slew by
more than 1.4% (0.8 ps) and no energy by more than 2%. The characteriser keeps 0.15, the value that
the sign-off uses when it simulates the arcs again, until a budget needs the saving. ``trtol`` of 7
(ngspice's default) moved a slew by 10% and is not used. These ``trtol`` runs were made outside CI
on the schematic of the xor2_1 test case, and are not in the CI log.

The cell_compare bench runs one deck for each cell at the typical corner, with both the sc12t cell
and the kit cell in it. In the run above it took 97 s of ngspice CPU for three cells, 55 s of them
for mux2_1, whose six arcs each hold nine instances of each library's cell.
