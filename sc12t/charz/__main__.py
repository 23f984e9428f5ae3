# Characterise the library at every corner

import argparse
import os
import queue
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sc12t.charz import config, deck, liberty, ngspice, results, verilog
from sc12t.charz.logic import LogicError


def library_name(corner):
    return f"sc12t__{corner.name}"


def simulate(decks, runs, jobs):
    """Run every deck on a pool of workers, each in its own folder; return {(cell, corner): values} and the cost."""
    folders = queue.Queue()
    for number in range(jobs):
        folders.put(Path(runs) / f"worker{number}")

    def one(item):
        folder = folders.get()
        try:
            return ngspice.run(item.text(), folder, f"{item.cell.name}__{item.corner.name}", item.expected())
        finally:
            folders.put(folder)

    found, cost = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for item, (values, wall, cpu) in zip(decks, pool.map(one, decks)):
            print(f"charz: {item.cell.name} at {item.corner.name}: {len(item.copies)} copies, {len(values)} measurements, "
                  f"{wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)
            found[item.cell.name, item.corner.name] = values
            cost.append((item.cell.name, item.corner.name, wall, cpu))
    return found, cost


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sc12t.charz", description="Characterise sc12t cells with ngspice")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the netlists that signoff extract writes")
    parser.add_argument("--lef", default="build/lef", help="folder of the LEF views, for the cell areas")
    parser.add_argument("--lib", default="build/lib", help="output folder of the Liberty files")
    parser.add_argument("--verilog", default="build/verilog", help="output folder of the Verilog models")
    parser.add_argument("--runs", default="build/charz", help="folder of the workers' run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        settings, corners = config.settings(), config.corners()
        cells = [config.cell(name, Path(args.netlists) / f"{name}.spice") for name in args.cells]
        areas = {cell.name: liberty.lef_area(Path(args.lef) / f"{cell.name}.lef", cell.name) for cell in cells}
        decks = [deck.Deck(cell, corner, settings, Path(args.netlists) / f"{cell.name}.spice")
                 for cell in cells if cell.role == "logic" for corner in corners]
        values, cost = simulate(decks, args.runs, max(1, min(args.jobs, len(decks) or 1)))

        # Write one library for each corner
        paths = {}
        for corner in corners:
            items = []
            for cell in cells:
                if cell.role == "logic":
                    item = next(item for item in decks if item.cell is cell and item.corner is corner)
                    items.append(results.collect(item, values[cell.name, corner.name]))
                else:
                    items.append(cell)
            paths[corner.name] = liberty.write(Path(args.lib) / f"{library_name(corner)}.lib", library_name(corner), corner,
                                               settings, items, areas)
            print(f"charz: wrote {paths[corner.name]}", flush=True)

        # Write the Verilog models from the typical library
        for path in verilog.write(paths[config.typical(corners).name], args.verilog, settings["tables"]["specify_entry"]):
            print(f"charz: wrote {path}", flush=True)
    except (config.ConfigError, LogicError, deck.DeckError, ngspice.SimulationError, results.ResultError,
            liberty.LibertyError, verilog.VerilogError) as error:
        print(f"charz: error: {error}", file=sys.stderr)
        return 1

    cpu = sum(entry[3] for entry in cost)
    print(f"charz: {len(cost)} decks, {cpu:.1f} s of ngspice CPU ({cpu / 60:.2f} core-minutes), "
          f"{time.monotonic() - began:.1f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
