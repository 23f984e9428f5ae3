# Layout route report

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from sc12t import template as row_template
from sc12t.layout import placers, record

LIBRARY = Path("cells") / "library.toml"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

HEADER = """\
Layout routes
=============

Every leaf cell with transistors is first given to LibreCell's lclayout 0.0.18 with the technology
file ``tech/lclayout_sky130.py`` and the project's workarounds (``sc12t/layout/lclayout_fixes.py``).
A cell that lclayout cannot place or route is drawn by its own gdstk generator (``cells/NAME.py``)
instead. Both routes end in the same finishing code, which adds the rails, wells, implants, npc,
areaid.standardc, prBoundary and pins of the row template.

The route record
----------------

The choice of route is kept in the route record, ``cells/routes.toml``. Only ``make routes`` writes
it, and it is never run in CI. For each cell with transistors it routes the stored placement
(``cells/placement/NAME.json``) and the placement of each of lclayout's placers on separate run
folders, each with a limit of 1000 iterations, and keeps the routed placement with the fewest
sites, then the fewest iterations. A stored placement whose devices or nets no longer match the CDL
is deleted first. Where no placement routes, the cell takes the gdstk route, and the record keeps
lclayout's message and the part of lclayout that first complained. ``make routes`` prints each new
count beside the old one and the CPU of all lclayout routes against the layout budget before it
writes the record. To try some cells again, give them as ``make routes ROUTE_CELLS="inv_1 xor2_1"``.

Each placer is bounded by a count of what it scores, never by time. The flat placer scores every
pair of an optimal n-row and an optimal p-row placement, and it is skipped where the pairs number
more than {flat_bound:,}. The hierarchical placer scores every pair of orders of its n and p
sub-cells. It runs only for a cell with no stored placement, and is skipped where those pairs
number more than {hierarchical_bound:,}. Both bounds keep a placer within about three CPU-minutes at
the rates measured for it (``sc12t/layout/placers.py``). A skipped placer stays in the record with
its count and bound.

Each entry keeps a digest of everything its attempt read: the CDL, the gdstk generator, the
technology file, the template, the kit rules, the workarounds, the drawing helpers, the finishing
code, the versions of lclayout and of the packages it requires, the version of the Python that ran
it, the stored placement and the iteration limit. ``make cells`` follows the record and stops,
naming ``make routes``, when an entry no longer matches its sources, so a fallback can't outlive its
reason. It routes each lclayout cell with its stored placement and a limit of the
recorded count plus {margin} iterations, so a slower route stops CI instead of entering it, and a
failed route is never repeated in CI. It also stops where a route converges in another count than
the record's.

lclayout's route follows the interpreter (see the last workaround below), so every route is
recorded under Debian's python3, ``/usr/bin/python3``, from which the Makefile makes the venv.
Before it routes, ``make cells`` refuses a venv whose Python version differs from the one that the
entry names, and ``make routes`` refuses to record under a Python version other than
``/usr/bin/python3``'s.

This page is written from the record by ``make cells``.

The kit column gives the width of the nearest sky130_fd_sc_hd cell in sites of 0.46 um, from the
kit's LEF, on its 2.72 um row.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 7 10 9 38

   * - cell
     - route
     - sites by route
     - kit
     - routing iterations
     - Python
     - reason
"""

ATTEMPTS = """
Attempts
--------

The attempts of the last ``make routes`` of each cell with transistors, with the width of each
placement in sites beside the kit cell's, and their CPU time. A failed attempt gives the width of
the placement that lclayout stored before it routed.

.. list-table::
   :header-rows: 1
   :widths: 12 14 10 8 44 12

   * - cell
     - placement
     - sites
     - kit
     - result
     - CPU (s)
"""


NOTES = """
lclayout on the sc12t template
------------------------------

lclayout needs the following help to give clean SKY130 cells on this template. Each defect was
found in lclayout's own code, and each workaround has a unit test in
``tests/test_lclayout_fixes.py`` that shows the defect on a small case and its cure.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - defect
     - where in lclayout
     - workaround
   * - The gate terminal sits at the end of the poly end cap. At poly.8 it lies inside the
       keep-out of the contact row nearest to it, which reaches poly.4 plus half the gate length
       past the diffusion edge. With one-sided conflicts the route then fails. With the conflicts
       recorded on both sides, inv_1 still routes, but the contacts move away from that row.
     - ``layout/transistor.py``
     - ``gate_extension`` is poly.4 plus half the gate length plus one grid step (0.155 um), so
       the terminal leaves the keep-out.
   * - Conflicts are recorded only towards routing layers, so a contact's conflict with a poly or
       li1 node sits on the contact's side alone, and vias never conflict with each other.
       PathFinder then raises the cost of the other node, which may be a gate terminal that its
       net can't leave, and two poly pads can end up 0.13 um apart.
     - ``router.py``, ``DefaultRouter._06_route``
     - Every conflict is recorded on both nodes, and vias whose cuts or pads on a shared routing
       layer would break a spacing rule conflict with each other.
   * - PathFinder counts conflicts only between nets, so one net can place two mcons on diagonal
       grid nodes, 0.18 um apart against ct.2 (0.19 um).
     - ``graphrouter/pathfinder.py``
     - The net is routed again without one of the two vias, then without the other, for at most
       eight tries.
   * - Every li1 node is offered as a pin.
     - ``routing_graph.py``, ``create_virtual_terminal_nodes``
     - Pins are offered only on the crossings of the pin grid.
   * - The diffusion is sized about each gate in a cell of (columns + 1) sites, so it ends 0.085
       to 0.105 um from the side edges, and the gates sit on the site edges.
     - ``standalone.py``, ``_05_draw_cell_template``, and ``layout/transistor.py``
     - The build moves the drawing half a site right into a cell one site wider, which puts the
       gates on the pin columns and the diffusion 0.315 um from both side edges.
   * - Every enclosure is drawn as a square ring, so the li1 rings of li.5 over two neighbouring
       contacts are 0.13 um apart (li.3), and licon.5a on all sides breaks licon.5c.
     - ``router.py``, ``_draw_routing_tree``
     - licon.5c is the diffusion enclosure on all sides. The li1 over a contact is extended by
       li.5 above and below it, and at a side only where a li1 wire leaves there.
   * - Both placers leave one empty column at a diffusion break, and two 0.75 um diffusion
       boxes one column apart are 0.17 um apart against difftap.3 (0.27 um).
     - ``place/euler_placer.py``, ``EulerPlacer`` and ``HierarchicalPlacer``
     - Each break between two nets is widened to two columns, on the side where the new column
       parts no shared diffusion of the other row, in a placement read from a file too.
   * - lclayout's met1 rail is ``power_rail_width`` (0.17 um) wide like the li1 one, and vias are
       kept clear of drawn shapes by their size plus spacing, not their pad. An mcon's met1 pad
       on the lowest pin row then ends 0.125 um from the 0.48 um rail, against m1.2 (0.14 um).
     - ``standalone.py``, ``_05_draw_cell_template``, and ``routing_graph.py``,
       ``remove_illegal_routing_edges``
     - lclayout draws the met1 rail at its real 0.48 um, and the technology file keeps mcons
       m1.2 plus m1.5 from drawn met1.
   * - Every device's diffusion is drawn 0.75 um wide about its gate. Beside a narrower
       neighbour one column away, the wider diffusion ends 0.01 um from the narrower gate's end
       cap, against poly.4, and no width step fits in one column, because poly.7 and poly.4
       need 0.475 um between the gates. An empty column between two devices of one net leaves
       their diffusions 0.17 um apart, against difftap.3.
     - ``layout/transistor.py``, ``DefaultTransistorLayout.__init__``, and
       ``place/euler_placer.py``
     - An empty column is put into both rows between neighbours of different widths, in a
       placement read from a file too. A one-column gap between two devices of one net is filled
       with diffusion at the narrower width. The step then lies 0.30 um past the wider gate and
       0.47 um from the narrower gate's poly, at the cost of one site for each step.
   * - lclayout knows no routing blockage and offers met1 on every grid row, so a cell's met1
       wires and mcon pads can land on the tracks kept for wiring between cells. The xor2_1 test
       case put an mcon pad on row 4 that ended 0.015 um inside the band of row 5.
     - ``router.py``, ``DefaultRouter._06_route``, and ``routing_graph.py``,
       ``create_routing_graph_base_v2`` and ``remove_illegal_routing_edges``
     - After lclayout removes its illegal edges, every met1 wire and mcon whose met1 would come
       within 0.21 um of a kept track is cut from the routing graph, and met1 left with no mcon
       is dropped.
   * - lclayout draws psdm only around its own p diffusion, and its technology has no spacing from
       a poly contact to psdm, so it offers poly contacts on every pin row up to the p band, inside
       the template's psdm (licon.9). The xor2_1 test case put contacts on row 6 of the first
       template, and a latch put one in a diffusion break inside the p band.
     - ``router.py``, ``DefaultRouter._06_route``, and ``routing_graph.py``,
       ``remove_illegal_routing_edges``
     - After lclayout removes its illegal edges, every poly contact whose centre lies above the
       contact band (2.21 um, licon.9 below psdm) is cut from the routing graph. lclayout keeps
       licon.14 to its own diffusion through the spacing table of the technology file.
   * - lclayout's outline is half a site inside the finished cell on each side, and its routing
       grid stops one pitch short of that outline, so it never routes on the right outer pin
       column and places no mcon on either outer column. A net that joins n and p diffusion at
       the cell's edge then has no free column to cross the contact band.
     - ``standalone.py``, ``_05_draw_cell_template``, and ``router.py``,
       ``DefaultRouter._06_route``
     - lclayout's outline is widened to the finished cell's. Every wire and via whose poly, li1 or
       met1 would come closer to a side edge than half its layer's spacing (``edges`` of the
       template) is cut from the routing graph, which keeps poly contacts off the outer columns.
   * - Notch filling fails on poly, li1 and met1, because ``standalone.py`` adds a
       ``PolygonWithProperties`` to a ``Region``, which KLayout 0.30 refuses.
     - ``standalone.py``, ``_09_post_process``
     - The build fills notches narrower than poly.2, li.3 and m1.2 within one polygon.
   * - The route follows the interpreter. The HV router builds its graph from a set of
       orientations that holds None, the signal router seeds each tree from a set of nodes whose
       hashes hold hash(None), and the path finder adds a tree's edge costs with the built-in
       sum(). Python 3.11 hashes None by its address, and pyenv's 3.11.7 and Debian's 3.11 differ
       even with address randomisation off. Python 3.12 and later hash None by a constant and add
       floats in sum() with compensation. From the same sources, xor2_1 routed in 14 iterations
       under pyenv's 3.11.7 and in 15 under Debian's 3.13.5, and dfxtp_1 in 41 and 339.
     - ``graphrouter/hv_router.py``, ``_build_hv_routing_graph``; ``graphrouter/signal_router.py``,
       ``spanning_subtree``; ``graphrouter/pathfinder.py``, ``_compute_tree_weight``
     - Every route is recorded under Debian's python3 (``/usr/bin/python3``), from which the
       Makefile makes the venv. Each lclayout entry of the record names the interpreter's version
       in its digest, and the build refuses a venv on any other version before it routes, naming
       both. lclayout runs under ``setarch -R``, with address randomisation off, and with a fixed
       hash seed, because it also iterates sets of objects that hash by their address. The build
       stops where a route takes another iteration count than the record's. Sorting the
       orientation set alone did not make the two interpreters agree: xor2_1 then took 18
       iterations under 3.11 and 15 under 3.13.

The build also removes lclayout's rail contacts and the net names that it writes on drawing layers,
because the finishing code draws the rail contacts on the site grid and labels only the pins.

lclayout takes a device's channel type from the first letter of its model name, so the build hands
it a copy of the CDL with the kit's device names replaced by NMOS and PMOS. lclayout reads a
placement file where one exists and writes its own placement there where none does, so the build
hands it a copy of the stored placement on a run folder. In ``cells/placement`` a placement is
either drawn for the cell and committed with it, or written by ``make routes`` when the placement
of one of lclayout's placers routes narrower, or as narrow in fewer iterations.

Placements drawn for a cell
---------------------------

A gate column whose n and p gates are different nets (a split column) needs two poly contacts in
one column, which the contact band can't hold, and its neighbours can't be contacted in their own
columns (see Row template, Poly contact band). A clocked inverter makes such a column, because its
n device takes one clock phase and its p device the other. lclayout's own placement of dlxtp_1 puts
the two clocked stacks side by side, with two split columns next to each other, at 14 sites, and
lclayout does not route it in 1000 iterations.

The placement drawn for dlxtp_1 (``cells/placement/dlxtp_1.json``) has no split column. The
clock devices on gate_n share a column, the keeper's n device under the input stack's p device,
and the two clock devices on gate_p take columns of their own, with the diffusion of the other row
bridged across the empty slot. The keeper's
inverter, the keeper and the input stack share one diffusion run with the second clock inverter,
and the first clock inverter and the output stage, both at inv_1's widths, sit past a diffusion
break. It routes at 13 sites, one more than the kit's cell.

dfxtp_1 is a master and a slave latch, each a transmission gate into an inverter with a clocked
inverter as its keeper, behind an input inverter and a local clock pair (24 devices). Its n
devices form two diffusion runs: the output and first clock inverters at inv_1's widths, and the
rest at 0.42 um, so the only width step falls at the break between them. The placement drawn for
it (``cells/placement/dfxtp_1.json``) keeps the layout of dlxtp_1's clocked devices: in each of
the two latches the transmission gate and the keeper's clock devices take three columns, the
middle one shared by both rows and the first one holding the n device. Eight nets join n and p
diffusion, and the placement leaves an empty column inside the shared supply diffusion after the
second clock inverter and after the master keeper, where li1 can cross the contact band near
them. It routes at 20 sites, against the kit's 16.

The placement stored before had a third empty column, after the slave keeper. It routed at 21
sites in 41 iterations under pyenv's Python 3.11.7, and in 339 iterations and 689 s of CPU under
Debian's 3.13.5, which would take the layouts past their 10 core-minutes. Scratch runs of
2026-12-20 under Python 3.13.5, outside the record, routed it and 21 other placements with the
route of this page and a limit of 400 iterations. dfxtp_1 takes about 2 s of CPU an iteration, so
400 iterations are about 13 CPU-minutes, more than the whole layout budget, and a placement that
needs more can't be adopted. Six or seven of these routes ran at once beside ``make routes`` on
the 8-core machine, so their CPU times are not those of a route alone (the stored placement took
139.5 s among them and 122.5 s in ``make routes``).

.. list-table::
   :header-rows: 1
   :widths: 58 8 22 12

   * - placement
     - sites
     - result
     - CPU (s)
   * - no empty column, both clocked groups with their p device first
     - 18
     - not routed in 400 iterations
     - 687.0
   * - no empty column, both clocked groups with their n device first
     - 18
     - not routed in 400 iterations
     - 673.9
   * - no empty column, both clocked groups with their n device first, mirrored
     - 18
     - not routed in 400 iterations
     - 638.1
   * - one empty column after the second clock inverter
     - 19
     - not routed in 400 iterations
     - 685.3
   * - one empty column after the slave keeper
     - 19
     - not routed in 400 iterations
     - 665.1
   * - one empty column after the second clock inverter, both clocked groups with their p device
       first
     - 19
     - not routed in 400 iterations
     - 675.6
   * - one empty column after the second clock inverter, both clocked groups with their n device
       first, mirrored
     - 19
     - not routed in 400 iterations
     - 814.0
   * - one empty column after the master keeper
     - 19
     - not routed in 400 iterations
     - 745.8
   * - one empty column between the master and the slave, which breaks the master's p diffusion
     - 19
     - not routed in 400 iterations
     - 792.9
   * - empty columns after the second clock inverter and the slave keeper
     - 20
     - not routed in 400 iterations
     - 665.8
   * - empty columns after the second clock inverter and the slave keeper, the master's clocked
       group with its p device first
     - 20
     - not routed in 400 iterations
     - 708.2
   * - empty columns after the second clock inverter and the master keeper (the stored placement)
     - 20
     - routed in 71 iterations
     - 139.5
   * - empty columns after the second clock inverter and the master keeper, the slave's clocked
       group with its p device first
     - 20
     - not routed in 400 iterations
     - 680.3
   * - empty columns after the master keeper and the slave keeper
     - 20
     - not routed in 400 iterations
     - 854.8
   * - all three empty columns, both clocked groups with their n device first (the placement stored
       before)
     - 21
     - routed in 339 iterations
     - 688.9
   * - all three empty columns, both clocked groups with their p device first
     - 21
     - routed in 52 iterations
     - 94.2
   * - all three empty columns, the master's clocked group with its p device first
     - 21
     - routed in 52 iterations
     - 94.1
   * - all three empty columns, both clocked groups with their n device first, mirrored
     - 21
     - routed in 134 iterations
     - 211.8
   * - all three empty columns, both clocked groups with their n device first, the output and first
       clock inverters swapped
     - 21
     - not routed in 400 iterations
     - 977.1
   * - all three empty columns, the slave's clocked group with its p device first
     - 21
     - not routed in 400 iterations
     - 908.7
   * - all three empty columns and a fourth between the output and first clock inverters
     - 22
     - routed in 49 iterations
     - 95.9
   * - all three empty columns and a fourth between the output and first clock inverters, mirrored
     - 22
     - routed in 22 iterations
     - 54.2

Under pyenv's Python 3.11.7, scratch runs of 2026-12-20 routed placements of the same
descriptions as the first fourteen rows, and none of them routed in 1000 iterations. Under 3.13.5
the 20-site placement with empty columns after the second clock inverter and the master keeper
routes in 71 iterations, and no placement of 18 or 19 sites routes within 400. The counts of
neighbouring placements are far apart (339 and 52 iterations for the two turns of the master's
clocked group, 134 for the mirror of the placement that takes 339), so a count says little about
the placements beside it.

Two of the runs under Python 3.11.7 were repeated with a probe that logged PathFinder's
collisions. An 18-site placement kept 139 to 388 at every tenth iteration from 10 to 160, and a
20-site one 64 to 151 at every 25th from 25 to 125, on li1, met1 and poly, shared among all the
signal nets and the supplies. No net stood out, which points to a shortage of room where nets
cross the band rather than to one blocked place. lclayout's own placement of dfxtp_1 is 16 sites
wide but puts four split columns in two adjacent pairs, which the contact band can't contact (see
Row template, Poly contact band).

mux2_1 is two clocked inverters into an output inverter, with a select inverter (12 devices). Its
select devices sit at the rails and its data devices at mid, so in both rows A0 and A1 take the two
middle columns with mid between them, and each select device takes a column of its own beside a
bridged slot of the other row. No column is split. The placement drawn for it
(``cells/placement/mux2_1.json``) was worked through the contact band first. Seven neighbouring
columns hold gates of different nets, so their contacts alternate between rows 6 and 4, and every n
device under a row-4 contact is 0.42 or 0.65 um wide, below the 0.905 um that row 4 allows. Three
nets join n and p diffusion: sel_n at the left edge, X at the right edge and mid, which crosses the
band in the output stage's gate column, where the band contact is its own. The select pfets are 1.20
um, so each width step to the 0.64 um data pfets lies two columns from the narrower gate. It routes
at 10 sites, against the kit's 9, and lclayout's flat placement of the same schematic routes at 11
sites. A first schematic, with the data devices at the rails and the select devices at mid, needed
its data gates staggered and 11 sites, and did not route in 1000 iterations in a scratch run of
2026-12-20 under pyenv's Python 3.11.7, with a probe that logged PathFinder's history cost
(``graphrouter/pathfinder.py``, ``_route``) every 100 iterations. The cost grew most on the poly of
A0's n-only gate at rows 3 and 4 (233 collisions by iteration 900), which A0, A1, S and sel_n took
in turn, and on met1 near the ground rail where A0's two half gates were joined. The stagger gave A0
and A1 each two gates on opposite rows to join across the cell, beside six neighbouring contacted
columns of four nets.

xor2_1 is a nor2 into an and-or-invert (10 devices), with every device at inv_1's widths and no
split column. Its stored placement is the one that lclayout's hierarchical placer gave it in
``make routes`` under pyenv's Python 3.11.7. It routes at 9 sites, against the kit's 7, and so
does the flat placer's placement.

A gdstk generator draws diffusion shared by several gates with ``Drawing.strip``, which puts the
gates on pin columns and refuses neighbouring gates of different widths fewer than two columns
apart, naming poly.7 and poly.4.

lclayout's router asks only that a pin reach one crossing of the pin grid. The build runs a li1 stub
from such a pin to the first neighbouring crossing, up, down, left or right, that keeps li.3 from
the other nets, so that every pin covers two crossings as the row template asks.
"""


class KitError(RuntimeError):
    pass


def kit_sites(names, library, kit_lef, site_width):
    """The width in sites of each cell's nearest kit cell, as cells/library.toml names it."""
    try:
        cells = tomllib.loads(Path(library).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{library}: cannot be read ({error})") from None
    try:
        text = Path(kit_lef).read_text()
    except OSError as error:
        raise KitError(f"{kit_lef}: cannot be read ({error.strerror})") from None
    sites = {}
    for name in names:
        kit = cells.get(name, {}).get("kit")
        if not kit:
            raise KitError(f"{library}: {name} names no kit cell")
        block = re.search(rf"^MACRO {re.escape(kit)}\s*$(.*?)^END {re.escape(kit)}\s*$", text, re.M | re.S)
        found = block and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block[1], re.M)
        if not found:
            raise KitError(f"{kit_lef}: no MACRO {kit} with a SIZE")
        try:
            width = float(found[1])
        except ValueError:
            raise KitError(f"{kit_lef}: {kit} has SIZE {found[1]!r}") from None
        count = width / site_width
        if abs(count - round(count)) > 1e-6:
            raise KitError(f"{kit_lef}: {kit} is {width} um wide, no whole number of {site_width} um sites")
        sites[name] = round(count)
    return sites


def rows(data, kit):
    for name in sorted(data):
        entry = data[name]
        widths = ", ".join(f"{route} {sites}" for route, sites in entry.get("sites_by_route", {}).items())
        reason = entry["message"]
        if entry["route"] == "lclayout":
            reason += f", from the {entry.get('placement', 'stored')} placement"
        if "fault" in entry:
            reason += f". Part of lclayout at fault: {entry['fault']}"
        yield (
            f"   * - {name}\n"
            f"     - {entry['route']}\n"
            f"     - {widths or 'none'}\n"
            f"     - {kit[name]}\n"
            f"     - {entry.get('iterations', 'none')}\n"
            f"     - {entry['sources'].get(record.PYTHON, 'none')}\n"
            f"     - {reason}\n"
        )


def attempt_rows(record, kit):
    for name in sorted(record):
        for attempt in record[name].get("attempts", []):
            if attempt["routed"]:
                result = f"routed in {attempt['iterations']} iterations"
            elif "iterations" in attempt:
                result = f"not routed after {attempt['iterations']} iterations: {attempt['message']}"
            else:
                result = attempt["message"]
            sites = attempt.get("sites", "none")
            yield (f"   * - {name}\n     - {attempt['placement']}\n     - {sites}\n     - {kit[name]}\n"
                   f"     - {result}\n     - {attempt['seconds']}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the layout route page from the route record")
    parser.add_argument("record")
    parser.add_argument("--out", required=True)
    parser.add_argument("--library", default=str(LIBRARY), help="the cells' library file, which names each kit cell")
    parser.add_argument("--kit-lef", help=f"the kit's cell LEF (default $PDK_ROOT/{KIT_LEF})")
    arguments = parser.parse_args(argv)
    path = Path(arguments.record)
    try:
        data = tomllib.loads(path.read_text())
        for name, entry in data.items():
            record.check_entry(path, name, entry)
    except FileNotFoundError:
        raise SystemExit(f"error: {path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"error: {path}: not a route record ({error})") from None
    except record.RecordError as error:
        raise SystemExit(f"error: {error}") from None
    kit_lef = arguments.kit_lef
    if kit_lef is None:
        if not os.environ.get("PDK_ROOT"):
            raise SystemExit("error: PDK_ROOT is not set, so the kit's LEF can't be found; give --kit-lef")
        kit_lef = os.path.join(os.environ["PDK_ROOT"], KIT_LEF)
    try:
        kit = kit_sites(data, arguments.library, kit_lef, row_template.load()["site"]["width"])
    except KitError as error:
        raise SystemExit(f"error: {error}") from None
    header = HEADER.format(margin=record.MARGIN, flat_bound=placers.FLAT_PAIRS_BOUND,
                           hierarchical_bound=placers.HIERARCHICAL_ORDERS_BOUND)
    page = header + "".join(rows(data, kit)) + ATTEMPTS + "".join(attempt_rows(data, kit)) + NOTES
    Path(arguments.out).write_text(page)
    print(f"layout routes of {len(data)} cells written to {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
