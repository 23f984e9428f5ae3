# Kept met1 track tests

import klayout.db as db
import pytest

from built_cells import GDS, finished, makefile_cells, tile_description, tiled_cells
from sc12t import template as row_template
from sc12t.layout import finish, gdsgen


@pytest.fixture(scope="module")
def template():
    return row_template.load()


@pytest.fixture(scope="module")
def tracks(template):
    return row_template.kept_tracks(template)


def um(value):
    return round(value * 1000)


def outer_edges(tracks):
    """Each run of overlapping bands as ((track, y, low) of its lowest band, (track, y, high) of its highest)."""
    runs = []
    for track, y, low, high in sorted(tracks, key=lambda entry: entry[2]):
        if runs and um(low) < um(runs[-1][1][2]):
            runs[-1][1] = (track, y, max(high, runs[-1][1][2]))
        else:
            runs.append([(track, y, low), (track, y, high)])
    return [tuple(run) for run in runs]


def met1_in_bands(layout, cell, template, tracks):
    """The kept tracks whose band holds met1 of the cell, rails left out, with that met1's extent."""
    met1 = db.Region(cell.begin_shapes_rec(layout.find_layer(*template["layers"]["met1"]))).merged()
    width = cell.bbox().width()
    height, half = um(template["row"]["height"]), um(template["rails"]["met1_width"]) // 2
    rails = db.Region(db.Box(-width, -half, 2 * width, half)) + db.Region(db.Box(-width, height - half, 2 * width, height + half))
    wiring = met1 - rails
    found = {}
    for track, _, low, high in tracks:
        inside = wiring & db.Region(db.Box(-width, um(low), 2 * width, um(high)))
        if not inside.is_empty():
            found[track] = inside.bbox()
    return found


# gdstk drawings
def test_met1_on_a_kept_track_is_refused(template, tracks):
    for track, y, _, _ in tracks:
        drawing = gdsgen.Drawing("track_case", template)
        with pytest.raises(ValueError, match=rf"track_case: .* kept met1 track {track} \(y = {y}\)"):
            drawing.rect("met1", 0.0, y - 0.07, 0.46, y + 0.07)
        print(f"met1 wire on kept track {track} (y = {y}) refused")


@pytest.mark.parametrize("side, step, refused", [
    ("below", 0.005, True), ("below", 0.0, False), ("above", 0.005, True), ("above", 0.0, False),
])
def test_met1_at_the_band_edge(template, tracks, side, step, refused):
    # Move a 0.29 um mcon pad from touching the band to one grid step into it
    drawing = gdsgen.Drawing("edge_case", template)
    for (bottom_track, bottom_y, low), (top_track, top_y, high) in outer_edges(tracks):
        if side == "below":
            track, y, y0, y1 = bottom_track, bottom_y, low - 0.29 + step, low + step
        else:
            track, y, y0, y1 = top_track, top_y, high - step, high + 0.29 - step
        if refused:
            with pytest.raises(ValueError, match=rf"of kept met1 track {track} \(y = {y}\)"):
                drawing.rect("met1", 0.0, y0, 0.29, y1)
        else:
            drawing.rect("met1", 0.0, y0, 0.29, y1)
        print(f"met1 {step} um into the band from {side}, at track {track}: {'refused' if refused else 'accepted'}")


def test_li1_crosses_the_bands_and_met1_keeps_the_other_rows(template, tracks):
    pins = template["pins"]
    drawing = gdsgen.Drawing("row_case", template)
    drawing.li_strip(0.23, 0.5, 3.5)
    free = []
    for track in range(pins["first_row"], pins["last_row"] + 1):
        y = pins["y_offset"] + track * pins["y_pitch"]
        if all(um(y) + 70 <= um(low) or um(y) - 70 >= um(high) for _, _, low, high in tracks):
            drawing.rect("met1", 0.0, y - 0.07, 0.46, y + 0.07)
            free.append(track)
    print(f"met1 wires drawn on rows {free}")
    assert len(free) == pins["last_row"] - pins["first_row"] + 1 - len(tracks)


# Finishing
def met1_cell(template, y0, y1):
    """A one-site cell whose met1 bypasses the drawing helpers, as a generator could do."""
    layout, cell = gdsgen.Drawing("finish_case", template).to_klayout()
    cell.shapes(layout.layer(*template["layers"]["met1"])).insert(db.DBox(0.0, y0, 0.46, y1))
    return layout, cell


def test_finish_refuses_met1_in_a_band(template, tracks):
    bands = {track: (low, high) for track, _, low, high in tracks}
    for (track, y, low), _ in outer_edges(tracks):
        layout, cell = met1_cell(template, low - 0.29 + 0.005, low + 0.005)
        with pytest.raises(ValueError, match=rf"finish_case: met1 at .* lies in the band {low} to {bands[track][1]} um"
                                             rf" of kept met1 track {track} \(y = {y}\)"):
            finish.finish_cell(layout, cell, 1, {}, template)
        print(f"finish refuses met1 0.005 um inside the band of track {track}")


def test_finish_accepts_met1_at_the_band_edges(template, tracks):
    for (_, _, low), (_, _, high) in outer_edges(tracks):
        for y0, y1 in ((low - 0.29, low), (high, high + 0.29)):
            layout, cell = met1_cell(template, y0, y1)
            finish.finish_cell(layout, cell, 1, {}, template)
            assert not met1_in_bands(layout, cell, template, tracks)


# Every leaf cell of the library
@pytest.mark.parametrize("name", [name for name in makefile_cells() if name not in tiled_cells()])
def test_built_cell_keeps_the_tracks_clear(template, tracks, name):
    layout, cell = finished(GDS / f"{name}.gds", name)
    found = met1_in_bands(layout, cell, template, tracks)
    met1 = db.Region(cell.begin_shapes_rec(layout.find_layer(*template["layers"]["met1"]))).merged()
    print(f"{name}: {met1.count()} met1 polygons, met1 in the bands of {found or 'no kept track'}")
    assert not found


# Tiled cells: the kept tracks carry the tile's own nets and nothing else
@pytest.mark.parametrize("name", tiled_cells())
def test_tiled_cell_wires_only_its_nets_on_the_tracks(template, tracks, name):
    layout, cell = finished(GDS / f"{name}.gds", name)
    met1 = db.Region(cell.begin_shapes_rec(layout.find_layer(*template["layers"]["met1"]))).merged()
    width = cell.bbox().width()
    low = min(entry[2] for entry in tracks)
    high = max(entry[3] for entry in tracks)
    band = db.Region(db.Box(-width, um(low), 2 * width, um(high)))
    touching = met1.interacting(band)
    nets = [net["name"] for net in tile_description(name)["net"]]
    print(f"{name}: {touching.count()} met1 shapes reach the kept tracks, for the nets {', '.join(nets)}")
    assert touching.count() == len(nets)
