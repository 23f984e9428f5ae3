# Layout build and finishing tests

import re
from pathlib import Path

import klayout.db as db
import pytest

from sc12t import template as row_template
from sc12t.layout import build, finish, gdsgen, lclayout_route
from sc12t.layout import record as routes_record

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def template():
    return row_template.load()


@pytest.fixture(scope="module")
def inverter(template):
    layout, record = build.build("inv_1", template)
    return layout, layout.cell("inv_1"), record


def region(layout, cell, template, name):
    index = layout.find_layer(*template["layers"][name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def um(value):
    return round(value * 1000)


def bare_cell(template, pin_x, pin_y):
    """A one-site cell with a single li1 strip under a pin point."""
    drawing = gdsgen.Drawing("pin_case", template)
    drawing.li_strip(0.23, 0.5, 3.5)
    layout, cell = drawing.to_klayout()
    return layout, cell, {"A": (pin_x, pin_y)}


# Pin grid
def test_pin_on_grid_is_accepted(template):
    layout, cell, pins = bare_cell(template, 0.23, 1.87)
    finish.finish_cell(layout, cell, 1, pins, template)
    print("pin at (0.23, 1.87) accepted")


@pytest.mark.parametrize("x, y", [(0.231, 1.87), (0.23, 1.871), (0.229, 1.87)])
def test_pin_just_off_grid_fails(template, x, y):
    layout, cell, pins = bare_cell(template, x, y)
    with pytest.raises(ValueError, match="off the pin grid"):
        finish.finish_cell(layout, cell, 1, pins, template)


@pytest.mark.parametrize("track", [0, 11])
def test_pin_on_rail_track_fails(template, track):
    y = template["pins"]["y_offset"] + track * template["pins"]["y_pitch"]
    layout, cell, pins = bare_cell(template, 0.23, y)
    with pytest.raises(ValueError, match="off the pin grid"):
        finish.finish_cell(layout, cell, 1, pins, template)


def test_pin_outside_cell_fails(template):
    layout, cell, pins = bare_cell(template, 0.69, 1.87)
    with pytest.raises(ValueError, match="off the pin grid"):
        finish.finish_cell(layout, cell, 1, pins, template)


def test_pin_without_li1_fails(template):
    layout, cell, pins = bare_cell(template, 0.23, 3.57)
    with pytest.raises(ValueError, match="not on li1 wiring"):
        finish.finish_cell(layout, cell, 1, pins, template)


# Two crossings for every pin
def pin_strip(template, x0, y0, x1, y1, sites=3):
    # Stay on the 5 nm manufacturing grid, which the drawing snaps to
    drawing = gdsgen.Drawing("pin_case", template)
    drawing.rect("li1", x0, y0, x1, y1)
    layout, cell = drawing.to_klayout()
    return layout, cell, sites


@pytest.mark.parametrize("top, passes", [(2.29, False), (2.295, True)])
def test_pin_needs_two_crossings_up_the_column(template, top, passes):
    layout, cell, sites = pin_strip(template, 0.145, 1.785, 0.315, top)
    if passes:
        finish.finish_cell(layout, cell, sites, {"A": (0.23, 1.87)}, template)
    else:
        with pytest.raises(ValueError, match=r"pin A covers 1 crossing of the pin grid in the normal row \(N\)"):
            finish.finish_cell(layout, cell, sites, {"A": (0.23, 1.87)}, template)


@pytest.mark.parametrize("right, passes", [(0.77, False), (0.775, True)])
def test_pin_needs_two_crossings_along_the_row(template, right, passes):
    layout, cell, sites = pin_strip(template, 0.145, 1.785, right, 1.955)
    if passes:
        finish.finish_cell(layout, cell, sites, {"A": (0.23, 1.87)}, template)
    else:
        with pytest.raises(ValueError, match=r"pin A covers 1 crossing"):
            finish.finish_cell(layout, cell, sites, {"A": (0.23, 1.87)}, template)


def shifted(template, key, value):
    copy = {section: dict(table) for section, table in template.items()}
    copy["pins"][key] = value
    return copy


# A grid that is not symmetric about the row's middle or the cell's maps two crossings onto one
@pytest.mark.parametrize("key, offset, box, row", [
    ("y_offset", 0.20, (0.145, 1.815, 0.315, 2.325), "flipped row (FS)"),
    ("x_offset", 0.10, (0.475, 1.785, 1.105, 1.955), "mirrored row (FN)"),
])
def test_pin_short_in_another_orientation_fails(template, key, offset, box, row):
    grid = shifted(template, key, offset)
    shape = db.Region(db.Box(*(um(value) for value in box)))
    assert len(finish.pin_crossings(shape, grid, um(1.38))) == 2
    with pytest.raises(ValueError, match=rf"covers 1 crossing of the pin grid in the {re.escape(row)}"):
        finish.check_pin_crossings("pin_case", "A", shape, grid, um(1.38))
    print(f"pin of two crossings in the normal row refused in the {row}")


def test_pin_crossings_in_every_orientation(template):
    shape = db.Region(db.Box(um(0.145), um(1.785), um(0.315), um(2.295)))
    found = {orientation: finish.pin_crossings(shape, template, um(1.38), orientation) for orientation, _ in finish.ORIENTATIONS}
    print(found)
    assert found["N"] == [(230, 1870), (230, 2210)]
    assert found["FS"] == [(230, 1870), (230, 2210)]
    assert found["FN"] == [(1150, 1870), (1150, 2210)]
    assert found["S"] == [(1150, 1870), (1150, 2210)]


def lef_pins(path):
    """li1 shapes of the signal pins of a LEF macro."""
    pins, name, layer = {}, None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name, layer = words[1], None
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == name:
            name = None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and name and layer == "li1":
            x0, y0, x1, y1 = (um(float(word)) for word in words[1:5])
            pins.setdefault(name, db.Region()).insert(db.Box(x0, y0, x1, y1))
    return pins


def test_committed_lef_pins_cover_two_crossings(template):
    for path in sorted((ROOT / "lef").glob("*.lef")):
        size = [line.split() for line in path.read_text().splitlines() if line.strip().startswith("SIZE")]
        if not size:
            continue
        width = um(float(size[0][1]))
        for pin, shape in lef_pins(path).items():
            finish.check_pin_crossings(path.stem, pin, shape, template, width)
            print(f"{path.stem} {pin}: {len(finish.pin_crossings(shape, template, width))} crossings")


# lclayout pin stubs
def stub_case(template, *others):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stub_case")
    li1 = cell.shapes(layout.layer(*template["layers"]["li1"]))
    li1.insert(db.Box(um(0.605), um(1.785), um(0.775), um(1.955)))
    for box in others:
        li1.insert(db.Box(*(um(value) for value in box)))
    return layout, cell


ABOVE = (0.605, 2.464, 0.775, 2.634)
BELOW = (0.605, 1.106, 0.775, 1.276)
LEFT = (0.145, 1.445, 0.315, 2.295)


@pytest.mark.parametrize("others, stub", [
    ((), (605, 1785, 775, 2295)),
    ((ABOVE,), (605, 1445, 775, 1955)),
    ((ABOVE, BELOW), (145, 1785, 775, 1955)),
    ((ABOVE, BELOW, LEFT), (605, 1785, 1235, 1955)),
])
def test_lclayout_pin_stub_takes_the_first_free_crossing(template, others, stub):
    layout, cell = stub_case(template, *others)
    lclayout_route.widen_pins(layout, cell, {"A": (0.69, 1.87)}, um(1.38), template, row_template.load_rules())
    shape = finish.pin_shape(db.Region(cell.shapes(layout.find_layer(*template["layers"]["li1"]))), 0.69, 1.87)
    print(f"stub beside {len(others)} other nets: {shape.bbox()}")
    assert shape.bbox() == db.Box(*stub)


def test_lclayout_pin_without_free_crossing_fails(template):
    right = (1.065, 1.445, 1.235, 2.295)
    layout, cell = stub_case(template, ABOVE, BELOW, LEFT, right)
    with pytest.raises(lclayout_route.LclayoutError, match="no li1 stub to a neighbouring crossing keeps li.3"):
        lclayout_route.widen_pins(layout, cell, {"A": (0.69, 1.87)}, um(1.38), template, row_template.load_rules())


# Finished inverter
def test_npc_stays_off_diffusion_licons(inverter, template):
    layout, cell, _ = inverter
    diff_licons = region(layout, cell, template, "licon").overlapping(region(layout, cell, template, "diff"))
    assert diff_licons.count() >= 2
    assert (diff_licons & region(layout, cell, template, "npc")).is_empty()


def test_rails_pins_and_outline(inverter, template):
    layout, cell, record = inverter
    width = um(record["width_um"])
    half = um(template["rails"]["met1_width"]) // 2
    height = um(template["row"]["height"])
    met1 = region(layout, cell, template, "met1").merged()
    assert (db.Region(db.Box(0, -half, width, half)) - met1).is_empty()
    assert (db.Region(db.Box(0, height - half, width, height + half)) - met1).is_empty()
    assert region(layout, cell, template, "boundary").bbox() == db.Box(0, 0, width, height)
    labels = {shape.text_string for shape in cell.shapes(layout.find_layer(*template["layers"]["li1_label"])).each()}
    assert labels == {"A", "Y"}


def test_inverter_takes_the_lclayout_route(inverter, template):
    layout, cell, record = inverter
    width = um(record["width_um"])
    diff = region(layout, cell, template, "diff").merged()
    gates = region(layout, cell, template, "poly") & diff
    print(f"inv_1: {record['reason']}, diffusion from {diff.bbox().left} to {diff.bbox().right} nm of {width} nm")
    assert record["route"] == "lclayout"
    assert routes_record.load()["inv_1"]["sites_by_route"] == {"lclayout": 3, "gdstk": 3}

    # Half a site moved and one site added put the diffusion 0.315 um in and the gate on a pin column
    assert diff.bbox().left == um(0.315) and width - diff.bbox().right == um(0.315)
    pins = template["pins"]
    for gate in gates.each():
        column = (gate.bbox().center().x - um(pins["x_offset"])) / um(pins["x_pitch"])
        assert column == round(column)


def test_tap_implants(template):
    layout, record = build.build("tap_1", template)
    cell = layout.cell("tap_1")
    taps = region(layout, cell, template, "tap")
    nwell = region(layout, cell, template, "nwell")
    enclosure = um(gdsgen.IMPLANT_ENCLOSURE)
    substrate, well = taps.outside(nwell), taps.inside(nwell)
    assert substrate.count() == 1 and well.count() == 1
    assert (substrate.sized(enclosure) - region(layout, cell, template, "psdm")).is_empty()
    assert (well.sized(enclosure) - region(layout, cell, template, "nsdm")).is_empty()

    # The rail bands keep the implant of every other cell
    band = um(-template["implant"]["nsdm_bottom"])
    assert (db.Region(db.Box(0, -band, um(0.46), band)) & region(layout, cell, template, "psdm")).is_empty()
    print(f"tap_1: {record['route']} route, implants swapped over both taps")


# Route choice
def test_cells_without_transistors_take_gdstk(template):
    for name in ("tap_1", "fill_1", "fill_2"):
        _, record = build.build(name, template)
        assert record["route"] == "gdstk"
        assert "no transistors" in record["reason"]


# lclayout netlist and pins
def test_lclayout_netlist_names_channels_and_units(tmp_path):
    text = lclayout_route.lclayout_netlist("inv_1", tmp_path).read_text()
    assert "NMOS w=0.65u l=0.15u" in text
    assert "PMOS w=1.20u l=0.15u" in text
    assert "sky130_fd_pr" not in text


@pytest.mark.parametrize("label_x, expected", [(0.30, 0.23), (0.62, 0.69)])
def test_lclayout_pin_takes_nearest_crossing(template, label_x, expected):
    li1 = db.Region(db.Box(um(0.10), um(1.70), um(0.82), um(2.04)))
    x, y = lclayout_route.grid_pin("A", db.Point(um(label_x), um(1.90)), li1, template)
    assert (x, y) == (expected, 1.87)


def test_lclayout_pin_without_crossing_fails(template):
    li1 = db.Region(db.Box(um(0.30), um(1.70), um(0.60), um(2.04)))
    with pytest.raises(lclayout_route.LclayoutError, match="off the pin grid"):
        lclayout_route.grid_pin("A", db.Point(um(0.40), um(1.90)), li1, template)


@pytest.mark.parametrize("left, fails", [(0.135, False), (0.134, True)])
def test_lclayout_side_edge_margin(template, left, fails):
    layout = db.Layout()
    cell = layout.create_cell("edge_case")
    cell.shapes(layout.layer(*template["layers"]["diff"])).insert(db.Box(um(left), um(0.5), um(0.785), um(1.0)))
    if fails:
        with pytest.raises(lclayout_route.LclayoutError, match="diff lies 0.134 um from the left side edge"):
            lclayout_route.check_side_edges(layout, cell, um(0.92), template)
    else:
        lclayout_route.check_side_edges(layout, cell, um(0.92), template)


# Multi-finger device
def test_two_finger_device_keeps_contact_and_poly_rules(template):
    drawing = gdsgen.Drawing("fingers", template)
    device = drawing.mos("n", 0.135, template["devices"]["ndiff_bottom"], 0.65, fingers=2)
    layout, cell = drawing.to_klayout()
    poly = region(layout, cell, template, "poly")
    licon = region(layout, cell, template, "licon")
    diff = region(layout, cell, template, "diff")
    assert len(device.gates) == 2 and len(device.columns) == 3
    assert poly.count() == 2 and licon.count() == 3 * len(device.contacts)
    assert poly.space_check(um(gdsgen.RULES["poly.2"])).is_empty()
    assert licon.separation_check(poly, um(gdsgen.LICON_GATE)).is_empty()
    assert (licon.sized(um(gdsgen.DIFF_LICON)) - diff).is_empty()
    print(f"two fingers: gates at {device.gates}, contact columns at {device.columns}")
