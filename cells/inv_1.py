# Inverter inv_1, gdstk route

from sc12t import template as row_template
from sc12t.layout import gdsgen

SITES = 3

# A pfet_01v8 carries about half the current of an nfet_01v8 of the same width, so the pfet takes
# the whole p band (1.20 um) beside an nfet of 0.65 um to bring the rising edge near the falling one.
NFET_WIDTH = 0.65
PFET_WIDTH = 1.20


def build(template, nfet_width=NFET_WIDTH, pfet_width=PFET_WIDTH):
    edges, band, grid = template["edges"], template["devices"], template["pins"]
    height, width = template["row"]["height"], SITES * template["site"]["width"]
    drawing = gdsgen.Drawing("inv_1", template)

    # Place both devices against the right edge, source on the left
    span = 2 * (gdsgen.DIFF_LICON + gdsgen.LICON + gdsgen.LICON_GATE) + gdsgen.GATE_LENGTH
    left = gdsgen.snap(width - edges["diff"] - span)
    nfet = drawing.mos("n", left, band["ndiff_bottom"], nfet_width)
    pfet = drawing.mos("p", left, gdsgen.snap(band["pdiff_top"] - pfet_width), pfet_width)
    gate = nfet.gates[0]
    drawing.rect("poly", gate, nfet.diff[3], gate + nfet.length, pfet.diff[1])

    # Tie the sources to the rails
    source = nfet.columns[0]
    drawing.li_strip(source, 0.0, nfet.strip[1])
    drawing.li_strip(source, pfet.strip[0], height)

    # Put the poly contact and both pins on the lowest pin row of the contact band
    track = row_template.contact_rows(template, gdsgen.RULES)[0]
    pin_y = gdsgen.snap(grid["y_offset"] + track * grid["y_pitch"])

    # Join the drains and reach the output pin column
    output_x = gdsgen.snap(grid["x_offset"] + (SITES - 1) * grid["x_pitch"])
    drain = nfet.columns[1]
    drawing.rect("li1", drain - gdsgen.LI_WIDTH / 2, nfet.strip[0],
                 max(drain, output_x) + gdsgen.LI_WIDTH / 2, pfet.strip[1])

    # Contact the gate on the first pin column, as near it as the poly edge allows
    input_x = grid["x_offset"]
    contact_x = max(input_x, gdsgen.snap(edges["poly"] + gdsgen.POLY_LICON + gdsgen.LICON / 2))
    contact_y = pin_y
    pad = drawing.poly_contact(contact_x, contact_y)
    drawing.rect("poly", contact_x, contact_y - gdsgen.GATE_LENGTH / 2, gate, contact_y + gdsgen.GATE_LENGTH / 2)

    # Run the input's li1 down over a second track, so that the pin covers two crossings
    low_y = pin_y - grid["y_pitch"]
    drawing.rect("li1", min(pad[0], input_x - gdsgen.LI_WIDTH / 2), min(pad[1], low_y - gdsgen.LI_WIDTH / 2), pad[2], pad[3])

    layout, cell = drawing.to_klayout()
    return layout, cell, SITES, {"A": (input_x, pin_y), "Y": (output_x, pin_y)}

