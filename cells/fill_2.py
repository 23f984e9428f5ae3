# Filler fill_2, gdstk route

from sc12t.layout import gdsgen

SITES = 2


def build(template):
    layout, cell = gdsgen.Drawing("fill_2", template).to_klayout()
    return layout, cell, SITES, {}

