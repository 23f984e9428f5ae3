# LEF writer tests

from pathlib import Path

import klayout.db as db
import pytest

from sc12t import lef, template as row_template

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def template():
    return row_template.load()


def draw(path, template, name="small_1", sites=3, signals=True, skip=(), extra=(), dbu=0.001):
    """Draw a small row cell: rails, wells, an input A, an output Y and some inner metal.

    SKIP names parts to leave out and EXTRA names faults to add, so that each test draws its own case.
    """
    layers, height = template["layers"], template["row"]["height"]
    width = sites * template["site"]["width"]
    half = template["rails"]["met1_width"] / 2
    li1_half = template["rails"]["li1_width"] / 2
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)

    def box(key, left, bottom, right, top):
        cell.shapes(layout.layer(*layers[key])).insert(db.DBox(left, bottom, right, top))

    def label(key, text, x, y):
        cell.shapes(layout.layer(*layers[key])).insert(db.DText(text, db.DTrans(x, y)))

    def square(key, x, y, size=0.17):
        box(key, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Draw the outline
    box("boundary", 0, 0, width, height)
    box("areaid_sc", 0, 0, width, height)

    # Draw the rails with their contacts
    pitch, offset = template["rails"]["mcon_pitch"], template["rails"]["mcon_offset"]
    for y, rail in ((0, "VGND"), (height, "VPWR")):
        box("met1", 0, y - half, width, y + half)
        box("li1", 0, y - li1_half, width, y + li1_half)
        for i in range(sites):
            square("mcon", offset + i * pitch, y)
        if rail not in skip:
            square("met1_pin", offset, y)
            label("met1_label", rail, offset, y)

    # Draw the wells and their body labels
    nwell = template["nwell"]
    box("nwell", -nwell["side_overhang"], nwell["bottom"], width + nwell["side_overhang"], height + nwell["top_overhang"])
    square("nwell_pin", offset, height)
    label("nwell_label", "VPB", offset, height)
    square("pwell_pin", offset, 0)
    label("pwell_label", "VNB", offset, 0)

    # Draw the signals on the pin grid
    if signals:
        grid = template["pins"]
        x_of = [grid["x_offset"] + i * grid["x_pitch"] for i in range(sites)]
        y_pin = grid["y_offset"] + 5 * grid["y_pitch"]
        box("li1", x_of[0] - 0.085, 1.105, x_of[0] + 0.085, 2.325)
        box("li1", x_of[2] - 0.085, 0.425, x_of[2] + 0.085, 3.655)
        for pin, x in (("A", x_of[0]), ("Y", x_of[2])):
            if f"{pin} pin shape" not in skip:
                square("li1_pin", x, y_pin)
            if f"{pin} label" not in skip:
                label("met1_label" if f"{pin} on met1" in extra else "li1_label", pin, x, y_pin)

        # Join a second li1 piece to Y through met1
        box("li1", x_of[1] - 0.085, 2.9, x_of[1] + 0.085, 3.4)
        square("mcon", x_of[1], 3.23)
        square("mcon", x_of[2], 3.23)
        box("met1", x_of[1] - 0.145, 3.16, x_of[2] + 0.145, 3.30)

    # Draw inner metal that belongs to no pin
    box("li1", 0.605, li1_half, 0.775, 0.9)
    box("met1", 0.6, 0.8, 1.0, 0.94)
    if "A shorted" in extra:
        box("li1", 0.145, li1_half, 0.315, 1.2)
    if "unlabelled pin shape" in extra:
        square("li1_pin", 0.69, 0.51)

    layout.write(str(path))
    return path


def test_small_cell_gives_expected_macro(tmp_path, template):
    gds = draw(tmp_path / "small_1.gds", template)
    text = lef.macro(gds, "small_1", "A:input Y:output", template)
    expected = (CASES / "small_1.macro").read_text()
    assert text == expected


def test_finer_database_unit_gives_the_same_macro(tmp_path, template):
    gds = draw(tmp_path / "small_1.gds", template, dbu=0.0005)
    assert lef.macro(gds, "small_1", "A:input Y:output", template) == (CASES / "small_1.macro").read_text()


def test_macro_size_pins_and_obstructions(tmp_path, template):
    gds = draw(tmp_path / "small_1.gds", template)
    text = lef.macro(gds, "small_1", {"A": "input", "Y": "output"}, template)
    assert "  SIZE 1.380 BY 4.080 ;" in text
    assert "  CLASS CORE ;" in text and "  SITE sc12t_site ;" in text
    names = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert names == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "      LAYER nwell ;" in text and "      LAYER pwell ;" in text
    obstructions = text.split("  OBS\n")[1]
    assert "LAYER li1 ;" in obstructions and "LAYER met1 ;" in obstructions
    assert "RECT 0.600 0.800 1.000 0.940 ;" in obstructions


def test_output_port_follows_its_net_through_met1(tmp_path, template):
    gds = draw(tmp_path / "small_1.gds", template)
    text = lef.macro(gds, "small_1", "A:input Y:output", template)
    port = text.split("  PIN Y\n")[1].split("  END Y")[0]
    assert "RECT 0.605 2.900 0.775 3.400 ;" in port
    assert "LAYER met1 ;" in port


def test_tap_and_fill_classes(tmp_path, template):
    tap = template["tap"]["cell"]
    gds = draw(tmp_path / "tap.gds", template, name=tap, sites=1, signals=False)
    assert "  CLASS CORE WELLTAP ;" in lef.macro(gds, tap, "", template)
    gds = draw(tmp_path / "fill.gds", template, name="fill_1", sites=1, signals=False)
    assert "  CLASS CORE SPACER ;" in lef.macro(gds, "fill_1", "", template)


def test_rebuilt_cell_lef_is_identical(tmp_path, template):
    gds = draw(tmp_path / "small_1.gds", template)
    out, builds = tmp_path / "small_1.lef", []
    for _ in range(2):
        assert lef.main(["--gds", str(gds), "--cell", "small_1", "--pins", "A:input Y:output", "--out", str(out)]) == 0
        builds.append(out.read_bytes())
    assert builds[0] == builds[1]
    text = builds[0].decode()
    assert text.startswith(f'# Generated by python -m sc12t.lef --gds {gds} --cell small_1 --pins "A:input Y:output"; do not edit\n')
    assert "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n" in text
    assert text.endswith("END small_1\n\nEND LIBRARY\n")


def test_committed_site_lef_is_current(tmp_path):
    out = tmp_path / "sc12t_site.lef"
    assert lef.main(["--site", "--out", str(out)]) == 0
    assert out.read_bytes() == (ROOT / "lef" / "sc12t_site.lef").read_bytes()
    assert "SITE sc12t_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.460 BY 4.080 ;\nEND sc12t_site\n" in out.read_text()


@pytest.mark.parametrize("skip, extra, pins, message", [
    (("A label",), (), "A:input Y:output", "small_1: pin A has no label"),
    ((), ("A on met1",), "A:input Y:output", "small_1: pin A is labelled on met1_label (68/5)"),
    (("A pin shape",), (), "A:input Y:output", "small_1: the label of pin A at (0.230, 1.870) stands on no shape of li1_pin (67/16)"),
    ((), ("unlabelled pin shape",), "A:input Y:output", "small_1: the pin shape (0.605, 0.425; 0.775, 0.595) on li1_pin (67/16) has no label"),
    (("VPWR",), (), "A:input Y:output", "small_1: supply pin VPWR is missing"),
    ((), (), "A:input Y:output B:input", "small_1: pin B has no label"),
    ((), ("A shorted",), "A:input Y:output", "small_1: pin A is shorted to VGND"),
], ids=["pin without label", "label on met1", "label without pin shape", "pin shape without label",
        "missing supply", "listed pin not drawn", "pin shorted to a rail"])
def test_faults_name_cell_and_pin(tmp_path, template, skip, extra, pins, message):
    gds = draw(tmp_path / "small_1.gds", template, skip=skip, extra=extra)
    with pytest.raises(lef.LefError) as error:
        lef.macro(gds, "small_1", pins, template)
    assert message in str(error.value)


def test_missing_gds_fails(tmp_path, template):
    missing = tmp_path / "nothing.gds"
    with pytest.raises(lef.LefError, match=f"small_1: GDS file {missing} does not exist"):
        lef.macro(missing, "small_1", "A:input", template)


def test_missing_gds_fails_on_command_line(tmp_path, capsys):
    status = lef.main(["--gds", str(tmp_path / "nothing.gds"), "--cell", "small_1", "--pins", "A:input",
                       "--out", str(tmp_path / "small_1.lef")])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "small_1.lef").exists()


def test_bad_pin_table_fails(tmp_path, template):
    gds = draw(tmp_path / "small_1.gds", template)
    with pytest.raises(lef.LefError, match="small_1: pin A has direction 'in'"):
        lef.macro(gds, "small_1", "A:in Y:output", template)
    with pytest.raises(lef.LefError, match="small_1: supply pin VPWR must be listed as inout"):
        lef.macro(gds, "small_1", "A:input VPWR:input Y:output", template)


def test_pins_from_cdl_follow_the_port_order(tmp_path):
    cdl = tmp_path / "small_1.cdl"
    cdl.write_text("* small_1\n.SUBCKT small_1 A B VGND VNB VPB\n+ VPWR Y\n*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O\n.ENDS small_1\n")
    assert lef.pins_from_cdl(cdl, "small_1") == [lef.Pin("A", "input"), lef.Pin("B", "input"), lef.Pin("Y", "output")]


@pytest.mark.parametrize("ports, info, message", [
    ("A VGND VPB VNB VPWR Y", "", "hold no VGND VNB VPB VPWR in this order"),
    ("A VGND VNB VPB Y VPWR", "", "hold no VGND VNB VPB VPWR in this order"),
    ("A VGND VNB VPB VPWR Y", "*.PININFO A:O Y:O", "pin A is input by its place in the ports"),
], ids=["supplies out of order", "supplies apart", "pininfo disagrees"])
def test_bad_cdl_fails(tmp_path, ports, info, message):
    cdl = tmp_path / "small_1.cdl"
    cdl.write_text(f".SUBCKT small_1 {ports}\n{info}\n.ENDS\n")
    with pytest.raises(lef.LefError, match=message):
        lef.pins_from_cdl(cdl, "small_1")


def test_cdl_and_pin_table_give_one_macro(tmp_path, template):
    gds = draw(tmp_path / "small_1.gds", template)
    cdl = tmp_path / "small_1.cdl"
    cdl.write_text(".SUBCKT small_1 A VGND VNB VPB VPWR Y\n.ENDS small_1\n")
    from_cdl = lef.macro(gds, "small_1", lef.pins_from_cdl(cdl, "small_1"), template)
    assert from_cdl == lef.macro(gds, "small_1", "A:input Y:output", template)
