# Route repeat tests

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from built_cells import GDS, finished
from sc12t.layout import record

ROOT = Path(__file__).resolve().parents[1]
BUILT = re.compile(r"^(\w+): lclayout route, (\d+) routing iterations in [\d.]+ s of CPU, (\d+) sites", re.M)


def layers(path, name):
    """Each layer's merged region and labels of one cell, keyed by (layer, datatype)."""
    layout, cell = finished(path, name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        labels = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if not region.is_empty() or labels:
            found[(info.layer, info.datatype)] = (region, labels)
    return found


def differences(first, second):
    """Layers that are in one layout only, or whose XOR or labels are not empty."""
    found = []
    for key in sorted(set(first) | set(second)):
        if key not in first or key not in second:
            found.append(f"{key[0]}/{key[1]} in one layout only")
            continue
        (region_a, labels_a), (region_b, labels_b) = first[key], second[key]
        xor = region_a ^ region_b
        if not xor.is_empty():
            found.append(f"{key[0]}/{key[1]} differs over {xor.area() / 1e6:.4f} um2")
        if labels_a != labels_b:
            found.append(f"{key[0]}/{key[1]} labels differ")
    return found


@pytest.fixture(scope="module")
def second_build(tmp_path_factory):
    """xor2_1 and mux2_1 built again in a copy of the sources, in another folder."""
    copy = tmp_path_factory.mktemp("repeat")
    for path in subprocess.run(["git", "ls-files", "cells", "tech", "sc12t"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.split():
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, copy / path)
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    counts = {}
    for name in ("xor2_1", "mux2_1"):
        print(f"routing {name} again in {copy}")
        result = subprocess.run([sys.executable, "-m", "sc12t.layout.build", name, "--gds", f"gds/{name}.gds"],
                                cwd=copy, capture_output=True, text=True, env=environment)
        assert result.returncode == 0, result.stderr
        found = BUILT.search(result.stdout)
        assert found and found[1] == name, f"no route count in {result.stdout!r}"
        counts[name] = int(found[2])
    return copy, counts


@pytest.mark.parametrize("name", ["xor2_1", "mux2_1"])
def test_route_repeats_in_another_folder(second_build, name):
    copy, counts = second_build
    recorded = tomllib.loads((ROOT / record.RECORD).read_text())[name]["iterations"]
    found = differences(layers(GDS / f"{name}.gds", name), layers(copy / "gds" / f"{name}.gds", name))
    print(f"{name}: {counts[name]} routing iterations again, {recorded} recorded, layers that differ: {found or 'none'}")
    assert counts[name] == recorded
    assert not found


# The comparison itself
def box_layout(path, boxes, label=("A", 0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("small_1")
    index = layout.layer(67, 20)
    for box in boxes:
        cell.shapes(index).insert(db.Box(*box))
    cell.shapes(layout.layer(67, 5)).insert(db.Text(label[0], db.Trans(label[1], label[2])))
    layout.write(str(path))
    return layers(path, "small_1")


def test_equal_layouts_show_no_difference(tmp_path):
    first = box_layout(tmp_path / "a.gds", [(0, 0, 170, 500)])
    second = box_layout(tmp_path / "b.gds", [(0, 0, 170, 250), (0, 250, 170, 500)])
    assert differences(first, second) == []


@pytest.mark.parametrize("order", [1, -1])
def test_one_grid_step_is_a_difference(tmp_path, order):
    pair = [box_layout(tmp_path / "a.gds", [(0, 0, 170, 500)]), box_layout(tmp_path / "b.gds", [(0, 0, 170, 501)])][::order]
    assert differences(*pair) == ["67/20 differs over 0.0002 um2"]


def test_moved_label_is_a_difference(tmp_path):
    first = box_layout(tmp_path / "a.gds", [(0, 0, 170, 500)])
    second = box_layout(tmp_path / "b.gds", [(0, 0, 170, 500)], label=("A", 0, 340))
    assert differences(first, second) == ["67/5 labels differ"]


def test_layer_in_one_layout_only_is_a_difference(tmp_path):
    first = box_layout(tmp_path / "a.gds", [(0, 0, 170, 500)])
    second = dict(first)
    del second[(67, 20)]
    assert differences(first, second) == ["67/20 in one layout only"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="run `make cells` first"):
        layers(tmp_path / "none.gds", "xor2_1")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(RuntimeError):
        layers(tmp_path / "bad.gds", "xor2_1")
