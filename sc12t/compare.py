# Cell comparison bench

import argparse
import copy
import datetime
import functools
import json
import math
import os
import queue
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from sc12t.charz import config, ngspice, razor, sequential
from sc12t.charz.deck import model_library
from sc12t.charz.liberty import LibertyError, lef_area
from sc12t.charz.logic import CellLogic

ROOT = config.ROOT
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
KIT_PREFIX = "sky130_fd_sc_hd__"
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

# Latches and flip-flops: a clock edge stores 0, D rises, a rising clock edge takes Q high, D falls and
# a rising clock edge takes Q low. Each event has a window of its own; those of the clock are measured.
EVENTS = ("clock", "clock", "data", "clock", "clock", "data", "clock", "clock")
HELD = (0, 0, 0, 1, 1, 1, 0, 0)
CLOCK_TO_Q = {"rise": 3, "fall": 6}
CLOCK_WINDOWS = (3, 4, 6, 7)

# Razor register: CLK, D and Q are measured as a flip-flop's. CLKD rises once, halfway through the second
# window, so the shadow latch holds 0 through the measured edges and ERR follows Q. RESTORE stays low.
REGISTER_PINS = ("CLK", "D", "Q")
SHADOW_CLOSES = 1.5

# Agreement of a latch's or a flip-flop's figures with the library's tables. The setup tables hold only
# the two ends of the constraint slews (0.01 and 1.5 ns), so a lookup at the source slew draws a straight
# line across a curve and comes out some 20% high; the setup tolerance allows for that. The two edges of a
# figure must be in the same order in both where the library's differ by more than the edge margin.
LIBRARY_DELAY_TOLERANCE = 0.05
LIBRARY_SETUP_TOLERANCE = 0.30
LIBRARY_ENERGY_TOLERANCE = 0.10
EDGE_MARGIN = 0.05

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
    parts: list = None               # the kit cells of a composite
    text: str = None                 # a composite's netlist, which the bench writes


@dataclass
class Pair:
    cell: str
    logic: CellLogic                 # None for a latch or a flip-flop
    sides: dict                      # library: Side
    storage: dict = None             # library: SeqCell of a latch or a flip-flop, or a Razor register's main flip-flop
    registers: dict = None           # library: RazorCell of a Razor register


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


@dataclass
class Clocked:
    """One side of a latch or a flip-flop: clock-to-Q by Q edge and setup by D edge in s, energy per clock edge in J."""
    clock_to_q: dict = field(default_factory=dict)
    setup: dict = field(default_factory=dict)
    energy: float = 0.0

    @property
    def mean_clock_to_q(self):
        return (self.clock_to_q["rise"] + self.clock_to_q["fall"]) / 2

    @property
    def setup_edge(self):
        """The D edge with the larger setup; rise where both are equal."""
        return "fall" if self.setup["fall"] > self.setup["rise"] else "rise"


# Cells and their kit cells
def kit_area(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    try:
        return lef_area(Path(root) / KIT_LEF, name)
    except LibertyError as error:
        raise CompareError(str(error)) from None


def pair(name, netlists, lefs, library=config.LIBRARY, schematics=config.ROOT / "cells", written=Path("build/compare")):
    """The sc12t cell and its nearest kit cell, with the same signal pins."""
    try:
        own = config.cell(name, Path(netlists) / f"{name}.spice", library)
        if isinstance(own, razor.RazorCell):
            return register_pair(own, netlists, lefs, library, schematics, written)
        if own.role != "logic" and not isinstance(own, sequential.SeqCell):
            raise CompareError(f"{name} has role {own.role}; the bench compares cells with logic, latches, flip-flops "
                               "and Razor registers")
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
    if isinstance(own, sequential.SeqCell):
        storage = {"sc12t": own, "kit": sequential.SeqCell(kit, own.role, kit_ports, own.clock, own.data, own.output, own.drive)}
        return Pair(name, None, sides, storage)
    return Pair(name, own.logic, sides)


def schematic_instances(path, name):
    """(instance, nets, subcircuit) of each instance of a CDL subcircuit. A device line has no kit cell, so it
    stops the bench."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"there is no schematic {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.subckt[ \t]+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends\b", text, re.S | re.M | re.I)
    if not body:
        raise CompareError(f"{path} has no .SUBCKT {name}")
    found = []
    for line in body[1].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue

        # Take the subcircuit after a CDL separator, or else the last word
        if words[0][0] not in "xX" or len(words) < 3 or ("/" in words and words.index("/") != len(words) - 2):
            raise CompareError(f"{path}: {line.strip()!r} is no subcircuit instance, so it has no kit cell")
        found.append((words[0], [word for word in words[1:-1] if word != "/"], words[-1]))
    if not found:
        raise CompareError(f"{path}: {name} holds no subcircuit instances")
    return found


def register_pair(own, netlists, lefs, library, schematics, written):
    """The Razor register beside the same schematic on the kit's cells: each leaf cell of its CDL becomes the leaf's
    kit cell, wired pin by pin, in a subcircuit that the bench writes."""
    name, composite = own.name, f"kit_{own.name}"
    cdl = Path(schematics) / f"{name}.cdl"
    if not cdl.is_file():
        raise CompareError(f"there is no schematic {cdl}")
    try:
        entries = config.read_toml(library)
        ports = config.subckt_ports(cdl, name)
        area = lef_area(Path(lefs) / f"{name}.lef", name)
    except (config.ConfigError, LibertyError) as error:
        raise CompareError(str(error)) from None
    if sorted(ports) != sorted(own.ports):
        raise CompareError(f"{cdl} gives {name} ports {' '.join(ports)} and its netlist {' '.join(own.ports)}")

    # Replace each leaf cell by its kit cell
    lines, parts = [], []
    for instance, nets, leaf in schematic_instances(cdl, name):
        entry = entries.get(leaf)
        kit = entry.get("kit") if isinstance(entry, dict) else None
        if not kit:
            raise CompareError(f"{library} names no kit cell for {leaf}, instance {instance} of {name}")
        try:
            leaf_ports = config.subckt_ports(Path(schematics) / f"{leaf}.cdl", leaf)
            kit_ports = config.subckt_ports(Path(netlists) / f"{kit}.spice", kit)
        except config.ConfigError as error:
            raise CompareError(str(error)) from None
        if len(nets) != len(leaf_ports):
            raise CompareError(f"{cdl}: instance {instance} joins {len(nets)} nets to the {len(leaf_ports)} pins of {leaf}")
        if sorted(leaf_ports) != sorted(kit_ports):
            raise CompareError(f"{leaf} has ports {' '.join(leaf_ports)} and {kit} has {' '.join(kit_ports)}")
        joined = dict(zip(leaf_ports, nets))
        lines.append(f"{instance} {' '.join(joined[pin] for pin in kit_ports)} {kit}")
        parts.append(kit)
    text = "\n".join([f"* {composite}: the schematic of {name} on the kit's cells, written by python -m sc12t.compare",
                      *(f".include {(Path(netlists) / f'{kit}.spice').resolve()}" for kit in dict.fromkeys(parts)),
                      f".subckt {composite} {' '.join(ports)}", *lines, f".ends {composite}"]) + "\n"

    sides = {"sc12t": Side("sc12t", name, own.ports, Path(netlists) / f"{name}.spice", area),
             "kit": Side("kit", composite, ports, Path(written) / f"{composite}.spice", sum(kit_area(kit) for kit in parts),
                         parts, text)}
    storage = {library: sequential.SeqCell(side.name, "flip-flop", side.ports, *REGISTER_PINS, own.drive)
               for library, side in sides.items()}
    return Pair(name, None, sides, storage, {"sc12t": own, "kit": razor.RazorCell(composite, ports, own.drive)})


def write_composites(items):
    """Write the netlist of each composite side."""
    for item in items:
        for side in item.sides.values():
            if side.text is not None:
                side.netlist.parent.mkdir(parents=True, exist_ok=True)
                side.netlist.write_text(side.text)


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


# Latches and flip-flops
def clocked_windows():
    """(event, start, end) of each window of a latch's or a flip-flop's deck."""
    return [(event, START + number * EDGE_TIME, START + (number + 1) * EDGE_TIME) for number, event in enumerate(EVENTS)]


def toggled(starts, ramp, vdd):
    """PWL points of a source that starts at 0 V and ramps to the other rail at each start."""
    points, level = [(0.0, 0.0)], 0.0
    for start in starts:
        points += [(start, level), (start + ramp, vdd - level)]
        level = vdd - level
    return " ".join(f"{time:.6g} {volts:g}" for time, volts in points)


def storage_deck(pair_, corner):
    """The bench deck of a latch or a flip-flop beside its kit cell, and the names of its measurements.

    Both cells take the same clock and D, straight ramps of the source slew. Each Q drives the D pins of
    FANOUT copies of its own cell, whose clocks are held low. A Razor register's CLKD and each load's rise once
    to close the shadow latches, and its ERR is measured at each window's end."""
    vdd, half = corner.vdd, corner.vdd / 2
    ramp = SOURCE_SLEW / 0.6
    windows_ = clocked_windows()
    lines = [f"* cell_compare: {pair_.cell} beside {pair_.sides['kit'].name} at {corner.name}",
             model_library(corner),
             *(f".include {side.netlist.resolve()}" for side in pair_.sides.values()),
             f".temp {corner.temp:g}",
             ".option klu method=gear reltol=1e-4",
             "vlo lo 0 0", f"vaux aux 0 {vdd:g}"]
    for event in ("clock", "data"):
        lines.append(f"v{event} {event} 0 pwl({toggled([begin for kind, begin, _ in windows_ if kind == event], ramp, vdd)})")
    if pair_.registers:
        lines.append(f"vdelayed delayed 0 pwl({toggled([START + SHADOW_CLOSES * EDGE_TIME], ramp, vdd)})")
    names = []
    for library, side in pair_.sides.items():
        cell, supply, output = pair_.storage[library], f"p_{library}", f"q_{library}"
        held = {"CLKD": "delayed", "RESTORE": "lo"} if pair_.registers else {}
        nets = {"VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0", cell.clock: "clock", cell.data: "data",
                cell.output: output, **held, "ERR": f"err_{library}"}
        lines += [f"* {side.name}", f"xdut_{library} {' '.join(nets[port] for port in side.ports)} {side.name}"]
        for number in range(FANOUT):
            nets = {"VPWR": "aux", "VPB": "aux", "VGND": "0", "VNB": "0", cell.clock: "lo", cell.data: output,
                    cell.output: f"{library}_q{number}", **held, "ERR": f"{library}_err{number}"}
            lines.append(f"xload_{library}_{number} {' '.join(nets[port] for port in side.ports)} {side.name}")
        lines.append(f"vp_{library} {supply} 0 {vdd:g}")

        # Measure clock-to-Q, where Q is left at each window's end, and the supply's charge in the clock's windows
        for edge, number in CLOCK_TO_Q.items():
            begin = windows_[number][1]
            lines.append(f".meas tran d_{library}_{edge} trig v(clock) val={half:g} rise=1 td={begin:.6g}"
                         f" targ v({output}) val={half:g} {edge}=1 td={begin:.6g}")
            names.append(f"d_{library}_{edge}")
        for number, (_, begin, finish) in enumerate(windows_):
            lines.append(f".meas tran v_{library}_{number} find v({output}) at={finish:.6g}")
            names.append(f"v_{library}_{number}")
            if pair_.registers:
                lines.append(f".meas tran e_{library}_{number} find v(err_{library}) at={finish:.6g}")
                names.append(f"e_{library}_{number}")
            if number in CLOCK_WINDOWS:
                lines += [f".meas tran q_{library}_{number} integ i(vp_{library}) from={begin:.6g} to={finish:.6g}",
                          f".meas tran i_{library}_{number} find i(vp_{library}) at={finish:.6g}"]
                names += [f"q_{library}_{number}", f"i_{library}_{number}"]
    end = windows_[-1][2]
    lines += [".control", f"tran {MAX_STEP / 2:.4g} {end + 0.01 * NS:.6g} 0 {MAX_STEP:.4g}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def setup_session(cell, corner, netlist, settings):
    """The library's setup search for one cell at one clock slew and one data slew, both the source slew; for a
    Razor register, that of D to CLK with RESTORE low."""
    settings = copy.deepcopy(settings)
    settings["tables"]["slews"] = [SOURCE_SLEW / NS]
    settings["constraints"]["slews"] = [0]
    if isinstance(cell, razor.RazorCell):
        return razor.RazorSession(cell, corner, settings, Path(netlist), "setup_clk")
    return sequential.ConstraintSession(cell, corner, settings, Path(netlist), "setup")


def setup_limits(session, limits):
    """{D edge: setup in s} of a setup session's limits."""
    if len(limits) != len(session.copies):
        raise CompareError(f"{session.cell.name}: the setup session gives {len(limits)} limits for {len(session.copies)} copies")
    edges = [copy_.edge for copy_ in session.copies]
    if sorted(edges) != sorted(sequential.EDGES):
        raise CompareError(f"{session.cell.name}: the setup session has copies of D edges {', '.join(edges)}, not one rise and one fall")
    return dict(zip(edges, limits))


def storage_figures(pair_, corner, values, setups):
    """{library: Clocked} from the deck's measurements and each side's setups; a Q that ends a window away
    from its rail, a Razor register's ERR that does not follow Q, a delay of zero or less or an energy per
    clock edge below zero stops the bench."""
    found = {}
    windows_ = clocked_windows()
    for library, side in pair_.sides.items():
        item = Clocked(setup=dict(setups[library]))
        try:
            for number, (event, _, _) in enumerate(windows_):
                volts, rail = values[f"v_{library}_{number}"], HELD[number] * corner.vdd
                if abs(volts - rail) > SETTLED_SHARE * corner.vdd:
                    raise CompareError(f"{side.name}: Q ends window {number} ({event}) at {volts:.4g} V, not {rail:g} V")
                if pair_.registers and abs(values[f"e_{library}_{number}"] - rail) > SETTLED_SHARE * corner.vdd:
                    raise CompareError(f"{side.name}: ERR ends window {number} ({event}) at {values[f'e_{library}_{number}']:.4g} V, "
                                       f"not {rail:g} V, so the shadow latch does not hold 0")
            for edge in CLOCK_TO_Q:
                item.clock_to_q[edge] = values[f"d_{library}_{edge}"]
                if item.clock_to_q[edge] <= 0:
                    raise CompareError(f"{side.name}: the clock-to-Q {edge} delay is {item.clock_to_q[edge]:g} s")
            given = [corner.vdd * (-values[f"q_{library}_{number}"] + values[f"i_{library}_{number}"]
                                   * (windows_[number][2] - windows_[number][1])) for number in CLOCK_WINDOWS]
        except KeyError as missing:
            raise CompareError(f"{side.name}: no measurement {missing.args[0]}") from None
        item.energy = sum(given) / len(given)
        if item.energy <= 0:
            raise CompareError(f"{side.name}: the energy per clock edge is {item.energy:g} J")
        found[library] = item
    return found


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


def lookup(table, *point):
    """Linear lookup of a Liberty table of one or two indexes at a point in the table's own units."""
    try:
        indexes = [np.asarray(table.get_array(f"index_{number + 1}")[0], float) for number in range(len(point))]
        values = np.asarray(table.get_array("values"), float).reshape([len(index) for index in indexes])
    except (TypeError, ValueError, IndexError, AttributeError):
        raise CompareError(f"a {table.group_name} table has indexes and values that do not fit") from None
    weights = []
    for index, at in zip(indexes, point):
        if len(index) < 2 or not index[0] * (1 - 1e-9) <= at <= index[-1] * (1 + 1e-9):
            raise CompareError(f"{' and '.join(f'{value:g}' for value in point)} lie outside the {table.group_name} table")
        at = min(max(at, index[0]), index[-1])
        low = min(int(np.searchsorted(index, at, side="right")) - 1, len(index) - 2)
        weights.append((low, (at - index[low]) / (index[low + 1] - index[low])))
    total = 0.0
    for corner in np.ndindex(*(2,) * len(point)):
        share = 1.0
        for (low, u), upper in zip(weights, corner):
            share *= u if upper else 1 - u
        total += share * values[tuple(low + upper for (low, _), upper in zip(weights, corner))]
    return float(total)


def interpolate(table, slew, load):
    """Bilinear lookup of a Liberty table (ns by pF) at an input slew and a load in s and F."""
    return lookup(table, slew / NS, load / 1e-12)


def liberty_cell(path, name):
    """A cell of a library in ns and pF."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"there is no library {path}")
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise CompareError(f"{path} does not parse as Liberty: {' '.join(str(error).split())}") from None
    load = library["capacitive_load_unit"]
    if str(library["time_unit"]).strip('"') != "1ns" or not load or [str(value).lower() for value in load] != ["1", "pf"]:
        raise CompareError(f"{path} is not in ns and pF")
    for cell in library.get_groups("cell"):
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


def pin_group(cell, name):
    return only([pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name], f"pin {name}")


def timing_of(pin, related, kind):
    """The one timing group of a pin with this related pin and timing type."""
    return only([group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == related
                 and str(group["timing_type"]).strip('"') == kind], f"{kind} timing of {pin.args[0]} to {related}")


def attribute(group, key):
    try:
        return float(group[key])
    except (TypeError, ValueError):
        raise CompareError(f"{group.group_name} {group.args[0]} has no number {key}") from None


def library_figures(pair_, corner, library_path):
    """Clock-to-Q, setup and energy per clock edge of the sc12t side of a latch or a flip-flop, from the
    library's tables at the source slew and a load of FANOUT times the D pin's capacitance of each edge."""
    cell, side = pair_.storage["sc12t"], pair_.sides["sc12t"]
    group = liberty_cell(library_path, side.name)
    output, data, clock = (pin_group(group, name) for name in (cell.output, cell.data, cell.clock))
    timing = timing_of(output, cell.clock, "rising_edge")
    setup = timing_of(data, cell.clock, "setup_falling" if cell.latch else "setup_rising")
    power = only([entry for entry in output.get_groups("internal_power") if str(entry["related_pin"]).strip('"') == cell.clock],
                 f"internal_power of {cell.output} to {cell.clock}")
    quiet = only([entry for entry in clock.get_groups("internal_power") if entry["when"] is None],
                 f"internal_power of {cell.clock} without when")

    def table(parent, kind):
        return only(parent.get_groups(kind), f"{kind} of {parent.group_name}")

    load = {edge: FANOUT * attribute(data, f"{edge}_capacitance") * 1e-12 for edge in sequential.EDGES}
    found = {"load": load, "clock_to_q": {}, "setup": {}}
    try:
        energy = load["rise"] * corner.vdd ** 2 + 2 * lookup(table(quiet, "fall_power"), SOURCE_SLEW / NS) * 1e-12
        for edge in sequential.EDGES:
            found["clock_to_q"][edge] = interpolate(table(timing, f"cell_{edge}"), SOURCE_SLEW, load[edge]) * NS
            found["setup"][edge] = lookup(table(setup, f"{edge}_constraint"), SOURCE_SLEW / NS, SOURCE_SLEW / NS) * NS
            energy += interpolate(table(power, f"{edge}_power"), SOURCE_SLEW, load[edge]) * 1e-12
    except CompareError as error:
        raise CompareError(f"{side.name} in {library_path}: {error}") from None
    found["energy"] = energy / len(CLOCK_WINDOWS)
    return found


def library_check(measured, expected):
    """Rows of bench against library for the sc12t side of a latch or a flip-flop, and what disagrees: each
    figure beyond its tolerance, or a slower Q edge or a larger setup edge that is not the same in both
    where the library's two edges lie more than the edge margin apart."""
    rows, failed = [], []
    figures_ = [(f"clock_to_q_{edge}_ps", measured.clock_to_q[edge] / PS, expected["clock_to_q"][edge] / PS,
                 LIBRARY_DELAY_TOLERANCE) for edge in sequential.EDGES]
    figures_ += [(f"setup_{edge}_ps", measured.setup[edge] / PS, expected["setup"][edge] / PS, LIBRARY_SETUP_TOLERANCE)
                 for edge in sequential.EDGES]
    figures_.append(("energy_per_edge_fJ", measured.energy / FJ, expected["energy"] / FJ, LIBRARY_ENERGY_TOLERANCE))
    for figure, bench, library, tolerance in figures_:
        difference, within = agreement(bench, library, tolerance)
        rows.append({"figure": figure, "bench": round(bench, 3), "library": round(library, 3),
                     "difference_pct": round(100 * difference, 1), "tolerance_pct": round(100 * tolerance)})
        if not within:
            failed.append(f"{figure} is {100 * difference:+.1f}% from the library")
    for what, bench, library in (("slower Q edge", measured.clock_to_q, expected["clock_to_q"]),
                                 ("D edge with the larger setup", measured.setup, expected["setup"])):
        apart = abs(library["rise"] - library["fall"]) > EDGE_MARGIN * max(abs(library["rise"]), abs(library["fall"]))
        if apart and slower_edge(bench) != slower_edge(library):
            failed.append(f"the {what} is {slower_edge(bench)} in the bench and {slower_edge(library)} in the library")
    return rows, failed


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


def storage_record(side, item):
    record = {"cell": side.name, "area_um2": round(side.area, 4),
              "clock_to_q_rise_ps": round(item.clock_to_q["rise"] / PS, 2), "clock_to_q_fall_ps": round(item.clock_to_q["fall"] / PS, 2),
              "clock_to_q_ps": round(item.mean_clock_to_q / PS, 2),
              "setup_rise_ps": round(item.setup["rise"] / PS, 2), "setup_fall_ps": round(item.setup["fall"] / PS, 2),
              "setup_ps": round(item.setup[item.setup_edge] / PS, 2), "setup_edge": item.setup_edge,
              "energy_per_edge_fJ": round(item.energy / FJ, 3)}
    if side.parts:
        record["parts"] = list(side.parts)
    return record


def storage_row(item, corner, outcomes, library_path, storage):
    """Add the row of a latch or a flip-flop and its check against the library to the results, and stop
    the bench where the check fails."""
    (values, _, _), *searches = outcomes
    setups = {library: limits for library, (limits, _, _) in zip(item.storage, searches)}
    found = storage_figures(item, corner, values, setups)
    own = item.storage["sc12t"]
    row = {"cell": item.cell, "role": (item.registers or item.storage)["sc12t"].role, "clock": own.clock}
    for library, side in item.sides.items():
        row[library] = storage_record(side, found[library])
    storage["cells"].append(row)
    print(f"compare: {item.cell}: clock-to-Q {row['sc12t']['clock_to_q_ps']} ps, setup {row['sc12t']['setup_ps']} ps, "
          f"{row['sc12t']['energy_per_edge_fJ']} fJ per clock edge against {row['kit']['clock_to_q_ps']} ps, "
          f"{row['kit']['setup_ps']} ps and {row['kit']['energy_per_edge_fJ']} fJ, "
          f"{sum(outcome[2] for outcome in outcomes):.1f} s CPU in {len(outcomes)} runs", flush=True)

    # Compare the sc12t side with the library's tables
    expected = library_figures(item, corner, library_path)
    rows, failed = library_check(found["sc12t"], expected)
    storage["library"].append({"cell": item.cell, "load_rise_fF": round(expected["load"]["rise"] / FF, 3),
                               "load_fall_fF": round(expected["load"]["fall"] / FF, 3), "figures": rows})
    for entry in rows:
        print(f"compare: {item.cell} {entry['figure']}: bench {entry['bench']}, library {entry['library']} "
              f"({entry['difference_pct']:+.1f}%, tolerance {entry['tolerance_pct']}%)", flush=True)
    if failed:
        raise CompareError(f"{item.cell}: the bench and the library differ: {'; '.join(failed)}")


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
            if not isinstance(new, dict):
                found.append(f"{path}: {new!r} holds no figures")
                return
            found.extend(f"{path}.{key}: not in the rebuilt results" for key in old if key not in new)
            found.extend(f"{path}.{key}: not in the committed results" for key in new if key not in old)
            for key in old:
                if key != "run" and key in new:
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


def runs_of(item, corner, settings):
    """The simulations of one pair, each a function of its run folder: the bench deck, and for a latch or a
    flip-flop also the setup search of each side."""
    if item.storage is None:
        text, names = deck(item, corner)
    else:
        text, names = storage_deck(item, corner)
    found = [functools.partial(bench_run, text, f"cell_compare_{item.cell}", names)]
    for library, cell in (item.registers or item.storage or {}).items():
        found.append(functools.partial(setup_run, setup_session(cell, corner, item.sides[library].netlist, settings)))
    return found


def bench_run(text, stem, names, folder):
    return ngspice.run(text, folder, stem, names)


def setup_run(session, folder):
    limits, wall, cpu = session.run(folder)
    return setup_limits(session, limits), wall, cpu


def simulate(runs_, folder, jobs):
    """Run every simulation on a pool of workers, each in its own folder; return (result, wall seconds,
    CPU seconds) of each in order."""
    folders = queue.Queue()
    for number in range(jobs):
        folders.put(Path(folder) / f"worker{number}")

    def one(run):
        taken = folders.get()
        try:
            return run(taken)
        finally:
            folders.put(taken)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, runs_))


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
    if "storage" in results:
        lines += render_storage(results)
    return "\n".join(lines)


def render_storage(results):
    """The latch and flip-flop section of doc/results.rst."""
    try:
        storage, corner, fanout = results["storage"], results["corner"], results["fanout"]
        slew = storage["clock_slew_ns"] * 1000
        rows, check_rows = [], []
        for row in storage["cells"]:
            own, kit = row["sc12t"], row["kit"]
            rows.append([row["cell"], kit_cells(kit),
                         f"{own['area_um2']:.2f}", f"{kit['area_um2']:.2f}",
                         f"{own['clock_to_q_ps']:.1f}", f"{kit['clock_to_q_ps']:.1f}",
                         f"{own['setup_ps']:.1f} (D {own['setup_edge']})", f"{kit['setup_ps']:.1f} (D {kit['setup_edge']})",
                         f"{own['energy_per_edge_fJ']:.2f}", f"{kit['energy_per_edge_fJ']:.2f}"])
        for check in storage["library"]:
            check_rows += [[check["cell"], entry["figure"], f"{entry['bench']:.2f}", f"{entry['library']:.2f}",
                            f"{entry['difference_pct']:+.1f}", f"{entry['tolerance_pct']}"] for entry in check["figures"]]
        text = (f"The bench also sets each sc12t latch and flip-flop beside its kit cell at {corner}. The clock and D of "
                f"both cells are straight ramps of {slew:g} ps (20% to 80%), and each Q drives the D pins of {fanout} "
                "copies of its own cell, whose clocks are held low. A first clock edge stores 0, and D rises. The next "
                "rising clock edge (for a latch, GATE opening) takes Q high, D falls, and a third rising edge takes Q low. "
                "The clock-to-Q delay is the mean of the Q rise and the Q fall delay, from 50% of the clock to 50% of Q. "
                "The energy per clock edge is the mean, over these two rising edges and the two falling edges after them, "
                f"of what the cell's own supply gives in each edge's {storage['window_ns']:g} ns window, less leakage, so it "
                "includes the charge of the load. Areas come from the LEF views.")
        setup = ("The setup is found as the library finds it. The D edge is moved toward the closing clock edge (CLK "
                 f"rising, GATE falling) by bisection in {storage['steps']} halvings, and a point passes where Q takes the "
                 f"new value with a delay at most {storage['pushout_pct']:g}% longer than in a reference whose D settled "
                 f"long before. The clock and D slews are {slew:g} ps, and Q is loaded by "
                 f"{storage['setup_load_per_drive_fF']:g} fF for each unit of drive, the first load of the library's "
                 "tables. The row gives the larger of the D-rise and the D-fall setup, and its edge.")
        check = (f"The bench's own code also looks up the sc12t side of each row in the library's tables at the same "
                 f"slews. The load of each Q edge is {fanout} times the D pin's rise or fall capacitance. The energy per "
                 "clock edge is the internal energy of the Q rise and the Q fall, the CV\\ :sup:`2` that the load takes "
                 "from the supply when Q rises, and twice the internal energy of a falling clock edge, over four edges. "
                 "The setup tables hold only the two ends of the constraint slews, so a lookup between them is a "
                 "straight line across a curve, and the setup has the widest tolerance. The bench stops if a figure lies "
                 "outside its tolerance, or if the slower Q edge or the D edge with the larger setup is not the same in "
                 f"both where the library's two edges lie more than {storage['edge_margin_pct']:g}% apart.")
        registers = [row for row in storage["cells"] if row["role"] == "razor"]
        register = [register_text(row, fanout) for row in registers]
    except (KeyError, TypeError) as error:
        raise CompareError(f"the results lack {error}") from None
    return ["Latches and flip-flops beside the kit", "-------------------------------------", "",
            *wrapped(text), "", *wrapped(setup), "", *(line for paragraph in register for line in (*wrapped(paragraph), "")),
            *table(["cell", "kit cell", "area sc12t (um2)", "area kit (um2)", "clock-to-Q sc12t (ps)", "clock-to-Q kit (ps)",
                    "setup sc12t (ps)", "setup kit (ps)", "energy per clock edge sc12t (fJ)",
                    "energy per clock edge kit (fJ)"], rows),
            "", "Check against the library", "~~~~~~~~~~~~~~~~~~~~~~~~~", "", *wrapped(check), "",
            *table(["cell", "figure", "bench", "library", "difference (%)", "tolerance (%)"], check_rows), ""]


def kit_cells(record):
    """The kit cell of a row, or the kit cells of a composite joined by plus signs, without the kit's prefix."""
    parts = record.get("parts") or [record["cell"]]
    if not isinstance(parts, list) or not all(isinstance(part, str) for part in parts):
        raise CompareError(f"the parts of {record['cell']} are no list of cell names")
    return " + ".join(part.replace(KIT_PREFIX, "") for part in parts)


def register_text(row, fanout):
    """The paragraph of a Razor register's row in doc/results.rst."""
    kit = row["kit"]
    if not kit.get("parts"):
        raise CompareError(f"the kit side of {row['cell']} names no parts")
    *others, last = kit_cells(kit).split(" + ")
    return (f"The Razor register {row['cell']} is set beside its own schematic built from the kit's cells "
            f"{', '.join(others)}{' and ' if others else ''}{last}, each in place of the sc12t leaf cell of the same function, and the "
            "kit's area is the sum of theirs. Both registers take CLK and D as a flip-flop does, with RESTORE low. CLKD "
            "rises once, halfway through the second window, so the shadow latch holds 0 through the measured edges and "
            "ERR follows Q. The energy per clock edge therefore includes the comparator's output but not the clocking "
            f"of the shadow latch. Each of the {fanout} loads is a copy of the same register whose CLK is held low and "
            "whose CLKD is the register's. The setup is that of D to the rising edge of CLK with RESTORE low, found by "
            "the library's search for the register.")


def wrapped(text):
    """Lines of RST text, where an escaped space holds its two words on one line."""
    lines = textwrap.wrap(text.replace("\\ ", "\\\0"), 110, break_long_words=False, break_on_hyphens=False)
    return [line.replace("\\\0", "\\ ") for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sc12t.compare", description="Compare sc12t cells with their kit cells in ngspice")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--schematics", default="cells",
                        help="folder of the CDL schematics, from which a Razor register's kit composite is built")
    parser.add_argument("--lib", default="build/lib",
                        help="folder of the rebuilt libraries, for the hand calculation and the check of latches and flip-flops")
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
        items = [pair(name, args.netlists, args.lef, schematics=args.schematics, written=args.runs) for name in args.cells]
        write_composites(items)
        settings = config.settings()
        planned = [runs_of(item, corner, settings) for item in items]
        done = iter(simulate([run for runs_ in planned for run in runs_], args.runs,
                             max(1, min(args.jobs, sum(len(runs_) for runs_ in planned)))))
        if any(item.storage for item in items):
            results["storage"] = {"clock_slew_ns": SOURCE_SLEW / NS, "data_slew_ns": SOURCE_SLEW / NS,
                                  "window_ns": EDGE_TIME / NS, "pushout_pct": settings["constraints"]["pushout_pct"],
                                  "steps": settings["constraints"]["steps"],
                                  "setup_load_per_drive_fF": round(settings["tables"]["loads_per_drive"][0] * 1e3, 4),
                                  "edge_margin_pct": round(100 * EDGE_MARGIN),
                                  "cells": [], "library": []}
        cpu_total = 0.0
        for item, runs_ in zip(items, planned):
            name = item.cell
            outcomes = [next(done) for _ in runs_]
            wall, cpu = max(outcome[1] for outcome in outcomes), sum(outcome[2] for outcome in outcomes)
            cpu_total += cpu
            if item.storage:
                storage_row(item, corner, outcomes, Path(args.lib) / f"sc12t__{corner.name}.lib", results["storage"])
                continue
            values = outcomes[0][0]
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
    except (CompareError, config.ConfigError, ngspice.SimulationError, sequential.SequentialError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    print(f"compare: {len(args.cells)} cells, {cpu_total:.1f} s of ngspice CPU ({cpu_total / 60:.2f} core-minutes), "
          f"{time.monotonic() - began:.1f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
