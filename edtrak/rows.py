"""Rows of cells assembled from their GDS"""

import re
from pathlib import Path

import klayout.db as db

from .rules import load
from .template import nm

# Standard contexts: taps in mirrored rows at every offset of 0 to 6 sites, a
# tap on each side of fill_1, and logic cells at both ends of a row
SEQUENCE = [("edtrak__inv_1", False), ("edtrak__tap_1", False), ("edtrak__fill_1", False),
            ("edtrak__tap_1", False), ("edtrak__inv_1", False), ("edtrak__tie_1", False),
            ("edtrak__fill_2", False), ("edtrak__tap_1", False), ("edtrak__inv_1", True),
            ("edtrak__fill_4", False), ("edtrak__tie_1", True), ("edtrak__fill_8", False),
            ("edtrak__tap_1", False), ("edtrak__tie_1", False)]
SHIFTS = [0, 0, 1, 3, 6, 10, 15, 21]

# Rows that end in a tap at each end, each drawn twice so that it stands both upright and mirrored
TAP_ENDS = [[("edtrak__tap_1", False), ("edtrak__inv_1", False), ("edtrak__fill_1", False), ("edtrak__tap_1", False)],
            [("edtrak__tap_1", True), ("edtrak__tie_1", False), ("edtrak__fill_2", False), ("edtrak__tap_1", True)]]


class RowsError(Exception):
    """A cell's GDS or LEF is missing or unreadable."""


def widths(names, lef_folder):
    """Cell widths in nm from each LEF's SIZE."""
    found = {}
    for name in names:
        path = Path(lef_folder) / f"{name}.lef"
        try:
            match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY", path.read_text(), re.M)
        except OSError:
            raise RowsError(f"no LEF {path}") from None
        if not match:
            raise RowsError(f"{path}: no SIZE line")
        found[name] = nm(float(match.group(1)))
    return found


def fills(sites):
    """Fill cells that make up a gap of so many sites, largest first."""
    pieces = []
    for size in (8, 4, 2, 1):
        while sites >= size:
            pieces.append((f"edtrak__fill_{size}", False))
            sites -= size
    return pieces


def standard_rows():
    return [fills(shift) + SEQUENCE for shift in SHIFTS] + [row for row in TAP_ENDS for _ in range(2)]


def assemble(rows, gds_folder, lef_folder, out, top="rows"):
    """Write rows of cells to one GDS, every other row mirrored about its shared rail."""
    rules = load()
    height = nm(rules.template.row_height)
    names = sorted({name for row in rows for name, _ in row})
    size = widths(names, lef_folder)
    layout = db.Layout()
    layout.dbu = 0.001
    masters = {}
    for name in names:
        path = Path(gds_folder) / f"{name}.gds"
        if not path.is_file():
            raise RowsError(f"no GDS {path}")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(name)
        if cell is None:
            raise RowsError(f"{path} has no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        masters[name] = target
    parent = layout.create_cell(top)

    # Place each row, mirrored rows share the rail above or below
    for index, row in enumerate(rows):
        x = 0
        mirrored = index % 2 == 1
        for name, flipped in row:
            width = size[name]
            if mirrored:
                y, mirror_x = (index + 1) * height, True
            else:
                y, mirror_x = index * height, False
            if flipped:
                transform = db.Trans(2, not mirror_x, x + width, y)
            else:
                transform = db.Trans(0, mirror_x, x, y)
            parent.insert(db.CellInstArray(masters[name].cell_index(), transform))
            x += width
    layout.write(str(out))
    return Path(out)
