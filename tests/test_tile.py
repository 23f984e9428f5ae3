# Tiler tests

import klayout.db as db
import pytest

from built_cells import GDS, ROOT, finished
from sc12t import template as row_template
from sc12t.layout import finish, gdsgen, tile

TEMPLATE = row_template.load()
DESCRIPTION = ROOT / "cells" / "razor_dfxtp_1.toml"
SIGNALS = {"CLK", "CLKD", "D", "RESTORE", "ERR", "Q"}
SITES = 55


def varied(tmp_path, *changes, name="razor_dfxtp_1"):
    """A copy of the committed description with each (old, new) text change made once."""
    text = DESCRIPTION.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in {DESCRIPTION} exactly once"
        text = text.replace(old, new)
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def tiled(path, leaves=GDS):
    return tile.tile(tile.load(path, TEMPLATE), TEMPLATE, leaves)


def texts(layout, cell, key):
    index = layout.find_layer(*TEMPLATE["layers"][key])
    return {} if index is None else {text.string: text for text in db.Texts(cell.begin_shapes_rec(index)).each()}


# The committed tile
def test_tile_width_and_pins():
    layout, cell, summary = tiled(DESCRIPTION)
    print(f"razor_dfxtp_1: {summary['sites']} sites, leaves {[leaf[:2] for leaf in summary['leaves']]}")
    assert summary["sites"] == SITES
    assert cell.bbox().width() >= SITES * 460
    assert set(texts(layout, cell, "li1_label")) == SIGNALS
    assert set(texts(layout, cell, "met1_label")) == {"VGND", "VPWR", "shadow"}
    assert set(texts(layout, cell, "nwell_label")) == {"VPB"}
    assert set(texts(layout, cell, "pwell_label")) == {"VNB"}

    # Check every pin for two crossings in the normal and the flipped row
    li1 = db.Region(cell.begin_shapes_rec(layout.find_layer(*TEMPLATE["layers"]["li1"])))
    for pin, text in texts(layout, cell, "li1_label").items():
        shape = li1.merged().interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
        for orientation in ("N", "FS"):
            found = finish.pin_crossings(shape, TEMPLATE, SITES * 460, orientation)
            print(f"pin {pin}, {orientation}: {len(found)} crossings")
            assert len(found) >= finish.PIN_CROSSINGS


def test_built_cell_matches_the_description():
    layout, cell = finished(GDS / "razor_dfxtp_1.gds", "razor_dfxtp_1")
    boundary = db.Region(cell.begin_shapes_rec(layout.find_layer(*TEMPLATE["layers"]["boundary"])))
    print(f"built razor_dfxtp_1: prBoundary {boundary.bbox().to_dtype(0.001)}, {len(list(layout.each_cell()))} cell")
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, SITES * 460, 4080)
    assert len(list(layout.each_cell())) == 1
    labels = set()
    for index in layout.layer_indexes():
        labels |= {text.string for text in db.Texts(cell.begin_shapes_rec(index)).each()}
    assert labels == SIGNALS | {"VGND", "VNB", "VPB", "VPWR", "shadow"}


def test_committed_lef_has_the_size_and_pins():
    text = (ROOT / "lef" / "razor_dfxtp_1.lef").read_text()
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    print(f"lef/razor_dfxtp_1.lef: pins {pins}")
    assert "  SIZE 25.300 BY 4.080 ;" in text.splitlines()
    assert pins == ["CLK", "CLKD", "D", "RESTORE", "VGND", "VNB", "VPB", "VPWR", "ERR", "Q"]


def test_pin_order_of_a_net_leaves_the_wiring_alone(tmp_path):
    forward = tiled(DESCRIPTION)[0]
    backward = tiled(varied(tmp_path, ('{ "xshadow.Q" = 6, "xrestore.A1" = 6, "xcompare.B" = 6 }',
                                       '{ "xcompare.B" = 6, "xrestore.A1" = 6, "xshadow.Q" = 6 }')))[0]
    met1 = [db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(68, 20))).merged() for layout in (forward, backward)]
    print(f"met1 with shadow's pins in both orders: {met1[0].count()} and {met1[1].count()} polygons")
    assert (met1[0] ^ met1[1]).is_empty()


# Refusals
@pytest.mark.parametrize("jog, refused", [(23.58, True), (23.585, False)])
def test_track_wire_at_the_m1_2_limit(tmp_path, jog, refused):
    # Moving Q's jog left brings its row-6 wire towards the pad of shadow on xcompare.B
    path = varied(tmp_path, ("jog = 23.69", f"jog = {jog}"))
    if refused:
        with pytest.raises(tile.TileError, match=r"met1 of net (Q|shadow) lies 0\.135 um from net (shadow|Q).*below m1\.2"):
            tiled(path)
    else:
        tiled(path)
    print(f"Q jog at {jog}: {'refused' if refused else 'accepted'}")


def pair_leaf(folder):
    """A two-site leaf with pin P on rows 4 and 5 and pin R on rows 6 and 7, one column."""
    drawing = gdsgen.Drawing("pair_case", TEMPLATE)
    drawing.li_strip(0.23, 1.36, 1.955)
    drawing.li_strip(0.23, 2.125, 2.72)
    layout, cell = drawing.to_klayout()
    finish.finish_cell(layout, cell, 2, {"P": (0.23, 1.53), "R": (0.23, 2.55)}, TEMPLATE)
    layout.write(str(folder / "pair_case.gds"))


def pair_description(tmp_path, nets):
    lines = ['[[leaf]]\ninstance = "left"\ncell = "pair_case"\n', '[[leaf]]\ninstance = "right"\ncell = "pair_case"\n']
    lines += [f'[[net]]\nname = "{name}"\npins = {{ "left.{name}" = {row}, "right.{name}" = {row} }}\n' for name, row in nets]
    lines.append('[pins]\nP = "left.P"\n')
    path = tmp_path / "pair_tile.toml"
    path.write_text("\n".join(lines))
    return path


def test_pads_on_both_tracks_at_one_column_are_refused(tmp_path):
    pair_leaf(tmp_path)
    tiled(pair_description(tmp_path, [("P", 5)]), tmp_path)
    print("pair_case: one net on row 5 accepted")
    with pytest.raises(tile.TileError, match=r"pair_tile: met1 of net [PR] lies 0\.11 um from net [PR].*below m1\.2"):
        tiled(pair_description(tmp_path, [("P", 5), ("R", 6)]), tmp_path)
    print("pair_case: pads on rows 5 and 6 in one column refused")


def test_mcon_off_the_pin_is_refused(tmp_path):
    path = varied(tmp_path, ('pins = { "xmain.Q" = 5, "xcompare.A" = 6 }\njog = 23.69', 'pins = { "xmain.Q" = 6, "xcompare.A" = 6 }'))
    with pytest.raises(tile.TileError, match=r"net Q: xmain\.Q covers no crossing of kept row 6 \(y = 2\.21\).*\(ct\.4\)"):
        tiled(path)
    print("xmain.Q on row 6 refused (ct.4)")


def test_missing_leaf_gds_fails(tmp_path):
    with pytest.raises(tile.TileError, match=r"xgate: leaf GDS .*inv_1\.gds does not exist"):
        tiled(DESCRIPTION, tmp_path)
    print("tile with no leaf GDS refused")
    assert tile.main([str(DESCRIPTION), "--gds", str(tmp_path / "out.gds"), "--leaves", str(tmp_path)]) == 1
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("old, new, message", [
    ('"xgate.Y" = 5, ', '"xgate.Y" = 5, ,', r"TOML syntax error"),
    ('instance = "xgate"\ncell = "inv_1"\nmirrored = true', 'instance = "xgate"\ncell = "inv_1"\nmirror = true', r"leaf 1 has the unknown key 'mirror'"),
    ('instance = "xgate"\ncell = "inv_1"\nmirrored = true', 'instance = "xgate"\ncell = "inv_1"\nmirrored = "yes"', r"mirrored = 'yes'"),
    ('"xgate.Y" = 5', '"xgateY" = 5', r"net shadow_gate names 'xgateY', which is not INSTANCE\.PIN"),
    ('"xrestore.X" = 5', '"xrestore.X" = 4', r"net restored puts xrestore\.X on row 4, and the kept met1 rows are 5, 6"),
    ("jog = 23.69", "", r"net Q has pins on two rows and no jog"),
    ("jog = 23.69", "jog = 23.691", r"net Q has a jog at x = 23\.691, off the 0\.005 um grid"),
    ('"xrestore.A0" = 5', '"xspare.A0" = 5', r"net D names xspare\.A0, and no leaf is xspare"),
    ('"xrestore.A0" = 5', '"xrestore.A2" = 5', r"net D: mux2_1 \(xrestore\) has no pin A2"),
    ('D = "xshadow.D"', 'D = "xrestore.X"', r"pin D stands on xrestore\.X, which is on net restored"),
])
def test_garbled_description_fails(tmp_path, old, new, message):
    with pytest.raises(tile.TileError, match=message):
        tiled(varied(tmp_path, (old, new)))
    print(f"{new.strip() or 'no jog'}: refused")


# Wiring checks on drawn rectangles, in nm
def wire(x0, x1, y=1870, half=70):
    return db.Region(db.Box(x0, y - half, x1, y + half))


def check(metal, mcons=None, leaf_met1=None):
    mcons = mcons or {net: db.Region() for net in metal}
    tile.check_wiring("check_case", metal, mcons, leaf_met1 or db.Region(), db.Region(), TEMPLATE, 20000)


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_least_met1_space_is_reported(order):
    shapes = {"a": wire(5000, 6000), "b": wire(6130, 7000), "c": wire(4000, 4880)}
    with pytest.raises(tile.TileError, match=r"0\.12 um from net [ac], .*below m1\.2"):
        check({net: shapes[net] for net in order})
    print(f"nets in the order {order}: the 0.12 um space reported before the 0.13 um one")


@pytest.mark.parametrize("space, refused", [(185, True), (190, False)])
def test_mcon_space_at_the_ct_2_limit(space, refused):
    metal = {"a": wire(2000, 3000), "b": wire(9000, 10000)}
    mcons = {"a": db.Region(db.Box(5000, 1785, 5170, 1955)), "b": db.Region(db.Box(5170 + space, 1785, 5340 + space, 1955))}
    if refused:
        with pytest.raises(tile.TileError, match=r"lies 0\.185 um from another mcon, below ct\.2"):
            check(metal, mcons)
    else:
        check(metal, mcons)
    print(f"mcons {space} nm apart: {'refused' if refused else 'accepted'}")


@pytest.mark.parametrize("length, refused", [(590, True), (593, False)])
def test_net_area_at_the_m1_6_limit(length, refused):
    metal = {"a": wire(5000, 5000 + length)}
    if refused:
        with pytest.raises(tile.TileError, match=r"below m1\.6"):
            check(metal)
    else:
        check(metal)
    print(f"a 0.14 um wire {length} nm long: {'refused' if refused else 'accepted'}")


@pytest.mark.parametrize("bottom, refused", [(1655, True), (1660, False)])
def test_wiring_keeps_to_the_bands(bottom, refused):
    metal = {"a": db.Region(db.Box(5000, bottom, 6000, 1940))}
    if refused:
        with pytest.raises(tile.TileError, match=r"net a .* leaves the kept bands"):
            check(metal)
    else:
        check(metal)
    print(f"met1 from y = {bottom} nm: {'refused' if refused else 'accepted'}")


def test_short_to_leaf_met1_is_refused():
    with pytest.raises(tile.TileError, match=r"met1 of net a overlaps leaf met1 .* a short"):
        check({"a": wire(5000, 6000)}, leaf_met1=wire(5900, 6500, y=1760))
    print("tile wire over leaf met1 refused")
