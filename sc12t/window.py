# Razor register window bench

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from liberty.parser import parse_liberty

from sc12t.charz.ngspice import SimulationError
from sc12t.charz.sequential import data_points, pwl_text
from sc12t.charz.session import Session, read_step

CELL = "razor_dfxtp_1"
PORTS = ("CLK", "CLKD", "D", "RESTORE", "VGND", "VNB", "VPB", "VPWR", "ERR", "Q")
NS = 1e-9
PS_PER_NS = 1000

# Clocking, in ns. t_d stays well below half the period, so that the delayed edge and CLK's fall are apart.
# The slew runs from 20% to 80% of the supply, as in the Liberty.
PERIOD = 8.0
DELAY = 0.4 * PERIOD
SLEW = 0.1
SLEW_SHARE = 0.6
FIRST = 2.0
# Load on Q and ERR, in pF
LOAD = 0.008

# The characteriser's solver and tolerances, less its tight trtol, which triples the run time of a deck that
# only reads settled levels
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16"
MAX_STEP = 0.02

# How far every data and RESTORE edge keeps from its Liberty limit, in ns
MARGIN = 0.1
# Arrival times within this of a limit count as on it, in ns
TOLERANCE = 1e-6

# Sample points: Q as shares of the period after its main edge, ERR as shares of the time from its delayed
# edge to the next main edge
Q_SAMPLES = (0.25, 0.5, 0.75, 0.97)
ERR_SAMPLES = (0.1, 0.3, 0.55, 0.8, 0.97)

# The shadow search judges ERR xor Q from this share of the time from the delayed edge to the next main edge
SEARCH_FROM = 0.3

# The restore past the lead limit goes this share of the limit further, or at least this far in ns
PAST_SHARE = 0.3
PAST_LEAST = 0.02

# Searches: arrival offsets from the edge in ns, halvings after both ends, and the greatest deviation
# (share of the supply) of a trial that still counts as caught
BRACKET = (-0.8, 0.4)
STEPS = 8
CAUGHT = 0.1

# ngspice reports an aborted transient without an error line, and its later measures then fail
ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted|interrupted", re.I)

FIXED_ROWS = ("early", "late", "restore", "after_restore", "restore_lead", "restore_past_lead")


class WindowError(ValueError):
    pass


# Liberty limits
@dataclass(frozen=True)
class Limits:
    """The constraints of the register at one corner, in ns."""
    setup_clk: float
    hold_clk: float
    setup_clkd: float
    hold_clkd: float
    setup_restore: float
    hold_restore: float
    clkd_low: float
    lead: float
    # The lead at the bench's own slew, which the restore past the limit goes beyond; None takes the lead above
    lead_here: float = None


BOTH = ("rise_constraint", "fall_constraint")
# Each limit: pin, related pin, timing type, the when it must carry (None: any), the tables it takes
GROUPS = {
    "setup_clk": ("D", "CLK", "setup_rising", "!RESTORE", BOTH),
    "hold_clk": ("D", "CLK", "hold_rising", "!RESTORE", BOTH),
    "setup_clkd": ("D", "CLKD", "setup_rising", None, BOTH),
    "hold_clkd": ("D", "CLKD", "hold_rising", None, BOTH),
    "setup_restore": ("RESTORE", "CLK", "setup_rising", None, BOTH),
    "hold_restore": ("RESTORE", "CLK", "hold_rising", None, BOTH),
    "clkd_low": ("CLKD", "CLKD", "min_pulse_width", None, ("fall_constraint",)),
    "lead": ("CLKD", "CLK", "non_seq_hold_rising", "RESTORE", ("fall_constraint",)),
}


def unquoted(value):
    return str(value).strip().strip('"')


def greatest(group, kinds, what):
    """The greatest value over the named tables of a timing group, each of which must be there."""
    found = []
    for kind in kinds:
        tables = group.get_groups(kind)
        if len(tables) != 1:
            raise WindowError(f"{what} has {len(tables)} {kind} tables, not one")
        try:
            values = tables[0].get_array("values")
        except Exception as error:
            raise WindowError(f"{what}: the {kind} table can't be read ({error})") from None
        if values.size == 0 or not all(math.isfinite(value) for value in values.flat):
            raise WindowError(f"{what}: the {kind} table holds no finite values")
        found.append(float(values.max()))
    return max(found)


def read_limits(path, cell=CELL):
    """The limits of the register from the greatest value of each of its constraint tables."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"there is no Liberty {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise WindowError(f"{path} can't be read as Liberty: {error}") from None
    if unquoted(library["time_unit"]) != "1ns":
        raise WindowError(f"{path} has time_unit {library['time_unit']}, and the bench reads ns")
    cells = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == cell]
    if len(cells) != 1:
        raise WindowError(f"{path} has {len(cells)} cells {cell}, not one")

    # Take each limit from its one timing group
    pins = {unquoted(pin.args[0]): pin for pin in cells[0].get_groups("pin")}
    values = {}
    for name, (pin, related, kind, when, tables) in GROUPS.items():
        what = f"{cell} pin {pin} {kind} related to {related}"
        if pin not in pins:
            raise WindowError(f"{path}: {cell} has no pin {pin}")
        found = [group for group in pins[pin].get_groups("timing")
                 if group["related_pin"] is not None and unquoted(group["related_pin"]) == related
                 and group["timing_type"] is not None and unquoted(group["timing_type"]) == kind
                 and (when is None or group["when"] is not None and unquoted(group["when"]) == when)]
        if len(found) != 1:
            condition = f" when {when}" if when else ""
            raise WindowError(f"{path}: {what}{condition} has {len(found)} timing groups, not one")
        values[name] = greatest(found[0], tables, what)

    # Turn the non-sequential hold into the lead it allows
    values["lead"] = -values["lead"]
    return Limits(**values)


def table_at(group, kind, slew, what):
    """A 2 x 2 or larger constraint table at one slew of both pins, linear between its index points."""
    tables = group.get_groups(kind)
    if len(tables) != 1:
        raise WindowError(f"{what} has {len(tables)} {kind} tables, not one")
    try:
        values = tables[0].get_array("values")
        first, second = (list(tables[0].get_array(index)[0]) for index in ("index_1", "index_2"))
    except Exception as error:
        raise WindowError(f"{what}: the {kind} table can't be read ({error})") from None
    if values.shape != (len(first), len(second)) or len(first) < 2 or len(second) < 2:
        raise WindowError(f"{what}: the {kind} table is not a table of its two indexes")

    def weights(index):
        if not index[0] <= slew <= index[-1]:
            raise WindowError(f"{what}: the slew {slew:g} ns lies outside the {kind} table's index")
        upper = next(number for number in range(1, len(index)) if slew <= index[number])
        share = (slew - index[upper - 1]) / (index[upper] - index[upper - 1])
        return upper - 1, upper, share

    low, high, share = weights(first)
    left, right, part = weights(second)
    return float((1 - share) * ((1 - part) * values[low, left] + part * values[low, right])
                 + share * ((1 - part) * values[high, left] + part * values[high, right]))


def lead_at(path, slew, cell=CELL):
    """The largest lead of CLKD's fall over CLK's rise at a restore edge at one slew of both pins, in ns."""
    library = parse_liberty(Path(path).read_text()) if Path(path).is_file() else None
    if library is None:
        raise WindowError(f"there is no Liberty {path}")
    cells = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == cell]
    pins = [pin for pin in (cells[0].get_groups("pin") if len(cells) == 1 else []) if unquoted(pin.args[0]) == "CLKD"]
    groups = [group for pin in pins for group in pin.get_groups("timing") if group["related_pin"] is not None
              and unquoted(group["related_pin"]) == "CLK" and unquoted(group["timing_type"]) == "non_seq_hold_rising"]
    if len(groups) != 1:
        raise WindowError(f"{path}: {cell} has {len(groups)} non_seq_hold_rising groups of CLKD to CLK, not one")
    return -table_at(groups[0], "fall_constraint", slew, f"{cell} lead of CLKD to CLK")


def setups_at(path, slew, cell=CELL):
    """The larger setup of D's two edges to CLK (RESTORE low) and to CLKD at one slew of both pins, in ns: the
    Liberty's side of the comparison with the searches."""
    library = parse_liberty(Path(path).read_text()) if Path(path).is_file() else None
    if library is None:
        raise WindowError(f"there is no Liberty {path}")
    cells = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == cell]
    pins = [pin for pin in (cells[0].get_groups("pin") if len(cells) == 1 else []) if unquoted(pin.args[0]) == "D"]
    if len(pins) != 1:
        raise WindowError(f"{path} has no one cell {cell} with one pin D")
    found = {}
    for name, related in (("main", "CLK"), ("shadow", "CLKD")):
        groups = [group for group in pins[0].get_groups("timing") if group["related_pin"] is not None
                  and unquoted(group["related_pin"]) == related and unquoted(group["timing_type"]) == "setup_rising"]
        if len(groups) != 1:
            raise WindowError(f"{path}: {cell} pin D has {len(groups)} setup_rising groups related to {related}, not one")
        found[name] = max(table_at(groups[0], kind, slew, f"{cell} setup of D to {related}")
                          for kind in ("rise_constraint", "fall_constraint"))
    return found


# Clocking
@dataclass(frozen=True)
class Clocking:
    """CLK of one period and 50% duty, and CLKD falling with each main edge and rising t_d later, in ns.
    Edges are the 50% points of straight ramps whose 20% to 80% time is the slew."""
    period: float
    delay: float
    slew: float
    edges: int
    first: float = FIRST
    share: float = SLEW_SHARE

    def __post_init__(self):
        if not (self.period > 0 and self.slew > 0 and 0 < self.share <= 1):
            raise WindowError(f"a clock needs a positive period and slew, not {self.period:g} and {self.slew:g} ns")
        if self.delay <= 0:
            raise WindowError(f"the delayed edge comes {self.delay:g} ns after the main edge; it must come after it")
        if self.delay > self.period / 2 - 2 * self.ramp:
            raise WindowError(f"t_d of {self.delay:g} ns leaves the delayed edge less than two ramps before "
                              f"CLK's fall at {self.period / 2:g} ns")
        if self.first < 2 * self.ramp or type(self.edges) is not int or self.edges < 1:
            raise WindowError("the clock needs one or more main edges, the first two ramps after the start")

    @property
    def ramp(self):
        return self.slew / self.share

    @property
    def end(self):
        return self.main(self.edges)

    def main(self, edge):
        return self.first + edge * self.period

    def delayed(self, edge):
        return self.main(edge) + self.delay

    def fall(self, edge):
        return self.main(edge) + self.period / 2

    def check(self, limits):
        if self.delay < limits.clkd_low:
            raise WindowError(f"CLKD's low pulse of {self.delay:g} ns is shorter than the least low width "
                              f"{limits.clkd_low:g} ns")

    def clk_toggles(self):
        return [moment for edge in range(self.edges) for moment in (self.main(edge), self.fall(edge))]

    def clkd_toggles(self, leads):
        """CLKD's falls and rises, each fall earlier than its main edge by that edge's lead."""
        found = []
        for edge in range(self.edges):
            fall = self.main(edge) - leads.get(edge, 0.0)
            before = self.delayed(edge - 1) if edge else 0.0
            if fall < before + self.ramp - TOLERANCE:
                raise WindowError(f"a lead of {leads[edge]:g} ns at main edge {edge} leaves CLKD no time high")
            if fall > self.delayed(edge) - self.ramp + TOLERANCE:
                raise WindowError(f"a lead of {leads[edge]:g} ns at main edge {edge} leaves CLKD no time low")
            found += [fall, self.delayed(edge)]
        return found


# Arrivals
def early(clocking, limits, edge):
    """Data that the main flip-flop catches: before the main edge by the setup and the margin."""
    return clocking.main(edge) - max(limits.setup_clk, 0.0) - MARGIN


def late(clocking, limits, edge):
    """Data that misses the main edge and that the shadow catches: the latest arrival before the delayed edge."""
    arrival = clocking.delayed(edge) - max(limits.setup_clkd, 0.0) - MARGIN
    if arrival < clocking.main(edge) + max(limits.hold_clk, 0.0) + MARGIN - TOLERANCE:
        raise WindowError(f"no arrival fits between main edge {edge} with its hold and delayed edge {edge} with its setup")
    return arrival


def again(clocking, limits, edge):
    """Data moving again once the shadow holds: after the delayed edge by the hold and the margin."""
    return clocking.delayed(edge) + max(limits.hold_clkd, 0.0) + MARGIN


def level_at(start, toggles, moment):
    return (start + sum(1 for toggle in toggles if toggle <= moment)) % 2


@dataclass
class Copy:
    """One register in the deck, with its own D, RESTORE and CLKD. D starts at the polarity and RESTORE low, and
    each toggles at its times. rows maps each row to the (output, main edge) pairs that it judges."""
    tag: str
    polarity: int
    data: list
    restore: list = field(default_factory=list)
    leads: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    restore_differs: bool = False


@dataclass(frozen=True)
class Sample:
    """One judged level: Q, ERR, or the shadow (read as ERR xor Q), at a time in ns."""
    row: str
    tag: str
    output: str
    moment: float
    level: int


def guard(copy, clocking, limits):
    """Refuse a copy whose D or RESTORE moves inside the setup and hold of an edge, or within a ramp of another move."""
    for pin, toggles in (("D", copy.data), ("RESTORE", copy.restore)):
        for before, after in zip([0.0] + list(toggles), toggles):
            if after - before < clocking.ramp - TOLERANCE:
                raise WindowError(f"{copy.tag}: {pin} moves at {after:.4f} ns, within a ramp of its move before")
    for edge in range(clocking.edges):
        main, delayed = clocking.main(edge), clocking.delayed(edge)
        lead = copy.leads.get(edge, 0.0)
        windows = [("D", copy.data, main - max(limits.setup_clk, lead) - MARGIN, main + limits.hold_clk + MARGIN, "main"),
                   ("D", copy.data, delayed - limits.setup_clkd - MARGIN, delayed + limits.hold_clkd + MARGIN, "delayed"),
                   ("RESTORE", copy.restore, main - limits.setup_restore - MARGIN, main + limits.hold_restore + MARGIN, "main")]
        for pin, toggles, begin, end, kind in windows:
            for moment in toggles:
                if begin + TOLERANCE < moment < end - TOLERANCE:
                    raise WindowError(f"{copy.tag}: {pin} moves at {moment:.4f} ns, inside {begin:.4f} to {end:.4f} ns "
                                      f"around {kind} edge {edge}")


def expected(copy, clocking, limits):
    """The samples of every row of a copy, from what the register must do with its inputs."""
    guard(copy, clocking, limits)

    def data(moment):
        return level_at(copy.polarity, copy.data, moment)

    def restoring(edge):
        return level_at(0, copy.restore, clocking.main(edge))

    def stored(edge):
        if not restoring(edge):
            return data(clocking.main(edge))
        if edge == 0:
            raise WindowError(f"{copy.tag}: a restore at the first main edge has no shadow value to load")
        shadow = data(clocking.delayed(edge - 1))
        if copy.restore_differs and data(clocking.main(edge)) == shadow:
            raise WindowError(f"{copy.tag}: D equals the shadow at restore edge {edge}, so a swapped mux would pass")
        return shadow

    # Sample each judged output until the next main edge
    samples = []
    for row, judged in copy.rows.items():
        for output, edge in judged:
            if edge + 1 > clocking.edges:
                raise WindowError(f"{copy.tag}: main edge {edge} is judged until main edge {edge + 1}, past the deck's end")
            if output == "Q":
                moments, level = [clocking.main(edge) + share * clocking.period for share in Q_SAMPLES], stored(edge)
            elif output == "ERR":
                span = clocking.period - clocking.delay
                moments = [clocking.delayed(edge) + share * span for share in ERR_SAMPLES]
                level = stored(edge) ^ data(clocking.delayed(edge))
            else:
                raise WindowError(f"{copy.tag}: no output {output}")
            samples += [Sample(row, copy.tag, output, moment, level) for moment in moments]
    return samples


def fixed_copies(clocking, limits):
    """Both polarities of early and late data at main edge 1, and of restores at main edge 2 after late data at 1."""
    # The lead above is the smallest over the table's slews, so the restore past it starts from the lead at the
    # bench's slew, which is larger
    here = limits.lead if limits.lead_here is None else max(limits.lead, limits.lead_here)
    past = here + max(PAST_SHARE * abs(here), PAST_LEAST)
    restore = [clocking.fall(1), clocking.fall(2)]
    copies = []
    for polarity in (0, 1):
        first = [late(clocking, limits, 1), again(clocking, limits, 1)]
        equal = first + [late(clocking, limits, 2), again(clocking, limits, 2)]
        differ = first + [early(clocking, limits, 2), late(clocking, limits, 2), again(clocking, limits, 2)]
        copies += [
            Copy(f"early{polarity}", polarity, [early(clocking, limits, 1), again(clocking, limits, 1)],
                 rows={"early": [("Q", 1), ("ERR", 1)]}),
            Copy(f"late{polarity}", polarity, first, rows={"late": [("Q", 1), ("ERR", 1)]}),
            Copy(f"restore{polarity}", polarity, equal, restore, restore_differs=True,
                 rows={"restore": [("Q", 2)], "after_restore": [("Q", 2), ("ERR", 2)]}),
            Copy(f"differ{polarity}", polarity, differ, restore, rows={"after_restore": [("Q", 2), ("ERR", 2)]}),
            Copy(f"lead{polarity}", polarity, equal, restore, {2: limits.lead}, restore_differs=True,
                 rows={"restore_lead": [("Q", 2)]}),
            Copy(f"past{polarity}", polarity, equal, restore, {2: past}, restore_differs=True,
                 rows={"restore_past_lead": [("Q", 2)]}),
        ]
    return copies


# Deck
class Deck:
    """The copies of the register on one clock, read at their samples in one ngspice session."""

    def __init__(self, copies, clocking, vdd, header, netlist, title):
        self.copies, self.clocking, self.vdd, self.title = copies, clocking, vdd, title
        self.header, self.netlist = Path(header), Path(netlist)
        for path, what in ((self.header, "header"), (self.netlist, "netlist")):
            if not path.is_file():
                raise WindowError(f"there is no {what} {path}")
        tags = [copy.tag for copy in copies]
        if len(set(tags)) != len(tags) or not all(tag.isidentifier() for tag in tags):
            raise WindowError("every copy needs a tag of its own, of letters, digits and _")

    def wave(self, start, toggles):
        return pwl_text(data_points(self.vdd, start, [moment * NS for moment in toggles], self.clocking.ramp * NS))

    def source(self, name, net, start, toggles):
        if not toggles:
            return f"{name} {net} 0 {start * self.vdd:g}"
        return f"{name} {net} 0 pwl({self.wave(start, toggles)})"

    def clkd_net(self, copy):
        return f"clkd_{copy.tag}" if copy.leads else "clkd"

    def text(self):
        """The deck: the bench's header and netlist, the supplies and clocks, and every copy with its sources."""
        clocking = self.clocking
        lines = [f"* {self.title}, written by sc12t.window", f'.include "{self.header.resolve()}"',
                 f'.include "{self.netlist.resolve()}"', f".option {OPTIONS}",
                 f"vpwr vpwr 0 {self.vdd:g}", "vgnd vgnd 0 0",
                 self.source("vclk", "clk", 0, clocking.clk_toggles()),
                 self.source("vclkd", "clkd", 1, clocking.clkd_toggles({}))]

        # Give each copy its own data, RESTORE and, where it leads, CLKD
        for copy in self.copies:
            tag = copy.tag
            nets = {"CLK": "clk", "CLKD": self.clkd_net(copy), "D": f"d_{tag}", "RESTORE": f"r_{tag}", "VGND": "vgnd",
                    "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "ERR": f"err_{tag}", "Q": f"q_{tag}"}
            if copy.leads:
                lines.append(self.source(f"vclkd_{tag}", f"clkd_{tag}", 1, clocking.clkd_toggles(copy.leads)))
            lines += [self.source(f"vd_{tag}", f"d_{tag}", copy.polarity, copy.data),
                      self.source(f"vr_{tag}", f"r_{tag}", 0, copy.restore),
                      f"x{tag} {' '.join(nets[port] for port in PORTS)} {CELL}",
                      f"cq_{tag} q_{tag} 0 {LOAD}p", f"cerr_{tag} err_{tag} 0 {LOAD}p"]
        return "\n".join(lines + [".end"]) + "\n"

    def step(self, samples, altered=()):
        """The commands of one transient: new data for the altered copies, the run, and a measure of each sample."""
        commands = [f"alter @vd_{copy.tag}[pwl] = [ {self.wave(copy.polarity, copy.data)} ]" for copy in altered]
        step = min(self.clocking.ramp / 4, MAX_STEP)
        commands.append(f"tran {step * NS:.4g} {self.clocking.end * NS:.6g} 0 {MAX_STEP * NS:.4g}")
        for number, sample in enumerate(samples):
            commands += [f"meas tran {name} find v({net}_{sample.tag}) at={sample.moment * NS:.6g}"
                         for name, net in measured(sample, number)]
        return commands + ["destroy all"]


def measured(sample, number):
    """(measure name, net) of what a sample reads."""
    nets = {"Q": ["q"], "ERR": ["err"], "SHADOW": ["q", "err"]}.get(sample.output)
    if nets is None:
        raise WindowError(f"a sample can't read {sample.output}")
    return [(f"{net}{number}", net) for net in nets]


def deviations(samples, values, vdd):
    """How far each sample is from its level, as a share of the supply; a measure that found nothing counts as 1."""
    found = []
    for number, sample in enumerate(samples):
        readings = [values[name] for name, _ in measured(sample, number)]
        if any(reading is None for reading in readings):
            found.append(1.0)
            continue
        seen = abs(readings[1] - readings[0]) if sample.output == "SHADOW" else readings[0]
        found.append(abs(seen / vdd - sample.level))
    return found


def worst_by_row(samples, found):
    """The greatest deviation of each row's samples."""
    if len(samples) != len(found):
        raise WindowError(f"{len(found)} deviations for {len(samples)} samples")
    worst = {}
    for sample, value in zip(samples, found):
        worst[sample.row] = max(worst.get(sample.row, value), value)
    return worst


def read_deviations(lines, samples, vdd):
    """The deviation of each sample from the lines that ngspice printed for a step. Every measure must be printed
    once as a number or fail as a measure; any other error fails the step."""
    aborted = [line.strip() for line in lines if ABORTED.search(line)]
    if aborted:
        raise SimulationError(f"the transient did not finish: {aborted[0]}")
    names = [name for number, sample in enumerate(samples) for name, _ in measured(sample, number)]
    return deviations(samples, read_step(lines, names, may_fail=names), vdd)


def simulate(deck, folder, stem, steps):
    """Run each step's samples (after altering its copies) in one session; yield each step's deviations."""
    with Session(deck.text(), folder, stem) as session:
        for samples, altered in steps:
            yield read_deviations(session.send(deck.step(samples, altered)), samples, deck.vdd)
    wall, cpu = session.close()
    if session.process.returncode != 0:
        raise SimulationError(f"ngspice exited with {session.process.returncode} on {session.deck}")
    print(f"{stem}: ngspice took {wall:.1f} s wall and {cpu:.1f} s CPU", flush=True)


# Searches
class Search:
    """The latest arrival, as an offset from its edge, that passes: bisection over a fixed number of steps
    inside the bracket once its lower end passes and its upper end fails. A bracket whose ends both pass
    ends at its upper end, and any other unbracketed search at its lower end, and neither fails the run."""

    def __init__(self, name, polarity, bracket=BRACKET, steps=STEPS):
        low, high = bracket
        if not low < high or type(steps) is not int or steps < 1:
            raise WindowError(f"a search needs a rising bracket and one or more steps, not {bracket} and {steps!r}")
        self.name, self.polarity, self.bracket, self.steps = name, polarity, (low, high), steps
        self.low, self.high = low, high
        self.tried, self.bracketed, self.done = [], None, 0

    @property
    def finished(self):
        return self.bracketed is False or self.done == self.steps

    def offset(self):
        if len(self.tried) < 2:
            return (self.low, self.high)[len(self.tried)]
        return (self.low + self.high) / 2

    def update(self, passed):
        if self.finished:
            raise WindowError(f"the {self.name} search of polarity {self.polarity} has ended")
        offset = self.offset()
        self.tried.append((offset, passed))
        if len(self.tried) == 1:
            return
        if len(self.tried) == 2:
            low, high = self.tried[0][1], passed
            self.bracketed = low and not high
            if low and high:
                self.low = self.high
            return
        if passed:
            self.low = offset
        else:
            self.high = offset
        self.done += 1

    @property
    def latest(self):
        return self.low


def search_copy(search, clocking, limits):
    """The copy of a search at its offset: new data at the offset from main edge 1 or delayed edge 1, moving
    back once the shadow holds."""
    old, new = search.polarity, 1 - search.polarity
    tag = f"{search.name}{search.polarity}"
    if search.name == "main":
        toggles = [clocking.main(1) + search.offset(), again(clocking, limits, 1)]
        return Copy(tag, old, toggles), [Sample("main", tag, "Q", clocking.main(1) + share * clocking.period, new)
                                         for share in Q_SAMPLES]
    span = clocking.period - clocking.delay
    back = clocking.delayed(1) + search.bracket[1] + max(limits.hold_clkd + MARGIN, 2 * clocking.ramp)
    toggles = [clocking.delayed(1) + search.offset(), back]
    # A datum at the shadow's limit reaches ERR a D-to-ERR delay after it (about 0.7 ns at ss_125C_1v60), which
    # is no part of the capture, so the search judges the shadow from SEARCH_FROM of the span on
    return Copy(tag, old, toggles), [Sample("shadow", tag, "SHADOW", clocking.delayed(1) + share * span, new)
                                     for share in ERR_SAMPLES if share >= SEARCH_FROM]


def run_searches(limits, vdd, header, netlist, folder, corner):
    """The main and shadow searches in both polarities, each step of all four in one transient."""
    clocking = Clocking(PERIOD, DELAY, SLEW, 2)
    clocking.check(limits)
    searches = [Search(name, polarity) for name in ("main", "shadow") for polarity in (0, 1)]
    built = [search_copy(search, clocking, limits) for search in searches]
    deck = Deck([copy for copy, _ in built], clocking, vdd, header, netlist, f"razor_edges at {corner}")

    def steps():
        while not all(search.finished for search in searches):
            built[:] = [search_copy(search, clocking, limits) for search in searches]
            yield [sample for _, samples in built for sample in samples], [copy for copy, _ in built]

    # Judge each search by its own samples
    for found in simulate(deck, folder, "razor_edges", steps()):
        start, words = 0, []
        for search, (_, samples) in zip(searches, built):
            passed = max(found[start:start + len(samples)]) <= CAUGHT
            start += len(samples)
            if not search.finished:
                words.append(f"{search.name} {search.polarity} {'caught' if passed else 'missed'} at "
                             f"{search.offset() * PS_PER_NS:.1f} ps")
                search.update(passed)
        print("razor_edges: " + ", ".join(words), flush=True)
    return clocking, searches


def edge_figures(clocking, searches, setups):
    """The earlier latest arrival of the two polarities of each search, the window between them, and how far
    each arrival lies past the Liberty's setup at the bench's slew (the setup's push-out criterion sits a
    little before the last arrival that is still caught)."""
    figures = {}
    for name in ("main", "shadow"):
        chosen = [search for search in searches if search.name == name]
        figures[f"{name}_latest_ps"] = min(search.latest for search in chosen) * PS_PER_NS
        figures[f"{name}_bracketed"] = int(all(search.bracketed for search in chosen))
        figures[f"{name}_past_setup_ps"] = figures[f"{name}_latest_ps"] + setups[name] * PS_PER_NS
    figures["t_d_ps"], figures["period_ps"] = clocking.delay * PS_PER_NS, clocking.period * PS_PER_NS
    figures["window_ps"] = figures["t_d_ps"] + figures["shadow_latest_ps"] - figures["main_latest_ps"]
    return figures


def run_fixed(limits, vdd, header, netlist, folder, corner):
    """The greatest deviation of each fixed row, from one transient of every copy."""
    clocking = Clocking(PERIOD, DELAY, SLEW, 3)
    clocking.check(limits)

    # Plan the copies and what each must show
    copies = fixed_copies(clocking, limits)
    samples = [sample for copy in copies for sample in expected(copy, clocking, limits)]
    deck = Deck(copies, clocking, vdd, header, netlist, f"razor_window at {corner}")
    print(f"razor_window: {len(copies)} copies, {len(samples)} samples over {clocking.end:g} ns at {corner}", flush=True)

    # Simulate and keep the worst sample of each row
    found = list(simulate(deck, folder, "razor_window", [(samples, [])]))
    worst = worst_by_row(samples, found[0])
    missing = [row for row in FIXED_ROWS if row not in worst]
    if missing:
        raise WindowError(f"no sample judges the rows {', '.join(missing)}")
    return {row: worst[row] for row in FIXED_ROWS}


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise WindowError(f"the bench runs under signoff, which sets {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise WindowError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, no number") from None
    corner = os.environ["SIGNOFF_CORNER"]
    return corner, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sc12t.window")
    parser.add_argument("mode", choices=("fixed", "search"))
    args = parser.parse_args(argv)
    bench = "razor_window" if args.mode == "fixed" else "razor_edges"
    began = time.process_time()
    try:
        # Read the corner's limits
        corner, vdd, header, netlist, folder = environment()
        library = Path("lib") / f"sc12t__{corner}.lib"
        limits = replace(read_limits(library), lead_here=lead_at(library, SLEW))
        print(f"{bench}: {corner} limits in ns: " + ", ".join(f"{name} {value:.4f}" for name, value in vars(limits).items()),
              flush=True)

        # Run the cases
        if args.mode == "fixed":
            figures = run_fixed(limits, vdd, header, netlist, folder, corner)
        else:
            setups = setups_at(library, SLEW)
            figures = edge_figures(*run_searches(limits, vdd, header, netlist, folder, corner), setups)
    except (WindowError, SimulationError) as error:
        print(f"{bench} failed: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the figures for signoff
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"{bench}: {corner} took {time.process_time() - began:.1f} s CPU in Python", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
