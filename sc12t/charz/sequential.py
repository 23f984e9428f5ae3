# Constraint search of latches and flip-flops

from dataclasses import dataclass

import numpy as np

from sc12t.charz import search
from sc12t.charz.deck import NS, PF, model_library
from sc12t.charz.ngspice import SimulationError
from sc12t.charz.session import Session, read_step

EDGES = ("rise", "fall")


class SequentialError(ValueError):
    pass


@dataclass
class SeqCell:
    """A latch (transparent while its clock is high) or a flip-flop (storing at the clock's rising edge)."""
    name: str
    role: str
    ports: list
    clock: str
    data: str
    output: str
    drive: int = 1
    footprint: str = ""

    @property
    def inputs(self):
        return [port for port in self.ports if port in (self.clock, self.data)]

    @property
    def outputs(self):
        return [self.output]

    @property
    def latch(self):
        return self.role == "latch"

    def groups(self):
        """The constraint groups, each searched in one session: setup, hold and pulse width."""
        return ["setup", "hold", "pulse"]

    def pulses(self):
        """The clock levels whose least width is searched: a latch's open (high) pulse, a flip-flop's both."""
        return ["high"] if self.latch else ["high", "low"]


def ramp(slew, settings):
    thresholds = settings["thresholds"]
    return slew / ((thresholds["slew_upper"] - thresholds["slew_lower"]) / 100)


class Timeline:
    """The times of one constraint session at one corner, from the slowest ramp.

    c1 is the 50% point of the conditioning clock edge, c2 that of the edge under test, and for a latch
    c3 that of the closing edge under test. `hold` is how long the clock stays at a level between them.
    The guard is how long a reference's data stands settled before the clock's ramp starts."""

    def __init__(self, cell, settings):
        constraints = settings["constraints"]
        slews = [settings["tables"]["slews"][index] * NS for index in constraints["slews"]]
        self.longest = ramp(max(slews), settings)
        self.guard, self.settle = constraints["guard"] * NS, constraints["settle"] * NS
        self.start = settings["transient"]["start"] * NS
        longest, guard, settle = self.longest, self.guard, self.settle
        self.c1 = self.start + longest / 2
        # A latch's data edge must fall inside the open pulse, after its opening ramp
        self.hold = (2 * longest if cell.latch else 1.5 * longest) + guard + settle
        self.c2 = self.c1 + 2 * self.hold
        self.c3 = self.c2 + self.hold
        closing = self.c3 if cell.latch else self.c2
        self.end = closing + 1.5 * longest + guard + settle


def pwl(points):
    """A PWL vector with rising times; equal times are pulled apart by a femtosecond."""
    fixed, last = [], None
    for time, volts in points:
        if last is not None and time <= last:
            time = last + 1e-15
        fixed.append((time, volts))
        last = time
    return fixed


def pwl_text(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def clock_points(vdd, edges, ramp_):
    """A clock that starts low and makes each edge (50% time, rising) in turn; a pulse shorter than its ramps
    becomes a triangle whose 50% points stay where they were asked."""
    points, level = [(0, 0.0)], 0.0
    for number, (middle, rising) in enumerate(edges):
        target = vdd if rising else 0.0
        begin = middle - ramp_ / 2
        if number + 1 < len(edges):
            following = edges[number + 1][0] - ramp_ / 2
            if following < middle + ramp_ / 2:
                # The next edge starts before this one ends: meet at the crossing of the two ramps
                peak_time = (begin + edges[number + 1][0] + ramp_ / 2) / 2
                peak = level + (target - level) * (peak_time - begin) / ramp_
                points += [(begin, level), (peak_time, peak)]
                level = peak
                continue
        points += [(begin, level), (begin + ramp_, target)]
        level = target
    return pwl(points)


def data_points(vdd, start_level, edges, ramp_):
    """Data that starts at start_level and makes each edge (50% time) in turn, each a whole ramp."""
    points, level = [(0, vdd * start_level)], start_level
    for middle in edges:
        begin = middle - ramp_ / 2
        points += [(begin, vdd * level), (begin + ramp_, vdd * (1 - level))]
        level = 1 - level
    return pwl(points)


@dataclass
class ConstraintCopy:
    number: int
    group: str               # setup, hold or pulse
    edge: str                # the data edge under test (rise or fall), or the pulse level (high or low)
    clock_slew: int          # index into the constraint slews
    data_slew: int = 0
    bracket: tuple = ()      # (reference end, failing end), in s
    reference: float = None  # the delay to Q at the reference end, once measured
    value: int = 1           # a pulse-width copy's stored value


class ConstraintSession:
    """One group of one cell at one corner: a copy for each table point and edge, searched together."""

    def __init__(self, cell, corner, settings, netlist, group):
        if group not in cell.groups():
            raise SequentialError(f"{cell.name} has no constraint group {group}")
        self.cell, self.corner, self.settings, self.netlist, self.group = cell, corner, settings, netlist, group
        constraints = settings["constraints"]
        self.slews = [settings["tables"]["slews"][index] * NS for index in constraints["slews"]]
        self.load = settings["tables"]["loads_per_drive"][0] * PF * cell.drive
        self.time = Timeline(cell, settings)
        self.end = self.time.end
        self.pushout = constraints["pushout_pct"] / 100
        self.glitch = constraints["glitch_pct"] / 100
        self.settled = settings["transient"]["settled_pct"] / 100
        self.steps = constraints["steps"]
        self.copies = []
        guard = self.time.guard
        if group == "pulse":
            # A pulse may have to be longer to store one value than the other, so both are searched
            for level in cell.pulses():
                for clock in range(len(self.slews)):
                    for value in (1, 0):
                        reference = ramp(self.slews[clock], settings) + guard
                        self.copies.append(ConstraintCopy(len(self.copies), group, level, clock, 0, (reference, 0.0), value=value))
        else:
            for edge in EDGES:
                for clock in range(len(self.slews)):
                    for data in range(len(self.slews)):
                        half = (ramp(self.slews[clock], settings) + ramp(self.slews[data], settings)) / 2 + guard
                        self.copies.append(ConstraintCopy(len(self.copies), group, edge, clock, data, (half, -half)))

    @property
    def vdd(self):
        return self.corner.vdd

    # The value that each copy stores in the cycle under test
    def stored(self, copy):
        if self.group == "pulse":
            return copy.value
        # Setup: the data edge brings the new value in. Hold: the data edge after the clock takes the stored value away.
        rises = copy.edge == "rise"
        return int(rises) if self.group == "setup" else int(not rises)

    def waves(self, copy, offset):
        """(clock PWL, data PWL) of a copy at an offset."""
        cell, time, vdd = self.cell, self.time, self.vdd
        clock_ramp = ramp(self.slews[copy.clock_slew], self.settings)
        data_ramp = ramp(self.slews[copy.data_slew], self.settings)
        value = self.stored(copy)
        c1, c2, c3, hold = time.c1, time.c2, time.c3, time.hold
        # The conditioning edge stores the value opposite to the one under test
        if self.group == "pulse":
            if cell.latch:
                clock = [(c1, True), (c1 + hold, False), (c2, True), (c2 + offset, False)]
                data = [c1 + hold + self.longest_half() + time.guard]
            elif copy.edge == "high":
                clock = [(c1, True), (c1 + hold, False), (c2, True), (c2 + offset, False)]
                data = [c1 + self.longest_half() + time.guard]
            else:
                clock = [(c1, True), (c1 + hold, False), (c1 + hold + offset, True)]
                data = [c1 + self.longest_half() + time.guard]
        else:
            closing = c3 if cell.latch else c2
            clock = [(c1, True), (c1 + hold, False), (c2, True)] + [(c3, False)] * cell.latch
            if self.group == "setup":
                data = [closing - offset]
            else:
                # The stored value arrives early: for a flip-flop while the clock is high after c1, for a
                # latch before the pulse under test opens
                early = c2 - time.longest - time.guard if cell.latch else c1 + self.longest_half() + time.guard
                data = [early, closing + offset]
        return clock_points(vdd, clock, clock_ramp), data_points(vdd, 1 - value, data, data_ramp)

    def longest_half(self):
        return self.time.longest / 2

    def trigger(self, copy, offset):
        """The time from which the copy's output delay is measured."""
        time = self.time
        if self.group == "pulse":
            return time.c1 + time.hold + offset if copy.edge == "low" else time.c2
        if self.group == "setup" and self.cell.latch:
            return time.c3 - offset
        return time.c2

    def watch_from(self, copy):
        """The output is at the opposite value from here until the event under test."""
        time = self.time
        if self.group == "hold" and self.cell.latch:
            return time.c3 - time.longest - time.guard
        return time.c1 + time.hold

    def text(self):
        cell, vdd, transient = self.cell, self.vdd, self.settings["transient"]
        lines = [f"* {cell.name} {self.group} at {self.corner.name}, written by sc12t.charz.sequential",
                 model_library(self.corner), f".include {self.netlist.resolve()}", f".temp {self.corner.temp:g}",
                 f".option {self.settings['transient']['options']} noinit", f"vhi hi 0 {vdd:g}", "vlo lo 0 0"]
        for copy in self.copies:
            clock, data = self.waves(copy, copy.bracket[0])
            nets = {"VPWR": "hi", "VPB": "hi", "VGND": "lo", "VNB": "lo", cell.clock: f"c{copy.number}",
                    cell.data: f"d{copy.number}", cell.output: f"q{copy.number}"}
            lines += [f"x{copy.number} {' '.join(nets[port] for port in cell.ports)} {cell.name}",
                      f"vc{copy.number} c{copy.number} 0 pwl({pwl_text(clock)})",
                      f"vd{copy.number} d{copy.number} 0 pwl({pwl_text(data)})",
                      f"cl{copy.number} q{copy.number} 0 {self.load:.6g}"]
        lines += [".end"]
        return "\n".join(lines) + "\n"

    def altered(self):
        """The source that the search moves: the clock for a pulse width, the data otherwise."""
        return "vc" if self.group == "pulse" else "vd"

    def step_commands(self, offsets):
        transient, time = self.settings["transient"], self.time
        commands = []
        for copy, offset in zip(self.copies, offsets):
            clock, data = self.waves(copy, offset)
            points = clock if self.altered() == "vc" else data
            commands.append(f"alter @{self.altered()}{copy.number}[pwl] = [ {pwl_text(points)} ]")
        largest = self.settings["constraints"]["max_step"] * NS
        step = min(ramp(min(self.slews), self.settings) / 4, largest)
        commands.append(f"tran {step:.4g} {time.end:.6g} 0 {largest:.4g}")
        for copy, offset in zip(self.copies, offsets):
            commands += self.measures(copy, offset)
        commands.append("destroy all")
        return commands

    def judged(self, copy, offset):
        """(output net, the level it must end at, whether only its excursion is judged, the time from which it is
        watched, the time from which its delay runs) of a copy at an offset."""
        glitch = self.group == "hold" and self.cell.latch
        return f"q{copy.number}", self.stored(copy), glitch, self.watch_from(copy), self.trigger(copy, offset)

    def measures(self, copy, offset):
        number, end = copy.number, self.end
        net, level, glitch, watch_from, _ = self.judged(copy, offset)
        lines = [f"meas tran e{number} find v({net}) at={end:.6g}"]
        if glitch:
            kind = "min" if level else "max"
            lines.append(f"meas tran g{number} {kind} v({net}) from={watch_from:.6g} to={end:.6g}")
        else:
            lines.append(f"meas tran t{number} when v({net})={self.vdd / 2:.6g} {'rise' if level else 'fall'}=1 "
                         f"td={watch_from:.6g}")
        return lines

    def names(self):
        expected, may_fail = [], []
        for copy in self.copies:
            expected.append(f"e{copy.number}")
            if self.judged(copy, copy.bracket[0])[2]:
                expected.append(f"g{copy.number}")
            else:
                expected.append(f"t{copy.number}")
                may_fail.append(f"t{copy.number}")
        return expected, may_fail

    def judge(self, values, offsets, references):
        """(pass of each copy, delay of each copy or None) at these offsets, by the push-out criterion or, where the
        output must hold, by its largest excursion."""
        passes, delays = [], []
        for copy, offset, reference in zip(self.copies, offsets, references):
            _, level, glitch, _, trigger = self.judged(copy, offset)
            end = values[f"e{copy.number}"]
            ends_right = end is not None and abs(end - level * self.vdd) <= self.settled * self.vdd
            if glitch:
                extreme = values[f"g{copy.number}"]
                passes.append(ends_right and abs(extreme - level * self.vdd) < self.glitch * self.vdd)
                delays.append(None)
                continue
            crossing = values[f"t{copy.number}"]
            delay = None if crossing is None else crossing - trigger
            delays.append(delay)
            if reference is None:
                passes.append(delay is not None and ends_right)
            else:
                passes.append(delay is not None and ends_right and delay <= (1 + self.pushout) * reference)
        return passes, delays

    def label(self, copy):
        return (f"{self.cell.name} {self.group} {copy.edge} at {self.corner.name}, clock slew {copy.clock_slew}, "
                f"data slew {copy.data_slew}" + f", storing {copy.value}" * (self.group == "pulse"))

    def run(self, folder, stem=None):
        """Search every copy in one ngspice session; return (the limit of each copy, wall s, CPU s)."""
        stem = stem or f"{self.cell.name}__{self.group}__{self.corner.name}"
        bisection = search.Bisection([copy.bracket for copy in self.copies], self.steps, [self.label(copy) for copy in self.copies])
        expected, may_fail = self.names()
        session = Session(self.text(), folder, stem)
        for copy in self.copies:
            copy.reference = None
        try:
            while not bisection.finished:
                offsets = bisection.offsets()
                values = read_step(session.send(self.step_commands(offsets)), expected, may_fail)
                passes, delays = self.judge(values, offsets, [copy.reference for copy in self.copies])
                if bisection.phase == 0:
                    # The reference end: data settled well before the clock, or a wide pulse
                    for copy, passed in zip(self.copies, passes):
                        if not passed:
                            raise SequentialError(f"{self.cell.name} at {self.corner.name}: the reference of {self.group} copy "
                                                  f"{copy.number} ({copy.edge}) does not store its value; see {session.log.name}")
                    for copy, delay in zip(self.copies, delays):
                        copy.reference = delay
                bisection.update(passes)
        except search.SearchError as error:
            session.close()
            raise SequentialError(f"{error}; see {session.log.name}") from None
        finally:
            wall, cpu = session.close()
        if session.process.returncode != 0:
            raise SimulationError(f"ngspice exited with {session.process.returncode} on {session.deck}")
        return bisection.result(), wall, cpu

    def tables(self, limits):
        """{edge or level: table} from the limits of the copies: clock slew by data slew, or by clock slew alone."""
        size = len(self.slews)
        found = {}
        for copy, limit in zip(self.copies, limits):
            if self.group == "pulse":
                table = found.setdefault(copy.edge, np.full(size, np.nan))
                table[copy.clock_slew] = limit if np.isnan(table[copy.clock_slew]) else max(limit, table[copy.clock_slew])
            else:
                found.setdefault(copy.edge, np.full((size, size), np.nan))[copy.clock_slew, copy.data_slew] = limit
        for key, table in found.items():
            if np.isnan(table).any():
                raise SequentialError(f"{self.cell.name} {self.group} {key} at {self.corner.name} has gaps")
        return found
