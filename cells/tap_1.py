# Well and substrate tap tap_1, gdstk route

from sc12t.layout import gdsgen

SITES = 1


def build(template):
    edges, band = template["edges"], template["devices"]
    height, width = template["row"]["height"], SITES * template["site"]["width"]
    drawing = gdsgen.Drawing("tap_1", template)

    # Draw the substrate tap over the n band and the well tap over the p band
    x0, x1 = edges["diff"], width - edges["diff"]
    x, _, top = drawing.tap(x0, band["ndiff_bottom"], x1, band["ndiff_top"])
    drawing.li_strip(x, 0.0, top)
    x, bottom, _ = drawing.tap(x0, band["pdiff_bottom"], x1, band["pdiff_top"])
    drawing.li_strip(x, bottom, height)

    layout, cell = drawing.to_klayout()
    return layout, cell, SITES, {}

