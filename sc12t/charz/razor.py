# Razor register characterisation

from dataclasses import dataclass, field

import numpy as np

from sc12t.charz.deck import NS, PF, model_library, supply_measures
from sc12t.charz.results import window_energy
from sc12t.charz.seqdeck import inner_nets
from sc12t.charz.sequential import EDGES, ConstraintCopy, ConstraintSession, SequentialError, pwl, pwl_text, ramp

INPUTS = ("CLK", "CLKD", "D", "RESTORE")
OUTPUTS = ("Q", "ERR")

# Each group is searched in one session for each corner. RESTORE's groups are searched for Q storing 1 and
# storing 0 in two sessions each, whose tables are merged, since one session of both costs more than two.
GROUPS = ("setup_clk", "hold_clk", "setup_clkd", "hold_clkd", "setup_restore_1", "setup_restore_0", "hold_restore_1",
          "hold_restore_0", "pulse_clkd", "lead_clkd")


def kind_of(group):
    """The constraint of a group: setup_restore for setup_restore_1, the group itself otherwise."""
    base, _, value = group.rpartition("_")
    return base if value in ("0", "1") else group


@dataclass
class RazorCell:
    """The Razor register: a main flip-flop that stores RESTORE ? shadow : D at CLK's rise, a shadow latch
    that is open while CLKD is low, and ERR = Q xor shadow."""
    name: str
    ports: list
    drive: int = 1
    footprint: str = ""
    role: str = "razor"

    @property
    def inputs(self):
        return [port for port in self.ports if port in INPUTS]

    @property
    def outputs(self):
        return [port for port in self.ports if port in OUTPUTS]

    def groups(self):
        return list(GROUPS)


def after(levels, state, pin):
    """(levels, (IQ, IQS)) after one input toggles; a state is None until something stores it."""
    new = dict(levels)
    new[pin] = 1 - new[pin]
    main, shadow = state
    if pin == "CLK" and new["CLK"]:
        main = shadow if levels["RESTORE"] else levels["D"]
    if not new["CLKD"]:
        shadow = new["D"]
    return new, (main, shadow)


def outputs_of(state):
    main, shadow = state
    return {"Q": main, "ERR": None if main is None or shadow is None else main ^ shadow}


def start_state(levels):
    return (None, levels["D"] if not levels["CLKD"] else None)


# Arc, quiet and leakage copies of the deck
PLACES = 9
MEASURED = (5, 8)


@dataclass
class Copy:
    number: int
    kind: str                # arc, quiet or leakage
    levels: dict
    events: list             # the input that toggles at each place, or None
    slews: dict              # input: slew index
    load: int = 0
    output: str = ""         # the loaded output of an arc
    related: str = ""
    side: str = ""           # the side state of an arc
    names: list = field(default_factory=list)


class RazorDeck:
    """One family of copies of the register at one corner, each its own ngspice run so that they run side by
    side: CLK to Q, CLK to ERR, CLKD to ERR and D to ERR through the open shadow, each arc to ERR in one of
    its two side states, and the quiet family (input energy, capacitance and the leakage states)."""

    FAMILIES = ("clock_q", "clock_err_0", "clock_err_1", "delayed_0", "delayed_1", "data_0", "data_1", "quiet")

    def __init__(self, cell, corner, settings, netlist, group):
        if group not in self.FAMILIES:
            raise SequentialError(f"{cell.name} has no deck family {group}")
        self.cell, self.corner, self.settings, self.netlist, self.group = cell, corner, settings, netlist, group
        tables, transient = settings["tables"], settings["transient"]
        self.slews = [value * NS for value in tables["slews"]]
        self.loads = [value * PF * cell.drive for value in tables["loads_per_drive"]]
        thresholds = settings["thresholds"]
        self.lower, self.middle, self.upper = (thresholds[key] / 100 for key in ("slew_lower", "delay", "slew_upper"))
        self.longest = max(ramp(slew, settings) for slew in self.slews)
        self.quickest = ramp(self.slews[0], settings)
        self.start = transient["start"] * NS
        # Only the measured edges take the table's slews; the conditioning edges are as quick as the quickest slew
        self.lengths = [self.longest + settings["razor"]["settle"] * NS if place in MEASURED else
                        self.quickest + settings["razor"]["idle"] * NS for place in range(PLACES)]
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

    def _add(self, kind, levels, events, slews, load=0, output="", related="", side=""):
        events = list(events) + [None] * (PLACES - len(events))
        full = {pin: 0 for pin in INPUTS}
        full.update(slews)
        self.copies.append(Copy(len(self.copies), kind, dict(levels), events, full, load, output, related, side))

    def _plan(self):
        count, loads = len(self.slews), range(len(self.loads))
        low = {"CLK": 0, "CLKD": 0, "D": 0, "RESTORE": 0}
        family, _, side = self.group.rpartition("_")
        if self.group == "clock_q" or family == "clock_err":
            # The shadow closes on a value, CLK stores 0, then D rises and CLK stores 1, then D falls and CLK stores 0
            shadow, output = (0, "Q") if self.group == "clock_q" else (int(side), "ERR")
            for slew in range(count):
                for load in loads:
                    self._add("arc", {**low, "D": shadow}, ["CLKD", "D" if shadow else None, "CLK", "CLK", "D", "CLK", "CLK", "D", "CLK"],
                              {"CLK": slew}, load, output, "CLK", f"shadow {shadow}")
        elif family == "delayed":
            # CLK stores a value, the shadow closes and D moves, then each fall of CLKD opens the shadow on the other value
            stored = int(side)
            for slew in range(count):
                for load in loads:
                    self._add("arc", {**low, "D": stored}, ["CLK", "CLK", "CLKD", "D", None, "CLKD", "CLKD", "D", "CLKD"],
                              {"CLKD": slew}, load, "ERR", "CLKD", f"Q {stored}")
        elif family == "data":
            # CLK stores a value and the shadow opens, then D moves through it twice
            stored = int(side)
            for slew in range(count):
                for load in loads:
                    self._add("arc", {**low, "CLKD": 1, "D": stored}, ["CLK", "CLK", "CLKD", None, None, "D", None, None, "D"],
                              {"D": slew}, load, "ERR", "D", f"Q {stored}")
        else:
            # Quiet edges of each input: no output moves
            for slew in range(count):
                self._add("quiet", low, ["CLKD", None, "CLK", "CLK", None, "CLK", None, None, "CLK"], {"CLK": slew}, related="CLK")
                self._add("quiet", low, ["CLK", "CLK", None, None, None, "CLKD", None, None, "CLKD"], {"CLKD": slew}, related="CLKD")
                self._add("quiet", {**low, "CLKD": 1}, ["CLKD", "CLKD", "CLK", "CLK", None, "D", None, None, "D"], {"D": slew}, related="D")
                self._add("quiet", low, ["CLKD", None, "CLK", "CLK", None, "RESTORE", None, None, "RESTORE"], {"RESTORE": slew},
                          related="RESTORE")
            # Leakage states: CLK and RESTORE low, the shadow open on D or closed on either value, Q either value
            for closed in (1, 0):
                for data in (0, 1):
                    for main in (0, 1):
                        for shadow in ((0, 1) if closed else (data,)):
                            events = ["CLKD", "D" if main != shadow else None, "CLK", "CLK", "D" if data != main else None,
                                      None if closed else "CLKD"]
                            self._add("leakage", {**low, "D": shadow}, events, {})

    def run_levels(self, copy, place):
        """(levels, state) before a place, by the register's function."""
        levels, state = dict(copy.levels), start_state(copy.levels)
        for event in copy.events[:place]:
            if event:
                levels, state = after(levels, state, event)
        return levels, state

    def expected(self, copy, place):
        """The outputs after a place's event."""
        return outputs_of(self.run_levels(copy, place + 1)[1])

    def switches(self, copy, place, output):
        before, after_ = outputs_of(self.run_levels(copy, place)[1])[output], self.expected(copy, place)[output]
        return before is not None and after_ is not None and before != after_

    def text(self):
        cell, vdd, transient = self.cell, self.vdd, self.settings["transient"]
        for copy in self.copies:
            copy.names = []
        lines = [f"* {cell.name} {self.group} at {self.corner.name}, written by sc12t.charz.razor", model_library(self.corner),
                 f".include {self.netlist.resolve()}", f".temp {self.corner.temp:g}", f".option {transient['options']}",
                 f"vhi hi 0 {vdd:g}", "vlo lo 0 0"]
        measures = []
        for copy in self.copies:
            lines += self._instance(copy)
            if copy.kind == "leakage":
                for index, net in enumerate(self.nets):
                    measures.append(f".meas tran n{copy.number}_{index} find v(x{copy.number}.{net}) at={self.end:.6g}")
                    copy.names.append(f"n{copy.number}_{index}")
            else:
                measures += self._measures(copy)
        step = min(self.quickest / 4, transient["max_step"] * NS)
        lines += measures
        lines += [f".option gmin={self.settings['leakage']['gmin']:g}", ".control",
                  f"tran {step:.4g} {self.end + 0.01 * NS:.6g} 0 {transient['max_step'] * NS:.4g}", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def _nets(self, copy):
        number = copy.number
        nets = {"VPWR": f"p{number}", "VPB": f"p{number}", "VGND": f"g{number}", "VNB": f"g{number}"}
        nets.update({output: f"{output.lower()}{number}" for output in OUTPUTS})
        return nets

    def _instance(self, copy):
        number, vdd = copy.number, self.vdd
        nets, sources = self._nets(copy), []
        for pin in INPUTS:
            edges, level = [], copy.levels[pin]
            for place, event in enumerate(copy.events):
                if event != pin:
                    continue
                width = ramp(self.slews[copy.slews[pin]], self.settings) if place in MEASURED else self.quickest
                level = 1 - level
                edges.append((self.begins[place] + (self.longest if place in MEASURED else self.quickest) / 2, level, width))
            if not edges:
                nets[pin] = "hi" if copy.levels[pin] else "lo"
                continue
            nets[pin] = f"{pin.lower()}{number}"
            points = edge_points(vdd, copy.levels[pin], edges, f"{self.cell.name} copy {number} {pin}")
            sources.append(f"v{pin.lower()}{number} {nets[pin]} 0 pwl({pwl_text(points)})")
        lines = [f"x{number} {' '.join(nets[port] for port in self.cell.ports)} {self.cell.name}",
                 f"vp{number} p{number} 0 {vdd:g}", f"vg{number} g{number} 0 0", *sources]
        if copy.output:
            lines.append(f"cl{number} {copy.output.lower()}{number} 0 {self.loads[copy.load]:.6g}")
        return lines

    def _measures(self, copy):
        number, vdd, lines = copy.number, self.vdd, []
        for place in MEASURED:
            pin = copy.events[place]
            if not pin:
                continue
            begin, end = self.window(place)
            levels, _ = self.run_levels(copy, place)
            edge = "fall" if levels[pin] else "rise"
            tag = f"{place}_{number}"
            if copy.kind == "arc" and self.switches(copy, place, copy.output):
                net = f"{copy.output.lower()}{number}"
                out_edge = "rise" if self.expected(copy, place)[copy.output] else "fall"
                first, second = (self.lower, self.upper) if out_edge == "rise" else (self.upper, self.lower)
                lines += [
                    f".meas tran d{tag} trig v({pin.lower()}{number}) val={self.middle * vdd:.6g} {edge}=1 td={begin:.6g}"
                    f" targ v({net}) val={self.middle * vdd:.6g} {out_edge}=1 td={begin:.6g}",
                    f".meas tran s{tag} trig v({net}) val={first * vdd:.6g} {out_edge}=1 td={begin:.6g}"
                    f" targ v({net}) val={second * vdd:.6g} {out_edge}=1 td={begin:.6g}",
                ]
                copy.names += [f"d{tag}", f"s{tag}"]
            measures, names = supply_measures(tag, number, f"v{pin.lower()}{number}", begin, end)
            for output in OUTPUTS:
                lines.append(f".meas tran v{output.lower()}{tag} find v({output.lower()}{number}) at={end:.6g}")
                copy.names.append(f"v{output.lower()}{tag}")
            lines += measures
            copy.names += names
        return lines

    def expected_names(self):
        return [name for copy in self.copies for name in copy.names]

    # The leakage deck: each state at the operating point nearest the inner nets that the transient left
    def leakage_text(self, values):
        cell, vdd, transient = self.cell, self.vdd, self.settings["transient"]
        lines = [f"* {cell.name} leakage at {self.corner.name}, written by sc12t.charz.razor", model_library(self.corner),
                 f".include {self.netlist.resolve()}", f".temp {self.corner.temp:g}", f".option {transient['options']}",
                 f"vhi hi 0 {vdd:g}", "vlo lo 0 0"]
        prints = []
        for copy in self.copies:
            if copy.kind != "leakage":
                continue
            number, (levels, _) = copy.number, self.run_levels(copy, PLACES)
            nets = {**self._nets(copy), **{pin: "hi" if levels[pin] else "lo" for pin in INPUTS}}
            lines += [f"x{number} {' '.join(nets[port] for port in cell.ports)} {cell.name}",
                      f"vp{number} p{number} 0 {vdd:g}", f"vg{number} g{number} 0 0",
                      ".nodeset " + " ".join(f"v(x{number}.{net})={values[f'n{number}_{index}']:.6g}"
                                             for index, net in enumerate(self.nets))]
            prints += [f"let leak{number} = -{vdd:g} * i(vp{number})", f"print leak{number}"]
            for output in OUTPUTS:
                prints += [f"let held{output.lower()}{number} = v({output.lower()}{number})", f"print held{output.lower()}{number}"]
        lines += [".control", f"option gmin={self.settings['leakage']['gmin']:g}", "op", *prints, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def leakage_expected(self):
        return [f"{kind}{copy.number}" for copy in self.copies if copy.kind == "leakage" for kind in ("leak", "heldq", "helderr")]


def when(levels, state):
    parts = [pin if levels[pin] else f"!{pin}" for pin in INPUTS]
    outputs = outputs_of(state)
    parts += [output if outputs[output] else f"!{output}" for output in OUTPUTS]
    return " & ".join(parts)


@dataclass
class RazorResult:
    cell: object
    corner: object
    slews: list
    loads: list
    delay: dict = field(default_factory=dict)        # (related, output): {output edge: slews by loads}, in s
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    quiet: dict = field(default_factory=dict)        # input: [(when, {input edge: energies by slew})]
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    constraints: dict = field(default_factory=dict)  # group: {edge or level: table}, in s
    constraint_slews: list = field(default_factory=list)

    @property
    def mean_leakage(self):
        if not self.leakage:
            raise SequentialError(f"{self.cell.name} at {self.corner.name} has no leakage state")
        return sum(watts for _, watts in self.leakage) / len(self.leakage)


# Quiet edges of each input are read in this side state
QUIET_WHEN = {"CLK": "", "CLKD": "", "D": "!CLK & CLKD", "RESTORE": "!CLK & CLKD"}


def collect(decks, values):
    """The tables of a register's deck families at one corner; values holds each family's measurements by its name."""
    first = decks[0]
    cell, corner, vdd = first.cell, first.corner, first.vdd
    result = RazorResult(cell, corner, first.slews, first.loads)
    shape = (len(first.slews), len(first.loads))
    limit = first.settings["transient"]["settled_pct"] / 100 * vdd
    found = {}
    for deck in decks:
        measured = values[deck.group]
        expected = deck.expected_names() + (deck.leakage_expected() if deck.group == "quiet" else [])
        missing = [name for name in expected if name not in measured]
        if missing:
            raise SequentialError(f"{cell.name} {deck.group} at {corner.name}: {len(missing)} measurements are missing, first {missing[0]}")

        def check_settled(copy, place):
            outputs = deck.expected(copy, place)
            for output in OUTPUTS:
                if outputs[output] is None:
                    continue
                volts = measured[f"v{output.lower()}{place}_{copy.number}"]
                if abs(volts - outputs[output] * vdd) > limit:
                    raise SequentialError(f"{cell.name} at {corner.name}: {output} of {deck.group} copy {copy.number} ends window {place} "
                                          f"at {volts:.4g} V, more than {limit:.3g} V from {outputs[output] * vdd:g} V")

        def energy(copy, place):
            load = deck.loads[copy.load] * vdd ** 2 / 2 if copy.output and deck.switches(copy, place, copy.output) else 0.0
            return window_energy(vdd, measured, f"{place}_{copy.number}", *deck.window(place), load)

        for copy in deck.copies:
            if copy.kind == "arc":
                arc = (copy.related, copy.output)
                at = (copy.slews[copy.related], copy.load)
                for place in MEASURED:
                    check_settled(copy, place)
                    if not deck.switches(copy, place, copy.output):
                        raise SequentialError(f"{cell.name}: {deck.group} copy {copy.number} does not move {copy.output} at place {place}")
                    out = "rise" if deck.expected(copy, place)[copy.output] else "fall"
                    tag = f"{place}_{copy.number}"
                    delay, slew = measured[f"d{tag}"], measured[f"s{tag}"]
                    if delay <= 0 or slew <= 0:
                        raise SequentialError(f"{cell.name} at {corner.name}: {deck.group} copy {copy.number} has a delay of {delay:g} s "
                                              f"and a slew of {slew:g} s")
                    found.setdefault(arc, {}).setdefault(out, {}).setdefault(at, []).append((delay, slew, energy(copy, place)))
            elif copy.kind == "quiet":
                pin = copy.related
                entries = result.quiet.setdefault(pin, [(QUIET_WHEN[pin], {edge: np.full(len(deck.slews), np.nan) for edge in EDGES})])
                for place in MEASURED:
                    check_settled(copy, place)
                    if any(deck.switches(copy, place, output) for output in OUTPUTS):
                        raise SequentialError(f"{cell.name}: quiet copy {copy.number} moves an output at place {place}")
                    edge = "fall" if deck.run_levels(copy, place)[0][pin] else "rise"
                    entries[0][1][edge][copy.slews[pin]] = energy(copy, place)
                    if copy.slews[pin] == 0:
                        result.capacitance.setdefault(pin, {})[edge] = abs(measured[f"qi{place}_{copy.number}"]) / vdd
            else:
                levels, state = deck.run_levels(copy, PLACES)
                watts = measured[f"leak{copy.number}"]
                for output, level in outputs_of(state).items():
                    held = measured[f"held{output.lower()}{copy.number}"]
                    if abs(held - level * vdd) > limit:
                        raise SequentialError(f"{cell.name} at {corner.name}: leakage copy {copy.number} holds {output} at {held:.4g} V, "
                                              f"not {level * vdd:g} V")
                if watts < 0:
                    raise SequentialError(f"{cell.name} at {corner.name}: leakage of {when(levels, state)} is {watts:g} W")
                result.leakage.append((when(levels, state), watts))

    # The slowest side state of each arc gives its delay and slew; energy is the mean of the side states
    for arc, edges in found.items():
        for kind in ("delay", "slew", "energy"):
            getattr(result, kind)[arc] = {edge: np.full(shape, np.nan) for edge in EDGES}
        for out, points in edges.items():
            for at, entries in points.items():
                slowest = max(entries, key=lambda entry: entry[0])
                result.delay[arc][out][at] = slowest[0]
                result.slew[arc][out][at] = slowest[1]
                result.energy[arc][out][at] = sum(entry[2] for entry in entries) / len(entries)
        for kind in ("delay", "slew", "energy"):
            for out, table in getattr(result, kind)[arc].items():
                if np.isnan(table).any():
                    raise SequentialError(f"{cell.name} at {corner.name}: the {kind} table of {arc[0]} to {arc[1]} ({out}) has gaps")
    for pin in cell.inputs:
        if set(result.capacitance.get(pin, {})) != set(EDGES):
            raise SequentialError(f"{cell.name}: no quiet copy gives the capacitance of {pin}")
        if any(np.isnan(table).any() for _, energies in result.quiet[pin] for table in energies.values()):
            raise SequentialError(f"{cell.name}: the input energy of {pin} has gaps")
    return result


def edge_points(vdd, level, edges, what):
    """PWL points of an input that starts at a level and makes each edge (50% time, new level, ramp) in turn. Where
    the next edge starts before this one ends, the two ramps meet where they cross, as a narrow pulse would."""
    points, volts = [(0, level * vdd)], level * vdd
    for number, (middle, target, width) in enumerate(edges):
        if target == level:
            raise SequentialError(f"{what} is asked to move to {target}, where it stands")
        begin = middle - width / 2
        following = edges[number + 1] if number + 1 < len(edges) else None
        if following and following[0] - following[2] / 2 < middle + width / 2:
            # Both ramps are straight, so they cross where their shares of the swing add up to one
            share = (following[0] + following[2] / 2 - begin) / (width + following[2])
            peak_time = begin + share * width
            volts_at_peak = level * vdd + (target - level) * vdd * share
            points += [(begin, volts), (peak_time, volts_at_peak)]
            volts = volts_at_peak
        else:
            points += [(begin, volts), (begin + width, target * vdd)]
            volts = target * vdd
        level = target
    return pwl(points)

# Constraint sessions
@dataclass
class Scenario:
    """One copy at one offset: each input's edges (50% time, new level, whether it takes the table's slew), the
    output that is judged, the level it must end at, and the times that the judgement starts from."""
    edges: dict
    output: str
    level: int
    trigger: float
    watch_from: float
    glitch: bool = False


class RazorSession(ConstraintSession):
    """One constraint group of the register at one corner: a copy for each table point and edge or value,
    searched together in one ngspice session. Only the edges under test take the table's slews; the edges that
    condition the copy are as quick as the quickest slew, which keeps each transient short."""

    def __init__(self, cell, corner, settings, netlist, group):
        if group not in GROUPS:
            raise SequentialError(f"{cell.name} has no constraint group {group}")
        self.cell, self.corner, self.settings, self.netlist, self.group = cell, corner, settings, netlist, group
        self.kind = kind_of(group)
        constraints = settings["constraints"]
        self.slews = [settings["tables"]["slews"][index] * NS for index in constraints["slews"]]
        self.load = settings["tables"]["loads_per_drive"][0] * PF * cell.drive
        self.longest = ramp(max(self.slews), settings)
        self.quickest = ramp(settings["tables"]["slews"][0] * NS, settings)
        self.guard, self.settle = constraints["guard"] * NS, constraints["settle"] * NS
        self.idle = settings["razor"]["idle"] * NS
        self.start = settings["transient"]["start"] * NS
        self.pushout = constraints["pushout_pct"] / 100
        self.glitch = constraints["glitch_pct"] / 100
        self.settled = settings["transient"]["settled_pct"] / 100
        self.steps = constraints["steps"]
        self.copies = []
        guard = self.guard
        if group == "pulse_clkd":
            for clock in range(len(self.slews)):
                for value in (1, 0):
                    self.copies.append(ConstraintCopy(len(self.copies), group, "low", clock, 0,
                                                      (ramp(self.slews[clock], settings) + guard, 0.0), value=value))
        else:
            # RESTORE's limits and the lead are searched for both stored values; their tables hold the worse
            edges = ("fall",) if group == "lead_clkd" else EDGES
            values = (1, 0) if group == "lead_clkd" else (int(group[-1]),) if self.kind != group else (None,)
            for edge in edges:
                for clock in range(len(self.slews)):
                    for data in range(len(self.slews)):
                        half = (ramp(self.slews[clock], settings) + ramp(self.slews[data], settings)) / 2 + guard
                        for value in values:
                            bracket = (-half, half) if group == "lead_clkd" else (half, -half)
                            self.copies.append(ConstraintCopy(len(self.copies), group, edge, clock, data, bracket,
                                                              value=1 if value is None else value))
        times = self.times()
        last = times["c3"] if self.kind in ("setup_clkd", "hold_clkd") else times["c2"]
        self.end = last + 2 * self.longest + guard + self.settle

    def times(self):
        """Quick conditioning edges at c0, c1 and c1 + idle; the edge under test at c2, and for the shadow's setup and
        hold its closing edge at c3. Before each of these lies room for the widest bracket, its ramps and the settle
        time, so nothing under test overlaps the conditioning."""
        idle, room = self.idle, 1.5 * self.longest + self.guard + self.settle
        c0 = self.start + idle / 2
        c1 = c0 + idle
        c2 = c1 + idle + room
        return {"c0": c0, "c1": c1, "c2": c2, "c3": c2 + room, "early": idle / 2}

    def related(self):
        return {"setup_clk": "CLK", "hold_clk": "CLK", "setup_clkd": "CLKD", "hold_clkd": "CLKD", "setup_restore": "CLK",
                "hold_restore": "CLK", "pulse_clkd": "CLKD", "lead_clkd": "CLK"}[self.kind]

    def moved(self):
        """The input whose edges the search moves."""
        return {"setup_clk": "D", "hold_clk": "D", "setup_clkd": "D", "hold_clkd": "D", "setup_restore": "RESTORE",
                "hold_restore": "RESTORE", "pulse_clkd": "CLKD", "lead_clkd": "CLKD"}[self.kind]

    def scenario(self, copy, offset):
        """(scenario, starting levels) of a copy at an offset. An edge is (50% time, new level, under test)."""
        times, group = self.times(), self.kind
        c0, c1, c2, c3, early = times["c0"], times["c1"], times["c2"], times["c3"], times["early"]
        fall = c1 + self.idle
        if group in ("setup_clk", "hold_clk"):
            # The shadow stays closed and RESTORE low; CLK stores the opposite value at c1, then the value under test at c2
            value = int(copy.edge == "rise") if group == "setup_clk" else int(copy.edge == "fall")
            clock = [(c1, 1, False), (fall, 0, False), (c2, 1, True)]
            if group == "setup_clk":
                data = [(c2 - offset, value, True)]
            else:
                data = [(c1 + early, value, False), (c2 + offset, 1 - value, True)]
            edges = {"CLK": clock, "CLKD": [], "RESTORE": [], "D": data}
            return Scenario(edges, "Q", value, c2, fall), {"CLK": 0, "CLKD": 1, "D": 1 - value, "RESTORE": 0}
        if group in ("setup_clkd", "hold_clkd", "pulse_clkd"):
            # CLK stores the opposite value at c0 and stays high, so ERR is high exactly when the shadow holds the value under test
            if group == "pulse_clkd":
                value = copy.value
                clkd = [(c1, 1, False), (c2, 0, True), (c2 + offset, 1, True)]
                data = [(c1 + early, value, False)]
                return (Scenario({"CLK": [(c0, 1, False)], "CLKD": clkd, "D": data, "RESTORE": []}, "ERR", 1, c2, fall),
                        {"CLK": 0, "CLKD": 0, "D": 1 - value, "RESTORE": 0})
            value = int(copy.edge == "rise") if group == "setup_clkd" else int(copy.edge == "fall")
            clkd = [(c1, 0, False), (fall, 1, False), (c2, 0, False), (c3, 1, True)]
            if group == "setup_clkd":
                scenario = Scenario({"CLK": [(c0, 1, False)], "CLKD": clkd, "D": [(c3 - offset, value, True)], "RESTORE": []},
                                    "ERR", 1, c3 - offset, fall)
            else:
                data = [(c2 - early, value, False), (c3 + offset, 1 - value, True)]
                scenario = Scenario({"CLK": [(c0, 1, False)], "CLKD": clkd, "D": data, "RESTORE": []}, "ERR", 1, c3,
                                    c2 + self.settle, glitch=True)
            return scenario, {"CLK": 0, "CLKD": 1, "D": 1 - value, "RESTORE": 0}
        clock = [(c1, 1, False), (fall, 0, False), (c2, 1, True)]
        if group in ("setup_restore", "hold_restore"):
            # The shadow closes at c0 on one value and D holds the other; c1 stores the opposite of the value under
            # test, and RESTORE's edge picks the shadow (rising) or D (falling) for c2
            value, rising = copy.value, copy.edge == "rise"
            if group == "setup_restore":
                shadow = value if rising else 1 - value
                levels = {"CLK": 0, "CLKD": 0, "D": shadow, "RESTORE": 1 - rising}
                edges = {"CLKD": [(c0, 1, False)], "D": [(c0 + early, 1 - shadow, False)], "CLK": clock,
                         "RESTORE": [(c2 - offset, int(rising), True)]}
            elif rising:
                # RESTORE low picks D for c2; rising after it would pick the shadow, which holds the other value
                levels = {"CLK": 0, "CLKD": 0, "D": 1 - value, "RESTORE": 0}
                edges = {"CLKD": [(c0, 1, False)], "D": [(c1 + early, value, False)], "CLK": clock,
                         "RESTORE": [(c2 + offset, 1, True)]}
            else:
                # RESTORE high picks the shadow for c2; falling after it would pick D, which holds the other value
                levels = {"CLK": 0, "CLKD": 0, "D": value, "RESTORE": 0}
                edges = {"CLKD": [(c0, 1, False)], "D": [(c0 + early, 1 - value, False)], "CLK": clock,
                         "RESTORE": [(c1 + early, 1, False), (c2 + offset, 0, True)]}
            return Scenario(edges, "Q", value, c2, fall), levels
        # Lead: a restore edge at c2 with CLKD falling offset before it; the shadow holds the value, D the other
        value = copy.value
        levels = {"CLK": 0, "CLKD": 0, "D": value, "RESTORE": 0}
        edges = {"CLKD": [(c0, 1, False), (c2 - offset, 0, True)], "D": [(c0 + early, 1 - value, False)],
                 "CLK": clock, "RESTORE": [(fall + early, 1, False)]}
        return Scenario(edges, "Q", value, c2, fall), levels

    def waves(self, copy, offset):
        """({input: PWL points}, scenario) of a copy at an offset."""
        scenario, levels = self.scenario(copy, offset)
        waves = {}
        for pin in INPUTS:
            table = self.slews[copy.clock_slew] if pin == self.related() else self.slews[copy.data_slew]
            edges = [(time, target, ramp(table, self.settings) if under_test else self.quickest)
                     for time, target, under_test in sorted(scenario.edges[pin])]
            waves[pin] = edge_points(self.vdd, levels[pin], edges, f"{self.cell.name} {self.group} {pin}")
        return waves, scenario

    def text(self):
        cell, vdd, transient = self.cell, self.vdd, self.settings["transient"]
        lines = [f"* {cell.name} {self.group} at {self.corner.name}, written by sc12t.charz.razor",
                 model_library(self.corner), f".include {self.netlist.resolve()}", f".temp {self.corner.temp:g}",
                 f".option {self.settings['transient']['options']} noinit", f"vhi hi 0 {vdd:g}", "vlo lo 0 0"]
        for copy in self.copies:
            waves, scenario = self.waves(copy, copy.bracket[0])
            number = copy.number
            nets = {"VPWR": "hi", "VPB": "hi", "VGND": "lo", "VNB": "lo", "Q": f"q{number}", "ERR": f"err{number}"}
            nets.update({pin: f"{pin.lower()}{number}" for pin in INPUTS})
            lines.append(f"x{number} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
            lines += [f"v{pin.lower()}{number} {pin.lower()}{number} 0 pwl({pwl_text(waves[pin])})" for pin in INPUTS]
            lines.append(f"cl{number} {scenario.output.lower()}{number} 0 {self.load:.6g}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def step_commands(self, offsets):
        transient, moved = self.settings["transient"], self.moved().lower()
        commands = []
        for copy, offset in zip(self.copies, offsets):
            waves, _ = self.waves(copy, offset)
            commands.append(f"alter @v{moved}{copy.number}[pwl] = [ {pwl_text(waves[self.moved()])} ]")
        largest = self.settings["constraints"]["max_step"] * NS
        step = min(self.quickest / 4, largest)
        # Run a little past the end, so that the measurements there lie inside the transient
        commands.append(f"tran {step:.4g} {self.end + 0.01 * NS:.6g} 0 {largest:.4g}")
        for copy, offset in zip(self.copies, offsets):
            commands += self.measures(copy, offset)
        commands.append("destroy all")
        return commands

    def judged(self, copy, offset):
        _, scenario = self.waves(copy, offset)
        return (f"{scenario.output.lower()}{copy.number}", scenario.level, scenario.glitch, scenario.watch_from,
                scenario.trigger)

    def label(self, copy):
        value = f", storing {copy.value}" if self.kind in ("pulse_clkd", "lead_clkd", "setup_restore", "hold_restore") else ""
        return (f"{self.cell.name} {self.group} {copy.edge} at {self.corner.name}, clock slew {copy.clock_slew}, "
                f"data slew {copy.data_slew}{value}")

    def tables(self, limits):
        """{edge or level: table}: clock slew by data slew, or by clock slew alone for the pulse width. A pulse or a lead
        searched for both stored values keeps the worse: the wider pulse, and the smaller lead as the larger hold."""
        size = len(self.slews)
        found = {}
        for copy, limit in zip(self.copies, limits):
            if self.kind == "pulse_clkd":
                table = found.setdefault(copy.edge, np.full(size, np.nan))
                table[copy.clock_slew] = limit if np.isnan(table[copy.clock_slew]) else max(limit, table[copy.clock_slew])
                continue
            value = -limit if self.kind == "lead_clkd" else limit
            table = found.setdefault(copy.edge, np.full((size, size), np.nan))
            at = (copy.clock_slew, copy.data_slew)
            table[at] = value if np.isnan(table[at]) else max(value, table[at])
        for key, table in found.items():
            if np.isnan(table).any():
                raise SequentialError(f"{self.cell.name} {self.group} {key} at {self.corner.name} has gaps")
        return found


def merge(tables, more):
    """Two tables of one constraint, each entry the greater."""
    if set(tables) != set(more) or any(np.shape(tables[key]) != np.shape(more[key]) for key in tables):
        raise SequentialError("two sessions of one constraint give tables of different shapes")
    return {key: np.maximum(tables[key], more[key]) for key in tables}
