# Row finishing for generated cells

import klayout.db as db

from sc12t import template as row_template
from sc12t.layout.gdsgen import IMPLANT_ENCLOSURE, LI_WIDTH, MCON, NPC_LICON, NPC_SPACE

# Cell orientations in a row, as DEF names them, and the words used for them in messages
ORIENTATIONS = (("N", "normal"), ("FS", "flipped"), ("FN", "mirrored"), ("S", "flipped and mirrored"))
PIN_CROSSINGS = 2


def placed(orientation, width, height):
    """The transformation that places a cell of width x height nm in a row in the given orientation."""
    return {
        "N": db.Trans(),
        "FS": db.Trans(db.Trans.M0, db.Vector(0, height)),
        "FN": db.Trans(db.Trans.M90, db.Vector(width, 0)),
        "S": db.Trans(db.Trans.R180, db.Vector(width, height)),
    }[orientation]


def pin_crossings(shape, template, width, orientation="N"):
    """The pin-grid crossings, in nm of the placed cell, whose contact square lies inside shape."""
    grid, unit = template["pins"], 1000
    height = round(template["row"]["height"] * unit)
    moved = shape.transformed(placed(orientation, width, height)).merged()
    half = round(MCON * unit) // 2
    x0, x_pitch = round(grid["x_offset"] * unit), round(grid["x_pitch"] * unit)
    y0, y_pitch = round(grid["y_offset"] * unit), round(grid["y_pitch"] * unit)
    found = []
    bounds = moved.bbox()
    for column in range(max(0, (bounds.left - x0) // x_pitch), (bounds.right - x0) // x_pitch + 1):
        for row in range(grid["first_row"], grid["last_row"] + 1):
            x, y = x0 + column * x_pitch, y0 + row * y_pitch
            if x + half > width:
                continue
            if (db.Region(db.Box(x - half, y - half, x + half, y + half)) - moved).is_empty():
                found.append((x, y))
    return found


def pin_shape(li1, x, y, unit=1000):
    """The li1 polygon under a pin point, which the LEF view gives as the pin."""
    point = db.Box(round(x * unit) - 1, round(y * unit) - 1, round(x * unit) + 1, round(y * unit) + 1)
    return li1.merged().interacting(db.Region(point))


def check_pin_crossings(name, pin, shape, template, width):
    """Refuse a pin that covers fewer than two crossings in any orientation of the cell."""
    for orientation, words in ORIENTATIONS:
        count = len(pin_crossings(shape, template, width, orientation))
        if count < PIN_CROSSINGS:
            raise ValueError(
                f"{name}: pin {pin} covers {count} crossing{'' if count == 1 else 's'} of the pin grid in the"
                f" {words} row ({orientation}), and every signal pin must cover {PIN_CROSSINGS}, each with its"
                f" {MCON} um contact square inside the pin"
            )


def check_kept_tracks(layout, cell, template):
    """Refuse met1 of the cell in the band of a track kept for wiring between cells."""
    met1 = db.Region(cell.begin_shapes_rec(layout.layer(*template["layers"]["met1"])))
    if met1.is_empty():
        return
    left, right = met1.bbox().left - 1, met1.bbox().right + 1
    for track, y, low, high in row_template.kept_tracks(template):
        bottom, top = (round(value / layout.dbu) for value in (low, high))
        inside = met1 & db.Region(db.Box(left, bottom, right, top))
        if not inside.is_empty():
            found = inside.bbox().to_dtype(layout.dbu)
            raise ValueError(f"{cell.name}: met1 at {found} lies in the band {low} to {high} um"
                             f" of kept met1 track {track} (y = {y})")


def finish_cell(layout, cell, sites, pins, template):
    """Add the row's layers to a cell that holds its devices and wiring; pins maps each signal pin to its grid point."""
    row, site, rails = template["row"], template["site"], template["rails"]
    width, height = sites * site["width"], row["height"]
    unit = layout.dbu

    def index(name):
        return layout.layer(*template["layers"][name])

    def region(name):
        return db.Region(cell.begin_shapes_rec(index(name)))

    def box(x0, y0, x1, y1):
        return db.DBox(x0, y0, x1, y1).to_itype(unit)

    def add(name, shape):
        cell.shapes(index(name)).insert(shape)

    def label(name, text, x, y):
        add(name, db.DText(text, db.DTrans(db.DVector(x, y))))

    # Keep the wiring tracks clear, before the rails are drawn
    check_kept_tracks(layout, cell, template)

    # Check pins against the grid and the cell's own li1
    grid = template["pins"]
    li1 = region("li1")
    squares = {}
    for pin, (x, y) in pins.items():
        column = (x - grid["x_offset"]) / grid["x_pitch"]
        track = (y - grid["y_offset"]) / grid["y_pitch"]
        on_grid = (abs(column - round(column)) < 1e-6 and abs(track - round(track)) < 1e-6
                   and 0 <= round(column) < sites and grid["first_row"] <= round(track) <= grid["last_row"])
        if not on_grid:
            raise ValueError(f"{cell.name}: pin {pin} at ({x}, {y}) is off the pin grid")
        square = box(x - LI_WIDTH / 2, y - LI_WIDTH / 2, x + LI_WIDTH / 2, y + LI_WIDTH / 2)
        if not (db.Region(square) - li1).is_empty():
            raise ValueError(f"{cell.name}: pin {pin} at ({x}, {y}) is not on li1 wiring")
        check_pin_crossings(cell.name, pin, pin_shape(li1, x, y), template, round(width / unit))
        squares[pin] = square

    # Draw rails with mcon on the pin columns
    for y in (0.0, height):
        add("met1", box(0, y - rails["met1_width"] / 2, width, y + rails["met1_width"] / 2))
        add("li1", box(0, y - rails["li1_width"] / 2, width, y + rails["li1_width"] / 2))
        for n in range(sites):
            x = rails["mcon_offset"] + n * rails["mcon_pitch"]
            add("mcon", box(x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2))

    # Draw nwell
    well = template["nwell"]
    nwell = box(-well["side_overhang"], well["bottom"], width + well["side_overhang"], height + well["top_overhang"])
    add("nwell", nwell)

    # Draw implants, swapped over a device band that holds taps
    # The rail bands keep their implant even in a tap cell, because the flipped row across the rail
    # brings the same implant up to the band's far edge.
    implant = template["implant"]
    nsdm = db.Region(box(0, implant["nsdm_bottom"], width, implant["nsdm_top"]))
    psdm = db.Region(box(0, implant["psdm_bottom"], width, implant["psdm_top"]))
    lower_band = db.Region(box(0, -implant["nsdm_bottom"], width, implant["nsdm_top"]))
    upper_band = db.Region(box(0, implant["psdm_bottom"], width, 2 * height - implant["psdm_top"]))
    taps, diff, well = region("tap"), region("diff"), db.Region(nwell)
    for kind, found, band in (("substrate", taps.outside(well), lower_band), ("well", taps.inside(well), upper_band)):
        if found.is_empty():
            continue
        if not (found - band.sized(-round(IMPLANT_ENCLOSURE / unit))).is_empty():
            raise ValueError(f"{cell.name}: a {kind} tap is less than {IMPLANT_ENCLOSURE} um inside its implant band")
        if diff.interacting(band).count():
            raise ValueError(f"{cell.name}: the implant band of a {kind} tap also holds device diffusion")
        if kind == "substrate":
            nsdm, psdm = nsdm - band, psdm + band
        else:
            nsdm, psdm = nsdm + band, psdm - band
    for shape in nsdm.merged().each():
        add("nsdm", shape)
    for shape in psdm.merged().each():
        add("psdm", shape)

    # Draw npc over poly licons, merged where closer than npc.2
    # A piece that nearly reaches a side edge is run out to it, so that npc of abutted cells either
    # merges or stays npc.2 apart.
    poly_licons = region("licon").overlapping(region("poly"))
    if not poly_licons.is_empty():
        half_space = round(NPC_SPACE / 2 / unit)
        right = round(width / unit)
        npc = poly_licons.sized(round(NPC_LICON / unit)).sized(half_space).sized(-half_space)
        for piece in list(npc.each_merged()):
            bounds = piece.bbox()
            if bounds.left < half_space:
                npc.insert(db.Box(0, bounds.bottom, bounds.left + 1, bounds.top))
            if bounds.right > right - half_space:
                npc.insert(db.Box(bounds.right - 1, bounds.bottom, right, bounds.top))
        npc = npc.merged() & db.Region(db.Box(0, npc.bbox().bottom, right, npc.bbox().top))
        for shape in npc.each():
            add("npc", shape)

    # Mark the outline
    outline = box(0, 0, width, height)
    add("areaid_sc", outline)
    add("boundary", outline)

    # Add signal pins and supply pins
    for pin, square in squares.items():
        add("li1_pin", square)
        label("li1_label", pin, *pins[pin])
    x = rails["mcon_offset"]
    for name, y in (("VGND", 0.0), ("VPWR", height)):
        add("met1_pin", box(0, y - rails["met1_width"] / 2, width, y + rails["met1_width"] / 2))
        label("met1_label", name, x, y)
    add("nwell_pin", box(x - LI_WIDTH / 2, height - LI_WIDTH / 2, x + LI_WIDTH / 2, height + LI_WIDTH / 2))
    label("nwell_label", "VPB", x, height)
    add("pwell_pin", box(x - LI_WIDTH / 2, -LI_WIDTH / 2, x + LI_WIDTH / 2, LI_WIDTH / 2))
    label("pwell_label", "VNB", x, 0.0)
    return cell
