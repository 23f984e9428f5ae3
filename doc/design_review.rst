Design review
=============

This table holds every failing case that a review of the design has found. Each row gives the
case, its severity, the fix that the project adopted (or the reason for none) and the test or run
that covers it. A row names its covering test only once that test runs in CI and catches the case.
Until then it says "not built yet" and names the stage of the work that will build the test. The
first issue builds only the row template and the cells inv_1, tap_1, fill_1 and fill_2, none of
which covers a row, so every row below is still open.

Severity is high where the failure would pass unreported or would stop the stage from working, and
medium where it would be seen at once or cost only time or margin.

Rows R1 to R14 come from the review of the architecture made before any design work, with delays
taken from the kit's sky130_fd_sc_hd Liberty in place of sc12t cells. Rows R15 to R20 come from a
second review of the plan, made by reading it. Nothing was simulated for that review. Their fixes
are written as requirements in the Razor adder stage specification.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - In the chain of alternating nor2_1 and nand2_1, a nand2_1 slice sees its active-high local
       error beside an active-low chain input, so ERR is asserted in every cycle with no error
       present.
     - high
     - A nand2_1 slice takes its flag through an inv_1 off the chain path. The polarity of every
       segment is recorded in the slice description.
     - stage_err_chain, ERR low in quiet cycles. Not built yet (tiled stage).
   * - R2
     - The chain-cut fault ties slice 5's input to the level that means an error, so ERR sticks
       high and every injected error seems to reach it.
     - high
     - The patch ties the input to its segment's no-error level, and the bench requires ERR low
       before and after each injection.
     - Fault err_chain_cut_slice5 against stage_err_chain. Not built yet (tiled stage).
   * - R3
     - With t_d equal to half a period, a shadow latch gated by CLK instead of CLKD passes the
       window bench.
     - high
     - The cell bench uses t_d unequal to half a period and moves D again between the delayed edge
       and the next main edge, in both polarities.
     - razor_window, fault shadow_clock_undelayed. Not built yet (Razor register).
   * - R4
     - A restore mux with its select and data inputs swapped is right whenever D equals the shadow
       at the restore edge.
     - high
     - D differs from the shadow at the restore edge, for shadow 0 and shadow 1. Normal captures
       are checked with shadow 1 and D 1.
     - razor_window, fault restore_mux_swapped. Not built yet (Razor register).
   * - R5
     - Operands driven at clock-to-Q after the main edge, or at CLK's falling edge, reach the input
       shadows while they are open and raise ERR in almost every cycle.
     - medium
     - Operands change only after the delayed edge plus the shadow hold, in the port table, the
       SDC input delays and the benches. The input registers are part of the hold check.
     - stage_vectors with that operand timing, stage_hold on the input registers. Not built yet
       (tiled stage).
   * - R6
     - Timing-driven placement removes the buffers of the pulse generator's chain, so CLKD rises
       about 0.15 ns after CLK and nothing fails.
     - high
     - The pulse generator is dont_touch, ``make block`` fails if the routed chain differs from the
       RTL's, and t_d is measured after extraction.
     - ``make block`` chain check, extracted t_d. Not built yet (synthesised block).
   * - R7
     - Floorplanning deletes exerciser cells that drive no port, so dlxtp_1 disappears and the
       routed check fails.
     - high
     - The exerciser's outputs go to block ports and its instances are dont_touch.
     - signoff routed check. Not built yet (synthesised block).
   * - R8
     - STA times the path through the Razor D to ERR arc into the flags in one cycle, reports about
       -2 ns, and setup and hold repair chase it.
     - medium
     - A written multicycle of 2 (hold 1) from CLK through the ERR pins to the flags. The CLKD to
       ERR path stays single cycle. R19 covers what this leaves unchecked.
     - Block STA report with the written exceptions. Not built yet (synthesised block).
   * - R9
     - A global restore at the next main edge must fit the shadow, comparator, OR tree, chain,
       26-load RESTORE tree, mux and setup into half a cycle. That path is as long as the adder,
       so the restore can never work at a supply where errors occur.
     - high
     - The stage only reports errors. Slice flags sample each or4_1 at the next main edge and the
       chain carries them in the cycle after. RESTORE is a stage input, proved at cell level and
       on the spine at nominal supply. The stage is specified at tt and 1.80 V from -40 to 125 C,
       with hold at ff. Figures at ss are reported, not claimed.
     - Derivation of T in the clocking document, stage_restore, supply_sweep flag failures. Not
       built yet (clocking, tiled stage, supply sweep).
   * - R10
     - With CLKD an inverted CLK, the whole ripple is shorter than half a period at ff_n40C_1v95, so
       every sum needs a pad, and pads sized there slow the carry path about 1.6 times at tt.
     - high
     - CLKD comes from a pulse generator whose chain uses the same buf_2 as the pads, half a cycle
       at tt and never longer. T is derived from both the datapath and the flag path.
     - Derivation of T from characterised delays in the clocking document. Not built yet
       (clocking).
   * - R11
     - At the measured ngspice speed, one 64-vector run of a stage of 3,000 to 5,000 transistors
       takes 27 to 100 minutes on one thread.
     - high
     - Every vector runs in Icarus with SDF from the extracted parasitics. ngspice runs short decks
       on named vectors that save only ports and probed nets.
     - stage_vectors in Icarus, CI time per step. Not built yet (tiled stage).
   * - R12
     - Characterising every sweep step with full tables and Razor constraints costs 3 to 8
       core-hours.
     - high
     - Each step characterises only the arcs at the stage's slews and loads, with Razor
       constraints by bisection from the previous step. One step is compared with full tables.
     - Full-table comparison at one step. Not built yet (supply sweep).
   * - R13
     - The CI estimate left out model loading for each deck, the Razor constraint groups, the
       fault reruns and the 2-core machine.
     - high
     - The budget is kept in core-minutes (240 in all), every CI run prints each step's CPU and
       wall time, constraint table sizes are chosen to fit, and a step over budget goes back to
       review.
     - Measured core-minutes in the CI budget record. Not built yet (first issue, then every
       issue).
   * - R14
     - repair_timing caps hold buffers at a share of the instance count, so a stage of about 300
       instances gets about 100 pads where it needs hundreds.
     - medium
     - Hold repair passes an explicit -max_buffer_percent and repeats until hold is met at
       ff_n40C_1v95, and fails if it is not. Both stages report their pad counts.
     - Block hold report at ff_n40C_1v95. Not built yet (synthesised block).
   * - R15
     - In the supply sweep, a sum that arrives after the delayed edge is missed by both the main
       flip-flop and the shadow. Q equals the shadow, ERR stays low and no setup or hold check
       fires, so the wrong sum is counted as a good one. The error rate can even seem to fall as
       the supply drops.
     - high
     - After every delayed edge, each shadow is compared with the RTL value for the operands that
       were launched. A mismatch counts as a shadow failure, as does an X.
     - supply_sweep shadow comparison. Not built yet (supply sweep).
   * - R16
     - The shadow keeps a failed datum only until the next main edge, but ERR can be sampled one
       cycle later. A RESTORE asserted in answer to ERR therefore loads a later datum.
     - high
     - The port and recovery tables say that a reported error is corrected only by replaying
       operands, and that RESTORE can't correct it. RESTORE stays as a mechanism of the cell and
       the spine.
     - stage_err_chain, ERR high exactly two main edges after the failing edge. Not built yet
       (tiled stage).
   * - R17
     - At a restore edge, Q takes the old shadow value while the shadow reopens and takes the new
       D, so every register whose D differed from its shadow raises ERR in the next cycle.
     - medium
     - RESTORE is registered at every main edge, and the registered value blocks the slice flags
       at the following main edge.
     - stage_restore, ERR low for the restore edge. razor_window, ERR checked after the restore
       as well as Q. Not built yet (Razor register, tiled stage).
   * - R18
     - An ungated chain of half a cycle is idle again only at the next main edge at tt. With slower
       gates, CLKD falls late and its low pulse narrows, and it vanishes when gates are about twice
       as slow. The sweep would then measure the pulse generator instead of the adder.
     - high
     - CLK gates the chain at several taps, so that the chain resets soon after CLK falls.
       CLKD's minimum low width is characterised and checked at every corner and swept supply.
     - CLKD minimum low width in the razor_dfxtp_1 Liberty, clock failures in supply_sweep. Not
       built yet (Razor register, clocking, supply sweep).
   * - R19
     - The multicycle of 2 through the ERR pins lets STA time the flag path from the datum's
       on-time arrival. A datum that the shadow catches at its setup limit has only T - t_d to
       reach the flag, and nothing checks that.
     - high
     - For both stages, a separate timing check starts each flag path at the Razor D pin with the
       datum at the shadow's setup limit. stage_err_chain places its late data there.
     - Flag budget check on both stages, stage_err_chain. Not built yet (tiled stage, synthesised
       block).
   * - R20
     - At the restore edge D equals the shadow for most registers, so stage_restore passes with
       RESTORE cut off from a slice.
     - high
     - At the restore edge D differs from the shadow at all 26 registers, in both polarities over
       the cases. A new fault ties RESTORE low in one slice.
     - stage_restore, fault restore_spine_cut_slice3. Not built yet (tiled stage).
