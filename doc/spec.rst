Razor adder stage specification
===============================

Of the parts that this specification describes, only the Razor register razor_dfxtp_1 is built,
with its Liberty, its Verilog model and its razor_window bench. The stage, its benches and the
supply sweep are not built yet.

The stage razor_add8 adds two 8-bit operands and a carry between two banks of Razor registers
(razor_dfxtp_1), 17 at the inputs (A[7:0], B[7:0], CI) and 9 at the outputs (S[7:0], CO). Every
Razor register samples its D twice, in its main flip-flop at the main edge (CLK rising) and in its
shadow latch at the delayed edge (CLKD rising). Its ERR output is high when the two samples
differ. Each of the eight slices combines the ERR outputs of its registers into an error flag, and
the flags pass along a chain to the ERR port. The stage reports timing errors, and the pipeline
around it corrects them by presenting the operands again.

The cells, slices, hold pads and corners are as the Architecture of the sc12t library and the
Razor adder stage describes them. Below, main edge n falls at time nT, its delayed edge follows it
by t_d, and the operands of edge n are those that the input registers capture at main edge n.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - port
     - direction
     - meaning and timing
   * - A[7:0], B[7:0], CI
     - input
     - Operands. They must change only after the delayed edge plus the shadow hold, and settle
       before the main edge less the setup.
   * - CLK
     - input
     - Clock, 50% duty, period T. Its rising edge is the main edge.
   * - RESTORE
     - input
     - When high at main edge n, every Razor register loads its shadow value instead of D. It must
       be held for the whole cycle before edge n. It can't correct an error that ERR reports.
   * - S[7:0], CO
     - output
     - Registered sum.
   * - ERR
     - output
     - OR of the slice flags. It is high at main edge n+2 when a Razor register failed its capture
       at main edge n, and never reports a restore edge. You correct a reported error only by
       presenting the operands again, each for two main edges.

Delayed clock
-------------

A pulse generator in the end row makes CLKD. CLKD falls with every main edge and rises t_d later,
so each shadow latch is transparent from the main edge to the delayed edge and holds until the next
main edge. A chain of buf_2 driven by inv_4 sets t_d, and the end of CLK's high phase cuts it
short. t_d is half a cycle at tt_027C_1v80 and never longer.

The chain must be gated by CLK at several taps, so that it returns to its idle state soon after CLK
falls. An ungated chain is idle again only one chain delay after CLK falls, which at tt_027C_1v80
is the next main edge. With slower gates CLKD then falls late and its low pulse narrows, until it
vanishes when the gates are about twice as slow. The gating gates are part of the chain when t_d
and T are derived.

CLKD's low pulse must be at least the minimum low width that razor_dfxtp_1 needs on CLKD. That
minimum must be characterised with the cell's other constraints and carried in its Liberty, and
every step of the supply sweep must characterise it again in the same deck as its Razor
constraints. The pulse must be checked against it at every corner at which the stage is simulated
and at every step of the supply sweep.

The check must be a monitor in the bench that measures the low pulse at the CLKD pin of every Razor
register after every main edge. A $width check in the Verilog model does not do this, because
Icarus ignores it. Note that a pulse narrower than a gate's delay is swallowed in Icarus and never
reaches the pin, so a missing pulse counts as too short. A corner or sweep step whose Liberty has
no minimum low width for CLKD fails.

Error reporting and recovery
----------------------------

In normal operation both samples of every register agree and ERR stays low. When a datum misses a
main flip-flop, the steps below follow.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - step
     - when
   * - The main flip-flop misses the datum and the shadow latch catches it.
     - main edge n, delayed edge n
   * - The register's ERR and its slice's or4_1 output are high.
     - from delayed edge n to main edge n+1
   * - The slice flag (dfxtp_1) samples the OR.
     - main edge n+1
   * - The shadow latch reopens, and its copy of the datum is lost.
     - main edge n+1
   * - The flag passes along the chain to ERR.
     - between main edges n+1 and n+2
   * - You sample ERR.
     - main edge n+2
   * - You present the operands again.
     - after main edge n+2

A reported error can be corrected only by presenting the operands again. ERR does not say which
register failed. A failed output register spoils the sum registered at edge n, and a failed input
register the sum registered at edge n+1. You must therefore discard both sums and present again
the operands of edges n-1 and n.

A replayed add can fail again in the same way, because the slow path depends on the operand before
it as well, and the stage keeps no correct copy to fall back on. You must therefore present each
replayed operand for two main edges. For an operand presented for edges m and m+1, keep only the
sum registered at edge m+2 and ignore ERR at edge m+3, which reports the first sum. The second sum
has 2T less the setup to settle, which is longer than any path that the shadow accepts (T + t_d
less the shadow setup), so a replay can fail only where a shadow fails.

RESTORE can't correct an error that ERR reports, because the shadow holds the failed datum only
until main edge n+1, one cycle before ERR can be sampled. A restore asserted in answer to ERR loads
a later datum. The recovery by clock gating in the Razor paper (Razor: A Low-Power Pipeline Based
on Circuit-Level Timing Speculation, section 2.2) keeps the shadow value by stalling the next clock
edge, which this stage does not do.

Restore
-------

RESTORE is kept as a mechanism of the cell and of the RESTORE spine, and is tested at both levels.
A restore at main edge n loads every register with its shadow, which holds the datum caught at
delayed edge n-1. The stage thus repeats the captures of edge n-1 and stalls for one cycle. The
operands presented for edge n are dropped, and you must present them again.

At the restore edge the shadow latches reopen and take the dropped data. Every register whose D
differed from its shadow therefore raises ERR after delayed edge n, although nothing failed. To
keep this off the ERR port, the stage must register RESTORE at every main edge and use the
registered value to block every slice flag at main edge n+1. The flags at any main edge report the
captures of the edge before it, and they must be blocked when that edge was a restore edge and
only then. With restores at two edges in a row, the flags at the second restore edge are therefore
blocked, and the flags at the first are not. The register and the blocking belong to the RTL, so
both stages carry them.

At the restore edge CLKD falls with CLK, so the shadow reopens while the main flip-flop samples it
through the restore mux. The path from CLKD's falling edge through the shadow's D to Q and the mux
to the flip-flop's D must therefore meet the flip-flop's hold against CLK at every Razor register,
with RESTORE high. It must be checked by STA on both extracted stages at every corner, including
the skew between CLK and CLKD that the distribution adds.

Error flag timing
-----------------

A slice flag must catch the latest datum that its shadow latch still accepts. For every Razor
register of both stages, a datum that reaches D at the shadow's setup limit (t_d after main edge n,
less the setup of D to CLKD) must pass through the shadow, the xor2_1, the or4_1 and the wiring to
the flag, and meet the flag's setup before main edge n+1. This must hold at tt and 1.80 V at -40,
27 and 125 C.

The SDC's multicycle of 2 from CLK through the ERR pins to the flags times these paths from the
datum's on-time arrival, which leaves this budget unchecked. It must therefore be checked by a
timing run of its own, on the extracted tiled stage and on the routed synthesised stage, that
starts each path at the Razor register's D pin with the datum at the shadow's setup limit. The
Liberty arc from D to ERR is measured with D well before the delayed edge, so the run must add to
it the 10% push-out that the setup criterion allows at the limit. Below 1.80 V the supply sweep
checks the same budget through its flag failures.

Of the three library corners only tt_027C_1v80 is at tt and 1.80 V. The cells on a flag path of
either stage, razor_dfxtp_1 and dfxtp_1 included, must therefore also be characterised at tt and
1.80 V at -40 and 125 C, with 2 x 2 constraint tables, in two partial Liberty files that only this
run reads. The CI budget of 240 core-minutes is fully allocated, so their cost must come out of the
characterisation step's 60. A run that finds no Liberty for one of the three temperatures fails.

Register models
---------------

Icarus Verilog 13.0, which runs the gate-level benches, ignores the timing checks of a specify
block ($setuphold, $width and the others) and only warns "Timing checks are not supported". A datum
inside a setup or hold window is then captured cleanly. The Verilog models of razor_dfxtp_1,
dfxtp_1 (as slice flag) and dlxtp_1 must therefore check setup and hold in behavioural code, by
comparing the times of the data and clock events, and must drive the stored value to X on a
violation. In razor_dfxtp_1 these are the checks of D against CLKD, and the X goes to the shadow
and so to ERR. The specify blocks keep the path delays, which the SDF annotates.

The limits can't reach the models through the SDF, whose timing checks Icarus ignores as well. Each
bench must set them from the Liberty of its corner or sweep step, and a bench fails if a model that
it uses has no limits. Every sweep step must therefore find the setup and hold of dfxtp_1 together
with the Razor constraints.

Benches
-------

The benches keep what the architecture lists for them and must show the following as well.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - bench
     - must show
   * - razor_window
     - After a restore, ERR is checked as well as Q. The shadow takes D at the delayed edge that
       follows the restore edge, so ERR must be high after that delayed edge when D there differs
       from the restored value and low when it equals it. The stage's flag blocking expects the
       high case.
   * - stage_err_chain
     - The late operand reaches its input register 10 ps before the shadow's setup limit at the
       bench's corner, so that the rounding of the SDF can't put it onto the limit of the model's
       check. A late operand at main edge n raises ERR at edge n+2 and at no other edge, ERR is
       low in every quiet cycle, and 8 of 8 slices reach ERR.
   * - stage_restore
     - A late operand reaches one slice at main edge n, and RESTORE is asserted for edge n+1. At
       edge n+1 the D of all 26 Razor registers must differ from their shadows, and over the cases
       every register must see both shadow 0 with D 1 and shadow 1 with D 0. Every register must
       load its shadow, ERR must be high at edge n+2 (the late operand) and low at edge n+3 (the
       restore edge). In one case RESTORE is asserted for edges n+1 and n+2, and ERR must then be
       low at edges n+3 and n+4.
   * - supply_sweep
     - The figures below at every step, and the first step of each failure. The first clock
       failure must come at a lower supply than the first shadow failure, or not at all, because
       below the first clock failure the shadow failures measure the pulse generator rather than
       the adder. After every reported error the bench replays the operands as the recovery above
       requires, and a replay failure at a step without shadow failures fails the sweep.

At restore edge n+1 the output registers' shadows hold the sum registered at edge n, and their D
is the sum of the operands launched at edge n, so stage_restore must choose its operands for their
sums. For a late A[i], for example, the operands A = 2^i, B = 0, CI = 0 for edge n-1, then
A = 255 - 2^i, B = 255 - 2^i, CI = 1 for edge n with A[i] late, and the complements of the
latter for edge n+1 make all 26 registers differ. The complement of every operand gives the other
polarity.

The supply sweep counts these figures for every main edge n.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - figure
     - counted when
   * - error
     - A register's Q differs from its shadow after delayed edge n.
   * - reported error
     - ERR is high at main edge n+2.
   * - flag failure
     - A register of a slice is in error at edge n and that slice's flag is low or X after main
       edge n+1, or an error at edge n leaves ERR low or X at main edge n+2. Each slice's flag is
       judged against its own registers, because the OR at ERR hides a flag that misses while
       another slice reports the same edge. An X on a flag or on ERR at any main edge is also a
       flag failure.
   * - shadow failure
     - A shadow holds X, or a value other than the RTL's. For an output register that value is the
       sum of the operands that the input registers launched at edge n-1 (their Q between edges
       n-1 and n), and for an input register it is the operand presented for edge n.
   * - clock failure
     - CLKD's low pulse at a Razor register's CLKD pin is shorter than the minimum low width
       characterised at that step, or missing.
   * - replay failure
     - A sum kept from a replay differs from the RTL's.

Faults
------

Like the faults that the architecture lists, this one changes the schematic and the layout
sources together, so that LVS still passes and only the bench can catch it. Its patch begins with
a line that says it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - fault
     - patch
     - fails
   * - restore_spine_cut_slice3
     - The RESTORE input of slice 3's Razor registers is tied low by conb_1, and the other slices
       are intact.
     - stage_restore (slice 3's registers take D instead of their shadows)
