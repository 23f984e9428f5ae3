CI budget
=========

CI must finish within 60 minutes on an 8-core machine and within 120 minutes on a 2-core one, so
the budget is kept in core-minutes (CPU time, user plus system): at most 240 in all. Every CI run
prints a ``time:`` line for each build step, with its wall time and the user and system CPU of the
step and all its child processes, and a last line for the whole run.

Measured cost
-------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit ac70c0d, on this
8-core machine, with an empty home folder and ``CI=true``. The run took 729 s of wall time and
1524 s of CPU time (25.4 core-minutes) from start to end. Where a step runs several commands, the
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
     - 3
     - not measured
     - not measured
     - part of set-up
   * - Python set-up (venv and pinned packages)
     - 40.6
     - 39.7
     - 0.66
     - 5, with the unit tests
   * - unit tests (549 tests)
     - 98.4
     - 108.4
     - 1.81
     - 5, with the set-up
   * - cell layouts (8 cells, inv_1, xor2_1, mux2_1, dlxtp_1 and dfxtp_1 by lclayout)
     - 273.2
     - 285.2
     - 4.75
     - 10
   * - LEF views and the route page
     - 4.1
     - 4.6
     - 0.08
     - 10, with the layouts
   * - extraction (``signoff extract``, 8 cells and 3 kit cells)
     - 21.0
     - 28.4
     - 0.47
     - 60, with the characterisation
   * - characterisation (inv_1, xor2_1 and mux2_1 at 3 corners)
     - 223.5
     - 910.9
     - 15.18
     - 60
   * - cell_compare bench (3 cells beside their kit cells)
     - 47.7
     - 81.0
     - 1.35
     - 60, with the characterisation
   * - ``signoff run signoff/cells.toml`` (no faults yet)
     - 16.8
     - 59.1
     - 0.99
     - 60

The architecture gives the cell_compare bench no line of its own, so it is counted here with the
characterisation, which simulates the same cells.

The apt step installed nothing on this machine, because its packages were already there, so its
3 s are not a measure of a fresh machine. ``.ci/run`` prints its wall time from the shell's own
clock. The unit tests now run after the layouts, because some of them read the finished cells.

Where the time goes
-------------------

dlxtp_1 and dfxtp_1 take 160 and 89 of the layouts' 285 CPU seconds. CI routes each with lclayout
from its stored placement, with a limit of its recorded count plus 10: 153 iterations for
dlxtp_1, at about 1.0 s an iteration, and 41 for dfxtp_1, at about 2.2 s. xor2_1 (14 iterations)
and mux2_1 (9) take 12 and 14 s, inv_1 5 s, and the three cells without transistors about 1.6 s
each, mostly in starting Python. ``make routes``, which is never run in CI, prints the CPU of every
recorded lclayout route against the 10 core-minute layout budget. The record at this commit gives
5.88 core-minutes for the five lclayout cells, close to the 4.66 that CI spent on them.

``make routes`` itself costs far more than CI's repeat of the record, because it also routes the
placement of lclayout's flat placer, and a route that does not converge costs the whole limit of
1000 iterations. For dlxtp_1 that attempt ran for 1406 s of CPU and did not route, beside 203 s
for the stored placement. For dfxtp_1 it ran for 2573 s and did not route, beside 124 s for the
stored placement, so one ``make routes`` of dfxtp_1 takes about 43 minutes of wall time with two
jobs. The hierarchical placer is skipped for both, because each has a stored placement. For xor2_1
and mux2_1 every attempt routed, and ``make routes`` of inv_1, xor2_1 and mux2_1 together took 42 s
of wall time with four jobs.

The unit tests route the xor2_1 test case twice, once with the kept met1 tracks and once without,
and the nand2_step test case once. In the run above their set-up took 41.2 s, 18.2 s and 2.8 s of the
unit tests' 98 s. On the moved template and with the contact band, the xor2_1 test case needs 82 routing
iterations with the kept tracks and 22 without. Two unit tests run ngspice once each (6.2 s and
6.0 s in the run above), almost all of it in loading the models. The unit tests print their six
slowest steps in every CI run.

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
     - 8.1, 10.5, 8.1
   * - xor2_1
     - 10
     - 104
     - 85.8, 84.8, 87.2
   * - mux2_1
     - 12
     - 188
     - 209.9, 200.1, 214.0

mux2_1's three decks are 624 of the step's 911 CPU seconds, and the longest of them sets the step's
wall time (223 s). A deck's cost is the model loading plus the transient, and the transient grows
with the number of instances times the transistors in each: the decks above cost about 6 s plus
0.08 to 0.09 s for each instance-transistor. An earlier estimate of 0.044 s, from the xor2_1 test
case's schematic without parasitics run alone, was low by half, because the extracted netlists
carry their wiring capacitance and eight decks ran at once.

The table below projects the cells of the architecture that are not built yet with 6 s plus 0.09 s
for each instance-transistor, a corner. The instance counts follow from each cell's function (25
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
     - measured in CI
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
and the kit cell in it. In the run above it took 79 s of ngspice CPU for three cells, 46 s of them
for mux2_1, whose six arcs each hold nine instances of each library's cell.
