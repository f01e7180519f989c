"""Level shifter drive variants"""

import dataclasses
import sys
import traceback
from pathlib import Path

import klayout.db as db

from edtrak import build, context, drives

ROOT = Path(__file__).resolve().parents[3]
CELL = "edtrak__lsbuf_lv2hv_1"
VARIANTS = {
    "shipped": {},
    "pull_wn_1.0": {"pull_wn": 1.0},
    "pull_wn_2.0": {"pull_wn": 2.0},
    "latch_stack_1": {"latch_stack": 1},
    "latch_stack_3": {"latch_stack": 3},
    "first_2.0": {"first": 2.0},
    "drive_2": {"drive": 2},
}


def main(argv):
    out = Path(argv[0]) if argv else ROOT / "build" / "review_shifter" / "variants"
    chosen = argv[1:] or list(VARIANTS)
    table = drives.load()
    for name in chosen:
        folder = out / name
        print(f"{name}: building into {folder}", flush=True)
        entry = dataclasses.replace(table[CELL], **VARIANTS[name])

        # Build the variant alone, with its own work folder
        try:
            build.build([CELL], out=folder / "views", reports=folder / "reports", gds=folder / "gds",
                        work=folder / "work", drives={CELL: entry})
        except Exception as error:
            print(f"{name}: build refused or failed: {type(error).__name__}: {error}", flush=True)
            traceback.print_exc(limit=2)
            continue
        gds = folder / "gds" / f"{CELL}.gds"
        if not gds.is_file():
            print(f"{name}: no GDS written", flush=True)
            continue

        # Check the GDS with the kit deck and Magic's full rules
        (folder / "kit").mkdir(parents=True, exist_ok=True)
        (folder / "magic").mkdir(parents=True, exist_ok=True)
        kit = context.run_kit_deck(gds, CELL, folder / "kit")
        layout = db.Layout()
        layout.read(str(gds))
        extent = context.drawn_extent(layout, layout.cell(CELL))
        magic = context.run_magic(gds, CELL, folder / "magic", extent)
        print(f"{name}: kit deck {len(kit)} errors {sorted({rule for rule, *_ in kit})}", flush=True)
        print(f"{name}: magic {len(magic)} errors {sorted({rule for rule, *_ in magic})}", flush=True)
        for rule, x, y in kit + magic:
            print(f"{name}:   {rule} at ({x:.3f}, {y:.3f})", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
