"""Periphery rules the kit deck leaves out"""

import argparse
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import rows
from .drives import load as load_drives
from .rules import load

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_name("periphery.drc")
RULES = ("hvntm.3", "hvntm.5", "hvntm.6a", "hvntm.10", "psd.5a", "nsd.5a", "implant")


class PeripheryError(Exception):
    """The deck could not run, or its report could not be read."""


def read_report(path):
    """{rule: [(text, place)]} from a KLayout report; every category of the deck must be there."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise PeripheryError(f"cannot read the report {path} ({error})") from None
    root = tree.getroot()
    categories = {category.findtext("name"): category.findtext("description") or ""
                  for category in root.iter("category")}
    missing = [rule for rule in RULES if rule not in categories]
    if missing:
        raise PeripheryError(f"{path} lacks the rules {', '.join(missing)}")
    found = {rule: [] for rule in RULES}
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in found:
            raise PeripheryError(f"{path}: an item under an unknown rule {rule!r}")
        value = item.find("values/value")
        found[rule].append(value.text if value is not None else "")
    return found


def check(gds, top, folder):
    """Run the deck on one GDS; returns {rule: [places]}."""
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise PeripheryError(f"no GDS {gds}")
    if shutil.which("klayout") is None:
        raise PeripheryError("klayout is not on PATH")
    rules = load()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds.resolve()}", "-rd", f"top={top}",
               "-rd", f"report={report.resolve()}",
               "-rd", f"hvntm_space={rules.tap.hvntm_clearance}",
               "-rd", f"implant_enclosure={rules.rule('psd.5a')}"]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PeripheryError(f"the deck failed on {gds} (exit {done.returncode}); see {folder / top}.log")
    return read_report(report)


def run(root=ROOT, out=None, folder=None, names=None):
    """Check each cell (default: every cell of the drive table) alone and in the standard rows; returns
    [(case, rule, count)]."""
    root = Path(root)
    views = Path(out or root / "build" / "views")
    folder = Path(folder or root / "build" / "periphery")
    gds_folder = root / "build" / "gds"
    table = load_drives(root / "cells" / "drives.toml")
    unknown = [name for name in names or () if name not in table]
    if unknown:
        raise PeripheryError(f"not in the drive table: {', '.join(unknown)}")
    counts = []
    for name in names or table:
        found = check(gds_folder / f"{name}.gds", name, folder)
        counts += [(name, rule, len(places)) for rule, places in found.items()]
    array = rows.assemble(rows.standard_rows(), gds_folder, views / "lef", folder / "rows.gds")
    found = check(array, "rows", folder)
    counts += [("rows", rule, len(places)) for rule, places in found.items()]
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.periphery", description="Check the periphery rules that the kit deck leaves out.")
    parser.add_argument("names", nargs="*", metavar="CELL", help="cells to check alone (default: every cell)")
    parser.add_argument("--out", type=Path, help="views folder (default: build/views)")
    parser.add_argument("--work", type=Path, help="run folder (default: build/periphery)")
    arguments = parser.parse_args(argv)
    try:
        counts = run(out=arguments.out, folder=arguments.work, names=arguments.names)
    except (PeripheryError, rows.RowsError, OSError) as error:
        print(f"edtrak.periphery: {error}", file=sys.stderr)
        return 1
    for case, rule, count in counts:
        if count:
            print(f"{case}: {count} of {rule}")
    errors = sum(count for _, _, count in counts)
    print(f"periphery: {len({case for case, _, _ in counts})} cases, {errors} errors")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
