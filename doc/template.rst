Row template
============

Every sc12t cell sits on one row, 4.08 um high (12 tracks of 0.34 um). A met1 rail is centred on
each horizontal edge, VGND at the bottom and VPWR at the top. The n-well covers the upper part of
the row and the implants have fixed horizontal edges, so that wells and implants of abutted cells
merge. A cell is a whole number of 0.46 um sites wide and abuts every other cell in every flip.
Rows are stacked with alternate rows flipped, so that two rows share a rail and their wells and
implants merge across the shared edge.

The numbers are kept in ``tech/template.toml``. Every generator, the LEF writer and the tests read
them from that file, so you change a number there and nowhere else. ``sc12t.template.load`` reads
the file and checks it (see Consistency checks). Lengths are in um, layers are (layer, datatype) of
the kit, and y is measured from the VGND edge of an unflipped cell.

The rule values below are quoted from the kit's KLayout DRC deck (release 2024.2.11_01.09), which
mostly uses the rule names of the SkyWater SKY130 periphery rules. Where the deck has no check, the
value is quoted from Magic's sky130A technology rules, which ``signoff`` runs as its second DRC. A
rule marked "periphery rules only" is not checked in this form by either rule set, and the
template keeps it by construction. Neither engine checks licon.9 against the drawn psdm, licon.15
or psd.5a (see the ``tool:`` row of ``signoff/pending``), so the unit tests check npc over poly
contacts, the spacing of poly contacts to psdm and to diffusion, and the implant enclosure of
diffusion on the built cells in their place.

The kit rules that the generators draw to are kept once, in ``tech/sky130_rules.toml``, and read
by both layout routes through ``sc12t.template.load_rules``.

Row and site
------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - key
     - value
     - reason
   * - ``row.tracks``
     - 12
     - Specification.
   * - ``row.track_pitch``
     - 0.34
     - The met1 pitch of the sky130hd technology LEF, and the y pitch of its li1 and met1 tracks.
   * - ``row.height``
     - 4.08
     - Exactly ``row.tracks`` x ``row.track_pitch``.
   * - ``site.name``
     - sc12t_site
     - The library's own site. It does not abut the kit's unithd site (2.72 um high).
   * - ``site.width``
     - 0.46
     - The x pitch of the li1 tracks of the sky130hd platform.
   * - ``site.height``
     - 4.08
     - Equal to ``row.height``.
   * - ``site.class``, ``site.symmetry``
     - CORE, Y
     - As the kit's unithd site. The cells declare SYMMETRY X Y, so OpenROAD may flip them in
       alternate rows and mirror them.

The site LEF, ``lef/sc12t_site.lef``, is written from these numbers by
``python -m sc12t.lef --site --out lef/sc12t_site.lef``.

Rails
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - key
     - value
     - reason
   * - ``rails.met1_width``
     - 0.48
     - Specification, well above m1.1 (0.14). Centred on the edge, 0.24 of it lies inside the cell
       and 0.24 in the neighbouring row.
   * - ``rails.li1_width``
     - 0.17
     - li.1 (0.17), the least li1 width. The li1 rail lies under the met1 rail and carries the
       mcons. One site of it (0.078 um2) is above li.6 (0.0561 um2).
   * - ``rails.mcon_pitch``
     - 0.46
     - One mcon per site on each rail. Two mcons are 0.29 apart, above ct.2 (0.19).
   * - ``rails.mcon_offset``
     - 0.23
     - Half a site, so that the mcons stay on the pin columns in a mirrored cell. The met1 rail
       encloses each mcon by 0.155 across the rail, above m1.4 (0.03, reported by the deck as
       791_m1.4) and m1.5 (0.06). The li1 rail covers the mcon, as ct.4 requires.

Pin grid
--------

Signal pins are on li1, on the crossings of x = 0.23 + 0.46 i and y = 0.17 + 0.34 j. These are the
li1 x tracks and the li1 and met1 y tracks of the sky130hd platform (its track definitions give
li1 an x offset of 0.23 and pitch of 0.46, and li1 and met1 a y offset of 0.17 and pitch of 0.34),
so the router reaches every pin on a track in either layer.

Every signal pin must cover at least two crossings, each with its 0.17 um mcon square (ct.1)
inside the pin, in every orientation of the cell (normal, flipped, mirrored, and flipped and
mirrored). The pin is the whole li1 net under the pin label, as the LEF view gives it. A pin with
one crossing leaves the block router a single way in (design review, row P1). The finishing code
refuses a cell whose pin falls short, on either layout route. Because the grid maps onto itself in a flipped and a mirrored cell, a pin
that covers two crossings in the normal row covers two in every row, and the check of the other
orientations only guards against a change of the grid.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - key
     - value
     - reason
   * - ``pins.layer``
     - li1
     - Specification. Its label and pin purposes are ``layers.li1_label`` and ``layers.li1_pin``.
   * - ``pins.x_offset``, ``pins.x_pitch``
     - 0.23, 0.46
     - The li1 x tracks. An offset of half the pitch keeps a mirrored cell's pins on the grid.
   * - ``pins.y_offset``, ``pins.y_pitch``
     - 0.17, 0.34
     - The li1 and met1 y tracks. An offset of half the pitch keeps the pins of a flipped row on the
       grid, because 4.08 is a whole number of pitches.
   * - ``pins.first_row``, ``pins.last_row``
     - 1, 10
     - Rows 0 (y = 0.17) and 11 (y = 3.91) lie under the met1 rails. A 0.14 um met1 wire on row 1
       (y = 0.51) or row 10 (y = 3.57) keeps 0.20 from the rail, above m1.2 (0.14).

Wiring tracks
-------------

The Razor register is tiled from finished leaf cells placed side by side and wired on met1 along
tracks that no leaf cell uses, so that a change inside a leaf cell can never short the tile's
wiring. lclayout routes met1 wherever it finds room, so without such tracks a technology change
made for one cell could move another cell's met1 onto a track of the tile and fail the tile's LVS
with no schematic changed.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - key
     - value
     - reason
   * - ``wiring.kept_rows``
     - 5, 6
     - Pin rows 5 (y = 1.87) and 6 (y = 2.21). Row j lies on row 11 - j in a flipped row, so the
       two rows change places and the tracks keep their heights in both orientations.

A leaf cell keeps all of its met1, wires and mcon pads alike, at least 0.21 from the centre line
of each kept track. A 0.14 wire on the track (m1.1) then keeps m1.2 (0.14) from it, because
0.07 + 0.14 = 0.21. The bands of rows 5 and 6 overlap, so leaf met1 stays out of y = 1.66 to 2.42.
The rails are far outside it. The band holds only while the tile's wire and the leaf's met1 are
both narrower than 3 um, because m1.3ab asks for 0.28 beside wider met1.

The band costs a leaf cell more than the two rows. A met1 wire on row 4 or 7 keeps 0.27 from the
nearer track and is allowed. An mcon there is not when its met1 pad carries m1.5 (0.06) on all four
sides, as lclayout draws it, because the pad then reaches 0.145 from the mcon's centre and ends
0.195 from the track, 0.015 inside the band. lclayout therefore places no mcon on rows 4 to 7. A
gdstk cell can place one on row 4 or 7 if the pad carries m1.5 on the left and right and m1.4
(0.03) above and below, which ends it 0.225 from the track.

Rows 5 and 6 are used in place of rows 4 and 7, whose bands would take away mcons on rows 3 to 8
and met1 wires on rows 4 and 7. The met1 left between those bands could reach an mcon only from
y = 1.885 to 2.195, where lclayout's routing grid has no row, so lclayout could not use it. Rows 5
and 6 take away a subset of that (mcons on rows 4 to 7, wires on rows 5 and 6), so every lclayout
route that rows 4 and 7 allow is also allowed by rows 5 and 6. A gdstk cell loses that middle
strip, which it could have used with mcons off the pin rows. Either choice splits a leaf cell's
met1 into a lower and an upper half, which lclayout can join only through li1 or poly.

The xor2_1 test case of the lclayout tests was routed with each pair of rows that change places in
a flipped row, on copies of the tree at commit 858272c with only ``wiring.kept_rows`` changed.
lclayout converged in 77 iterations with rows 5 and 6, in 664 with rows 4 and 7 and in 544 with
rows 1 and 10, and did not converge within 1000 with rows 2 and 9 or rows 3 and 8. Without kept
tracks it converged in 25. These runs were made outside CI, on one cell and one placement.

The tile's own wiring is constrained by the two tracks lying 0.34 apart. Its mcons on rows 5 and
6 must not share a column, because their cuts would be 0.17 apart, below ct.2 (0.19). An mcon pad
on one track keeps m1.2 from a wire on the other only if it carries m1.4 (0.03) towards it, which
leaves 0.155, where a pad with m1.5 on all sides leaves 0.125.

Both layout routes keep the bands clear. The lclayout workarounds cut out of lclayout's routing
graph every met1 wire and mcon whose met1 would enter a band (see Layout routes, lclayout on the
sc12t template). The gdstk drawing helpers refuse a met1 rectangle that enters a band, and the
finishing code refuses a cell of either route with met1 in a band. Both name the cell, the track
and its y.

Wells
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - key
     - value
     - reason
   * - ``nwell.bottom``
     - 2.00
     - 0.45 above ``devices.ndiff_top``, above difftap.9 (0.34, n+ diffusion to n-well), and 0.53
       below ``devices.pdiff_bottom``, above difftap.8 (0.18, n-well enclosure of p+ diffusion) and
       difftap.10 (0.18, the same for n-taps in the p band). Magic checks all three. The wells of
       two rows flipped about a VGND rail are 4.00 apart, above nwell.2a (1.27).
   * - ``nwell.top_overhang``
     - 0.19
     - The well ends at y = 4.27, so the wells of two rows that share a VPWR rail overlap by 0.38
       and merge. The well is 2.27 high, above nwell.1 (0.84).
   * - ``nwell.side_overhang``
     - 0.19
     - Abutted cells' wells overlap and merge. At a row end, p+ diffusion and n-taps keep at least
       0.135 + 0.19 of well, above difftap.8 and difftap.10 (0.18).

nwell.5 of the periphery rules (0.40) sets how far an n-well encloses deep n-well. No sc12t cell
draws deep n-well, so it does not apply.

Implants
--------

nsdm and psdm run across the whole cell width, so that the implants of abutted cells merge.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - key
     - value
     - reason
   * - ``implant.nsdm_bottom``
     - -0.19
     - nsdm overlaps that of the row flipped about the VGND rail by 0.38 and merges with it.
   * - ``implant.nsdm_top``
     - 1.80
     - 0.25 above ``devices.ndiff_top``, above nsd.5a (0.125, implant enclosure of diffusion), and
       0.55 below ``devices.pdiff_bottom``, above nsd.7 (0.13, implant to diffusion of the other
       type). Both are periphery rules only. nsdm is 1.99 high, above nsdm.2 (0.38) of the deck.
   * - ``implant.psdm_bottom``
     - 2.405
     - 0.125 below ``devices.pdiff_bottom``, exactly psd.5a (0.125), and 0.855 above
       ``devices.ndiff_top``, above psd.7 (0.13), both periphery rules only. It sets the top of the
       poly contact band through licon.9 (see Poly contact band).
   * - ``implant.psdm_top``
     - 4.27
     - psdm overlaps that of the row flipped about the VPWR rail by 0.38 and merges with it. psdm
       is 2.07 high, above psdm.2 (0.38) of the deck.

The 0.605 gap between nsdm and psdm holds no diffusion. No rule limits a gap between implants of
opposite type.

Device regions
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - key
     - value
     - reason
   * - ``devices.ndiff_bottom``, ``devices.ndiff_top``
     - 0.35, 1.55
     - The band of n-channel diffusion (1.20 high). The diffusions of two rows flipped about VGND
       are 0.70 apart, above difftap.3 (0.27).
   * - ``devices.pdiff_bottom``, ``devices.pdiff_top``
     - 2.53, 3.73
     - The band of p-channel diffusion (1.20 high), so no pfet is wider than 1.20. The bottom
       edge is set by the poly contact band (see Poly contact band). The diffusions of two rows
       flipped about VPWR are 0.70 apart.

Poly contact band
-----------------

Every gate is contacted from li1 through a licon on a poly pad, and that contact must lie between
the two diffusion bands. psdm covers the cell from ``implant.psdm_bottom`` (2.405) up, and licon.9
keeps a poly licon 0.11 from it, so no contact centre lies above 2.405 - 0.11 - 0.085 = 2.21.
licon.14 keeps a poly licon 0.19 from diffusion, so over an n device that reaches the top of the n
band (1.55) the centre lies at 1.55 + 0.19 + 0.085 = 1.825 or higher. p diffusion is further away
(2.53 - 0.19 - 0.085 = 2.255), so psdm binds at the top. The band of contact centres is therefore
1.825 to 2.21. It holds pin rows 5 (1.87) and 6 (2.21), which matters because lclayout puts poly
contacts only on its routing rows, the pin rows. ``sc12t.template.contact_band`` derives the band
from the template and the kit rules, and ``contact_rows`` gives the pin rows in it.

A contact may sit below the band where the n devices under it are narrower. Over an n device of
width w from 0.35, the centre can go down to 0.35 + w + 0.275. inv_1's contact sits at 1.53 (row
4) over its 0.65 um nfet, which ends at 1.00.

The figures below use these pads and rules.

.. list-table::
   :header-rows: 1
   :widths: 24 24 52

   * - shape
     - size
     - rule
   * - poly pad, normal
     - 0.27 wide, 0.33 tall
     - licon.8 (0.05) on the sides, licon.8a (0.08) above and below
   * - poly pad, turned
     - 0.33 wide, 0.27 tall
     - licon.8a on the sides, licon.8 above and below
   * - li1 pad, vertical
     - 0.17 wide, 0.33 tall
     - li.5 (0.08) above and below
   * - li1 pad, horizontal
     - 0.33 wide, 0.17 tall
     - li.5 on the sides
   * - npc over a contact
     - 0.37 square
     - licon.15 (0.10). Pieces closer than npc.2 (0.27) are merged by the finishing code.

The kit's KLayout deck measures spacing as a Euclidean distance, so two pads whose edges are 0.19
apart in x (normal pads on neighbouring pin columns, 0.46 - 0.27) need 0.09 in y to reach poly.2
(0.21), and their centres must be 0.42 apart in y. The figures below use that measure.

.. list-table::
   :header-rows: 1
   :widths: 18 18 30 34

   * - case
     - pads
     - where the contacts go
     - rules that bound it
   * - plain column (n and p gate of one net)
     - normal poly pad, vertical li1 pad
     - one contact anywhere in the band, or lower over a narrow n device
     - licon.9 above, licon.14 below. The pad keeps 0.275 - 0.165 = 0.11 from diffusion, above
       poly.4 (0.075). npc keeps 0.09 from an n gate at 1.55 when the contact sits at 1.825,
       exactly npc.4 (periphery rules only).
   * - staggered pair (gates on neighbouring columns, both contacted)
     - normal poly pads
     - centres at least 0.42 apart in y. The band is 0.385 tall, so one contact sits below it:
       at 1.79 or lower in gdstk, at row 4 (1.53) under row 6 in lclayout, since rows 5 and 6 are
       0.34 apart (C15)
     - poly.2 between the pads. The lowered contact needs licon.14 from the n diffusion of its own
       column and of both neighbours, because poly.7 (0.25 past each gate) brings their diffusion
       within 0.05 of it in x. Under a contact at 1.53 the three n devices end at 1.255 or lower
       (0.905 wide at most).
   * - split column (n and p gate of different nets, as in a clocked inverter)
     - turned poly pads, horizontal li1 pads
     - two contacts at least 0.48 apart in one column, so one sits in the band and one below it
       (C16): rows 6 and 4 in lclayout, 2.21 and 1.73 in gdstk
     - poly.2 between turned pads (0.27 + 0.21). Normal pads need 0.54 and vertical li1 pads
       0.50 (li.3), so both are turned. licon.14 ends the column's n diffusion 0.275 below the
       lower contact.
   * - neighbour of a split column
     - normal poly pad
     - at least 0.436 in y from both contacts of the split column, which leaves no band row. With
       the split column at 2.21 and 1.73, the neighbour's contact sits at 1.29 or lower and its n
       device ends at 1.015 (0.665 wide at most). With the split column at rows 6 and 4 the
       neighbour's contact must sit at 1.09 or lower, and the only pin row there, row 2 (0.85),
       would end the n device at 0.575, below difftap.2. In lclayout the neighbour's gate is
       therefore contacted in another column (C11)
     - poly.2 between a turned and a normal pad, 0.16 apart in x, needs 0.136 in y. Wider devices
       stay two columns away from a split column.
   * - crossing (a net that joins n and p diffusion)
     - li1 strap, 0.17 wide
     - on a column without a band contact, or midway between two columns two apart
     - li.3 (0.17): the strap and its spacing take 0.51, and two vertical li1 pads on neighbouring
       columns leave 0.29. met1 can't cross, because leaf met1 stays out of 1.66 to 2.42 for the
       kept tracks (C12).

psdm can't be cut back around a contact to gain height, because it already encloses the p band by
exactly psd.5a (0.125). On the first template, with psdm at 2.20, cutting it back to psd.5a gained
0.025 (C13).

Why the p band starts at 2.53
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first template had the p band from 2.35 and psdm from 2.20, which left a band of 1.825 to
2.005 with pin row 5 alone in it. Trials with lclayout held to that band (the fourth trial of the
lclayout trials record) routed a 16-transistor latch, but xor2_1 and a 12-device mux2_1 did not
route from lclayout's own placements in 1000 iterations with kept rows 5 and 6, 1 and 10, or 2
and 9. A band of 0.445 with both diffusion edges moved 0.12 still held row 5 alone and changed
nothing. With the p band from 2.53 and psdm from 2.405, rows 5 and 6 both lie in the band:
xor2_1 then routed at 9 sites in 188 iterations and passed drc, lvs and abutment, and the latch
routed at 15 sites in 65 iterations. The cost is a pfet limit of 1.20 (1.38 before). A review
measured it at 12.8% to 13.6% of an inverter's rise delay, flat from -40 to 125 C.

The runs of this repository bear the move out. ``make routes`` routes xor2_1 at 9 sites from the
placement of lclayout's hierarchical placer, mux2_1 at 10 sites from a placement drawn for it with
no split column, and dlxtp_1 at 13 sites from a placement drawn for it. lclayout's own placement
of dlxtp_1, at 14 sites, did not route in 1000 iterations. The flip-flop dfxtp_1 routes at 20
sites, against the kit's 16, from a placement with two empty columns where its nets cross the
band. Its drawn placements of 18 and 19 sites did not route in 400 iterations, past which a route
would break the layout budget. The route counts and the scratch runs are in Layout routes.

Side edges
----------

Everything that does not run across the cell keeps half the spacing of its layer from the side
edges, so two cells abut in any flip. The rails, wells and implants are excepted: they run across
the edge and merge.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - key
     - value
     - reason
   * - ``edges.diff``
     - 0.135
     - Half of difftap.3 (0.27). It also covers nsd.5a and psd.5a (0.125) at a row end, where the
       implants stop at the cell edge, and nsd.7 and psd.7 (0.13) beside tap_1, whose taps carry
       the implant opposite to that of their band.
   * - ``edges.poly``
     - 0.105
     - Half of poly.2 (0.21).
   * - ``edges.li1``
     - 0.085
     - Half of li.3 (0.17).
   * - ``edges.met1``
     - 0.07
     - Half of m1.2 (0.14).

Taps
----

Logic cells carry no well or substrate taps. tap_1 contacts the n-well to VPWR and the substrate to
VGND. LU.2 and LU.3 require every n diffusion and every p diffusion to lie less than 15 um from a
contacted tap of the other type, and nwell.4 requires a contacted tap in every n-well. Magic checks
all three.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - key
     - value
     - reason
   * - ``tap.max_spacing``
     - 14.0
     - The block flow places tap_1 with OpenROAD's tapcell at this distance, the value of the
       sky130hd platform, which keeps every diffusion within 14 um of a tap of its own row.
   * - ``tap.cell``
     - tap_1
     - The LEF writer gives this cell CLASS CORE WELLTAP.

Markers and layers
------------------

``layers.areaid_sc`` (81/4, areaid.standardc) covers the whole outline of every cell. Magic reads
transistors under it as standard-cell devices, for which licon.11a allows 0.05 from a diffusion
contact to the gate instead of 0.055. The KLayout deck reads the layer and checks no rule with it.
``layers.boundary`` (235/4, prBoundary) is the cell outline: one rectangle from the origin, whose
size is the LEF SIZE.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - key
     - layer
     - use
   * - ``nwell``
     - 64/20
     - n-well
   * - ``diff``, ``tap``
     - 65/20, 65/44
     - Diffusion, and well and substrate taps
   * - ``poly``, ``licon``, ``npc``
     - 66/20, 66/44, 95/20
     - Gates, contacts to li1, and nitride opening over poly contacts
   * - ``li1``, ``mcon``, ``met1``
     - 67/20, 67/44, 68/20
     - Local interconnect, its contacts to met1, and met1
   * - ``nsdm``, ``psdm``
     - 93/44, 94/20
     - n+ and p+ implants
   * - ``li1_label``, ``li1_pin``
     - 67/5, 67/16
     - Signal pin labels and pin shapes
   * - ``met1_label``, ``met1_pin``
     - 68/5, 68/16
     - VPWR and VGND labels and pin shapes
   * - ``nwell_label``, ``nwell_pin``
     - 64/5, 64/16
     - VPB label and pin shape
   * - ``pwell_label``, ``pwell_pin``
     - 64/59, 122/16
     - VNB label and pin shape
   * - ``areaid_sc``, ``boundary``
     - 81/4, 235/4
     - areaid.standardc and prBoundary

Pins, labels and port order
---------------------------

Every cell's CDL lists its ports as inputs, then VGND VNB VPB VPWR, then outputs, for example
``.SUBCKT inv_1 A VGND VNB VPB VPWR Y``. The supply names are the kit's, so OpenROAD's global
connections of the sky130hd platform work unchanged. The LEF writer takes DIRECTION from this order
and checks it against a ``*.PININFO`` line where there is one.

A pin exists in the layout only through its label. The LEF writer stops with an error naming the
cell and the pin when a listed pin has no label, when a label is on another layer or stands on no
shape of the right kind, when a pin shape carries no label, and when a supply is missing.

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 38

   * - pin
     - label
     - stands on
     - LEF port
   * - signal
     - li1_label (67/5)
     - li1_pin (67/16) over li1
     - The whole li1 net under the pin shape, with the met1 it reaches through mcon
   * - VGND, VPWR
     - met1_label (68/5)
     - met1_pin (68/16)
     - The met1 rail, USE GROUND or POWER, SHAPE ABUTMENT
   * - VPB
     - nwell_label (64/5)
     - nwell (64/20)
     - LAYER nwell, the well under the label, USE POWER
   * - VNB
     - pwell_label (64/59)
     - pwell_pin (122/16)
     - LAYER pwell, the cell outside the n-well with the pin shape, USE GROUND

All other li1 and met1 goes into OBS. You write a cell's LEF with
``python -m sc12t.lef --gds build/gds/NAME.gds --cell NAME --cdl cells/NAME.cdl --out lef/NAME.lef``,
or give the pins directly with ``--pins "A:input Y:output"`` in place of ``--cdl``. The first line
of the file records the command without ``--out``, and coordinates are printed with three decimals
in a fixed order, so a rebuilt LEF equals the committed one byte for byte.

Consistency checks
------------------

``sc12t.template.load`` refuses the file, naming the file and the key, when a key is missing, a
value has the wrong type or sign, or the TOML cannot be parsed. It also requires the numbers to
agree, on a 1 nm grid:

* ``row.height`` equals ``row.tracks`` x ``row.track_pitch``, and ``site.height`` equals
  ``row.height``.
* ``pins.x_pitch`` and ``rails.mcon_pitch`` equal ``site.width``, and ``pins.y_pitch`` equals
  ``row.track_pitch``.
* ``pins.x_offset``, ``pins.y_offset`` and ``rails.mcon_offset`` are half of their pitches.
* The pin rows lie between the met1 rails, and ``pins.last_row`` is below ``row.tracks``.
* ``wiring.kept_rows`` names two or more distinct pin rows, and the same rows in a flipped row.
* The n diffusion, the poly contacts and the p diffusion are stacked in that order below
  ``row.height``, ``nwell.bottom`` lies between the two diffusion bands, and nsdm ends at or below
  the start of psdm.

Kit rules are not checked by the reader. They are checked on the drawn cells by ``signoff``.
