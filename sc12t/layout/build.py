# Cell layout build

import argparse
import importlib.util
import json
import sys
import time
from pathlib import Path

import klayout.db as db

from sc12t import template as row_template
from sc12t.layout import lclayout_route
from sc12t.layout.finish import finish_cell

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"


class BuildError(RuntimeError):
    pass


def transistor_count(name):
    """The MOS devices in the cell's schematic."""
    source = CELLS / f"{name}.cdl"
    if not source.exists():
        raise BuildError(f"{source}: no such file")
    netlist = db.Netlist()
    netlist.case_sensitive = True
    try:
        netlist.read(str(source), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise BuildError(f"{source}: cannot be read ({error})") from None
    circuit = netlist.circuit_by_name(name)
    if circuit is None:
        raise BuildError(f"{source}: no subcircuit {name}")
    return sum(1 for _ in circuit.each_device())


def gdstk_generator(name):
    source = CELLS / f"{name}.py"
    if not source.exists():
        raise BuildError(f"{source}: no such file, and {name} has no other layout route")
    spec = importlib.util.spec_from_file_location(f"sc12t_cell_{name}", source)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except (SyntaxError, ImportError) as error:
        raise BuildError(f"{source}: cannot be loaded ({error})") from None
    if not hasattr(module, "build"):
        raise BuildError(f"{source}: no build(template) function")
    return module.build


def build(name, template):
    """Lay out one cell by lclayout, or by its gdstk generator where lclayout fails, and finish it."""
    record = {"cell": name, "transistors": transistor_count(name), "sites_by_route": {}}
    generated = None

    # Try lclayout first on every cell with transistors
    if record["transistors"]:
        started = time.monotonic()
        try:
            generated = lclayout_route.route(name, template, record=record)
            record["route"] = "lclayout"
            count = record["iterations"]
            record["reason"] = f"lclayout placed and routed the cell in {count} routing iteration{'' if count == 1 else 's'}"
            record["sites_by_route"]["lclayout"] = generated[2]
        except lclayout_route.LclayoutError as error:
            record["lclayout"] = str(error)
        record["lclayout_seconds"] = round(time.monotonic() - started, 1)
    else:
        record["lclayout"] = "the cell has no transistors, so lclayout has nothing to place"

    # Draw the gdstk fallback too where there is one, to record its width, and use it where lclayout failed
    fallback = None
    if generated is None or (CELLS / f"{name}.py").exists():
        fallback = gdstk_generator(name)(template)
        record["sites_by_route"]["gdstk"] = fallback[2]
    if generated is None:
        generated = fallback
        record["route"] = "gdstk"
        record["reason"] = record["lclayout"]

    layout, cell, sites, pins = generated
    if cell.name != name:
        raise BuildError(f"{name}: the layout's top cell is {cell.name}")
    finish_cell(layout, cell, sites, pins, template)
    record["sites"] = sites
    record["width_um"] = round(sites * template["site"]["width"], 3)
    record["pins"] = sorted(pins)
    return layout, record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lay out one sc12t cell")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--record", required=True)
    arguments = parser.parse_args(argv)

    try:
        template = row_template.load()
        layout, record = build(arguments.cell, template)
    except (BuildError, row_template.TemplateError) as error:
        sys.exit(f"error: {error}")

    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.gds)
    Path(arguments.record).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.record).write_text(json.dumps(record, indent=2) + "\n")
    print(f"{arguments.cell}: {record['route']} route, {record['sites']} sites, written to {arguments.gds}")


if __name__ == "__main__":
    main()
