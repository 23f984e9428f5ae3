# lclayout 0.0.18 workarounds

import logging
import math
import sys
from collections import defaultdict

import klayout.db as db
import networkx as nx
from lclayout import router as lclayout_router
from lclayout import standalone
from lclayout.data_types import Cell
from lclayout.graphrouter.graphrouter import GraphRouter
from lclayout.layout.layers import l_abutment_box, l_metal1, l_metal2, l_poly_contact, via_layers
from lclayout.place import euler_placer

logger = logging.getLogger(__name__)

# lclayout's own versions, kept for the wrappers below
ORIGINAL = {
    "router_init": lclayout_router.DefaultRouter.__init__,
    "virtual_terminals": lclayout_router.create_virtual_terminal_nodes,
    "draw_tree": lclayout_router._draw_routing_tree,
    "cell_template": standalone.LcLayout._05_draw_cell_template,
    "next_placement": standalone.LcLayout._03_2_next_placement,
    "draw_transistors": standalone.LcLayout._04_draw_transistors,
    "illegal_edges": lclayout_router.remove_illegal_routing_edges,
}


def is_virtual(node):
    return isinstance(node[0], str) and node[0].startswith("virtual")


# Conflicts on both sides
def mutual_conflicts(graph, node_conflict, tech):
    """The conflict map with every pair on both sides, and vias of one cut layer kept apart."""
    # Record each conflict on both nodes, because lclayout records it only on the side of the
    # node that is not on a routing layer, and PathFinder then raises the cost of the other node
    # alone, which may be a gate terminal that its net can't leave.
    conflicts = defaultdict(set)
    for node, others in node_conflict.items():
        for other in others:
            conflicts[node].add(other)
            conflicts[other].add(node)

    # Keep vias apart where their cuts or their pads on a shared layer would break a spacing rule,
    # which lclayout never checks because via layers are not routing layers
    vias = sorted((node for node in graph if not is_virtual(node) and node[0] in tech.via_size), key=lambda node: node[1])
    reach = max(via_reach(tech, layer) for layer in tech.via_size) if vias else 0
    for index, first in enumerate(vias):
        conflicts[first].add(first)
        for second in vias[index + 1:]:
            if second[1][0] - first[1][0] >= reach:
                break
            if vias_clash(first, second, tech):
                conflicts[first].add(second)
                conflicts[second].add(first)
    return dict(conflicts)


def via_metals(via):
    return {layer for first, second, data in via_layers.edges(data=True) if data["layer"] == via for layer in (first, second)}


def pad_size(tech, layer, via):
    """Half the width and height of a via's pad on a layer, as drawn after the workarounds."""
    half = tech.via_size[via] // 2
    enclosure = tech.minimum_enclosure.get((layer, via), 0)
    if layer == l_metal1 and via in tech.li1_end_vias:
        return half, half + enclosure
    return half + enclosure, half + enclosure


def gap(first, second, first_half, second_half):
    (x1, y1), (x2, y2) = first, second
    dx = max(0, abs(x1 - x2) - first_half[0] - second_half[0])
    dy = max(0, abs(y1 - y2) - first_half[1] - second_half[1])
    return math.hypot(dx, dy)


def via_reach(tech, via):
    """A centre distance beyond which a via clashes with no other."""
    widest = max([tech.via_size[via]] + [max(pad_size(tech, layer, via)) * 2 for layer in via_metals(via)])
    spacing = max([value for key, value in tech.min_spacing.items() if key[0] == key[1]], default=0)
    return 2 * widest + spacing


def cuts_clash(first, second, tech):
    """Whether two vias that land on one mask layer break its spacing rule."""
    (first_via, first_point), (second_via, second_point) = first, second
    if tech.output_map.get(first_via, first_via) != tech.output_map.get(second_via, second_via):
        return False
    spacing = max(tech.min_spacing.get((first_via, first_via), 0), tech.min_spacing.get((second_via, second_via), 0))
    first_half = (tech.via_size[first_via] // 2,) * 2
    second_half = (tech.via_size[second_via] // 2,) * 2
    return gap(first_point, second_point, first_half, second_half) < spacing


def vias_clash(first, second, tech):
    """Whether two vias of different nets at these nodes would break a cut or pad spacing."""
    (first_via, first_point), (second_via, second_point) = first, second
    if cuts_clash(first, second, tech):
        return True
    # Diffusion is left out, since the contacts on both sides of a gate share it
    for layer in via_metals(first_via) & via_metals(second_via):
        if not tech.routing_layers.get(layer):
            continue
        spacing = tech.min_spacing.get((layer, layer))
        if spacing is None:
            continue
        if gap(first_point, second_point, pad_size(tech, layer, first_via), pad_size(tech, layer, second_via)) < spacing:
            return True
    return False


def self_clashes(tree, tech):
    """Pairs of vias in one net's routing tree whose cuts break their spacing rule."""
    vias = sorted((node[1] for node in tree if not is_virtual(node[1]) and node[1][0] in tech.via_size), key=lambda via: via[1])
    pairs = []
    for index, first in enumerate(vias):
        for second in vias[index + 1:]:
            if second[1][0] - first[1][0] >= via_reach(tech, first[0]):
                break
            if cuts_clash(first, second, tech):
                pairs.append((first, second))
    return pairs


class SelfClashFreeRouter:
    """Routes one net again, without one of its vias, while two of its own vias are too close."""

    # PathFinder counts a conflict only between nets, so one net may place two mcons diagonally on
    # neighbouring grid nodes, about 0.18 um apart where ct.2 needs 0.19 um.
    def __init__(self, inner, tech, attempts=8):
        self.inner = inner
        self.tech = tech
        self.attempts = attempts

    def route(self, graph, terminals, node_cost_fn, edge_cost_fn):
        tree = self.inner.route(graph, terminals, node_cost_fn, edge_cost_fn)
        trials = [(tree, frozenset())]
        for _ in range(self.attempts):
            if not trials:
                break
            candidate, banned = trials.pop(0)
            clashes = self_clashes(candidate, self.tech)
            if not clashes:
                return candidate
            # Try the net without either via of the first clashing pair
            for via in reversed(clashes[0]):
                logger.info(f"vias {clashes[0][0]} and {clashes[0][1]} of one net are too close, routing it without {via}")
                trimmed = graph.copy()
                trimmed.remove_nodes_from([node for node in graph if node[1] in banned | {via}])
                try:
                    trials.append((self.inner.route(trimmed, terminals, node_cost_fn, edge_cost_fn), banned | {via}))
                except (nx.NetworkXException, KeyError, AssertionError):
                    continue
        return tree


class MutualConflictRouter(GraphRouter):
    """Hands the wrapped router a conflict map recorded on both sides."""

    def __init__(self, inner, tech):
        self.inner = inner
        self.tech = tech

        # Wrap PathFinder's single-net router once, though lclayout builds a router for each pass
        pathfinder = getattr(inner, "sub_graphrouter", inner)
        if not isinstance(pathfinder.detail_router, SelfClashFreeRouter):
            pathfinder.detail_router = SelfClashFreeRouter(pathfinder.detail_router, tech)

    def route(self, graph, signals, reserved_nodes=None, node_conflict=None, equivalent_nodes=None,
              is_virtual_node_fn=None):
        conflicts = mutual_conflicts(graph, node_conflict or {}, self.tech)
        return self.inner.route(graph, signals, reserved_nodes=reserved_nodes, node_conflict=conflicts,
                                equivalent_nodes=equivalent_nodes, is_virtual_node_fn=is_virtual_node_fn)


def router_init(self, graph_router, tech, debug_routing_graph=False):
    ORIGINAL["router_init"](self, graph_router, tech, debug_routing_graph)
    self.router = MutualConflictRouter(graph_router, tech)


# Pins on the pin grid
def on_pin_grid(point, tech):
    x, y = point
    offset, pitch = tech.pin_grid_x
    return (x - offset) % pitch == 0 and y in tech.pin_grid_ys


def keep_grid_pins(graph, virtual_nodes, tech):
    """Cut every edge from a virtual pin node to a node off the pin grid."""
    for net, nodes in virtual_nodes.items():
        for node in nodes:
            if node[0] != "virtual_pin":
                continue
            for neighbour in list(graph.neighbors(node)):
                layer, point = neighbour
                if layer != tech.pin_layer or not on_pin_grid(point, tech):
                    graph.remove_edge(node, neighbour)
            if graph.degree(node) == 0:
                raise RuntimeError(f"pin {net}: no {tech.pin_layer} node of the routing graph lies on the pin grid")


def virtual_terminals(graph, terminals_by_net, io_pins, tech):
    # lclayout offers every li1 node as a pin, so the pins would land off the template's grid
    nodes = ORIGINAL["virtual_terminals"](graph, terminals_by_net, io_pins, tech)
    keep_grid_pins(graph, nodes, tech)
    return nodes


# li1 over contacts
def draw_routing_tree(shapes, graph, signal_name, tree, tech, debug_routing_graph=False):
    """lclayout's drawing with the li1 over each contact trimmed at the sides that no wire leaves."""
    # lclayout draws every enclosure as a square ring, and the li1 ring of li.5 brings the pads of two
    # neighbouring contacts within li.3 of each other. li.5 asks for the extension on one of two
    # adjacent sides, so it is drawn above and below each contact, and at a side only where a li1
    # wire leaves there, which keeps the wire's corner free of notches.
    extensions = {via: tech.minimum_enclosure.get((l_metal1, via), 0) for via in tech.li1_end_vias}
    enclosure = tech.minimum_enclosure
    tech.minimum_enclosure = {key: (0 if key[0] == l_metal1 and key[1] in extensions else value)
                              for key, value in enclosure.items()}
    try:
        ORIGINAL["draw_tree"](shapes, graph, signal_name, tree, tech, debug_routing_graph)
    finally:
        tech.minimum_enclosure = enclosure
    if debug_routing_graph:
        return
    for node in tree.nodes:
        if is_virtual(node) or node[0] not in extensions:
            continue
        layer, (x, y) = node
        half, extension = tech.via_size[layer] // 2, extensions[layer]
        wires = [other[1] for other in tree.neighbors((l_metal1, (x, y))) if not is_virtual(other) and other[0] == l_metal1]
        left = extension if any(other_x < x for other_x, _ in wires) else 0
        right = extension if any(other_x > x for other_x, _ in wires) else 0
        pad = db.Box(x - half - left, y - half - extension, x + half + right, y + half + extension)
        shapes[l_metal1].insert(pad).set_property("net", signal_name)


# met1 rails at their real width
def rail_boxes(tech, width):
    half = tech.met1_rail_width // 2
    return [db.Box(0, y - half, width, y + half) for y in (0, tech.unit_cell_height)]


def finished_outline(tech, width):
    """The outline of the finished cell in lclayout's frame, half a site wider on each side."""
    return db.Box(-tech.drawing_shift_x, 0, width + tech.drawing_shift_x, tech.unit_cell_height)


def draw_cell_template(self):
    # lclayout draws every power rail power_rail_width wide, so its met1 rail is as narrow as the
    # li1 one and the router leaves met1 and mcon pads too near the 0.48 um rail of the template
    ORIGINAL["cell_template"](self)
    if l_metal2 in self.tech.power_layer:
        for box, net in zip(rail_boxes(self.tech, self._cell_width), (self.GND_NET, self.SUPPLY_VOLTAGE_NET)):
            self.shapes[l_metal2].insert(box).set_property("net", net)

    # lclayout keeps half a spacing inside its own outline, which lies half a site inside the
    # finished cell's on both sides, so it never routes on the outer pin columns that the build
    # adds. Its outline is widened to the finished one.
    self.shapes[l_abutment_box].clear()
    self.shapes[l_abutment_box].insert(finished_outline(self.tech, self._cell_width))


# Diffusion breaks two columns wide
def widen_breaks(cell):
    """The placement with two empty columns wherever one separates two diffusions of a row."""
    # A break of one column leaves 0.17 um between the two 0.75 um diffusion boxes, and difftap.3
    # needs 0.27 um. A gap between two devices of one net is no break, because draw_transistors
    # bridges it. Adding a column moves every later device of both rows, so repeat until no row
    # has such a break.
    rows = [list(cell.lower), list(cell.upper)]
    while True:
        breaks = []
        for row in rows:
            used = [index for index, device in enumerate(row) if device is not None]
            breaks += [(left, right) for left, right in zip(used, used[1:])
                       if right - left == 2 and row[left].drain_net != row[right].source_net]
        if not breaks:
            break

        # Add the column on the side of the break where it parts no shared diffusion of the other row
        left, right = min(breaks)
        column = right
        for candidate in (left + 1, right):
            if not any(0 < candidate < len(row) and row[candidate - 1] is not None and row[candidate] is not None
                       for row in rows):
                column = candidate
                break
        for row in rows:
            row.insert(column, None)
    width = max(len(rows[0]), len(rows[1]))
    widened = Cell(width)
    for index, device in enumerate(rows[0]):
        widened.lower[index] = device
    for index, device in enumerate(rows[1]):
        widened.upper[index] = device
    return widened


# Width steps two columns wide
def is_width_step(left, right):
    """Whether two neighbouring devices of a row share diffusion and differ in width."""
    return left is not None and right is not None and round(left.channel_width) != round(right.channel_width)


def part_width_steps(cell):
    """The placement with an empty column between neighbours of a row that differ in width."""
    # lclayout draws every device's diffusion 0.75 um wide about its gate, so beside a narrower
    # neighbour one column away the wider diffusion ends 0.01 um from the narrower gate's end cap,
    # against poly.4. No step fits in one column, because poly.7 and poly.4 need 0.475 um between
    # the gates. The column goes into both rows, and bridged_gaps fills it with diffusion wherever
    # it parts two devices of one net.
    rows = [list(cell.lower), list(cell.upper)]
    while True:
        steps = [index for row in rows for index in range(1, len(row)) if is_width_step(row[index - 1], row[index])]
        if not steps:
            break
        column = min(steps)
        for row in rows:
            row.insert(column, None)
    return euler_placer._assemble_cell(*rows)


def next_placement(self):
    # Widen the breaks and part the steps here rather than in the placer, so that the placement of
    # every placer and one read from a file keep both rules. lclayout stores the result, which
    # changes nothing when read again.
    self._abstract_cell = part_width_steps(widen_breaks(ORIGINAL["next_placement"](self)))
    return self._abstract_cell


def bridged_gaps(cell):
    """Pairs of devices of a row with one empty column between them whose facing terminals share a net."""
    pairs = []
    for row in (cell.lower, cell.upper):
        for index in range(len(row) - 2):
            left, gap, right = row[index:index + 3]
            if left is not None and gap is None and right is not None and left.drain_net == right.source_net:
                pairs.append((left, right))
    return pairs


def bridge(left, right):
    """The diffusion across the gap between two device layouts, as wide as the narrower device."""
    first, second = left._active_box, right._active_box
    return db.Box(first.right, max(first.bottom, second.bottom), second.left, min(first.top, second.top))


def draw_transistors(self):
    # An empty column leaves the two 0.75 um diffusions 0.17 um apart, a break against difftap.3.
    # Across a gap between two devices of one net the diffusion is drawn through at the narrower
    # width instead, which keeps the net in one diffusion and needs no route.
    ORIGINAL["draw_transistors"](self)
    for left, right in bridged_gaps(self._abstract_cell):
        layouts = self._transistor_layouts
        box = bridge(layouts[left], layouts[right])
        self.shapes[layouts[left].l_diffusion].insert(box).set_property("net", left.drain_net)


# Kept met1 tracks
def met1_extent(first, second, data, tech):
    """The y extent of the met1 that lclayout draws for a routing graph edge, or None for none."""
    (first_layer, (_, first_y)), (second_layer, (_, second_y)) = first, second
    if first_layer == second_layer == l_metal2:
        if first_y == second_y:
            half = tech.wire_width_horizontal[l_metal2] // 2
        else:
            half = data.get("wire_width", tech.wire_width[l_metal2]) // 2
        return min(first_y, second_y) - half, max(first_y, second_y) + half
    if l_metal2 in (first_layer, second_layer) and first_layer != second_layer:
        half = pad_size(tech, l_metal2, data["layer"])[1]
        return first_y - half, first_y + half
    return None


def clear_kept_tracks(graph, tech):
    """Cut every met1 wire and via whose met1 would enter a kept band, and the met1 left with no via."""
    blocked = []
    for first, second, data in graph.edges(data=True):
        extent = met1_extent(first, second, data, tech)
        if extent and any(extent[0] < high and extent[1] > low for low, high in tech.kept_met1_bands):
            blocked.append((first, second))
    graph.remove_edges_from(blocked)

    # Drop what the cut leaves alone, such as met1 between two bands with no via, because lclayout
    # asserts that its graph is connected
    touched = {node for edge in blocked for node in edge if node in graph}
    while touched:
        component = nx.node_connected_component(graph, touched.pop())
        touched -= component
        if len(component) == 1 or all(node[0] == l_metal2 for node in component):
            graph.remove_nodes_from(component)
    return blocked


# Poly contacts in the contact band
def clear_psdm(graph, tech):
    """Cut every poly contact whose centre lies above the contact band."""
    # lclayout draws psdm only around its own p diffusion, and its technology knows no spacing from a
    # poly contact to psdm, so it offers poly contacts on every pin row up to the p band, inside the
    # template's psdm. licon.14 to diffusion it keeps itself, through the spacing of the technology.
    cut = [(first, second) for first, second, data in graph.edges(data=True)
           if data.get("layer") == l_poly_contact and first[1][1] > tech.poly_contact_top]
    graph.remove_edges_from(cut)
    graph.remove_nodes_from([node for edge in cut for node in edge if node in graph and graph.degree(node) == 0])
    return cut


# Pads at the side edges
def clear_side_edges(graph, shapes, tech):
    """Cut every wire and via whose poly, li1 or met1 comes closer to a side edge than the template keeps."""
    # lclayout keeps vias half a spacing from other layers at the outline but sizes them by their
    # cut, so on the outer pin columns a poly pad would end 0.065 um from the edge, against 0.105 um
    # for poly.2, and it never checks a wire against its own layer at the outline.
    outline = db.Region(shapes[l_abutment_box]).bbox()
    cut = []
    for first, second, data in graph.edges(data=True):
        via = data.get("layer") if first[0] != second[0] else None
        if first[0] != second[0] and via not in tech.via_size:
            continue
        for (layer, (x, _)) in (first, second):
            margin = tech.side_edge_margin.get(layer)
            if margin is None:
                continue
            half = pad_size(tech, layer, via)[0] if via else (tech.wire_width.get(layer, 0) + 1) // 2
            if min(x - half - outline.left, outline.right - x - half) < margin:
                cut.append((first, second))
                break
    graph.remove_edges_from(cut)
    graph.remove_nodes_from([node for edge in cut for node in edge if node in graph and graph.degree(node) == 0])
    return cut


def remove_illegal_routing_edges(graph, shapes, tech):
    # lclayout routes met1 wherever it finds room and knows no routing blockage, so a change made
    # for one cell could move another cell's met1 onto a track that the tiles wire on
    ORIGINAL["illegal_edges"](graph, shapes, tech)
    blocked = clear_kept_tracks(graph, tech)
    logger.info(f"kept met1 tracks: {len(blocked)} met1 wires and vias cut")
    cut = clear_psdm(graph, tech)
    logger.info(f"contact band: {len(cut)} poly contacts above y = {tech.poly_contact_top} cut")
    cut = clear_side_edges(graph, shapes, tech)
    logger.info(f"side edges: {len(cut)} wires and vias too near an edge cut")


def patches():
    """Each patched place in lclayout, with the name of its own version and the workaround."""
    return [
        (lclayout_router.DefaultRouter, "__init__", "router_init", router_init),
        (lclayout_router, "create_virtual_terminal_nodes", "virtual_terminals", virtual_terminals),
        (lclayout_router, "_draw_routing_tree", "draw_tree", draw_routing_tree),
        (standalone.LcLayout, "_05_draw_cell_template", "cell_template", draw_cell_template),
        (standalone.LcLayout, "_03_2_next_placement", "next_placement", next_placement),
        (standalone.LcLayout, "_04_draw_transistors", "draw_transistors", draw_transistors),
        (lclayout_router, "remove_illegal_routing_edges", "illegal_edges", remove_illegal_routing_edges),
    ]


def apply():
    """Install the workarounds in the loaded lclayout modules."""
    for owner, attribute, _, workaround in patches():
        setattr(owner, attribute, workaround)


def remove():
    """Put lclayout's own versions back."""
    for owner, attribute, original, _ in patches():
        setattr(owner, attribute, ORIGINAL[original])


def main():
    apply()
    sys.argv[0] = "lclayout"
    standalone.main()


if __name__ == "__main__":
    main()
