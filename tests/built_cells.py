# Finished layouts that `make cells` builds

import re
from pathlib import Path

import tomllib

import klayout.db as db

from sc12t.layout import record

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"
GDS = ROOT / "build" / "gds"


def makefile_cells():
    found = re.search(r"^CELLS\s*:=\s*(.+)$", MAKEFILE.read_text(), flags=re.M)
    assert found, "the Makefile sets no CELLS"
    return found[1].split()


def tiled_cells():
    found = re.search(r"^TILED\s*:=\s*(.+)$", MAKEFILE.read_text(), flags=re.M)
    assert found, "the Makefile sets no TILED"
    return found[1].split()


def tile_description(name):
    return tomllib.loads((ROOT / "cells" / f"{name}.toml").read_text())


def transistor_count(name):
    """The MOS devices of a cell's schematic; a tiled cell has those of its leaf cells."""
    if name in tiled_cells():
        return sum(transistor_count(leaf["cell"]) for leaf in tile_description(name)["leaf"])
    return len(record.transistors(name))


def finished(path, name):
    """The finished cell of a built GDS; a missing file or cell fails."""
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run `make cells` first")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise LookupError(f"{path} holds no cell {name}")
    return layout, cell
