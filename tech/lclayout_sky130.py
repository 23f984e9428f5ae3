# lclayout technology for sc12t on SKY130

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from sc12t import template as row_template

# Read the row template and the kit rules
# lclayout loads this file as a module of its own, so the build puts the repository on PYTHONPATH.
template = row_template.load()
kit_rules = row_template.load_rules()

db_unit = 1e-9


def nm(um):
    return round(um * 1000)


# Kit rules in nm, areas in nm2
AREA_RULES = ("li.6", "m1.6")
rule = row_template.Rules(kit_rules.path, {
    name: round(value * 1e6) if name in AREA_RULES else nm(value) for name, value in kit_rules.items()
})

# Output layers of the kit
kit_layer = {name: tuple(number) for name, number in template["layers"].items()}

output_map = {
    l_ndiffusion: kit_layer["diff"],
    l_pdiffusion: kit_layer["diff"],
    l_nplus: kit_layer["nsdm"],
    l_pplus: kit_layer["psdm"],
    l_nwell: kit_layer["nwell"],
    l_poly: kit_layer["poly"],
    l_poly_contact: kit_layer["licon"],
    l_ndiff_contact: kit_layer["licon"],
    l_pdiff_contact: kit_layer["licon"],
    l_metal1: kit_layer["li1"],
    l_metal1_label: kit_layer["li1_label"],
    l_metal1_pin: kit_layer["li1_pin"],
    l_via1: kit_layer["mcon"],
    l_metal2: kit_layer["met1"],
    l_metal2_label: kit_layer["met1_label"],
    l_metal2_pin: kit_layer["met1_pin"],
    l_abutment_box: kit_layer["boundary"],
}
layermap = output_map

output_writers = [
    GdsWriter(db_unit=db_unit, output_map=output_map),
]

# Row template
# lclayout draws a cell of (columns + 1) sites with its gates on the site edges. The build moves the
# drawing half a site right into a cell one site wider, which puts the gates on the pin columns and
# the diffusion 0.315 um from both side edges.
unit_cell_width = nm(template["site"]["width"])
unit_cell_height = nm(template["row"]["height"])
drawing_shift_x = nm(template["pins"]["x_offset"])
power_rail_width = nm(template["rails"]["li1_width"])
met1_rail_width = nm(template["rails"]["met1_width"])
power_layer = [l_metal1, l_metal2]
pin_layer = l_metal1
transistor_offset_y = nm(template["devices"]["ndiff_bottom"])

# Routing grid, in lclayout's coordinates before the move
routing_grid_pitch_x = nm(template["pins"]["x_pitch"]) // 2
routing_grid_pitch_y = nm(template["pins"]["y_pitch"])
grid_offset_x = 0
grid_offset_y = nm(template["pins"]["y_offset"])
# Add y = 0 and the row height, the rail centres, where the supply nets find their terminals
pin_rows = range(template["pins"]["first_row"], template["pins"]["last_row"] + 1)
pin_grid_ys = [grid_offset_y + row * routing_grid_pitch_y for row in pin_rows]
pin_grid_x = (nm(template["pins"]["x_offset"]) - drawing_shift_x, nm(template["pins"]["x_pitch"]))
grid_ys = [0] + pin_grid_ys + [unit_cell_height]

# Bands around the met1 tracks kept for wiring between cells, which the workarounds cut out of the
# routing graph, since lclayout knows no routing blockage
kept_met1_bands = [(nm(low), nm(high)) for _, _, low, high in row_template.kept_tracks(template, kit_rules)]

# Highest centre of a poly contact, licon.9 below the template's psdm, which lclayout does not draw.
# The workarounds cut every poly contact above it out of the routing graph.
poly_contact_top = nm(row_template.contact_band(template, kit_rules)[1])

# Least distance from a wire or pad to a side edge, half the layer's spacing, which the workarounds hold
side_edge_margin = {
    l_poly: nm(template["edges"]["poly"]),
    l_metal1: nm(template["edges"]["li1"]),
    l_metal2: nm(template["edges"]["met1"]),
}

# Devices
transistor_channel_width_sizing = 1
gate_length = rule["poly.1a"]
# lclayout puts the gate terminal at the end of the end cap. Past poly.4 and half the gate length
# beyond the diffusion it leaves the keep-out of the contact row, which lclayout draws licon.5c
# inside the diffusion edge.
gate_extension = max(rule["poly.8"], rule["poly.4"] + rule["poly.1a"] // 2 + rule["grid"])
minimum_gate_width_nfet = rule["difftap.2"]
minimum_gate_width_pfet = rule["difftap.2"]

routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
    l_metal2: "hv",
}

wire_width = {
    l_poly: rule["poly.1a"],
    l_metal1: rule["li.1"],
    l_metal2: rule["m1.1"],
}
wire_width_horizontal = dict(wire_width)

minimum_width = dict(wire_width)
minimum_pin_width = rule["li.1"]

via_size = {
    l_poly_contact: rule["licon.1"],
    l_ndiff_contact: rule["licon.1"],
    l_pdiff_contact: rule["licon.1"],
    l_via1: rule["ct.1"],
}

min_spacing = {
    (l_ndiffusion, l_ndiffusion): rule["difftap.3"],
    (l_pdiffusion, l_pdiffusion): rule["difftap.3"],
    (l_ndiffusion, l_pdiffusion): rule["difftap.3"],
    (l_ndiffusion, l_nwell): rule["difftap.9"],
    (l_nwell, l_nwell): rule["nwell.2a"],
    (l_nwell, l_pwell): 0,
    (l_poly, l_poly): rule["poly.2"],
    (l_poly, l_ndiffusion): rule["poly.4"],
    (l_poly, l_pdiffusion): rule["poly.4"],
    (l_poly, l_ndiff_contact): rule["licon.11"],
    (l_poly, l_pdiff_contact): rule["licon.11"],
    (l_ndiffusion, l_poly_contact): rule["licon.14"],
    (l_pdiffusion, l_poly_contact): rule["licon.14"],
    (l_ndiff_contact, l_ndiff_contact): rule["licon.2"],
    (l_pdiff_contact, l_pdiff_contact): rule["licon.2"],
    (l_poly_contact, l_poly_contact): rule["licon.2"],
    (l_metal1, l_metal1): rule["li.3"],
    (l_via1, l_via1): rule["ct.2"],
    (l_metal2, l_metal2): rule["m1.2"],
    # An mcon's met1 pad reaches m1.5 past it, and lclayout keeps vias clear of drawn met1 by this value
    (l_via1, l_metal2): rule["m1.2"] + rule["m1.5"],
}

# lclayout draws every enclosure as a square ring, so the one-direction values are used on all sides.
# The workarounds trim the li1 over the contacts of li1_end_vias to its ends and the sides a wire leaves.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): rule["licon.5c"],
    (l_pdiffusion, l_pdiff_contact): rule["licon.5c"],
    (l_nplus, l_ndiff_contact): rule["licon.7"],
    (l_pplus, l_pdiff_contact): rule["licon.7"],
    (l_nwell, l_pdiffusion): rule["difftap.8"],
    (l_poly, l_poly_contact): rule["licon.8a"],
    (l_metal1, l_ndiff_contact): rule["li.5"],
    (l_metal1, l_pdiff_contact): rule["li.5"],
    (l_metal1, l_poly_contact): rule["li.5"],
    (l_metal1, l_via1): 0,
    (l_metal2, l_via1): rule["m1.5"],
    # Logic cells carry no taps (tap_1 does), so the tap search area is shrunk to nothing.
    (l_nwell, l_nplus): unit_cell_height,
    (l_pwell, l_pplus): unit_cell_height,
}

# Notches are filled only on connectable layers. On the others lclayout 0.0.18 adds a
# PolygonWithProperties to a Region, which KLayout 0.30 refuses, so their notches are left to DRC.
minimum_notch = {
    l_nwell: rule["nwell.2a"],
}

min_area = {
    l_metal1: rule["li.6"],
    l_metal2: rule["m1.6"],
}

connectable_layers = {l_nwell}

# Contacts whose li1 is extended by li.5 above and below, and at a side only where a wire leaves
li1_end_vias = (l_ndiff_contact, l_pdiff_contact, l_poly_contact)

# Router costs
orientation_change_penalty = 100
weights_horizontal = {l_poly: 2, l_metal1: 1, l_metal2: 1}
weights_vertical = {l_poly: 2, l_metal1: 1, l_metal2: 2}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus): 1,
    (l_metal1, l_pplus): 1,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
