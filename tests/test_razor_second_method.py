# Razor register against a second simulation

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from sc12t.charz import config, ngspice
from sc12t.charz.deck import model_library

CASES = Path(__file__).parent / "cases" / "charz"
NETLIST = CASES / "razor_dfxtp_1.spice"
LIBRARY = config.ROOT / "lib" / "sc12t__tt_027C_1v80.lib"
CELL = "razor_dfxtp_1"
PORTS = ["CLK", "CLKD", "D", "RESTORE", "VGND", "VNB", "VPB", "VPWR", "ERR", "Q"]
INPUTS = ("CLK", "CLKD", "D", "RESTORE")
NS, PS, PF = 1e-9, 1e-12, 1e-12
SWEEP_STEP = 5 * PS
SWEEP_SIDE = 4
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)\b|\.meas\w*\s+\w+\s+(\w+)\b.*\bfailed!)", re.I)


class Measured(dict):
    """Measurements of one run, with the CPU seconds that it took."""
    cpu = 0.0


# Liberty
def razor_cell(path=LIBRARY):
    if not path.is_file():
        pytest.fail(f"the typical library is missing: {path}")
    library = parse_liberty(path.read_text())
    found = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == CELL]
    if len(found) != 1:
        pytest.fail(f"{path.name} holds {len(found)} cells named {CELL}")
    return found[0]


def pin_of(cell, name):
    found = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name]
    if len(found) != 1:
        pytest.fail(f"{CELL} has {len(found)} pins named {name}")
    return found[0]


def table(cell, pin, related, kind, group, when=None):
    """A table of a timing group as an array in Liberty units; a missing one fails."""
    found = []
    for timing in pin_of(cell, pin).get_groups("timing"):
        condition = timing["when"]
        condition = None if condition is None else str(condition).strip('"')
        if str(timing["related_pin"]).strip('"') == related and str(timing["timing_type"]) == kind and condition == when:
            found += timing.get_groups(group)
    if len(found) != 1:
        pytest.fail(f"{CELL} has {len(found)} {group} tables of {pin} {kind} to {related} when {when}")
    return np.array(found[0].get_array("values"), dtype=float)


def leakage(cell, state):
    found = [float(str(group["value"])) for group in cell.get_groups("leakage_power") if str(group["when"]).strip('"') == state]
    if len(found) != 1:
        pytest.fail(f"{CELL} has {len(found)} leakage_power groups when {state}")
    return found[0]


# Runs
def read_values(text, expected, may_fail=()):
    """{name: value} from an ngspice log; a name in may_fail whose measurement failed reads None."""
    failed, errors = set(), []
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            failed.add(match[1] or match[2])
        elif ngspice.ERROR.match(line):
            errors.append(line.strip())
    if errors:
        raise ngspice.SimulationError(f"ngspice reported {len(errors)} errors, first: {errors[0]}")
    refused = sorted(failed - set(may_fail))
    if refused:
        raise ngspice.SimulationError(f"measurement {refused[0]} failed")
    found = {name: None for name in failed}
    for line in text.splitlines():
        match = ngspice.RESULT.match(line)
        if match and match[1] in expected:
            found[match[1]] = ngspice.number(match[1], match[2])
    missing = [name for name in expected if name not in found]
    if missing:
        raise ngspice.SimulationError(f"{len(missing)} measurements are missing, first {missing[0]}")
    return {name: found[name] for name in expected}


def simulate(text, folder, stem, expected, may_fail=()):
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    deck, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise ngspice.SimulationError(f"ngspice exited with {os.waitstatus_to_exitcode(status)} on {deck}")
    values = Measured(read_values(log.read_text(errors="replace"), expected, may_fail))
    values.cpu = usage.ru_utime + usage.ru_stime
    print(f"{stem}: {values.cpu:.1f} s of CPU")
    return values


# Decks
def ramp(settings, slew):
    thresholds = settings["thresholds"]
    return slew / ((thresholds["slew_upper"] - thresholds["slew_lower"]) / 100)


def quickest(settings):
    return ramp(settings, settings["tables"]["slews"][0] * NS)


def header(corner, settings, title):
    if not NETLIST.is_file():
        pytest.fail(f"the test netlist is missing: {NETLIST}")
    return [f"* {title}, written by tests/test_razor_second_method.py", model_library(corner), f".include {NETLIST.resolve()}",
            f".temp {corner.temp:g}", f".option {settings['transient']['options']}", f"vhi hi 0 {corner.vdd:g}", "vlo lo 0 0"]


def points(vdd, level, edges, width):
    """PWL text of an input that starts at a level and toggles at each 50% time, on straight ramps."""
    text, volts = [f"0 {level * vdd:g}"], level * vdd
    for middle in sorted(edges):
        level = 1 - level
        text += [f"{middle - width / 2:.6g} {volts:g}", f"{middle + width / 2:.6g} {level * vdd:g}"]
        volts = level * vdd
    return " ".join(text)


def instance(number, vdd, levels, edges, width, supply="hi"):
    """A copy of the register whose inputs start at levels and toggle at their edge times."""
    nets = {"VPWR": supply, "VPB": supply, "VGND": "lo", "VNB": "lo", "Q": f"q{number}", "ERR": f"err{number}"}
    lines = []
    for pin in INPUTS:
        moves = edges.get(pin, [])
        if not moves:
            nets[pin] = "hi" if levels[pin] else "lo"
            continue
        nets[pin] = f"{pin.lower()}{number}"
        lines.append(f"v{pin.lower()}{number} {nets[pin]} 0 pwl({points(vdd, levels[pin], moves, width)})")
    return [f"x{number} {' '.join(nets[port] for port in PORTS)} {CELL}"] + lines


def transient(settings, end, largest="transient"):
    step = settings[largest]["max_step"] * NS
    return [".control", f"tran {quickest(settings) / 4:.4g} {end:.6g} 0 {step:.4g}", "quit", ".endc", ".end"]


# Judging a sweep
def passes(delay, reference, end, level, vdd, settings):
    """The characteriser's criterion: the edge to the new value within the push-out of the reference, and the end on the rail."""
    pushout = settings["constraints"]["pushout_pct"] / 100
    settled = settings["transient"]["settled_pct"] / 100
    return delay is not None and delay > 0 and delay <= (1 + pushout) * reference and abs(end - level * vdd) <= settled * vdd


def boundary(offsets, passing, upward):
    """The last passing offset next to the failing side: the least of a passing run up to the largest offset (upward), or the
    greatest of a run from the smallest. The sweep must fail at its far end and pass at its near one."""
    order = sorted(range(len(offsets)), key=lambda index: offsets[index], reverse=not upward)
    ordered = [passing[index] for index in order]
    if ordered[0] or not ordered[-1]:
        raise AssertionError("the sweep does not hold the boundary: it must fail at its one end and pass at the other")
    first = max(index for index, ok in enumerate(ordered) if not ok) + 1
    return offsets[order[first]]


def within(found, upward):
    """The boundary of one stored value's sweep, or None where every offset passes and the boundary lies beyond it."""
    if all(ok for _, ok in found):
        return None
    return boundary([offset for offset, _ in found], [ok for _, ok in found], upward)


def shown(bound):
    return "beyond the sweep" if bound is None else f"{bound / PS:.2f} ps"


def sweep_offsets(centre):
    return [centre + number * SWEEP_STEP for number in range(-SWEEP_SIDE, SWEEP_SIDE + 1)]


def judge_sweep(values, copies, trigger, vdd, settings, label):
    """(offset, pass) of each swept copy; copies are (number, offset, number of its reference, level judged)."""
    found = []
    for number, offset, reference, level in copies:
        crossed, base = values[f"t{number}"], values[f"t{reference}"]
        if base is None:
            pytest.fail(f"{label}: the reference copy {reference} never makes its edge")
        delay = None if crossed is None else crossed - trigger
        ok = passes(delay, base - trigger, values[f"e{number}"], level, vdd, settings)
        print(f"{label}: offset {offset / PS:8.2f} ps, delay {'none' if delay is None else f'{delay / PS:.2f} ps'}, "
              f"end {values[f'e{number}']:.3f} V, {'passes' if ok else 'fails'}")
        found.append((offset, ok))
    return found


# Criterion and boundary
@pytest.mark.parametrize("factor, ok", [(1.099, True), (1.101, False)])
def test_a_push_out_just_inside_or_outside_ten_percent_passes_or_fails(settings, factor, ok):
    assert passes(factor * 300 * PS, 300 * PS, 1.8, 1, 1.8, settings) == ok


@pytest.mark.parametrize("share, ok", [(0.0199, True), (0.0201, False)])
def test_an_end_just_inside_or_outside_the_settled_share_passes_or_fails(settings, share, ok):
    assert passes(300 * PS, 300 * PS, share * 1.8, 0, 1.8, settings) == ok


def test_a_copy_that_never_crosses_or_crosses_before_its_trigger_fails(settings):
    assert not passes(None, 300 * PS, 1.8, 1, 1.8, settings)
    assert not passes(-10 * PS, 300 * PS, 1.8, 1, 1.8, settings)


@pytest.mark.parametrize("upward", [True, False])
def test_the_boundary_is_the_passing_offset_next_to_the_failing_ones_in_either_order(upward):
    offsets = [10 * PS, 20 * PS, 30 * PS, 40 * PS, 50 * PS]
    passing = [False, False, False, True, True] if upward else [True, True, False, False, False]
    assert boundary(offsets, passing, upward) == (40 * PS if upward else 20 * PS)
    # A pass among the failing ones does not move the boundary past the last failure
    passing = [False, True, False, True, True] if upward else [True, True, False, True, False]
    assert boundary(offsets, passing, upward) == (40 * PS if upward else 20 * PS)
    assert boundary(offsets[::-1], passing[::-1], upward) == (40 * PS if upward else 20 * PS)


@pytest.mark.parametrize("passing", [[True, True, True], [False, False, False], [True, False, False]])
def test_a_sweep_that_does_not_hold_its_boundary_fails(passing):
    with pytest.raises(AssertionError, match="boundary"):
        boundary([1 * PS, 2 * PS, 3 * PS], passing, upward=True)


# Reading ngspice and the library
def test_a_failed_measurement_reads_none_only_where_it_may_fail():
    text = "Error: measure  t1  when(WHEN) : out of interval\n .meas tran t1 when v(q1)=0.9 cross=1 failed!\ne1 = 1.8e+00\n"
    assert read_values(text, ["t1", "e1"], may_fail=["t1"]) == {"t1": None, "e1": 1.8}
    with pytest.raises(ngspice.SimulationError, match="t1 failed"):
        read_values(text, ["t1", "e1"])


@pytest.mark.parametrize("text, message", [("e1 = 1.8\n", "missing"), ("e1 = 1.8\nt1 = nan\n", "no number|gave"),
                                           ("Error: no such vector q9\ne1 = 1\nt1 = 1\n", "errors")])
def test_a_missing_garbled_or_erroneous_measurement_fails(text, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        read_values(text, ["e1", "t1"])


def test_a_missing_library_or_table_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        razor_cell(tmp_path / "none.lib")
    cell = razor_cell()
    with pytest.raises(pytest.fail.Exception, match="0 fall_constraint tables"):
        table(cell, "CLKD", "CLK", "non_seq_hold_rising", "fall_constraint", when="!RESTORE")


# Output slew
def test_q_slew_from_clk_matches_the_library(settings, tt, tmp_path):
    vdd, width = tt.vdd, quickest(settings)
    load = settings["tables"]["loads_per_drive"][2] * PF
    thresholds = settings["thresholds"]
    lower, upper = (thresholds[key] / 100 * vdd for key in ("slew_lower", "slew_upper"))

    # Store 0, then 1 (Q rises at 4 ns), then 0 (Q falls at 7 ns), with the shadow closed on 0
    lines = header(tt, settings, f"{CELL} Q slew")
    lines += instance(0, vdd, {"CLK": 0, "CLKD": 0, "D": 0, "RESTORE": 0},
                      {"CLKD": [0.5 * NS], "CLK": [1 * NS, 2.5 * NS, 4 * NS, 5.5 * NS, 7 * NS], "D": [3.25 * NS, 6.25 * NS]}, width)
    lines += [f"cl0 q0 0 {load:.6g}",
              f".meas tran rise trig v(q0) val={lower:g} rise=1 td=4n targ v(q0) val={upper:g} rise=1 td=4n",
              f".meas tran fall trig v(q0) val={upper:g} fall=1 td=7n targ v(q0) val={lower:g} fall=1 td=7n",
              ".meas tran high find v(q0) at=6.9n", ".meas tran low find v(q0) at=10n"]
    values = simulate("\n".join(lines + transient(settings, 10 * NS)) + "\n", tmp_path, "slew", ["rise", "fall", "high", "low"])
    assert values["high"] == pytest.approx(vdd, abs=0.02 * vdd) and values["low"] == pytest.approx(0, abs=0.02 * vdd)

    cell = razor_cell()
    for edge in ("rise", "fall"):
        listed = table(cell, "Q", "CLK", "rising_edge", f"{edge}_transition")[0, 2] * NS
        print(f"Q {edge} transition at 8 fF: {values[edge] / PS:.2f} ps simulated, {listed / PS:.2f} ps in the library")
        assert values[edge] == pytest.approx(listed, rel=0.05)


# Input capacitance
def test_d_capacitance_matches_the_library(settings, tt, tmp_path):
    vdd, width = tt.vdd, quickest(settings)

    # Move D with CLK low, CLKD high and RESTORE low, so that no output moves
    lines = header(tt, settings, f"{CELL} D capacitance")
    lines += instance(0, vdd, {"CLK": 0, "CLKD": 1, "D": 0, "RESTORE": 0}, {"D": [1 * NS, 4 * NS]}, width)
    windows = {"rise": (0.9 * NS, 3.5 * NS), "fall": (3.9 * NS, 6.5 * NS)}
    lines += [f".meas tran {edge} integ i(vd0) from={begin:.6g} to={end:.6g}" for edge, (begin, end) in windows.items()]
    lines += [".meas tran q1 find v(q0) at=3.5n", ".meas tran q2 find v(q0) at=6.5n"]
    values = simulate("\n".join(lines + transient(settings, 6.5 * NS)) + "\n", tmp_path, "capacitance", ["rise", "fall", "q1", "q2"])
    assert abs(values["q1"] - values["q2"]) < 0.02 * vdd, "Q moved on a quiet edge of D"

    cell = razor_cell()
    for edge in ("rise", "fall"):
        farads = abs(values[edge]) / vdd
        listed = float(str(pin_of(cell, "D")[f"{edge}_capacitance"])) * PF
        print(f"D {edge} capacitance: {farads * 1e15:.3f} fF simulated, {listed * 1e15:.3f} fF in the library")
        assert farads == pytest.approx(listed, rel=0.10)


# Leakage
def test_one_leakage_state_matches_the_library(settings, tt, tmp_path):
    vdd = tt.vdd
    state = "!CLK & CLKD & D & !RESTORE & Q & !ERR"

    # Take the operating point at the state's input levels, steered only by a .nodeset of the two storage loops (slave
    # and shadow) at their logic levels; the characteriser instead sets every inner net from a transient
    lines = header(tt, settings, f"{CELL} leakage")
    lines += ["vp p 0 {:g}".format(vdd)]
    lines += instance(0, vdd, {"CLK": 0, "CLKD": 1, "D": 1, "RESTORE": 0}, {}, quickest(settings), supply="p")
    lines += [f".nodeset v(x0.xmain_slave)={vdd:g} v(x0.xmain_slave_n)=0 v(x0.xshadow_store)={vdd:g} v(x0.xshadow_store_n)=0",
              ".control", f"option gmin={settings['leakage']['gmin']:g}", "op", f"let leak = -{vdd:g} * i(vp)",
              "let held = v(q0)", "let side = v(err0)", "print leak", "print held", "print side", "quit", ".endc", ".end"]
    values = simulate("\n".join(lines) + "\n", tmp_path, "leakage", ["leak", "held", "side"])
    assert values["held"] == pytest.approx(vdd, abs=0.02 * vdd) and values["side"] == pytest.approx(0, abs=0.02 * vdd)

    listed = leakage(razor_cell(), state) * 1e-9
    print(f"leakage of {state}: {values['leak'] * 1e9:.4f} nW simulated, {listed * 1e9:.4f} nW in the library")
    assert values["leak"] == pytest.approx(listed, rel=0.15)


# Constraints, each by a plain sweep of offsets in one transient
def sweep_deck(tt, settings, title, copies, output, end):
    """One transient of copies, each (number, levels, edges); the judged output loaded as in the constraint sessions."""
    vdd, width = tt.vdd, quickest(settings)
    load = settings["tables"]["loads_per_drive"][0] * PF
    lines = header(tt, settings, title)
    for number, levels, edges in copies:
        lines += instance(number, vdd, levels, edges, width)
        net = f"{output.lower()}{number}"
        lines += [f"cl{number} {net} 0 {load:.6g}", f".meas tran e{number} find v({net}) at={end:.6g}"]
    return lines, [number for number, _, _ in copies]


def reference_offset(settings):
    return quickest(settings) + settings["constraints"]["guard"] * NS


def run_sweep(tt, settings, folder, stem, copies, output, end, watch, levels_judged):
    lines, numbers = sweep_deck(tt, settings, f"{CELL} {stem} sweep", copies, output, end)
    measures = []
    for number in numbers:
        level = levels_judged[number]
        measures.append(f".meas tran t{number} when v({output.lower()}{number})={tt.vdd / 2:g} {'rise' if level else 'fall'}=1 "
                        f"td={watch:.6g}")
    # Take the sessions' largest step, since a sweep judges a push-out as they do
    text = "\n".join(lines + measures + transient(settings, end + 0.01 * NS, "constraints")) + "\n"
    expected = [f"{kind}{number}" for number in numbers for kind in ("e", "t")]
    return simulate(text, folder, stem, expected, may_fail=[f"t{number}" for number in numbers])


def test_hold_of_d_to_clk_matches_the_library(settings, tt, tmp_path):
    vdd, reference = tt.vdd, reference_offset(settings)
    cell = razor_cell()
    hold = table(cell, "D", "CLK", "hold_rising", "rise_constraint", when="!RESTORE") * NS
    listed, other = hold[0, 0], table(cell, "D", "CLK", "hold_rising", "fall_constraint", when="!RESTORE")[0, 0] * NS
    c1, fall, c2 = 1 * NS, 2.5 * NS, 5 * NS

    # CLK stores 1, D falls, CLK stores 0 at c2, and D rises at c2 plus the offset
    offsets = sweep_offsets(listed) + [reference]
    copies = [(number, {"CLK": 0, "CLKD": 1, "D": 1, "RESTORE": 0},
               {"CLK": [c1, fall, c2], "D": [c1 + 0.75 * NS, c2 + offset]}) for number, offset in enumerate(offsets)]
    end = c2 + reference + 3 * NS
    values = run_sweep(tt, settings, tmp_path, "hold", copies, "Q", end, fall, [0] * len(copies))
    last = len(offsets) - 1
    swept = [(number, offset, last, 0) for number, offset in enumerate(offsets[:-1])]
    found = judge_sweep(values, swept, c2, vdd, settings, "hold of D rising to CLK")
    least = boundary([offset for offset, _ in found], [ok for _, ok in found], upward=True)
    print(f"hold of D rising to CLK: least passing {least / PS:.2f} ps, library {listed / PS:.2f} ps; "
          f"the falling edge's {other / PS:.2f} ps lies {(other - least) / PS:+.2f} ps from the boundary")
    assert 0 <= listed - least <= SWEEP_STEP + 0.5 * PS
    assert not 0 <= other - least <= SWEEP_STEP + 0.5 * PS


def test_low_width_of_clkd_matches_the_library(settings, tt, tmp_path):
    vdd, reference = tt.vdd, reference_offset(settings)
    listed = table(razor_cell(), "CLKD", "CLKD", "min_pulse_width", "fall_constraint")[0, 0] * NS
    c0, c1, c2 = 0.75 * NS, 1.5 * NS, 5 * NS

    # CLK stores the opposite of the value and stays high; the shadow closes on it, D takes the value, and CLKD pulses low
    widths = sweep_offsets(listed) + [reference]
    copies, plan = [], []
    for value in (1, 0):
        for width in widths:
            number = len(copies)
            copies.append((number, {"CLK": 0, "CLKD": 0, "D": 1 - value, "RESTORE": 0},
                           {"CLK": [c0], "CLKD": [c1, c2, c2 + width], "D": [c1 + 0.75 * NS]}))
            plan.append((value, width))
    end = c2 + reference + 3 * NS
    values = run_sweep(tt, settings, tmp_path, "width", copies, "ERR", end, 3 * NS, [1] * len(copies))
    bounds = {}
    for value in (1, 0):
        numbers = [number for number, (stored, _) in enumerate(plan) if stored == value]
        swept = [(number, plan[number][1], numbers[-1], 1) for number in numbers[:-1]]
        found = judge_sweep(values, swept, c2, vdd, settings, f"low width of CLKD, shadow taking {value}")
        bounds[value] = within(found, upward=True)
    worse = max(bound for bound in bounds.values() if bound is not None)
    print(f"low width of CLKD: least passing {shown(bounds[1])} taking 1, {shown(bounds[0])} taking 0, library {listed / PS:.2f} ps")
    assert 0 <= listed - worse <= SWEEP_STEP + 0.5 * PS


def test_lead_of_clkd_matches_the_library(settings, tt, tmp_path):
    vdd, reference = tt.vdd, reference_offset(settings)
    listed = table(razor_cell(), "CLKD", "CLK", "non_seq_hold_rising", "fall_constraint", when="RESTORE")[0, 0] * NS
    lead = -listed
    c0, c1, fall, c2 = 0.75 * NS, 2.25 * NS, 3.75 * NS, 6 * NS

    # The shadow closes on the value and D takes the other; CLK stores D, RESTORE rises, CLKD falls the lead before c2
    leads = sweep_offsets(lead) + [-reference]
    copies, plan = [], []
    for value in (1, 0):
        for offset in leads:
            number = len(copies)
            copies.append((number, {"CLK": 0, "CLKD": 0, "D": value, "RESTORE": 0},
                           {"CLKD": [c0, c2 - offset], "D": [c0 + 0.75 * NS], "CLK": [c1, fall, c2], "RESTORE": [fall + 0.75 * NS]}))
            plan.append((value, offset))
    end = c2 + reference + 3 * NS
    values = run_sweep(tt, settings, tmp_path, "lead", copies, "Q", end, fall, [value for value, _ in plan])
    bounds = {}
    for value in (1, 0):
        numbers = [number for number, (stored, _) in enumerate(plan) if stored == value]
        swept = [(number, plan[number][1], numbers[-1], value) for number in numbers[:-1]]
        found = judge_sweep(values, swept, c2, vdd, settings, f"lead of CLKD, storing {value}")
        bounds[value] = within(found, upward=False)
    worse = min(bound for bound in bounds.values() if bound is not None)
    print(f"lead of CLKD: greatest passing {shown(bounds[1])} storing 1, {shown(bounds[0])} storing 0, library {lead / PS:.2f} ps "
          f"(value {listed / PS:.2f} ps); the value with its sense swapped lies {(listed - worse) / PS:+.2f} ps from the boundary")
    assert 0 <= worse - lead <= SWEEP_STEP + 0.5 * PS
    assert not 0 <= worse - listed <= SWEEP_STEP + 0.5 * PS
