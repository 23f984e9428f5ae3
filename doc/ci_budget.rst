CI budget
=========

CI must finish within 60 minutes on an 8-core machine and within 120 minutes on a 2-core one, so
the budget is kept in core-minutes (CPU time, user plus system): at most 240 in all. Every CI run
prints a ``time:`` line for each build step, with its wall time and the user and system CPU of the
step and all its child processes, and a last line for the whole run.

Measured cost
-------------

The figures below come from one run of ``.ci/run`` on a clean clone of commit ca9c1ea, on this
8-core machine, with an empty home folder and ``CI=true``. The run took 146 s of wall time and
189 s of CPU time (3.2 core-minutes) from start to end.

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
   * - Python set-up (venv and pinned packages)
     - 38.4
     - 37.5
     - 0.62
     - 5, with the unit tests
   * - unit tests (415 tests and one listed miss)
     - 74.1
     - 81.6
     - 1.36
     - 5, with the set-up
   * - cell layouts (4 cells, inv_1 by lclayout)
     - 3.8
     - 7.5
     - 0.13
     - 10
   * - LEF views and the route page
     - 2.1
     - 2.8
     - 0.05
     - 10, with the layouts
   * - extraction (``signoff extract``, 4 cells)
     - 6.1
     - 9.0
     - 0.15
     - 60, with the characterisation
   * - characterisation (inv_1 at 3 corners)
     - 9.0
     - 23.7
     - 0.39
     - 60
   * - ``signoff run signoff/cells.toml`` (no faults yet)
     - 8.2
     - 23.1
     - 0.39
     - 60

The apt step installed nothing on this machine, because its packages were already there, so its
4 s are not a measure of a fresh machine. ``.ci/run`` prints its wall time from the shell's own
clock.

Where the time goes
-------------------

The layouts take 7.5 CPU seconds, of which 3.8 go to inv_1. CI routes inv_1 with lclayout from its
stored placement, with a limit of its recorded count (one iteration) plus 10. The other three cells
take about 1 s each, mostly in starting Python. ``make routes``, which is never run in CI, prints
the CPU of every recorded lclayout route against the 10 core-minute layout budget. The record at this
commit gives 0.04 core-minutes for the one lclayout cell.

A larger cell costs lclayout more. The unit tests route the xor2_1 test case twice, once with the
kept met1 tracks and once without, and the nand2_step test case once. In the run above these took
30.0 s, 13.4 s and 2.1 s of the unit tests' 74 s. Keeping the met1 tracks raised the xor2_1 test
case from 25 to 77 routing iterations. The router stops on a count of iterations (1000), not on
time, so a cell that lclayout can't route costs the whole count. The trials of lclayout on this
template spent 8 to 21 minutes of one core on a latch or flip-flop that did not route, which is why
CI never repeats a failed attempt. Two unit tests run ngspice once each (6.4 s and 6.1 s in the run
above), almost all of it in loading the models. The unit tests print their six slowest steps in
every CI run.

The sign-off of four cells spends most of its time in the two DRC engines and in the abutment
array. The abutment check grows with the number of junctions (36 for four cells, at most 500 for
the full library), so it is expected to grow several times. That estimate scales the measured
time and was not run.

Characterisation
----------------

The characteriser runs one ngspice deck for each cell with logic at each corner. In the run above,
the three inv_1 decks (27 instances of a two-transistor cell each) took 6.9 to 7.9 s of CPU each,
21.9 s in all, in 8.0 s of wall time. Run alone, one such deck takes 5.8 to 6.4 s.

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
