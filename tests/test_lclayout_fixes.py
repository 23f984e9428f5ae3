# lclayout workaround tests

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import networkx as nx
import pytest
from lclayout import router as lclayout_router
from lclayout import standalone, tech_util
from lclayout.data_types import Cell, ChannelType, Transistor
from lclayout.graphrouter.hv_router import HVGraphRouter
from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
from lclayout.graphrouter.signal_router import DijkstraRouter
from lclayout.layout.layers import (l_metal1, l_metal2, l_ndiff_contact, l_ndiffusion, l_pdiff_contact, l_pdiffusion,
                                    l_poly, l_poly_contact, l_via1)
from lclayout.place.euler_placer import EulerPlacer, HierarchicalPlacer
from lclayout.routing_graph import create_routing_graph_base_v2, remove_illegal_routing_edges

from sc12t import template as row_template
from sc12t.layout import lclayout_fixes, lclayout_route
from width_steps import assert_clean_step, step_distances, step_faults

CASES = Path(__file__).parent / "cases"


def um(value):
    return round(value * 1000)


def load_tech(**changes):
    """A fresh copy of the project's lclayout technology, with some values changed."""
    tech = tech_util.load_tech_file(str(lclayout_route.TECH))
    for name, value in changes.items():
        setattr(tech, name, value)
    return tech


@pytest.fixture
def fixes():
    lclayout_fixes.apply()
    yield
    lclayout_fixes.remove()


def conflict_maps(tech, tmp_path, placement):
    """Lay out inv_1 in this process and return the conflict map that lclayout's router built."""
    captured = []
    route = lclayout_fixes.MutualConflictRouter.route

    def capture(self, graph, signals, reserved_nodes=None, node_conflict=None, equivalent_nodes=None,
                is_virtual_node_fn=None):
        captured.append({node: set(others) for node, others in node_conflict.items()})
        return route(self, graph, signals, reserved_nodes, node_conflict, equivalent_nodes, is_virtual_node_fn)

    lclayout_fixes.MutualConflictRouter.route = capture
    try:
        netlist = lclayout_route.lclayout_netlist("inv_1", tmp_path)
        router = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=50),
                               orientation_change_penalty=tech.orientation_change_penalty)
        layouter = standalone.LcLayout(tech=tech, layout=db.Layout(), placer=EulerPlacer(), router=router)
        layouter.create_cell_layout("inv_1", str(netlist), str(placement))
    finally:
        lclayout_fixes.MutualConflictRouter.route = route
    return captured[0], layouter


def inverter_placement(tmp_path):
    path = tmp_path / "inv_1.json"
    path.write_text(Path(lclayout_route.PLACEMENTS / "inv_1.json").read_text())
    return path


# Gate end cap
@pytest.mark.parametrize("extension, blocked", [(None, False), (130, True)])
def test_gate_terminal_leaves_contact_keep_out(fixes, tmp_path, extension, blocked):
    tech = load_tech() if extension is None else load_tech(gate_extension=extension)
    conflicts, layouter = conflict_maps(tech, tmp_path, inverter_placement(tmp_path))

    # Find the nfet's gate terminal and the contact nodes of its top row
    nfet = next(layout for device, layout in layouter._transistor_layouts.items() if device.channel_type == ChannelType.NMOS)
    (_, terminal), = nfet.terminal_nodes()[nfet.abstract_transistor.gate_net]
    top_row = nfet._active_box.top - tech.via_size[l_ndiff_contact] // 2 - tech.minimum_enclosure[(l_ndiffusion, l_ndiff_contact)]
    contacts = {node for node in conflicts if node[0] == l_ndiff_contact and node[1][1] == top_row}
    assert contacts
    hits = [node for node in contacts if (l_poly, terminal) in conflicts[node]]
    print(f"gate extension {tech.gate_extension} nm: terminal at {terminal}, top contact row at y = {top_row},"
          f" {len(hits)} contact nodes keep it out")
    assert bool(hits) == blocked


# Diffusion and its contacts
def diffusion_and_contacts(layouter):
    shapes = layouter.shapes
    diff = db.Region(shapes[l_ndiffusion]).merged() + db.Region(shapes[l_pdiffusion]).merged()
    contacts = db.Region(shapes[l_ndiff_contact]) + db.Region(shapes[l_pdiff_contact])
    return diff, contacts


def test_lclayout_draws_diffusion_near_the_side_edges(fixes, tmp_path):
    _, layouter = conflict_maps(load_tech(), tmp_path, inverter_placement(tmp_path))
    diff, _ = diffusion_and_contacts(layouter)
    margin = um(row_template.load()["edges"]["diff"])
    left, right = diff.bbox().left, layouter._cell_width - diff.bbox().right
    print(f"lclayout's inv_1: diffusion {left} and {right} nm from the side edges of its own outline, {margin} nm needed")
    assert min(left, right) < margin

    # The finished outline, half a site wider on each side, cures it
    outline = db.Region(layouter.shapes["abutment_box"]).bbox()
    shift = um(row_template.load()["pins"]["x_offset"])
    assert (outline.left, outline.right) == (-shift, layouter._cell_width + shift)
    assert min(diff.bbox().left - outline.left, outline.right - diff.bbox().right) >= margin


@pytest.mark.parametrize("rule, clean", [("licon.5a", False), ("licon.5c", True)])
def test_square_diffusion_enclosure_meets_licon5c(fixes, tmp_path, rule, clean):
    # licon.5c asks for 0.06 um on two opposite sides, which a square ring of licon.5a never gives
    tech = load_tech()
    value = um(row_template.load_rules()[rule])
    for key in ((l_ndiffusion, l_ndiff_contact), (l_pdiffusion, l_pdiff_contact)):
        tech.minimum_enclosure[key] = value
    _, layouter = conflict_maps(tech, tmp_path, inverter_placement(tmp_path))
    diff, contacts = diffusion_and_contacts(layouter)
    end = um(row_template.load_rules()["licon.5c"])
    short = []
    for contact in contacts.each():
        box = contact.bbox()
        inside = [shape.bbox() for shape in diff.each() if shape.bbox().contains(box.center())]
        sides = [box.left - inside[0].left, inside[0].right - box.right, box.bottom - inside[0].bottom, inside[0].top - box.top]
        if not (min(sides[0], sides[1]) >= end or min(sides[2], sides[3]) >= end):
            short.append(box)
    print(f"diffusion enclosure {value} nm: {len(short)} of {contacts.count()} contacts short of licon.5c")
    assert contacts.count() > 0
    assert (not short) == clean


# Conflicts on both sides
def test_lclayout_records_contact_conflicts_on_one_side(fixes, tmp_path):
    conflicts, _ = conflict_maps(load_tech(), tmp_path, inverter_placement(tmp_path))
    one_sided = [(node, other) for node, others in conflicts.items() for other in others
                 if node[0] == l_poly_contact and node not in conflicts.get(other, ())]
    print(f"lclayout's map: {len(one_sided)} poly contact conflicts recorded on the contact's side only")
    assert one_sided

    mutual = lclayout_fixes.mutual_conflicts(nx.Graph(), conflicts, load_tech())
    assert all(node in mutual[other] for node, other in one_sided)


def test_conflicts_are_mirrored():
    graph = nx.Graph()
    conflicts = lclayout_fixes.mutual_conflicts(graph, {("via", (0, 0)): {("poly", (0, 230))}}, load_tech())
    assert conflicts[("poly", (0, 230))] == {("via", (0, 0))}
    assert conflicts[("via", (0, 0))] == {("poly", (0, 230))}


@pytest.mark.parametrize("first, second, clash", [
    # Poly pads of poly.2 apart just clear, 5 nm nearer clash
    ((l_poly_contact, (0, 0)), (l_poly_contact, (540, 0)), False),
    ((l_poly_contact, (0, 0)), (l_poly_contact, (535, 0)), True),
    ((l_poly_contact, (0, 0)), (l_poly_contact, (460, 0)), True),
    # Neighbouring columns one row apart clash, two rows apart clear (C15)
    ((l_poly_contact, (460, 2210)), (l_poly_contact, (920, 1870)), True),
    ((l_poly_contact, (460, 2210)), (l_poly_contact, (920, 1530)), False),
    # One column on rows 5 and 6 clashes, rows 4 and 6 clear (C16)
    ((l_poly_contact, (460, 1870)), (l_poly_contact, (460, 2210)), True),
    ((l_poly_contact, (460, 1530)), (l_poly_contact, (460, 2210)), False),
    # Contacts on both sides of a gate share the diffusion
    ((l_ndiff_contact, (230, 855)), (l_ndiff_contact, (690, 855)), False),
    # Diagonal mcons: their met1 pads need m1.2 between them
    ((l_via1, (460, 1190)), (l_via1, (690, 850)), True),
    ((l_via1, (460, 1190)), (l_via1, (690, 1190 - 425)), True),
    ((l_via1, (460, 1190)), (l_via1, (690, 1190 - 430)), False),
])
def test_via_clash(first, second, clash):
    tech = load_tech()
    assert lclayout_fixes.vias_clash(first, second, tech) == clash
    assert lclayout_fixes.vias_clash(second, first, tech) == clash
    conflicts = lclayout_fixes.mutual_conflicts(nx.Graph([(first, second)]), {}, tech)
    assert (second in conflicts[first]) == clash


@pytest.mark.parametrize("dy, clash", [(340, True), (360, False)])
def test_mcon_cuts_clash_by_ct2(dy, clash):
    # Cuts 0.23 um apart across and dy up are sqrt(0.06^2 + (dy - 0.17)^2) apart against ct.2 = 0.19 um
    first, second = (l_via1, (460, 1190)), (l_via1, (690, 1190 - dy))
    tech = load_tech()
    assert lclayout_fixes.cuts_clash(first, second, tech) == clash
    assert lclayout_fixes.cuts_clash(second, first, tech) == clash


# One net's own vias
class ScriptedRouter:
    """Returns the tree of the first script entry whose banned nodes are all missing from the graph."""

    def __init__(self, script):
        self.script = script
        self.calls = 0

    def route(self, graph, terminals, node_cost_fn, edge_cost_fn):
        self.calls += 1
        for banned, tree in self.script:
            if all(node not in graph for node in banned):
                if tree is None:
                    raise nx.NetworkXNoPath("no path")
                return tree
        raise AssertionError("no script entry")


def tree_of(*vias):
    tree = nx.Graph()
    for via in vias:
        tree.add_node((None, via))
    return tree


NEAR = (l_via1, (460, 1190))
FAR = (l_via1, (690, 850))
ELSEWHERE = (l_via1, (2000, 1190))


def graph_with(*vias):
    return nx.Graph([((None, via), (None, ("metal1", via[1]))) for via in vias])


def test_clashing_vias_of_one_net_are_routed_again():
    inner = ScriptedRouter([({(None, FAR)}, tree_of(NEAR, ELSEWHERE)), (set(), tree_of(NEAR, FAR))])
    router = lclayout_fixes.SelfClashFreeRouter(inner, load_tech())
    tree = router.route(graph_with(NEAR, FAR, ELSEWHERE), [], None, None)
    assert set(tree.nodes) == {(None, NEAR), (None, ELSEWHERE)}


def test_other_via_is_dropped_when_the_first_ban_cuts_the_net():
    inner = ScriptedRouter([({(None, FAR)}, None), ({(None, NEAR)}, tree_of(FAR, ELSEWHERE)),
                            (set(), tree_of(NEAR, FAR))])
    router = lclayout_fixes.SelfClashFreeRouter(inner, load_tech())
    tree = router.route(graph_with(NEAR, FAR, ELSEWHERE), [], None, None)
    assert set(tree.nodes) == {(None, FAR), (None, ELSEWHERE)}


def test_clash_left_when_no_route_avoids_it():
    inner = ScriptedRouter([({(None, FAR)}, None), ({(None, NEAR)}, None), (set(), tree_of(NEAR, FAR))])
    router = lclayout_fixes.SelfClashFreeRouter(inner, load_tech())
    tree = router.route(graph_with(NEAR, FAR), [], None, None)
    assert lclayout_fixes.self_clashes(tree, load_tech())


def test_search_stops_after_its_attempts():
    # Every route clashes again somewhere new, so only the attempt count ends the search
    counter = iter(range(1000))

    class Endless:
        calls = 0

        def route(self, graph, terminals, node_cost_fn, edge_cost_fn):
            Endless.calls += 1
            x = 10000 * next(counter)
            return tree_of((l_via1, (x, 0)), (l_via1, (x + 230, 340)))

    router = lclayout_fixes.SelfClashFreeRouter(Endless(), load_tech(), attempts=3)
    router.route(nx.Graph(), [], None, None)
    assert Endless.calls == 1 + 2 * 3


# Pins on the grid
def pin_graph(tech, columns):
    graph = nx.Graph()
    for x in columns:
        for y in (510, 850, 855):
            graph.add_edge((l_metal1, (x, y)), (l_metal1, (x, y + 1)))
    return graph


def test_lclayout_offers_pins_off_the_grid():
    tech = load_tech()
    graph = pin_graph(tech, (0, 230, 460))
    nodes = lclayout_fixes.ORIGINAL["virtual_terminals"](graph, [], ["A"], tech)
    offered = [neighbour[1] for neighbour in graph.neighbors(nodes["A"][0])]
    off_grid = [point for point in offered if not lclayout_fixes.on_pin_grid(point, tech)]
    print(f"lclayout offers {len(offered)} li1 nodes as pin A, {len(off_grid)} of them off the grid")
    assert off_grid

    lclayout_fixes.keep_grid_pins(graph, nodes, tech)
    kept = sorted(neighbour[1] for neighbour in graph.neighbors(nodes["A"][0]))
    assert kept == [(0, 510), (0, 850), (460, 510), (460, 850)]


def test_pin_with_no_grid_node_fails():
    tech = load_tech()
    graph = pin_graph(tech, (230,))
    nodes = lclayout_fixes.ORIGINAL["virtual_terminals"](graph, [], ["A"], tech)
    with pytest.raises(RuntimeError, match="pin A: no metal1 node"):
        lclayout_fixes.keep_grid_pins(graph, nodes, tech)


# li1 over contacts
def drawn_li1(tech, tree, draw):
    shapes = {layer: db.Shapes() for layer in tech.output_map}
    graph = nx.Graph(tree)
    for a, b in graph.edges:
        graph[a][b]["weight"] = 1
    draw(shapes, graph, "Y", tree, tech)
    return db.Region(shapes[l_metal1]).merged()


def contact_tree(x, wire_to=None):
    tree = nx.Graph([((l_ndiffusion, (x, 855)), (l_ndiff_contact, (x, 855))),
                     ((l_ndiff_contact, (x, 855)), (l_metal1, (x, 855)))])
    if wire_to is not None:
        tree.add_edge((l_metal1, (x, 855)), (l_metal1, (wire_to, 855)))
    return tree


def test_square_li1_rings_of_neighbouring_contacts_break_li3():
    tech = load_tech()
    rule = um(row_template.load_rules()["li.3"])
    draw = lclayout_fixes.ORIGINAL["draw_tree"]
    square = drawn_li1(tech, contact_tree(230), draw) + drawn_li1(tech, contact_tree(690), draw)
    trimmed = drawn_li1(tech, contact_tree(230), lclayout_fixes.draw_routing_tree)
    trimmed += drawn_li1(tech, contact_tree(690), lclayout_fixes.draw_routing_tree)
    print(f"li1 pads 0.46 um apart: {square.space_check(rule).count()} li.3 faults with square rings,"
          f" {trimmed.space_check(rule).count()} trimmed")
    assert not square.space_check(rule).is_empty()
    assert trimmed.space_check(rule).is_empty()


def test_li1_pad_extends_towards_a_leaving_wire():
    tech = load_tech()
    li1 = drawn_li1(tech, contact_tree(230, wire_to=0), lclayout_fixes.draw_routing_tree)
    assert li1.bbox() == db.Box(-85, 690, 315, 1020)
    assert li1.notch_check(um(row_template.load_rules()["li.3"])).is_empty()
    alone = drawn_li1(tech, contact_tree(230), lclayout_fixes.draw_routing_tree)
    assert alone.bbox() == db.Box(145, 690, 315, 1020)


# Rail clearance
def via_edges_near_rail(tech, fixed):
    """The mcon edges that survive lclayout's clearance pass in a two-site cell template."""
    layouter = standalone.LcLayout(tech=tech, layout=db.Layout(), placer=EulerPlacer(),
                                   router=HVGraphRouter(PathFinderGraphRouter(DijkstraRouter())))
    layouter.cell_name, layouter.GND_NET, layouter.SUPPLY_VOLTAGE_NET = "rail_case", "VGND", "VPWR"
    layouter._abstract_cell = Cell(1)
    layouter._00_01_prepare_tech()
    layouter._02_setup_layout()
    (lclayout_fixes.draw_cell_template if fixed else lclayout_fixes.ORIGINAL["cell_template"])(layouter)

    xs = list(range(tech.grid_offset_x, layouter._cell_width, tech.routing_grid_pitch_x))
    graph = create_routing_graph_base_v2(xs, tech.grid_ys, tech)
    remove_illegal_routing_edges(graph, layouter.shapes, tech)
    return sorted({a[1][1] for a, b in graph.edges if {a[0], b[0]} == {l_metal1, l_metal2}})


def test_mcon_pad_keeps_clear_of_the_rail():
    rules = row_template.load_rules()
    template = row_template.load()
    rail_top = um(template["rails"]["met1_width"]) // 2
    pad = um(rules["ct.1"]) // 2 + um(rules["m1.5"])
    without = load_tech()
    del without.min_spacing[(l_via1, l_metal2)]

    # Find the lowest row with an mcon in each case
    cases = {
        "lclayout's rail and clearance": via_edges_near_rail(without, fixed=False),
        "true rail only": via_edges_near_rail(without, fixed=True),
        "pad clearance only": via_edges_near_rail(load_tech(), fixed=False),
        "both workarounds": via_edges_near_rail(load_tech(), fixed=True),
    }
    gaps = {}
    for case, rows in cases.items():
        lowest = min(y for y in rows if y > 0)
        gaps[case] = lowest - pad - rail_top
        print(f"{case}: lowest mcon at y = {lowest}, its met1 pad {gaps[case] / 1000:.3f} um from the 0.48 um rail")
    assert gaps["lclayout's rail and clearance"] < um(rules["m1.2"])
    assert gaps["true rail only"] < um(rules["m1.2"])
    assert gaps["pad clearance only"] < um(rules["m1.2"])
    assert gaps["both workarounds"] >= um(rules["m1.2"])


# The xor2_1 case keeps the placement that lclayout's Euler placer gave it with the break widening of
# the workarounds, written by lclayout_route.route on its first run and stored beside the CDL
def route_comparator(directory, record=None):
    placement = directory / "xor2_1.json"
    placement.write_text((CASES / "xor2_1.placement.json").read_text())
    return lclayout_route.route("xor2_1", schematic=CASES / "xor2_1.cdl", placement=placement, record=record)


@pytest.fixture(scope="module")
def comparator_record():
    return {}


@pytest.fixture(scope="module")
def comparator(tmp_path_factory, comparator_record):
    return route_comparator(tmp_path_factory.mktemp("xor2_1"), comparator_record)


def test_xor2_keeps_met1_clear_of_the_rails(comparator):
    layout, cell, sites, _ = comparator
    template, rules = row_template.load(), row_template.load_rules()
    met1 = db.Region(cell.shapes(layout.find_layer(*template["layers"]["met1"]))).merged()
    half = um(template["rails"]["met1_width"]) // 2
    width, height = sites * um(template["site"]["width"]), um(template["row"]["height"])
    rails = db.Region(db.Box(0, -half, width, half)) + db.Region(db.Box(0, height - half, width, height + half))
    wiring = met1 - rails.sized(1)
    near = wiring.separation_check(rails, um(rules["m1.2"]))
    print(f"xor2_1: {wiring.count()} met1 wires, {near.count()} within m1.2 of a rail")
    assert wiring.count() > 0
    assert near.is_empty()


def test_xor2_keeps_mcons_apart(comparator):
    layout, cell, _, _ = comparator
    template, rules = row_template.load(), row_template.load_rules()
    mcon = db.Region(cell.shapes(layout.find_layer(*template["layers"]["mcon"])))
    assert mcon.space_check(um(rules["ct.2"])).is_empty()


# Kept met1 tracks
def routing_graph_of_template(tech, columns=4, draw=lclayout_fixes.draw_cell_template):
    """lclayout's routing graph over an empty cell template, before its illegal edges are removed."""
    layouter = standalone.LcLayout(tech=tech, layout=db.Layout(), placer=EulerPlacer(),
                                   router=HVGraphRouter(PathFinderGraphRouter(DijkstraRouter())))
    layouter.cell_name, layouter.GND_NET, layouter.SUPPLY_VOLTAGE_NET = "track_case", "VGND", "VPWR"
    layouter._abstract_cell = Cell(columns)
    layouter._00_01_prepare_tech()
    layouter._02_setup_layout()
    draw(layouter)

    # Span the grid as lclayout's router does, from its outline's width
    width = db.Region(layouter.shapes["abutment_box"]).bbox().width()
    xs = list(range(tech.grid_offset_x, width, tech.routing_grid_pitch_x))
    graph = create_routing_graph_base_v2(xs, tech.grid_ys, tech)

    # Keep the layout that owns the shapes alive as long as the graph
    graph.graph["layouter"] = layouter
    return graph, layouter.shapes


def columns_with(graph, test):
    return sorted({first[1][0] for first, second, data in graph.edges(data=True) if test(first, second, data)})


def test_outer_pin_columns_are_routed_in_the_finished_outline():
    tech = load_tech()
    li1_wire = lambda first, second, data: first[0] == second[0] == l_metal1
    mcon = lambda first, second, data: data.get("layer") == l_via1
    poly_contact = lambda first, second, data: data.get("layer") == l_poly_contact

    # lclayout's grid ends one pitch short of its outline, and it keeps vias half a spacing inside
    # the outline, so the right outer pin column has no li1 and neither outer column an mcon
    graph, shapes = routing_graph_of_template(tech, draw=lclayout_fixes.ORIGINAL["cell_template"])
    lclayout_fixes.ORIGINAL["illegal_edges"](graph, shapes, tech)
    width = db.Region(shapes["abutment_box"]).bbox().width()
    wires, vias = columns_with(graph, li1_wire), columns_with(graph, mcon)
    print(f"lclayout's outline of {width} nm: li1 on x = {wires}, mcons on x = {vias}")
    assert 0 in wires and width not in wires
    assert 0 not in vias and width not in vias

    # Cure: the finished outline, with poly pads kept off the outer columns
    graph, shapes = routing_graph_of_template(tech)
    lclayout_fixes.remove_illegal_routing_edges(graph, shapes, tech)
    wires, vias, contacts = columns_with(graph, li1_wire), columns_with(graph, mcon), columns_with(graph, poly_contact)
    print(f"finished outline: li1 on x = {wires}, mcons on x = {vias}, poly contacts on x = {contacts}")
    assert 0 in wires and width in wires and 0 in vias and width in vias
    assert contacts[0] == tech.routing_grid_pitch_x and contacts[-1] == width - tech.routing_grid_pitch_x


@pytest.mark.parametrize("margin, kept", [(105, False), (66, False), (65, True)])
def test_poly_pad_on_an_outer_column_just_past_the_edge_margin(margin, kept):
    # A poly pad on the outer pin column ends 230 - 165 = 65 nm from the side edge
    tech = load_tech()
    tech.side_edge_margin = dict(tech.side_edge_margin, **{l_poly: margin})
    graph, shapes = routing_graph_of_template(tech)
    lclayout_fixes.remove_illegal_routing_edges(graph, shapes, tech)
    contacts = columns_with(graph, lambda first, second, data: data.get("layer") == l_poly_contact)
    assert (0 in contacts) == kept


def met1_rows(graph, tech):
    """The pin rows that hold met1 wires, and those that hold mcons, in a routing graph."""
    offset, pitch = tech.grid_offset_y, tech.routing_grid_pitch_y
    wires, vias = set(), set()
    for first, second in graph.edges:
        layers, y = {first[0], second[0]}, first[1][1]
        if (y - offset) % pitch:
            continue
        if layers == {l_metal2}:
            wires.add((y - offset) // pitch)
        elif layers == {l_metal1, l_metal2}:
            vias.add((y - offset) // pitch)
    return wires, vias


def test_routing_graph_keeps_met1_off_the_kept_tracks():
    template, rules = row_template.load(), row_template.load_rules()
    kept = set(template["wiring"]["kept_rows"])
    neighbours = {track + step for track in kept for step in (-1, 1)} - kept
    further = {track + step for track in kept for step in (-2, 2)} - kept - neighbours

    # An mcon's square met1 pad reaches m1.5 past its cut, so on a neighbouring row it ends 0.015 um inside the band
    pitch, clearance = um(template["pins"]["y_pitch"]), um(rules["m1.1"]) // 2 + um(rules["m1.2"])
    assert pitch - um(rules["m1.1"]) // 2 >= clearance
    assert pitch - um(rules["ct.1"]) // 2 - um(rules["m1.5"]) == clearance - 15

    tech = load_tech()
    graph, shapes = routing_graph_of_template(tech)
    lclayout_fixes.ORIGINAL["illegal_edges"](graph, shapes, tech)
    wires, vias = met1_rows(graph, tech)
    # li1 on the finished edge itself goes with the side-edge cut
    edge = db.Region(shapes["abutment_box"]).bbox().right
    li1 = {node for node in graph if node[0] == l_metal1 and node[1][0] < edge}
    print(f"lclayout's graph: met1 wires on rows {sorted(wires)}, mcons on rows {sorted(vias)}")
    assert kept <= wires and kept <= vias and neighbours <= vias

    # Cure
    graph, shapes = routing_graph_of_template(tech)
    lclayout_fixes.remove_illegal_routing_edges(graph, shapes, tech)
    wires, vias = met1_rows(graph, tech)
    print(f"kept rows {sorted(kept)} cut: met1 wires on rows {sorted(wires)}, mcons on rows {sorted(vias)}")
    assert not kept & wires and not (kept | neighbours) & vias
    assert neighbours <= wires and further <= vias
    assert {node for node in graph if node[0] == l_metal1} == li1


def test_met1_island_between_bands_is_dropped():
    # Bands around rows 4 and 7 leave room for met1 wires between them but none for an mcon's pad
    pins = row_template.load()["pins"]
    _, y, _, high = row_template.kept_tracks(row_template.load())[0]
    half = um(high) - um(y)
    centres = [um(pins["y_offset"]) + row * um(pins["y_pitch"]) for row in (4, 7)]
    bands = [(centre - half, centre + half) for centre in centres]
    tech = load_tech(kept_met1_bands=bands)
    graph, shapes = routing_graph_of_template(tech)
    lclayout_fixes.remove_illegal_routing_edges(graph, shapes, tech)
    between = [node for node in graph if node[0] == l_metal2 and bands[0][1] < node[1][1] < bands[1][0]]
    print(f"bands {bands}: {len(between)} met1 nodes left between them")
    assert not between
    assert nx.is_connected(graph)


# Poly contacts in the contact band
def poly_contact_rows(graph):
    """The y of every poly contact that a routing graph offers."""
    return sorted({first[1][1] for first, second, data in graph.edges(data=True) if data.get("layer") == l_poly_contact})


def test_routing_graph_keeps_poly_contacts_out_of_psdm():
    template = row_template.load()
    low, high = row_template.contact_band(template)
    tech = load_tech()
    assert tech.poly_contact_top == um(high) == 2210

    # lclayout's own graph offers poly contacts on every pin row, inside psdm too
    graph, shapes = routing_graph_of_template(tech)
    lclayout_fixes.ORIGINAL["illegal_edges"](graph, shapes, tech)
    before = poly_contact_rows(graph)
    print(f"lclayout's graph: poly contacts at y = {before}")
    assert [y for y in before if y > um(high)]

    # Cure
    graph, shapes = routing_graph_of_template(tech)
    lclayout_fixes.remove_illegal_routing_edges(graph, shapes, tech)
    after = poly_contact_rows(graph)
    print(f"band top {tech.poly_contact_top} nm: poly contacts at y = {after}")
    assert after and max(after) == um(high)
    assert after == [y for y in before if y <= um(high)]


@pytest.mark.parametrize("top, highest", [(2210, 2210), (2209, 1870)])
def test_poly_contact_cut_just_below_a_row(top, highest):
    tech = load_tech(poly_contact_top=top)
    graph, shapes = routing_graph_of_template(tech)
    lclayout_fixes.remove_illegal_routing_edges(graph, shapes, tech)
    assert max(poly_contact_rows(graph)) == highest


def met1_in_kept_bands(layout, cell, template):
    """Each kept track whose band holds met1 of the routed cell, with the extent of that met1."""
    met1 = db.Region(cell.shapes(layout.find_layer(*template["layers"]["met1"]))).merged()
    found = {}
    for track, _, low, high in row_template.kept_tracks(template):
        inside = met1 & db.Region(db.Box(-10 ** 6, um(low), 10 ** 6, um(high)))
        if not inside.is_empty():
            found[track] = inside.bbox()
    return found


@pytest.fixture(scope="module")
def comparator_without_kept_tracks(tmp_path_factory):
    # Route with the workarounds and no kept bands, which leaves lclayout's routing graph as its own code builds it
    directory = tmp_path_factory.mktemp("xor2_1_free")
    tech = directory / "lclayout_sky130.py"
    tech.write_text(lclayout_route.TECH.read_text() + "\nkept_met1_bands = []\n")
    record = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(lclayout_route, "TECH", tech)
        routed = route_comparator(directory, record)
    return routed, record


def test_xor2_met1_enters_a_kept_band_without_the_cut(comparator_without_kept_tracks):
    (layout, cell, _, _), record = comparator_without_kept_tracks
    found = met1_in_kept_bands(layout, cell, row_template.load())
    print(f"xor2_1 without the cut: {record['iterations']} routing iterations, met1 in the bands of {found}")
    assert found


def test_xor2_keeps_met1_out_of_the_kept_bands(comparator, comparator_record):
    layout, cell, _, _ = comparator
    template = row_template.load()
    found = met1_in_kept_bands(layout, cell, template)
    met1 = db.Region(cell.shapes(layout.find_layer(*template["layers"]["met1"]))).merged()
    print(f"xor2_1 with the cut: {comparator_record['iterations']} routing iterations, {met1.count()} met1 polygons,"
          f" met1 in the bands of {found or 'no kept track'}")
    assert met1.count() > 0
    assert not found


def test_xor2_poly_licons_keep_clear_of_psdm(comparator):
    # Magic checks licon.9 only as 0.235 um to p diffusion and the KLayout deck not at all, so a
    # contact inside psdm away from p diffusion would pass signoff's drc
    layout, cell, _, _ = comparator
    template, rules = row_template.load(), row_template.load_rules()
    licon = db.Region(cell.shapes(layout.find_layer(*template["layers"]["licon"])))
    poly = db.Region(cell.shapes(layout.find_layer(*template["layers"]["poly"])))
    sites_width = cell.bbox().right + um(1)
    psdm = db.Region(db.Box(-um(1), um(template["implant"]["psdm_bottom"]), sites_width, um(template["implant"]["psdm_top"])))
    near = licon.overlapping(poly).sized(um(rules["licon.9"]) - 1) & psdm
    print(f"xor2_1: poly licons within licon.9 of psdm at {near.bbox().to_dtype(0.001) if not near.is_empty() else 'none'}")
    assert near.is_empty()


# Diffusion breaks
def devices(*names):
    return [None if name is None else Transistor(ChannelType.NMOS, name, name, name, name=name) for name in names]


def placed(lower, upper):
    cell = Cell(max(len(lower), len(upper)))
    for index, device in enumerate(lower):
        cell.lower[index] = device
    for index, device in enumerate(upper):
        cell.upper[index] = device
    return cell


def names(row):
    return [None if device is None else device.name for device in row]


def test_one_column_break_is_widened():
    cell = lclayout_fixes.widen_breaks(placed(devices("a", None, "b"), devices("c", "d", None)))
    assert names(cell.lower) == ["a", None, None, "b"]
    assert names(cell.upper) == ["c", "d", None, None]


def test_break_widened_on_the_side_that_parts_nothing():
    cell = lclayout_fixes.widen_breaks(placed(devices("a", None, "b"), devices(None, "d", "e")))
    assert names(cell.lower) == ["a", None, None, "b"]
    assert names(cell.upper) == [None, None, "d", "e"]


def test_widening_that_parts_the_other_row_is_repeated():
    # Both sides of the lower break part a shared diffusion above, which then needs its own break
    cell = lclayout_fixes.widen_breaks(placed(devices("a", None, "b"), devices("c", "d", "e")))
    for row in (cell.lower, cell.upper):
        used = [index for index, device in enumerate(row) if device is not None]
        assert all(right - left != 2 for left, right in zip(used, used[1:]))
    assert names(cell.lower) == ["a", None, None, None, "b"]
    assert names(cell.upper) == ["c", "d", None, None, "e"]


def test_two_column_break_and_shared_diffusion_are_kept():
    cell = lclayout_fixes.widen_breaks(placed(devices("a", None, None, "b"), devices("c", "d", None, None)))
    assert names(cell.lower) == ["a", None, None, "b"]
    assert names(cell.upper) == ["c", "d", None, None]


def test_gap_between_devices_of_one_net_is_no_break():
    # draw_transistors bridges this gap, so widening it would only cost a column
    left = Transistor(ChannelType.NMOS, "VGND", "a", "x", name="a")
    right = Transistor(ChannelType.NMOS, "x", "b", "Y", name="b")
    cell = lclayout_fixes.widen_breaks(placed([left, None, right], devices("c", "d", "e")))
    assert names(cell.lower) == ["a", None, "b"]
    assert names(cell.upper) == ["c", "d", "e"]


def test_gap_between_two_nets_one_letter_apart_is_a_break():
    left = Transistor(ChannelType.NMOS, "VGND", "a", "x", name="a")
    right = Transistor(ChannelType.NMOS, "y", "b", "Y", name="b")
    cell = lclayout_fixes.widen_breaks(placed([left, None, right], []))
    assert names(cell.lower) == ["a", None, None, "b"]


@pytest.mark.parametrize("placer", [EulerPlacer, HierarchicalPlacer])
def test_every_placer_gets_its_breaks_widened(placer, tmp_path):
    # Two pass gates that share no net: the placers leave one column between their diffusions
    netlist = tmp_path / "two.sp"
    netlist.write_text(
        ".SUBCKT two A B W X VGND VNB VPB VPWR Y Z\n"
        "M1 Y A X VNB NMOS w=0.42u l=0.15u\nM2 Y A X VPB PMOS w=0.64u l=0.15u\n"
        "M3 Z B W VNB NMOS w=0.42u l=0.15u\nM4 Z B W VPB PMOS w=0.64u l=0.15u\n.ENDS\n"
    )
    layouter = standalone.LcLayout(tech=load_tech(), layout=db.Layout(), placer=placer(),
                                   router=HVGraphRouter(PathFinderGraphRouter(DijkstraRouter())))
    layouter._01_load_netlist(str(netlist), "two")
    own = next(iter(placer().place(layouter._transistors_abstract)))
    used = [index for index, device in enumerate(own.lower) if device is not None]
    assert used[1] - used[0] == 2

    layouter._03_1_init_placer()
    cell = lclayout_fixes.next_placement(layouter)
    for row in (cell.lower, cell.upper):
        used = [index for index, device in enumerate(row) if device is not None]
        gaps = [right - left - 1 for left, right in zip(used, used[1:])]
        print(f"{placer.__name__}: {names(row)}")
        assert gaps == [2]


# Width steps
WIDE, NARROW = 640, 420


def nfet(name, source, drain, width):
    return Transistor(ChannelType.NMOS, source, name, drain, channel_width=width, name=name)


def step_row(order):
    """Two nfets of one net side by side, the wider one on the given side."""
    wide, narrow = nfet("wide", "VGND", "mid", WIDE), nfet("narrow", "mid", "Y", NARROW)
    return [wide, narrow] if order == "wide left" else [narrow.flipped(), wide.flipped()]


def drawn_row(lower, draw, upper=()):
    """Diffusion and poly of a placement as lclayout draws its devices, with nothing routed."""
    layouter = standalone.LcLayout(tech=load_tech(), layout=db.Layout(), placer=EulerPlacer(),
                                   router=HVGraphRouter(PathFinderGraphRouter(DijkstraRouter())))
    layouter.cell_name = "step_case"
    layouter._abstract_cell = placed(lower, upper)
    layouter._00_01_prepare_tech()
    layouter._02_setup_layout()
    draw(layouter)

    def region(layer):
        merged = db.Region()
        for shape in layouter.shapes[layer].each():
            merged.insert(shape.polygon)
        return merged.merged()

    return region(l_ndiffusion), region(l_poly)


@pytest.mark.parametrize("order", ["wide left", "wide right"])
def test_lclayout_draws_a_width_step_in_one_column(order):
    diff, poly = drawn_row(step_row(order), lclayout_fixes.ORIGINAL["draw_transistors"])
    past_wider, to_narrower = step_distances(diff, poly)
    rules = row_template.load_rules()
    print(f"lclayout's step, {order}: {past_wider} nm past the wider gate, {to_narrower} nm from the step"
          f" to the narrower gate's poly, {um(rules['poly.4'])} nm needed")
    assert past_wider >= um(rules["poly.7"])
    assert to_narrower < um(rules["poly.4"])
    assert step_faults(diff, poly)[1] > 0


def test_empty_column_breaks_the_diffusion():
    # One empty column between two devices of one net leaves two diffusions, not one
    wide, narrow = step_row("wide left")
    diff, _ = drawn_row([wide, None, narrow], lclayout_fixes.ORIGINAL["draw_transistors"])
    boxes = sorted(shape.bbox() for shape in diff.each())
    print(f"lclayout's empty column: {len(boxes)} diffusions {boxes[1].left - boxes[0].right} nm apart")
    assert len(boxes) == 2
    assert boxes[1].left - boxes[0].right < um(row_template.load_rules()["difftap.3"])


@pytest.mark.parametrize("order", ["wide left", "wide right"])
def test_width_step_is_parted_and_bridged(order):
    cell = lclayout_fixes.part_width_steps(placed(step_row(order), []))
    assert names(cell.lower)[1] is None and len(cell.lower) == 3

    diff, poly = drawn_row(cell.lower, lclayout_fixes.draw_transistors)
    past_wider, to_narrower = assert_clean_step(diff, poly)
    print(f"parted step, {order}: one diffusion, {past_wider} nm past the wider gate,"
          f" {to_narrower} nm from the step to the narrower gate's poly")


def test_parting_column_bridges_the_other_row():
    wide, narrow = step_row("wide left")
    upper = [Transistor(ChannelType.PMOS, "Y", "B", "VPWR", channel_width=1000, name="pb"),
             Transistor(ChannelType.PMOS, "VPWR", "A", "Y", channel_width=1000, name="pa")]
    cell = lclayout_fixes.part_width_steps(placed([wide, narrow], upper))
    assert names(cell.upper) == ["pb", None, "pa"]
    assert lclayout_fixes.bridged_gaps(cell) == [(wide, narrow), (upper[0], upper[1])]


def test_gap_between_two_nets_is_not_bridged():
    wide, narrow = step_row("wide left")
    other = nfet("other", "X", "Y", NARROW)
    assert lclayout_fixes.bridged_gaps(placed([wide, None, other], [])) == []


def test_steps_of_both_rows_share_a_column():
    wide, narrow = step_row("wide left")
    upper = [Transistor(ChannelType.PMOS, "VPWR", "A", "Y", channel_width=1000, name="pa"),
             Transistor(ChannelType.PMOS, "Y", "B", "VPWR", channel_width=650, name="pb")]
    cell = lclayout_fixes.part_width_steps(placed([wide, narrow], upper))
    assert names(cell.lower) == ["wide", None, "narrow"]
    assert names(cell.upper) == ["pa", None, "pb"]


def test_parted_placement_parts_nothing_again():
    cell = lclayout_fixes.part_width_steps(placed(step_row("wide right") + [None, nfet("far", "Z", "Y", WIDE)], []))
    again = lclayout_fixes.part_width_steps(cell)
    assert names(again.lower) == names(cell.lower) == ["narrow", None, "wide", None, "far"]


def test_equal_widths_keep_their_placement(tmp_path):
    # The xor2_1 case has one width in each row, so its stored placement stays as it is
    data = json.loads((CASES / "xor2_1.placement.json").read_text())
    netlist = lclayout_route.lclayout_netlist("xor2_1", tmp_path, CASES / "xor2_1.cdl")
    layouter = standalone.LcLayout(tech=load_tech(), layout=db.Layout(), placer=EulerPlacer(),
                                   router=HVGraphRouter(PathFinderGraphRouter(DijkstraRouter())))
    layouter._01_load_netlist(str(netlist), "xor2_1")
    placement = tmp_path / "xor2_1.json"
    placement.write_text(json.dumps(data))
    layouter.load_placement(str(placement))
    cell = lclayout_fixes.next_placement(layouter)
    locations = {device.name: [x, y] for device, (x, y) in cell.get_transistor_locations()}
    assert locations == data["transistor_locations"]


@pytest.fixture(scope="module")
def stepped_nand(tmp_path_factory):
    placement = tmp_path_factory.mktemp("nand2_step") / "nand2_step.json"
    return lclayout_route.route("nand2_step", schematic=CASES / "nand2_step.cdl", placement=placement), placement


def test_nand2_step_routes_with_its_step_parted(stepped_nand):
    (layout, cell, sites, _), placement = stepped_nand
    template = row_template.load()
    locations = json.loads(placement.read_text())["transistor_locations"]
    lower = sorted((x, name) for name, (x, y) in locations.items() if y == 0)
    print(f"nand2_step: {sites} sites, nfets at {lower}")
    assert [x for x, _ in lower] == [0, 2]

    # Check the drawn step in the routed cell
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.find_layer(*template["layers"][name]))).merged()

    diff, poly = region("diff"), region("poly")
    rules = row_template.load_rules()
    assert diff.count() == 2
    assert diff.space_check(um(rules["difftap.3"])).is_empty()
    assert step_faults(diff, poly) == (0, 0)


# Notches
def notched(gap):
    """A U of poly whose arms stand gap nm apart."""
    return db.Region(db.Box(0, 0, 150 + gap + 150, 150)) + db.Region(db.Box(0, 0, 150, 600)) \
        + db.Region(db.Box(150 + gap, 0, 300 + gap, 600))


@pytest.mark.parametrize("gap, filled", [(205, True), (210, False)])
def test_notch_narrower_than_poly2_is_filled(gap, filled):
    template = row_template.load()
    layout = db.Layout()
    cell = layout.create_cell("notch_case")
    index = layout.layer(*template["layers"]["poly"])
    cell.shapes(index).insert(notched(gap))
    lclayout_route.fill_notches(layout, cell, template, row_template.load_rules())
    area = db.Region(cell.shapes(index)).merged().area()
    assert (area == notched(gap).merged().bbox().area()) == filled


def test_notch_fill_never_joins_two_polygons():
    template = row_template.load()
    layout = db.Layout()
    cell = layout.create_cell("notch_case")
    index = layout.layer(*template["layers"]["li1"])
    cell.shapes(index).insert(db.Box(0, 0, 170, 600))
    cell.shapes(index).insert(db.Box(270, 0, 440, 600))
    lclayout_route.fill_notches(layout, cell, template, row_template.load_rules())
    assert db.Region(cell.shapes(index)).merged().count() == 2


# Route order
HASH_OF_NONE = [sys.executable, "-c", "print(hash(None))"]
HASH_OF_OBJECT = [sys.executable, "-c", "print(hash(object()))"]


def test_hash_of_none_is_a_constant():
    # CPython 3.11 hashed None by its address, and 3.12 and later give it the constant 0xFCA86420,
    # so the HV router's orientation sets come out in one order without address randomisation off
    runs = {subprocess.run(HASH_OF_NONE, capture_output=True, text=True, check=True).stdout for _ in range(3)}
    print(f"hash(None) in three runs: {sorted(runs)}, address {id(None):#x}")
    assert runs == {f"{hash(None)}\n"}
    assert hash(None) == 0xFCA86420


def test_setarch_fixes_the_hash_of_an_object():
    # lclayout also iterates sets of objects that hash by their address, which setarch -R fixes
    runs = {subprocess.run(["setarch", "-R"] + HASH_OF_OBJECT, capture_output=True, text=True, check=True).stdout
            for _ in range(3)}
    print(f"hash(object()) in three runs under setarch -R: {sorted(runs)}")
    assert len(runs) == 1


def test_stored_placement_matches_the_case():
    data = json.loads((CASES / "xor2_1.placement.json").read_text())
    assert data["cell_name"] == "xor2_1"
    assert len(data["transistor_locations"]) == 10


def test_workarounds_come_off_again():
    lclayout_fixes.apply()
    assert lclayout_router._draw_routing_tree is lclayout_fixes.draw_routing_tree
    lclayout_fixes.remove()
    for owner, attribute, original, _ in lclayout_fixes.patches():
        assert getattr(owner, attribute) is lclayout_fixes.ORIGINAL[original]
