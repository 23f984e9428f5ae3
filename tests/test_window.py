# Razor window bench tests

import os
import re
from pathlib import Path

import pytest

from sc12t import window
from sc12t.charz.ngspice import SimulationError
from sc12t.window import (Clocking, Copy, Deck, Sample, Search, WindowError, again, early, expected, late, read_limits)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "window"
LIBERTY = CASES / "razor.lib"
LEAVES = ("inv_1", "dlxtp_1", "mux2_1", "dfxtp_1", "xor2_1")
STEP = 0.001


@pytest.fixture(scope="module")
def limits():
    return read_limits(LIBERTY)


@pytest.fixture(scope="module")
def clocking():
    return Clocking(window.PERIOD, window.DELAY, window.SLEW, 3)


def judge(clocking, limits, toggles, rows=None, restore=(), polarity=0, leads=None):
    """The samples of one copy with D toggling at these times, judged at main edge 1 unless rows say otherwise."""
    copy = Copy("case", polarity, list(toggles), list(restore), leads or {}, rows or {"case": [("Q", 1), ("ERR", 1)]})
    return expected(copy, clocking, limits)


def levels(samples):
    return {output: {sample.level for sample in samples if sample.output == output} for output in ("Q", "ERR")}


# Liberty limits
def test_limits_are_the_greatest_of_each_table(limits):
    print(f"limits of the case library: {limits}")
    assert limits.setup_clk == pytest.approx(0.471)
    assert limits.hold_clk == pytest.approx(0.162)
    assert limits.setup_clkd == pytest.approx(0.541)
    assert limits.hold_clkd == pytest.approx(0.079)
    assert limits.setup_restore == pytest.approx(0.459)
    assert limits.hold_restore == pytest.approx(0.068)
    assert limits.clkd_low == pytest.approx(0.462)
    assert limits.lead == pytest.approx(0.226)


def test_greatest_value_is_found_in_either_table(tmp_path):
    text = LIBERTY.read_text()
    swapped = text.replace('"0.146, 0.392"', "@").replace('"0.127, 0.471"', '"0.146, 0.392"').replace("@", '"0.127, 0.471"')
    assert swapped != text
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    print("setup of D to CLK with its greatest value in the rise table, then in the fall table")
    assert read_limits(path).setup_clk == pytest.approx(read_limits(LIBERTY).setup_clk) == pytest.approx(0.471)


def block(text, begin):
    """The text of the Liberty group that opens at an index, from its line to its closing brace."""
    depth, at = 0, text.index("{", begin)
    while True:
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[text.rfind("\n", 0, begin) + 1:at + 1]
        at += 1


def related_group(text, related, kind):
    """The first timing group of a related pin and timing type."""
    at = text.index(f'related_pin : "{related}";\n                timing_type : {kind};')
    return block(text, text.rfind("timing ()", 0, at))


def table(group, kind):
    return block(group, group.index(kind))


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(table(related_group(text, "CLKD", "setup_rising"), "fall_constraint"), ""),
     "0 fall_constraint tables"),
    (lambda text: text.replace(related_group(text, "CLK", "non_seq_hold_rising"), ""), "non_seq_hold_rising"),
    (lambda text: text.replace('when : "!RESTORE";', "", 1), "setup_rising related to CLK when !RESTORE"),
    (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), "time_unit"),
    (lambda text: text.replace("cell (razor_dfxtp_1)", "cell (razor_dfxtp_2)"), "0 cells razor_dfxtp_1"),
    (lambda text: text[:len(text) // 2], "can't be read as Liberty"),
])
def test_a_missing_or_garbled_liberty_fails(tmp_path, change, words):
    path = tmp_path / "broken.lib"
    path.write_text(change(LIBERTY.read_text()))
    with pytest.raises(WindowError, match=re.escape(words)) as caught:
        read_limits(path)
    print(f"refused: {caught.value}")


def test_a_liberty_that_is_not_there_fails(tmp_path):
    with pytest.raises(WindowError, match="there is no Liberty"):
        read_limits(tmp_path / "sc12t__tt_027C_1v80.lib")


# Clocking
@pytest.mark.parametrize("delay", [-window.DELAY, 0.0, window.PERIOD / 2, window.PERIOD / 2 - 0.3])
def test_a_delayed_edge_before_the_main_edge_or_on_clk_fall_is_refused(delay):
    with pytest.raises(WindowError) as caught:
        Clocking(window.PERIOD, delay, window.SLEW, 2)
    print(f"t_d {delay:g} ns refused: {caught.value}")


def test_the_bench_clocking_keeps_its_edges_apart():
    clocking = Clocking(window.PERIOD, window.DELAY, window.SLEW, 2)
    print(f"main edge 1 at {clocking.main(1)} ns, delayed edge at {clocking.delayed(1)} ns, CLK falls at {clocking.fall(1)} ns")
    assert clocking.main(1) < clocking.delayed(1) < clocking.fall(1) - 2 * clocking.ramp
    assert window.DELAY != window.PERIOD / 2


def test_clkd_pulse_narrower_than_the_liberty_width_is_refused(limits):
    Clocking(window.PERIOD, limits.clkd_low, window.SLEW, 2).check(limits)
    with pytest.raises(WindowError, match="least low width"):
        Clocking(window.PERIOD, limits.clkd_low - STEP, window.SLEW, 2).check(limits)


def test_a_lead_that_leaves_clkd_no_time_high_is_refused(clocking):
    room = clocking.main(2) - clocking.delayed(1) - clocking.ramp
    falls = clocking.clkd_toggles({2: room})[::2]
    print(f"CLKD falls at {falls} ns with a lead of {room:.3f} ns at main edge 2")
    assert falls[2] == pytest.approx(clocking.main(2) - room)
    with pytest.raises(WindowError, match="no time high"):
        clocking.clkd_toggles({2: room + STEP})
    lag = clocking.delay - clocking.ramp
    assert clocking.clkd_toggles({2: -lag})[4] == pytest.approx(clocking.main(2) + lag)
    with pytest.raises(WindowError, match="no time low"):
        clocking.clkd_toggles({2: -lag - STEP})


# Arrivals and their judgement
def test_early_data_at_its_limit_is_caught_by_the_main_flip_flop(clocking, limits):
    samples = judge(clocking, limits, [early(clocking, limits, 1), again(clocking, limits, 1)])
    print(f"early data at {early(clocking, limits, 1):.3f} ns: {levels(samples)}")
    assert levels(samples) == {"Q": {1}, "ERR": {0}}
    with pytest.raises(WindowError, match="around main edge 1"):
        judge(clocking, limits, [early(clocking, limits, 1) + STEP, again(clocking, limits, 1)])


def test_late_data_at_its_latest_raises_err(clocking, limits):
    samples = judge(clocking, limits, [late(clocking, limits, 1), again(clocking, limits, 1)])
    print(f"late data at {late(clocking, limits, 1):.3f} ns: {levels(samples)}")
    assert levels(samples) == {"Q": {0}, "ERR": {1}}
    with pytest.raises(WindowError, match="around delayed edge 1"):
        judge(clocking, limits, [late(clocking, limits, 1) + STEP, again(clocking, limits, 1)])


def test_late_data_at_its_earliest_raises_err(clocking, limits):
    earliest = clocking.main(1) + limits.hold_clk + window.MARGIN
    assert levels(judge(clocking, limits, [earliest, again(clocking, limits, 1)])) == {"Q": {0}, "ERR": {1}}
    with pytest.raises(WindowError, match="around main edge 1"):
        judge(clocking, limits, [earliest - STEP, again(clocking, limits, 1)])
    print(f"late data from {earliest:.3f} ns is judged, and {STEP * 1000:g} ps earlier is refused")


def test_data_after_the_delayed_edge_is_held_out_of_both(clocking, limits):
    samples = judge(clocking, limits, [again(clocking, limits, 1)], polarity=1)
    print(f"data moving at {again(clocking, limits, 1):.3f} ns: {levels(samples)}")
    assert levels(samples) == {"Q": {1}, "ERR": {0}}
    with pytest.raises(WindowError, match="around delayed edge 1"):
        judge(clocking, limits, [again(clocking, limits, 1) - STEP])


def test_no_late_arrival_fits_between_edges_too_close(limits):
    tight = Clocking(window.PERIOD, limits.hold_clk + limits.setup_clkd + 2 * window.MARGIN - STEP, window.SLEW, 2)
    with pytest.raises(WindowError, match="no arrival fits"):
        late(tight, limits, 1)
    roomy = Clocking(window.PERIOD, limits.hold_clk + limits.setup_clkd + 2 * window.MARGIN, window.SLEW, 2)
    assert late(roomy, limits, 1) == pytest.approx(roomy.main(1) + limits.hold_clk + window.MARGIN)


def test_restore_just_outside_its_setup_loads_the_shadow(clocking, limits):
    rows = {"case": [("Q", 2)]}
    data = [late(clocking, limits, 1), again(clocking, limits, 1)]
    latest = clocking.main(2) - limits.setup_restore - window.MARGIN
    samples = judge(clocking, limits, data, rows, [latest, clocking.fall(2)])
    print(f"RESTORE rising at {latest:.3f} ns loads the shadow: {levels(samples)}")
    assert levels(samples)["Q"] == {1}
    with pytest.raises(WindowError, match="RESTORE moves"):
        judge(clocking, limits, data, rows, [latest + STEP, clocking.fall(2)])


def test_a_restore_with_d_equal_to_the_shadow_is_refused(clocking, limits):
    copy = Copy("equal", 0, [late(clocking, limits, 1)], [clocking.fall(1), clocking.fall(2)],
                rows={"restore": [("Q", 2)]}, restore_differs=True)
    with pytest.raises(WindowError, match="D equals the shadow"):
        expected(copy, clocking, limits)


def test_edges_past_the_deck_and_moves_within_a_ramp_are_refused(clocking, limits):
    with pytest.raises(WindowError, match="past the deck's end"):
        judge(clocking, limits, [early(clocking, limits, 1)], {"case": [("Q", 3)]})
    with pytest.raises(WindowError, match="within a ramp"):
        judge(clocking, limits, [early(clocking, limits, 1), early(clocking, limits, 1) + clocking.ramp / 2])


def test_fixed_cases_cover_every_row_in_both_polarities(clocking, limits):
    copies = window.fixed_copies(clocking, limits)
    samples = [sample for copy in copies for sample in expected(copy, clocking, limits)]
    polarity = {copy.tag: copy.polarity for copy in copies}
    for row in window.FIXED_ROWS:
        found = {polarity[sample.tag] for sample in samples if sample.row == row}
        print(f"{row}: {sum(sample.row == row for sample in samples)} samples, polarities {sorted(found)}")
        assert found == {0, 1}
    restored = {sample.level for sample in samples if sample.row == "restore" and sample.output == "Q"}
    assert restored == {0, 1}
    after = {sample.level for sample in samples if sample.row == "after_restore" and sample.output == "ERR"}
    assert after == {0, 1}


def test_the_lead_cases_sit_at_and_past_the_limit(clocking, limits):
    copies = {copy.tag: copy for copy in window.fixed_copies(clocking, limits)}
    assert copies["lead0"].leads == {2: pytest.approx(limits.lead)}
    assert copies["past1"].leads == {2: pytest.approx(limits.lead + max(0.3 * limits.lead, 0.02))}
    small = window.Limits(**{**vars(limits), "lead": 0.05})
    assert {copy.tag: copy for copy in window.fixed_copies(clocking, small)}["past0"].leads == {2: pytest.approx(0.07)}


# Deviations
def test_deviations_read_q_err_and_the_shadow():
    samples = [Sample("a", "x", "Q", 1.0, 1), Sample("a", "x", "ERR", 1.0, 0), Sample("b", "x", "SHADOW", 1.0, 1),
               Sample("b", "x", "Q", 2.0, 0)]
    values = {"q0": 1.62, "err1": 0.36, "q2": 0.0, "err2": 1.8, "q3": None}
    found = window.deviations(samples, values, 1.8)
    print(f"deviations {found}")
    assert found == pytest.approx([0.1, 0.2, 0.0, 1.0])


@pytest.mark.parametrize("values", [[0.3, 0.05, 0.01], [0.01, 0.05, 0.3]])
def test_the_greatest_deviation_of_each_row_is_kept(values):
    samples = [Sample("row", "x", "Q", float(n), 0) for n in range(3)] + [Sample("other", "y", "Q", 9.0, 0)]
    worst = window.worst_by_row(samples, values + [0.02])
    print(f"{values}: {worst}")
    assert worst == {"row": 0.3, "other": 0.02}


def test_a_deviation_list_of_the_wrong_length_fails():
    with pytest.raises(WindowError):
        window.worst_by_row([Sample("row", "x", "Q", 1.0, 0)], [])


# Simulator output
SAMPLES = [Sample("row", "x", "Q", 1.0, 1), Sample("row", "x", "SHADOW", 2.0, 0)]


def test_a_step_is_read_from_ngspice_lines():
    lines = ["q0                  =  1.790000e+00\n", "q1 = 0.0\n", "err1 = 1.8e-02\n"]
    assert window.read_deviations(lines, SAMPLES, 1.8) == pytest.approx([0.01 / 1.8, 0.01])


def test_a_failed_measure_counts_as_a_deviation_of_one():
    lines = ["Error: measure  q0  find(AT) : out of interval\n", "meas tran q0 find v(q_x) at=3e-08 failed!\n",
             "q1 = 0.0\n", "err1 = 0.0\n"]
    found = window.read_deviations(lines, SAMPLES, 1.8)
    print(f"with q0 failed: {found}")
    assert found == [1.0, 0.0]


@pytest.mark.parametrize("lines", [
    ["q0 = 1.8\n", "q1 = 0.0\n"],
    ["q0 = 1.8\n", "q1 = 0.0\n", "err1 = 1.8e\n"],
    ["q0 = 1.8\n", "q1 = nan\n", "err1 = 0.0\n"],
    ["q0 = 1.8\n", "q1 = 0.0\n", "err1 = 0.0\n", "Error: no such vector v(q_x)\n"],
    ["q0 = 1.8\n", "q0 = 1.7\n", "q1 = 0.0\n", "err1 = 0.0\n"],
    ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1e-21\n", "tran simulation(s) aborted\n",
     "Error: measure  q0  find(AT) : out of interval\n", "meas tran q0 find v(q_x) at=3e-08 failed!\n", "q1 = 0.0\n",
     "err1 = 0.0\n"],
])
def test_missing_or_garbled_output_fails(lines):
    with pytest.raises(SimulationError) as caught:
        window.read_deviations(lines, SAMPLES, 1.8)
    print(f"refused: {caught.value}")


# Searches
def searched(passes, bracket=(-0.8, 0.4), steps=8):
    search = Search("main", 0, bracket, steps)
    while not search.finished:
        search.update(passes(search.offset()))
    return search


def test_a_bracketed_search_ends_just_before_the_limit():
    search = searched(lambda offset: offset <= 0.1234)
    print(f"latest {search.latest:.5f} ns after {len(search.tried)} trials")
    assert search.bracketed and len(search.tried) == 10
    assert 0.1234 - 1.2 / 2 ** 8 <= search.latest <= 0.1234


@pytest.mark.parametrize("passes, latest", [(lambda offset: True, 0.4), (lambda offset: False, -0.8),
                                            (lambda offset: offset > 0, -0.8)])
def test_a_search_without_a_bracket_prints_its_bound(passes, latest):
    search = searched(passes)
    print(f"unbracketed: latest {search.latest} after {len(search.tried)} trials")
    assert search.bracketed is False and search.latest == latest and len(search.tried) == 2
    with pytest.raises(WindowError, match="has ended"):
        search.update(True)


def test_a_search_needs_a_rising_bracket():
    with pytest.raises(WindowError):
        Search("main", 0, (0.4, -0.8))
    with pytest.raises(WindowError):
        Search("main", 0, (-0.8, 0.4), 0)


@pytest.mark.parametrize("first, second", [(-0.15, -0.11), (-0.11, -0.15)])
def test_edge_figures_take_the_earlier_polarity(first, second):
    clocking = Clocking(window.PERIOD, window.DELAY, window.SLEW, 2)
    searches = [searched(lambda offset, limit=limit: offset <= limit) for limit in (first, second)]
    searches += [searched(lambda offset: offset <= -0.05), searched(lambda offset: False)]
    for search, (name, polarity) in zip(searches, [("main", 0), ("main", 1), ("shadow", 0), ("shadow", 1)]):
        search.name, search.polarity = name, polarity
    figures = window.edge_figures(clocking, searches, {"main": 0.2, "shadow": 0.19})
    print(figures)
    assert figures["main_past_setup_ps"] == pytest.approx(figures["main_latest_ps"] + 200)
    assert figures["shadow_past_setup_ps"] == pytest.approx(-800 + 190)
    assert figures["main_latest_ps"] == pytest.approx(min(search.latest for search in searches[:2]) * 1000)
    assert figures["main_latest_ps"] <= -150
    assert figures["shadow_latest_ps"] == -800 and figures["shadow_bracketed"] == 0 and figures["main_bracketed"] == 1
    assert figures["window_ps"] == pytest.approx(3200 + figures["shadow_latest_ps"] - figures["main_latest_ps"])


# The Liberty's side of the comparison with the searches
def test_setups_at_interpolate_between_the_index_points(tmp_path):
    setups = window.setups_at(LIBERTY, window.SLEW)
    library = window.parse_liberty(LIBERTY.read_text())
    pin = next(pin for cell in library.get_groups("cell") for pin in cell.get_groups("pin") if window.unquoted(pin.args[0]) == "D")
    for name, related in (("main", "CLK"), ("shadow", "CLKD")):
        group = next(group for group in pin.get_groups("timing") if window.unquoted(group["related_pin"]) == related
                     and window.unquoted(group["timing_type"]) == "setup_rising")
        corners = []
        for kind in ("rise_constraint", "fall_constraint"):
            table = group.get_groups(kind)[0]
            index = list(table.get_array("index_1")[0])
            corners.append(table.get_array("values"))
            # At an index point the value is the table's own, and halfway between two it is the mean of the four
            assert window.table_at(group, kind, index[0], "case") == pytest.approx(table.get_array("values")[0][0])
            assert window.table_at(group, kind, (index[0] + index[1]) / 2, "case") == pytest.approx(
                float(table.get_array("values")[:2, :2].mean()))
        low = min(float(values.min()) for values in corners)
        high = max(float(values.max()) for values in corners)
        assert low <= setups[name] <= high
        print(f"{name}: setup {setups[name] * 1000:.1f} ps at {window.SLEW} ns, tables from {low * 1000:.1f} to {high * 1000:.1f} ps")


@pytest.mark.parametrize("here, expected", [(None, "lead"), (0.9, "here"), (0.1, "lead")])
def test_restore_past_the_lead_starts_from_the_larger_lead(here, expected):
    limits = window.replace(read_limits(LIBERTY), lead_here=here)
    clocking = Clocking(window.PERIOD, window.DELAY, window.SLEW, 3)
    past = next(copy for copy in window.fixed_copies(clocking, limits) if copy.tag == "past0").leads[2]
    base = limits.lead if expected == "lead" else here
    assert past == pytest.approx(base + max(window.PAST_SHARE * abs(base), window.PAST_LEAST))
    print(f"lead {limits.lead:.3f} ns, at the bench's slew {here}: the restore past it leads by {past:.3f} ns")


def test_lead_at_reads_the_turned_non_sequential_hold(tmp_path):
    lead = window.lead_at(LIBERTY, window.SLEW)
    # Between index points the lead lies among the table's leads, so never below the smallest of them
    assert lead >= read_limits(LIBERTY).lead - 1e-12
    broken = tmp_path / "broken.lib"
    broken.write_text(LIBERTY.read_text().replace("non_seq_hold_rising", "non_seq_setup_rising"))
    with pytest.raises(WindowError, match="non_seq_hold_rising groups"):
        window.lead_at(broken, window.SLEW)
    print(f"lead at {window.SLEW} ns: {lead:.3f} ns")


def test_setups_at_fail_outside_the_index_and_without_a_table(tmp_path):
    with pytest.raises(WindowError, match="outside"):
        window.setups_at(LIBERTY, 3.0)
    with pytest.raises(WindowError, match="no Liberty"):
        window.setups_at(tmp_path / "none.lib", window.SLEW)
    text = LIBERTY.read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("setup_rising", "setup_falling"))
    with pytest.raises(WindowError, match="setup_rising groups"):
        window.setups_at(broken, window.SLEW)
    print("a slew past the index, a missing library and a missing setup group fail")


# Entry
def test_the_bench_fails_outside_signoff_and_without_its_liberty(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert window.main(["fixed"]) == 1
    settings = {"SIGNOFF_CORNER": "tt_027C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    assert window.main(["search"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert window.main(["fixed"]) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "there is no Liberty" in printed.err and "no number" in printed.err
    assert not re.search(r"(?m)^\s*[A-Za-z_]\w*\s*=", printed.out)


# One short simulation
def schematic(folder):
    """The register and its leaf cells from their schematics, with the kit's devices called as subcircuits."""
    text = "".join((ROOT / "cells" / f"{name}.cdl").read_text() for name in (window.CELL, *LEAVES))
    path = folder / "cells.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", text))
    return path


def test_late_data_raises_err_in_ngspice(tmp_path, limits):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n")
    clocking = Clocking(window.PERIOD, window.DELAY, window.SLEW, 2)
    copy = Copy("late0", 0, [late(clocking, limits, 1), again(clocking, limits, 1)], rows={"late": [("Q", 1), ("ERR", 1)]})
    samples = expected(copy, clocking, limits) + [Sample("late", "late0", "Q", clocking.end + 1.0, 0)]
    deck = Deck([copy], clocking, 1.8, header, schematic(tmp_path), "razor_window test")
    found = list(window.simulate(deck, tmp_path, "late", [(samples, [])]))[0]
    print(f"deviations of the late copy: {[round(value, 4) for value in found]}")
    assert max(found[:-1]) < 0.1
    assert found[-1] == 1.0
