# Tiled cells on the kept met1 tracks

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from sc12t import template as row_template
from sc12t.layout import finish
from sc12t.layout.gdsgen import LI_WIDTH, RULES
from sc12t.template import nm

ROOT = Path(__file__).resolve().parents[2]
LEAF_FOLDER = ROOT / "build" / "gds"

WIRE_WIDTH = RULES["m1.1"]
WIRE_SPACE = RULES["m1.2"]
MCON = RULES["ct.1"]
MCON_SPACE = RULES["ct.2"]
MET1_AREA = RULES["m1.6"]

# Pad enclosures of the mcon: m1.5 along the track and m1.4 across it
# The rules file holds no m1.4, so its value is kept here. The thin sides face the other track,
# which leaves 0.155 um from a pad to a wire on the other track where full m1.5 would leave 0.125.
PAD_ALONG = RULES["m1.5"]
PAD_ACROSS = 0.03

# Layers that the tiled cell draws afresh: pins and labels, and the outline as one rectangle
REDRAWN = ("li1_label", "li1_pin", "met1_label", "met1_pin", "nwell_label", "nwell_pin",
           "pwell_label", "pwell_pin", "areaid_sc", "boundary")

DESCRIPTION_KEYS = {"leaf", "net", "pins"}
LEAF_KEYS = {"instance", "cell", "mirrored"}
NET_KEYS = {"name", "pins", "jog", "label"}


class TileError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Leaf:
    instance: str
    cell: str
    mirrored: bool


@dataclasses.dataclass(frozen=True)
class Net:
    name: str
    pins: dict      # (instance, pin): kept row
    jog: float | None
    label: bool


@dataclasses.dataclass(frozen=True)
class Description:
    name: str
    leaves: list
    nets: list
    pins: dict      # top pin: (instance, pin)


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


# Description
def load(path, template):
    """Read and check a tile description, cells/NAME.toml; the tiled cell is NAME."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TileError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TileError(f"{path}: TOML syntax error: {error}") from None
    name = path.stem

    def refuse(where, problem):
        raise TileError(f"{path}: {where} {problem}")

    for key in sorted(set(data) - DESCRIPTION_KEYS):
        refuse(f"key {key!r}", f"is not one of {', '.join(sorted(DESCRIPTION_KEYS))}")

    # Read the leaf cells in order
    leaves = []
    entries = data.get("leaf")
    if not isinstance(entries, list) or not entries:
        refuse("[[leaf]]", "is missing; a tile places one leaf cell or more")
    for number, entry in enumerate(entries, 1):
        where = f"leaf {number}"
        if not isinstance(entry, dict):
            refuse(where, "is not a table")
        for key in sorted(set(entry) - LEAF_KEYS):
            refuse(where, f"has the unknown key {key!r}")
        instance, cell, mirrored = entry.get("instance"), entry.get("cell"), entry.get("mirrored", False)
        if not isinstance(instance, str) or not instance.isidentifier():
            refuse(where, f"has no instance name (instance = {instance!r})")
        if not isinstance(cell, str) or not cell.isidentifier():
            refuse(where, f"({instance}) has no leaf cell name (cell = {cell!r})")
        if not isinstance(mirrored, bool):
            refuse(where, f"({instance}) has mirrored = {mirrored!r}, which is not true or false")
        if instance in (leaf.instance for leaf in leaves):
            refuse(where, f"repeats the instance name {instance}")
        leaves.append(Leaf(instance, cell, mirrored))
    instances = {leaf.instance for leaf in leaves}

    def leaf_pin(where, text):
        if not isinstance(text, str) or text.count(".") != 1:
            refuse(where, f"names {text!r}, which is not INSTANCE.PIN")
        instance, pin = text.split(".")
        if instance not in instances:
            refuse(where, f"names {text}, and no leaf is {instance}")
        if not pin:
            refuse(where, f"names {text}, with no pin")
        return instance, pin

    # Read the nets and their kept rows
    kept = sorted(template["wiring"]["kept_rows"])
    nets, used = [], {}
    for number, entry in enumerate(data.get("net", []), 1):
        where = f"net {number}"
        if not isinstance(entry, dict):
            refuse(where, "is not a table")
        for key in sorted(set(entry) - NET_KEYS):
            refuse(where, f"has the unknown key {key!r}")
        net_name = entry.get("name")
        if not isinstance(net_name, str) or not net_name.isidentifier():
            refuse(where, f"has no net name (name = {net_name!r})")
        where = f"net {net_name}"
        if net_name in (net.name for net in nets):
            refuse(where, "is given twice")
        table = entry.get("pins")
        if not isinstance(table, dict) or len(table) < 2:
            refuse(where, "needs pins = { \"INSTANCE.PIN\" = ROW, ... } with two pins or more")
        pins = {}
        for text, row in table.items():
            pin = leaf_pin(where, text)
            if not isinstance(row, int) or isinstance(row, bool) or row not in kept:
                refuse(where, f"puts {text} on row {row!r}, and the kept met1 rows are {', '.join(map(str, kept))}")
            if pin in used:
                refuse(where, f"takes {text}, which is on net {used[pin]} already")
            used[pin] = net_name
            pins[pin] = row
        jog = entry.get("jog")
        rows = set(pins.values())
        if jog is not None:
            if not isinstance(jog, (int, float)) or isinstance(jog, bool):
                refuse(where, f"has jog = {jog!r}, which is not an x in um")
            if len(rows) == 1:
                refuse(where, f"has a jog at x = {jog}, but all its pins are on row {rows.pop()}")
            if nm(jog) % nm(RULES["grid"]):
                refuse(where, f"has a jog at x = {jog}, off the {RULES['grid']} um grid")
        elif len(rows) > 1:
            refuse(where, "has pins on two rows and no jog = X to join them")
        label = entry.get("label", False)
        if not isinstance(label, bool):
            refuse(where, f"has label = {label!r}, which is not true or false")
        nets.append(Net(net_name, pins, jog, label))

    # Read the pins of the tiled cell
    table = data.get("pins")
    if not isinstance(table, dict) or not table:
        refuse("[pins]", "is missing; it gives each pin of the cell as PIN = \"INSTANCE.PIN\"")
    pins = {}
    for pin, text in table.items():
        where = f"pin {pin}"
        pins[pin] = leaf_pin(where, text)
        if pins[pin] in used and used[pins[pin]] != pin:
            refuse(where, f"stands on {text}, which is on net {used[pins[pin]]}; the net and the pin must share a name")
    for net in nets:
        if net.label and net.name in pins:
            refuse(f"net {net.name}", "is labelled, and a pin of the cell has its name already")
    return Description(name, leaves, nets, pins)


# Leaf cells
@dataclasses.dataclass
class Placed:
    leaf: Leaf
    layout: db.Layout
    cell: db.Cell
    width: int
    x: int
    trans: db.Trans
    labels: dict    # pin: label point in the leaf

    def pin_shape(self, pin, template):
        """The pin's li1 net in the tile, as the LEF view gives the pin."""
        li1 = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*template["layers"]["li1"])))
        x, y = self.labels[pin]
        return finish.pin_shape(li1, x / 1000, y / 1000).transformed(self.trans)

    def point(self, pin):
        return self.trans * db.Point(*self.labels[pin])


def read_leaf(leaf, folder, template):
    path = Path(folder) / f"{leaf.cell}.gds"
    if not path.is_file():
        raise TileError(f"{leaf.instance}: leaf GDS {path} does not exist; run `make {path}` first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TileError(f"{leaf.instance}: leaf GDS {path} cannot be read ({error})") from None
    cell = layout.cell(leaf.cell)
    if cell is None:
        raise TileError(f"{leaf.instance}: leaf GDS {path} holds no cell {leaf.cell}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise TileError(f"{leaf.instance}: leaf GDS {path} has a database unit of {layout.dbu} um, not 0.001")

    # Take the width from the outline, a whole number of sites
    index = layout.find_layer(*template["layers"]["boundary"])
    outline = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    site, height = nm(template["site"]["width"]), nm(template["row"]["height"])
    if outline.count() != 1 or not outline[0].is_box():
        raise TileError(f"{leaf.instance}: {leaf.cell} has no prBoundary of one rectangle")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0 or box.width() % site or box.height() != height:
        raise TileError(f"{leaf.instance}: the prBoundary of {leaf.cell} at {box.to_dtype(0.001)}"
                        f" is no whole number of sites from the origin")

    # Refuse leaf met1 in the bands that the tile's wiring relies on
    try:
        finish.check_kept_tracks(layout, cell, template)
    except ValueError as error:
        raise TileError(f"{leaf.instance}: {error}") from None

    # Take each leaf pin from its label
    labels = {}
    index = layout.find_layer(*template["layers"]["li1_label"])
    if index is not None:
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            labels[text.string] = (text.x, text.y)
    return layout, cell, box.width(), labels


def place(description, folder, template):
    placed, x = [], 0
    height = nm(template["row"]["height"])
    for leaf in description.leaves:
        layout, cell, width, labels = read_leaf(leaf, folder, template)
        turn = finish.placed("FN" if leaf.mirrored else "N", width, height)
        placed.append(Placed(leaf, layout, cell, width, x, db.Trans(db.Vector(x, 0)) * turn, labels))
        x += width
    return placed, x


# Wiring
@dataclasses.dataclass
class Pad:
    net: str
    instance: str
    pin: str
    row: int
    x: int
    y: int

    @property
    def name(self):
        return f"{self.instance}.{self.pin}"

    def mcon(self):
        half = nm(MCON) // 2
        return db.Box(self.x - half, self.y - half, self.x + half, self.y + half)

    def metal(self):
        along, across = nm(MCON / 2 + PAD_ALONG), nm(MCON / 2 + PAD_ACROSS)
        return db.Box(self.x - along, self.y - across, self.x + along, self.y + across)


def row_y(template, row):
    pins = template["pins"]
    return nm(pins["y_offset"]) + row * nm(pins["y_pitch"])


def crossing(description, net, placed, instance, pin, row, template, width):
    """The pad of a leaf pin on a kept row, at the one crossing that the pin covers there."""
    leaf = placed[instance]
    if pin not in leaf.labels:
        raise TileError(f"{description.name}: net {net}: {leaf.leaf.cell} ({instance}) has no pin {pin}")
    y = row_y(template, row)
    columns = sorted(x for x, found in finish.pin_crossings(leaf.pin_shape(pin, template), template, width) if found == y)
    if not columns:
        raise TileError(
            f"{description.name}: net {net}: {instance}.{pin} covers no crossing of kept row {row} (y = {um(y)}),"
            f" so an mcon there would not lie inside the pin's li1 (ct.4)")
    if len(columns) > 1:
        raise TileError(f"{description.name}: net {net}: {instance}.{pin} covers {len(columns)} crossings of kept row"
                        f" {row}, at x = {', '.join(um(x) for x in columns)}, and the tile takes one pin crossing a row")
    return Pad(net, instance, pin, row, columns[0], y)


def net_shapes(net, pads, template):
    """The met1 of one net: a pad at each pin, a wire along each row, and the jog between rows."""
    half = nm(WIRE_WIDTH) // 2
    metal = db.Region()
    for pad in pads:
        metal.insert(pad.metal())
    rows = sorted({pad.row for pad in pads})
    jog = None if net.jog is None else nm(net.jog)
    for row in rows:
        xs = [pad.x for pad in pads if pad.row == row] + ([jog] if jog is not None else [])
        y = row_y(template, row)
        if max(xs) > min(xs):
            metal.insert(db.Box(min(xs), y - half, max(xs), y + half))
    if jog is not None:
        metal.insert(db.Box(jog - half, row_y(template, rows[0]) - half, jog + half, row_y(template, rows[-1]) + half))
    return metal.merged()


def check_wiring(name, metal, mcons, leaf_met1, leaf_mcon, template, width):
    """Refuse wiring that breaks a met1 or mcon rule, or leaves the kept bands or the cell."""
    nets = list(metal)

    # Refuse a short to another net or to a leaf cell
    for net in nets:
        others = [(f"net {other}", metal[other]) for other in nets if other != net] + [("leaf met1", leaf_met1)]
        for words, region in others:
            if not (metal[net] & region).is_empty():
                found = (metal[net] & region).bbox().to_dtype(0.001)
                raise TileError(f"{name}: met1 of net {net} overlaps {words} at {found}, a short")

    # Measure met1 spacing to the other nets, to the leaf cells and within each net, and report the least
    faults = []
    for net in nets:
        others = [(f"net {other}", metal[other]) for other in nets if other != net] + [("leaf met1", leaf_met1)]
        for words, region in others:
            for pair in metal[net].separation_check(region, nm(WIRE_SPACE), False, db.Metrics.Euclidian).each():
                faults.append((pair.distance(), f"met1 of net {net} lies {um(pair.distance())} um from {words}", pair))
        for pair in metal[net].space_check(nm(WIRE_SPACE), False, db.Metrics.Euclidian).each():
            faults.append((pair.distance(), f"met1 of net {net} comes within {um(pair.distance())} um of itself", pair))
    if faults:
        _, words, pair = min(faults, key=lambda fault: fault[:2])
        raise TileError(f"{name}: {words}, at {pair.first.bbox().to_dtype(0.001)}, below m1.2 ({WIRE_SPACE} um)")
    for net in nets:
        if metal[net].area() < round(MET1_AREA * 1e6):
            raise TileError(f"{name}: met1 of net {net} covers {metal[net].area() / 1e6:.4f} um2, below m1.6 ({MET1_AREA} um2)")

    # Measure mcon spacing among the pads and to the leaf cells, and report the least
    every = sum(mcons.values(), db.Region())
    faults = []
    for net in nets:
        others = every - mcons[net] + leaf_mcon
        for pair in mcons[net].separation_check(others, nm(MCON_SPACE), False, db.Metrics.Euclidian).each():
            faults.append((pair.distance(), net, pair))
    if faults:
        distance, net, pair = min(faults, key=lambda fault: fault[:2])
        raise TileError(f"{name}: an mcon of net {net} at {pair.first.bbox().to_dtype(0.001)} lies {um(distance)} um"
                        f" from another mcon, below ct.2 ({MCON_SPACE} um)")

    # Keep the wiring inside the bands that leaf met1 leaves free, and off the side edges
    bands = db.Region()
    for _, _, low, high in row_template.kept_tracks(template, RULES):
        bands.insert(db.Box(0, nm(low), width, nm(high)))
    edge = nm(template["edges"]["met1"])
    inside = db.Region(db.Box(edge, 0, width - edge, nm(template["row"]["height"]))) & bands.merged()
    for net in nets:
        outside = metal[net] - inside
        if not outside.is_empty():
            raise TileError(f"{name}: met1 of net {net} at {outside.bbox().to_dtype(0.001)} leaves the kept bands,"
                            f" or comes within {template['edges']['met1']} um of a side edge")


# Tiling
def tile(description, template, folder=LEAF_FOLDER):
    """Place the leaf cells on one row, wire them on the kept tracks and flatten them into one cell."""
    placed, width = place(description, folder, template)
    by_instance = {leaf.leaf.instance: leaf for leaf in placed}
    height = nm(template["row"]["height"])
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(description.name)
    layers = template["layers"]

    def index(key):
        return layout.layer(*layers[key])

    # Flatten the leaf cells without their pins, labels and outlines
    redrawn = {tuple(layers[key]) for key in REDRAWN}
    for leaf in placed:
        for source in leaf.layout.layer_indexes():
            info = leaf.layout.get_info(source)
            if (info.layer, info.datatype) in redrawn:
                continue
            shapes = db.Region(leaf.cell.begin_shapes_rec(source)).transformed(leaf.trans)
            cell.shapes(layout.layer(info.layer, info.datatype)).insert(shapes)

    def region(key):
        return db.Region(cell.begin_shapes_rec(index(key)))

    # Check that the row layers run on across every junction
    rails, well, implant = template["rails"], template["nwell"], template["implant"]
    half_rail, half_li1 = nm(rails["met1_width"]) // 2, nm(rails["li1_width"]) // 2
    runs = [
        ("met1", db.Box(0, -half_rail, width, half_rail)), ("met1", db.Box(0, height - half_rail, width, height + half_rail)),
        ("li1", db.Box(0, -half_li1, width, half_li1)), ("li1", db.Box(0, height - half_li1, width, height + half_li1)),
        ("nwell", db.Box(-nm(well["side_overhang"]), nm(well["bottom"]), width + nm(well["side_overhang"]),
                         height + nm(well["top_overhang"]))),
    ]
    implants = region("nsdm") + region("psdm")
    runs += [("nsdm or psdm", db.Box(0, nm(implant["nsdm_bottom"]), width, nm(implant["nsdm_top"]))),
             ("nsdm or psdm", db.Box(0, nm(implant["psdm_bottom"]), width, nm(implant["psdm_top"])))]
    for key, box in runs:
        found = implants if key == "nsdm or psdm" else region(key)
        gap = db.Region(box) - found
        if not gap.is_empty():
            raise TileError(f"{description.name}: {key} does not run across the row at {gap.bbox().to_dtype(0.001)}")

    # Find a pad for each pin of each net
    leaf_met1, leaf_mcon = region("met1").merged(), region("mcon").merged()
    pads, metal, mcons = {}, {}, {}
    for net in description.nets:
        pads[net.name] = [crossing(description, net.name, by_instance, instance, pin, row, template, width)
                          for (instance, pin), row in net.pins.items()]
        if net.jog is not None and not 0 < nm(net.jog) < width:
            raise TileError(f"{description.name}: net {net.name} has its jog at x = {net.jog}, outside the cell")
        metal[net.name] = net_shapes(net, pads[net.name], template)
        mcons[net.name] = db.Region([pad.mcon() for pad in pads[net.name]])
    check_wiring(description.name, metal, mcons, leaf_met1, leaf_mcon, template, width)

    # Draw the wiring
    for net in description.nets:
        cell.shapes(index("met1")).insert(metal[net.name])
        cell.shapes(index("mcon")).insert(mcons[net.name])

    # Mark the outline
    outline = db.Box(0, 0, width, height)
    cell.shapes(index("areaid_sc")).insert(outline)
    cell.shapes(index("boundary")).insert(outline)

    # Add signal pins on the leaf pins, each with its crossings in every orientation
    half = nm(LI_WIDTH) // 2
    crossings = {}
    for pin, (instance, leaf_pin) in description.pins.items():
        leaf = by_instance[instance]
        if leaf_pin not in leaf.labels:
            raise TileError(f"{description.name}: pin {pin}: {leaf.leaf.cell} ({instance}) has no pin {leaf_pin}")
        shape = leaf.pin_shape(leaf_pin, template)
        try:
            finish.check_pin_crossings(description.name, pin, shape, template, width)
        except ValueError as error:
            raise TileError(str(error)) from None
        point = leaf.point(leaf_pin)
        cell.shapes(index("li1_pin")).insert(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))
        cell.shapes(index("li1_label")).insert(db.Text(pin, db.Trans(point.x, point.y)))
        crossings[pin] = finish.pin_crossings(shape, template, width)

    # Label inner nets on their first pad, so that benches can probe them
    for net in description.nets:
        if net.label:
            first = pads[net.name][0]
            cell.shapes(index("met1_label")).insert(db.Text(net.name, db.Trans(first.x, first.y)))

    # Add supply pins as the finishing code draws them
    x = nm(rails["mcon_offset"])
    for name, y in (("VGND", 0), ("VPWR", height)):
        cell.shapes(index("met1_pin")).insert(db.Box(0, y - half_rail, width, y + half_rail))
        cell.shapes(index("met1_label")).insert(db.Text(name, db.Trans(x, y)))
    cell.shapes(index("nwell_pin")).insert(db.Box(x - half, height - half, x + half, height + half))
    cell.shapes(index("nwell_label")).insert(db.Text("VPB", db.Trans(x, height)))
    cell.shapes(index("pwell_pin")).insert(db.Box(x - half, -half, x + half, half))
    cell.shapes(index("pwell_label")).insert(db.Text("VNB", db.Trans(x, 0)))

    summary = {
        "cell": description.name,
        "sites": width // nm(template["site"]["width"]),
        "width": width,
        "leaves": [(leaf.leaf.instance, leaf.leaf.cell, leaf.x, leaf.width, leaf.leaf.mirrored) for leaf in placed],
        "nets": {net.name: (pads[net.name], net.jog) for net in description.nets},
        "crossings": crossings,
    }
    return layout, cell, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sc12t.layout.tile", description="Tile finished leaf cells into one row cell")
    parser.add_argument("description", help="tile description, cells/NAME.toml")
    parser.add_argument("--gds", required=True, help="GDS file to write")
    parser.add_argument("--leaves", default=str(LEAF_FOLDER), help=f"folder of the finished leaf GDS (default {LEAF_FOLDER})")
    arguments = parser.parse_args(argv)

    try:
        template = row_template.load()
        description = load(arguments.description, template)
        layout, cell, summary = tile(description, template, arguments.leaves)
    except (TileError, row_template.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report the placement, the tracks and the pins
    for instance, leaf, x, width, mirrored in summary["leaves"]:
        print(f"{summary['cell']}: {instance} ({leaf}{', mirrored' if mirrored else ''}) at x = {um(x)}, {um(width)} um")
    for net, (pads, jog) in summary["nets"].items():
        ends = ", ".join(f"{pad.name} at ({um(pad.x)}, row {pad.row})" for pad in pads)
        print(f"{summary['cell']}: net {net}: {ends}" + (f", jog at x = {jog}" if jog is not None else ""))
    for pin, found in summary["crossings"].items():
        print(f"{summary['cell']}: pin {pin} covers {len(found)} crossings: {', '.join(f'({um(x)}, {um(y)})' for x, y in found)}")

    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.gds)
    print(f"{summary['cell']}: {summary['sites']} sites ({um(summary['width'])} um), written to {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
