# Cell layout build

import argparse
import importlib.util
import shutil
import sys
import tempfile
from pathlib import Path

from sc12t import template as row_template
from sc12t.layout import lclayout_route, record
from sc12t.layout.finish import finish_cell

ROOT = Path(__file__).resolve().parents[2]


class BuildError(RuntimeError):
    pass


def gdstk_generator(name, root=ROOT):
    source = root / "cells" / f"{name}.py"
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
    else:
        generated = gdstk_generator(name, root)(template)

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
