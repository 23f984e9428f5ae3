# Characterise the library at every corner

import argparse
import os
import queue
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sc12t.charz import config, deck, liberty, ngspice, razor, results, seqdeck, sequential, verilog
from sc12t.charz.logic import LogicError


SESSIONS = (sequential.ConstraintSession, razor.RazorSession)


def library_name(corner):
    return f"sc12t__{corner.name}"


def simulate(decks, runs, jobs):
    """Run every deck and constraint session on a pool of workers, each in its own folder, the costliest first;
    return {(cell, corner) or (cell, corner, group): values} and the cost of each."""
    folders = queue.Queue()
    for number in range(jobs):
        folders.put(Path(runs) / f"worker{number}")

    def one(item):
        folder = folders.get()
        try:
            if isinstance(item, SESSIONS):
                return item.run(folder)
            if isinstance(item, razor.RazorDeck):
                stem = f"{item.cell.name}__{item.group}__{item.corner.name}"
                values, wall, cpu = ngspice.run(item.text(), folder, stem, item.expected_names())
                if item.group == "quiet":
                    leaking, more_wall, more_cpu = ngspice.run(item.leakage_text(values), folder, f"{stem}__leakage", item.leakage_expected())
                    values, wall, cpu = {**values, **leaking}, wall + more_wall, cpu + more_cpu
                return values, wall, cpu
            stem = f"{item.cell.name}__{item.corner.name}"
            values, wall, cpu = ngspice.run(item.text(), folder, stem, item.expected())
            if isinstance(item, seqdeck.SequentialDeck):
                # The leakage deck starts from the inner nets that the transient left
                leaking, more_wall, more_cpu = ngspice.run(item.leakage_text(values), folder, f"{stem}__leakage", item.leakage_expected())
                values, wall, cpu = {**values, **leaking}, wall + more_wall, cpu + more_cpu
            return values, wall, cpu
        finally:
            folders.put(folder)

    def key(item):
        return (item.cell.name, item.corner.name) + ((item.group,) if hasattr(item, "group") else ())

    # A deck's one transient at the decks' tolerance costs about four of a session's; the register's copies are
    # about twice a flip-flop's size
    def weight(item):
        size = 6 if isinstance(item.cell, razor.RazorCell) else 3 if isinstance(item.cell, sequential.SeqCell) else 1
        return len(item.copies) * (item.steps + 2 if isinstance(item, SESSIONS) else 4) * size

    ordered = sorted(decks, key=lambda item: -weight(item))
    found, cost = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for item, (values, wall, cpu) in zip(ordered, pool.map(one, ordered)):
            if isinstance(item, SESSIONS):
                print(f"charz: {item.cell.name} {item.group} at {item.corner.name}: one session of {len(item.copies)} copies and "
                      f"{item.steps + 2} transients, {wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)
            else:
                family = f" {item.group}" if hasattr(item, "group") else ""
                print(f"charz: {item.cell.name}{family} at {item.corner.name}: {len(item.copies)} copies, {len(values)} measurements, "
                      f"{wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)
            found[key(item)] = values
            cost.append((key(item), isinstance(item, SESSIONS), wall, cpu))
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
        clocked = [cell for cell in cells if isinstance(cell, sequential.SeqCell)]
        decks += [seqdeck.SequentialDeck(cell, corner, settings, Path(args.netlists) / f"{cell.name}.spice")
                  for cell in clocked for corner in corners]
        sessions = [sequential.ConstraintSession(cell, corner, settings, Path(args.netlists) / f"{cell.name}.spice", group)
                    for cell in clocked for corner in corners for group in cell.groups()]
        registers = [cell for cell in cells if isinstance(cell, razor.RazorCell)]
        decks += [razor.RazorDeck(cell, corner, settings, Path(args.netlists) / f"{cell.name}.spice", family)
                  for cell in registers for corner in corners for family in razor.RazorDeck.FAMILIES]
        sessions += [razor.RazorSession(cell, corner, settings, Path(args.netlists) / f"{cell.name}.spice", group)
                     for cell in registers for corner in corners for group in cell.groups()]
        values, cost = simulate(decks + sessions, args.runs, max(1, min(args.jobs, len(decks) + len(sessions) or 1)))

        # Write one library for each corner
        paths = {}
        for corner in corners:
            items = []
            for cell in cells:
                if cell.role == "logic":
                    item = next(item for item in decks if item.cell is cell and item.corner is corner)
                    items.append(results.collect(item, values[cell.name, corner.name]))
                elif isinstance(cell, sequential.SeqCell):
                    item = next(item for item in decks if item.cell is cell and item.corner is corner)
                    result = seqdeck.collect(item, values[cell.name, corner.name])
                    for session in (session for session in sessions if session.cell is cell and session.corner is corner):
                        result.constraints[session.group] = session.tables(values[cell.name, corner.name, session.group])
                        result.constraint_slews = session.slews
                    items.append(result)
                elif isinstance(cell, razor.RazorCell):
                    families = [item for item in decks if item.cell is cell and item.corner is corner]
                    result = razor.collect(families, {item.group: values[cell.name, corner.name, item.group] for item in families})
                    for session in (session for session in sessions if session.cell is cell and session.corner is corner):
                        tables = session.tables(values[cell.name, corner.name, session.group])
                        found = result.constraints.get(session.kind)
                        result.constraints[session.kind] = tables if found is None else razor.merge(found, tables)
                        result.constraint_slews = session.slews
                    items.append(result)
                else:
                    items.append(cell)
            paths[corner.name] = liberty.write(Path(args.lib) / f"{library_name(corner)}.lib", library_name(corner), corner,
                                               settings, items, areas)
            print(f"charz: wrote {paths[corner.name]}", flush=True)

        # Write the Verilog models from the typical library
        for path in verilog.write(paths[config.typical(corners).name], args.verilog, settings["tables"]["specify_entry"]):
            print(f"charz: wrote {path}", flush=True)
    except (config.ConfigError, LogicError, deck.DeckError, ngspice.SimulationError, results.ResultError,
            liberty.LibertyError, verilog.VerilogError, sequential.SequentialError) as error:
        print(f"charz: error: {error}", file=sys.stderr)
        return 1

    cpu = sum(entry[-1] for entry in cost)
    searched = sum(entry[-1] for entry in cost if entry[1])
    register = sum(entry[-1] for entry in cost if any(entry[0][0] == cell.name for cell in registers))
    if registers:
        print(f"charz: the Razor registers took {register:.1f} s of ngspice CPU ({register / 60:.2f} core-minutes)", flush=True)
    print(f"charz: {len(cost) - len(sessions)} decks and {len(sessions)} constraint sessions, {cpu:.1f} s of ngspice CPU "
          f"({cpu / 60:.2f} core-minutes, {searched / 60:.2f} of them in the sessions), "
          f"{time.monotonic() - began:.1f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
