# Finished layouts that `make cells` builds

import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"
GDS = ROOT / "build" / "gds"


def makefile_cells():
    found = re.search(r"^CELLS\s*:=\s*(.+)$", MAKEFILE.read_text(), flags=re.M)
    assert found, "the Makefile sets no CELLS"
    return found[1].split()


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
