# Row template reader tests

import re
from pathlib import Path

import klayout.db as db
import pytest

from sc12t import template as row_template

ROOT = Path(__file__).resolve().parents[1]
SOURCE = row_template.DEFAULT_PATH.read_text()


def edited(section, key, value=None):
    """The committed template with KEY of [SECTION] set to VALUE, or removed when VALUE is None."""
    start = SOURCE.index(f"[{section}]\n")
    end = SOURCE.find("\n[", start + 1)
    end = len(SOURCE) if end < 0 else end
    body, count = re.subn(rf"^{key} = .*\n", "" if value is None else f"{key} = {value}\n",
                          SOURCE[start:end], count=1, flags=re.M)
    assert count == 1, f"{section}.{key} is not in the committed template"
    return SOURCE[:start] + body + SOURCE[end:]


def written(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def failure(path):
    with pytest.raises(row_template.TemplateError) as error:
        row_template.load(path)
    message = str(error.value)
    assert str(path) in message
    return message


def test_committed_template_loads():
    template = row_template.load()
    assert template["row"]["tracks"] == 12
    assert template["layers"]["li1_pin"] == (67, 16)
    assert template["site"]["name"] == "sc12t_site"


def test_missing_file_names_the_file(tmp_path):
    message = failure(tmp_path / "absent.toml")
    assert "no such file" in message


@pytest.mark.parametrize("section, key", [("row", "track_pitch"), ("pins", "x_pitch"), ("layers", "boundary"), ("tap", "cell")])
def test_missing_key_names_file_and_key(tmp_path, section, key):
    message = failure(written(tmp_path, edited(section, key)))
    assert f"{section}.{key} is missing" in message


def test_missing_section_names_file_and_section(tmp_path):
    message = failure(written(tmp_path, SOURCE.replace("[edges]", "[edge]")))
    assert "[edges] is missing" in message


@pytest.mark.parametrize("section, key, value, complaint", [
    ("row", "height", '"4.08"', "must be a number"),
    ("row", "tracks", "12.0", "must be an integer"),
    ("row", "track_pitch", "-0.34", "must be positive"),
    ("rails", "met1_width", "0", "must be positive"),
    ("pins", "first_row", "true", "must be an integer"),
    ("layers", "li1", "[67]", "must be two integers"),
    ("layers", "met1", '[68, "20"]', "must be two integers"),
    ("site", "name", '""', "must be a non-empty string"),
    ("tap", "max_spacing", "nan", "must be a number"),
], ids=["string for number", "float for count", "negative pitch", "zero width", "bool for index",
        "layer with one integer", "layer with a string", "empty name", "nan"])
def test_garbled_value_names_file_and_key(tmp_path, section, key, value, complaint):
    message = failure(written(tmp_path, edited(section, key, value)))
    assert f"{section}.{key} = " in message and complaint in message


def test_syntax_error_names_file_line_and_key(tmp_path):
    message = failure(written(tmp_path, edited("row", "height", "4.08.")))
    assert "TOML syntax error at line" in message and "key 'height'" in message


@pytest.mark.parametrize("section, key, value, complaint", [
    ("row", "height", "4.081", "row.height = 4.081 is not row.tracks x row.track_pitch"),
    ("row", "height", "4.079", "row.height = 4.079 is not row.tracks x row.track_pitch"),
    ("site", "height", "4.081", "site.height = 4.081 differs from row.height"),
    ("pins", "x_pitch", "0.461", "pins.x_pitch = 0.461 differs from site.width"),
    ("site", "width", "0.459", "pins.x_pitch = 0.46 differs from site.width = 0.459"),
    ("pins", "y_pitch", "0.341", "pins.y_pitch = 0.341 differs from row.track_pitch"),
    ("pins", "x_offset", "0.231", "pins.x_offset = 0.231 is not half of pins.x_pitch"),
    ("pins", "y_offset", "0.169", "pins.y_offset = 0.169 is not half of pins.y_pitch"),
    ("rails", "mcon_pitch", "0.461", "rails.mcon_pitch = 0.461 differs from site.width"),
    ("rails", "mcon_offset", "0.229", "rails.mcon_offset = 0.229 is not half of rails.mcon_pitch"),
    ("pins", "first_row", "0", "pins.first_row = 0 puts a pin at y = 0.170, under the VGND rail"),
    ("pins", "last_row", "11", "pins.last_row = 11 puts a pin at y = 3.910, under the VPWR rail"),
    ("pins", "last_row", "12", "pins.last_row = 12 is not below row.tracks = 12"),
    ("rails", "met1_width", "1.02", "pins.first_row = 1 puts a pin at y = 0.510, under the VGND rail"),
    ("pins", "layer", '"li2"', "pins.layer = 'li2' has no layers.li2"),
    ("devices", "pdiff_bottom", "1.55", "devices.pdiff_bottom = 1.55 is not above devices.ndiff_top"),
    ("devices", "pdiff_top", "4.08", "row.height = 4.08 is not above devices.pdiff_top"),
    ("nwell", "bottom", "1.55", "nwell.bottom = 1.55 is not between devices.ndiff_top and devices.pdiff_bottom"),
    ("implant", "nsdm_top", "2.406", "implant.nsdm_top = 2.406 overlaps implant.psdm_bottom"),
])
def test_just_past_consistency_limit_fails(tmp_path, section, key, value, complaint):
    message = failure(written(tmp_path, edited(section, key, value)))
    assert complaint in message


@pytest.mark.parametrize("section, key, value", [
    ("rails", "met1_width", "1.018"),
    ("nwell", "bottom", "1.551"),
    ("implant", "nsdm_top", "2.405"),
    ("devices", "pdiff_top", "4.079"),
])
def test_just_inside_consistency_limit_loads(tmp_path, section, key, value):
    template = row_template.load(written(tmp_path, edited(section, key, value)))
    assert template[section][key] == float(value)


# Kit rules
def test_committed_rules_load():
    rules = row_template.load_rules()
    assert rules["licon.1"] == 0.17
    print(f"{len(rules)} kit rules read")


def test_missing_rules_file_names_the_file(tmp_path):
    with pytest.raises(row_template.TemplateError, match=r"nokit_rules\.toml: no such file"):
        row_template.load_rules(tmp_path / "nokit_rules.toml")


def test_rules_syntax_error_names_the_file(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text('[rules]\n"li.1" = = 0.17\n')
    with pytest.raises(row_template.TemplateError, match=r"rules\.toml: TOML syntax error at line 2"):
        row_template.load_rules(path)


@pytest.mark.parametrize("value", ["0", "-0.17", '"wide"', "nan"])
def test_garbled_rule_names_file_and_rule(tmp_path, value):
    path = tmp_path / "rules.toml"
    path.write_text(f'[rules]\n"li.1" = {value}\n')
    with pytest.raises(row_template.TemplateError, match=r"rules\.toml: li\.1 = "):
        row_template.load_rules(path)


def test_empty_rules_fail(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text("[other]\n")
    with pytest.raises(row_template.TemplateError, match=r"\[rules\] is missing or empty"):
        row_template.load_rules(path)


def test_asking_for_a_missing_rule_names_file_and_rule(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text('[rules]\n"li.1" = 0.17\n')
    rules = row_template.load_rules(path)
    with pytest.raises(row_template.TemplateError, match=r"rules\.toml: rule li\.3 is missing"):
        rules["li.3"]


# Kept met1 tracks
@pytest.mark.parametrize("value, complaint", [
    ("[5]", "wiring.kept_rows = [5] names fewer than two tracks"),
    ("[]", "wiring.kept_rows = [] names fewer than two tracks"),
    ("[5, 6, 5]", "wiring.kept_rows = [5, 6, 5] names a row twice"),
    ("[0, 11]", "wiring.kept_rows = [0, 11] names row 0, which is not a pin row (1 to 10)"),
    ("[5, 6, 12, -1]", "names row 12, which is not a pin row"),
    ("[4, 6]", "wiring.kept_rows = [4, 6] becomes [5, 7] in a flipped row"),
], ids=["one track", "no track", "row twice", "rail rows", "outside the row", "not flip symmetric"])
def test_kept_rows_refused(tmp_path, value, complaint):
    message = failure(written(tmp_path, edited("wiring", "kept_rows", value)))
    print(f"kept_rows = {value}: {message.split(': ', 1)[1]}")
    assert complaint in message


def test_missing_kept_rows_names_file_and_key(tmp_path):
    message = failure(written(tmp_path, edited("wiring", "kept_rows")))
    assert "wiring.kept_rows is missing" in message


@pytest.mark.parametrize("value", ["5", "[5.0, 6.0]", '["5", "6"]', "[true, false]"])
def test_garbled_kept_rows_names_file_and_key(tmp_path, value):
    message = failure(written(tmp_path, edited("wiring", "kept_rows", value)))
    assert "wiring.kept_rows = " in message and "must be a list of integers" in message


@pytest.mark.parametrize("value", ["[1, 10]", "[4, 7]", "[7, 4, 5, 6]"])
def test_other_kept_rows_load(tmp_path, value):
    template = row_template.load(written(tmp_path, edited("wiring", "kept_rows", value)))
    assert sorted(template["wiring"]["kept_rows"]) == sorted(int(row) for row in value.strip("[]").split(","))


def test_kept_track_bands():
    template, rules = row_template.load(), row_template.load_rules()
    tracks = row_template.kept_tracks(template, rules)
    pins = template["pins"]
    clearance = rules["m1.1"] / 2 + rules["m1.2"]
    assert [track for track, _, _, _ in tracks] == sorted(template["wiring"]["kept_rows"])
    for track, y, low, high in tracks:
        print(f"kept track {track}: y = {y}, leaf met1 kept out of {low} to {high}")
        assert row_template.nm(y) == row_template.nm(pins["y_offset"] + track * pins["y_pitch"])
        assert row_template.nm(y - low) == row_template.nm(high - y) == row_template.nm(clearance) == 210


# Device widths against the diffusion bands
def too_wide(cdl_text, template, tmp_path):
    """Devices of a CDL wider than their diffusion band, as (name, width, band height)."""
    path = tmp_path / "cell.cdl"
    path.write_text(cdl_text)
    netlist = db.Netlist()
    netlist.read(str(path), db.NetlistSpiceReader())
    devices = template["devices"]
    bands = {"n": devices["ndiff_top"] - devices["ndiff_bottom"], "p": devices["pdiff_top"] - devices["pdiff_bottom"]}
    found = []
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            kind = "p" if "pfet" in device.device_class().name.lower() else "n"
            width = round(device.parameter("W") / 1e6, 3)
            if row_template.nm(width) > row_template.nm(bands[kind]):
                found.append((device.name, width, round(bands[kind], 3)))
    return found


def test_pfet_limit_is_120():
    devices = row_template.load()["devices"]
    assert row_template.nm(devices["pdiff_top"] - devices["pdiff_bottom"]) == 1200


@pytest.mark.parametrize("path", sorted(ROOT.glob("cells/*.cdl")) + sorted(ROOT.glob("tests/cases/*.cdl")), ids=lambda path: path.name)
def test_every_cdl_fits_the_device_bands(tmp_path, path):
    found = too_wide(path.read_text(), row_template.load(), tmp_path)
    print(f"{path.name}: devices wider than their band: {found or 'none'}")
    assert not found


@pytest.mark.parametrize("width, fits", [(1.2, True), (1.205, False)])
def test_pfet_just_past_the_band_is_found(tmp_path, width, fits):
    text = f".SUBCKT case A VGND VNB VPB VPWR Y\nMp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={width} l=0.15\n.ENDS case\n"
    assert (not too_wide(text, row_template.load(), tmp_path)) == fits
