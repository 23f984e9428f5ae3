# Row template reader

import math
import re
import tomllib
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parents[1] / "tech" / "template.toml"
RULES_PATH = DEFAULT_PATH.with_name("sky130_rules.toml")

# Value kinds: count is an integer above 0, index an integer from 0, length a number above 0,
# margin a number from 0, coordinate any number, name a non-empty string, layer two integers,
# rows a list of integers
SCHEMA = {
    "row": {"tracks": "count", "track_pitch": "length", "height": "length"},
    "site": {"name": "name", "width": "length", "height": "length", "class": "name", "symmetry": "name"},
    "rails": {"met1_width": "length", "li1_width": "length", "mcon_pitch": "length", "mcon_offset": "margin"},
    "pins": {
        "layer": "name", "x_offset": "margin", "x_pitch": "length", "y_offset": "margin", "y_pitch": "length",
        "first_row": "index", "last_row": "index",
    },
    "wiring": {"kept_rows": "rows"},
    "nwell": {"bottom": "length", "top_overhang": "margin", "side_overhang": "margin"},
    "implant": {"nsdm_bottom": "coordinate", "nsdm_top": "coordinate", "psdm_bottom": "coordinate", "psdm_top": "coordinate"},
    "devices": {
        "ndiff_bottom": "length", "ndiff_top": "length", "pdiff_bottom": "length", "pdiff_top": "length",
    },
    "edges": {"diff": "margin", "poly": "margin", "li1": "margin", "met1": "margin"},
    "tap": {"max_spacing": "length", "cell": "name"},
    "layers": {
        name: "layer" for name in (
            "nwell", "diff", "tap", "poly", "licon", "npc", "li1", "li1_label", "li1_pin", "mcon", "met1",
            "met1_label", "met1_pin", "nsdm", "psdm", "nwell_label", "nwell_pin", "pwell_label", "pwell_pin",
            "areaid_sc", "boundary",
        )
    },
}


class TemplateError(ValueError):
    pass


def load(path=DEFAULT_PATH):
    """Read the row template and return it as a dict, layers as (layer, datatype) tuples."""
    path = Path(path)
    data = read_toml(path)

    template = {}
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise TemplateError(f"{path}: [{section}] is missing" if table is None else f"{path}: {section} is not a table")
        template[section] = dict(table)
        for key, kind in keys.items():
            template[section][key] = checked(path, f"{section}.{key}", table.get(key), kind)
    for problem in consistency_problems(template):
        raise TemplateError(f"{path}: {problem}")
    return template


class Rules(dict):
    """Kit rules by name; asking for a rule the file lacks names the file and the rule."""

    def __init__(self, path, values):
        super().__init__(values)
        self.path = path

    def __missing__(self, name):
        raise TemplateError(f"{self.path}: rule {name} is missing")


def load_rules(path=RULES_PATH):
    """Read the kit rules, each a positive number in um (um2 for areas)."""
    path = Path(path)
    data = read_toml(path)
    table = data.get("rules")
    if not isinstance(table, dict) or not table:
        raise TemplateError(f"{path}: [rules] is missing or empty")
    return Rules(path, {name: checked(path, name, value, "length") for name, value in table.items()})


def kept_tracks(template, rules=None):
    """Each met1 track kept for wiring between cells, as (row, y, low, high) in um.

    Leaf met1 stays out of the band from low to high, so that a m1.1 wire on the track keeps m1.2 from it."""
    rules = rules if rules is not None else load_rules()
    pins = template["pins"]
    clearance = nm(rules["m1.1"]) / 2 + nm(rules["m1.2"])
    tracks = []
    for track in sorted(template["wiring"]["kept_rows"]):
        y = nm(pins["y_offset"]) + track * nm(pins["y_pitch"])
        tracks.append((track, y / 1000, (y - clearance) / 1000, (y + clearance) / 1000))
    return tracks


def contact_band(template, rules=None):
    """The lowest and highest centre of a poly contact over a full-height n device, in um.

    licon.9 keeps the contact from psdm, which covers the cell from implant.psdm_bottom up, and
    licon.14 keeps it from the n diffusion below. A contact may sit lower over a narrower n device."""
    rules = rules if rules is not None else load_rules()
    half = nm(rules["licon.1"]) / 2
    high = nm(template["implant"]["psdm_bottom"]) - nm(rules["licon.9"]) - half
    low = nm(template["devices"]["ndiff_top"]) + nm(rules["licon.14"]) + half
    if low > high:
        raise TemplateError(
            f"no poly contact fits between the n band and psdm: licon.14 puts its centre at {low / 1000:.3f} um"
            f" or higher, and licon.9 at {high / 1000:.3f} um or lower")
    return low / 1000, high / 1000


def contact_rows(template, rules=None):
    """The pin rows whose crossings lie in the contact band."""
    low, high = contact_band(template, rules)
    pins = template["pins"]
    rows = range(pins["first_row"], pins["last_row"] + 1)
    return [row for row in rows if nm(low) <= nm(pins["y_offset"]) + row * nm(pins["y_pitch"]) <= nm(high)]


def read_toml(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such file") from None
    except OSError as error:
        raise TemplateError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {syntax_message(text, str(error))}") from None


def syntax_message(text, message):
    # Quote the offending line, since tomllib names only its number
    found = re.search(r"at line (\d+)", message)
    if not found:
        return f"TOML syntax error: {message}"
    lines = text.splitlines()
    number = int(found[1])
    line = lines[number - 1].strip() if 0 < number <= len(lines) else ""
    key = line.split("=", 1)[0].strip() if "=" in line else line
    return f"TOML syntax error at line {number} (key {key!r}, line {line!r}): {message}"


def checked(path, key, value, kind):
    if value is None:
        raise TemplateError(f"{path}: {key} is missing")
    where = f"{path}: {key} = {value!r}"
    if kind == "name":
        if not isinstance(value, str) or not value.strip():
            raise TemplateError(f"{where} must be a non-empty string")
        return value
    if kind == "layer":
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(number, int) and not isinstance(number, bool) and number >= 0 for number in value)):
            raise TemplateError(f"{where} must be two integers [layer, datatype]")
        return tuple(value)
    if kind == "rows":
        if not isinstance(value, list) or not all(isinstance(number, int) and not isinstance(number, bool) for number in value):
            raise TemplateError(f"{where} must be a list of integers")
        return list(value)
    if kind in ("count", "index"):
        if not isinstance(value, int) or isinstance(value, bool):
            raise TemplateError(f"{where} must be an integer")
        if value < (1 if kind == "count" else 0):
            raise TemplateError(f"{where} must be {'positive' if kind == 'count' else 'zero or more'}")
        return value
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise TemplateError(f"{where} must be a number")
    if kind == "length" and value <= 0:
        raise TemplateError(f"{where} must be positive")
    if kind == "margin" and value < 0:
        raise TemplateError(f"{where} must be zero or more")
    return value


def nm(value):
    return round(value * 1000)


def consistency_problems(template):
    row, site, rails, pins = template["row"], template["site"], template["rails"], template["pins"]

    # Compare on the 1 nm grid to avoid float noise
    if nm(row["height"]) != row["tracks"] * nm(row["track_pitch"]):
        yield (f"row.height = {row['height']} is not row.tracks x row.track_pitch"
               f" = {row['tracks']} x {row['track_pitch']} = {row['tracks'] * nm(row['track_pitch']) / 1000:.3f}")
    if nm(site["height"]) != nm(row["height"]):
        yield f"site.height = {site['height']} differs from row.height = {row['height']}"
    if nm(pins["x_pitch"]) != nm(site["width"]):
        yield f"pins.x_pitch = {pins['x_pitch']} differs from site.width = {site['width']}"
    if nm(pins["y_pitch"]) != nm(row["track_pitch"]):
        yield f"pins.y_pitch = {pins['y_pitch']} differs from row.track_pitch = {row['track_pitch']}"

    # Keep offsets at half a pitch, which holds the grid in mirrored cells and flipped rows
    for offset, pitch in (("x_offset", "x_pitch"), ("y_offset", "y_pitch")):
        if 2 * nm(pins[offset]) != nm(pins[pitch]):
            yield f"pins.{offset} = {pins[offset]} is not half of pins.{pitch} = {pins[pitch]}"
    if nm(rails["mcon_pitch"]) != nm(site["width"]):
        yield f"rails.mcon_pitch = {rails['mcon_pitch']} differs from site.width = {site['width']}"
    if 2 * nm(rails["mcon_offset"]) != nm(rails["mcon_pitch"]):
        yield f"rails.mcon_offset = {rails['mcon_offset']} is not half of rails.mcon_pitch = {rails['mcon_pitch']}"

    # Keep pin rows off the met1 rails
    if pins["first_row"] > pins["last_row"]:
        yield f"pins.first_row = {pins['first_row']} is above pins.last_row = {pins['last_row']}"
    if pins["last_row"] >= row["tracks"]:
        yield f"pins.last_row = {pins['last_row']} is not below row.tracks = {row['tracks']}"
    half_rail = nm(rails["met1_width"]) / 2
    lowest = nm(pins["y_offset"]) + pins["first_row"] * nm(pins["y_pitch"])
    highest = nm(pins["y_offset"]) + pins["last_row"] * nm(pins["y_pitch"])
    if lowest <= half_rail:
        yield f"pins.first_row = {pins['first_row']} puts a pin at y = {lowest / 1000:.3f}, under the VGND rail"
    if highest >= nm(row["height"]) - half_rail:
        yield f"pins.last_row = {pins['last_row']} puts a pin at y = {highest / 1000:.3f}, under the VPWR rail"

    # Keep two or more wiring tracks on pin rows, the same rows in a flipped row
    kept = template["wiring"]["kept_rows"]
    if len(set(kept)) < 2:
        yield f"wiring.kept_rows = {kept} names fewer than two tracks"
    if len(set(kept)) != len(kept):
        yield f"wiring.kept_rows = {kept} names a row twice"
    for track in kept:
        if not pins["first_row"] <= track <= pins["last_row"]:
            yield (f"wiring.kept_rows = {kept} names row {track}, which is not a pin row"
                   f" ({pins['first_row']} to {pins['last_row']})")
    flipped = {row["tracks"] - 1 - track for track in kept}
    if flipped != set(kept):
        yield (f"wiring.kept_rows = {kept} becomes {sorted(flipped)} in a flipped row,"
               f" where row j lies on row {row['tracks'] - 1} - j")

    # Find the pin layer with its label and pin purposes
    for suffix in ("", "_label", "_pin"):
        if pins["layer"] + suffix not in template["layers"]:
            yield f"pins.layer = {pins['layer']!r} has no layers.{pins['layer'] + suffix}"

    # Check the order of the bands from bottom to top
    devices, implant, height = template["devices"], template["implant"], row["height"]
    bands = [
        ("devices.ndiff_bottom", devices["ndiff_bottom"]), ("devices.ndiff_top", devices["ndiff_top"]),
        ("devices.pdiff_bottom", devices["pdiff_bottom"]),
        ("devices.pdiff_top", devices["pdiff_top"]), ("row.height", height),
    ]
    for (lower, low), (upper, high) in zip(bands, bands[1:]):
        if nm(low) >= nm(high):
            yield f"{upper} = {high} is not above {lower} = {low}"
    if not nm(devices["ndiff_top"]) < nm(template["nwell"]["bottom"]) < nm(devices["pdiff_bottom"]):
        yield f"nwell.bottom = {template['nwell']['bottom']} is not between devices.ndiff_top and devices.pdiff_bottom"
    for kind in ("nsdm", "psdm"):
        if nm(implant[f"{kind}_bottom"]) >= nm(implant[f"{kind}_top"]):
            yield f"implant.{kind}_top = {implant[f'{kind}_top']} is not above implant.{kind}_bottom"
    if nm(implant["nsdm_top"]) > nm(implant["psdm_bottom"]):
        yield f"implant.nsdm_top = {implant['nsdm_top']} overlaps implant.psdm_bottom = {implant['psdm_bottom']}"
