Design review
=============

This table holds every failing case that a review of the design has found. Each row gives the
case, its severity, the fix that the project adopted (or the reason for none) and the test or run
that covers it. A row names its covering test only once that test runs in CI and catches the case.
Until then it says "not built yet" and names the stage of the work that will build the test. The
library so far holds the row template and the cells inv_1, xor2_1, mux2_1, tap_1, fill_1, fill_2,
dlxtp_1, dfxtp_1 and the Razor register razor_dfxtp_1, with their Liberty and Verilog views and the
register's razor_window bench. Rows C5 to C10, C13, C17, C19, C20 and P1, on the layout routes and
the row template, C18 and C21, on the constraint search, and C2 to C4, R3, R4, R25 and R31, on the
Razor register, have their fixes and tests. C11, C12, C15 and C16 are covered on the lclayout route,
and C14 by the template page, and all five wait for the stick generator, which no cell has needed
yet. R13 has its measurements, which show the characterisation over its budget, and R26, R29 and
R30 are covered for the register alone. Every other row is still open.

Severity is high where the failure would pass unreported or would stop the stage from working,
medium where it would be seen at once or cost only time or margin, and low where a requirement is
worded wrongly for a corner case, so that a bench written to it would fail a correct design. A
finding that turned out to be wrong keeps its row, with severity none and the reason in place of a
fix.

Rows R1 to R14 come from the review of the architecture made before any design work, with delays
taken from the kit's sky130_fd_sc_hd Liberty in place of sc12t cells. Rows R15 to R20 come from a
second review of the plan, made by reading it. Nothing was simulated for that review. Rows R21
to R29 come from the review of the change that adopted R15 to R20, made on the kit's
sky130_fd_sc_hd delays as stand-ins and one Icarus run, with nothing of sc12t simulated. Rows R30
to R32 were found by reading the plan while the specification was written. The adopted fixes of
rows R15 onwards are written as requirements in the Razor adder stage specification, and R32 is
still without a fix. Rows C1 to C5 come from the review of the second plan change, which worked
cases by reading the plan and lclayout's code, and rows C6 to C9 from the review of the layout
route change, made the same way. Rows C10 to C16 come from the review of the poly contact change:
C10 from a measurement that started it, C11 to C14 from a reviewer who worked cases through small
test layouts in Magic, and C15 and C16 from a second review of the template move, made with small
test layouts through the kit's KLayout deck and Magic. Rows C17 to C21 come from the fourth
review, which built clean clones under both interpreters, ran short lclayout routes under each, and
timed a constraint deck and a bisection session of dfxtp_1.
Row P1 comes from a routed block reported with the task that set the two-crossing pin rule.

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
     - razor_window's rows ``late`` and ``early`` at every corner (t_d is 0.4 of the period, and D
       moves again after the delayed edge and after CLK's fall), and the fault
       shadow_clock_undelayed, which fails ``late``.
   * - R4
     - A restore mux with its select and data inputs swapped is right whenever D equals the shadow
       at the restore edge.
     - high
     - D differs from the shadow at the restore edge, for shadow 0 and shadow 1. Normal captures
       are checked with shadow 1 and D 1.
     - razor_window's row ``restore`` at every corner, with shadow 0 and shadow 1, and the fault
       restore_mux_swapped, which fails that row.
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
     - Every CI run prints each step's CPU and wall time, and the CI budget gives the measured
       core-minutes of each step, of each characterisation deck and constraint session, and of the
       whole characterisation. With the Razor register the characterisation measured 161.1
       core-minutes in CI at 776c62e (165.2 with extraction and the cell_compare bench), against its
       60, and the whole run 187.2 of the 240, so the step is back for review
       (``plan:budget:charz_projection``).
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
   * - R21
     - The review took the sweep's reference for an output shadow to be the sum of the operands
       from the main edge just before the delayed edge. That is one edge late, so a correct shadow
       would count as a failure and a sum that arrives early without its hold pad would pass.
     - none
     - None, because the specification names edge n-1, which in the review's own case (delayed
       edge 5) gives the sum 2, so the early sum 4 is a shadow failure. The change text given to the
       review said "the previous main edge", which can be read as edge n, and the specification now
       says between which edges the input registers' Q is taken.
     - supply_sweep shadow comparison, as for R15. Not built yet (supply sweep).
   * - R22
     - Flag failures were judged on ERR alone. When two slices are in error at the same edge, a
       slice whose flag misses its late OR is hidden by the other slice's flag. A flag whose setup
       is violated is captured cleanly in Icarus (R29). In both cases no flag failure is counted.
     - high
     - Each slice's flag is judged at the next main edge against the errors of its own registers,
       and an X on a flag or on ERR is a flag failure. The flag's model turns setup and hold
       violations into X, and every sweep step finds the flag's setup and hold for it.
     - supply_sweep flag failures per slice. Not built yet (supply sweep).
   * - R23
     - Replay repeats the add that failed. If the operand before it is the same as before the
       failure, the same slow path is excited and the shadow catches the datum again after ERR can
       use it, so the stage can fail on every replay and never make progress.
     - medium
     - Each replayed operand is presented for two main edges, only the second sum is kept and ERR
       for the first sum is ignored. The second sum has 2T less the setup, longer than any path
       that the shadow accepts (T + t_d less the shadow setup).
     - supply_sweep replays after every reported error and compares the kept sums with the RTL.
       Not built yet (supply sweep).
   * - R24
     - With restores at two edges in a row, the flags at the second restore edge carry the first
       restore's false errors. The rule forbade blocking the flags at a restore edge, so the first
       restore would raise ERR.
     - low
     - The flags at a main edge are blocked when the edge before it was a restore edge, and only
       then. stage_restore gains a case with two restores in a row.
     - stage_restore, ERR low for both restore edges. Not built yet (tiled stage).
   * - R25
     - razor_window judged ERR after a restore by D at the restore edge, while the shadow takes D at
       the delayed edge. When D moves between the two edges, a correct cell fails.
     - low
     - ERR after a restore is judged against D at the delayed edge, high when D differs from the
       restored value and low when it equals it.
     - razor_window's row ``after_restore`` at every corner, with D moving between the restore edge
       and the delayed edge, both equal to and unlike the restored value.
   * - R26
     - No clock failure could ever be recorded. A minimum low width of CLKD emitted as $width is
       ignored by Icarus, a pulse narrower than a gate's delay vanishes in Icarus before any check,
       and a sweep step need not characterise the width. Clock failures coming below shadow
       failures would then pass without being tested.
     - high
     - A bench monitor measures CLKD's low pulse at the CLKD pin of every Razor register and counts
       a missing pulse as a clock failure. Every sweep step characterises the width in the deck of
       its Razor constraints, and a corner or step without it fails.
     - The minimum low width of CLKD is characterised at every corner (group ``pulse_clkd``) and
       carried in the register's Liberty. The bench monitor, the sweep's width and the clock
       failures are not built yet (supply sweep, stage benches).
   * - R27
     - The flag budget must hold at tt and 1.80 V at -40 and 125 C, but none of the three library
       corners is there, so its timing run has no Liberty and fails. Two more full corners would
       cost about 40 core-minutes in a budget that is already fully allocated.
     - medium
     - The cells on the flag paths of both stages are characterised at tt and 1.80 V at -40 and
       125 C with 2 x 2 constraint tables, for this run only, within the characterisation step's
       60 core-minutes.
     - Flag budget timing run at -40, 27 and 125 C, characterisation time in the CI budget record.
       Not built yet (Razor register, tiled stage).
   * - R28
     - stage_err_chain placed its late operand on the shadow's setup limit, where the model's X
       check also sits, so 1 ps of rounding in the SDF decides whether ERR is X. The flag budget
       run took the D to ERR arc as it stands, which leaves out the push-out of about 10% at the
       setup limit.
     - medium
     - The late operand arrives 10 ps before the limit. The flag budget run adds the 10% push-out
       of the setup criterion to the D to ERR delay.
     - stage_err_chain, flag budget timing run. Not built yet (tiled stage).
   * - R29
     - Icarus Verilog 13.0 ignores the timing checks of a specify block and only warns "Timing
       checks are not supported". A run of it here captured a datum 0.05 ns inside a 0.5 ns setup
       cleanly and passed a 0.1 ns low pulse through a 0.5 ns $width. Models that rely on
       $setuphold never make an X, so shadow and flag violations are never counted.
     - high
     - The models of razor_dfxtp_1, dfxtp_1 and dlxtp_1 compare event times in behavioural code
       and drive X on a setup or hold violation. The bench sets their limits from the Liberty of
       its corner or sweep step, since the SDF can't carry them, and fails if a model has none.
     - razor_dfxtp_1's model: ``tests/test_razor_model.py`` violates each limit 0.01 ns inside and
       outside it in Icarus. The models of dfxtp_1 and dlxtp_1 still rely on ``$setuphold`` and
       ``$width``, and the benches that set limits are not built yet
       (``plan:rule:model_timing_checks``, ``plan:rule:model_limits_per_step``).
   * - R30
     - At a restore edge the main flip-flop samples the shadow through the restore mux while CLKD
       falls and the shadow reopens. Where CLKD falls at a register sooner after CLK than the
       shadow's D to Q, the mux and the flip-flop's hold allow, the flip-flop takes the new D in
       place of the restored value. No bench or check covers the skew between CLK and CLKD across
       the stage. Found by reading while the spec was written; nothing was simulated.
     - high
     - A hold check from CLKD's falling edge through the shadow and the restore mux (RESTORE high)
       to the main flip-flop's D against CLK, on the extracted stages at every corner.
     - The register's Liberty carries the largest lead of CLKD's fall over CLK's rise at a restore
       edge as a ``non_seq_hold_rising`` of CLKD to CLK when RESTORE (C2), so STA of a stage sees it
       at every register. STA of both stages is not built yet (tiled stage).
   * - R31
     - Nothing states what the Razor register's model does when the main flip-flop's own setup or
       hold is violated. A model that keeps the old Q counts such a capture as an ordinary late
       datum, and one that drives X makes ERR X. Found by reading; nothing was simulated.
     - medium
     - The model of razor_dfxtp_1 states it: a D-to-CLK setup violation leaves Q at its old value,
       and a hold violation returns Q to it, so ERR rises when the shadow holds the new datum and
       no X is made (C3). Only a violation of D to CLKD, or a CLKD low pulse under its width, makes
       the shadow X. A violation of RESTORE to CLK, or a lead past its limit, makes Q X. Counting
       by the sweep is not built yet (supply sweep).
     - ``test_setup_d_clk``, ``test_hold_d_clk``, ``test_setup_d_clkd``, ``test_hold_d_clkd``,
       ``test_setup_restore``, ``test_hold_restore``, ``test_clkd_low_width`` and
       ``test_clkd_lead_at_restore`` in ``tests/test_razor_model.py``.
   * - R32
     - The stage's setup row holds at tt and 1.80 V from -40 to 125 C and names STA beside the
       ngspice critical-delay bench, but Liberty is characterised only at the three corners, so
       STA has no tt view at -40 or 125 C. This is the datapath form of R27. Found by reading;
       nothing was simulated.
     - medium
     - Not fixed yet. Either the datapath cells are characterised at tt and 1.80 V at -40 and
       125 C within the characterisation budget, or the ngspice critical-delay bench alone holds
       the row at those temperatures, with the reason written beside it.
     - Critical-delay bench, STA. Not built yet (stage comparison).
   * - C1
     - With only the six central cells, tap_1 and the fillers, ORFS stops: synthesis buffers every
       input port, floorplan looks up the tie cells, and repair, clock tree synthesis and hold
       repair need a buffer.
     - high
     - buf_2 and conb_1 are built with the block, through every check, and the platform names them
       as its buffer, clock buffer, hold buffer and tie cells.
     - signoff's routed check on the block. Not built yet (platform and routed block).
   * - C2
     - At a restore edge the shadow reopens when CLKD falls, and new D reaches the main flip-flop
       through the latch and the mux. If CLKD leads CLK by more than that path, the register loads D
       instead of its shadow, and nothing in the Liberty relates CLKD to CLK.
     - high
     - The largest lead for which Q still takes the shadow is characterised at every corner
       (group ``lead_clkd``, for both stored values, the smaller kept) and carried as a
       ``non_seq_hold_rising`` of CLKD to CLK when RESTORE. razor_window restores with CLKD leading
       by that limit, where Q must take the shadow, and 30% past the limit at its own slew, where Q
       must take D.
     - razor_window's rows ``restore_lead`` and ``restore_past_lead`` at every corner.
   * - C3
     - If the model drives Q to X on a D-to-CLK setup violation, ERR and the flag go X, and the
       sweep counts a flag failure where the shadow has simply caught a late datum.
     - high
     - A D-to-CLK violation leaves Q at its old value, so ERR rises when the shadow holds the new
       value, and only a D-to-CLKD violation makes the shadow X.
     - ``test_setup_d_clk``, ``test_hold_d_clk``, ``test_setup_d_clkd`` and ``test_hold_d_clkd`` in
       ``tests/test_razor_model.py``. razor_edge_sweep is not built yet (edge sweep).
   * - C4
     - A planted fault that voids a bench run is not a catch, and with the shadow clocked from CLK a
       search for the latest arrival that the shadow catches has no bracket.
     - high
     - The fixed cases are their own rows (``early``, ``late``, ``restore``, ``after_restore``,
       ``restore_lead``), each fault is aimed at one of them, a failed measurement counts as a
       deviation of the whole swing rather than voiding the run, and the searches of razor_edges
       print their bound and a 0 in ``main_bracketed`` or ``shadow_bracketed`` when they find no
       bracket. Q and ERR alone are judged, the shadow as ERR xor Q.
     - signoff's faults check of ``signoff/cells.toml``: shadow_clock_undelayed fails ``late``,
       restore_mux_swapped fails ``restore`` and comparator_inverted fails ``early``, each at all three
       corners. ``tests/test_window.py`` for the searches without a bracket and for failed
       measurements.
   * - C5
     - The plan sent a cell whose finished lclayout layout is not clean to gdstk. That would take
       xor2_1 off lclayout over a rail-clearance defect that the project can cure (an mcon's met1
       pad 0.125 um from the 0.48 um rail), and deciding "clean" inside the build would be a rule
       check of the project's own.
     - medium
     - The build takes gdstk only where lclayout exits without a layout, and records lclayout's
       message as the reason. The rail-clearance defect is cured in lclayout itself: its met1 rail
       is drawn at 0.48 um and mcons keep m1.2 plus m1.5 from drawn met1. The route record keeps,
       for each fallback, lclayout's message and the part of lclayout that first complained.
     - ``test_mcon_pad_keeps_clear_of_the_rail`` (defect and cure in lclayout's clearance pass) and
       ``test_xor2_keeps_met1_clear_of_the_rails`` (the xor2_1 test case routed through lclayout)
       in ``tests/test_lclayout_fixes.py``. ``test_failed_attempts_fall_back_with_the_fault``,
       ``test_fault_names_the_first_warning_and_the_raise`` and
       ``test_route_page_names_the_fault`` in ``tests/test_route_record.py``. No built cell falls
       back yet, so no fault has been recorded from a real attempt.
   * - C6
     - A width step between neighbouring gates breaks poly.7 or poly.4. A 0.42 um keeper beside a
       0.64 um pfet on the next pin column needs 0.075 + 0.25 + 0.075 + 0.075 = 0.475 um between
       gate centres, more than the 0.46 um column. This failed poly.4 in lclayout's mux2_1 and kept
       its latch and flip-flop from routing.
     - high
     - poly.7 is in the kit rules. The gdstk route draws shared diffusion with
       ``Drawing.strip``, which refuses neighbouring gates of different widths fewer than two
       columns apart and names poly.7 and poly.4. The lclayout route puts an empty column between
       such neighbours and fills it with diffusion at the narrower width. In a scratch copy, a
       two-column gdstk step and the nand2_step test case passed signoff's drc, and the same case
       drawn by lclayout without the patch failed poly.4 in Magic. signoff's KLayout deck has no
       poly.4 or poly.7 check, so Magic alone judges these rules.
     - ``test_step_one_column_apart_is_refused`` and
       ``test_step_two_columns_apart_keeps_poly7_and_poly4`` (0.42 beside 0.64 um, both orders,
       n and p) in ``tests/test_width_step.py``. ``test_lclayout_draws_a_width_step_in_one_column``,
       ``test_width_step_is_parted_and_bridged`` and ``test_nand2_step_routes_with_its_step_parted``
       in ``tests/test_lclayout_fixes.py``. No library cell has a width step yet.
   * - C7
     - Once the build follows the route record, a fallback outlives its reason. A setting that
       would now route a cell changes nothing in CI, lclayout reloads a stored placement that
       failed, and a CDL change makes the stored placement fail with a false reason.
     - high
     - Each entry of ``cells/routes.toml`` keeps a digest of every source its attempt read, and
       ``make cells`` stops, naming ``make routes``, when one no longer matches. ``make routes``
       routes the placement of lclayout's flat placer beside the stored one, and that of its
       hierarchical placer where none is stored, and deletes a stored placement whose devices or
       nets no longer match the CDL.
     - ``test_stale_digest_stops_make_cells``, ``test_changed_source_is_stale``,
       ``test_unfit_placement_is_dropped_before_routing`` and
       ``test_own_placement_replaces_the_stored_one`` in ``tests/test_route_record.py``.
   * - C8
     - The tile assumes met1 tracks that no cell keeps free. lclayout routes met1 wherever it finds
       room, so a technology change made for one cell can move xor2_1's met1 onto the tile's track
       and fail razor_dfxtp_1's LVS with no CDL changed.
     - medium
     - ``tech/template.toml`` keeps pin rows 5 and 6 (y = 1.87 and 2.21 um) for wiring between
       cells, and no leaf met1 may come within 0.21 um of either. The lclayout route cuts them out
       of its routing graph, the gdstk drawing helpers refuse met1 on them, and the finishing code
       refuses a cell of either route with met1 there.
     - ``test_xor2_keeps_met1_out_of_the_kept_bands`` (the xor2_1 test case, whose met1 entered the
       band of row 5 before the cut) in ``tests/test_lclayout_fixes.py``,
       ``test_finish_refuses_met1_in_a_band`` and ``test_built_cell_keeps_the_tracks_clear`` in
       ``tests/test_kept_tracks.py``. No library cell draws signal met1 yet, so the test over the
       built cells has nothing to find today.
   * - C9
     - A slow route enters every CI run unnoticed. A flip-flop that converges at 500 iterations
       costs about 10 core-minutes, the whole layout budget, on every landing.
     - medium
     - The record keeps each route's iteration count, and CI routes with that count plus 10 as
       its limit. ``make routes`` prints each new count and the CPU of all recorded lclayout
       routes against the 10 core-minute layout budget before it writes the record.
     - ``test_ci_limit_is_recorded_count_plus_margin`` (inv_1 with a limit one short of its count,
       and at it) and ``test_budget_line_flags_a_route_past_the_budget`` in
       ``tests/test_route_record.py``.
   * - P1
     - A signal pin that covers one crossing of the pin grid gives the block router one way in. A
       routed block of 300 inv_1 at 87.5% utilisation kept met1 spacing violations beside the A
       pins after two router iterations, all on the one track that A offered. That block was
       reported with the task that set the rule and was not run in this repository.
     - high
     - Every signal pin covers two crossings in the normal, flipped, mirrored and flipped and
       mirrored row, each with its 0.17 um contact square inside the pin, and ``finish.py``
       refuses a cell that breaks this on either route. The lclayout route runs a li1 stub from a
       one-crossing pin to a free neighbouring crossing, and inv_1's gdstk generator draws its
       input over two tracks.
     - ``test_pin_needs_two_crossings_up_the_column``, ``test_pin_needs_two_crossings_along_the_row``,
       ``test_pin_short_in_another_orientation_fails`` (flipped and mirrored),
       the ``test_lclayout_pin_stub`` tests and ``test_committed_lef_pins_cover_two_crossings`` in
       ``tests/test_layout.py``. A routed block that shows the violations gone is not built yet
       (platform and routed block).
   * - C10
     - Poly contacts inside psdm pass the build. psdm covers the upper half of the cell, so licon.9
       (0.11) keeps every poly contact centre at or below the psdm edge less 0.195. lclayout put
       contacts higher in the xor2_1 test case and in a routed latch. Magic checks licon.9 only as
       0.235 um to p diffusion and the kit's KLayout deck not at all, so a contact inside psdm but
       away from p diffusion passes both.
     - high
     - The template moves the p band to 2.53 and psdm to 2.405, which gives a band of contact
       centres from 1.825 to 2.21 holding pin rows 5 and 6 (doc/template.rst, Poly contact band).
       The lclayout workarounds cut every poly contact above 2.21 out of the routing graph.
       ``Drawing.poly_contact`` refuses a contact above the band, naming licon.9, and the drawing
       refuses one within licon.14 of its diffusion.
     - ``test_routing_graph_keeps_poly_contacts_out_of_psdm`` (lclayout's graph offers contacts up
       to the rail, the cut leaves none above 2.21) and ``test_xor2_poly_licons_keep_clear_of_psdm``
       (the xor2_1 test case routed in the band) in ``tests/test_lclayout_fixes.py``.
       ``test_contact_just_past_psdm_is_refused``, ``test_contact_just_past_n_diffusion_is_refused``
       and ``test_contact_beside_diffusion_drawn_after_it`` in ``tests/test_contact_band.py``.
       ``test_poly_contacts_keep_to_the_band`` (every cell that ``make cells`` builds) and
       ``test_contact_just_past_each_limit_is_found`` in ``tests/test_finished_cells.py``.
   * - C11
     - A split column narrows three n devices, not one. A clocked inverter's column needs turned
       pads 0.48 apart, and a neighbouring pad 0.16 away in x then needs 0.436 in y, which no band
       height gives. Both neighbours' contacts drop to about 1.09, which ends their n diffusion near
       0.81, and a contact lowered beside full-width neighbours fails licon.14 and poly.4.
     - high
     - The limit is stated per group of three columns in doc/template.rst (Poly contact band,
       neighbour of a split column). On the lclayout route the placements drawn for dlxtp_1 and
       dfxtp_1 have no split column: the two clock phases of each clocked pair take a column of
       their own beside a column that both rows share, and every n device beside them is 0.42.
       lclayout's own placements of both cells put two split columns side by side and did not route
       in 1000 iterations. The stick generator, which must refuse a split column beside a wide
       device, is built for the first cell that lclayout can't route, and no cell has needed it.
     - drc and lvs of dlxtp_1 and dfxtp_1 in ``signoff run signoff/cells.toml``, and their
       attempts in doc/layout_routes.rst. The generator refusal test is not built, because the
       generator is not.
   * - C12
     - No n-to-p net can cross the band between contacted columns. Two band pads on li1 0.46 apart
       leave 0.29 where a strap and its spacings need 0.51, and the kept met1 rows 5 and 6 keep
       leaf met1 out of 1.66 to 2.42.
     - high
     - Every such net crosses on li1 at a column without a band contact. lclayout finds the
       crossings itself, with rows 5 and 6 kept. The stick generator must keep a crossing free for
       every such net and refuse a description that has none. Moving the kept tracks over a
       diffusion band was set aside, because rows 5 and 6 needed the fewest routing iterations in
       every trial.
     - The lclayout routes of dlxtp_1 and dfxtp_1 with rows 5 and 6 kept, whose five and eight
       n-to-p nets cross the band on li1, and their lvs and drc in ``signoff run
       signoff/cells.toml``. The generator refusal test of an uncrossable net is not built, because
       no cell has needed the generator.
   * - C13
     - Cutting psdm back around a contact gains 0.025, not a taller band. On the first template
       psd.5a kept psdm at 2.225 or lower beside p diffusion from 2.35.
     - high
     - The plan gains height by moving the p band and psdm instead. On the moved template psdm
       encloses the p band by exactly psd.5a, so no cut-back is left to gain.
     - The band's arithmetic in doc/template.rst (Poly contact band), and
       ``test_band_holds_pin_rows_5_and_6`` and ``test_row_6_needs_psdm_at_2405`` in
       ``tests/test_contact_band.py``, which fail if psdm moves 1 nm lower.
   * - C14
     - The split figure needs turned pads. Pads 0.33 tall at 2.005 and 1.525 in one column are 0.15
       apart and fail poly.2, and vertical li1 pads 0.48 apart leave 0.15 against li.3.
     - medium
     - doc/template.rst gives the pad orientation for each case: turned poly pads and horizontal
       li1 pads on a split column. No built cell has a split column (C11), so no drawn pad is
       turned yet.
     - The pad table and the split column row of doc/template.rst (Poly contact band). The
       generator tests of a split column and a staggered pair are not built, because the generator
       is not.
   * - C15
     - Rows 5 and 6 do not let neighbouring columns stagger. Contacts at 1.87 and 2.21 on gates
       0.46 apart have pads 0.19 apart at the corner, against poly.2 (0.21). Neighbouring contacts
       need 0.42 in y, two rows.
     - high
     - Contacts on neighbouring columns sit at least two rows apart. lclayout keeps this through
       the pad conflicts of the workarounds, which record a clash between poly pads closer than
       poly.2. The stick generator must refuse it.
     - ``test_via_clash`` cases for neighbouring columns one and two rows apart in
       ``tests/test_lclayout_fixes.py``, and drc of inv_1, dlxtp_1 and dfxtp_1 in
       ``signoff run signoff/cells.toml``. The generator refusal test is not built, because no cell
       has needed the generator.
   * - C16
     - A split column can't use rows 5 and 6 for its two contacts. Turned pads at 1.87 and 2.21
       in one column are 0.07 apart, and a split column needs 0.48 between centres, which the band
       can't hold.
     - medium
     - One contact of a split column sits at row 4 or lower over a narrow n device, or its gate
       jogs on poly to a contact in another column. lclayout keeps this through the same pad
       conflicts. The stick generator must refuse two band contacts in one column.
     - ``test_via_clash`` cases for one column on rows 5 and 6 and on rows 4 and 6 in
       ``tests/test_lclayout_fixes.py``. No built cell has a split column (C11). The generator
       refusal test is not built, because no cell has needed the generator.
   * - C17
     - A route follows the interpreter. lclayout iterates a set that holds None in its HV router,
       seeds its signal router from a set of nodes whose hashes hold hash(None), and sums tree
       weights with the built-in sum(), which Python 3.12 made compensated. Python 3.11 hashes None
       by its address and 3.12 and later by a constant. A clean clone built with Debian's Python
       3.13 in place of the pyenv 3.11.7 that made the record routed xor2_1 in 15 iterations
       (record 14), mux2_1 in 16 (9), dlxtp_1 in 88 (153) and dfxtp_1 in 339 (41), so CI stopped at
       dfxtp_1's limit of 51.
     - high
     - The project uses Debian's python3. ``.ci/run`` installs python3 and python3-venv with apt,
       the Makefile makes the venv from ``/usr/bin/python3``, and every route was recorded again
       under it by ``make routes``. ``setarch -R`` and the fixed hash seed stay, because lclayout
       also iterates sets of objects that hash by their address. Sorting the orientation set alone
       was set aside at review, because xor2_1 then still took 18 iterations under 3.11 and 15
       under 3.13.
     - The route page's table of counts under Python 3.13.5 (doc/layout_routes.rst), and every CI
       run, whose ``make cells`` stops where a count differs from the record.
       ``test_hash_of_none_is_a_constant`` and ``test_setarch_fixes_the_hash_of_an_object`` in
       ``tests/test_lclayout_fixes.py``.
   * - C18
     - A sweep of copies in one transient breaks the budget. The register's constraint search, by a
       sweep of offsets in one deck, was projected at about 87 core-minutes a corner against 60 for
       the whole characterisation, even at 2 x 2 tables, because each copy's data edge adds its own
       time steps. A settle of 3 ns in place of 10 saved only 13%.
     - high
     - Each constraint point is found by bisection in one ngspice session for each group and
       corner (``sc12t.charz.session`` and ``sc12t.charz.search``), which loads the models once and
       reruns a short transient with the data sources altered. The session's cost still grows with
       its copies: a 3 x 3 setup session of dfxtp_1 at tt (18 copies, 14 transients) took 282 s of
       CPU and a 2 x 2 one (8 copies, 12 transients) 82 s, in runs of 2026-12-20 outside CI, so the
       tables are 2 x 2 and the Liberty header says so.
     - The CPU of every session in every CI run's ``make charz`` log, and the measured session cost
       and the Razor register's projection in the CI budget page.
   * - C19
     - The record does not name the interpreter. The digest covers the lclayout version and the
       workarounds but not the Python that ran them, so a venv on another Python passes the digest
       check and stops only at the recorded count plus 10, and whoever records last breaks the
       other interpreter's CI. Re-recording dfxtp_1 under 3.13 from the 21-site placement gives 339
       iterations, which would take the layouts past their 10 core-minutes.
     - high
     - Every lclayout entry's digest holds the Python version, and the versions of the packages
       that lclayout requires. Before it routes, the build refuses a venv whose version differs
       from the entry's, naming both versions and ``make routes``, and ``make routes`` refuses to
       record under a Python version other than ``/usr/bin/python3``'s. The build also stops where
       a route converges in another count than the record's. Before its count was adopted, dfxtp_1
       was given another placement, one site narrower, which routes in 71 iterations. The layouts'
       lclayout routes then come to 3.56 core-minutes in the record.
     - ``test_venv_one_micro_version_off_is_refused`` (a micro version above and below),
       ``test_other_interpreter_is_refused_before_routing``, ``test_other_interpreter_stops_make_cells``,
       ``test_garbled_interpreter_version_fails``, ``test_entry_without_interpreter_fails``,
       ``test_recording_under_another_interpreter_is_refused`` and
       ``test_other_count_than_recorded_fails`` in ``tests/test_route_record.py``.
   * - C20
     - A test that compares GDS bytes across interpreters proves nothing. Two routes with equal
       geometry differ at byte 20, the header's time stamp, and inv_1 matched before any fix.
     - medium
     - With one interpreter pinned, the refusal of another is tested (C19), and a unit test routes
       xor2_1 and mux2_1 again in a copy of the sources in another folder and compares their layers
       by XOR and their labels with the cells that ``make cells`` built, and their counts with the
       record.
     - ``test_route_repeats_in_another_folder`` in ``tests/test_route_repeat.py``, with
       ``test_one_grid_step_is_a_difference`` (in both orders), ``test_moved_label_is_a_difference``
       and the missing and garbled GDS cases for the comparison itself.
   * - C21
     - A constraint copy without conditioning sees no failure. A window that starts at the data
       edge takes its state from the operating point, and a setup copy whose Q already holds the new
       value shows no push-out, so the search writes an end of its bracket and the sign-off's arcs
       check, which disturbs the cell 30% short of the limit, fails. At the 1.5 ns slew each ramp
       lasts 2.5 ns, so a reference within a few nanoseconds may itself be pushed out.
     - medium
     - Each copy first stores the value opposite to the one under test through a conditioning clock
       edge. Its reference is the copy at the passing end of its bracket, with D settled 1.5 ns plus
       both half ramps before the clock, and the window is sized at each corner from the slowest
       ramp. The search fails unless exactly one end of a bracket passes, and a step passes only
       where Q makes its edge, so a copy that never moves Q can't pass.
     - ``test_only_a_conditioned_copy_moves_q_at_the_reference_end`` in ``tests/test_sequential.py``
       (a copy without the conditioning edge, its slave latch set to the new value, ends on the same
       value but never moves Q, and never passes), the bracket cases of ``tests/test_search.py``,
       and the setup, hold and pulse-width items of the arcs check in ``signoff run
       signoff/cells.toml`` for dlxtp_1 and dfxtp_1.
   * - D1
     - Texts said ERR is valid from CLKD's rise, omitted the constraint tables' output load, and
       let ss_125C_1v60 pass for the slowest corner.
     - medium
     - The three texts are corrected.
     - ``tests/test_datasheet.py`` checks the datasheet sentences. The Characterisation text has no
       test.
