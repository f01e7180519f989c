"""Library build"""

import argparse
import hashlib
import os
import pickle
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db
import z3

from . import drives as drive_table
from . import logic, magic, router, schematic, special
from .layout import LayoutError, write_mag
from .place import PlaceError, parse_cdl
from .router import RouteMiss
from .rules import RuleError, load
from .template import nm

FAULTS = (RuleError, PlaceError, LayoutError, RouteMiss, schematic.SchematicError, magic.MagicError,
          drive_table.DriveError)

ROOT = Path(__file__).resolve().parent.parent


class BuildError(Exception):
    """A step of the build failed; nothing further is written for that cell."""


def site_lef(rules):
    """The SITE of the template."""
    template = rules.template
    return "\n".join([
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        f"SITE {template.site}",
        "  CLASS CORE ;",
        f"  SYMMETRY {template.symmetry} ;",
        f"  SIZE {template.site_width:.3f} BY {template.row_height:.3f} ;",
        f"END {template.site}",
        "END LIBRARY",
        ""])


def abstracts(names, mag_folder, lef_folder, gds_folder, work):
    """Write each cell's LEF and GDS in one Magic session."""
    lef_folder.mkdir(parents=True, exist_ok=True)
    gds_folder.mkdir(parents=True, exist_ok=True)
    lines = [f"addpath {mag_folder.resolve()}"]
    for name in names:
        (lef_folder / f"{name}.lef").unlink(missing_ok=True)
        lines += [f"load {name} -silent", f"lef write {(lef_folder / name).resolve()}.lef",
                  f"gds write {(gds_folder / name).resolve()}.gds"]
    magic.run("\n".join(lines), work, "abstracts")
    for name in names:
        if not (lef_folder / f"{name}.lef").is_file() or not (gds_folder / f"{name}.gds").is_file():
            raise BuildError(f"magic wrote no LEF or GDS for {name}; see {work}/abstracts.out")


def check_lef(rules, path, rows=1):
    """The LEF must stand on the template's site, rows row heights high, a whole number of sites wide."""
    text = path.read_text()
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", text, re.M)
    if not size or not site:
        raise BuildError(f"{path}: no SIZE or SITE line")
    width, height = nm(float(size.group(1))), nm(float(size.group(2)))
    if site.group(1) != rules.template.site or height != rows * nm(rules.template.row_height) \
            or width % nm(rules.template.site_width):
        raise BuildError(f"{path}: SIZE {size.group(1)} BY {size.group(2)} on {site.group(1)} is off the template")


def router_table(results, kit_sites=None):
    """The router's list of cells, closed and missed, with the routes and resource count of each cell and the count
    left at each level of the order. A level marked with an asterisk spent its own count before it was proven
    least."""
    kit_sites = kit_sites or {}
    rows = ["| cell | result | placement | sites | kit sites | output diffusion (um2) | connections | candidates "
            "| pruned pairs | variables | clauses | routes | resource count | " + " | ".join(router.LEVELS)
            + " | licons: least, total, most | least hit points | reason |",
            "|---" * (16 + len(router.LEVELS)) + "|"]
    for result in results:
        levels = [f"{result.levels[name]}{'*' if name in result.unproven else ''}" if name in result.levels else "-"
                  for name in router.LEVELS]
        licons = "-"
        if result.licons:
            counts = list(result.licons.values())
            licons = f"{min(total for total, _ in counts)}, {sum(total for total, _ in counts)}, " \
                     f"{sum(most for _, most in counts)}"
        hits = str(min(result.hit_points.values())) if result.hit_points else "-"
        rows.append(f"| {result.name} | {'closed' if result.closed else 'missed'} | {result.variant or '-'} "
                    f"| {result.sites or '-'} | {kit_sites.get(result.name) or '-'} "
                    f"| {f'{result.output_area:.4f}' if result.output_area else '-'} | {result.connections} "
                    f"| {result.candidates} | {result.pruned} "
                    f"| {result.variables} | {result.clauses} | {result.routes} | {result.total_rlimit} "
                    f"| {' | '.join(levels)} | {licons} "
                    f"| {hits} | {result.reason or '-'} |")
    return "\n".join(rows)


def terminal_table(results):
    """Licons on each diffusion terminal of every closed cell, against the most its finger holds."""
    rows = ["| cell | net | strip | x (um) | licons | most |", "|---|---|---|---|---|---|"]
    for result in results:
        for (net, kind, x), (total, most) in sorted(result.licons.items(), key=lambda item: (item[0][2], item[0][1])):
            rows.append(f"| {result.name} | {net} | {kind} | {x / 1000:.2f} | {total} | {most} |")
    return "\n".join(rows)


def write_report(rules, results, path, kit_sites=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = ["# Router list", "",
            "This file is generated by `edtrak build` (edtrak/build.py), which routes each logic cell with the "
            f"Boolean router at seed {rules.router.seed} and {rules.router.candidates} candidates a connection. "
            f"Every route of a cell, each placement tried and each route again without a notch, spends from one "
            f"resource count of {rules.router.rlimit}, and the list gives the routes and the count that they spent "
            "together. The other columns are those of the last route. A missed cell has no layout. The kit sites "
            "are the width of the kit's thick-oxide cell of the same name, where the specification gives one. The "
            "output diffusion is the area of the output's n and p diffusion, each contacted column out to its "
            "gates' edges or the strip's end, which the placer keeps least among the orders of most shared gates.",
            "",
            "Each level of the order is the count left once it was minimised with the earlier levels held: "
            "diffusion terminals with a single licon where two fit, split gates contacted more than one row past "
            "their nearest legal row, gate contacts more than one row from the middle of the n to p gap, rail "
            "hook-ups longer than their shortest candidate, and the licons missing from every terminal against the "
            f"most that its finger holds under licon.2. Each level may spend {rules.router.level_rlimit} of the "
            "count in one route, and a level marked * spent it before its count was proven least, so it keeps the "
            "least found.",
            "",
            router_table(results, kit_sites), "",
            "## Licons per diffusion terminal", "",
            terminal_table(results), ""]
    path.write_text("\n".join(text))


# Modules that a routed layout depends on
ROUTING = ("build", "layout", "logic", "magic", "place", "router", "rules", "shifter", "template")


def route_digest(name, cdl, table_path=None):
    """What a cell's routing depends on: its netlist, the rule table and the modules that route and draw it."""
    hashed = hashlib.sha256(name.encode())
    hashed.update(f"{z3.get_version_string()} {klayout.db.__version__} {sys.version}".encode())
    package = Path(__file__).resolve().parent
    sources = [Path(cdl), Path(table_path or package / "rules.toml")] + [package / f"{module}.py" for module in ROUTING]
    for path in sources:
        hashed.update(hashlib.sha256(path.read_bytes()).digest())
    return hashed.hexdigest()


def kept_route(folder, name, digest):
    """The layout and result of the last routing of a cell whose inputs are unchanged, or None."""
    # Read the digest before the layout, so that a pickle of classes that have since changed is never loaded
    try:
        key, payload = (Path(folder) / f"{name}.pickle").read_bytes().split(b"\n", 1)
        if key.decode() != digest:
            return None
        layout, result = pickle.loads(payload)
    except Exception:
        return None
    return layout, result


def keep_route(folder, name, digest, layout, result):
    """Write a routing under its digest through a temporary file, so that a cut-off write is never read."""
    path = Path(folder) / f"{name}.pickle"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_bytes(digest.encode() + b"\n" + pickle.dumps((layout, result)))
    os.replace(temporary, path)


def _route(table_path, name, cdl):
    """Place and route one logic cell in a worker process; returns the layout, the result and the time. A cell
    that cannot be placed is a miss with the placer's reason, so that the other cells are still written."""
    start = time.monotonic()
    try:
        layout, result = logic.generate(load(table_path), name, cdl)
    except PlaceError as error:
        layout, result = None, router.Result(name, False, reason=str(error))
    return layout, result, time.monotonic() - start


def build(names=None, out=None, reports=None, root=ROOT, table_path=None, gds=None, work=None, drives=None):
    """Build cells from source into out, with Magic's runs and the kept routes in work (default: build/work);
    returns the router results. A drive table given as drives stands in for the one under root."""
    root = Path(root)
    out = Path(out or root / "build" / "views")
    gds = Path(gds or root / "build" / "gds")
    rules = load(table_path)
    table = drives if drives is not None else drive_table.load(root / "cells" / "drives.toml")
    names = names or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise BuildError(f"not in the drive table: {', '.join(unknown)}")
    work = Path(work or root / "build" / "work")
    results, built, failed = [], [], []

    # Draw each schematic and netlist it, refusing a level shifter that the two-row placer cannot place
    netlists = {}
    for name in names:
        if table[name].function == "lsbuf":
            drive_table.placeable(rules, table[name])
        schematic.write(name, root, rules, table, out=out)
        netlists[name] = schematic.netlist(name, root, out=out)

    # Take a cell whose netlist, rules and code are unchanged from the last routing
    logic_cells = [name for name in names if table[name].function not in ("tap", "fill")]
    routed, digests, kept = {}, {}, work / "routes"
    for name in list(logic_cells):
        digests[name] = route_digest(name, netlists[name], table_path)
        found = kept_route(kept, name, digests[name])
        if found is not None:
            routed[name] = (*found, 0.0)
            print(f"{name}: kept from the last routing in {kept}", flush=True)
    logic_cells = [name for name in logic_cells if name not in routed]

    # Route the other logic cells in parallel, one process a cell
    if logic_cells:
        workers = min(len(logic_cells), len(os.sched_getaffinity(0)))
        # Start the cells with the most fingers first, since they take longest
        def fingers(name):
            return sum(device.mult for device in parse_cdl(netlists[name], name)[1])

        with ProcessPoolExecutor(max_workers=workers) as pool:
            jobs = {name: pool.submit(_route, table_path, name, netlists[name])
                    for name in sorted(logic_cells, key=lambda name: (-fingers(name), logic_cells.index(name)))}
            for name in logic_cells:
                routed[name] = jobs[name].result()
                print(f"{name}: routed in {routed[name][2]:.1f} s", flush=True)
                if routed[name][0] is not None:
                    keep_route(kept, name, digests[name], *routed[name][:2])

    for name in names:
        drive = table[name]
        ports, _ = parse_cdl(netlists[name], name)

        # Lay the cell out
        if name in routed:
            layout, result, _ = routed[name]
            results.append(result)
        elif drive.function == "tap":
            layout = special.tap(rules, name)
        else:
            layout = special.fill(rules, name, drive.sites)
        mag = out / "mag" / f"{name}.mag"
        if layout is None:
            mag.unlink(missing_ok=True)
            failed.append(name)
            print(f"{name}: missed by the router ({result.reason})", flush=True)
            continue
        layout.number(ports)
        write_mag(layout, mag, work)
        built.append(name)
        print(f"{name}: {mag}", flush=True)

    # Write abstracts and the site
    if built:
        abstracts(built, out / "mag", out / "lef", gds, work)
        for name in built:
            rows = rules.shifter.rows if table[name].function == "lsbuf" else 1
            check_lef(rules, out / "lef" / f"{name}.lef", rows)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{rules.template.site}.lef").write_text(site_lef(rules))

    # Report the router's list
    report = Path(reports or root / "build" / "reports") / "router.md"
    kit_sites = {name: table[name].kit_sites for name in names if table[name].kit_sites}
    write_report(rules, results, report, kit_sites)
    print(router_table(results, kit_sites), flush=True)
    if failed:
        raise BuildError(f"the router missed {', '.join(failed)}; see {report}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak", description="Build Edtrak cells from source.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="schematics, netlists, layouts and abstracts")
    command.add_argument("names", nargs="*", metavar="CELL", help="cells to build (default: every cell)")
    command.add_argument("--out", type=Path, help="views folder (default: build/views)")
    command.add_argument("--reports", type=Path, help="report folder (default: build/reports)")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.names, arguments.out, arguments.reports)
    except (BuildError,) + FAULTS as error:
        print(f"edtrak: {error}", file=sys.stderr)
        return 1
    return 0
