# Cell comparison bench

import json

import pytest

from sc12t import compare
from sc12t.charz import config, ngspice, sequential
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


# Latches and flip-flops
def storage_pair():
    ports = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    netlist = CASES / "none.spice"
    sides = {"sc12t": compare.Side("sc12t", "dlx_x", ports, netlist, 24.3984),
             "kit": compare.Side("kit", "sky130_fd_sc_hd__dlxtp_1", ports, netlist, 15.0144)}
    storage = {library: sequential.SeqCell(side.name, "latch", ports, "GATE", "D", "Q") for library, side in sides.items()}
    return compare.Pair("dlx_x", None, sides, storage)


def clocked(rise, fall, setup_rise, setup_fall, energy):
    return compare.Clocked({"rise": rise * PS, "fall": fall * PS}, {"rise": setup_rise * PS, "fall": setup_fall * PS}, energy * FJ)


def test_setup_edge_takes_the_larger_in_either_order():
    assert clocked(300, 300, 94.4, 74.9, 40).setup_edge == "rise"
    assert clocked(300, 300, 42.3, 188.8, 40).setup_edge == "fall"
    assert clocked(300, 300, 50.0, 50.0, 40).setup_edge == "rise"


def test_storage_deck_toggles_the_clock_and_measures_both_cells(corner):
    text, names = compare.storage_deck(storage_pair(), corner)
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith(("vclock", "vdata"))))
    assert len(names) == 2 * (2 + len(compare.EVENTS) + 2 * len(compare.CLOCK_WINDOWS))
    assert sum(line.startswith("xdut_") for line in lines) == 2
    assert sum(line.startswith("xload_") for line in lines) == 2 * compare.FANOUT

    # Expect six clock edges and two data edges, each at the start of its window
    ramp = compare.SOURCE_SLEW / 0.6
    for source, event in (("vclock", "clock"), ("vdata", "data")):
        words = next(line for line in lines if line.startswith(source)).split("pwl(")[1].rstrip(")").split()
        times = [float(word) for word in words[0::2]]
        starts = [begin for kind, begin, _ in compare.clocked_windows() if kind == event]
        assert times[1::2] == pytest.approx(starts)
        assert times[2::2] == pytest.approx([start + ramp for start in starts])

    # Expect every load's clock held low and its D on the output of the cell under test
    load = next(line for line in lines if line.startswith("xload_sc12t_0")).split()
    assert load[1:3] == ["q_sc12t", "lo"]


def storage_values(corner, names):
    """Measurements of a well-behaved run: Q settled at every window's end, 300 ps to Q, 20 fC a clock window."""
    values = {}
    for name in names:
        kind, library, rest = name.split("_", 2)
        if kind == "d":
            values[name] = 300e-12 if rest == "rise" else 320e-12
        elif kind == "v":
            values[name] = compare.HELD[int(rest)] * corner.vdd
        else:
            values[name] = {"q": -20e-15, "i": -1e-12}[kind]
    return values


@pytest.fixture
def storage_run(corner):
    pair_ = storage_pair()
    _, names = compare.storage_deck(pair_, corner)
    setups = {library: {"rise": 40e-12, "fall": 190e-12} for library in pair_.sides}
    return pair_, names, storage_values(corner, names), setups


def test_storage_figures_of_a_settled_run(corner, storage_run):
    pair_, _, values, setups = storage_run
    item = compare.storage_figures(pair_, corner, values, setups)["kit"]
    assert item.clock_to_q == {"rise": 300e-12, "fall": 320e-12}
    assert item.mean_clock_to_q == pytest.approx(310e-12)
    assert item.setup == {"rise": 40e-12, "fall": 190e-12}
    assert item.energy == pytest.approx(corner.vdd * (20e-15 - 1e-12 * compare.EDGE_TIME))


def test_storage_figures_refuse_a_cell_that_passes_d_while_closed(corner, storage_run):
    pair_, _, values, setups = storage_run
    values["v_sc12t_2"] = corner.vdd
    with pytest.raises(compare.CompareError, match="ends window 2"):
        compare.storage_figures(pair_, corner, values, setups)


def test_storage_figures_refuse_missing_or_unusable_measurements(corner, storage_run):
    pair_, _, values, setups = storage_run
    missing = dict(values)
    del missing["q_kit_4"]
    negative = dict(values, d_kit_fall=-1e-12)
    returned = dict(values, **{f"q_sc12t_{number}": 1e-12 for number in compare.CLOCK_WINDOWS})
    for spoiled, message in ((missing, "no measurement"), (negative, "clock-to-Q fall"), (returned, "energy per clock edge")):
        with pytest.raises(compare.CompareError, match=message):
            compare.storage_figures(pair_, corner, spoiled, setups)


def test_setup_session_takes_one_clock_slew_and_one_data_slew(corner):
    settings = config.settings()
    session = compare.setup_session(storage_pair().storage["sc12t"], corner, CASES / "none.spice", settings)
    assert session.slews == [pytest.approx(compare.SOURCE_SLEW)]
    assert [(copy.edge, copy.clock_slew, copy.data_slew) for copy in session.copies] == [("rise", 0, 0), ("fall", 0, 0)]
    assert len(settings["constraints"]["slews"]) > 1 and len(settings["tables"]["slews"]) > 1
    assert compare.setup_limits(session, [42e-12, 189e-12]) == {"rise": 42e-12, "fall": 189e-12}
    with pytest.raises(compare.CompareError, match="2 copies"):
        compare.setup_limits(session, [42e-12])


# The library's figures of a latch, from tables that are planes in their indexes
def test_library_figures_by_hand(corner):
    found = compare.library_figures(storage_pair(), corner, CASES / "storage.lib")
    print(found)

    # A load of four D pins, 2 fF each for a rising Q and 1 fF for a falling one
    assert found["load"] == {"rise": pytest.approx(8e-15), "fall": pytest.approx(4e-15)}

    # cell_rise 0.2 + 0.1 + 10 x 0.008 ns and cell_fall 0.25 + 0.05 + 30 x 0.004 ns
    assert found["clock_to_q"] == {"rise": pytest.approx(0.38e-9), "fall": pytest.approx(0.42e-9)}

    # Setup 0.05 + 0.01 + 0.02 ns for D rising and 0.15 - 0.01 + 0.03 ns for D falling
    assert found["setup"] == {"rise": pytest.approx(0.08e-9), "fall": pytest.approx(0.17e-9)}

    # 28 fJ for Q rising, 22 fJ for Q falling, 8 fF at 1.8 V, and 6 fJ for each falling clock edge, over four edges
    assert found["energy"] == pytest.approx((28 + 22 + 8 * 1.8 ** 2 + 2 * 6) / 4 * 1e-15)


def test_library_figures_refuse_missing_or_garbled_libraries(corner, tmp_path):
    text = (CASES / "storage.lib").read_text()
    cases = {"has no cell": text.replace("cell (dlx_x)", "cell (dlx_y)"),
             "does not parse": text[:len(text) // 2],
             "not in ns and pF": text.replace('time_unit : "1ns"', 'time_unit : "1ps"'),
             "setup_falling timing": text.replace("setup_falling", "setup_rising"),
             "do not fit": text.replace('values ("0.053, 0.351", \\', 'values ("0.053", \\')}
    for message, spoiled in cases.items():
        path = tmp_path / "spoiled.lib"
        path.write_text(spoiled)
        with pytest.raises(compare.CompareError, match=message):
            compare.library_figures(storage_pair(), corner, path)
    with pytest.raises(compare.CompareError, match="no library"):
        compare.library_figures(storage_pair(), corner, tmp_path / "absent.lib")


def test_lookup_of_one_index_between_points_and_outside():
    cell = compare.liberty_cell(CASES / "storage.lib", "dlx_x")
    table = compare.pin_group(cell, "GATE").get_groups("internal_power")[0].get_groups("fall_power")[0]
    assert compare.lookup(table, 0.05) == pytest.approx(0.005)
    assert compare.lookup(table, 0.125) == pytest.approx(0.0065)
    with pytest.raises(compare.CompareError, match="outside"):
        compare.lookup(table, 0.2)


# Agreement with the library, at the figures of the tt bench run
LATCH = ((291.6, 292.9, 42.3, 188.8, 34.10), (290.5, 294.2, 53.0, 206.0, 34.50))
FLIP_FLOP = ((313.9, 342.8, 94.4, 74.9, 43.47), (317.3, 346.7, 105.4, 83.0, 43.43))


def library_values(rise, fall, setup_rise, setup_fall, energy):
    return {"load": {"rise": 8e-15, "fall": 8e-15}, "clock_to_q": {"rise": rise * PS, "fall": fall * PS},
            "setup": {"rise": setup_rise * PS, "fall": setup_fall * PS}, "energy": energy * FJ}


def test_library_check_passes_the_bench_run():
    for bench, library in (LATCH, FLIP_FLOP):
        rows, failed = compare.library_check(clocked(*bench), library_values(*library))
        print(rows)
        assert failed == []
        assert [row["figure"] for row in rows] == ["clock_to_q_rise_ps", "clock_to_q_fall_ps", "setup_rise_ps",
                                                   "setup_fall_ps", "energy_per_edge_fJ"]


@pytest.mark.parametrize("figure", range(5))
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_library_check_catches_a_factor_of_two(figure, factor):
    for bench, library in (LATCH, FLIP_FLOP):
        spoiled = list(bench)
        spoiled[figure] *= factor
        _, failed = compare.library_check(clocked(*spoiled), library_values(*library))
        print(failed)
        assert failed


def test_library_check_catches_swapped_edges():
    # The flip-flop's clock-to-Q and setups, and the latch's setups
    (rise, fall, setup_rise, setup_fall, energy), library = FLIP_FLOP
    for bench in ((fall, rise, setup_rise, setup_fall, energy), (rise, fall, setup_fall, setup_rise, energy)):
        _, failed = compare.library_check(clocked(*bench), library_values(*library))
        print(failed)
        assert failed
    (rise, fall, setup_rise, setup_fall, energy), library = LATCH
    _, failed = compare.library_check(clocked(rise, fall, setup_fall, setup_rise, energy), library_values(*library))
    assert failed


def test_library_check_holds_the_order_of_edges_only_where_they_lie_apart():
    # Edges 1% apart in the library may come in either order, edges 9% apart may not
    _, failed = compare.library_check(clocked(293.0, 292.0, 42.3, 188.8, 34.1), library_values(290.5, 294.2, 53.0, 206.0, 34.5))
    assert failed == []
    _, failed = compare.library_check(clocked(332.0, 330.0, 94.4, 74.9, 43.5), library_values(317.3, 346.7, 105.4, 83.0, 43.4))
    print(failed)
    assert failed == ["the slower Q edge is rise in the bench and fall in the library"]


# Results of latches and flip-flops
def test_render_of_latch_and_flip_flop_rows():
    results = json.loads((CASES / "storage_results.json").read_text())
    page = compare.render(results)
    print(page[page.index("Latches and flip-flops"):])
    assert "     - 188.8 (D fall)\n     - 195.3 (D rise)\n" in page
    assert "   * - dfxtp_1\n     - clock_to_q_fall_ps\n     - 342.83\n     - 346.68\n     - -1.1\n     - 5\n" in page
    del results["storage"]["cells"][0]["kit"]["setup_edge"]
    with pytest.raises(compare.CompareError, match="lack"):
        compare.render(results)


def test_rebuilt_results_name_the_rows_that_one_side_lacks():
    committed = json.loads((CASES / "results.json").read_text())
    built = json.loads((CASES / "storage_results.json").read_text())
    found = compare.rebuilt_differences(committed, built)
    print(found)
    assert "results.storage: not in the committed results" in found
    assert "results.storage: not in the rebuilt results" in compare.rebuilt_differences(built, committed)


def test_pair_of_a_latch_gives_both_sides_its_clock_data_and_output(tmp_path):
    kit = "sky130_fd_sc_hd__dlxtp_1"
    (tmp_path / "dlx_x.spice").write_text(".subckt dlx_x D GATE VGND VNB VPB VPWR Q\n.ends\n")
    (tmp_path / f"{kit}.spice").write_text(f".subckt {kit} D GATE VGND VNB VPB VPWR Q\n.ends\n")
    (tmp_path / "dlx_x.lef").write_text("MACRO dlx_x\n SIZE 5.98 BY 4.08 ;\nEND dlx_x\n")
    library = tmp_path / "library.toml"
    library.write_text(f'[dlx_x]\nrole = "latch"\nclock = "GATE"\ndata = "D"\noutput = "Q"\nkit = "{kit}"\n')
    pair_ = compare.pair("dlx_x", tmp_path, tmp_path, library)
    assert pair_.logic is None
    assert [(cell.name, cell.role, cell.clock, cell.data, cell.output) for cell in pair_.storage.values()] == \
        [("dlx_x", "latch", "GATE", "D", "Q"), (kit, "latch", "GATE", "D", "Q")]
    assert pair_.sides["kit"].area == pytest.approx(15.0144, abs=1e-3)
    library.write_text(f'[dlx_x]\nrole = "tap"\nkit = "{kit}"\n')
    with pytest.raises(compare.CompareError, match="role tap"):
        compare.pair("dlx_x", tmp_path, tmp_path, library)


# Razor register beside its schematic on the kit's cells
REGISTER_PORTS = "CLK CLKD D RESTORE VGND VNB VPB VPWR ERR Q"
KIT_PORTS = {"inv_1": "A VGND VNB VPB VPWR Y", "dlxtp_1": "D GATE VGND VNB VPB VPWR Q",
             "mux2_1": "S A1 A0 VGND VNB VPB VPWR X", "dfxtp_1": "CLK D VGND VNB VPB VPWR Q", "xor2_1": "A B VGND VNB VPB VPWR X"}


@pytest.fixture
def register_case(tmp_path):
    """Netlists, a LEF view, schematics and a cell list of the Razor register; the kit's mux2_1 lists its pins in another order."""
    (tmp_path / "razor_dfxtp_1.spice").write_text(f".subckt razor_dfxtp_1 {REGISTER_PORTS}\n.ends\n")
    for leaf, ports in KIT_PORTS.items():
        (tmp_path / f"sky130_fd_sc_hd__{leaf}.spice").write_text(f".subckt sky130_fd_sc_hd__{leaf} {ports}\n.ends\n")
    (tmp_path / "razor_dfxtp_1.lef").write_text("MACRO razor_dfxtp_1\n SIZE 25.3 BY 4.08 ;\nEND razor_dfxtp_1\n")
    schematics = tmp_path / "cells"
    schematics.mkdir()
    for path in (CASES / "cells").glob("*.cdl"):
        (schematics / path.name).write_text(path.read_text())
    library = tmp_path / "library.toml"
    library.write_text("".join(f'[{leaf}]\nkit = "sky130_fd_sc_hd__{leaf}"\n' for leaf in KIT_PORTS)
                       + '[razor_dfxtp_1]\nrole = "razor"\ndrive = 1\n')
    return tmp_path, schematics, library


def paired_register(case):
    folder, schematics, library = case
    return compare.pair("razor_dfxtp_1", folder, folder, library, schematics, folder / "runs")


def test_register_pair_wires_the_kit_cells_pin_by_pin(register_case):
    pair_ = paired_register(register_case)
    kit = pair_.sides["kit"]
    print(kit.text)
    assert kit.name == "kit_razor_dfxtp_1" and kit.ports == REGISTER_PORTS.split()
    assert kit.parts == [f"sky130_fd_sc_hd__{leaf}" for leaf in ("inv_1", "dlxtp_1", "mux2_1", "dfxtp_1", "xor2_1")]
    lines = kit.text.splitlines()
    assert lines[0].startswith("* kit_razor_dfxtp_1") and "python -m sc12t.compare" in lines[0]
    assert sum(line.startswith(".include ") for line in lines) == 5
    assert f".subckt kit_razor_dfxtp_1 {REGISTER_PORTS}" in lines

    # Expect the kit's mux2_1 wired by pin name, not by position
    assert "xrestore RESTORE shadow D VGND VNB VPB VPWR restored sky130_fd_sc_hd__mux2_1" in lines
    assert "xgate CLKD VGND VNB VPB VPWR shadow_gate sky130_fd_sc_hd__inv_1" in lines

    # Expect the kit's areas summed, the main flip-flop's pins and a register on each side
    assert kit.area == pytest.approx(58.8064, abs=1e-3)
    assert pair_.sides["sc12t"].area == pytest.approx(25.3 * 4.08)
    assert [(cell.role, cell.clock, cell.data, cell.output) for cell in pair_.storage.values()] == [("flip-flop", "CLK", "D", "Q")] * 2
    assert [cell.name for cell in pair_.registers.values()] == ["razor_dfxtp_1", "kit_razor_dfxtp_1"]
    compare.write_composites([pair_])
    assert kit.netlist.read_text() == kit.text


# Each fault of the register's inputs with the words that its error must hold
REGISTER_FAULTS = {"leaf without a kit cell": "names no kit cell for mux2_1", "kit netlist missing": "no netlist",
                   "kit cell with other pins": "has ports", "device in the schematic": "no subcircuit instance",
                   "schematic missing": "there is no schematic", "instance short of a net": "joins 5 nets to the 6 pins of inv_1",
                   "schematic with other ports": "gives razor_dfxtp_1 ports"}


@pytest.mark.parametrize("fault", REGISTER_FAULTS)
def test_register_pair_refuses_faulty_inputs(register_case, fault):
    folder, schematics, library = register_case
    cdl = schematics / "razor_dfxtp_1.cdl"
    if fault == "leaf without a kit cell":
        library.write_text(library.read_text().replace('kit = "sky130_fd_sc_hd__mux2_1"\n', ""))
    elif fault == "kit netlist missing":
        (folder / "sky130_fd_sc_hd__xor2_1.spice").unlink()
    elif fault == "kit cell with other pins":
        (folder / "sky130_fd_sc_hd__dlxtp_1.spice").write_text(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE_N VGND VNB VPB VPWR Q\n.ends\n")
    elif fault == "device in the schematic":
        device = "Mgate shadow_gate CLKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
        cdl.write_text(cdl.read_text().replace("xgate CLKD", f"{device}\nxgate CLKD"))
    elif fault == "schematic missing":
        cdl.unlink()
    elif fault == "instance short of a net":
        cdl.write_text(cdl.read_text().replace("xgate CLKD VGND", "xgate CLKD"))
    else:
        cdl.write_text(cdl.read_text().replace("ERR Q\n", "ERR Q QN\n"))
    with pytest.raises(compare.CompareError) as error:
        paired_register(register_case)
    print(f"{fault}: {error.value}")
    assert REGISTER_FAULTS[fault] in str(error.value)


def test_register_deck_closes_the_shadow_once_and_measures_err(corner, register_case):
    text, names = compare.storage_deck(paired_register(register_case), corner)
    lines = text.splitlines()
    assert len(names) == 2 * (2 + 2 * len(compare.EVENTS) + 2 * len(compare.CLOCK_WINDOWS))
    assert sum(name.startswith("e_") for name in names) == 2 * len(compare.EVENTS)

    # Expect CLKD to rise once, halfway through the second window, before the first measured edge
    words = next(line for line in lines if line.startswith("vdelayed")).split("pwl(")[1].rstrip(")").split()
    times = [float(word) for word in words[0::2]]
    closes = compare.START + compare.SHADOW_CLOSES * compare.EDGE_TIME
    assert times == pytest.approx([0.0, closes, closes + compare.SOURCE_SLEW / 0.6])
    assert closes < compare.clocked_windows()[compare.CLOCK_WINDOWS[0]][1]

    # Expect the register and each load on the delayed clock with RESTORE low, and ERR left open
    dut = next(line for line in lines if line.startswith("xdut_kit")).split()
    assert dut[1:] == ["clock", "delayed", "data", "lo", "0", "0", "p_kit", "p_kit", "err_kit", "q_kit", "kit_razor_dfxtp_1"]
    load = next(line for line in lines if line.startswith("xload_sc12t_3")).split()
    assert load[1:] == ["lo", "delayed", "q_sc12t", "lo", "0", "0", "aux", "aux", "sc12t_err3", "sc12t_q3", "razor_dfxtp_1"]
    assert any(line.startswith(".include ") and line.endswith("kit_razor_dfxtp_1.spice") for line in lines)


@pytest.fixture
def register_run(corner, register_case):
    pair_ = paired_register(register_case)
    _, names = compare.storage_deck(pair_, corner)
    values = {}
    for name in names:
        kind, library, rest = name.split("_", 2)
        if kind in ("v", "e"):
            values[name] = compare.HELD[int(rest)] * corner.vdd
        else:
            values[name] = {"d": 380e-12, "q": -30e-15, "i": -1e-12}[kind]
    setups = {library: {"rise": 200e-12, "fall": 210e-12} for library in pair_.sides}
    return pair_, values, setups


def test_register_figures_hold_err_to_q_just_inside_and_just_past_the_share(corner, register_run):
    pair_, values, setups = register_run
    found = compare.storage_figures(pair_, corner, values, setups)
    assert found["kit"].setup_edge == "fall" and found["sc12t"].mean_clock_to_q == pytest.approx(380e-12)
    values["e_kit_3"] = corner.vdd * (1 - compare.SETTLED_SHARE * 0.99)
    compare.storage_figures(pair_, corner, values, setups)
    values["e_kit_3"] = corner.vdd * (1 - compare.SETTLED_SHARE * 1.01)
    with pytest.raises(compare.CompareError, match="ERR ends window 3"):
        compare.storage_figures(pair_, corner, values, setups)


def test_register_figures_refuse_a_missing_err_measurement(corner, register_run):
    pair_, values, setups = register_run
    del values["e_sc12t_5"]
    with pytest.raises(compare.CompareError, match="no measurement e_sc12t_5"):
        compare.storage_figures(pair_, corner, values, setups)


def test_register_setup_session_is_that_of_d_to_clk(corner, register_case):
    pair_ = paired_register(register_case)
    runs = compare.runs_of(pair_, corner, config.settings())
    assert len(runs) == 3
    sessions = [run.args[0] for run in runs[1:]]
    assert [(session.cell.name, session.group, session.moved(), session.related()) for session in sessions] == \
        [("razor_dfxtp_1", "setup_clk", "D", "CLK"), ("kit_razor_dfxtp_1", "setup_clk", "D", "CLK")]
    assert sessions[1].netlist == pair_.sides["kit"].netlist
    session = sessions[0]
    assert session.slews == [pytest.approx(compare.SOURCE_SLEW)]
    assert [(copy.edge, copy.clock_slew, copy.data_slew) for copy in session.copies] == [("rise", 0, 0), ("fall", 0, 0)]
    assert compare.setup_limits(session, [201e-12, 208e-12]) == {"rise": 201e-12, "fall": 208e-12}


def register_storage_pair():
    ports = REGISTER_PORTS.split()
    netlist = CASES / "none.spice"
    sides = {"sc12t": compare.Side("sc12t", "razor_x", ports, netlist, 103.224),
             "kit": compare.Side("kit", "kit_razor_x", ports, netlist, 58.8064)}
    storage = {library: sequential.SeqCell(side.name, "flip-flop", ports, *compare.REGISTER_PINS) for library, side in sides.items()}
    return compare.Pair("razor_x", None, sides, storage)


def test_register_library_figures_by_hand(corner):
    found = compare.library_figures(register_storage_pair(), corner, CASES / "razor.lib")
    print(found)

    # A load of four D pins, 4 fF each for a rising Q and 3 fF for a falling one
    assert found["load"] == {"rise": pytest.approx(16e-15), "fall": pytest.approx(12e-15)}

    # cell_rise 0.3 + 0.1 + 10 x 0.016 ns and cell_fall 0.35 + 0.05 + 20 x 0.012 ns
    assert found["clock_to_q"] == {"rise": pytest.approx(0.56e-9), "fall": pytest.approx(0.64e-9)}

    # Setup to CLK, not to CLKD: 0.2 + 0.01 + 0.02 ns for D rising and 0.25 - 0.01 + 0.03 ns for D falling
    assert found["setup"] == {"rise": pytest.approx(0.23e-9), "fall": pytest.approx(0.27e-9)}

    # 46 fJ for Q rising, 36 fJ for Q falling, 16 fF at 1.8 V, and 8 fJ for each falling CLK edge, over four edges
    assert found["energy"] == pytest.approx((46 + 36 + 16 * 1.8 ** 2 + 2 * 8) / 4 * 1e-15)


def test_register_library_figures_refuse_a_library_without_the_setup_to_clk(corner, tmp_path):
    text = (CASES / "razor.lib").read_text()
    spoiled = tmp_path / "spoiled.lib"
    spoiled.write_text(text.replace('"CLK";\n                timing_type : setup_rising;', '"CLKD";\n                timing_type : setup_rising;'))
    with pytest.raises(compare.CompareError, match="0 groups"):
        compare.library_figures(register_storage_pair(), corner, spoiled)
    spoiled.write_text(text.replace('"CLK";\n                rise_power', '"CLKD";\n                rise_power'))
    with pytest.raises(compare.CompareError, match="internal_power of Q to CLK"):
        compare.library_figures(register_storage_pair(), corner, spoiled)


def test_render_of_a_register_row():
    results = json.loads((CASES / "register_results.json").read_text())
    page = compare.render(results)
    print(page[page.index("The Razor register"):])
    assert "   * - razor_dfxtp_1\n     - inv_1 + dlxtp_1 + mux2_1 + dfxtp_1 + xor2_1\n     - 103.22\n     - 58.81\n" in page
    assert "built from the kit's cells inv_1, dlxtp_1, mux2_1, dfxtp_1 and xor2_1, each in place" in " ".join(page.split())
    assert "   * - razor_dfxtp_1\n     - energy_per_edge_fJ\n" in page

    # Expect the page of results without a register to keep its words
    storage = json.loads((CASES / "storage_results.json").read_text())
    assert "The Razor register" not in compare.render(storage)

    # Expect a register row without its parts, or with garbled parts, to stop the page
    del results["storage"]["cells"][-1]["kit"]["parts"]
    with pytest.raises(compare.CompareError, match="names no parts"):
        compare.render(results)
    results["storage"]["cells"][-1]["kit"]["parts"] = "sky130_fd_sc_hd__inv_1"
    with pytest.raises(compare.CompareError, match="no list of cell names"):
        compare.render(results)


def test_rebuilt_results_name_a_changed_part():
    committed = json.loads((CASES / "register_results.json").read_text())
    built = json.loads((CASES / "register_results.json").read_text())
    built["storage"]["cells"][-1]["kit"]["parts"][2] = "sky130_fd_sc_hd__mux2i_1"
    found = compare.rebuilt_differences(committed, built)
    print(found)
    assert found == ["results.storage.cells[2].kit.parts[2]: 'sky130_fd_sc_hd__mux2_1' against 'sky130_fd_sc_hd__mux2i_1'"]


def test_schematic_instances_read_continued_lines_and_the_cell_separator(tmp_path):
    cdl = tmp_path / "razor_dfxtp_1.cdl"
    text = (CASES / "cells" / "razor_dfxtp_1.cdl").read_text()
    cdl.write_text(text.replace("xmain CLK restored", "xmain CLK\n+ restored").replace("ERR xor2_1", "ERR / xor2_1"))
    found = compare.schematic_instances(cdl, "razor_dfxtp_1")
    print(found)
    assert found == compare.schematic_instances(CASES / "cells" / "razor_dfxtp_1.cdl", "razor_dfxtp_1")
    assert found[3] == ("xmain", ["CLK", "restored", "VGND", "VNB", "VPB", "VPWR", "Q"], "dfxtp_1")
