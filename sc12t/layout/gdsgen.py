# Drawing helpers for the gdstk route

import math
from dataclasses import dataclass

import gdstk
import klayout.db as db

from sc12t import template as row_template

# Kit rules in um
RULES = row_template.load_rules()
GRID = RULES["grid"]
LICON = RULES["licon.1"]
LICON_SPACE = RULES["licon.2"]
DIFF_LICON = RULES["licon.5a"]
DIFF_LICON_END = RULES["licon.5c"]
TAP_LICON_END = RULES["licon.7"]
POLY_LICON = RULES["licon.8"]
POLY_LICON_END = RULES["licon.8a"]
POLY_LICON_PSDM = RULES["licon.9"]
LICON_GATE = RULES["licon.11"]
NPC_LICON = RULES["licon.15"]
NPC_SPACE = RULES["npc.2"]
GATE_LENGTH = RULES["poly.1a"]
POLY_ENDCAP = RULES["poly.8"]
LI_WIDTH = RULES["li.1"]
LI_LICON_END = RULES["li.5"]
MCON = RULES["ct.1"]
IMPLANT_ENCLOSURE = RULES["nsd.5a"]


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def contact_column(low, high, end):
    """Centres of as many contacts as fit between low and high, keeping end clear at both ends."""
    pitch = LICON + LICON_SPACE
    count = math.floor((high - low - 2 * end + LICON_SPACE) / pitch + 1e-9)
    if count < 1:
        raise ValueError(f"no contact fits between {low} and {high}")
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(first + n * pitch) for n in range(count)]


@dataclass
class Device:
    kind: str
    diff: tuple          # x0, y0, x1, y1
    gates: list          # x0 of each gate
    columns: list        # x centre of each contact column, left to right
    contacts: list       # y centres shared by every column
    length: float

    @property
    def strip(self):
        """The y extent of li1 over a contact column."""
        return snap(self.contacts[0] - LICON / 2 - LI_LICON_END), snap(self.contacts[-1] + LICON / 2 + LI_LICON_END)


class Drawing:
    def __init__(self, name, template):
        self.template = template
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.kept_tracks = row_template.kept_tracks(template, RULES)

    def layer(self, name):
        number, datatype = self.template["layers"][name]
        return {"layer": number, "datatype": datatype}

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.cell.name}: empty {layer} rectangle ({x0}, {y0}) ({x1}, {y1})")
        if layer == "met1":
            self.keep_off_tracks(y0, y1)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), **self.layer(layer)))
        return x0, y0, x1, y1

    def keep_off_tracks(self, y0, y1):
        nm = row_template.nm
        for track, y, low, high in self.kept_tracks:
            if nm(y0) < nm(high) and nm(y1) > nm(low):
                raise ValueError(f"{self.cell.name}: met1 from y = {y0} to {y1} enters the band {low} to {high}"
                                 f" of kept met1 track {track} (y = {y})")

    def square(self, layer, x, y, size):
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Contacts with their enclosures
    def licon(self, x, y):
        return self.square("licon", x, y, LICON)

    def li_strip(self, x, y0, y1):
        """A vertical li1 strip of the least width, centred on x."""
        return self.rect("li1", x - LI_WIDTH / 2, y0, x + LI_WIDTH / 2, y1)

    def poly_contact(self, x, y):
        """Licon on a poly pad, with li1 over it; returns the li1 pad."""
        self.licon(x, y)
        half = LICON / 2
        self.rect("poly", x - half - POLY_LICON, y - half - POLY_LICON_END, x + half + POLY_LICON, y + half + POLY_LICON_END)
        return self.rect("li1", x - half, y - half - LI_LICON_END, x + half, y + half + LI_LICON_END)

    def tap(self, x0, y0, x1, y1):
        """A tap with a column of licons; returns their x centre and the y extent of li1 over them."""
        if x1 - x0 < LICON:
            raise ValueError(f"{self.cell.name}: tap narrower than a licon")
        self.rect("tap", x0, y0, x1, y1)
        x = snap((x0 + x1) / 2)
        centres = contact_column(y0, y1, TAP_LICON_END)
        for y in centres:
            self.licon(x, y)
        low, high = centres[0] - LICON / 2 - LI_LICON_END, centres[-1] + LICON / 2 + LI_LICON_END
        return x, snap(low), snap(high)

    # MOS device
    def mos(self, kind, x, bottom, width, fingers=1, length=GATE_LENGTH):
        """Diffusion from x with gates left to right and a licon column between each pair and at both ends."""
        band = self.template["devices"]
        low, high = (band["ndiff_bottom"], band["ndiff_top"]) if kind == "n" else (band["pdiff_bottom"], band["pdiff_top"])
        top = snap(bottom + width)
        if bottom < low - 1e-9 or top > high + 1e-9:
            raise ValueError(f"{self.cell.name}: {kind} diffusion {bottom}..{top} leaves its band {low}..{high}")

        # Place columns and gates
        columns, gates = [], []
        edge = x + DIFF_LICON
        for n in range(fingers + 1):
            columns.append(snap(edge + LICON / 2))
            edge += LICON + LICON_GATE
            if n < fingers:
                gates.append(snap(edge))
                edge += length + LICON_GATE
        right = snap(edge - LICON_GATE + DIFF_LICON)

        # Draw diffusion, gates and contacts
        self.rect("diff", x, bottom, right, top)
        for gate in gates:
            self.rect("poly", gate, bottom - POLY_ENDCAP, gate + length, top + POLY_ENDCAP)
        contacts = contact_column(bottom, top, DIFF_LICON_END)
        for column in columns:
            for y in contacts:
                self.licon(column, y)
        return Device(kind, (snap(x), bottom, right, top), gates, columns, contacts, length)

    # Hand-over to klayout
    def to_klayout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.cell.name)
        for polygon in self.cell.polygons:
            shape = db.DPolygon([db.DPoint(float(x), float(y)) for x, y in polygon.points])
            shapes = cell.shapes(layout.layer(polygon.layer, polygon.datatype))
            shapes.insert(shape.bbox() if shape.is_box() else shape)
        for label in self.cell.labels:
            x, y = label.origin
            cell.shapes(layout.layer(label.layer, label.texttype)).insert(db.DText(label.text, db.DTrans(db.DVector(x, y))))
        return layout, cell
