"""Missing-rule probe"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import router
from .place import parse_cdl, variants
from .rules import load

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("edtrak__inv_1", "edtrak__inv_4", "edtrak__a21oi_1", "edtrak__tie_1")

# Patterns between payloads that a patch can delete, by the rule they come from
PATTERNS = ("li.3", "met1.2", "licon.2", "ct.2", "li.5", "poly.2")


def cost(result):
    """The router's cost vector, in the order of its levels; None for a cell that did not close."""
    if not result.closed:
        return None
    return tuple(result.levels[name] for name in router.LEVELS)


def improves(base, dropped):
    """Whether a cost vector is lexicographically below the base, so that every optimum must use the freedom."""
    if base is None or dropped is None:
        return False
    return dropped < base


def route_cell(name, cdl, drop):
    """The cost vector of a cell's first placement that closes, with some patterns deleted."""
    rules = load()
    ports, devices = parse_cdl(cdl, name)
    for placement in variants(rules, name, ports, devices):
        try:
            result, _ = router.route(rules, placement, drop=drop)
        except router.RouteMiss:
            continue
        if result.closed:
            return placement.variant, cost(result)
    return None, None


def probe(cells, cdl_folder, workers=None):
    """Rows of (pattern, cell, base cost, cost without the pattern, strictly better)."""
    jobs = [(name, drop) for name in cells for drop in [()] + [(pattern,) for pattern in PATTERNS]]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(route_cell, job[0], Path(cdl_folder) / f"{job[0]}.cdl", job[1]) for job in jobs}
        costs = {job: future.result() for job, future in futures.items()}
    rows = []
    for name in cells:
        base_variant, base = costs[(name, ())]
        if base is None:
            raise RuntimeError(f"{name} does not close with every pattern in place")
        for pattern in PATTERNS:
            variant, dropped = costs[(name, (pattern,))]
            rows.append((pattern, name, base, dropped, variant == base_variant and improves(base, dropped)))
            print(f"{name} without {pattern}: {dropped} against {base}", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.probe",
                                     description="Route the central cells without each illegal pattern in turn.")
    parser.add_argument("--cdl", type=Path, default=ROOT / "views" / "cdl", help="netlist folder")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)
    rows = probe(arguments.cells, arguments.cdl)
    print("| pattern | cell | cost | cost without it | strictly better |")
    print("|---|---|---|---|---|")
    for pattern, name, base, dropped, better in rows:
        print(f"| {pattern} | {name} | {base} | {dropped or 'missed'} | {'yes' if better else 'no'} |")
    return 0 if any(row[4] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
