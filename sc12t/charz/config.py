# Characterisation settings, corners and cells

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sc12t.charz.logic import CellLogic
from sc12t.charz.razor import INPUTS as RAZOR_INPUTS, OUTPUTS as RAZOR_OUTPUTS, RazorCell
from sc12t.charz.sequential import SeqCell

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = ROOT / "tech" / "charz.toml"
CORNERS = ROOT / "signoff" / "cells.limits.toml"
LIBRARY = ROOT / "cells" / "library.toml"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
KIT = "sky130"
PROCESSES = ("tt", "ss", "ff")
ROLES = ("logic", "tap", "fill", "latch", "flip-flop", "razor")


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Cell:
    name: str
    role: str
    ports: list
    logic: CellLogic = None
    drive: int = 1
    footprint: str = ""

    @property
    def inputs(self):
        return self.logic.inputs if self.logic else []

    @property
    def outputs(self):
        return self.logic.outputs if self.logic else []


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"there is no file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def corners(path=CORNERS):
    data, found = read_toml(path), []
    if data.get("kit") != KIT:
        raise ConfigError(f"{path} names kit {data.get('kit')!r}; the characteriser has models for {KIT} only")
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ConfigError(f"{path}: a [[corner]] needs name, process, vdd and temp") from None
        if corner.process not in PROCESSES:
            raise ConfigError(f"{path}: corner {corner.name} has process {corner.process}, not one of {', '.join(PROCESSES)}")
        if not corner.vdd > 0 or not math.isfinite(corner.vdd) or not math.isfinite(corner.temp):
            raise ConfigError(f"{path}: corner {corner.name} has a supply of {corner.vdd} V at {corner.temp} C")
        if any(other.name == corner.name for other in found):
            raise ConfigError(f"{path}: two corners are named {corner.name}")
        found.append(corner)
    if not found:
        raise ConfigError(f"{path} has no [[corner]]")
    return found


def typical(found):
    """The one corner with process tt, which gives the Verilog delays, the pin capacitances of the
    datasheets and the corner of the cell_compare bench."""
    typical_ = [corner for corner in found if corner.process == "tt"]
    if len(typical_) != 1:
        raise ConfigError(f"{len(typical_)} corners have process tt; exactly one typical corner is needed")
    return typical_[0]


def settings(path=SETTINGS):
    data = read_toml(path)
    try:
        thresholds, tables, transient = data["thresholds"], data["tables"], data["transient"]
        lower, middle, upper = (number(thresholds[key]) for key in ("slew_lower", "delay", "slew_upper"))
        slews, loads = [number(v) for v in tables["slews"]], [number(v) for v in tables["loads_per_drive"]]
        start, settle, step, settled = (number(transient[key]) for key in ("start", "settle", "max_step", "settled_pct"))
        gmin, entry, options = number(data["leakage"]["gmin"]), tables["specify_entry"], transient["options"]
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{path}: missing or unreadable setting {error}") from None
    if not 0 < lower < middle < upper < 100:
        raise ConfigError(f"{path}: thresholds must rise within 0 to 100 % (slew_lower, delay, slew_upper)")
    for name, index in (("slews", slews), ("loads_per_drive", loads)):
        if len(index) < 2 or index[0] <= 0 or any(b <= a for a, b in zip(index, index[1:])):
            raise ConfigError(f"{path}: {name} must hold two or more rising values above 0")
    if not (isinstance(entry, list) and len(entry) == 2 and all(type(at) is int for at in entry)
            and 0 <= entry[0] < len(slews) and 0 <= entry[1] < len(loads)):
        raise ConfigError(f"{path}: specify_entry must be a slew and a load index of the tables")
    if not isinstance(options, str):
        raise ConfigError(f"{path}: transient.options must be a string of ngspice options")
    try:
        constraints, idle = data["constraints"], number(data["sequential"]["idle"])
        indices, steps = constraints["slews"], constraints["steps"]
        pushout, glitch, guard, hold = (number(constraints[key]) for key in ("pushout_pct", "glitch_pct", "guard", "settle"))
        session_step = number(constraints["max_step"])
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{path}: missing or unreadable constraint setting {error}") from None
    if not (isinstance(indices, list) and len(indices) >= 2 and all(type(at) is int and 0 <= at < len(slews) for at in indices)
            and indices == sorted(set(indices))):
        raise ConfigError(f"{path}: constraints.slews must be two or more rising indices of the slews")
    try:
        razor_idle, razor_settle = (number(data["razor"][key]) for key in ("idle", "settle"))
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{path}: missing or unreadable Razor register setting {error}") from None
    if razor_idle <= 0 or razor_settle <= 0:
        raise ConfigError(f"{path}: razor.idle and razor.settle must be above 0")
    if session_step <= 0:
        raise ConfigError(f"{path}: constraints.max_step must be above 0")
    if type(steps) is not int or steps < 1 or not 0 < pushout < 100 or not 0 < glitch < 50 or guard <= 0 or hold <= 0 or idle <= 0:
        raise ConfigError(f"{path}: constraints need steps from 1, pushout_pct within 0 to 100, glitch_pct within 0 to 50, "
                          "and guard, settle and sequential.idle above 0")
    if start < 0 or settle <= 0 or step <= 0 or not 0 < settled < 50 or gmin <= 0:
        raise ConfigError(f"{path}: start must be 0 or more, settle, max_step and gmin above 0, and settled_pct within 0 to 50")
    return data


def number(value):
    """A finite number from TOML, where true and false are no numbers."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is no finite number")
    return float(value)


def subckt_ports(netlist, name):
    """The port order of a .subckt in a SPICE file."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ConfigError(f"there is no netlist {netlist}")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.findall(rf"^\.subckt[ \t]+{re.escape(name)}[ \t]+([^\n]*)$", text, re.M | re.I)
    if len(found) != 1:
        raise ConfigError(f"{netlist} has {len(found) or 'no'} .subckt {name}")
    return [word for word in found[0].split() if "=" not in word]


def cell(name, netlist, path=LIBRARY):
    entries = read_toml(path)
    if name not in entries:
        raise ConfigError(f"{path} has no entry for {name}")
    entry, ports = entries[name], subckt_ports(netlist, name)
    role = entry.get("role", "logic")
    if role not in ROLES:
        raise ConfigError(f"{path}: {name} has role {role}, not one of {', '.join(ROLES)}")
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise ConfigError(f"{name}: the netlist has no port {', '.join(missing)}")
    if role in ("latch", "flip-flop"):
        return sequential_cell(name, path, entry, ports)
    if role == "razor":
        return razor_cell(name, path, entry, ports)
    if role != "logic":
        if set(ports) != set(SUPPLIES):
            raise ConfigError(f"{name} has role {role} but signal ports {', '.join(p for p in ports if p not in SUPPLIES)}")
        return Cell(name, role, ports)
    functions = entry.get("functions") or {}
    if not functions:
        raise ConfigError(f"{path}: {name} has no functions")
    inputs = [port for port in ports if port not in SUPPLIES and port not in functions]
    absent = [output for output in functions if output not in ports]
    if absent:
        raise ConfigError(f"{name}: the netlist has no output {', '.join(absent)}")
    drive = entry.get("drive", 1)
    if type(drive) is not int or drive < 1:
        raise ConfigError(f"{path}: {name} has drive {drive!r}; give a whole number from 1")
    return Cell(name, role, ports, CellLogic(name, inputs, functions), drive, entry.get("footprint", name.rsplit("_", 1)[0]))


def sequential_cell(name, path, entry, ports):
    """A latch or a flip-flop: its clock, data and output pins must be the netlist's signal ports."""
    try:
        clock, data, output = (entry[key] for key in ("clock", "data", "output"))
    except KeyError as error:
        raise ConfigError(f"{path}: {name} has role {entry['role']} but no {error.args[0]} pin") from None
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted({clock, data, output}) or len({clock, data, output}) != 3:
        raise ConfigError(f"{name}: the netlist's signal ports are {', '.join(signals)}, not clock {clock}, data {data} and output {output}")
    drive = entry.get("drive", 1)
    if type(drive) is not int or drive < 1:
        raise ConfigError(f"{path}: {name} has drive {drive!r}; give a whole number from 1")
    return SeqCell(name, entry["role"], ports, clock, data, output, drive, entry.get("footprint", name.rsplit("_", 1)[0]))


def razor_cell(name, path, entry, ports):
    """A Razor register: its signal ports must be the register's inputs and outputs."""
    signals = [port for port in ports if port not in SUPPLIES]
    expected = RAZOR_INPUTS + RAZOR_OUTPUTS
    if sorted(signals) != sorted(expected):
        raise ConfigError(f"{name}: the netlist's signal ports are {', '.join(signals)}, not those of a Razor register "
                          f"({', '.join(expected)})")
    drive = entry.get("drive", 1)
    if type(drive) is not int or drive < 1:
        raise ConfigError(f"{path}: {name} has drive {drive!r}; give a whole number from 1")
    return RazorCell(name, ports, drive, entry.get("footprint", name.rsplit("_", 1)[0]))
