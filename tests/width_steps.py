# Width step measurements for the tests of both layout routes

import klayout.db as db

from sc12t import template as row_template

RULES = row_template.load_rules()


def um(value):
    return round(value * 1000)


def step_faults(diff, poly):
    """The poly.7 and poly.4 faults as the kit's KLayout deck finds them."""
    gate = diff & poly
    source_drain = diff.enclosing_check(gate, um(RULES["poly.7"]), False, db.Metrics.Projection)
    field_poly = (poly - gate).separation_check(diff, um(RULES["poly.4"]), False, db.Metrics.Projection)
    return (source_drain.polygons().with_area(1, None, False).count(),
            field_poly.polygons().with_area(1, None, False).count())


def step_distances(diff, poly):
    """Diffusion past the wider gate and space from the step to the narrower gate's poly, in nm."""
    gates = sorted((diff & poly).each(), key=lambda gate: gate.bbox().left)
    wide, narrow = sorted(gates, key=lambda gate: gate.bbox().height(), reverse=True)
    low, high = sorted((gates[0].bbox().right, gates[1].bbox().left))
    steps = [edge for edge in diff.edges().each() if edge.dx() == 0 and low < edge.p1.x < high]
    assert len(steps) == 1
    step = steps[0].p1.x
    narrow_poly = next(shape.bbox() for shape in poly.each() if shape.bbox().overlaps(narrow.bbox()))
    if wide.bbox().left < narrow.bbox().left:
        return step - wide.bbox().right, narrow_poly.left - step
    return wide.bbox().left - step, step - narrow_poly.right


def assert_clean_step(diff, poly):
    """Assert one diffusion that keeps poly.7 past the wider gate and poly.4 to the narrower one."""
    past_wider, to_narrower = step_distances(diff, poly)
    assert diff.count() == 1
    assert past_wider >= um(RULES["poly.7"])
    assert to_narrower >= um(RULES["poly.4"])
    assert step_faults(diff, poly) == (0, 0)
    return past_wider, to_narrower
