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


def load_masters(layout, names, gds_folder):
    """Copy each cell from its own GDS into the layout; returns {name: cell}."""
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
    return masters


def place(parent, masters, size, rows, height, origin=(0, 0), first_mirrored=False):
    """Instance rows of cells in the parent from the origin up; returns [(row, name, transform)]."""
    placed = []
    left, bottom = origin
    for index, row in enumerate(rows):
        x = left
        mirrored = (index % 2 == 1) != first_mirrored
        for name, flipped in row:
            width = size[name]
            if mirrored:
                y, mirror_x = bottom + (index + 1) * height, True
            else:
                y, mirror_x = bottom + index * height, False
            if flipped:
                transform = db.Trans(2, not mirror_x, x + width, y)
            else:
                transform = db.Trans(0, mirror_x, x, y)
            parent.insert(db.CellInstArray(masters[name].cell_index(), transform))
            placed.append((index, name, transform))
            x += width
    return placed


def assemble(rows, gds_folder, lef_folder, out, top="rows"):
    """Write rows of cells to one GDS, every other row mirrored about its shared rail."""
    rules = load()
    height = nm(rules.template.row_height)
    names = sorted({name for row in rows for name, _ in row})
    size = widths(names, lef_folder)
    layout = db.Layout()
    layout.dbu = 0.001
    masters = load_masters(layout, names, gds_folder)
    parent = layout.create_cell(top)

    # Place each row, mirrored rows share the rail above or below
    place(parent, masters, size, rows, height)
    layout.write(str(out))
    return Path(out)
