# Deck of clocked edges for latches and flip-flops

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sc12t.charz.deck import NS, PF, model_library, supply_measures
from sc12t.charz.results import window_energy
from sc12t.charz.sequential import EDGES, SequentialError, data_points, ramp

# Each copy makes one event at each of these places, or none. Places 3 and 6 are measured, and get
# the whole settle time; the others only condition the copy and get the idle time.
PLACES = 7
MEASURED = (3, 6)


def inner_nets(netlist, name):
    """The nets of a subcircuit that are not its ports, in the order they first appear."""
    path = Path(netlist)
    if not path.is_file():
        raise SequentialError(f"there is no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.subckt[ \t]+{re.escape(name)}[ \t]+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise SequentialError(f"{path} has no .subckt {name}")
    ports = set(body[1].split())
    found = []
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].upper()
        if kind in "XM":
            # Terminals run up to the model name, the last word before the first parameter
            plain = [word for word in words[1:] if "=" not in word]
            terminals = plain[:-1]
        elif kind in "CRL":
            terminals = words[1:3]
        else:
            raise SequentialError(f"{path}: {name} has a device line that the leakage deck can't read: {line.strip()}")
        found += [net for net in terminals if net not in ports and net not in found and net != "0"]
    return found


@dataclass
class Copy:
    number: int
    kind: str            # clock, data (a latch's D to Q), quiet or leakage
    levels: dict         # the input levels at the start
    events: list         # for each place, None or the input that moves there
    slews: dict          # input: slew index
    load: int = 0
    related: str = ""    # the input whose slew is the table's first index
    stored: int = None   # leakage: the stored value that the operating point is steered to
    names: list = field(default_factory=list)


class SequentialDeck:
    def __init__(self, cell, corner, settings, netlist):
        self.cell, self.corner, self.settings, self.netlist = cell, corner, settings, netlist
        tables, transient = settings["tables"], settings["transient"]
        self.slews = [value * NS for value in tables["slews"]]
        self.loads = [value * PF * cell.drive for value in tables["loads_per_drive"]]
        thresholds = settings["thresholds"]
        self.lower, self.middle, self.upper = (thresholds[key] / 100 for key in ("slew_lower", "delay", "slew_upper"))
        self.longest = max(ramp(slew, settings) for slew in self.slews)
        self.start = transient["start"] * NS
        self.lengths = [self.longest + (transient["settle"] if place in MEASURED else settings["sequential"]["idle"]) * NS
                        for place in range(PLACES)]
        self.begins = [self.start + sum(self.lengths[:place]) for place in range(PLACES)]
        self.end = self.start + sum(self.lengths)
        self.copies = []
        self.nets = inner_nets(netlist, cell.name)
        self._plan()

    @property
    def vdd(self):
        return self.corner.vdd

    def window(self, place):
        return self.begins[place], self.begins[place] + self.lengths[place]

    def _add(self, kind, levels, events, slews, load=0, related="", stored=None):
        events = list(events) + [None] * (PLACES - len(events))
        self.copies.append(Copy(len(self.copies), kind, levels, events, slews, load, related, stored))

    def _plan(self):
        cell, clock, data = self.cell, self.cell.clock, self.cell.data
        count = len(self.slews)
        # Clock to Q: the conditioning edge stores 0, then D rises and the clock stores 1, then D falls and
        # the clock stores 0 again; only the clock edges at the measured places move Q
        for slew in range(count):
            for load in range(len(self.loads)):
                self._add("clock", {clock: 0, data: 0}, [clock, clock, data, clock, clock, data, clock],
                          {clock: slew, data: 0}, load, clock)
        if cell.latch:
            # D to Q while the latch stands open
            for slew in range(count):
                for load in range(len(self.loads)):
                    self._add("data", {clock: 1, data: 0}, [None, None, None, data, None, None, data], {clock: 0, data: slew}, load, data)
        # Quiet clock edges: the conditioning edge stores 0 with D low, so neither measured edge moves Q
        for slew in range(count):
            self._add("quiet", {clock: 0, data: 0}, [clock, None, None, clock, None, None, clock], {clock: slew, data: 0}, 0, clock)
        # Quiet data edges with the clock low, and for a flip-flop also high
        for level in ([0] if cell.latch else [0, 1]):
            for slew in range(count):
                events = [clock if level else None, None, None, data, None, None, data]
                self._add("quiet", {clock: 0, data: 0}, events, {clock: 0, data: slew}, 0, data)
        # Leakage in each state: a latch stands open (Q follows D) or closed on either value, a flip-flop holds
        # either. A clock edge stores the value, then the clock and D go to the state's levels, and the supply
        # current is read at the end of the deck, where the copy has stood still since its last edge.
        for clock_level in (0, 1):
            for data_level in (0, 1):
                for stored in (0, 1):
                    if cell.latch and clock_level:
                        if stored != data_level:
                            continue
                        self._add("leakage", {clock: 1, data: data_level}, [], {clock: 0, data: 0}, 0, "", stored)
                        continue
                    events = [clock, None if clock_level else clock, data if data_level != stored else None]
                    self._add("leakage", {clock: 0, data: stored}, events, {clock: 0, data: 0}, 0, "", stored)

    # The levels of each input before each place
    def levels_before(self, copy, place):
        levels = dict(copy.levels)
        for event in copy.events[:place]:
            if event:
                levels[event] = 1 - levels[event]
        return levels

    def stored_before(self, copy, place):
        """The value that the cell holds before a place, from its conditioning; None before any clock edge."""
        cell, stored = self.cell, None
        levels = dict(copy.levels)
        if cell.latch and levels[cell.clock]:
            stored = levels[cell.data]
        for event in copy.events[:place]:
            if event:
                levels[event] = 1 - levels[event]
                if event == cell.clock and (levels[cell.clock] == 1):
                    stored = levels[cell.data]
                elif event == cell.data and cell.latch and levels[cell.clock]:
                    stored = levels[cell.data]
        return stored

    def switches(self, copy, place):
        """Whether Q changes at this place, by the cell's function."""
        before, after = self.stored_before(copy, place), self.stored_before(copy, place + 1)
        return before is not None and after is not None and before != after

    def text(self):
        cell, vdd, transient = self.cell, self.vdd, self.settings["transient"]
        for copy in self.copies:
            copy.names = []
        lines = [f"* {cell.name} at {self.corner.name}, written by sc12t.charz.seqdeck", model_library(self.corner),
                 f".include {self.netlist.resolve()}", f".temp {self.corner.temp:g}", f".option {transient['options']}",
                 f"vhi hi 0 {vdd:g}", "vlo lo 0 0"]
        measures, prints = [], []
        for copy in self.copies:
            lines += self._instance(copy)
            if copy.kind == "leakage":
                # Every inner net at the end, where the copy stands still, to steer the leakage deck's operating point
                number = copy.number
                for index, net in enumerate(self.nets):
                    measures.append(f".meas tran n{number}_{index} find v(x{number}.{net}) at={self.end:.6g}")
                    copy.names.append(f"n{number}_{index}")
            else:
                measures += self._measures(copy)
        step = min(ramp(self.slews[0], self.settings) / 4, transient["max_step"] * NS)
        lines += measures
        lines += [f".option gmin={self.settings['leakage']['gmin']:g}", ".control",
                  f"tran {step:.4g} {self.end + 0.01 * NS:.6g} 0 {transient['max_step'] * NS:.4g}", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def _instance(self, copy):
        number, cell, vdd = copy.number, self.cell, self.vdd
        nets = {"VPWR": f"p{number}", "VPB": f"p{number}", "VGND": f"g{number}", "VNB": f"g{number}",
                cell.output: f"q{number}"}
        lines = []
        for pin in cell.inputs:
            moves = [self.begins[place] + self.longest / 2 for place, event in enumerate(copy.events) if event == pin]
            if not moves:
                nets[pin] = "hi" if copy.levels[pin] else "lo"
                continue
            nets[pin] = f"{pin.lower()}{number}"
            points = data_points(vdd, copy.levels[pin], moves, ramp(self.slews[copy.slews[pin]], self.settings))
            lines.append(f"v{pin.lower()}{number} {nets[pin]} 0 pwl(" + " ".join(f"{time:.6g} {volts:g}" for time, volts in points) + ")")
        lines = [f"x{number} {' '.join(nets[port] for port in cell.ports)} {cell.name}",
                 f"vp{number} p{number} 0 {vdd:g}", f"vg{number} g{number} 0 0", *lines,
                 f"cl{number} q{number} 0 {self.loads[copy.load]:.6g}"]
        return lines

    def leakage_text(self, values):
        """A deck of the leakage states alone, each at the operating point nearest the inner nets that the
        transient left: a stack node between two off devices takes milliseconds to settle by its leakage, so
        the transient's own current is not the cell's leakage."""
        cell, vdd, transient = self.cell, self.vdd, self.settings["transient"]
        lines = [f"* {cell.name} leakage at {self.corner.name}, written by sc12t.charz.seqdeck", model_library(self.corner),
                 f".include {self.netlist.resolve()}", f".temp {self.corner.temp:g}", f".option {transient['options']}",
                 f"vhi hi 0 {vdd:g}", "vlo lo 0 0"]
        prints = []
        for copy in self.copies:
            if copy.kind != "leakage":
                continue
            number, levels = copy.number, self.levels_before(copy, PLACES)
            nets = {"VPWR": f"p{number}", "VPB": f"p{number}", "VGND": f"g{number}", "VNB": f"g{number}",
                    cell.output: f"q{number}", **{pin: "hi" if levels[pin] else "lo" for pin in cell.inputs}}
            lines += [f"x{number} {' '.join(nets[port] for port in cell.ports)} {cell.name}",
                      f"vp{number} p{number} 0 {vdd:g}", f"vg{number} g{number} 0 0",
                      f"cl{number} q{number} 0 {self.loads[copy.load]:.6g}",
                      ".nodeset " + " ".join(f"v(x{number}.{net})={values[f'n{number}_{index}']:.6g}"
                                             for index, net in enumerate(self.nets))]
            prints += [f"let leak{number} = -{vdd:g} * i(vp{number})", f"print leak{number}",
                       f"let held{number} = v(q{number})", f"print held{number}"]
        lines += [".control", f"option gmin={self.settings['leakage']['gmin']:g}", "op", *prints, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def leakage_expected(self):
        return [f"{kind}{copy.number}" for copy in self.copies if copy.kind == "leakage" for kind in ("leak", "held")]

    def _measures(self, copy):
        number, vdd = copy.number, self.vdd
        lines = []
        for place in MEASURED:
            pin = copy.events[place]
            if not pin:
                continue
            begin, end = self.window(place)
            levels = self.levels_before(copy, place)
            edge = "fall" if levels[pin] else "rise"
            tag = f"{place}_{number}"
            source = f"v{pin.lower()}{number}"
            if self.switches(copy, place):
                out_edge = "rise" if self.stored_before(copy, place + 1) else "fall"
                first, second = (self.lower, self.upper) if out_edge == "rise" else (self.upper, self.lower)
                lines += [
                    f".meas tran d{tag} trig v({pin.lower()}{number}) val={self.middle * vdd:.6g} {edge}=1 td={begin:.6g}"
                    f" targ v(q{number}) val={self.middle * vdd:.6g} {out_edge}=1 td={begin:.6g}",
                    f".meas tran s{tag} trig v(q{number}) val={first * vdd:.6g} {out_edge}=1 td={begin:.6g}"
                    f" targ v(q{number}) val={second * vdd:.6g} {out_edge}=1 td={begin:.6g}",
                ]
                copy.names += [f"d{tag}", f"s{tag}"]
            measures, names = supply_measures(tag, number, source, begin, end)
            lines += [f".meas tran v{tag} find v(q{number}) at={end:.6g}", *measures]
            copy.names += [f"v{tag}", *names]
        return lines

    def expected(self):
        return [name for copy in self.copies for name in copy.names]


@dataclass
class SeqResult:
    cell: object
    corner: object
    slews: list
    loads: list
    delay: dict = field(default_factory=dict)        # related pin: {output edge: slews by loads}, in s
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)       # related pin: {output edge: slews by loads}, in J
    quiet: dict = field(default_factory=dict)        # input: [(when, {input edge: energies by slew})]
    capacitance: dict = field(default_factory=dict)  # input: {rise, fall} in F
    leakage: list = field(default_factory=list)      # (when, W)
    constraints: dict = field(default_factory=dict)  # group: {edge or level: table}, in s
    constraint_slews: list = field(default_factory=list)

    @property
    def mean_leakage(self):
        if not self.leakage:
            raise SequentialError(f"{self.cell.name} at {self.corner.name} has no leakage state")
        return sum(watts for _, watts in self.leakage) / len(self.leakage)


def when(levels, cell, stored=None):
    parts = [pin if levels[pin] else f"!{pin}" for pin in cell.inputs]
    if stored is not None:
        parts.append(cell.output if stored else f"!{cell.output}")
    return " & ".join(parts)


def collect(deck, values):
    """The tables of the deck's measurements."""
    cell, vdd = deck.cell, deck.vdd
    missing = [name for name in deck.expected() + deck.leakage_expected() if name not in values]
    if missing:
        raise SequentialError(f"{cell.name} at {deck.corner.name}: {len(missing)} measurements are missing, first {missing[0]}")
    result = SeqResult(cell, deck.corner, deck.slews, deck.loads)
    shape = (len(deck.slews), len(deck.loads))
    limit = deck.settings["transient"]["settled_pct"] / 100 * vdd

    def energy(copy, place):
        load = deck.loads[copy.load] * vdd ** 2 / 2 if deck.switches(copy, place) else 0.0
        return window_energy(vdd, values, f"{place}_{copy.number}", *deck.window(place), load)

    def check_settled(copy, place):
        expected = deck.stored_before(copy, place + 1)
        if expected is None:
            return
        volts = values[f"v{place}_{copy.number}"]
        if abs(volts - expected * vdd) > limit:
            raise SequentialError(f"{cell.name} at {deck.corner.name}: Q of copy {copy.number} ({copy.kind}) ends window {place} "
                                  f"at {volts:.4g} V, more than {limit:.3g} V from {expected * vdd:g} V")

    # Delay, slew and energy of the clock's edge, and for a latch also of D while it stands open
    for copy in deck.copies:
        if copy.kind not in ("clock", "data"):
            continue
        for kind in ("delay", "slew", "energy"):
            getattr(result, kind).setdefault(copy.related, {edge: np.full(shape, np.nan) for edge in EDGES})
        for place in MEASURED:
            check_settled(copy, place)
            if not deck.switches(copy, place):
                raise SequentialError(f"{cell.name}: copy {copy.number} does not move Q at place {place}")
            out = "rise" if deck.stored_before(copy, place + 1) else "fall"
            tag, at = f"{place}_{copy.number}", (copy.slews[copy.related], copy.load)
            if values[f"s{tag}"] <= 0 or values[f"d{tag}"] <= 0:
                raise SequentialError(f"{cell.name} at {deck.corner.name}: copy {copy.number} has a delay of {values[f'd{tag}']:g} s "
                                      f"and a slew of {values[f's{tag}']:g} s")
            result.delay[copy.related][out][at] = values[f"d{tag}"]
            result.slew[copy.related][out][at] = values[f"s{tag}"]
            result.energy[copy.related][out][at] = energy(copy, place)
    for kind in ("delay", "slew", "energy"):
        for related, tables in getattr(result, kind).items():
            for out, table in tables.items():
                if np.isnan(table).any():
                    raise SequentialError(f"{cell.name} at {deck.corner.name}: the {kind} table of {related} to Q ({out}) has gaps")

    # Energy of quiet edges, by the pin's side state, and the input capacitance at the quickest slew
    for copy in deck.copies:
        if copy.kind != "quiet":
            continue
        pin = copy.related
        side = {other: level for other, level in deck.levels_before(copy, MEASURED[0]).items() if other != pin}
        condition = " & ".join(other if level else f"!{other}" for other, level in side.items()) if pin == cell.data else ""
        entries = result.quiet.setdefault(pin, [])
        found = next((energies for text, energies in entries if text == condition), None)
        if found is None:
            found = {edge: np.full(len(deck.slews), np.nan) for edge in EDGES}
            entries.append((condition, found))
        for place in MEASURED:
            check_settled(copy, place)
            if deck.switches(copy, place):
                raise SequentialError(f"{cell.name}: quiet copy {copy.number} moves Q at place {place}")
            edge = "fall" if deck.levels_before(copy, place)[pin] else "rise"
            found[edge][copy.slews[pin]] = energy(copy, place)
            if copy.slews[pin] == 0 and (pin == cell.clock or not side[cell.clock]):
                result.capacitance.setdefault(pin, {})[edge] = abs(values[f"qi{place}_{copy.number}"]) / vdd
    for pin, entries in result.quiet.items():
        for condition, found in entries:
            if any(np.isnan(table).any() for table in found.values()):
                raise SequentialError(f"{cell.name}: the input energy of {pin} when {condition or 'any'} has gaps")
    for pin in cell.inputs:
        if set(result.capacitance.get(pin, {})) != set(EDGES):
            raise SequentialError(f"{cell.name}: no quiet copy gives the capacitance of {pin}")

    # Leakage in each state, from the leakage deck's operating point
    for copy in deck.copies:
        if copy.kind != "leakage":
            continue
        held, watts = values[f"held{copy.number}"], values[f"leak{copy.number}"]
        if abs(held - copy.stored * vdd) > limit:
            raise SequentialError(f"{cell.name} at {deck.corner.name}: leakage copy {copy.number} holds Q at "
                                  f"{held:.4g} V, not {copy.stored * vdd:g} V")
        if watts < 0:
            raise SequentialError(f"{cell.name} at {deck.corner.name}: leakage of {when(deck.levels_before(copy, PLACES), cell, copy.stored)} is {watts:g} W")
        result.leakage.append((when(deck.levels_before(copy, PLACES), cell, copy.stored), watts))
    return result
