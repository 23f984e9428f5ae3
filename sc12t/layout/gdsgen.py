# Drawing helpers for the gdstk route

import math
from dataclasses import dataclass

import gdstk
import klayout.db as db

from sc12t import template as row_template
from sc12t.template import nm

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
POLY_LICON_DIFF = RULES["licon.14"]
NPC_LICON = RULES["licon.15"]
NPC_SPACE = RULES["npc.2"]
TRANSISTOR_WIDTH = RULES["difftap.2"]
GATE_LENGTH = RULES["poly.1a"]
GATE_SPACE = RULES["poly.2"]
POLY_DIFF = RULES["poly.4"]
SOURCE_DRAIN = RULES["poly.7"]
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


@dataclass
class Gate:
    """A gate of a shared diffusion strip, on a pin column, with its own transistor width in um."""
    column: int
    width: float
    name: str = ""

    def __str__(self):
        return f"gate {self.name + ' ' if self.name else ''}({self.width} um, column {self.column})"


@dataclass
class Strip:
    kind: str
    sections: list       # x0, x1, y0, y1 of each stretch of one width, left to right
    gates: list          # x centre, diffusion bottom and top of each gate
    contacts: dict       # y centres of the licons in each contact column, by x centre
    length: float

    def li_extent(self, x):
        """The y extent of li1 over the contact column at x."""
        centres = self.contacts[x]
        return snap(centres[0] - LICON / 2 - LI_LICON_END), snap(centres[-1] + LICON / 2 + LI_LICON_END)


class Drawing:
    def __init__(self, name, template):
        self.template = template
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.kept_tracks = row_template.kept_tracks(template, RULES)
        self.poly_contacts = []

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

    def polygon(self, layer, points):
        points = [(snap(x), snap(y)) for x, y in points]
        if layer == "met1":
            self.keep_off_tracks(min(y for _, y in points), max(y for _, y in points))
        self.cell.add(gdstk.Polygon(points, **self.layer(layer)))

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
        _, high = row_template.contact_band(self.template, RULES)
        if nm(y) > nm(high):
            psdm = self.template["implant"]["psdm_bottom"]
            raise ValueError(f"{self.cell.name}: poly contact at ({snap(x)}, {snap(y)}) lies above y = {high}, closer"
                             f" than licon.9 ({POLY_LICON_PSDM} um) to psdm at y = {psdm}")
        self.poly_contacts.append((snap(x), snap(y)))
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

    # Diffusion shared by gates of different widths
    def strip(self, kind, gates, contacts, length=GATE_LENGTH):
        """One diffusion under gates of their own widths, as a stick diagram gives it.

        Gates and contact columns are given by pin column, and a contact column may also sit on a
        half column, midway between two pin columns. The diffusion keeps the row side of its band.
        """
        band, grid = self.template["devices"], self.template["pins"]
        low, high = (band["ndiff_bottom"], band["ndiff_top"]) if kind == "n" else (band["pdiff_bottom"], band["pdiff_top"])
        name = self.cell.name

        def x_of(column):
            return snap(grid["x_offset"] + column * grid["x_pitch"])

        # Check each gate
        gates = sorted(gates, key=lambda gate: gate.column)
        if not gates:
            raise ValueError(f"{name}: a {kind} strip without gates")
        for gate in gates:
            if gate.column != int(gate.column):
                raise ValueError(f"{name}: {gate} is not on a pin column")
            if nm(gate.width) < nm(TRANSISTOR_WIDTH):
                raise ValueError(f"{name}: {gate} is narrower than difftap.2 ({TRANSISTOR_WIDTH} um)")
            if nm(gate.width) > nm(high - low):
                raise ValueError(f"{name}: {gate} is wider than the {kind} band {low}..{high}")

        # Check neighbouring gates
        # A width step needs poly.7 of diffusion past the wider gate and then poly.4 to the narrower
        # gate's end cap, 0.475 um between gate centres, which one pin column of 0.46 um can't give.
        step_span = length + SOURCE_DRAIN + POLY_DIFF
        step_columns = math.ceil(nm(step_span) / nm(grid["x_pitch"]))
        for left, right in zip(gates, gates[1:]):
            distance = x_of(right.column) - x_of(left.column)
            if left.column == right.column:
                raise ValueError(f"{name}: {left} and {right} share a column")
            if nm(distance - length) < nm(GATE_SPACE):
                raise ValueError(f"{name}: {left} and {right} are closer than poly.2 ({GATE_SPACE} um)")
            if nm(left.width) != nm(right.width) and nm(distance) < nm(step_span):
                apart = right.column - left.column
                raise ValueError(
                    f"{name}: {left} and {right} share diffusion {apart} pin column{'s' if apart > 1 else ''} apart"
                    f" with different widths. The width step needs {step_columns} columns between them, for poly.7"
                    f" ({SOURCE_DRAIN} um of diffusion past the wider gate) and poly.4 ({POLY_DIFF} um from the"
                    f" step to the narrower gate's end cap)")

        # Check the contact columns
        columns = sorted(contacts)
        for column in columns:
            if 2 * column != int(2 * column):
                raise ValueError(f"{name}: contact column {column} is neither a pin column nor midway between two")
        if not columns or columns[0] > gates[0].column or columns[-1] < gates[-1].column:
            raise ValueError(f"{name}: a {kind} strip must end in a contact column on both sides")
        for left, right in zip(columns, columns[1:]):
            if nm(x_of(right) - x_of(left)) < nm(LICON + LICON_SPACE):
                raise ValueError(f"{name}: contact columns {left} and {right} are closer than licon.2 ({LICON_SPACE} um)")
        for column in columns:
            for gate in gates:
                if nm(abs(x_of(column) - x_of(gate.column))) < nm(length / 2 + LICON_GATE + LICON / 2):
                    raise ValueError(f"{name}: contact column {column} is closer to {gate} than licon.11 ({LICON_GATE} um)")

        # Place each width step beside the narrower gate, poly.4 from its end cap, so that contacts
        # between the two gates keep the wider diffusion
        edges = [snap(x_of(columns[0]) - LICON / 2 - DIFF_LICON)]
        widths = [gates[0].width]
        for left, right in zip(gates, gates[1:]):
            if nm(left.width) == nm(right.width):
                continue
            if left.width > right.width:
                edges.append(snap(x_of(right.column) - length / 2 - POLY_DIFF))
            else:
                edges.append(snap(x_of(left.column) + length / 2 + POLY_DIFF))
            widths.append(right.width)
        edges.append(snap(x_of(columns[-1]) + LICON / 2 + DIFF_LICON))

        # Keep each stretch on the row side of the band
        def extent(width):
            return (low, snap(low + width)) if kind == "n" else (snap(high - width), high)

        sections = [(x0, x1, *extent(width)) for x0, x1, width in zip(edges, edges[1:], widths)]

        # Draw the diffusion outline along the row side, then back along the stepped side
        base = 2 if kind == "n" else 3
        outline = [(sections[0][0], sections[0][base]), (sections[-1][1], sections[-1][base])]
        for x0, x1, y0, y1 in reversed(sections):
            far = y1 if kind == "n" else y0
            outline += [(x1, far), (x0, far)]
        self.polygon("diff", outline)

        # Draw the gates over their own stretches
        placed = []
        for gate in gates:
            x = x_of(gate.column)
            _, _, y0, y1 = next(section for section in sections if section[0] < x < section[1])
            self.rect("poly", x - length / 2, y0 - POLY_ENDCAP, x + length / 2, y1 + POLY_ENDCAP)
            placed.append((x, y0, y1))

        # Fill each contact column over the narrowest stretch that encloses it
        centres = {}
        for column in columns:
            x = x_of(column)
            reach = LICON / 2 + DIFF_LICON
            under = [section for section in sections if section[0] < x + reach and section[1] > x - reach]
            y0 = max(section[2] for section in under)
            y1 = min(section[3] for section in under)
            centres[x] = contact_column(y0, y1, DIFF_LICON_END)
            for y in centres[x]:
                self.licon(x, y)
        return Strip(kind, sections, placed, centres, length)

    def check_poly_contacts(self, layout, cell):
        """Refuse a poly contact closer than licon.14 to diffusion or a tap drawn before or after it."""
        layers = self.template["layers"]
        diff = db.Region(cell.shapes(layout.layer(*layers["diff"]))) + db.Region(cell.shapes(layout.layer(*layers["tap"])))
        half = nm(LICON) // 2
        for x, y in self.poly_contacts:
            square = db.Region(db.Box(nm(x) - half, nm(y) - half, nm(x) + half, nm(y) + half))
            near = square.separation_check(diff, nm(POLY_LICON_DIFF))
            if not near.is_empty() or not (square & diff).is_empty():
                raise ValueError(f"{self.cell.name}: poly contact at ({x}, {y}) lies closer than licon.14"
                                 f" ({POLY_LICON_DIFF} um) to diffusion or a tap")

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
        self.check_poly_contacts(layout, cell)
        return layout, cell
