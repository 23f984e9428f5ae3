# Cell comparison bench

import argparse
import datetime
import json
import math
import os
import queue
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from sc12t.charz import config, ngspice
from sc12t.charz.deck import model_library
from sc12t.charz.liberty import LibertyError, lef_area
from sc12t.charz.logic import CellLogic

ROOT = config.ROOT
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
NS, FF, FJ, PS = 1e-9, 1e-15, 1e-15, 1e-12

# Stimulus: the source ramp feeds a driver of the same cell, which drives the cell under test and
# three more copies, so the cell's input edge is that of a fan-out of four
FANOUT = 4
SOURCE_SLEW = 0.1 * NS
START = 0.2 * NS
EDGE_TIME = 5.0 * NS
SETTLED_SHARE = 0.02
MAX_STEP = 0.01 * NS

# Hand calculation: gate capacitance per area from the thin oxide of the kit's 1.8 V devices
# (toxe 4.148 nm, epsrox 3.9 in the combined models), and the agreement that it must reach
EPSILON_0 = 8.854e-12
OXIDE_THICKNESS = 4.148e-9
OXIDE_PERMITTIVITY = 3.9
HAND_DELAY_TOLERANCE = 0.10
HAND_ENERGY_TOLERANCE = 0.15

# Agreement with the committed results
REBUILT_TOLERANCE = 0.01


class CompareError(RuntimeError):
    pass


@dataclass
class Side:
    """One library's cell in the bench."""
    library: str
    name: str
    ports: list
    netlist: Path
    area: float


@dataclass
class Pair:
    cell: str
    logic: CellLogic
    sides: dict                      # library: Side


@dataclass
class Figures:
    """One arc of one side: delays and input slews by output edge in s, energy per transition in J."""
    arc: str
    delay: dict = field(default_factory=dict)
    input_slew: dict = field(default_factory=dict)
    energy: float = 0.0

    @property
    def mean_delay(self):
        return (self.delay["rise"] + self.delay["fall"]) / 2


# Cells and their kit cells
def kit_area(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    try:
        return lef_area(Path(root) / KIT_LEF, name)
    except LibertyError as error:
        raise CompareError(str(error)) from None


def pair(name, netlists, lefs, library=config.LIBRARY):
    """The sc12t cell and its nearest kit cell, with the same signal pins."""
    try:
        own = config.cell(name, Path(netlists) / f"{name}.spice", library)
        if own.role != "logic":
            raise CompareError(f"{name} has role {own.role}; the bench compares cells with logic")
        kit = config.read_toml(library)[name].get("kit")
        if not kit:
            raise CompareError(f"{library} names no kit cell for {name}")
        kit_ports = config.subckt_ports(Path(netlists) / f"{kit}.spice", kit)
        area = lef_area(Path(lefs) / f"{name}.lef", name)
    except (config.ConfigError, LibertyError) as error:
        raise CompareError(str(error)) from None
    signals = [port for port in own.ports if port not in config.SUPPLIES]
    kit_signals = [port for port in kit_ports if port not in config.SUPPLIES]
    if sorted(signals) != sorted(kit_signals) or sorted(set(kit_ports) - set(kit_signals)) != sorted(config.SUPPLIES):
        raise CompareError(f"{name} has ports {' '.join(own.ports)} and {kit} has {' '.join(kit_ports)}")
    sides = {"sc12t": Side("sc12t", name, own.ports, Path(netlists) / f"{name}.spice", area),
             "kit": Side("kit", kit, kit_ports, Path(netlists) / f"{kit}.spice", kit_area(kit))}
    return Pair(name, own.logic, sides)


def typical_corner(path=config.CORNERS):
    return config.typical(config.corners(path))


# The deck
def windows():
    """(source edge, start, end) of the two edges."""
    fall = START + EDGE_TIME
    return [("rise", START, fall), ("fall", fall, fall + EDGE_TIME)]


def edges(arc, source_edge):
    """(input edge, output edge) of the cell under test for one source edge."""
    entering = arc.output_edge(source_edge)
    return entering, arc.output_edge(entering)


def instance(name, side, arc, moved, outputs, supply):
    nets = {"VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"}
    for port in side.ports:
        if port in nets:
            continue
        if port == arc.related:
            nets[port] = moved
        elif port in arc.side:
            nets[port] = "hi" if arc.side[port] else "lo"
        else:
            nets[port] = outputs.get(port, f"{name}_{port.lower()}")
    return f"{name} {' '.join(nets[port] for port in side.ports)} {side.name}"


def deck(pair_, corner):
    """The bench deck of one cell beside its kit cell, and the names of its measurements."""
    vdd, half = corner.vdd, corner.vdd / 2
    ramp = SOURCE_SLEW / 0.6
    (_, rise, fall), (_, _, end) = windows()
    lines = [f"* cell_compare: {pair_.cell} beside {pair_.sides['kit'].name} at {corner.name}",
             model_library(corner),
             *(f".include {side.netlist.resolve()}" for side in pair_.sides.values()),
             f".temp {corner.temp:g}",
             f".param vdd={vdd:g} ramp={ramp:.6g} rise={rise:.6g} fall={fall:.6g} end={end:.6g}",
             ".option klu method=gear reltol=1e-4",
             "vhi hi 0 {vdd}", "vlo lo 0 0", "vaux aux 0 {vdd}"]
    names = []
    for number, arc in enumerate(pair_.logic.arcs()):
        source = f"in{number}"
        lines.append(f"v{source} {source} 0 pwl(0 0 {{rise}} 0 {{rise + ramp}} {{vdd}} {{fall}} {{vdd}} {{fall + ramp}} 0)")
        for library, side in pair_.sides.items():
            tag = f"{library}{number}"
            entering, leaving, supply = f"a_{tag}", f"y_{tag}", f"p_{tag}"
            lines.append(f"* {side.name}, {arc.name}")
            lines.append(instance(f"xdrive_{tag}", side, arc, source, {arc.output: entering}, "aux"))
            lines.append(instance(f"xdut_{tag}", side, arc, entering, {arc.output: leaving}, supply))
            lines += [instance(f"xside_{tag}_{copy}", side, arc, entering, {}, "aux") for copy in range(FANOUT - 1)]
            lines += [instance(f"xload_{tag}_{copy}", side, arc, leaving, {}, "aux") for copy in range(FANOUT)]
            lines.append(f"vp_{tag} {supply} 0 {{vdd}}")
            for source_edge, begin, finish in windows():
                enter_edge, leave_edge = edges(arc, source_edge)
                first, second = (0.2, 0.8) if enter_edge == "rise" else (0.8, 0.2)
                key = f"{tag}_{leave_edge}"
                lines += [
                    f".meas tran d_{key} trig v({entering}) val={half:g} {enter_edge}=1 td={begin:.6g}"
                    f" targ v({leaving}) val={half:g} {leave_edge}=1 td={begin:.6g}",
                    f".meas tran s_{key} trig v({entering}) val={first * vdd:g} {enter_edge}=1 td={begin:.6g}"
                    f" targ v({entering}) val={second * vdd:g} {enter_edge}=1 td={begin:.6g}",
                    f".meas tran v_{key} find v({leaving}) at={finish:.6g}",
                    f".meas tran q_{key} integ i(vp_{tag}) from={begin:.6g} to={finish:.6g}",
                    f".meas tran i_{key} find i(vp_{tag}) at={finish:.6g}",
                ]
                names += [f"{kind}_{key}" for kind in ("d", "s", "v", "q", "i")]
    lines += [".control", f"tran {MAX_STEP / 2:.4g} {end + 0.01 * NS:.6g} 0 {MAX_STEP:.4g}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# Figures from the measurements
def figures(pair_, corner, values):
    """{library: [Figures of each arc]}; an unsettled output, a delay or slew of zero or less or an
    energy below zero stops the bench."""
    found = {library: [] for library in pair_.sides}
    for number, arc in enumerate(pair_.logic.arcs()):
        for library, side in pair_.sides.items():
            item, given = Figures(arc.name), []
            for source_edge, begin, finish in windows():
                _, leave_edge = edges(arc, source_edge)
                key = f"{library}{number}_{leave_edge}"
                try:
                    delay, slew, volts, charge, current = (values[f"{kind}_{key}"] for kind in ("d", "s", "v", "q", "i"))
                except KeyError as missing:
                    raise CompareError(f"{side.name} {arc.name}: no measurement {missing.args[0]}") from None
                rail = corner.vdd if leave_edge == "rise" else 0.0
                if abs(volts - rail) > SETTLED_SHARE * corner.vdd:
                    raise CompareError(f"{side.name} {arc.name}: the output ends its {leave_edge} window at {volts:.4g} V")
                if delay <= 0 or slew <= 0:
                    raise CompareError(f"{side.name} {arc.name}: the {leave_edge} delay is {delay:g} s and the input slew {slew:g} s")
                item.delay[leave_edge], item.input_slew[leave_edge] = delay, slew
                given.append(corner.vdd * (-charge + current * (finish - begin)))
            item.energy = sum(given) / len(given)
            if item.energy <= 0:
                raise CompareError(f"{side.name} {arc.name}: the energy per transition is {item.energy:g} J")
            found[library].append(item)
    return found


def slowest(items):
    """The arc with the largest mean of its rise and fall delays; the first of equals."""
    if not items:
        raise CompareError("no arc to choose from")
    best = items[0]
    for item in items[1:]:
        if item.mean_delay > best.mean_delay:
            best = item
    return best


# Hand calculation
def subckt_lines(netlist, name):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise CompareError(f"{netlist} has no .subckt {name}")
    return [line.split() for line in body[1].splitlines() if line.strip() and not line.startswith("*")]


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if not match or match[2].lower() not in scale:
        raise CompareError(f"{word!r} is no SPICE number")
    return float(match[1]) * scale[match[2].lower()]


def wiring(netlist, name, net):
    """Extracted capacitance from a net to every other net, in F."""
    total, seen = 0.0, False
    for words in subckt_lines(netlist, name):
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise CompareError(f"{netlist}: capacitor line {' '.join(words)} is incomplete")
            if net in words[1:3] and words[1] != words[2]:
                total += spice_number(words[3])
                seen = True
    if not seen:
        raise CompareError(f"{netlist}: no extracted capacitance on {net} of {name}")
    return total


def gate_area(netlist, name, net):
    """Sum of W times L of the devices whose gate is the net, in m2."""
    total = 0.0
    for words in subckt_lines(netlist, name):
        if words[0][0].lower() in "xm" and len(words) > 5 and words[2] == net:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                total += spice_number(sizes["w"]) * spice_number(sizes["l"]) * 1e-12
            except KeyError:
                raise CompareError(f"{netlist}: device {words[0]} has no w or l") from None
    if total <= 0:
        raise CompareError(f"{netlist}: no device of {name} has its gate on {net}")
    return total


def input_capacitance(netlist, name, pin):
    """Gate oxide capacitance of the pin's devices plus the pin's extracted wiring."""
    oxide = OXIDE_PERMITTIVITY * EPSILON_0 / OXIDE_THICKNESS
    return oxide * gate_area(netlist, name, pin) + wiring(netlist, name, pin)


def interpolate(table, slew, load):
    """Bilinear lookup of a Liberty table (ns by pF) at an input slew and a load in s and F."""
    slews, loads = (np.asarray(table.get_array(index)[0], float) for index in ("index_1", "index_2"))
    values = np.asarray(table.get_array("values"), float)
    x, y = slew / NS, load / 1e-12
    if not (slews[0] * (1 - 1e-9) <= x <= slews[-1] * (1 + 1e-9) and loads[0] * (1 - 1e-9) <= y <= loads[-1] * (1 + 1e-9)):
        raise CompareError(f"slew {x:g} ns and load {y:g} pF lie outside the table")
    x, y = min(max(x, slews[0]), slews[-1]), min(max(y, loads[0]), loads[-1])
    i = min(int(np.searchsorted(slews, x, side="right")) - 1, len(slews) - 2)
    j = min(int(np.searchsorted(loads, y, side="right")) - 1, len(loads) - 2)
    u, v = (x - slews[i]) / (slews[i + 1] - slews[i]), (y - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def liberty_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"there is no library {path}")
    for cell in parse_liberty(path.read_text()).get_groups("cell"):
        if str(cell.args[0]).strip('"') == name:
            return cell
    raise CompareError(f"{path} has no cell {name}")


def only(groups, what):
    if len(groups) != 1:
        raise CompareError(f"{what}: {len(groups)} groups, not one")
    return groups[0]


def arc_groups(cell, arc):
    """The timing and internal_power groups of an arc without when."""
    output = only([pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == arc.output], f"pin {arc.output}")
    related = lambda group: str(group["related_pin"]).strip('"') == arc.related and group["when"] is None
    timing = only([group for group in output.get_groups("timing") if related(group)], f"timing of {arc.name}")
    power = only([group for group in output.get_groups("internal_power") if related(group)], f"internal_power of {arc.name}")
    return timing, power


def hand(pair_, corner, library_path):
    """Delay of both edges and energy per transition of the sc12t cell's one arc at a fan-out of four,
    from the gate oxide and extracted wiring of the load and the library's tables."""
    arcs = pair_.logic.arcs()
    if len(arcs) != 1:
        raise CompareError(f"the hand calculation takes a cell with one arc; {pair_.cell} has {len(arcs)}")
    arc, side = arcs[0], pair_.sides["sc12t"]
    cell = liberty_cell(library_path, side.name)
    timing, power = arc_groups(cell, arc)
    load = FANOUT * input_capacitance(side.netlist, side.name, arc.related)
    found = {"load": load, "delay": {}, "input_slew": {}}
    energies = []
    for source_edge, _, _ in windows():
        enter_edge, leave_edge = edges(arc, source_edge)
        slew = interpolate(only(timing.get_groups(f"{enter_edge}_transition"), "transition"), SOURCE_SLEW, load) * NS
        found["input_slew"][leave_edge] = slew
        found["delay"][leave_edge] = interpolate(only(timing.get_groups(f"cell_{leave_edge}"), "delay"), slew, load) * NS
        energies.append(interpolate(only(power.get_groups(f"{leave_edge}_power"), "power"), slew, load) * 1e-12)
    found["energy"] = sum(energies) / len(energies) + load * corner.vdd ** 2 / 2
    return found


def slower_edge(delays):
    """The output edge with the longer delay, or None where both are equal."""
    if delays["rise"] == delays["fall"]:
        return None
    return "rise" if delays["rise"] > delays["fall"] else "fall"


def hand_check(measured, calculated):
    """Rows of bench against hand, and what disagrees: each delay and the energy beyond its tolerance,
    or a slower edge that is not the same in both."""
    rows, failed = [], []
    figures_ = [(f"delay_{edge}_ps", measured.delay[edge] / PS, calculated["delay"][edge] / PS, HAND_DELAY_TOLERANCE)
                for edge in ("rise", "fall")]
    figures_.append(("energy_fJ", measured.energy / FJ, calculated["energy"] / FJ, HAND_ENERGY_TOLERANCE))
    for figure, bench, by_hand, tolerance in figures_:
        difference, within = agreement(bench, by_hand, tolerance)
        rows.append({"figure": figure, "bench": round(bench, 3), "hand": round(by_hand, 3),
                     "difference_pct": round(100 * difference, 1), "tolerance_pct": round(100 * tolerance)})
        if not within:
            failed.append(f"{figure} is {100 * difference:+.1f}% from the hand value")
    bench_edge, hand_edge = slower_edge(measured.delay), slower_edge(calculated["delay"])
    if bench_edge != hand_edge:
        failed.append(f"the slower output edge is {bench_edge} in the bench and {hand_edge} in the hand calculation")
    return rows, failed


def agreement(bench, calculated, tolerance):
    """Relative difference of the bench from the calculation, and whether it lies within the tolerance."""
    if not (calculated > 0 and bench > 0):
        raise CompareError(f"cannot compare {bench:g} with {calculated:g}")
    difference = bench / calculated - 1
    return difference, abs(difference) <= tolerance


# Results
def side_record(side, item):
    return {"cell": side.name, "area_um2": round(side.area, 4), "arc": item.arc,
            "delay_rise_ps": round(item.delay["rise"] / PS, 2), "delay_fall_ps": round(item.delay["fall"] / PS, 2),
            "delay_ps": round(item.mean_delay / PS, 2), "energy_fJ": round(item.energy / FJ, 3)}


def run_label():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git checkout"
    return f"python -m sc12t.compare on {datetime.date.today().isoformat()}, sources at {commit}"


def rebuilt_differences(committed, built, tolerance=REBUILT_TOLERANCE):
    """Figures of the committed results that the rebuilt ones miss or move by more than the tolerance."""
    found = []

    def walk(path, old, new):
        if isinstance(old, dict):
            if not isinstance(new, dict) or set(old) != set(new):
                found.append(f"{path}: keys differ")
                return
            for key in old:
                if key != "run":
                    walk(f"{path}.{key}", old[key], new[key])
        elif isinstance(old, list):
            if not isinstance(new, list) or len(old) != len(new):
                found.append(f"{path}: lengths differ")
                return
            for number, (a, b) in enumerate(zip(old, new)):
                walk(f"{path}[{number}]", a, b)
        elif isinstance(old, bool) or not isinstance(old, (int, float)):
            if old != new:
                found.append(f"{path}: {old!r} against {new!r}")
        elif isinstance(new, bool) or not isinstance(new, (int, float)) or not math.isfinite(new):
            found.append(f"{path}: {new!r} is no number")
        elif abs(new - old) > tolerance * max(abs(old), abs(new)):
            found.append(f"{path}: {old:g} against {new:g}")

    walk("results", committed, built)
    return found


def simulate(items, corner, runs, jobs):
    """Run the deck of every pair on a pool of workers, each in its own folder; return
    (measurements, wall seconds, CPU seconds) in the order of the pairs."""
    folders = queue.Queue()
    for number in range(jobs):
        folders.put(Path(runs) / f"worker{number}")

    def one(item):
        text, names = deck(item, corner)
        folder = folders.get()
        try:
            return ngspice.run(text, folder, f"cell_compare_{item.cell}", names)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, items))


def committed_differences(path, results):
    """rebuilt_differences against a committed results file, which must read as JSON."""
    try:
        old = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CompareError(f"{path} cannot be read: {error}") from None
    return rebuilt_differences(old, results)


def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines


def render(results):
    """The cell comparison section of doc/results.rst from the bench's results."""
    try:
        cells, corner, run = results["cells"], results["corner"], results["run"]
        rows = []
        for row in cells:
            own, kit = row["sc12t"], row["kit"]
            rows.append([row["cell"], kit["cell"].replace("sky130_fd_sc_hd__", ""),
                         f"{own['area_um2']:.2f}", f"{kit['area_um2']:.2f}",
                         f"{own['delay_ps']:.1f} ({own['arc']})", f"{kit['delay_ps']:.1f} ({kit['arc']})",
                         f"{own['energy_fJ']:.2f}", f"{kit['energy_fJ']:.2f}"])
        check = results["hand"]
        hand_rows = [[entry["figure"], f"{entry['bench']:.2f}", f"{entry['hand']:.2f}", f"{entry['difference_pct']:+.1f}",
                      f"{entry['tolerance_pct']}"] for entry in check["figures"]]
        fanout, slew = results["fanout"], results["source_slew_ns"]
    except (KeyError, TypeError) as error:
        raise CompareError(f"the results lack {error}") from None
    lines = [".. Generated by python -m sc12t.compare --render (make results) from doc/cell_compare.json. Do not edit.",
             "", "Results", "=======", "",
             "Cells beside the kit", "--------------------", "",
             f"The cell_compare bench simulates each extracted sc12t cell beside the extracted sky130_fd_sc_hd cell of the",
             f"same function at {corner}. A source ramp of {slew * 1000:g} ps (20% to 80%) drives a copy of the cell, which",
             f"drives the cell under test and {fanout - 1} more copies, and the cell under test drives {fanout} copies, so both",
             f"its input edge and its load are those of a fan-out of {fanout}. Every arc is simulated, and the row gives",
             "the slowest, by the mean of its rise and fall delays. The energy is what the cell's own supply gives per",
             "output transition on that arc, less leakage. Areas come from the LEF views. The figures are from",
             f"{run}.", "",
             *table(["cell", "kit cell", "area sc12t (um2)", "area kit (um2)", "FO4 delay sc12t (ps)", "FO4 delay kit (ps)",
                     "energy sc12t (fJ)", "energy kit (fJ)"], rows),
             "", "Hand calculation", "~~~~~~~~~~~~~~~~", "",
             f"The bench's own code also makes a hand calculation of {check['cell']}'s delays and energy at the same fan-out. The load is",
             f"{fanout} times the input capacitance, taken as the gate oxide capacitance of the input's devices (toxe",
             "4.148 nm and epsrox 3.9 of the kit's 1.8 V devices, times W L) plus the input's extracted wiring, which",
             f"gives {check['load_fF']:.2f} fF. The driver's output slew and then the cell's delay are looked up in the",
             "library's tables at that load, and the energy is CV\\ :sup:`2`/2 of the load plus the library's internal",
             "energy. The bench stops if a delay or the energy lies outside its tolerance, or if the slower output edge",
             "is not the same in both.", "",
             *table(["figure", "bench", "hand", "difference (%)", "tolerance (%)"], hand_rows), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sc12t.compare", description="Compare sc12t cells with their kit cells in ngspice")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--lib", default="build/lib", help="folder of the rebuilt libraries, for the hand calculation")
    parser.add_argument("--hand", default="inv_1", help="cell whose delays and energy also get a hand calculation")
    parser.add_argument("--runs", default="build/compare", help="folder of the workers' run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once, each on one thread")
    parser.add_argument("--out", default="build/compare/cell_compare.json")
    parser.add_argument("--against", help="committed results that the rebuilt ones must equal within 1%%")
    parser.add_argument("--render", help="results to render as RST, in place of a run")
    parser.add_argument("--rst", default="doc/results.rst", help="where --render writes")
    args = parser.parse_args(argv)

    # Render committed results
    if args.render:
        try:
            text = render(json.loads(Path(args.render).read_text()))
        except (OSError, json.JSONDecodeError, CompareError) as error:
            print(f"compare: error: {args.render}: {error}", file=sys.stderr)
            return 1
        Path(args.rst).write_text(text)
        print(f"compare: wrote {args.rst}", flush=True)
        return 0
    if not args.cells:
        parser.error("name the cells to compare")

    began = time.monotonic()
    try:
        corner = typical_corner()
        results = {"generated_by": "python -m sc12t.compare (make compare); do not edit", "run": run_label(),
                   "corner": corner.name, "fanout": FANOUT, "source_slew_ns": SOURCE_SLEW / NS, "cells": []}
        items = [pair(name, args.netlists, args.lef) for name in args.cells]
        runs = simulate(items, corner, args.runs, max(1, min(args.jobs, len(items))))
        cpu_total = 0.0
        for item, (values, wall, cpu) in zip(items, runs):
            name = item.cell
            cpu_total += cpu
            found = figures(item, corner, values)
            row = {"cell": name}
            for library, side in item.sides.items():
                row[library] = side_record(side, slowest(found[library]))
            results["cells"].append(row)
            print(f"compare: {name}: {row['sc12t']['delay_ps']} ps and {row['sc12t']['energy_fJ']} fJ against "
                  f"{row['kit']['delay_ps']} ps and {row['kit']['energy_fJ']} fJ, {wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)

            # Compare one cell's figures with the hand calculation
            if name == args.hand:
                calculated = hand(item, corner, Path(args.lib) / f"sc12t__{corner.name}.lib")
                rows, failed = hand_check(found["sc12t"][0], calculated)
                results["hand"] = {"cell": name, "arc": found["sc12t"][0].arc, "load_fF": round(calculated["load"] / FF, 3),
                                   "figures": rows}
                for entry in rows:
                    print(f"compare: {name} {entry['figure']}: bench {entry['bench']}, hand {entry['hand']} "
                          f"({entry['difference_pct']:+.1f}%, tolerance {entry['tolerance_pct']}%)", flush=True)
                if failed:
                    raise CompareError(f"{name}: the bench and the hand calculation differ: {'; '.join(failed)}")
        if args.hand in args.cells and "hand" not in results:
            raise CompareError(f"no hand calculation of {args.hand}")

        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(results, indent=1) + "\n")
        print(f"compare: wrote {out}", flush=True)

        # Hold the committed results to the rebuilt ones
        if args.against:
            committed = Path(args.against)
            differences = committed_differences(committed, results)
            for line in differences:
                print(f"compare: {committed} differs: {line}", flush=True)
            if differences:
                raise CompareError(f"{committed} differs from the rebuilt results in {len(differences)} figures; "
                                   f"run `make results` and commit it")
    except (CompareError, config.ConfigError, ngspice.SimulationError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    print(f"compare: {len(args.cells)} decks, {cpu_total:.1f} s of ngspice CPU ({cpu_total / 60:.2f} core-minutes), "
          f"{time.monotonic() - began:.1f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
