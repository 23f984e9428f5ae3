Layout routes
=============

Every leaf cell is first given to LibreCell's lclayout with the technology file
``tech/lclayout_sky130.py``. A cell that lclayout cannot place or route is drawn by its own gdstk
generator (``cells/NAME.py``) instead. Both routes end in the same finishing code, which adds the
rails, wells, implants, npc, areaid.standardc, prBoundary and pins of the row template.

This page is written by ``make cells`` from the records of its last run and is committed. The
reasons in the table are the messages that run saw.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - cell
     - route
     - width
     - reason
   * - inv_1
     - lclayout
     - 1.38 um
     - lclayout placed and routed the cell
   * - tap_1
     - gdstk
     - 0.46 um
     - the cell has no transistors, so lclayout has nothing to place
   * - fill_1
     - gdstk
     - 0.46 um
     - the cell has no transistors, so lclayout has nothing to place
   * - fill_2
     - gdstk
     - 0.92 um
     - the cell has no transistors, so lclayout has nothing to place

Why lclayout fails on inv_1
---------------------------

lclayout 0.0.18 draws the drain contact row of the nfet 0.255 um below and 0.23 um beside the
gate's poly terminal, inside its own 0.275 um keep-out between contact and poly (poly.4 plus the
licon.5a enclosure and half the gate length). It records that conflict only on the contact's side,
so its router keeps raising the cost of the poly terminal, which cannot move, and stops after 1000
iterations. A copy of the router with the conflict made two-sided, run outside the repository,
routed the cell and passed its own LVS, but the result kept diffusion 0.105 um from the side edge
where the template needs 0.135 um, and failed li.3 and licon.5c because lclayout draws only square
contact enclosures. The contact position follows from lclayout's own transistor drawing and the
kit rules, not from a value of the technology file, so the cell takes the gdstk route.

lclayout takes a device's channel type from the first letter of its model name, so the build
hands it a copy of the CDL with the kit's device names replaced by NMOS and PMOS. lclayout writes
its placement to ``cells/placement/NAME.json`` before it routes, and reads it back on the next
run, so a rebuild places the cell the same way.
