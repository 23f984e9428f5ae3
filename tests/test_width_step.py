# Width step tests, gdstk route

import klayout.db as db
import pytest

from sc12t import template as row_template
from sc12t.layout import gdsgen
from width_steps import assert_clean_step, step_faults

RULES = row_template.load_rules()
ORDERS = {"wide left": (0.64, 0.42), "wide right": (0.42, 0.64)}


def um(value):
    return round(value * 1000)


def drawn_strip(kind, widths, apart):
    """Two gates of these widths, apart pin columns apart, with a contact column between and at both ends."""
    drawing = gdsgen.Drawing("step_case", row_template.load())
    gates = [gdsgen.Gate(1, widths[0], "MA"), gdsgen.Gate(1 + apart, widths[1], "MB")]
    strip = drawing.strip(kind, gates, [0.5, 1 + apart / 2, 1.5 + apart])
    layout, cell = drawing.to_klayout()
    template = row_template.load()

    def region(name):
        return db.Region(cell.shapes(layout.find_layer(*template["layers"][name]))).merged()

    return strip, region("diff"), region("poly"), region("licon")


# Refused one column apart
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("order", ORDERS)
def test_step_one_column_apart_is_refused(kind, order):
    with pytest.raises(ValueError) as refusal:
        drawn_strip(kind, ORDERS[order], apart=1)
    message = str(refusal.value)
    print(f"{kind} strip, {order}: {message}")
    for word in ("poly.7", "poly.4", "gate MA", "gate MB"):
        assert word in message


# Drawn two columns apart
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("order", ORDERS)
def test_step_two_columns_apart_keeps_poly7_and_poly4(kind, order):
    strip, diff, poly, _ = drawn_strip(kind, ORDERS[order], apart=2)
    past_wider, to_narrower = assert_clean_step(diff, poly)
    print(f"{kind} strip, {order}: {past_wider} nm of diffusion past the wider gate,"
          f" {to_narrower} nm from the step to the narrower gate's poly")


@pytest.mark.parametrize("order", ORDERS)
def test_step_contacts_keep_their_enclosure(order):
    strip, diff, poly, licon = drawn_strip("n", ORDERS[order], apart=2)
    gate = diff & poly
    assert licon.count() == sum(len(centres) for centres in strip.contacts.values())
    assert (licon - diff).is_empty()
    assert diff.enclosing_check(licon, um(RULES["licon.5a"])).is_empty()
    assert licon.separation_check(gate, um(RULES["licon.11"])).is_empty()

    # Keep the wider diffusion under the contacts between the gates
    grid = row_template.load()["pins"]
    middle = strip.contacts[gdsgen.snap(grid["x_offset"] + 2 * grid["x_pitch"])]
    assert len(middle) == 2


def test_equal_widths_share_one_column():
    strip, diff, poly, _ = drawn_strip("n", (0.64, 0.64), apart=1)
    assert diff.count() == 1 and diff.is_box()
    assert step_faults(diff, poly) == (0, 0)


@pytest.mark.parametrize("gates, contacts, words", [
    ([gdsgen.Gate(1, 0.64), gdsgen.Gate(1, 0.42)], [0.5, 1.5], "share a column"),
    ([gdsgen.Gate(1, 0.64)], [1.5], "end in a contact column"),
    ([gdsgen.Gate(1, 0.64)], [0.5, 1.25], "neither a pin column"),
    ([gdsgen.Gate(1, 0.64)], [0, 0.5, 1.5], "licon.2"),
    ([gdsgen.Gate(1, 0.64)], [0, 1], "licon.11"),
    ([gdsgen.Gate(1, 0.40)], [0.5, 1.5], "difftap.2"),
    ([gdsgen.Gate(1.5, 0.64)], [0.5, 2.5], "not on a pin column"),
])
def test_strip_refuses_what_the_kit_forbids(gates, contacts, words):
    with pytest.raises(ValueError, match=words):
        gdsgen.Drawing("step_case", row_template.load()).strip("n", gates, contacts)
