# ngspice deck for one cell at one corner

import os
from dataclasses import dataclass, field
from pathlib import Path

from sc12t.charz.logic import states

NS, PF = 1e-9, 1e-12


class DeckError(ValueError):
    pass


def supply_measures(tag, number, source, begin, end):
    """The .meas lines of the charges and end currents of one copy's supplies and moved input over a window, and their names."""
    lines = [
        f".meas tran qp{tag} integ i(vp{number}) from={begin:.6g} to={end:.6g}",
        f".meas tran qg{tag} integ i(vg{number}) from={begin:.6g} to={end:.6g}",
        f".meas tran qi{tag} integ i({source}) from={begin:.6g} to={end:.6g}",
        f".meas tran ip{tag} find i(vp{number}) at={end:.6g}",
        f".meas tran ig{tag} find i(vg{number}) at={end:.6g}",
    ]
    return lines, [f"{kind}{tag}" for kind in ("qp", "qg", "qi", "ip", "ig")]


@dataclass
class Copy:
    """One instance of the cell in the deck."""
    number: int
    kind: str                    # arc, quiet or leakage
    levels: dict                 # input levels held steady
    moved: str = ""              # the input that ramps
    slew: int = 0                # index into the slews
    load: int = 0                # index into the loads
    arc: object = None
    names: list = field(default_factory=list)


def model_library(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise DeckError(f"the kit's combined models are missing: {path}")
    return f".lib {path} {corner.process}"


class Deck:
    def __init__(self, cell, corner, settings, netlist):
        self.cell, self.corner, self.settings, self.netlist = cell, corner, settings, Path(netlist)
        tables, transient = settings["tables"], settings["transient"]
        self.slews = [value * NS for value in tables["slews"]]
        self.loads = [value * PF * cell.drive for value in tables["loads_per_drive"]]
        thresholds = settings["thresholds"]
        self.lower, self.middle, self.upper = (thresholds[key] / 100 for key in ("slew_lower", "delay", "slew_upper"))
        self.start = transient["start"] * NS
        self.half = max(self.ramp(slew) for slew in self.slews) + transient["settle"] * NS
        self.end = self.start + 2 * self.half
        self.copies = []
        self._plan()

    @property
    def vdd(self):
        return self.corner.vdd

    def ramp(self, slew):
        """A straight ramp's whole length for a slew between the slew thresholds."""
        return slew / (self.upper - self.lower)

    def windows(self):
        """(input edge, start, end) of the rising and the falling input edge."""
        return [("rise", self.start, self.start + self.half), ("fall", self.start + self.half, self.end)]

    # Plan the copies
    def _plan(self):
        logic = self.cell.logic
        if logic is None:
            raise DeckError(f"{self.cell.name} has no logic to characterise")
        for arc in logic.arcs():
            for slew in range(len(self.slews)):
                for load in range(len(self.loads)):
                    self._add("arc", dict(arc.side), arc.related, slew, load, arc)
        for related in logic.inputs:
            for side in logic.quiet(related):
                for slew in range(len(self.slews)):
                    self._add("quiet", dict(side), related, slew, 0)
        for levels in states(logic.inputs):
            self._add("leakage", levels)

    def _add(self, kind, levels, moved="", slew=0, load=0, arc=None):
        self.copies.append(Copy(len(self.copies), kind, levels, moved, slew, load, arc))

    # Write the deck
    def text(self):
        cell, vdd = self.cell, self.vdd
        transient = self.settings["transient"]
        for copy in self.copies:
            copy.names = []
        lines = [f"* {cell.name} at {self.corner.name}, written by sc12t.charz",
                 model_library(self.corner), f".include {self.netlist.resolve()}", f".temp {self.corner.temp:g}",
                 f".option {transient['options']}",
                 f"vhi hi 0 {vdd:g}", "vlo lo 0 0"]
        measures, prints = [], []
        for copy in self.copies:
            lines += self._instance(copy)
            if copy.kind == "leakage":
                name = f"leak{copy.number}"
                prints.append(f"let {name} = -{vdd:g} * i(vp{copy.number})")
                prints.append(f"print {name}")
                copy.names.append(name)
            else:
                measures += self._measures(copy)
        step = min(self.ramp(self.slews[0]) / 4, transient["max_step"] * NS)
        lines += measures
        lines += [".control", f"tran {step:.4g} {self.end + 0.01 * NS:.6g} 0 {transient['max_step'] * NS:.4g}",
                  f"option gmin={self.settings['leakage']['gmin']:g}", "op", *prints, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def _instance(self, copy):
        number, cell, vdd = copy.number, self.cell, self.vdd
        nets = {"VPWR": f"p{number}", "VPB": f"p{number}", "VGND": f"g{number}", "VNB": f"g{number}"}
        for pin in cell.inputs:
            nets[pin] = f"in{number}" if pin == copy.moved else ("hi" if copy.levels.get(pin) else "lo")
        for pin in cell.outputs:
            nets[pin] = f"{pin.lower()}{number}"
        lines = [f"x{number} {' '.join(nets[port] for port in cell.ports)} {cell.name}",
                 f"vp{number} p{number} 0 {vdd:g}", f"vg{number} g{number} 0 0"]
        if copy.moved:
            ramp = self.ramp(self.slews[copy.slew])
            rise, fall = self.start, self.start + self.half
            points = [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0)]
            lines.append(f"vin{number} in{number} 0 pwl(" + " ".join(f"{time:.6g} {volts:g}" for time, volts in points) + ")")
        for pin in cell.outputs:
            load = self.loads[copy.load] if copy.arc and pin == copy.arc.output else self.loads[0]
            lines.append(f"cl{number}{pin.lower()} {nets[pin]} 0 {load:.6g}")
        return lines

    def _measures(self, copy):
        number, vdd = copy.number, self.vdd
        lines = []
        for edge, begin, end in self.windows():
            tag = f"{edge[0]}{number}"
            if copy.arc:
                output = f"{copy.arc.output.lower()}{number}"
                out_edge = copy.arc.output_edge(edge)
                first, second = (self.lower, self.upper) if out_edge == "rise" else (self.upper, self.lower)
                lines += [
                    f".meas tran d{tag} trig v(in{number}) val={self.middle * vdd:.6g} {edge}=1 td={begin:.6g}"
                    f" targ v({output}) val={self.middle * vdd:.6g} {out_edge}=1 td={begin:.6g}",
                    f".meas tran s{tag} trig v({output}) val={first * vdd:.6g} {out_edge}=1 td={begin:.6g}"
                    f" targ v({output}) val={second * vdd:.6g} {out_edge}=1 td={begin:.6g}",
                    f".meas tran v{tag} find v({output}) at={end:.6g}",
                ]
                copy.names += [f"d{tag}", f"s{tag}", f"v{tag}"]
            measures, names = supply_measures(tag, number, f"vin{number}", begin, end)
            lines += measures
            copy.names += names
        return lines

    def expected(self):
        return [name for copy in self.copies for name in copy.names]
