# Filler fill_1, gdstk route

from sc12t.layout import gdsgen

SITES = 1


def build(template):
    layout, cell = gdsgen.Drawing("fill_1", template).to_klayout()
    return layout, cell, SITES, {}

