# Poly contact band tests

import klayout.db as db
import pytest

from sc12t import template as row_template
from sc12t.layout import gdsgen

RULES = row_template.load_rules()


def um(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def template():
    return row_template.load()


# Band arithmetic
def test_band_holds_pin_rows_5_and_6(template):
    low, high = row_template.contact_band(template, RULES)
    print(f"contact band {low} to {high} um, pin rows {row_template.contact_rows(template, RULES)}")
    assert (um(low), um(high)) == (1825, 2210)
    assert row_template.contact_rows(template, RULES) == [5, 6]

    # licon.9 from psdm binds at the top, before licon.14 from p diffusion
    p_side = template["devices"]["pdiff_bottom"] - RULES["licon.14"] - RULES["licon.1"] / 2
    assert um(high) < um(p_side)


@pytest.mark.parametrize("psdm, rows", [(2.405, [5, 6]), (2.404, [5])])
def test_row_6_needs_psdm_at_2405(template, psdm, rows):
    moved = {section: dict(table) for section, table in template.items()}
    moved["implant"]["psdm_bottom"] = psdm
    assert row_template.contact_rows(moved, RULES) == rows


def test_empty_band_is_refused(template):
    moved = {section: dict(table) for section, table in template.items()}
    moved["implant"]["psdm_bottom"] = 2.01
    with pytest.raises(row_template.TemplateError, match="no poly contact fits between the n band and psdm"):
        row_template.contact_band(moved, RULES)


# gdstk helpers
def contact_case(template, x, y, diffusion=None, diffusion_after=False):
    """A poly contact with an optional diffusion box, drawn before or after it."""
    drawing = gdsgen.Drawing("band_case", template)
    if diffusion and not diffusion_after:
        drawing.rect("diff", *diffusion)
    drawing.poly_contact(x, y)
    if diffusion and diffusion_after:
        drawing.rect("diff", *diffusion)
    return drawing.to_klayout()


@pytest.mark.parametrize("y, passes", [(2.21, True), (2.215, False)])
def test_contact_just_past_psdm_is_refused(template, y, passes):
    if passes:
        contact_case(template, 0.69, y)
        return
    with pytest.raises(ValueError, match=r"poly contact at \(0.69, 2.215\) lies above y = 2.21, closer than licon.9"):
        contact_case(template, 0.69, y)


# A full-height n device ends at 1.55 um, so its contacts start at 1.825 um
@pytest.mark.parametrize("y, passes", [(1.825, True), (1.82, False)])
def test_contact_just_past_n_diffusion_is_refused(template, y, passes):
    nfet = (0.315, 0.35, 1.065, 1.55)
    if passes:
        contact_case(template, 0.69, y, nfet)
        return
    with pytest.raises(ValueError, match=r"poly contact at \(0.69, 1.82\) lies closer than licon.14"):
        contact_case(template, 0.69, y, nfet)


@pytest.mark.parametrize("gap, passes", [(0.19, True), (0.185, False)])
def test_contact_beside_diffusion_drawn_after_it(template, gap, passes):
    # Diffusion beside the contact in x, drawn after the contact, in the gap of the two bands
    left = 0.69 + gdsgen.LICON / 2 + gap
    beside = (left, 1.7, left + 0.5, 2.1)
    if passes:
        contact_case(template, 0.69, 1.87, beside, diffusion_after=True)
        return
    with pytest.raises(ValueError, match="licon.14"):
        contact_case(template, 0.69, 1.87, beside, diffusion_after=True)
