# Layout route record

import argparse
import hashlib
import json
import platform
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from importlib import metadata
from pathlib import Path

import klayout.db as db

from sc12t.layout import generator, lclayout_route, placers
from sc12t.layout.finish import finish_cell

ROOT = Path(__file__).resolve().parents[2]
RECORD = Path("cells") / "routes.toml"
TARGET = "make routes"
ROUTES = ("lclayout", "gdstk")

# CI routes a cell with its recorded count plus this many iterations, and stops where the count
# differs from the record
MARGIN = 10

# The interpreter that the route record is made with. lclayout's route follows the interpreter's
# hashing and summing, so the build refuses a venv on any other.
INTERPRETER = "/usr/bin/python3"
PYTHON = "python version"
VERSION = re.compile(r"\d+\.\d+\.\d+")

# Core-minutes that the architecture gives to the cell layouts of one CI run
LAYOUT_BUDGET = 10.0

# What an lclayout attempt reads besides the cell's own files
LCLAYOUT_SOURCES = (
    "tech/lclayout_sky130.py", "tech/template.toml", "tech/sky130_rules.toml", "sc12t/template.py",
    "sc12t/layout/lclayout_fixes.py", "sc12t/layout/lclayout_route.py", "sc12t/layout/finish.py",
    "sc12t/layout/gdsgen.py",
)

HEADER = """\
# Layout route record of the sc12t cells
# Written by `make routes` (python -m sc12t.layout.record), which runs lclayout outside CI. `make cells`
# follows it and stops where a digest no longer matches its sources. Do not edit.
"""


class RecordError(RuntimeError):
    pass


Device = namedtuple("Device", "gate ends width channel")


# Sources and digests
def file_digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def transistors(name, root=ROOT):
    """The MOS devices of the cell's schematic as {NAME: Device}, names as lclayout spells them."""
    source = root / "cells" / f"{name}.cdl"
    if not source.exists():
        raise RecordError(f"{source}: no such file")
    netlist = db.Netlist()
    try:
        netlist.read(str(source), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise RecordError(f"{source}: cannot be read ({error})") from None
    circuit = netlist.circuit_by_name(name.upper())
    if circuit is None:
        raise RecordError(f"{source}: no subcircuit {name}")
    devices = {}
    for device in circuit.each_device():
        nets = {terminal: device.net_for_terminal(terminal).name.upper() for terminal in ("S", "G", "D")}
        model = device.device_class().name.lower()
        channel = "n" if "nfet" in model else "p" if "pfet" in model else None
        if channel is None:
            raise RecordError(f"{source}: {device.name} is a {model}, neither an nfet nor a pfet")

        # Read w in um, as CDL gives it without a unit and KLayout takes the bare number for metres
        width = round(device.parameter("W") / 1e6, 3)
        devices[device.name.upper()] = Device(nets["G"], frozenset((nets["S"], nets["D"])), width, channel)
    return devices


def sources(name, root=ROOT):
    """Label and digest of everything that the cell's route attempt reads."""
    found = {f"cells/{name}.cdl": file_digest(root / "cells" / f"{name}.cdl")}
    source = root / "cells" / f"{name}.py"
    if source.exists():
        found[f"cells/{name}.py"] = file_digest(source)
    if transistors(name, root):
        for path in LCLAYOUT_SOURCES:
            found[path] = file_digest(root / path)
        placement = root / "cells" / "placement" / f"{name}.json"
        found[f"cells/placement/{name}.json"] = file_digest(placement) if placement.exists() else "none"
        found["lclayout version"] = metadata.version("lclayout")
        for package in lclayout_packages():
            found[f"{package} version"] = metadata.version(package)
        found[PYTHON] = platform.python_version()
        found["iteration limit"] = str(lclayout_route.ROUTE_ITERATIONS)
    return found


def lclayout_packages():
    """The packages that lclayout requires, by their distribution names."""
    names = (re.match(r"[A-Za-z0-9_.-]+", requirement)[0] for requirement in metadata.requires("lclayout") or ())
    return sorted({name.lower() for name in names})


def digest(found):
    text = "".join(f"{label}={value}\n" for label, value in sorted(found.items()))
    return hashlib.sha256(text.encode()).hexdigest()[:16]


# Reading the record
def load(root=ROOT):
    path = root / RECORD
    if not path.exists():
        raise RecordError(f"{path}: no such file; run `{TARGET}` to write it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not a route record ({error})") from None
    for name, entry in data.items():
        check_entry(path, name, entry)
    return data


def raw(path):
    """The record as it stands, unchecked, for `make routes` to print against and add to."""
    if not path.exists():
        return {}
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not a route record ({error})") from None


def refused_entries(path, data):
    """The message of every entry that `make cells` would refuse to read, as (name, message)."""
    refused = []
    for name, entry in sorted(data.items()):
        try:
            check_entry(path, name, entry)
        except RecordError as error:
            refused.append((name, str(error)))
    return refused


def check_entry(path, name, entry):
    if not isinstance(entry, dict):
        raise RecordError(f"{path}: {name} is not a table")
    missing = {"route", "message", "digest", "sources", "sites"} - set(entry)
    if missing:
        raise RecordError(f"{path}: the entry of {name} has no {', '.join(sorted(missing))}")
    if entry["route"] not in ROUTES:
        raise RecordError(f"{path}: the route of {name} is {entry['route']!r}, not one of {', '.join(ROUTES)}")
    if entry["route"] == "lclayout":
        count = entry.get("iterations")
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise RecordError(f"{path}: the lclayout entry of {name} has no whole iteration count")
        interpreter(path, name, entry)
    elif "fault" not in entry and transistors_in(entry):
        raise RecordError(f"{path}: the gdstk entry of {name} names no part of lclayout at fault")


def interpreter(path, name, entry):
    """The Python version that an lclayout entry was routed under, refused where missing or garbled."""
    found = entry["sources"] if isinstance(entry["sources"], dict) else {}
    if PYTHON not in found:
        raise RecordError(f"{path}: the lclayout entry of {name} names no interpreter; run `{TARGET} ROUTE_CELLS={name}`")
    version = found[PYTHON]
    if not isinstance(version, str) or not VERSION.fullmatch(version):
        raise RecordError(f"{path}: the lclayout entry of {name} gives the interpreter as {version!r}, not a version such as 3.13.5")
    return version


def transistors_in(entry):
    return any(label.startswith("tech/") for label in entry["sources"])


def entry(name, root=ROOT):
    """The record of one cell, refused where its sources have changed since its attempt."""
    data = load(root)
    path = root / RECORD
    if name not in data:
        raise RecordError(f"{path} has no entry for {name}; run `{TARGET} ROUTE_CELLS={name}` to try its layout")
    recorded = data[name]

    # Refuse another interpreter before anything is routed
    if recorded["route"] == "lclayout":
        version = interpreter(path, name, recorded)
        running = platform.python_version()
        if running != version:
            raise RecordError(
                f"{path}: {name} was routed under Python {version}, and this venv runs Python {running};"
                f" remove .venv so that the Makefile makes it again from {INTERPRETER}, or run `{TARGET}` to"
                f" record every route under Python {running}"
            )
    now = sources(name, root)
    changed = sorted(label for label in set(now) | set(recorded["sources"]) if now.get(label) != recorded["sources"].get(label))
    if changed or digest(now) != recorded["digest"]:
        raise RecordError(
            f"{path}: the entry of {name} was made from other sources ({', '.join(changed) or 'digest'} changed);"
            f" run `{TARGET} ROUTE_CELLS={name}` to try its layout again"
        )
    return recorded


# Placements
def placement_problems(name, path, root=ROOT):
    """Why a stored lclayout placement no longer fits the cell's schematic, empty where it fits."""
    try:
        data = json.loads(Path(path).read_text())
        stored = {device: (nets[1], frozenset((nets[0], nets[2]))) for device, nets in data["transistor_nets"].items()}
        located = set(data["transistor_locations"])
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        return [f"it cannot be read ({error})"]
    wanted = {label: (device.gate, device.ends) for label, device in transistors(name, root).items()}
    problems = []
    for device in sorted(set(wanted) - set(stored)):
        problems.append(f"{device} is not placed")
    for device in sorted(set(stored) - set(wanted)):
        problems.append(f"{device} is not in the schematic")
    for device in sorted(set(stored) & set(wanted)):
        if stored[device] != wanted[device]:
            problems.append(f"{device} has other nets")
    if located != set(stored):
        problems.append("its locations and nets name different devices")
    return problems


def best(attempts):
    """The routed attempt with the fewest sites, then the fewest iterations, then the first tried."""
    routed = [(attempt["sites"], attempt["iterations"], order, attempt) for order, attempt in enumerate(attempts) if attempt["routed"]]
    return min(routed, key=lambda item: item[:3])[3] if routed else None


# Route attempts
def attempt(name, template, placement, label, placer, root=ROOT):
    """Route the cell with lclayout on its own run folder; return what happened."""
    work = Path(tempfile.mkdtemp(prefix=f"{name}-{label}-", dir=root / "build" / "routes"))
    copy = work / "placement.json"
    if placement is not None:
        shutil.copy(placement, copy)
    result = {"placement": label, "run_folder": str(work.relative_to(root))}
    record = {}
    try:
        _, _, sites, _ = lclayout_route.route(name, template, placement=copy, work_dir=work, record=record, placer=placer)
        result.update(routed=True, iterations=record["iterations"], seconds=record["seconds"], sites=sites)
    except lclayout_route.LclayoutError as error:
        result.update(routed=False, message=str(error), fault=error.fault or "none given", seconds=error.seconds or 0.0)
        if error.iterations is not None:
            result["iterations"] = error.iterations
        sites = stored_sites(copy)
        if sites is not None:
            result["sites"] = sites
    result["placement_file"] = copy
    return result


def stored_sites(path):
    """The width in sites of the placement that lclayout stored, None where it stored none."""
    try:
        return placers.placement_sites(json.loads(Path(path).read_text())["transistor_locations"])
    except (OSError, ValueError, KeyError, TypeError):
        return None


def plan(name, devices, stored):
    """The placements to route as (file, label, placer), and the placers left out with their reasons."""
    tries = [(stored, "stored", lclayout_route.PLACER)] if stored else []
    skipped = []
    for placer in placers.PLACERS:
        if stored and placer == "hierarchical":
            reason = "skipped: the hierarchical placer runs only for a cell with no stored placement"
        else:
            reason = placers.skip_reason(placer, devices)
        if reason:
            skipped.append({"placement": placer, "routed": False, "skipped": True, "message": reason, "seconds": 0.0})
        else:
            tries.append((None, placer, placer))
    return tries, skipped


def try_cell(name, template, jobs, root=ROOT):
    """Try every route of one cell and return its new record entry."""
    devices = transistors(name, root)
    source = root / "cells" / f"{name}.py"
    sites = {}
    if source.exists():
        layout, cell, count, pins = generator.load(name, root)(template)
        finish_cell(layout, cell, count, pins, template)
        sites["gdstk"] = count
    if not devices:
        entry = {"route": "gdstk", "message": "the cell has no transistors, so lclayout has nothing to place"}
        return finish_entry(name, entry, sites, [], root)

    # Drop a stored placement that no longer fits the schematic
    stored = root / "cells" / "placement" / f"{name}.json"
    if stored.exists():
        problems = placement_problems(name, stored, root)
        if problems:
            print(f"{name}: dropped {stored.relative_to(root)}, because {'; '.join(problems)}")
            stored.unlink()
    tries, skipped = plan(name, devices, stored if stored.exists() else None)
    for result in skipped:
        print(f"{name}: {result['placement']} placer {result['message']}")

    # Route each placement on its own run folder
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        attempts = list(pool.map(lambda item: attempt(name, template, *item, root), tries))
    for result in attempts:
        sites_text = f", {result['sites']} sites" if "sites" in result else ""
        outcome = f"routed in {plural(result['iterations'], 'iteration')}" if result["routed"] else f"failed: {result['message']}"
        print(f"{name}: {result['placement']} placement {outcome}{sites_text}, {result['seconds']} s of CPU")

    # Keep the best routed placement, or fall back to gdstk
    chosen = best(attempts)
    if chosen is None:
        if attempts:
            entry = {"route": "gdstk", "message": attempts[0]["message"], "fault": attempts[0]["fault"]}
        else:
            entry = {"route": "gdstk", "message": "; ".join(result["message"] for result in skipped),
                     "fault": "none, since no placer was run"}
    else:
        if chosen["placement"] != "stored":
            stored.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(chosen["placement_file"], stored)
        count = chosen["iterations"]
        entry = {
            "route": "lclayout", "placement": chosen["placement"], "iterations": count, "seconds": chosen["seconds"],
            "message": f"lclayout placed and routed the cell in {plural(count, 'routing iteration')}",
        }
        sites["lclayout"] = chosen["sites"]
    return finish_entry(name, entry, sites, attempts + skipped, root)


ATTEMPT_KEYS = ("placement", "routed", "skipped", "seconds", "iterations", "sites", "message")


def finish_entry(name, entry, sites, attempts, root):
    found = sources(name, root)
    entry["sites"] = sites.get(entry["route"], 0)
    entry["sites_by_route"] = sites
    entry["attempts"] = [
        {key: result[key] for key in ATTEMPT_KEYS if key in result and not (result["routed"] and key == "message")}
        for result in attempts
    ]
    entry["digest"] = digest(found)
    entry["sources"] = found
    return entry


# Writing the record
def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def quoted(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    return json.dumps(str(value))


def dumps(data):
    """TOML text of the record, with scalars first in each table so that it reads top to bottom."""
    lines = [HEADER]
    for name in sorted(data):
        entry = data[name]
        lines.append(f"[{name}]")
        for key, value in entry.items():
            if not isinstance(value, (dict, list)):
                lines.append(f"{key} = {quoted(value)}")
        sites = entry.get("sites_by_route", {})
        lines.append(f"sites_by_route = {{ {', '.join(f'{route} = {count}' for route, count in sites.items())} }}")
        lines.append(f"\n[{name}.sources]")
        lines.extend(f"{quoted(label)} = {quoted(value)}" for label, value in entry.get("sources", {}).items())
        for result in entry.get("attempts", []):
            lines.append(f"\n[[{name}.attempts]]")
            lines.extend(f"{key} = {quoted(value)}" for key, value in result.items())
        lines.append("")
    return "\n".join(lines)


def budget_lines(data):
    """The CPU of the lclayout routes that CI repeats, against the layout budget."""
    routed = {name: entry for name, entry in data.items() if entry["route"] == "lclayout"}
    minutes = sum(entry.get("seconds", 0.0) for entry in routed.values()) / 60
    yield (f"CI repeats {plural(len(routed), 'lclayout route')} for {minutes:.2f} core-minutes,"
           f" of the {LAYOUT_BUDGET:g} core-minutes that the layouts may take")
    if minutes > LAYOUT_BUDGET:
        yield "this is over the layout budget"


def check_interpreter(interpreter=INTERPRETER):
    """Refuse to record routes under any Python but the version of the project's interpreter."""
    try:
        found = subprocess.run([interpreter, "-c", "import platform; print(platform.python_version())"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"{interpreter} cannot be run ({error}), so no route can be recorded") from None
    running = platform.python_version()
    if found != running:
        raise RecordError(f"this venv runs Python {running} and {interpreter} is Python {found};"
                          f" make the venv from {interpreter} before recording routes")
    return found


def main(argv=None):
    from sc12t import template as row_template

    parser = argparse.ArgumentParser(description="Try the layout routes of cells and write the route record")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--jobs", type=int, default=2, help="lclayout runs at once, one core each")
    arguments = parser.parse_args(argv)

    try:
        check_interpreter()
        template = row_template.load()
        path = ROOT / RECORD
        data = raw(path)
        (ROOT / "build" / "routes").mkdir(parents=True, exist_ok=True)
        changes = {}
        for name in arguments.cells:
            changes[name] = try_cell(name, template, arguments.jobs)
    except (RecordError, generator.GeneratorError, lclayout_route.LclayoutError, row_template.TemplateError) as error:
        sys.exit(f"error: {error}")

    # Print the new counts against the old ones and the budget, then write the record
    for name, new in changes.items():
        old = data.get(name, {})
        before = old.get("route", "none") + (f", {plural(old['iterations'], 'iteration')}" if "iterations" in old else "")
        after = new["route"] + (f", {plural(new['iterations'], 'iteration')}" if "iterations" in new else "")
        print(f"{name}: {before} before, {after} now")
    try:
        data = raw(path)
    except RecordError as error:
        sys.exit(f"error: {error}")
    data.update(changes)
    for line in budget_lines(data):
        print(line)
    path.write_text(dumps(data))
    print(f"route record of {len(data)} cells written to {RECORD}")

    # Name the entries left from before that the build will refuse, since they were read unchecked
    refused = refused_entries(path, data)
    for name, message in refused:
        print(f"{name}: still to record, because {message}")
    if refused:
        sys.exit(f"error: `make cells` will refuse {len(refused)} entries of {RECORD}; run `{TARGET} ROUTE_CELLS=\"{' '.join(name for name, _ in refused)}\"`")


if __name__ == "__main__":
    main()
