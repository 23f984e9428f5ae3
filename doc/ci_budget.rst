CI budget
=========

CI must finish within 60 minutes on an 8-core machine and within 120 minutes on a 2-core one, so
the budget is kept in core-minutes (CPU time, user plus system): at most 240 in all. Every CI run
prints a ``time:`` line for each build step, with its wall time and the user and system CPU of the
step and all its child processes, and a last line for the whole run.

Measured cost
-------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit 93cebff, on this
8-core machine, with an empty home folder and ``CI=true``. The run took 485 s of wall time and
543 s of CPU time (9.0 core-minutes) from start to end. Where a step runs several commands, the
wall time is the sum of theirs, although make runs some of them at once.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - step
     - wall (s)
     - CPU (s)
     - core-minutes
     - budget (core-minutes)
   * - system packages (``apt-get``)
     - 5
     - not measured
     - not measured
     - part of set-up
   * - Python set-up (venv and pinned packages)
     - 59.7
     - 57.7
     - 0.96
     - 5, with the unit tests
   * - unit tests (505 tests)
     - 104.8
     - 112.9
     - 1.88
     - 5, with the set-up
   * - cell layouts (6 cells, inv_1, dlxtp_1 and dfxtp_1 by lclayout)
     - 283.2
     - 291.5
     - 4.86
     - 10
   * - LEF views and the route page
     - 2.8
     - 3.7
     - 0.06
     - 10, with the layouts
   * - extraction (``signoff extract``, 6 cells)
     - 9.7
     - 14.9
     - 0.25
     - 60, with the characterisation
   * - characterisation (inv_1 at 3 corners)
     - 9.0
     - 25.0
     - 0.42
     - 60
   * - ``signoff run signoff/cells.toml`` (no faults yet)
     - 10.5
     - 32.0
     - 0.53
     - 60

The apt step installed nothing on this machine, because its packages were already there, so its
5 s are not a measure of a fresh machine. ``.ci/run`` prints its wall time from the shell's own
clock. The unit tests now run after the layouts, because some of them read the finished cells.

Where the time goes
-------------------

dlxtp_1 and dfxtp_1 take 185 and 97 of the layouts' 292 CPU seconds. CI routes each with lclayout
from its stored placement, with a limit of its recorded count plus 10: 153 iterations for
dlxtp_1, at about 1.2 s an iteration, and 41 for dfxtp_1, at about 2.4 s. inv_1 takes 5.0 s with a
limit of one iteration plus 10, and the three cells without transistors about 1.6 s each, mostly
in starting Python. ``make routes``, which is never run in CI, prints the CPU of every recorded
lclayout route against the 10 core-minute layout budget. The record at this commit gives 5.50
core-minutes for the three lclayout cells, close to the 4.78 that CI spent on them.

``make routes`` itself costs far more than CI's repeat of the record, because it also routes the
placement of lclayout's flat placer, and a route that does not converge costs the whole limit of
1000 iterations. For dlxtp_1 that attempt ran for 1406 s of CPU and did not route, beside 203 s
for the stored placement. For dfxtp_1 it ran for 2573 s and did not route, beside 124 s for the
stored placement, so one ``make routes`` of dfxtp_1 takes about 43 minutes of wall time with two
jobs. The hierarchical placer is skipped for both, because each has a stored placement.

The unit tests route the xor2_1 test case twice, once with the kept met1 tracks and once without,
and the nand2_step test case once. In the run above their set-up took 48.7 s, 20.2 s and 3.0 s of the
unit tests' 105 s. On the moved template and with the contact band, the xor2_1 test case needs 82 routing
iterations with the kept tracks and 22 without. Two unit tests run ngspice once each (5.7 s and
5.2 s in the run above), almost all of it in loading the models. The unit tests print their six
slowest steps in every CI run.

The sign-off of six cells spends most of its time in the two DRC engines and in the abutment
array. The abutment check grows with the number of junctions, up to 500 for the full library, so
it is expected to grow several times. That estimate scales the measured time and was not run.

Characterisation
----------------

The characteriser runs one ngspice deck for each cell with logic at each corner. In the run of
commit ca9c1ea, the three inv_1 decks (27 instances of a two-transistor cell each) took 6.9 to
7.9 s of CPU each, 21.9 s in all, in 8.0 s of wall time. Run alone, one such deck takes 5.8 to 6.4 s.
dlxtp_1 and dfxtp_1 are not characterised yet, so they have no deck.

A deck's cost is the model loading plus the transient, and the transient grows with the number of
instances times the transistors in each. The xor2_1 test case of the layout route (10 transistors,
its schematic netlist without parasitics) gives a larger deck of 104 instances: 100 for its four
arcs and 4 for leakage. Run alone at tt_027C_1v80 it took 51.7 s of CPU. Its ngspice statistics
give 7.2 s of netlist loading and 51.1 s of transient, of which 37.7 s went to evaluating the
device models, over 2429 accepted time points with 3.3 Newton iterations each. With four such decks
running at once, one for each corner and one more, each took 61 to 65 s, so the CPU time of a deck
rises by about a quarter when the machine is busy. These runs were made outside CI on the schematic
of a test case, and are not in the CI log.

From these two decks a deck costs about 6 s plus 0.044 s for each instance-transistor. The table
below applies this to the cells of the architecture at one corner. The instance counts follow from
each cell's function (25 table points for each arc, 5 for each quiet side state, one for each input
state), and the transistor counts are assumed for the cells that are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - cell
     - transistors
     - instances
     - CPU per corner (s)
     - source
   * - inv_1
     - 2
     - 27
     - 7
     - measured in CI
   * - xor2_1
     - 10
     - 104
     - 52
     - measured on the test case
   * - inv_4, buf_2
     - 8, 6
     - 27 each
     - 16, 13
     - cost model
   * - nand2_1, nor2_1
     - 4 each
     - 64 each
     - 17 each
     - cost model
   * - or4_1
     - 10
     - 256
     - 119
     - cost model
   * - mux2_1
     - 12
     - 188
     - 105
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

The eleven cells with logic other than the three registers come to about 350 s a corner, or about
18 core-minutes at three corners, which leaves about 42 of the 60 core-minutes for dlxtp_1, dfxtp_1
and razor_dfxtp_1. Their constraint search is not designed yet, so their cost is not projected
here. As a bracket, a 2 x 2 table for each of the Razor register's six constraint groups, each point
found by a sweep of 10 offsets refined once, would take about 960 instances of a cell of some 60
transistors, or about 2500 s a corner by the cost model, which alone is over the budget. The
projection therefore does not yet show 15 cells at three corners within 60 core-minutes, and the
row ``plan:budget:charz_projection`` in ``signoff/pending`` holds it open until the sequential cells'
constraint decks are measured.

Two settings move the cost. or4_1's 140 quiet instances (an input edge under each side state that
moves no output) are more than half of its deck, and one quiet side state for each input would cut
it to about 50 s. Raising ngspice's ``trtol`` from 0.15 to 1 cut the xor2_1 test deck from 51.3 s to
27.3 s of transient run alone (61 to 65 s down to 46 to 52 s with four decks at once), and moved no
delay by more than 0.22 ps, no slew by more than 1.4% (0.8 ps) and no energy by more than 2%. The
characteriser keeps 0.15, the value that the sign-off uses when it simulates the arcs again, until a
budget needs the saving. ``trtol`` of 7 (ngspice's default) moved a slew by 10% and is not used.
