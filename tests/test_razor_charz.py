# Razor register characterisation tests

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sc12t.charz import config, liberty, razor
from sc12t.charz.deck import NS, PF
from sc12t.charz.sequential import SequentialError

CASES = Path(__file__).parent / "cases" / "charz"
PORTS = "CLK CLKD D RESTORE VGND VNB VPB VPWR ERR Q".split()


@pytest.fixture(scope="module")
def cell():
    return razor.RazorCell("razor_dfxtp_1", PORTS, 1, "razor_dfxtp")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("razor") / "razor_dfxtp_1.spice"
    path.write_text(".subckt razor_dfxtp_1 CLK CLKD D RESTORE VGND VNB VPB VPWR ERR Q\n"
                    "xgate CLKD VGND VNB VPB VPWR shadow_gate inv_1\n"
                    "xshadow D shadow_gate VGND VNB VPB VPWR shadow dlxtp_1\n.ends\n")
    return path


def replay(levels, edges):
    """The register's state after every edge of a scenario, in time order, by its function."""
    events = sorted((time, pin, target) for pin, moves in edges.items() for time, target, _ in moves)
    state = razor.start_state(levels)
    for _, pin, target in events:
        assert levels[pin] != target
        levels, state = razor.after(levels, state, pin)
    return razor.outputs_of(state)


# The register's function
def test_restore_loads_the_shadow_and_the_shadow_follows_d_only_while_clkd_is_low():
    levels = {"CLK": 0, "CLKD": 0, "D": 1, "RESTORE": 0}
    state = razor.start_state(levels)
    assert state == (None, 1)
    levels, state = razor.after(levels, state, "CLKD")
    levels, state = razor.after(levels, state, "D")
    assert state == (None, 1), "a closed shadow holds"
    levels, state = razor.after(levels, state, "RESTORE")
    levels, state = razor.after(levels, state, "CLK")
    assert state == (1, 1), "a restore edge loads the shadow, not D"
    levels, state = razor.after(levels, state, "CLK")
    levels, state = razor.after(levels, state, "RESTORE")
    assert razor.outputs_of(state) == {"Q": 1, "ERR": 0}
    levels, state = razor.after(levels, state, "CLK")
    assert razor.outputs_of(state) == {"Q": 0, "ERR": 1}, "D reaches Q and differs from the shadow"
    print("restore, shadow and ERR follow the register's function")


# Deck plans
@pytest.mark.parametrize("family", razor.RazorDeck.FAMILIES)
def test_every_arc_copy_moves_its_output_and_every_quiet_copy_none(cell, netlist, settings, tt, family):
    deck = razor.RazorDeck(cell, tt, settings, netlist, family)
    for copy in deck.copies:
        for place in razor.MEASURED:
            if copy.kind == "arc":
                assert deck.switches(copy, place, copy.output), (family, copy.number, place)
                assert copy.events[place] == copy.related
            elif copy.kind == "quiet":
                assert not any(deck.switches(copy, place, output) for output in razor.OUTPUTS), (family, copy.number, place)
                assert copy.events[place] == copy.related
                for output in razor.OUTPUTS:
                    assert deck.expected(copy, place)[output] is not None
    print(f"{family}: {len(deck.copies)} copies, each moving as planned")


def test_leakage_states_are_distinct_and_settled(cell, netlist, settings, tt):
    deck = razor.RazorDeck(cell, tt, settings, netlist, "quiet")
    states = [razor.when(*deck.run_levels(copy, razor.PLACES)) for copy in deck.copies if copy.kind == "leakage"]
    assert len(states) == len(set(states)) == 12
    assert all("None" not in state for state in states)
    print(f"{len(states)} leakage states, first {states[0]}")


def test_arc_sides_give_both_edges_of_err(cell, netlist, settings, tt):
    for family, related in (("clock_err", "CLK"), ("delayed", "CLKD"), ("data", "D")):
        decks = [razor.RazorDeck(cell, tt, settings, netlist, f"{family}_{side}") for side in (0, 1)]
        edges = {(copy.side, deck.expected(copy, place)["ERR"]) for deck in decks for copy in deck.copies if copy.output == "ERR"
                 for place in razor.MEASURED}
        assert {level for _, level in edges} == {0, 1}
        assert len({side for side, _ in edges}) == 2, f"{related} to ERR is measured in two side states"
    print("each ERR arc is measured rising and falling in two side states")


# Constraint scenarios against the register's function
@pytest.mark.parametrize("group", [group for group in razor.GROUPS if group != "pulse_clkd"])
def test_reference_end_stores_the_value_and_failing_end_the_other(cell, netlist, settings, tt, group):
    session = razor.RazorSession(cell, tt, settings, netlist, group)
    for copy in session.copies:
        reference, failing = copy.bracket
        for offset, right in ((reference, True), (failing, False)):
            scenario, levels = session.scenario(copy, offset)
            outputs = replay(dict(levels), scenario.edges)
            stored = outputs[scenario.output]
            assert (stored == scenario.level) is right, (group, copy.number, offset)
    print(f"{group}: {len(session.copies)} copies pass at the reference end and fail at the other, by the function")


def test_pulse_scenario_opens_the_shadow_once_more(cell, netlist, settings, tt):
    session = razor.RazorSession(cell, tt, settings, netlist, "pulse_clkd")
    for copy in session.copies:
        scenario, levels = session.scenario(copy, copy.bracket[0])
        assert replay(dict(levels), scenario.edges)["ERR"] == 1
        falls = [time for time, target, _ in scenario.edges["CLKD"] if target == 0]
        rises = [time for time, target, _ in scenario.edges["CLKD"] if target == 1]
        assert rises[-1] - falls[-1] == pytest.approx(copy.bracket[0])
        assert [under_test for *_, under_test in scenario.edges["CLKD"]] == [False, True, True]
    print("the CLKD pulse under test is as wide as its offset")


def test_narrow_pulse_meets_at_the_ramps_crossing():
    points = razor.edge_points(1.8, 1, [(10e-9, 0, 0.5e-9), (10.1e-9, 1, 0.5e-9)], "case")
    times = [time for time, _ in points]
    assert times == sorted(times)
    lowest = min(volts for _, volts in points)
    assert lowest == pytest.approx(1.8 - 1.8 * 0.3e-9 / 0.5e-9)
    with pytest.raises(SequentialError, match="where it stands"):
        razor.edge_points(1.8, 1, [(10e-9, 1, 0.5e-9)], "case")
    points = razor.edge_points(1.8, 0, [(10e-9, 1, 0.2e-9), (10.2e-9, 0, 0.6e-9)], "case")
    highest = max(volts for _, volts in points)
    assert highest == pytest.approx(1.8 * (10.5e-9 - 9.9e-9) / 0.8e-9)
    print(f"a 0.1 ns pulse on 0.5 ns ramps dips to {lowest:.3f} V, and unequal ramps meet at {highest:.3f} V")


# Tables
@pytest.mark.parametrize("order", [(0.3e-9, 0.2e-9), (0.2e-9, 0.3e-9)])
def test_lead_keeps_the_smaller_lead_and_pulse_the_wider(cell, netlist, settings, tt, order):
    session = razor.RazorSession(cell, tt, settings, netlist, "lead_clkd")
    limits = [order[copy.value] for copy in session.copies]
    table = session.tables(limits)["fall"]
    assert np.allclose(table, -0.2e-9)
    pulse = razor.RazorSession(cell, tt, settings, netlist, "pulse_clkd")
    table = pulse.tables([order[copy.value] for copy in pulse.copies])["low"]
    assert np.allclose(table, 0.3e-9)
    sessions = [razor.RazorSession(cell, tt, settings, netlist, f"setup_restore_{value}") for value in (1, 0)]
    tables = [session.tables([order[value]] * len(session.copies)) for session, value in zip(sessions, (1, 0))]
    assert all(copy.value == value for session, value in zip(sessions, (1, 0)) for copy in session.copies)
    merged = razor.merge(*tables)
    assert all(np.allclose(value, 0.3e-9) for value in merged.values())
    print(f"limits {order}: lead -0.2 ns, pulse 0.3 ns, restore setup 0.3 ns from its two sessions")


def test_merge_refuses_tables_of_other_shapes(cell, netlist, settings, tt):
    with pytest.raises(SequentialError, match="different shapes"):
        razor.merge({"rise": np.zeros((2, 2))}, {"rise": np.zeros((2, 3))})
    with pytest.raises(SequentialError, match="different shapes"):
        razor.merge({"rise": np.zeros((2, 2))}, {"fall": np.zeros((2, 2))})
    assert razor.kind_of("hold_restore_0") == "hold_restore" and razor.kind_of("pulse_clkd") == "pulse_clkd"
    print("merged tables must match in shape and edges")


def test_tables_with_a_gap_fail(cell, netlist, settings, tt):
    session = razor.RazorSession(cell, tt, settings, netlist, "setup_clkd")
    with pytest.raises(SequentialError, match="has gaps"):
        session.tables([np.nan] + [1e-10] * (len(session.copies) - 1))
    print("a table with a gap is refused")


def test_unknown_group_and_family_fail(cell, netlist, settings, tt):
    with pytest.raises(SequentialError, match="no constraint group"):
        razor.RazorSession(cell, tt, settings, netlist, "setup")
    with pytest.raises(SequentialError, match="no deck family"):
        razor.RazorDeck(cell, tt, settings, netlist, "leakage")
    print("unknown groups and families are refused")


# Collection
def measured_values(decks, vdd, skip=None, off=None):
    """Plausible measurements of every deck: delays and slews of 0.2 ns, outputs at their rails, small charges."""
    found = {}
    for deck in decks:
        deck.text()
        values = {}
        for name in deck.expected_names() + (deck.leakage_expected() if deck.group == "quiet" else []):
            values[name] = 2e-10 if name[0] in "ds" else 1e-9 if name.startswith("leak") else 0.0
        for copy in deck.copies:
            for place in razor.MEASURED:
                if copy.kind == "leakage":
                    continue
                for output, level in deck.expected(copy, place).items():
                    if level is not None:
                        values[f"v{output.lower()}{place}_{copy.number}"] = level * vdd
            if copy.kind == "leakage":
                for output, level in razor.outputs_of(deck.run_levels(copy, razor.PLACES)[1]).items():
                    values[f"held{output.lower()}{copy.number}"] = level * vdd
        if skip in values:
            del values[skip]
        if off in values:
            values[off] = values[off] + 0.1 * vdd
        found[deck.group] = values
    return found


def test_collect_gives_every_arc_and_fails_on_a_missing_or_unsettled_value(cell, netlist, settings, tt):
    decks = [razor.RazorDeck(cell, tt, settings, netlist, family) for family in razor.RazorDeck.FAMILIES]
    result = razor.collect(decks, measured_values(decks, tt.vdd))
    assert set(result.delay) == {("CLK", "Q"), ("CLK", "ERR"), ("CLKD", "ERR"), ("D", "ERR")}
    assert set(result.capacitance) == set(razor.INPUTS)
    assert len(result.leakage) == 12
    name = decks[1].expected_names()[0]
    with pytest.raises(SequentialError, match="measurements are missing"):
        razor.collect(decks, measured_values(decks, tt.vdd, skip=name))
    copy = decks[0].copies[0]
    with pytest.raises(SequentialError, match="ends window"):
        razor.collect(decks, measured_values(decks, tt.vdd, off=f"vq{razor.MEASURED[0]}_{copy.number}"))
    print("collect reads four arcs, four capacitances and 12 leakage states, and refuses gaps and unsettled outputs")


@pytest.mark.parametrize("order", [(3e-10, 2e-10), (2e-10, 3e-10)])
def test_slowest_side_state_gives_the_delay(cell, netlist, settings, tt, order):
    decks = [razor.RazorDeck(cell, tt, settings, netlist, family) for family in razor.RazorDeck.FAMILIES]
    values = measured_values(decks, tt.vdd)
    for deck in decks:
        if deck.group.startswith("delayed"):
            for copy in deck.copies:
                for place in razor.MEASURED:
                    values[deck.group][f"d{place}_{copy.number}"] = order[0] if copy.side == "Q 0" else order[1]
    result = razor.collect(decks, values)
    assert np.allclose(result.delay[("CLKD", "ERR")]["rise"], 3e-10)
    print(f"side delays {order}: the table holds 0.3 ns")


# Liberty
def statetable_rows(text):
    body = re.search(r'statetable \("CLK CLKD D RESTORE", "IQ IQS"\) \{\s*table : "(.*?)";', text, re.S)
    assert body, "the Liberty has no statetable of the register"
    return [re.sub(r"\s+", " ", row.replace("\\", "")).strip() for row in body[1].split(",")]


def fake_result(cell, settings, corner):
    result = razor.RazorResult(cell, corner, [value * NS for value in settings["tables"]["slews"]],
                               [value * PF for value in settings["tables"]["loads_per_drive"]])
    shape = (len(result.slews), len(result.loads))
    for arc in (("CLK", "Q"), ("CLK", "ERR"), ("CLKD", "ERR"), ("D", "ERR")):
        for kind, value in (("delay", 3e-10), ("slew", 1e-10), ("energy", 1e-14)):
            getattr(result, kind)[arc] = {edge: np.full(shape, value) for edge in ("rise", "fall")}
    for pin in cell.inputs:
        result.quiet[pin] = [(razor.QUIET_WHEN[pin], {edge: np.full(len(result.slews), 1e-15) for edge in ("rise", "fall")})]
        result.capacitance[pin] = {"rise": 2e-15, "fall": 2e-15}
    result.leakage = [("!CLK & CLKD & !D & !RESTORE & !Q & !ERR", 1e-9)]
    result.constraint_slews = [settings["tables"]["slews"][index] * NS for index in settings["constraints"]["slews"]]
    size = len(result.constraint_slews)
    for group in {razor.kind_of(group) for group in razor.GROUPS}:
        if group == "pulse_clkd":
            result.constraints[group] = {"low": np.full(size, 3e-10)}
        elif group == "lead_clkd":
            result.constraints[group] = {"fall": np.full((size, size), -2e-10)}
        else:
            result.constraints[group] = {edge: np.full((size, size), 1e-10) for edge in ("rise", "fall")}
    return result


def test_statetable_rows_follow_the_function(cell, settings, tt, tmp_path):
    path = liberty.write(tmp_path / "razor.lib", "case", tt, settings, [fake_result(cell, settings, tt)], {cell.name: 60.0})
    rows = statetable_rows(Path(path).read_text())
    assert len(rows) == 32
    letters = {"L": 0, "H": 1}
    for row in rows:
        inputs, current, following = (part.split() for part in row.split(":"))
        clock, delayed, data, restore = inputs
        shadow = letters[current[1]]
        levels = {"CLK": 0 if clock == "R" else 1, "CLKD": letters[delayed], "D": letters[data], "RESTORE": letters[restore]}
        state = (None, shadow)
        if clock == "R":
            levels, state = razor.after(levels, state, "CLK")
        main = "N" if clock == "~R" else "LH"[state[0]]
        held = "LH"[levels["D"]] if not levels["CLKD"] else "N"
        assert following == [main, held], row
    print("all 32 statetable rows agree with the register's function")


def test_opensta_reads_the_register_without_a_warning(cell, settings, tt, tmp_path):
    assert shutil.which("sta"), "sta is not installed"
    path = liberty.write(tmp_path / "razor.lib", "case", tt, settings, [fake_result(cell, settings, tt)], {cell.name: 60.0})
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell case/razor_dfxtp_1\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "Warning" not in output and "Error" not in output, output
    assert "non-sequential hold" in output and "when RESTORE" in output
    print("OpenSTA reads the statetable, the lead and every constraint without a warning")


def test_config_refuses_other_ports(tmp_path):
    netlist = tmp_path / "razor_dfxtp_1.spice"
    netlist.write_text(".subckt razor_dfxtp_1 CLK D RESTORE VGND VNB VPB VPWR ERR Q\n.ends\n")
    library = tmp_path / "library.toml"
    library.write_text('[razor_dfxtp_1]\nrole = "razor"\n')
    with pytest.raises(config.ConfigError, match="not those of a Razor register"):
        config.cell("razor_dfxtp_1", netlist, library)
    netlist.write_text(f".subckt razor_dfxtp_1 {' '.join(PORTS)}\n.ends\n")
    assert config.cell("razor_dfxtp_1", netlist, library).inputs == ["CLK", "CLKD", "D", "RESTORE"]
    print("a register without CLKD is refused")


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("[razor]", "[razor_settings]"), "missing or unreadable Razor register setting"),
    (lambda text: text.replace("idle = 1.5", "idle = 0"), "razor.idle and razor.settle must be above 0"),
    (lambda text: text.replace("settle = 6.0", 'settle = "6"'), "missing or unreadable Razor register setting"),
])
def test_razor_settings_are_refused_when_missing_or_garbled(change, words, tmp_path):
    text = config.SETTINGS.read_text()
    assert "[razor]" in text and "idle = 1.5" in text and "settle = 6.0" in text
    path = tmp_path / "charz.toml"
    path.write_text(change(text))
    with pytest.raises(config.ConfigError, match=words):
        config.settings(path)
    print(f"refused: {words}")
