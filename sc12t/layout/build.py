# Cell layout build

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from sc12t import template as row_template
from sc12t.layout import generator, lclayout_route, record
from sc12t.layout.finish import finish_cell

ROOT = Path(__file__).resolve().parents[2]


class BuildError(RuntimeError):
    pass


def build(name, template, root=ROOT):
    """Lay out one cell by the route that the route record gives, and finish it."""
    try:
        entry = record.entry(name, root)
    except record.RecordError as error:
        raise BuildError(str(error)) from None
    run = {"cell": name, "route": entry["route"], "reason": entry["message"]}

    # Route lclayout cells with the recorded count plus the margin as the limit
    if entry["route"] == "lclayout":
        limit = entry["iterations"] + record.MARGIN
        with tempfile.TemporaryDirectory(dir=work_folder(root)) as work:
            placement = Path(work) / "placement.json"
            shutil.copy(root / "cells" / "placement" / f"{name}.json", placement)
            try:
                generated = lclayout_route.route(name, template, placement=placement, work_dir=work, record=run, iterations=limit)
            except lclayout_route.LclayoutError as error:
                raise BuildError(
                    f"lclayout did not route {name} within {limit} iterations, its recorded count of"
                    f" {entry['iterations']} plus a margin of {record.MARGIN} ({error}); run"
                    f" `{record.TARGET} ROUTE_CELLS={name}` to try its layout again"
                ) from None

        # Stop on any other count, since the route is fixed by its sources and the interpreter
        if run["iterations"] != entry["iterations"]:
            raise BuildError(
                f"lclayout routed {name} in {run['iterations']} iterations where the route record gives"
                f" {entry['iterations']}, so the route does not repeat on this machine; run"
                f" `{record.TARGET} ROUTE_CELLS={name}` to record it again"
            )
    else:
        try:
            generated = generator.load(name, root)(template)
        except generator.GeneratorError as error:
            raise BuildError(str(error)) from None

    layout, cell, sites, pins = generated
    if cell.name != name:
        raise BuildError(f"{name}: the layout's top cell is {cell.name}")
    if sites != entry["sites"]:
        raise BuildError(
            f"{name}: the {entry['route']} route drew {sites} sites where the route record gives {entry['sites']};"
            f" run `{record.TARGET} ROUTE_CELLS={name}` to record it again"
        )
    finish_cell(layout, cell, sites, pins, template)
    run["sites"] = sites
    run["width_um"] = round(sites * template["site"]["width"], 3)
    run["pins"] = sorted(pins)
    return layout, run


def work_folder(root):
    folder = root / "build" / "routes"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lay out one sc12t cell")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    arguments = parser.parse_args(argv)

    try:
        template = row_template.load()
        layout, run = build(arguments.cell, template)
    except (BuildError, row_template.TemplateError) as error:
        sys.exit(f"error: {error}")

    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.gds)
    count = f", {run['iterations']} routing iterations in {run['seconds']} s of CPU" if "iterations" in run else ""
    print(f"{arguments.cell}: {run['route']} route{count}, {run['sites']} sites, written to {arguments.gds}")


if __name__ == "__main__":
    main()
