"""Level shifter in two-row neighbourhoods"""

import sys
from pathlib import Path

import klayout.db as db

from edtrak import context, rows
from edtrak.rules import load
from edtrak.template import nm

ROOT = Path(__file__).resolve().parents[3]
CELL = "edtrak__lsbuf_lv2hv_1"
ROW_CELLS = ["edtrak__tap_1", "edtrak__inv_1", "edtrak__inv_2", "edtrak__inv_4", "edtrak__inv_8", "edtrak__buf_2",
             "edtrak__buf_4", "edtrak__nand2_1", "edtrak__nand2_2", "edtrak__a21oi_1", "edtrak__a21oi_2",
             "edtrak__tie_1", "edtrak__fill_1"]
FLIPS = ("R0", "MY", "MX", "R180")
GAP = 20000
UNTAPPED = ("LU.2", "LU.3", "nwell.4")
ROW_HEIGHT = nm(load().template.row_height)


def transform(flip, x, y, width, height):
    return {"R0": db.Trans(0, False, x, y), "MX": db.Trans(0, True, x, y + height),
            "MY": db.Trans(2, True, x + width, y), "R180": db.Trans(2, False, x + width, y + height)}[flip]


def row_flip(row, flipped):
    """Flip of a single-row cell in a row, counted from the shifter's lower row; odd rows are mirrored."""
    mirrored = row % 2 != 0
    return ("R180" if flipped else "MX") if mirrored else ("MY" if flipped else "R0")


def pairs(size):
    """Two level shifters side by side in every pair of flips."""
    width = size[CELL]
    for left in FLIPS:
        for right in FLIPS:
            yield f"pair {left} {right}", [(CELL, 0, 0, left), (CELL, width, 0, right)]


def neighbourhoods(size):
    """A level shifter with a row cell beside it in both rows and tiled in the rows below and above."""
    width, row = size[CELL], ROW_HEIGHT
    for flip in FLIPS:
        for name in ROW_CELLS:
            for flipped in (False, True):
                side = size[name]
                placed = [(CELL, side, 0, flip)]
                for index in (0, 1):
                    placed.append((name, 0, index * row, row_flip(index, flipped)))
                    placed.append((name, side + width, index * row, row_flip(index, flipped)))
                total = 2 * side + width
                for index in (-1, 2):
                    x = 0
                    gap = (total % side) // size["edtrak__fill_1"]
                    pieces = [name] * (total // side) + [piece for piece, _ in rows.fills(gap)]
                    for piece in pieces:
                        placed.append((piece, x, index * row, row_flip(index, flipped)))
                        x += size[piece]
                yield f"{name} {'flipped' if flipped else 'upright'} round shifter {flip}", placed


def assemble(contexts, size, out):
    layout = db.Layout()
    layout.dbu = 0.001
    names = sorted({name for _, placed in contexts for name, *_ in placed})
    masters = rows.load_masters(layout, names, ROOT / "build" / "gds")
    top = layout.create_cell("review_shifter")
    boxes = []
    column_width = max(max(x + size[name] for name, x, *_ in placed) for _, placed in contexts) + GAP
    for number, (label, placed) in enumerate(contexts):
        origin = ((number % 8) * column_width, (number // 8) * (6 * ROW_HEIGHT + GAP))
        for name, x, y, flip in placed:
            height = 2 * ROW_HEIGHT if name == CELL else ROW_HEIGHT
            trans = transform(flip, origin[0] + x, origin[1] + ROW_HEIGHT + y, size[name], height)
            top.insert(db.CellInstArray(masters[name].cell_index(), trans))
        right = max(x + size[name] for name, x, *_ in placed)
        boxes.append((number, db.DBox(origin[0] / 1000, origin[1] / 1000, (origin[0] + right) / 1000,
                                      (origin[1] + 5 * ROW_HEIGHT) / 1000)))
    out.mkdir(parents=True, exist_ok=True)
    gds = out / "contexts.gds"
    layout.write(str(gds))
    top.flatten(True)
    flat = out / "contexts_flat.gds"
    layout.write(str(flat))
    return gds, flat, context.drawn_extent(layout, top), boxes



def main(argv):
    which = argv[0] if argv else "pairs"
    out = ROOT / "build" / "review_shifter" / which
    size = rows.widths([CELL] + ROW_CELLS + ["edtrak__fill_2", "edtrak__fill_4", "edtrak__fill_8"],
                       ROOT / "build" / "views" / "lef")
    contexts = list(pairs(size) if which == "pairs" else neighbourhoods(size))
    print(f"{which}: {len(contexts)} contexts into {out}", flush=True)
    gds, flat, extent, boxes = assemble(contexts, size, out)

    # Run the kit deck on the flat copy and Magic on the flattened hierarchy
    print(f"{which}: kit deck", flush=True)
    kit = context.run_kit_deck(flat, "review_shifter", out)
    print(f"{which}: magic", flush=True)
    magic = context.run_magic(gds, "review_shifter", out, extent)
    for tool, errors in (("kit", kit), ("magic", magic)):
        owned = context.attribute(errors, boxes)
        print(f"{which}: {tool} {len(errors)} errors", flush=True)
        for index in sorted(owned, key=lambda value: -1 if value is None else value):
            label = "unplaced" if index is None else contexts[index][0]
            # Count the errors of a layout without taps apart, since no context here holds a tap in every row
            listed = [error for error in owned[index] if error[0] not in UNTAPPED]
            rules = sorted({rule for rule, *_ in listed})
            print(f"{which}: {tool} {label}: {len(owned[index]) - len(listed)} untapped, {len(listed)} other {rules}",
                  flush=True)
            for rule, x, y in listed[:6]:
                box = boxes[index][1] if index is not None else db.DBox()
                print(f"{which}:     {rule} at ({x - box.left:.3f}, {y - box.bottom:.3f}) in the context", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
