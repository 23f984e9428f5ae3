# lclayout placers and their bounds

from math import factorial, prod

from lclayout.data_types import ChannelType, Transistor
from lclayout.place import euler_placer, partition

# lclayout's flat placer scores every pair of an optimal n-row and an optimal p-row placement, at
# 14.6 us a pair in the review's trial, so its bound is about 2.5 CPU-minutes. The hierarchical
# placer scores every pair of orders of its n and p sub-cells, at 49 to 80 us a pair in scratch
# runs (dlxtp_1, 14,400 pairs in 0.7 s of CPU; dfxtp_1, 518,400 pairs in 41.5 s), so its bound is
# about 2.7 CPU-minutes.
FLAT_PAIRS_BOUND = 10_000_000
HIERARCHICAL_ORDERS_BOUND = 2_000_000

PLACERS = ("flat", "hierarchical")


def lclayout_rows(devices):
    """lclayout's transistors of each row, from {NAME: device} as record.transistors gives it."""
    rows = {"n": [], "p": []}
    for name, device in sorted(devices.items()):
        source, drain = sorted(device.ends) * (2 // len(device.ends))
        kind = ChannelType.NMOS if device.channel == "n" else ChannelType.PMOS
        rows[device.channel].append(Transistor(kind, source, device.gate, drain, name=name))
    return rows["n"], rows["p"]


def flat_pairs(devices):
    """How many pairs of row placements lclayout's flat placer scores."""
    counts = []
    for row in lclayout_rows(devices):
        graph = euler_placer._transistors2graph(row)
        counts.append(len(euler_placer._find_optimal_single_row_placements(graph)) if row else 1)
    return prod(counts)


def hierarchical_orders(devices):
    """How many pairs of sub-cell orders lclayout's hierarchical placer scores."""
    return prod(factorial(len(partition.partition(euler_placer._transistors2graph(row)))) for row in lclayout_rows(devices))


def skip_reason(placer, devices):
    """Why the placer is not run on these devices, or None where its count is within its bound."""
    if placer == "flat":
        count, bound, what = flat_pairs(devices), FLAT_PAIRS_BOUND, "pairs of row placements"
    elif placer == "hierarchical":
        count, bound, what = hierarchical_orders(devices), HIERARCHICAL_ORDERS_BOUND, "pairs of sub-cell orders"
    else:
        raise ValueError(f"no lclayout placer {placer!r}; the placers are {', '.join(PLACERS)}")
    if count > bound:
        return f"skipped: the {placer} placer would score {count:,} {what}, past its bound of {bound:,}"
    return None


def placement_sites(locations):
    """Sites of the finished cell for a placement's device locations, as lclayout_route draws it."""
    # lclayout's cell is one column wider than its placement (standalone.py, _05_draw_cell_template:
    # (num_unit_cells + 1) * unit_cell_width), and finishing adds half a site on each side
    return max(column for column, _ in locations.values()) + 3
