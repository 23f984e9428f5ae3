# Tables and figures from a deck's measurements

from dataclasses import dataclass, field

import numpy as np

from sc12t.charz.logic import condition, evaluate

class ResultError(ValueError):
    pass


@dataclass
class ArcTables:
    arc: object
    when: str
    delay: dict = field(default_factory=dict)     # output edge: slews by loads, in s
    slew: dict = field(default_factory=dict)      # output edge: slews by loads, in s
    energy: dict = field(default_factory=dict)    # output edge: slews by loads, in J


@dataclass
class CellResult:
    cell: object
    corner: object
    slews: list
    loads: list
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)    # input: {rise, fall} in F
    quiet: dict = field(default_factory=dict)          # input: [(when, {input edge: energies by slew})]
    leakage: list = field(default_factory=list)        # (when, W)

    @property
    def mean_leakage(self):
        if not self.leakage:
            raise ResultError(f"{self.cell.name} at {self.corner.name} has no leakage state")
        return sum(watts for _, watts in self.leakage) / len(self.leakage)


def switching(cell, copy, edge):
    """Outputs that change when the copy's input makes this edge."""
    before = {**copy.levels, copy.moved: 0 if edge == "rise" else 1}
    after = {**copy.levels, copy.moved: 1 if edge == "rise" else 0}
    return [output for output, tree in cell.logic.functions.items() if evaluate(tree, before) != evaluate(tree, after)]


def window_energy(vdd, values, tag, begin, end, loads):
    """Internal energy of one window: the mean of what the supply gives and ground takes back, less the loads' CV2/2 and leakage."""
    given, returned = -values[f"qp{tag}"], values[f"qg{tag}"]
    standing = vdd * (-values[f"ip{tag}"] + values[f"ig{tag}"]) / 2
    return vdd * (given + returned) / 2 - loads - standing * (end - begin)


def energy(deck, copy, edge, values):
    """Internal energy of one input edge of a copy."""
    begin, end = next((begin, end) for name, begin, end in deck.windows() if name == edge)
    loads = sum((deck.loads[copy.load] if copy.arc and output == copy.arc.output else deck.loads[0]) * deck.vdd ** 2 / 2
                for output in switching(deck.cell, copy, edge))
    return window_energy(deck.vdd, values, f"{edge[0]}{copy.number}", begin, end, loads)


def settled(deck, copy, edge, values):
    arc = copy.arc
    rail = deck.vdd if arc.output_edge(edge) == "rise" else 0.0
    volts = values[f"v{edge[0]}{copy.number}"]
    limit = deck.settings["transient"]["settled_pct"] / 100 * deck.vdd
    if abs(volts - rail) > limit:
        raise ResultError(f"{deck.cell.name} at {deck.corner.name}: {arc.output} of copy {copy.number} ({arc.name}, slew {copy.slew}, "
                          f"load {copy.load}) ends its {edge} window at {volts:.4g} V, more than {limit:.3g} V from {rail:g} V")


def collect(deck, values):
    cell, logic = deck.cell, deck.cell.logic
    missing = [name for name in deck.expected() if name not in values]
    if missing:
        raise ResultError(f"{cell.name} at {deck.corner.name}: {len(missing)} measurements are missing, first {missing[0]}")
    result = CellResult(cell, deck.corner, deck.slews, deck.loads)
    shape = (len(deck.slews), len(deck.loads))

    # Delay, slew and energy tables of each arc
    for arc in logic.arcs():
        tables = ArcTables(arc, logic.when(arc))
        for edge in ("rise", "fall"):
            out = arc.output_edge(edge)
            for kind in ("delay", "slew", "energy"):
                getattr(tables, kind)[out] = np.full(shape, np.nan)
        copies = [copy for copy in deck.copies if copy.kind == "arc" and copy.arc.name == arc.name]
        for copy in copies:
            for edge in ("rise", "fall"):
                settled(deck, copy, edge, values)
                out, tag = arc.output_edge(edge), f"{edge[0]}{copy.number}"
                slew = values[f"s{tag}"]
                if slew <= 0:
                    raise ResultError(f"{cell.name} at {deck.corner.name}: copy {copy.number} ({arc.name}) has an output slew of {slew:g} s")
                tables.delay[out][copy.slew, copy.load] = values[f"d{tag}"]
                tables.slew[out][copy.slew, copy.load] = slew
                tables.energy[out][copy.slew, copy.load] = energy(deck, copy, edge, values)
        for kind in ("delay", "slew", "energy"):
            for out, found in getattr(tables, kind).items():
                if np.isnan(found).any():
                    raise ResultError(f"{cell.name} at {deck.corner.name}: the {kind} table of {arc.name} ({out}) has gaps")
        result.arcs.append(tables)

    # Input capacitance from the lightest, quickest copy that moves each input
    for pin in logic.inputs:
        moving = [copy for copy in deck.copies if copy.moved == pin and copy.slew == 0 and copy.load == 0]
        if not moving:
            raise ResultError(f"{cell.name}: no copy moves {pin}")
        copy = moving[0]
        result.capacitance[pin] = {edge: abs(values[f"qi{edge[0]}{copy.number}"]) / deck.vdd for edge in ("rise", "fall")}

    # Energy of input edges that move no output
    for pin in logic.inputs:
        for side in logic.quiet(pin):
            copies = [copy for copy in deck.copies if copy.kind == "quiet" and copy.moved == pin and copy.levels == side]
            found = {edge: np.full(len(deck.slews), np.nan) for edge in ("rise", "fall")}
            for copy in copies:
                for edge in ("rise", "fall"):
                    found[edge][copy.slew] = energy(deck, copy, edge, values)
            if any(np.isnan(values_).any() for values_ in found.values()):
                raise ResultError(f"{cell.name}: the input energy of {pin} when {condition(side)} has gaps")
            result.quiet.setdefault(pin, []).append((condition(side), found))

    # Leakage in each input state
    for copy in deck.copies:
        if copy.kind == "leakage":
            watts = values[f"leak{copy.number}"]
            if watts < 0:
                raise ResultError(f"{cell.name} at {deck.corner.name}: leakage of {condition(copy.levels)} is {watts:g} W, below zero")
            result.leakage.append((condition(copy.levels), watts))
    return result
