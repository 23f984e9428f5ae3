# Cell comparison bench

import json

import pytest

from sc12t import compare
from sc12t.charz import config, ngspice
from sc12t.charz.logic import CellLogic

CASES = config.ROOT / "tests" / "cases" / "compare"
PS, FJ = compare.PS, compare.FJ


def figures(arc, rise, fall, energy=10.0):
    item = compare.Figures(arc)
    item.delay = {"rise": rise * PS, "fall": fall * PS}
    item.input_slew = {"rise": 50 * PS, "fall": 50 * PS}
    item.energy = energy * FJ
    return item


# Slowest arc
def test_slowest_takes_the_larger_mean_in_either_order():
    quick, slow = figures("A_X_B0", 40, 50), figures("B_X_A0", 60, 45)
    assert compare.slowest([quick, slow]) is slow
    assert compare.slowest([slow, quick]) is slow


def test_slowest_keeps_the_first_of_equals_and_refuses_none():
    first, second = figures("A_X_B0", 40, 60), figures("B_X_A0", 60, 40)
    assert compare.slowest([first, second]) is first
    with pytest.raises(compare.CompareError):
        compare.slowest([])


# Agreement with the hand calculation
def test_agreement_just_inside_and_just_past_the_tolerance():
    assert compare.agreement(111.9, 100.0, 0.12)[1]
    assert not compare.agreement(112.1, 100.0, 0.12)[1]
    assert compare.agreement(88.1, 100.0, 0.12)[1]
    assert not compare.agreement(87.9, 100.0, 0.12)[1]
    with pytest.raises(compare.CompareError):
        compare.agreement(0.0, 100.0, 0.12)


def hand_values(rise, fall, energy):
    return {"load": 10e-15, "delay": {"rise": rise * PS, "fall": fall * PS}, "energy": energy * FJ}


def test_hand_check_passes_figures_that_agree():
    rows, failed = compare.hand_check(figures("A_Y", 88, 84, 21.6), hand_values(85, 77, 20.8))
    print(rows)
    assert failed == []
    assert [row["figure"] for row in rows] == ["delay_rise_ps", "delay_fall_ps", "energy_fJ"]


def test_hand_check_catches_swapped_edges():
    _, failed = compare.hand_check(figures("A_Y", 84, 88, 21.6), hand_values(85, 77, 20.8))
    print(failed)
    assert any("slower output edge" in line for line in failed)


def test_hand_check_catches_a_factor_of_two():
    for bench, hand in ((figures("A_Y", 176, 168, 21.6), hand_values(85, 77, 20.8)),
                        (figures("A_Y", 88, 84, 43.2), hand_values(85, 77, 20.8)),
                        (figures("A_Y", 44, 42, 21.6), hand_values(85, 77, 20.8))):
        _, failed = compare.hand_check(bench, hand)
        assert failed


def test_slower_edge_in_both_orders():
    assert compare.slower_edge({"rise": 2.0, "fall": 1.0}) == "rise"
    assert compare.slower_edge({"rise": 1.0, "fall": 2.0}) == "fall"
    assert compare.slower_edge({"rise": 1.0, "fall": 1.0}) is None


# Measurements of the deck
def mux_pair():
    logic = CellLogic("mux2_1", ["A0", "A1", "S"], {"X": "(A0 & !S) | (A1 & S)"})
    ports = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]
    sides = {"sc12t": compare.Side("sc12t", "mux2_1", ports, CASES / "none.spice", 1.0),
             "kit": compare.Side("kit", "sky130_fd_sc_hd__mux2_1", ports, CASES / "none.spice", 1.0)}
    return compare.Pair("mux2_1", logic, sides)


def settled_values(pair_, corner, names):
    """Measurements of a well-behaved run: every output settled, delays of 50 ps, 10 fC a window."""
    values = {}
    for name in names:
        kind, key = name.split("_", 1)
        edge = key.rsplit("_", 1)[1]
        values[name] = {"d": 50e-12, "s": 40e-12, "v": corner.vdd if edge == "rise" else 0.0,
                        "q": -10e-15, "i": -1e-12}[kind]
    return values


@pytest.fixture
def corner():
    return compare.typical_corner()


def test_deck_measures_every_arc_of_both_cells(corner):
    text, names = compare.deck(mux_pair(), corner)
    arcs = len(mux_pair().logic.arcs())
    assert arcs == 6
    assert len(names) == arcs * 2 * 2 * 5
    lines = text.splitlines()
    assert sum(line.startswith("xdut_") for line in lines) == arcs * 2
    assert sum(line.startswith("xload_") for line in lines) == arcs * 2 * compare.FANOUT
    assert sum(line.startswith("xside_") for line in lines) == arcs * 2 * (compare.FANOUT - 1)


@pytest.fixture
def settled(corner):
    """A pair, its measurement names and the values of a well-behaved run."""
    pair_ = mux_pair()
    _, names = compare.deck(pair_, corner)
    return pair_, names, settled_values(pair_, corner, names)


def test_figures_of_a_settled_run(corner, settled):
    pair_, _, values = settled
    item = compare.figures(pair_, corner, values)["sc12t"][0]
    assert item.delay == {"rise": 50e-12, "fall": 50e-12}
    assert item.energy == pytest.approx(corner.vdd * (10e-15 - 1e-12 * compare.EDGE_TIME))


def test_figures_refuse_a_missing_measurement(corner, settled):
    pair_, names, values = settled
    del values[names[3]]
    with pytest.raises(compare.CompareError, match="no measurement"):
        compare.figures(pair_, corner, values)


def test_figures_refuse_an_output_just_past_its_rail(corner, settled):
    pair_, names, values = settled
    high = next(name for name in names if name.startswith("v_") and name.endswith("_rise"))
    values[high] = corner.vdd * (1 - compare.SETTLED_SHARE * 0.99)
    compare.figures(pair_, corner, values)
    values[high] = corner.vdd * (1 - compare.SETTLED_SHARE * 1.01)
    with pytest.raises(compare.CompareError, match="ends its rise window"):
        compare.figures(pair_, corner, values)


def test_figures_refuse_a_negative_delay(corner, settled):
    pair_, names, values = settled
    values[next(name for name in names if name.startswith("d_"))] = -1e-12
    with pytest.raises(compare.CompareError, match="delay"):
        compare.figures(pair_, corner, values)


def test_garbled_simulator_output_fails(settled):
    _, names, _ = settled
    text = "\n".join(f"{name} = 1.0e-12" for name in names[1:]) + f"\n{names[0]} = 5.2e-1x\n"
    with pytest.raises(ngspice.SimulationError, match="no number"):
        ngspice.read_measurements(text, names)
    with pytest.raises(ngspice.SimulationError, match="no value"):
        ngspice.read_measurements("\n".join(f"{name} = 1.0e-12" for name in names[1:]), names)


# Extracted capacitance and gate area
def test_wiring_and_gate_area_of_a_netlist():
    netlist = CASES / "inv_extracted.spice"
    assert compare.wiring(netlist, "inv_x", "A") == pytest.approx(0.3e-15 + 0.1e-15)
    assert compare.gate_area(netlist, "inv_x", "A") == pytest.approx((0.65 + 1.2) * 0.15 * 1e-12)


def test_wiring_refuses_garbled_or_absent_input(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt inv_x A VGND VNB VPB VPWR Y\nC1 A VGND three\n.ends\n")
    with pytest.raises(compare.CompareError, match="no SPICE number"):
        compare.wiring(garbled, "inv_x", "A")
    with pytest.raises(compare.CompareError, match="no extracted capacitance"):
        compare.wiring(CASES / "inv_extracted.spice", "inv_x", "Q")
    with pytest.raises(compare.CompareError, match="no .subckt"):
        compare.wiring(CASES / "inv_extracted.spice", "nokit_inv", "A")


# Kit cell pairing
def test_pair_refuses_a_kit_cell_with_other_pins(tmp_path):
    (tmp_path / "inv_x.spice").write_text((CASES / "inv_extracted.spice").read_text())
    (tmp_path / "nokit_inv.spice").write_text(".subckt nokit_inv A VGND VNB VPB VPWR Z\n.ends\n")
    (tmp_path / "inv_x.lef").write_text("MACRO inv_x\n SIZE 1.38 BY 4.08 ;\nEND inv_x\n")
    library = tmp_path / "library.toml"
    library.write_text('[inv_x]\nfunctions = { Y = "!A" }\nkit = "nokit_inv"\n')
    with pytest.raises(compare.CompareError, match="has ports"):
        compare.pair("inv_x", tmp_path, tmp_path, library)
    library.write_text('[inv_x]\nfunctions = { Y = "!A" }\nkit = "nokit_missing"\n')
    with pytest.raises(compare.CompareError, match="no netlist"):
        compare.pair("inv_x", tmp_path, tmp_path, library)


# Lookup in a Liberty table
def test_interpolate_at_a_grid_point_between_points_and_outside():
    cell = compare.liberty_cell(CASES / "table.lib", "inv_x")
    timing, _ = compare.arc_groups(cell, CellLogic("inv_x", ["A"], {"Y": "!A"}).arcs()[0])
    table = timing.get_groups("cell_rise")[0]
    assert compare.interpolate(table, 0.1e-9, 0.01e-12) == pytest.approx(0.03e-9 / 1e-9)
    assert compare.interpolate(table, 0.15e-9, 0.02e-12) == pytest.approx((0.03 + 0.05 + 0.04 + 0.06) / 4)
    with pytest.raises(compare.CompareError, match="outside"):
        compare.interpolate(table, 0.3e-9, 0.01e-12)


# Committed results against rebuilt ones
def test_rebuilt_results_just_inside_and_just_past_one_percent():
    committed = json.loads((CASES / "results.json").read_text())
    built = json.loads((CASES / "results.json").read_text())
    built["run"] = "another run"
    built["cells"][0]["sc12t"]["delay_ps"] *= 1.0099
    assert compare.rebuilt_differences(committed, built) == []
    built["cells"][0]["sc12t"]["delay_ps"] = committed["cells"][0]["sc12t"]["delay_ps"] * 1.0102
    assert len(compare.rebuilt_differences(committed, built)) == 1


def test_rebuilt_results_refuse_missing_and_garbled_figures():
    committed = json.loads((CASES / "results.json").read_text())
    built = json.loads((CASES / "results.json").read_text())
    del built["cells"][0]["kit"]["energy_fJ"]
    built["cells"][0]["sc12t"]["area_um2"] = "five"
    found = compare.rebuilt_differences(committed, built)
    print(found)
    assert len(found) == 2


def test_committed_results_that_are_missing_or_garbled_fail(tmp_path):
    results = json.loads((CASES / "results.json").read_text())
    garbled = tmp_path / "cell_compare.json"
    garbled.write_text('{"cells": [')
    for path in (garbled, tmp_path / "absent.json"):
        with pytest.raises(compare.CompareError, match="cannot be read"):
            compare.committed_differences(path, results)
    assert compare.committed_differences(CASES / "results.json", results) == []


def test_render_refuses_incomplete_results():
    results = json.loads((CASES / "results.json").read_text())
    assert "Hand calculation" in compare.render(results)
    del results["hand"]
    with pytest.raises(compare.CompareError, match="lack"):
        compare.render(results)


def test_committed_results_page_is_rendered_from_the_committed_results():
    committed = config.ROOT / "doc" / "cell_compare.json"
    page = config.ROOT / "doc" / "results.rst"
    assert page.read_text() == compare.render(json.loads(committed.read_text()))
