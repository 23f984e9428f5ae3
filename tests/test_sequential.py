# Sequential characterisation tests

import copy
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from sc12t.charz import config, liberty, ngspice, seqdeck, sequential, verilog
from sc12t.charz.sequential import ConstraintSession, SeqCell, Timeline, clock_points
from sc12t.charz.session import Session, read_step

CASES = Path(__file__).parent / "cases" / "charz"
FLOP = CASES / "dfxtp_1.spice"
LATCH = CASES / "dlxtp_1.spice"
NS, PS, PF = 1e-9, 1e-12, 1e-12


def flop():
    return SeqCell("dfxtp_1", "flip-flop", ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], "CLK", "D", "Q")


def latch():
    return SeqCell("dlxtp_1", "latch", ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"], "GATE", "D", "Q")


def one_point(settings):
    """Settings whose constraint tables hold the quickest slew alone."""
    found = copy.deepcopy(settings)
    found["constraints"]["slews"] = [0]
    return found


def crossings(points, level):
    """Times at which a PWL crosses a level."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


# Waveforms
def test_a_pulse_shorter_than_its_ramps_keeps_its_half_swing_times():
    for width in (0.0, 0.3 * NS, 2.0 * NS, 3.0 * NS):
        points = clock_points(1.8, [(5 * NS, True), (5 * NS + width, False)], 2.5 * NS)
        middle = crossings(points, 0.9)
        peak = max(volts for _, volts in points)
        print(f"width {width / NS:.1f} ns: half swing at {[round(t / NS, 4) for t in middle]} ns, peak {peak:.3f} V")
        if width:
            assert middle == pytest.approx([5 * NS, 5 * NS + width], abs=1e-14)
        assert peak == pytest.approx(min(1.8, 0.9 * (1 + width / (2.5 * NS))), abs=1e-6)
        assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


@pytest.mark.parametrize("group, edge, stored", [("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 0), ("hold", "fall", 1)])
def test_each_copy_is_conditioned_to_the_opposite_of_the_value_it_stores(settings, tt, group, edge, stored):
    session = ConstraintSession(flop(), tt, settings, FLOP, group)
    item = next(item for item in session.copies if item.edge == edge and item.clock_slew == 0 and item.data_slew == 0)
    assert session.stored(item) == stored
    offset = 50 * PS
    clock, data = session.waves(item, offset)
    time = session.time
    rising = [t for t in crossings(clock, 0.9) if np.interp(t + 1e-12, *zip(*clock)) > 0.9]
    assert rising == pytest.approx([time.c1, time.c2], abs=1e-14)
    # The data stands at the opposite value through the conditioning edge
    assert np.interp(time.c1, *zip(*data)) == (1 - stored) * tt.vdd
    edges = crossings(data, tt.vdd / 2)
    if group == "setup":
        assert edges == pytest.approx([time.c2 - offset], abs=1e-14)
    else:
        assert edges[-1] == pytest.approx(time.c2 + offset, abs=1e-14)
        assert data[-1][1] == (1 - stored) * tt.vdd
    last = data[-1][1] > data[-3][1]
    assert last == (edge == "rise")


def test_a_latch_is_searched_about_its_closing_edge(settings, tt):
    session = ConstraintSession(latch(), tt, settings, FLOP, "setup")
    item = session.copies[0]
    clock, data = session.waves(item, 80 * PS)
    falling = crossings(clock, 0.9)[-1]
    assert falling == pytest.approx(session.time.c3, abs=1e-14)
    assert crossings(data, 0.9) == pytest.approx([session.time.c3 - 80 * PS], abs=1e-14)
    assert session.trigger(item, 80 * PS) == pytest.approx(session.time.c3 - 80 * PS)


def test_the_window_grows_with_the_slowest_ramp(settings):
    quick = Timeline(flop(), one_point(settings))
    slow = Timeline(flop(), settings)
    # Half a ramp to the first edge, three between the edges and one and a half after the last
    assert slow.end - quick.end == pytest.approx(5 * (slow.longest - quick.longest), rel=1e-9)
    assert slow.longest == pytest.approx(1.5 * NS / 0.6)


# Judging one step
def judged(session, offsets, crossing_delays, ends):
    values = {}
    for item, delay, end in zip(session.copies, crossing_delays, ends):
        values[f"e{item.number}"] = end
        values[f"t{item.number}"] = None if delay is None else session.trigger(item, offsets[item.number]) + delay
    return session.judge(values, offsets, [copy_.reference for copy_ in session.copies])


@pytest.mark.parametrize("factor, passes", [(1.099, True), (1.101, False)])
def test_a_push_out_just_inside_or_outside_ten_percent(settings, tt, factor, passes):
    session = ConstraintSession(flop(), tt, one_point(settings), FLOP, "setup")
    for item in session.copies:
        item.reference = 300 * PS
    offsets = [0.0] * len(session.copies)
    ends = [session.stored(item) * tt.vdd for item in session.copies]
    found, _ = judged(session, offsets, [factor * 300 * PS] * len(session.copies), ends)
    assert found == [passes] * len(session.copies)


def test_a_copy_that_ends_on_the_wrong_value_or_never_crosses_fails(settings, tt):
    session = ConstraintSession(flop(), tt, one_point(settings), FLOP, "setup")
    for item in session.copies:
        item.reference = 300 * PS
    offsets = [0.0] * len(session.copies)
    right = [session.stored(item) * tt.vdd for item in session.copies]
    wrong = [tt.vdd - volts for volts in right]
    assert judged(session, offsets, [300 * PS] * 2, wrong)[0] == [False, False]
    assert judged(session, offsets, [None, 300 * PS], right)[0] == [False, True]


def test_a_latch_hold_fails_on_a_glitch_past_its_share(settings, tt):
    session = ConstraintSession(latch(), tt, one_point(settings), FLOP, "hold")
    values, offsets = {}, [0.0] * len(session.copies)
    for item in session.copies:
        rail = session.stored(item) * tt.vdd
        values[f"e{item.number}"] = rail
        toward = -1 if session.stored(item) else 1
        values[f"g{item.number}"] = rail + toward * (0.099 if item.edge == "rise" else 0.101) * tt.vdd
    passes, _ = session.judge(values, offsets, [None] * len(session.copies))
    assert passes == [item.edge == "rise" for item in session.copies]


# Sequential deck plan
def test_flop_deck_moves_q_only_at_its_measured_clock_edges(settings, tt):
    made = seqdeck.SequentialDeck(flop(), tt, settings, FLOP)
    for item in made.copies:
        moves = [place for place in range(seqdeck.PLACES) if made.switches(item, place)]
        if item.kind == "clock":
            assert moves == list(seqdeck.MEASURED)
            assert [made.stored_before(item, place + 1) for place in moves] == [1, 0]
        else:
            assert moves == [] or item.kind == "leakage" and moves == [0]
    states = [seqdeck.when(made.levels_before(item, seqdeck.PLACES), made.cell, item.stored)
              for item in made.copies if item.kind == "leakage"]
    assert len(states) == len(set(states)) == 8


def test_latch_deck_has_six_leakage_states_and_d_to_q_copies(settings, tt):
    made = seqdeck.SequentialDeck(latch(), tt, settings, LATCH)
    states = {seqdeck.when(made.levels_before(item, seqdeck.PLACES), made.cell, item.stored)
              for item in made.copies if item.kind == "leakage"}
    assert states == {"!D & !GATE & !Q", "!D & !GATE & Q", "D & !GATE & !Q", "D & !GATE & Q", "!D & GATE & !Q", "D & GATE & Q"}
    data = [item for item in made.copies if item.kind == "data"]
    assert len(data) == 25 and all(made.switches(item, place) for item in data for place in seqdeck.MEASURED)


# Liberty and Verilog views
def fake_result(cell, corner, settings):
    slews = [value * NS for value in settings["tables"]["slews"]]
    loads = [value * PF for value in settings["tables"]["loads_per_drive"]]
    shape = (len(slews), len(loads))
    result = seqdeck.SeqResult(cell, corner, slews, loads)
    related = [cell.clock] + [cell.data] * cell.latch
    for pin in related:
        result.delay[pin] = {"rise": np.full(shape, 300 * PS), "fall": np.full(shape, 280 * PS)}
        result.slew[pin] = {"rise": np.full(shape, 60 * PS), "fall": np.full(shape, 50 * PS)}
        result.energy[pin] = {"rise": np.full(shape, 40e-15), "fall": np.full(shape, 38e-15)}
    result.quiet = {cell.clock: [("", {"rise": np.full(len(slews), 20e-15), "fall": np.full(len(slews), 25e-15)})],
                    cell.data: [(f"!{cell.clock}", {"rise": np.full(len(slews), 5e-15), "fall": np.full(len(slews), 6e-15)})]}
    result.capacitance = {cell.clock: {"rise": 2.9e-15, "fall": 2.8e-15}, cell.data: {"rise": 2.1e-15, "fall": 2.0e-15}}
    result.leakage = [("!CLK & !D & !Q", 1e-9), ("CLK & D & Q", 2e-9)]
    result.constraint_slews = [slews[0], slews[-1]]
    result.constraints = {"setup": {"rise": np.array([[90, 300], [10, 200]]) * PS, "fall": np.array([[70, 390], [-100, 210]]) * PS},
                          "hold": {"rise": np.array([[-40, -220], [30, -150]]) * PS, "fall": np.array([[0, -200], [160, -90]]) * PS},
                          "pulse": {"high": np.array([140, 400]) * PS, "low": np.array([150, 460]) * PS}}
    if cell.latch:
        del result.constraints["pulse"]["low"]
    return result


@pytest.mark.parametrize("make", [flop, latch])
def test_liberty_and_verilog_of_a_storage_cell(tmp_path, settings, tt, make):
    cell = make()
    path = liberty.write(tmp_path / "lib" / "test.lib", "test", tt, settings, [fake_result(cell, tt, settings)], {cell.name: 20.0})
    library = parse_liberty(Path(path).read_text())
    group, = library.get_groups("cell")
    storage = group.get_groups("latch" if cell.latch else "ff")
    assert len(storage) == 1
    pins = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}
    kinds = sorted(str(timing["timing_type"]) for timing in pins["D"].get_groups("timing"))
    closing = "falling" if cell.latch else "rising"
    assert kinds == [f"hold_{closing}", f"setup_{closing}"]
    setup = next(timing for timing in pins["D"].get_groups("timing") if str(timing["timing_type"]) == f"setup_{closing}")
    rise = setup.get_groups("rise_constraint")[0]
    assert rise.get_array("values").tolist() == [[0.09, 0.3], [0.01, 0.2]]
    assert rise.get_array("index_1").tolist() == rise.get_array("index_2").tolist() == [[0.01, 1.5]]
    pulse, = pins[cell.clock].get_groups("timing")
    assert len(pulse.get_groups("fall_constraint")) == (0 if cell.latch else 1)
    assert str(pins[cell.clock]["clock"]) == "true"

    written, = verilog.write(path, tmp_path / "verilog", [2, 2])
    text = written.read_text()
    print(text)
    edge = "negedge" if cell.latch else "posedge"
    assert f"$setuphold({edge} {cell.clock}, posedge D, 0.3000, 0.0300, notifier);" in text
    assert f"$setuphold({edge} {cell.clock}, negedge D, 0.3900, 0.1600, notifier);" in text
    assert f"$width(posedge {cell.clock}, 0.4000);" in text
    assert ("$width(negedge" in text) == (not cell.latch)
    assert (f"always @(posedge {cell.clock}) IQ <= D;" in text) == (not cell.latch)
    assert ("(D => Q) = (0.3000, 0.2800);" in text) == cell.latch


def test_a_table_with_a_gap_fails(settings, tt):
    session = ConstraintSession(flop(), tt, one_point(settings), FLOP, "pulse")
    with pytest.raises(sequential.SequentialError, match="gaps"):
        session.tables([100 * PS, float("nan")][:len(session.copies) - 1] + [float("nan")])


@pytest.mark.parametrize("entry, message", [
    ({"role": "latch", "data": "D", "output": "Q"}, "no clock"),
    ({"role": "latch", "clock": "GATE", "data": "D", "output": "QN"}, "signal ports"),
    ({"role": "flip-flop", "clock": "CLK", "data": "CLK", "output": "Q"}, "signal ports"),
])
def test_a_storage_cell_entry_that_does_not_fit_its_netlist_fails(tmp_path, entry, message):
    text = "[dfxtp_1]\n" + "".join(f'{key} = "{value}"\n' for key, value in entry.items())
    (tmp_path / "library.toml").write_text(text)
    with pytest.raises(config.ConfigError, match=message):
        config.cell("dfxtp_1", FLOP, tmp_path / "library.toml")


# Conditioning, in ngspice on the extracted flip-flop
class Unconditioned(ConstraintSession):
    """The same points with no conditioning edge, and the slave latch of the test netlist holding the value
    under test at the operating point: the state that a copy without conditioning may be left in."""

    def waves(self, item, offset):
        clock, data = super().waves(item, offset)
        time = self.time
        ramp = sequential.ramp(self.slews[item.clock_slew], self.settings)
        return clock_points(self.vdd, [(time.c2, True)], ramp), data

    def text(self):
        held = [f".ic v(x{item.number}.slave)={self.stored(item) * self.vdd:g} v(x{item.number}.slave_n)="
                f"{(1 - self.stored(item)) * self.vdd:g}" for item in self.copies]
        return super().text().replace(".end\n", "\n".join(held) + "\n.end\n")


def ends_at(session, folder, offsets):
    expected, may_fail = session.names()
    with Session(session.text(), folder, "step") as running:
        values = read_step(running.send(session.step_commands(offsets)), expected, may_fail)
    return values


def test_only_a_conditioned_copy_moves_q_at_the_reference_end(settings, tt, tmp_path):
    points = one_point(settings)
    conditioned = ConstraintSession(flop(), tt, points, FLOP, "setup")
    bare = Unconditioned(flop(), tt, points, FLOP, "setup")
    reference = [item.bracket[0] for item in conditioned.copies]
    found = {name: ends_at(session, tmp_path / name, reference) for name, session in (("conditioned", conditioned), ("bare", bare))}
    for name, values in found.items():
        print(name, {item.edge: (values[f"t{item.number}"], round(values[f"e{item.number}"], 3)) for item in conditioned.copies})

    # Both end on the stored value, so a judge of the end value alone could not tell them apart
    for values in found.values():
        assert all(abs(values[f"e{item.number}"] - conditioned.stored(item) * tt.vdd) < 0.05 for item in conditioned.copies)
    # Only the conditioned copy moves Q, which the push-out needs; the bare one never passes
    assert all(found["conditioned"][f"t{item.number}"] is not None for item in conditioned.copies)
    assert all(found["bare"][f"t{item.number}"] is None for item in bare.copies)
    assert conditioned.judge(found["conditioned"], reference, [None] * 2)[0] == [True, True]
    assert bare.judge(found["bare"], reference, [None] * 2)[0] == [False, False]


# Bisection against a plain sweep of offsets in one transient
SWEEP_STEP = 4 * PS
SWEEP_POINTS = 9


def sweep_deck(session, item, offsets, reference):
    """One transient: a copy at each offset and one at the reference, with waveforms built here."""
    vdd, time = session.vdd, session.time
    ramp = 0.01 * NS / 0.6
    high = vdd if item.edge == "rise" else 0.0
    lines = [f"* sweep of dfxtp_1 setup {item.edge}", sequential.model_library(session.corner), f".include {FLOP.resolve()}",
             f".temp {session.corner.temp:g}", f".option {session.settings['transient']['options']}", f"vhi hi 0 {vdd:g}", "vlo lo 0 0",
             f"vc c 0 pwl(0 0 {time.c1 - ramp / 2:.6g} 0 {time.c1 + ramp / 2:.6g} {vdd:g} {time.c1 + time.hold - ramp / 2:.6g} {vdd:g} "
             f"{time.c1 + time.hold + ramp / 2:.6g} 0 {time.c2 - ramp / 2:.6g} 0 {time.c2 + ramp / 2:.6g} {vdd:g})"]
    for number, offset in enumerate(list(offsets) + [reference]):
        edge = time.c2 - offset
        lines += [f"x{number} c d{number} lo lo hi hi q{number} dfxtp_1",
                  f"vd{number} d{number} 0 pwl(0 {vdd - high:g} {edge - ramp / 2:.6g} {vdd - high:g} {edge + ramp / 2:.6g} {high:g})",
                  f"cl{number} q{number} 0 {session.load:.6g}",
                  f".meas tran t{number} when v(q{number})={vdd / 2:g} {item.edge}=1 td={time.c1 + time.hold:.6g}",
                  f".meas tran e{number} find v(q{number}) at={time.end:.6g}"]
    lines += [".control", f"tran {ramp / 4:.4g} {time.end:.6g} 0 2e-11", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edge", ["rise"])
def test_bisected_setup_matches_a_plain_sweep(settings, tt, tmp_path, edge):
    session = ConstraintSession(flop(), tt, one_point(settings), FLOP, "setup")
    limits, _, cpu = session.run(tmp_path / "search")
    item = next(item for item in session.copies if item.edge == edge)
    other = next(item for item in session.copies if item.edge != edge)
    found = limits[item.number]
    print(f"bisection: setup {edge} {found / PS:.2f} ps, the other edge {limits[other.number] / PS:.2f} ps, {cpu:.1f} s CPU")

    offsets = [found + (number - SWEEP_POINTS // 2) * SWEEP_STEP for number in range(SWEEP_POINTS)]
    names = [f"e{number}" for number in range(SWEEP_POINTS + 1)]
    text = sweep_deck(session, item, offsets, item.bracket[0])
    values, _, _ = ngspice.run(text, tmp_path / "sweep", "sweep", names)
    log = (tmp_path / "sweep" / "sweep.log").read_text()
    crossed = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0].startswith("t") and parts[0][1:].isdigit() and parts[1] == "=":
            crossed[int(parts[0][1:])] = float(parts[2])
    reference = crossed[SWEEP_POINTS] - session.time.c2
    passing = []
    for number, offset in enumerate(offsets):
        delay = crossed[number] - session.time.c2 if number in crossed else None
        stored = abs(values[f"e{number}"] - (tt.vdd if edge == "rise" else 0.0)) < 0.02 * tt.vdd
        passing.append(delay is not None and stored and delay <= 1.1 * reference)
        print(f"sweep: offset {offset / PS:8.2f} ps, delay {'none' if delay is None else f'{delay / PS:.2f} ps'}, "
              f"{'passes' if passing[-1] else 'fails'}")

    # The sweep's boundary lies inside it, and the bisection's passing end sits on it within one step
    assert not passing[0] and passing[-1]
    assert passing[SWEEP_POINTS // 2], "the bisection's limit must itself pass"
    least = next(offset for offset, ok, rest in zip(offsets, passing, range(len(offsets))) if all(passing[rest:]))
    print(f"sweep: least passing offset {least / PS:.2f} ps; bisection {found / PS:.2f} ps")
    assert abs(found - least) <= SWEEP_STEP + 0.5 * PS
    assert abs(limits[other.number] - least) > 2 * SWEEP_STEP


# Leakage deck
def test_inner_nets_are_the_nets_that_are_no_ports():
    nets = seqdeck.inner_nets(FLOP, "dfxtp_1")
    assert {"master", "master_n", "slave", "slave_n", "clk_n", "clk_p", "d_n"} <= set(nets)
    assert not {"CLK", "D", "Q", "VGND", "VPWR", "VNB", "VPB", "0"} & set(nets)


@pytest.mark.parametrize("body, message", [("Q1 a b c npn\n", "can't read"), ("", "no .subckt")])
def test_inner_nets_of_an_unreadable_netlist_fail(tmp_path, body, message):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell A Y\n{body}.ends\n" if body else "* nothing\n")
    with pytest.raises(sequential.SequentialError, match=message):
        seqdeck.inner_nets(path, "cell")


def test_leakage_deck_steers_every_inner_net_at_the_state_levels(settings, tt):
    made = seqdeck.SequentialDeck(flop(), tt, settings, FLOP)
    made.text()
    values = {name: 0.5 for name in made.expected()}
    text = made.leakage_text(values)
    leaking = [item for item in made.copies if item.kind == "leakage"]
    assert text.count(".nodeset") == len(leaking)
    for item in leaking:
        line = next(line for line in text.splitlines() if line.startswith(f"x{item.number} "))
        levels = made.levels_before(item, seqdeck.PLACES)
        assert line.split()[1:3] == ["hi" if levels["CLK"] else "lo", "hi" if levels["D"] else "lo"]
        assert all(f"v(x{item.number}.{net})=0.5" in text for net in made.nets)
    assert made.leakage_expected() == [f"{kind}{item.number}" for item in leaking for kind in ("leak", "held")]


# Picking the greatest
@pytest.mark.parametrize("first, second", [(120 * PS, 150 * PS), (150 * PS, 120 * PS)])
def test_a_pulse_width_takes_the_longer_of_its_two_stored_values(settings, tt, first, second):
    session = ConstraintSession(flop(), tt, one_point(settings), FLOP, "pulse")
    limits = [first if item.value else second for item in session.copies]
    tables = session.tables(limits)
    assert set(tables) == {"high", "low"}
    assert all(table.tolist() == [150 * PS] for table in tables.values())


@pytest.mark.parametrize("values", [[[0.09, 0.3], [0.01, 0.2]], [[0.2, 0.01], [0.3, 0.09]]])
def test_verilog_checks_take_the_greatest_entry_in_either_place(values):
    text = "library (x) { cell (c) { pin (D) { timing () { related_pin : \"CLK\"; timing_type : setup_rising; " \
           "rise_constraint (t) { index_1 (\"0.01, 1.5\"); index_2 (\"0.01, 1.5\"); values (" + \
           ", ".join(f'"{a}, {b}"' for a, b in values) + "); } } } } }"
    group = parse_liberty(text).get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0]
    assert verilog.greatest(group, "rise_constraint") == 0.3
    with pytest.raises(verilog.VerilogError):
        verilog.greatest(group, "fall_constraint")


@pytest.mark.parametrize("share, passes", [(0.0199, True), (0.0201, False)])
def test_an_end_value_just_inside_or_outside_the_settled_share(settings, tt, share, passes):
    session = ConstraintSession(flop(), tt, one_point(settings), FLOP, "setup")
    for item in session.copies:
        item.reference = 300 * PS
    ends = [abs(session.stored(item) * tt.vdd - share * tt.vdd) for item in session.copies]
    assert judged(session, [0.0] * 2, [300 * PS] * 2, ends)[0] == [passes] * 2


# Collecting the deck of clocked edges
def plausible_values(made):
    """Measurements that collect() takes: every Q on its rail, delays and slews above zero."""
    made.text()
    values = {}
    for item in made.copies:
        for name in item.names:
            if name.startswith("v"):
                place = int(name[1:].split("_")[0])
                values[name] = (made.stored_before(item, place + 1) or 0) * made.vdd
            elif name.startswith(("d", "s")):
                values[name] = 3e-10
            else:
                values[name] = 1e-14 if name.startswith("q") else 0.5
    for item in made.copies:
        if item.kind == "leakage":
            values[f"leak{item.number}"], values[f"held{item.number}"] = 1e-9, item.stored * made.vdd
    return values


def test_a_plausible_deck_collects_into_full_tables(settings, tt):
    made = seqdeck.SequentialDeck(flop(), tt, settings, FLOP)
    result = seqdeck.collect(made, plausible_values(made))
    assert set(result.delay) == {"CLK"} and result.delay["CLK"]["rise"].shape == (5, 5)
    assert [when for when, _ in result.quiet["D"]] == ["!CLK", "CLK"]
    assert len(result.leakage) == 8 and set(result.capacitance) == {"CLK", "D"}


@pytest.mark.parametrize("change, message", [
    ("end off", "more than"), ("held off", "holds Q"), ("negative leakage", "leakage of"), ("missing", "missing"),
    ("zero delay", "delay of 0"),
])
def test_a_deck_with_a_bad_measurement_fails(settings, tt, change, message):
    made = seqdeck.SequentialDeck(flop(), tt, settings, FLOP)
    values = plausible_values(made)
    clock = next(item for item in made.copies if item.kind == "clock")
    leaking = next(item for item in made.copies if item.kind == "leakage" and item.stored)
    if change == "end off":
        values[f"v3_{clock.number}"] -= 0.0201 * made.vdd
    elif change == "held off":
        values[f"held{leaking.number}"] -= 0.0201 * made.vdd
    elif change == "negative leakage":
        values[f"leak{leaking.number}"] = -1e-12
    elif change == "missing":
        del values[f"qp6_{clock.number}"]
    else:
        values[f"d6_{clock.number}"] = 0.0
    with pytest.raises(sequential.SequentialError, match=message):
        seqdeck.collect(made, values)


def test_an_end_just_inside_the_settled_share_is_taken(settings, tt):
    made = seqdeck.SequentialDeck(flop(), tt, settings, FLOP)
    values = plausible_values(made)
    clock = next(item for item in made.copies if item.kind == "clock")
    values[f"v3_{clock.number}"] -= 0.0199 * made.vdd
    seqdeck.collect(made, values)
