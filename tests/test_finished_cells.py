# Finished cell rule tests
# These rules are missed by signoff's drc (the tool: row of signoff/pending), so they are checked
# here on every layout that `make cells` builds.

import klayout.db as db
import pytest

from built_cells import GDS, finished, makefile_cells, transistor_count
from sc12t import template as row_template
from sc12t.layout import gdsgen, record

RULES = row_template.load_rules()
TEMPLATE = row_template.load()


def um(value):
    return round(value * 1000)


def regions(layout, cell):
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*TEMPLATE["layers"][name])))
    return region


def poly_contact_faults(layout, cell):
    """Poly contacts within licon.9 of psdm, and within licon.14 of diffusion."""
    region = regions(layout, cell)
    contacts = region("licon").interacting(region("poly"))
    near_psdm = contacts.sized(um(RULES["licon.9"]) - 1).interacting(region("psdm"))
    near_diff = contacts.separation_check(region("diff"), um(RULES["licon.14"]))
    return contacts, near_psdm, near_diff


def npc_faults(layout, cell):
    """Poly contacts that npc does not enclose by licon.15."""
    region = regions(layout, cell)
    contacts = region("licon").interacting(region("poly"))
    return contacts.sized(um(RULES["licon.15"])) - region("npc")


def implant_faults(layout, cell):
    """Diffusion and taps that their implant does not enclose by nsd.5a."""
    region = regions(layout, cell)
    nwell, enclosure = region("nwell"), um(RULES["nsd.5a"])
    wanted = (
        ("psdm", region("diff").inside(nwell)), ("nsdm", region("diff").outside(nwell)),
        ("nsdm", region("tap").inside(nwell)), ("psdm", region("tap").outside(nwell)),
    )
    return {implant: (shapes.sized(enclosure) - region(implant)).count() for implant, shapes in wanted if not shapes.is_empty()}


@pytest.fixture(scope="module", params=makefile_cells())
def cell(request):
    name = request.param
    layout, top = finished(GDS / f"{name}.gds", name)
    return name, layout, top


def test_poly_contacts_keep_to_the_band(cell):
    name, layout, top = cell
    contacts, near_psdm, near_diff = poly_contact_faults(layout, top)
    centres = sorted({contact.bbox().center().y / 1000 for contact in contacts.each()})
    print(f"{name}: {contacts.count()} poly contacts, centres at y = {centres}")

    # A cell with transistors has contacts to judge, so the test can't pass on an empty layout
    assert (contacts.count() > 0) == bool(transistor_count(name))
    assert near_psdm.is_empty(), f"{name}: poly contacts within licon.9 of psdm at {near_psdm.bbox()}"
    assert near_diff.is_empty(), f"{name}: poly contacts within licon.14 of diffusion"


def test_npc_encloses_every_poly_contact(cell):
    name, layout, top = cell
    faults = npc_faults(layout, top)
    print(f"{name}: npc over every poly contact by {RULES['licon.15']} um")
    assert faults.is_empty(), f"{name}: npc short of licon.15 at {faults.bbox()}"


def test_implants_enclose_diffusion_and_taps(cell):
    name, layout, top = cell
    faults = implant_faults(layout, top)
    print(f"{name}: implant enclosure faults {faults}")
    assert faults or not transistor_count(name), f"{name}: no diffusion to judge"
    assert not any(faults.values())
    region = regions(layout, top)
    assert (region("nsdm") & region("psdm")).is_empty()


# The checks themselves
def test_missing_or_wrong_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="run `make cells` first"):
        finished(tmp_path / "absent.gds", "absent")
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(LookupError, match="holds no cell inv_1"):
        finished(tmp_path / "other.gds", "inv_1")
    (tmp_path / "garbled.gds").write_text("not a stream")
    with pytest.raises(RuntimeError):
        finished(tmp_path / "garbled.gds", "inv_1")


def contact_case(y, npc_enclosure=RULES["licon.15"], psdm_bottom=TEMPLATE["implant"]["psdm_bottom"]):
    """A poly contact at (0.69, y) over a full-height n device, with npc, nsdm and psdm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("check_case")
    layers = TEMPLATE["layers"]
    half = um(gdsgen.LICON) // 2
    x, y = um(0.69), um(y)

    def add(name, *box):
        top.shapes(layout.layer(*layers[name])).insert(db.Box(*box))

    add("licon", x - half, y - half, x + half, y + half)
    add("poly", x - 135, y - 165, x + 135, y + 165)
    grow = half + um(npc_enclosure)
    add("npc", x - grow, y - grow, x + grow, y + grow)
    add("diff", um(0.315), um(0.35), um(1.065), um(1.55))
    add("diff", um(0.315), um(2.53), um(1.065), um(3.73))
    add("nwell", 0, um(2.0), um(1.38), um(4.27))
    add("nsdm", 0, um(-0.19), um(1.38), um(1.80))
    add("psdm", 0, um(psdm_bottom), um(1.38), um(4.27))
    return layout, top


@pytest.mark.parametrize("y, faults", [(2.21, (0, 0)), (2.215, (1, 0)), (1.825, (0, 0)), (1.82, (0, 1))])
def test_contact_just_past_each_limit_is_found(y, faults):
    _, near_psdm, near_diff = poly_contact_faults(*contact_case(y))
    assert (near_psdm.count(), min(near_diff.count(), 1)) == faults


@pytest.mark.parametrize("enclosure, clean", [(0.10, True), (0.095, False)])
def test_npc_just_short_of_licon15_is_found(enclosure, clean):
    assert npc_faults(*contact_case(2.0, npc_enclosure=enclosure)).is_empty() == clean


@pytest.mark.parametrize("psdm, clean", [(2.405, True), (2.41, False)])
def test_psdm_just_short_of_psd5a_is_found(psdm, clean):
    faults = implant_faults(*contact_case(2.0, psdm_bottom=psdm))
    assert (faults["psdm"] == 0) == clean and faults["nsdm"] == 0
