# LEF writer for sc12t cells

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db

from sc12t import template as row_template

SUPPLIES = {"VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "clock")

# Label layer and the shape that a label must stand on, for each kind of pin
RAIL = ("met1_label", "met1_pin")
BODY = {"VPB": ("nwell_label", "nwell"), "VNB": ("pwell_label", "pwell_pin")}
PIN_PURPOSES = (("li1_pin", "li1_label"), ("met1_pin", "met1_label"), ("nwell_pin", "nwell_label"), ("pwell_pin", "pwell_label"))

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n'


class LefError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str = "signal"


def parse_pins(text):
    """Read a pin table such as "A:input CLK:input:clock Y:output"."""
    pins = []
    for entry in text.split():
        parts = entry.split(":")
        if len(parts) not in (2, 3) or not all(parts):
            raise LefError(f"pin table entry {entry!r} is not NAME:DIRECTION or NAME:DIRECTION:USE")
        pins.append(Pin(parts[0], parts[1].lower(), parts[2].lower() if len(parts) == 3 else "signal"))
    return pins


def pins_from_cdl(path, cell):
    """Pin table of CELL from its CDL: ports before the supplies are inputs, ports after them outputs."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{cell}: CDL file {path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = next((line.split()[2:] for line in lines
                  if line.split()[:2] and line.split()[0].upper() == ".SUBCKT" and line.split()[1:2] == [cell]), None)
    if ports is None:
        raise LefError(f"{cell}: CDL file {path} has no .SUBCKT {cell}")
    ports = [port for port in ports if "=" not in port]
    supplies = [port for port in ports if port in SUPPLIES]
    if supplies != list(SUPPLIES) or ports[ports.index("VGND"):ports.index("VGND") + len(SUPPLIES)] != supplies:
        raise LefError(f"{cell}: the ports of {path} hold no {' '.join(SUPPLIES)} in this order and side by side")
    first = ports.index("VGND")
    pins = [Pin(port, "input") for port in ports[:first]] + [Pin(port, "output") for port in ports[first + len(SUPPLIES):]]

    # Check the order against the PININFO comment where there is one
    info = {}
    for line in lines:
        if line.upper().startswith("*.PININFO"):
            info.update(entry.rsplit(":", 1) for entry in line.split()[1:] if ":" in entry)
    letters = {"input": "I", "output": "O"}
    for pin in pins:
        if pin.name in info and info[pin.name].upper() not in (letters[pin.direction], "B"):
            raise LefError(f"{cell}: pin {pin.name} is {pin.direction} by its place in the ports of {path},"
                           f" but its PININFO says {info[pin.name]}")
    return pins


def pin_table(cell, pins):
    """Check the caller's table and return its signal pins in order: inputs, then the rest."""
    if isinstance(pins, str):
        pins = parse_pins(pins)
    elif isinstance(pins, dict):
        pins = [Pin(name, direction) for name, direction in pins.items()]
    pins = [pin if isinstance(pin, Pin) else Pin(*pin) for pin in pins]

    seen = set()
    for pin in pins:
        if pin.name in seen:
            raise LefError(f"{cell}: pin {pin.name} is listed twice")
        seen.add(pin.name)
        if pin.direction not in DIRECTIONS:
            raise LefError(f"{cell}: pin {pin.name} has direction {pin.direction!r}, not one of {', '.join(DIRECTIONS)}")
        if pin.name in SUPPLIES:
            if pin.direction != "inout" or pin.use != "signal":
                raise LefError(f"{cell}: supply pin {pin.name} must be listed as inout")
        elif pin.use not in USES:
            raise LefError(f"{cell}: pin {pin.name} has use {pin.use!r}, not one of {', '.join(USES)}")
    signals = [pin for pin in pins if pin.name not in SUPPLIES]
    return [pin for pin in signals if pin.direction == "input"], [pin for pin in signals if pin.direction != "input"]


def macro_class(cell, template):
    if cell == template["tap"]["cell"]:
        return "CORE WELLTAP"
    if re.fullmatch(r"fill_\d+", cell):
        return "CORE SPACER"
    return "CORE"


def number(value):
    sign = "-" if value < 0 else ""
    return f"{sign}{abs(value) // 1000}.{abs(value) % 1000:03d}"


class Drawing:
    """One cell of a GDS, flattened, in nm."""

    def __init__(self, gds, cell, template):
        path = Path(gds)
        if not path.is_file():
            raise LefError(f"{cell}: GDS file {path} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LefError(f"{cell}: GDS file {path} cannot be read ({error})") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise LefError(f"{cell}: GDS file {path} has no cell {cell}")

        # Scale to nm, since LEF is written on a 1 nm grid
        if abs(self.layout.dbu - 0.001) > 1e-12:
            self.layout.scale_and_snap(self.top, 1, round(self.layout.dbu * 1e6), 1000)
            self.layout.dbu = 0.001
        self.template = template
        self.names = {tuple(layer): key for key, layer in template["layers"].items()}

    def region(self, key):
        index = self.layout.find_layer(*self.template["layers"][key])
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self):
        """{text: [(layer, point)]} over every layer of the cell."""
        found = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for text in db.Texts(self.top.begin_shapes_rec(index)).each():
                found.setdefault(text.string, []).append(((info.layer, info.datatype), db.Point(text.x, text.y)))
        return found

    def show(self, layer):
        if isinstance(layer, str):
            layer = self.template["layers"][layer]
        name = self.names.get(tuple(layer))
        return f"{name} ({layer[0]}/{layer[1]})" if name else f"{layer[0]}/{layer[1]}"


def at(box):
    return f"({number(box.left)}, {number(box.bottom)}; {number(box.right)}, {number(box.top)})"


def shapes_text(layer, region, indent):
    """LAYER statement and its rectangles, in a fixed order."""
    pieces = []
    for polygon in region.merged().each():
        pieces += polygon.decompose_convex(db.Polygon.PO_any)
    lines = []
    for piece in sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left, piece.bbox().top, piece.bbox().right)):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}  RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;")
        else:
            points = " ".join(f"{number(point.x)} {number(point.y)}" for point in piece.each_point())
            lines.append(f"{indent}  POLYGON {points} ;")
    return [f"{indent}LAYER {layer} ;"] + lines if lines else []


def macro(gds, cell, pins, template, kind=None):
    """MACRO text of CELL in GDS, with the signal pins of the caller's table."""
    inputs, others = pin_table(cell, pins)
    drawing = Drawing(gds, cell, template)
    layers, site = template["layers"], template["site"]
    signal_layer = template["pins"]["layer"]
    labels = drawing.labels()

    # Check the outline
    boundary = drawing.region("boundary")
    if boundary.is_empty():
        raise LefError(f"{cell}: no prBoundary on {drawing.show('boundary')}")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{cell}: the prBoundary on {drawing.show('boundary')} is not one rectangle")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell}: the prBoundary {at(outline)} does not start at the origin")
    site_width, site_height = row_template.nm(site["width"]), row_template.nm(site["height"])
    if outline.width() % site_width or outline.height() != site_height:
        raise LefError(f"{cell}: the prBoundary {at(outline)} is no whole number of {site['name']} sites"
                       f" ({site['width']} by {site['height']} um)")

    wanted = {pin.name for pin in inputs + others} | set(SUPPLIES)

    def standing(name, label_key, shape_key, supply=False):
        """Shapes of SHAPE_KEY under the labels NAME on LABEL_KEY."""
        found = labels.get(name, [])
        for layer, point in found:
            if layer != tuple(layers[label_key]):
                raise LefError(f"{cell}: pin {name} is labelled on {drawing.show(layer)} at"
                               f" ({number(point.x)}, {number(point.y)}), where {drawing.show(label_key)} is meant")
        if not found:
            if supply:
                raise LefError(f"{cell}: supply pin {name} is missing, with no label on {drawing.show(label_key)}")
            raise LefError(f"{cell}: pin {name} has no label on {drawing.show(label_key)}")
        shapes, candidates = db.Region(), drawing.region(shape_key)
        for _, point in found:
            under = [polygon for polygon in candidates.each() if polygon.inside(point)]
            if not under:
                raise LefError(f"{cell}: the label of pin {name} at ({number(point.x)}, {number(point.y)})"
                               f" stands on no shape of {drawing.show(shape_key)}")
            for polygon in under:
                shapes.insert(polygon)
        return shapes.merged()

    li1, mcon, met1 = drawing.region(signal_layer), drawing.region("mcon"), drawing.region("met1")

    # Trace the rails
    rails = {}
    for name in ("VGND", "VPWR"):
        rail = met1.overlapping(standing(name, *RAIL, supply=True))
        edge = 0 if name == "VGND" else outline.top
        box = rail.bbox()
        if box.left > 0 or box.right < outline.right or not box.bottom <= edge <= box.top:
            raise LefError(f"{cell}: pin {name} has no met1 rail across the {'bottom' if edge == 0 else 'top'} edge")
        rails[name] = rail
    if rails["VGND"].overlapping(rails["VPWR"]).count():
        raise LefError(f"{cell}: pins VGND and VPWR share met1")

    # Trace each signal net through mcon
    ports = {}
    for pin in inputs + others:
        seed = standing(pin.name, f"{signal_layer}_label", f"{signal_layer}_pin")
        net_li1, net_met1 = li1.overlapping(seed), db.Region()
        if net_li1.is_empty():
            raise LefError(f"{cell}: pin {pin.name} has no {drawing.show(signal_layer)} under its pin shape")
        size = -1
        while size != net_li1.count() + net_met1.count():
            size = net_li1.count() + net_met1.count()
            net_met1 = met1.overlapping(mcon.overlapping(net_li1))
            net_li1 = li1.overlapping(seed + mcon.overlapping(net_met1))
        for rail, region in rails.items():
            if net_met1.overlapping(region).count():
                raise LefError(f"{cell}: pin {pin.name} is shorted to {rail}")
        for other, (other_li1, _) in ports.items():
            if net_li1.overlapping(other_li1).count():
                raise LefError(f"{cell}: pins {other} and {pin.name} are on one net")
        ports[pin.name] = (net_li1, net_met1)

    # Take the bodies from the wells
    nwell = standing("VPB", *BODY["VPB"], supply=True)
    substrate = (db.Region(outline) - drawing.region("nwell")) + standing("VNB", *BODY["VNB"], supply=True)

    # Find a label for every pin shape
    for pin_key, label_key in PIN_PURPOSES:
        texts = [(text, point) for text, places in labels.items() for layer, point in places if layer == tuple(layers[label_key])]
        for polygon in drawing.region(pin_key).each():
            names = sorted({text for text, point in texts if polygon.inside(point)})
            if not names:
                raise LefError(f"{cell}: the pin shape {at(polygon.bbox())} on {drawing.show(pin_key)} has no label")
            for name in names:
                if name not in wanted:
                    raise LefError(f"{cell}: the pin shape {at(polygon.bbox())} on {drawing.show(pin_key)}"
                                   f" is labelled {name}, which is no pin of the table")

    lines = [
        f"MACRO {cell}",
        f"  CLASS {kind or macro_class(cell, template)} ;",
        f"  FOREIGN {cell} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {number(outline.width())} BY {number(outline.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site['name']} ;",
    ]

    def pin_text(name, direction, use, shapes, abutment=False):
        text = [f"  PIN {name}", f"    DIRECTION {direction.upper()} ;", f"    USE {use.upper()} ;"]
        text += ["    SHAPE ABUTMENT ;"] if abutment else []
        text += ["    PORT"]
        for layer, region in shapes:
            text += shapes_text(layer, region, "      ")
        return text + ["    END", f"  END {name}"]

    # Port the whole net rather than the pin rectangle, because the router takes OBS for another
    # net's metal and would find the pin's own wires shorting its access points.
    for pin in inputs:
        lines += pin_text(pin.name, pin.direction, pin.use, [(signal_layer, ports[pin.name][0]), ("met1", ports[pin.name][1])])
    supply_ports = {"VGND": [("met1", rails["VGND"])], "VNB": [("pwell", substrate)],
                    "VPB": [("nwell", nwell)], "VPWR": [("met1", rails["VPWR"])]}
    for name, use in SUPPLIES.items():
        lines += pin_text(name, "inout", use, supply_ports[name], abutment=name in rails)
    for pin in others:
        lines += pin_text(pin.name, pin.direction, pin.use, [(signal_layer, ports[pin.name][0]), ("met1", ports[pin.name][1])])

    # Cover the remaining metal
    covered_li1 = sum((net_li1 for net_li1, _ in ports.values()), db.Region())
    covered_met1 = sum((net_met1 for _, net_met1 in ports.values()), rails["VGND"] + rails["VPWR"])
    obstructions = shapes_text(signal_layer, li1 - covered_li1, "    ") + shapes_text("met1", met1 - covered_met1, "    ")
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    return "\n".join(lines + [f"END {cell}", ""])


def cell_lef(gds, cell, pins, template, kind=None, command=None):
    """Whole LEF file of one cell."""
    comment = f"# Generated by {command}; do not edit\n" if command else ""
    return f"{comment}{HEADER}\n{macro(gds, cell, pins, template, kind)}\nEND LIBRARY\n"


def site_lef(template, command=None):
    site = template["site"]
    comment = f"# Generated by {command}; do not edit\n" if command else ""
    body = (f"SITE {site['name']}\n  CLASS {site['class']} ;\n  SYMMETRY {site['symmetry']} ;\n"
            f"  SIZE {number(row_template.nm(site['width']))} BY {number(row_template.nm(site['height']))} ;\n"
            f"END {site['name']}\n")
    return f"{comment}{HEADER}\n{body}\nEND LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sc12t.lef", description="Write the LEF of a cell or of the site.")
    parser.add_argument("--gds", help="GDS of the finished cell")
    parser.add_argument("--cell", help="top cell name, also the MACRO name")
    table = parser.add_mutually_exclusive_group()
    table.add_argument("--pins", help='signal pins in CDL order, such as "A:input Y:output" (NAME:DIRECTION[:clock])')
    table.add_argument("--cdl", help="CDL whose port order gives the pins: inputs, then VGND VNB VPB VPWR, then outputs")
    parser.add_argument("--class", dest="kind", help="MACRO class instead of the one taken from the cell name")
    parser.add_argument("--site", action="store_true", help="write the site LEF instead of a cell")
    parser.add_argument("--template", help=f"row template (default {row_template.DEFAULT_PATH})")
    parser.add_argument("--out", required=True, help="LEF file to write")
    args = parser.parse_args(argv)

    # Record the command without --out, so that a copy in another folder keeps the same bytes
    command = ["python -m sc12t.lef"]
    if args.site:
        command.append("--site")
    else:
        if not args.gds or not args.cell:
            parser.error("--gds and --cell are needed unless --site is given")
        command += [f"--gds {args.gds}", f"--cell {args.cell}"]
        command += [f"--cdl {args.cdl}"] if args.cdl else [f'--pins "{" ".join((args.pins or "").split())}"']
        command += [f'--class "{args.kind}"'] if args.kind else []
    command += [f"--template {args.template}"] if args.template else []

    try:
        template = row_template.load(args.template or row_template.DEFAULT_PATH)
        if args.site:
            text = site_lef(template, " ".join(command))
        else:
            pins = pins_from_cdl(args.cdl, args.cell) if args.cdl else args.pins or ""
            text = cell_lef(args.gds, args.cell, pins, template, args.kind, " ".join(command))
    except (row_template.TemplateError, LefError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
