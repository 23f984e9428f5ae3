# Placer bound and attempt record tests

import json
from pathlib import Path

import pytest

from sc12t.layout import lclayout_route, placers, record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def latch():
    return record.transistors("dlxtp_1")


# Counts
def test_inverter_counts_by_hand():
    # One device a row, placed either way round: 2 x 2 row pairs, one sub-cell order a row
    devices = record.transistors("inv_1")
    assert placers.flat_pairs(devices) == 4
    assert placers.hierarchical_orders(devices) == 1


def test_latch_counts(latch):
    flat, orders = placers.flat_pairs(latch), placers.hierarchical_orders(latch)
    print(f"dlxtp_1: {flat:,} pairs of row placements, {orders:,} pairs of sub-cell orders")
    # Five sub-cells a row once the supplies are split: 5! orders of each row
    assert orders == 120 * 120
    assert flat == 96 * 96


@pytest.mark.parametrize("placer, count", [("flat", placers.flat_pairs), ("hierarchical", placers.hierarchical_orders)])
@pytest.mark.parametrize("past", [0, 1])
def test_placer_skipped_just_past_its_bound(latch, monkeypatch, placer, count, past):
    bound = count(latch) - past
    monkeypatch.setattr(placers, "FLAT_PAIRS_BOUND" if placer == "flat" else "HIERARCHICAL_ORDERS_BOUND", bound)
    reason = placers.skip_reason(placer, latch)
    if past:
        assert reason.startswith(f"skipped: the {placer} placer would score {count(latch):,}")
        assert f"past its bound of {bound:,}" in reason
    else:
        assert reason is None


def test_unknown_placer_fails(latch):
    with pytest.raises(ValueError, match="no lclayout placer 'smt'"):
        placers.skip_reason("smt", latch)


def test_device_neither_nfet_nor_pfet_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "odd_1.cdl").write_text(
        ".SUBCKT odd_1 A VGND VNB VPB VPWR Y\nM1 Y A VGND VNB nokit_fet w=0.42 l=0.15\n.ENDS\n"
    )
    with pytest.raises(record.RecordError, match="neither an nfet nor a pfet"):
        record.transistors("odd_1", tmp_path)


# Widths of placements
@pytest.mark.parametrize("name", ["inv_1", "dlxtp_1"])
def test_placement_width_matches_the_routed_cell(name):
    locations = json.loads((ROOT / "cells" / "placement" / f"{name}.json").read_text())["transistor_locations"]
    assert placers.placement_sites(locations) == record.load()[name]["sites"]


def test_unreadable_placement_has_no_width(tmp_path):
    path = tmp_path / "placement.json"
    assert record.stored_sites(path) is None
    path.write_text('{"transistor_locations": {"A": [0,')
    assert record.stored_sites(path) is None


# Plan of attempts
def test_stored_placement_leaves_out_the_hierarchical_placer(latch):
    tries, skipped = record.plan("dlxtp_1", latch, Path("stored.json"))
    assert [label for _, label, _ in tries] == ["stored", "flat"]
    assert [result["placement"] for result in skipped] == ["hierarchical"]
    assert "no stored placement" in skipped[0]["message"]


def test_no_stored_placement_runs_both_placers(latch):
    tries, skipped = record.plan("dlxtp_1", latch, None)
    assert [(label, placer) for _, label, placer in tries] == [("flat", "flat"), ("hierarchical", "hierarchical")]
    assert skipped == []


def test_flat_placer_past_its_bound_is_recorded_as_skipped(latch, monkeypatch):
    monkeypatch.setattr(placers, "FLAT_PAIRS_BOUND", 1)
    tries, skipped = record.plan("dlxtp_1", latch, Path("stored.json"))
    assert [label for _, label, _ in tries] == ["stored"]
    assert [result["placement"] for result in skipped] == ["flat", "hierarchical"]
    assert all(result["skipped"] and not result["routed"] for result in skipped)


# Iterations of a failed route
def test_iterations_of_a_failed_route_come_from_its_log():
    log = "\n".join(f"2026-12-20 00:00:0{n}       pathfinder     INFO: Routing iteration {n}" for n in range(3))
    assert lclayout_route.iterations_run(log) == 3


@pytest.mark.parametrize("log", ["", "2026-12-20 00:00:00       pathfinder     INFO: Routing iteration x"])
def test_log_without_iterations_gives_none(log):
    assert lclayout_route.iterations_run(log) is None


def test_failed_attempt_keeps_its_width_and_iterations(tmp_path, monkeypatch):
    (tmp_path / "build" / "routes").mkdir(parents=True)

    def fail(name, template, placement, work_dir, record, placer):
        Path(placement).write_text((ROOT / "cells" / "placement" / "dlxtp_1.json").read_text())
        raise lclayout_route.LclayoutError("no route", fault="graphrouter", seconds=2.0, iterations=1000)

    monkeypatch.setattr(lclayout_route, "route", fail)
    result = record.attempt("dlxtp_1", {}, None, "flat", "flat", tmp_path)
    assert not result["routed"] and result["iterations"] == 1000 and result["sites"] == 13


def test_hierarchical_placer_routes_the_inverter(tmp_path):
    placement = tmp_path / "placement.json"
    record_of_run = {}
    _, _, sites, _ = lclayout_route.route("inv_1", placement=placement, work_dir=tmp_path, record=record_of_run,
                                          placer="hierarchical")
    assert sites == 3 and record_of_run["iterations"] == 1
    assert json.loads(placement.read_text())["transistor_locations"] == {"PULL_DOWN": [0, 0], "PULL_UP": [0, 1]}
