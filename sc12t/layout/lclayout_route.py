# lclayout route for leaf cells

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from sc12t import template as row_template
from sc12t.layout import finish

ROOT = Path(__file__).resolve().parents[2]
TECH = ROOT / "tech" / "lclayout_sky130.py"
PLACEMENTS = ROOT / "cells" / "placement"
PLACER = "flat"
SIGNAL_ROUTER = "dijkstra"
ROUTE_ITERATIONS = 1000

# Layers that finish_cell redraws
REDRAWN = ("nwell", "nsdm", "psdm", "li1_label", "li1_pin", "met1_label", "met1_pin", "boundary")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


class LclayoutError(RuntimeError):
    def __init__(self, message, fault=None, seconds=None, iterations=None):
        super().__init__(message)
        self.fault = fault
        self.seconds = seconds
        self.iterations = iterations


def lclayout_netlist(name, directory, source=None):
    """Write the cell's CDL in the form that lclayout reads and return its path."""
    source = Path(source) if source else ROOT / "cells" / f"{name}.cdl"
    if not source.exists():
        raise LclayoutError(f"no schematic for {name} ({source})")

    # Name the channel by the first letter of the model and give sizes in metres, since
    # lclayout calls every device whose model does not start with n a PMOS
    lines = []
    for line in source.read_text().splitlines():
        if line[:1].upper() == "M":
            line = re.sub(r"\bsky130_fd_pr__nfet_\w+", "NMOS", line)
            line = re.sub(r"\bsky130_fd_pr__pfet_\w+", "PMOS", line)
            line = re.sub(r"\b([wl])=([0-9.]+)(?![0-9.a-z])", r"\1=\2u", line, flags=re.IGNORECASE)
        lines.append(line)
    netlist = Path(directory) / f"{name}.sp"
    netlist.write_text("\n".join(lines) + "\n")
    return netlist


def check_netlist(name, netlist):
    """The signal pins of the cell, after refusing what lclayout would misread."""
    circuit_netlist = db.Netlist()
    circuit_netlist.case_sensitive = True
    circuit_netlist.read(str(netlist), db.NetlistSpiceReader())
    circuit = circuit_netlist.circuit_by_name(name) or circuit_netlist.circuit_by_name(name.upper())
    if circuit is None:
        raise LclayoutError(f"{netlist.name} holds no subcircuit {name}")

    # Refuse model names that lclayout would misread, since it takes the channel type from
    # the first letter of the model name and calls every other device a PMOS
    for device in circuit.each_device():
        model = device.device_class().name
        if model[:1].lower() not in ("n", "p"):
            raise LclayoutError(
                f"lclayout takes a MOSFET's channel type from the first letter of its model name,"
                f" and {model.lower()} in {netlist.name} does not start with n or p"
            )
    return {pin.name() for pin in circuit.each_pin()} - set(SUPPLIES)


LOG_LINE = re.compile(r"^\S+ \S+\s+(\w+)\s+(WARNING|ERROR): (.*)$")
FRAME = re.compile(r'File ".*/lclayout/([\w/]+\.py)", line \d+, in (\w+)')


def last_error(log_text):
    errors = [line.split(":", 3)[-1].strip() for line in log_text.splitlines() if " ERROR:" in line]
    warnings = [line.split(":", 3)[-1].strip() for line in log_text.splitlines() if " WARNING:" in line and "route" in line]
    if errors and warnings:
        return f"{errors[-1]} ({warnings[0]})"
    if errors:
        return errors[-1]
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def fault(log_text):
    """The part of lclayout that first complained, and where its exception was raised."""
    import lclayout

    package = Path(lclayout.__file__).parent
    parts = []
    for line in log_text.splitlines():
        found = LOG_LINE.match(line.strip())
        if found:
            module, level, message = found.groups()
            files = sorted(str(path.relative_to(package)) for path in package.rglob(f"{module}.py"))
            parts.append(f"{' or '.join(files) or module} (first {level.lower()}: {message.strip()})")
            break
    frames = FRAME.findall(log_text)
    if frames:
        parts.append(f"raised in {frames[-1][0]}, {frames[-1][1]}")
    return ", ".join(parts) or "lclayout gave no warning, error or traceback"


ITERATION_LINE = re.compile(r"pathfinder\s+INFO: Routing iteration (\d+)$", re.M)


def iterations_run(log_text):
    """How many routing iterations the log shows begun, None where routing never started."""
    found = ITERATION_LINE.findall(log_text)
    return int(found[-1]) + 1 if found else None


def run_lclayout(name, netlist, output_dir, placement, iterations=ROUTE_ITERATIONS, placer=PLACER):
    """Run lclayout once; return its GDS, the routing iteration count and the CPU seconds it took."""
    placement.parent.mkdir(parents=True, exist_ok=True)
    log = Path(output_dir) / f"{name}.log"

    # Run lclayout with the workarounds and with address randomisation off. lclayout iterates sets of
    # nodes and orientations whose order follows their hashes, so a route repeats only with one
    # address layout, one hash seed and the one interpreter that the route record names.
    command = [
        "setarch", "-R", sys.executable, "-m", "sc12t.layout.lclayout_fixes",
        "--cell", name, "--netlist", str(netlist), "--tech", str(TECH), "--output-dir", str(output_dir),
        "--placer", placer, "--signal-router", SIGNAL_ROUTER, "--route-max-iter", str(iterations),
        "--placement-file", str(placement), "--log", str(log),
    ]

    # Fix the hash seed so that the router visits nets and nodes in the same order every run
    # Put the repository on the path for the workarounds and for the technology file, which reads
    # the template through sc12t
    environment = dict(os.environ, PYTHONHASHSEED="0", PYTHONPATH=str(ROOT))
    output = Path(output_dir) / f"{name}.stderr"
    with open(output, "w") as stderr:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.DEVNULL, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = round(usage.ru_utime + usage.ru_stime, 1)

    log_text = (log.read_text() if log.exists() else "") + output.read_text()
    if process.returncode != 0:
        if "LVS check failed" in log_text:
            message = f"lclayout's own LVS refused {name}"
        else:
            message = f"lclayout exited with {process.returncode} on {name}: {last_error(log_text)}"
        raise LclayoutError(message, fault=fault(log_text), seconds=seconds, iterations=iterations_run(log_text))
    gds = Path(output_dir) / f"{name}.gds"
    if not gds.exists():
        raise LclayoutError(f"lclayout exited with 0 on {name} but wrote no GDS", seconds=seconds)
    found = re.search(r"Global routing done in (\d+) iterations", log_text)
    if not found:
        raise LclayoutError(f"lclayout's log for {name} gives no routing iteration count", seconds=seconds)
    return gds, int(found[1]), seconds


def label_points(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return {}
    points = {}
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        points[shape.text_string] = shape.text.trans.disp
    return points


def grid_pin(name, label, li1, template):
    """A pin-grid crossing on the li1 shape under the label, the label's own point if it is one."""
    pins = template["pins"]
    dbu_per_um = 1000
    half = row_template.nm(template["rails"]["li1_width"]) // 2
    shape = li1.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    if shape.is_empty():
        raise LclayoutError(f"pin {name}: lclayout's label lies on no li1 shape")

    # Take crossings where a full li.1 square fits inside the shape
    box = shape.bbox()
    x0, x_pitch = row_template.nm(pins["x_offset"]), row_template.nm(pins["x_pitch"])
    y0, y_pitch = row_template.nm(pins["y_offset"]), row_template.nm(pins["y_pitch"])
    candidates = []
    for column in range(max(0, (box.left - x0) // x_pitch), (box.right - x0) // x_pitch + 1):
        for row in range(pins["first_row"], pins["last_row"] + 1):
            x, y = x0 + column * x_pitch, y0 + row * y_pitch
            square = db.Region(db.Box(x - half, y - half, x + half, y + half))
            if (square - shape).is_empty():
                candidates.append((abs(x - label.x) + abs(y - label.y), x, y))
    if not candidates:
        raise LclayoutError(
            f"pin {name} is off the pin grid: its li1 shape {box.to_dtype(1 / dbu_per_um)} holds no"
            f" crossing of x = {pins['x_offset']} + {pins['x_pitch']} i, y = {pins['y_offset']} + {pins['y_pitch']} j"
        )
    _, x, y = min(candidates)
    return x / dbu_per_um, y / dbu_per_um


def check_side_edges(layout, cell, width, template):
    # Leave out the rails, which run to the side edges on purpose
    height = row_template.nm(template["row"]["height"])
    half_rail = row_template.nm(template["rails"]["met1_width"]) // 2
    rails = db.Region(db.Box(0, -half_rail, width, half_rail)) + db.Region(db.Box(0, height - half_rail, width, height + half_rail))

    # Keep half of each spacing rule from the side edges, so that every abutment is clean
    for layer_name, margin in template["edges"].items():
        index = layout.find_layer(*template["layers"][layer_name])
        if index is None:
            continue
        box = (db.Region(cell.begin_shapes_rec(index)) - rails).bbox()
        if box.empty():
            continue
        limit = row_template.nm(margin)
        for side, distance in (("left", box.left), ("right", width - box.right)):
            if distance < limit:
                raise LclayoutError(
                    f"{layer_name} lies {distance / 1000:.3f} um from the {side} side edge,"
                    f" and the template keeps {margin} um (edges.{layer_name}) for abutment"
                )


NOTCHED = {"poly": "poly.2", "li1": "li.3", "met1": "m1.2"}


def fill_notches(layout, cell, template, rules):
    """Fill every notch of a polygon narrower than its layer's spacing rule."""
    # lclayout's own notch filling fails on these layers under KLayout 0.30, because standalone.py
    # adds a PolygonWithProperties to a Region. A notch lies within one polygon, so filling it
    # can't join two nets.
    for layer_name, rule in NOTCHED.items():
        index = layout.find_layer(*template["layers"][layer_name])
        if index is None:
            continue
        region = db.Region(cell.shapes(index)).merged()
        gaps = region.notch_check(row_template.nm(rules[rule]), False, db.Region.Projection).polygons()
        if gaps.is_empty():
            continue
        cell.shapes(index).clear()
        cell.shapes(index).insert((region + gaps).merged())


def drop_rail_contacts(layout, cell, width, template):
    """Remove lclayout's mcons and met1 in the rail bands, which finish_cell draws on the site grid."""
    height = row_template.nm(template["row"]["height"])
    half_rail = row_template.nm(template["rails"]["met1_width"]) // 2
    bands = [db.Box(-width, y - half_rail, 2 * width, y + half_rail) for y in (0, height)]
    for layer_name in ("mcon", "met1"):
        index = layout.find_layer(*template["layers"][layer_name])
        if index is None:
            continue
        shapes = cell.shapes(index)
        for band in bands:
            inside = [shape for shape in shapes.each_overlapping(band) if shape.bbox().inside(band)]
            for shape in inside:
                shapes.erase(shape)


def widen_pins(layout, cell, pins, width, template, rules):
    """Run a li1 stub from a pin that covers one crossing to the first free neighbouring crossing."""
    index = layout.find_layer(*template["layers"]["li1"])
    grid, nm = template["pins"], row_template.nm
    half, space, margin = nm(rules["li.1"]) // 2, nm(rules["li.3"]), nm(template["edges"]["li1"])
    x_pitch, y_pitch = nm(grid["x_pitch"]), nm(grid["y_pitch"])
    rows = range(nm(grid["y_offset"]) + grid["first_row"] * y_pitch, nm(grid["y_offset"]) + grid["last_row"] * y_pitch + 1)
    li1 = db.Region(cell.shapes(index)).merged()
    for name, (x, y) in sorted(pins.items()):
        shape = finish.pin_shape(li1, x, y)
        covered = finish.pin_crossings(shape, template, width)
        if len(covered) >= finish.PIN_CROSSINGS:
            continue

        # Try up, down, left and right of each crossing, keeping li.3 from other nets and the side margin
        others = li1.not_interacting(shape)
        stub = None
        for cx, cy in covered:
            for dx, dy in ((0, y_pitch), (0, -y_pitch), (-x_pitch, 0), (x_pitch, 0)):
                nx, ny = cx + dx, cy + dy
                box = db.Box(min(cx, nx) - half, min(cy, ny) - half, max(cx, nx) + half, max(cy, ny) + half)
                inside = ny in rows and box.left >= margin and box.right <= width - margin
                if inside and (db.Region(box).sized(space) & others).is_empty():
                    stub = box
                    break
            if stub:
                break
        if stub is None:
            raise LclayoutError(
                f"pin {name} covers {len(covered)} crossing of the pin grid, and no li1 stub to a neighbouring"
                f" crossing keeps li.3 ({rules['li.3']} um) from the other nets"
            )
        cell.shapes(index).insert(stub)
        li1 = (li1 + db.Region(stub)).merged()


def route(name, template=None, schematic=None, placement=None, work_dir=None, record=None, iterations=ROUTE_ITERATIONS,
          placer=PLACER):
    """Run lclayout on one cell and return (layout, cell, sites, pins) for finish_cell.

    lclayout reads the placement file where it exists and writes the placement of its placer there
    where it doesn't. The routing iteration count and the CPU seconds go into record when one is
    given."""
    template = template or row_template.load()
    placement = Path(placement) if placement else PLACEMENTS / f"{name}.json"

    # Generate the layout
    with tempfile.TemporaryDirectory(dir=work_dir) as output_dir:
        netlist = lclayout_netlist(name, output_dir, schematic)
        signal_pins = check_netlist(name, netlist)
        gds, count, seconds = run_lclayout(name, netlist, output_dir, placement, iterations, placer)
        if record is not None:
            record["iterations"], record["seconds"] = count, seconds
        layout = db.Layout()
        layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LclayoutError(f"lclayout's GDS holds no cell {name}")
    layers = template["layers"]

    # Size the cell from its boundary, which the workarounds draw half a site outside lclayout's own
    boundary = layout.find_layer(*layers["boundary"])
    if boundary is None or cell.shapes(boundary).is_empty():
        raise LclayoutError(f"lclayout drew no boundary for {name}")
    outline = db.Region(cell.shapes(boundary)).bbox()
    site_width = row_template.nm(template["site"]["width"])
    shift = row_template.nm(template["pins"]["x_offset"])
    if outline.left != -shift or outline.bottom != 0 or outline.height() != row_template.nm(template["row"]["height"]):
        raise LclayoutError(f"lclayout's outline {outline.to_dtype(0.001)} is not one row from x = {-shift / 1000} um")
    if outline.width() % site_width:
        raise LclayoutError(f"lclayout's cell width {outline.width() / 1000} um is no whole number of sites")

    # Move the drawing half a site right, onto the finished cell's origin
    cell.transform(db.Trans(shift, 0))
    sites = outline.width() // site_width
    drop_rail_contacts(layout, cell, sites * site_width, template)
    rules = row_template.load_rules()
    fill_notches(layout, cell, template, rules)

    # Move lclayout's pins onto the pin grid
    labels = label_points(layout, cell, layers["li1_label"])
    li1 = db.Region(cell.shapes(layout.find_layer(*layers["li1"])))
    pins = {}
    for pin_name, point in sorted(labels.items()):
        if pin_name not in SUPPLIES:
            pins[pin_name] = grid_pin(pin_name, point, li1, template)
    missing = sorted(signal_pins - set(pins))
    if missing:
        raise LclayoutError(f"lclayout labelled no shape for pin {', '.join(missing)} of {name}")

    # Give every pin a second crossing, which lclayout's router does not ask for
    widen_pins(layout, cell, pins, sites * site_width, template, rules)
    fill_notches(layout, cell, template, rules)

    # Drop what finish_cell redraws, and the net names that lclayout writes on drawing layers
    for layer_name in REDRAWN:
        index = layout.find_layer(*layers[layer_name])
        if index is not None:
            cell.clear(index)
    for index in layout.layer_indexes():
        texts = list(cell.shapes(index).each(db.Shapes.STexts))
        for text in texts:
            cell.shapes(index).erase(text)

    check_side_edges(layout, cell, sites * site_width, template)
    return layout, cell, sites, pins
