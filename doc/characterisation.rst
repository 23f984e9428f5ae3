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

Each library holds at its own corner only. At 1.60 V the devices are slower at -40 C than at
125 C, so ss_125C_1v60 does not bound the setups of razor_dfxtp_1 below 125 C, and at some other
crossings of these supplies and temperatures its holds exceed those of all three libraries.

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

Latches and flip-flops
----------------------

dlxtp_1 is a latch that stands open while GATE is high and closes on its falling edge. dfxtp_1 is a
flip-flop that stores D at the rising edge of CLK. ``cells/library.toml`` gives each its role and
names its clock, data and output pins. Each is characterised at every corner by one deck of clocked
edges and by three constraint searches (setup, hold and pulse width), each search one ngspice
session.

The deck of clocked edges holds one copy of the cell for each table point, as the deck of a cell
with logic does, but each copy makes up to seven edges in turn, so that every measured edge finds
the cell in a known state. Two of the seven places are measured and get the whole settle time of
``[transient]`` (10 ns past the slowest ramp). The others only condition the copy and get the slowest
ramp plus ``sequential.idle`` (2 ns).

.. list-table::
   :header-rows: 1

   * - copy
     - one for each
     - edges, in turn
     - measures
   * - clock
     - clock slew and load
     - clock up (stores 0), clock down, D up, clock up (Q rises), clock down, D down, clock up (Q falls)
     - delay and slew to Q, and the internal energy of both clock edges that move Q
   * - data (latch only)
     - D slew and load
     - with GATE held high, D up and D down
     - delay and slew from D to Q, and their energy
   * - quiet clock
     - clock slew
     - clock up with D low, clock down, clock up
     - energy of the two clock edges that move no output, and the clock pin's capacitance
   * - quiet data
     - D slew and clock level (a latch: closed only)
     - D up and D down
     - energy of D edges that move no output (``when`` the clock level), and D's capacitance
   * - leakage
     - stored value, D and clock level (six states of the latch, eight of the flip-flop)
     - a clock edge that stores the value, then the clock and D moved to the state's levels
     - the voltage of every inner net at the end of the deck, for the leakage deck

The leakage of a cell that stores a value can't be read from an operating point alone, because the
operating point of a closed latch may converge to either value. Nor can it be read from the
transient, because a node between two devices that are both off takes milliseconds to settle by
leakage, so the current at the end of a 100 ns transient is several times the leakage at a closed
latch's states. A second, small deck holds one copy for each leakage state, with its inputs at the
state's levels, a ``.nodeset`` of every inner net of the cell at the voltage that the transient
left it, and a gmin of 1e-15 S. Its operating point starts from the stored state and settles every
floating node, and the supply power there is the leakage. Q must hold the stored value at that
operating point, within 2% of the supply, or the run stops.

Constraints
~~~~~~~~~~~

Setup, hold and minimum pulse width are found by bisection, with a 10% push-out of the delay to Q as
the criterion. The latch's hold matters most to the stage: with the shadow latch's clock delayed by
t_d, every path into a Razor register must be longer than t_d plus that hold (*Razor: A Low-Power
Pipeline Based on Circuit-Level Timing Speculation*, section 2.1). A copy passes
a step when Q makes its edge to the stored value no later than 1.1 times the delay of the copy's
own reference, and ends the window within 2% of the supply from that value. A latch's hold has no
edge on Q to push out, because Q already holds the value when the latch closes, so it passes when Q
stays within 10% of the swing of its value after D moves. Each copy loads its output with the first
load of the delay tables (0.5 fF per unit of drive). With a heavier load, a datum at the setup limit
is still stored, but its delay to the output is pushed out by more than 10%, most in dlxtp_1.

.. list-table::
   :header-rows: 1

   * - group
     - the copy moves
     - delay to Q from
     - reference
   * - setup
     - the D edge that brings the new value, before the storing edge
     - the clock's storing edge (latch: the D edge)
     - D settled the guard (1.5 ns) plus both half ramps before the storing edge
   * - hold
     - the D edge that takes the stored value away, after the storing edge
     - the clock's storing edge (latch: none, by glitch)
     - D held the guard plus both half ramps after the storing edge
   * - pulse width
     - the falling (high pulse) or rising (low pulse) clock edge
     - the clock edge that stores
     - a pulse of the clock ramp plus the guard

The storing edge is the rising clock edge of the flip-flop and the falling GATE edge of the latch.
A pulse width is searched for storing either value, because the latch needs a longer pulse to
store 0 than to store 1 (188 ps against 141 ps at tt and the quickest slew, in a session of
2026-12-20 outside CI), and the table takes the longer of the two.
The reference is the copy itself at the passing end of its bracket, measured in the first step of
the session, so it has the same slews and load as the copy. The other end of the bracket lies as
far on the other side (a pulse of zero width), where the cell must lose the value. The search first
tries both ends, and stops with an error unless exactly one of them passes, since an end that was
never shown to fail could lie anywhere. Then ``constraints.steps`` (10) halvings follow, and the
table takes the passing end, so each entry lies within one step (3 ps at the quickest slews, 8 ps
at the slowest) on the safe side of the boundary.

Every copy is conditioned. A conditioning clock edge first stores the value opposite to the one
under test, so that the edge under test moves Q and the push-out can be measured. Without it a copy
may already hold the new value, shows no edge and no failure, and the search would end on an end of
its bracket. The edges of all copies share one timeline, which is sized at each corner from the
slowest ramp of the constraint tables: each level of the clock lasts 1.5 ramps (a latch's two), plus
the guard and ``constraints.settle`` (2 ns), so that no reference is itself pushed out.

Constraint tables are 2 x 2, indexed by the clock's slew and then D's (0.01 and 1.5 ns), and pulse
width tables have the same two clock slews. The Liberty header states the size. It follows from the
measured cost of one session: a session's cost grows with the number of copies, because each copy's
D edge lands at its own time and adds its own time steps to every copy of the circuit. A 3 x 3 setup
session of dfxtp_1 at tt (18 copies, 14 transients) took 282 s of CPU, against 82 s for 2 x 2
(8 copies, 12 transients), in runs of 2026-12-20 outside CI (the CI budget gives the CI figures).

The session
~~~~~~~~~~~

Each constraint group at each corner is one ngspice process in pipe mode (``ngspice -p``), driven by
``sc12t.charz.session``. The deck with all copies loads once. Each step then sends ``alter``
commands for the moved source of every copy, a ``tran``, one ``meas`` for each copy and ``destroy
all``, and ends with an ``echo`` of a marker, up to which the reply is read. The bisection state
stays in Python (``sc12t.charz.search``), where the unit tests drive it without a simulator. A
measurement may fail only where Q never crosses, which counts as a failing step, and any other error
line, a missing or garbled value, or ngspice ending the session stops the run.

The two other ways were set aside. A loop written in ngspice's own control language would have to
keep its brackets in ``set`` variables, because vectors made with ``let`` belong to the plot of the
last analysis, and could be tested only through ngspice. The machine's shared library would need a
Python binding, which the project does not import, and a crash inside it would take the
characteriser's own process with it, where a pipe session fails alone with its exit status and log.

The Razor register
------------------

razor_dfxtp_1 stores two values: the main flip-flop takes RESTORE ? shadow : D at CLK's rising edge,
and the shadow latch is open while CLKD is low and holds from CLKD's rising edge. ERR is Q xor
shadow. ``cells/library.toml`` gives it the role ``razor``, and the characteriser (``sc12t.charz.razor``)
writes it as a statetable with the internal nodes IQ (main) and IQS (shadow). Q's ``state_function``
is IQ and ERR's is IQ ^ IQS. OpenSTA 3.1 reads this without a warning, while a ``ff`` group whose
``next_state`` names a latch's variable draws its Warning 1130.

The register's deck of clocked edges is split into eight families at each corner, each its own
ngspice run of at most 32 copies, so that they run side by side. Each copy makes up to nine edges in
turn, of which the sixth and the ninth are measured and take the table's slew. The others only set
the copy's state, are as quick as the quickest slew, and are each followed by ``razor.idle``
(1.5 ns). A measured edge gets the slowest ramp plus ``razor.settle`` (6 ns), in which ERR, the
slowest output, ends its edge at the largest load at ss_125C_1v60; the check that every output ends
its window within 2% of its rail stops the run where it doesn't. ERR depends on the value that the
other storage node holds, so each arc to ERR is measured in both of its side states, in two
families, and the table keeps the slower delay (with its slew) and the mean energy.

.. list-table::
   :header-rows: 1

   * - family
     - copies
     - edges that are measured
     - side states
   * - clock_q
     - CLK slew and load, Q loaded
     - CLK up with D high (Q rises), CLK up with D low (Q falls)
     - shadow 0
   * - clock_err_0, clock_err_1
     - CLK slew and load, ERR loaded
     - as clock_q
     - shadow 0, shadow 1
   * - delayed_0, delayed_1
     - CLKD slew and load, ERR loaded
     - CLKD down with D unlike the shadow, twice, so the shadow opens on the other value
     - Q 0, Q 1
   * - data_0, data_1
     - D slew and load, ERR loaded
     - with CLKD low, D up and D down through the open shadow
     - Q 0, Q 1
   * - quiet
     - slew of each input; 12 leakage states
     - edges of CLK, CLKD, D (CLK low, CLKD high) and RESTORE that move no output; the states'
       conditioning
     - CLK and RESTORE low in every leakage state

Eight constraint groups are searched at each corner by the same 10% push-out as for the latch and
the flip-flop, each in its own session, but RESTORE's two groups in two sessions each, one for Q
storing 1 and one for 0, whose tables are merged entry by entry. In the run of 2026-12-20 that
measured it (outside CI), one session of both values took about 500 s of CPU at each corner, against
about 200 s for a session of eight copies. The copies condition both storage nodes first with quick
edges, so that the edge under test moves the judged output. Only the edges under test take the
table's slews, which keeps each transient short. ERR serves as the view of the shadow: in the groups
of CLKD, CLK stores the opposite of the value under test first and stays high, so ERR is high
exactly when the shadow holds the new value.

.. list-table::
   :header-rows: 1

   * - group
     - Liberty
     - the copy moves
     - judged
   * - setup_clk, hold_clk
     - D, ``setup_rising`` and ``hold_rising`` to CLK, when !RESTORE
     - D before (after) CLK's rise, with CLKD high and RESTORE low
     - Q, push-out
   * - setup_clkd, hold_clkd
     - D, ``setup_rising`` and ``hold_rising`` to CLKD
     - D before (after) CLKD's rise, which closes the shadow
     - ERR, push-out (setup, from the D edge) or a glitch under 10% (hold)
   * - setup_restore, hold_restore
     - RESTORE, ``setup_rising`` and ``hold_rising`` to CLK
     - RESTORE's edge before (after) CLK's rise, with the shadow unlike D, for Q storing 1 and 0
     - Q, push-out
   * - pulse_clkd
     - CLKD, ``min_pulse_width``, ``fall_constraint``
     - the rise that ends a low pulse of CLKD, for the shadow taking 1 and 0
     - ERR, push-out from CLKD's fall
   * - lead_clkd
     - CLKD, ``non_seq_hold_rising`` to CLK, when RESTORE
     - CLKD's fall before CLK's rise at a restore edge, with D unlike the shadow, for both values
     - Q, push-out; the table holds minus the smallest lead that still loads the shadow

A restore and a lead are searched for both stored values, because a select pin must work storing
either level, and their tables keep the worse. The lead is the largest time by which CLKD may fall
before CLK rises at a restore edge while the main flip-flop still takes the shadow's old value (the
shadow reopens when CLKD falls, and D then reaches the flip-flop through the shadow and the mux).
Liberty has no lead constraint, so it is a ``non_seq_hold_rising`` of CLKD against CLK whose value is
minus the lead: CLKD's fall must come no earlier than CLK's rise less the lead.

Every deck and session runs with trtol 2. Against trtol 0.15, in scratch runs of 2026-12-20 outside
CI, the register's CLK to Q deck at tt came within 0.12% in delay, 0.6% in slew and 0.07% in
charge, in 122 s against 215 s of CPU, and its setup of D to CLK gave the same table. The sessions
also take a largest step of 0.1 ns (``constraints.max_step``) where the decks take 0.02 ns, because
a session judges a 10% push-out rather than a delay to 5%. The register's setup of D to CLK at tt
gave the same table with either step, in 144 s against 229 s of CPU, and the setup of dfxtp_1 that
the unit tests bisect stays on their plain sweep (97.75 ps), where trtol 7 puts it one step off
(94.79 ps).

Verilog models
--------------

The Verilog writer reads the typical library and writes each output's function as a continuous
assignment, with one ``specify`` path for each timing group (``if (...)`` for a group with
``when``). A latch or flip-flop gets an ``always`` block that stores D into ``IQ``, a path from the
clock edge to Q (and from D to Q for the latch), a ``$setuphold`` for each D edge and a ``$width``
for each pulse. Each check takes the greatest value of its table, so a gate-level simulation flags
every violation that some slew in the tables could give. The path delays are the ``cell_rise`` and ``cell_fall`` values at the third input slew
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

The sign-off also works each latch and flip-flop at its setup, hold and pulse width and disturbs it
30% short of them, at one grid point. ``tests/test_search.py`` tests the bisection without a
simulator (a limit just inside and just outside the bracket, brackets in both orders, and a search
in which every offset or no offset passes, which must fail) and the session's reading of ngspice's
replies. ``tests/test_sequential.py`` checks the waveforms, the push-out and glitch criteria just
inside and outside their limits, the deck's plan and the views, and runs the extracted dfxtp_1 of
``tests/cases/charz`` twice in ngspice. One run shows that a copy without its conditioning edge,
its slave latch left on the new value, ends on the same value as a conditioned copy but never
moves Q, so it never passes. The other compares the setup of a D rise at 10 ps slews, found by
bisection, with a plain sweep of offsets 4 ps apart in one transient, built from waveforms of its
own, which must put the boundary within one of its steps of the bisection and more than two steps
from the D fall's setup.

The cell_compare bench (see Results) also calculates inv_1's delays and energy at a fan-out of four
from the gate oxide and extracted wiring of its load and the typical library's tables, and stops
when its own simulation differs by more than 10% in a delay or 15% in the energy, or when the
slower output edge differs.

The cost of the characterisation and its projection to the full library are given in the CI
budget, under Characterisation.
