Characterisation
================

The timing and power views of sc12t are made by the project's own characteriser, ``sc12t/charz``.
It simulates each cell's extracted netlist in ngspice and writes one Liberty library for each corner
(``lib/sc12t__CORNER.lib``) and one Verilog model for each cell (``verilog/NAME.v``). The netlist is
the one that ``signoff extract`` writes to ``build/extracted/NAME.spice``, which is also the netlist
that the sign-off simulates again, so the two can be compared within a few percent.

Running it
----------

``make charz`` extracts the netlists of the built cells and runs the characteriser on them. The
libraries land in ``build/lib/`` and the models in ``build/verilog/``. When the results are the ones
you want, ``make lib`` copies them over the committed views. ``signoff run signoff/cells.toml``
judges the committed views and checks that they equal the rebuilt ones (Liberty figures within 1%
or 0.5 ps, Verilog word for word), so commit them with the change that moved them.

The ngspice runs share a pool of workers, one ngspice process on one thread for each, and each
worker has its own run folder (``build/charz/workerN``). ``CHARZ_JOBS`` sets the number of workers
and defaults to the number of cores. Each run prints its wall and CPU time, and the last line gives
the ngspice CPU of the whole step.

Corners
-------

The corners are read from the locked limits file of the sign-off, so the two never differ.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - supply (V)
     - temperature (C)
   * - tt_027C_1v80
     - tt
     - 1.80
     - 27
   * - ss_125C_1v60
     - ss
     - 1.60
     - 125
   * - ff_n40C_1v95
     - ff
     - 1.95
     - -40

Every run loads the kit's combined models (``libs.tech/combined/sky130.lib.spice``) at the corner's
section and the kit's ngspice start-up settings from ``libs.tech/combined/spinit``, with
``num_threads`` set to 1.

The deck
--------

One deck holds all of a cell's measurements at one corner, so the model loading (about 5 s) is paid
once. The deck instantiates the cell many times, and each instance has its own supply and ground
sources, so its currents can be integrated alone. There are three kinds of instance.

.. list-table::
   :header-rows: 1

   * - instance
     - one for each
     - measures
   * - arc
     - arc and table point (input slew by output load)
     - delay, output slew and internal energy of both output edges, input charge
   * - quiet
     - input, side state in which no output moves, and input slew
     - energy of an input edge that moves no output
   * - leakage
     - input state
     - supply power at the DC operating point

An arc is one input to one output under one side state (the levels of the other inputs) in which
that input moves the output. An input that moves an output under several side states gets one
timing group for each, with its ``when`` and ``sdf_cond``. An input with one such side state gets a
group without ``when``.

Each moving input is a straight ramp from rail to rail. It starts rising at 0.1 ns and starts falling
half a period later, where the half period is the slowest ramp plus 10 ns, so every output settles
before the next edge. The tables are measured by ``.meas`` statements after one transient, and the
leakage by an operating point afterwards, at a gmin of 1e-15 S.

Tables and definitions
----------------------

Delay and slew tables are 5 x 5, indexed by input slew and output load. Input slews are 0.01,
0.0387, 0.1225, 0.3873 and 1.5 ns. Output loads are 0.5, 2, 8, 32 and 128 fF times the cell's drive
(``drive`` in ``cells/library.toml``), and the last load is the output's ``max_capacitance``.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50% of the supply to output at 50%
   * - slew
     - output from 20% to 80% of the supply (rising) or 80% to 20% (falling)
   * - input slew
     - the same thresholds on the input ramp, so a ramp lasts the slew divided by 0.6
   * - input capacitance
     - charge that the input source gives over one edge, divided by the supply, on the arc
       instance with the quickest slew and the lightest load; ``capacitance`` is the mean of the
       rise and fall values
   * - internal energy
     - the mean of the charge that the supply gives and the charge that ground takes back over the
       edge's window, times the supply voltage, less CV\ :sup:`2`/2 of each output load that
       switches and less the standing power over the window
   * - leakage
     - supply power in each input state; ``cell_leakage_power`` is the mean over the states

Taking the mean of supply and ground charge splits the load's CV\ :sup:`2` evenly between the rising
and falling edges, so an inverter's internal energy is much the same on both. The sum of the rise
and fall energies equals what the supply gives over a whole cycle, less the load's CV\ :sup:`2`.

A run stops with an error, and writes no library, when ngspice reports an error or a failed
measurement, when a measurement is missing or is not a number, when an output ends its window more
than 2% of the supply from its rail, when an output slew is zero or less, or when a leakage power is
below zero.

Verilog models
--------------

The Verilog writer reads the typical library and writes each output's function as a continuous
assignment, with one ``specify`` path for each timing group (``if (...)`` for a group with
``when``). The path delays are the ``cell_rise`` and ``cell_fall`` values at the third input slew
(0.1225 ns) and the third load (8 fF times the drive). The supply ports are present only with
``USE_POWER_PINS`` defined, as in the kit's models.

Cells without logic
-------------------

tap_1, fill_1 and fill_2 have only supply ports and no transistors. Each library lists them with
their area, their supply pins, ``dont_touch`` and ``dont_use``, and no leakage, and each has a
Verilog module with its supply ports alone. The sign-off's logic check notes them as cells without
outputs, and its arcs check as cells with no arc to simulate. It asks for no bench or reason for a
row cell whose ports are all supplies.

Checks of the characteriser
---------------------------

The sign-off simulates every kind of figure in the libraries again: delays and slews at one grid
point and at the sharpest bend of each table, input capacitance, three leakage states and each pin's
rise plus fall energy. The unit tests in ``tests/test_charz.py`` cover the characteriser's own code,
and ``tests/test_charz_second_method.py`` characterises an ideal inverter (a controlled source behind
10 kOhm, 5 fF of input capacitance and 1 GOhm of leakage) and compares its delay, slew, input
capacitance, internal energy and leakage with an analytic calculation within 1%.

The cell_compare bench (see Results) also calculates inv_1's delays and energy at a fan-out of four
from the gate oxide and extracted wiring of its load and the typical library's tables, and stops
when its own simulation differs by more than 10% in a delay or 15% in the energy, or when the
slower output edge differs.

The cost of the characterisation and its projection to the full library are given in the CI
budget, under Characterisation.
