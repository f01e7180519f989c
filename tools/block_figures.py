"""Figures of the routed block"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path


class FigureError(Exception):
    """A flow output that the figures cannot be read from."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no {path}")
    return path.read_text()


def components(def_text):
    """Instance count of every master in the DEF's COMPONENTS."""
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", def_text, re.S | re.M)
    if not section:
        raise FigureError("the DEF has no COMPONENTS section")
    masters = Counter(re.findall(r"^\s*- \S+ (\S+)", section.group(2), re.M))
    if sum(masters.values()) != int(section.group(1)):
        raise FigureError(f"COMPONENTS says {section.group(1)} and lists {sum(masters.values())}")
    return masters


def core(def_text):
    """Core width and height in um, from the rows of the DEF."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    rows = re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0", def_text, re.M)
    if not units or not rows:
        raise FigureError("the DEF has no UNITS or no ROW")
    dbu = int(units.group(1))
    left = min(int(x) for _, x, _, _, _ in rows)
    right = max(int(x) + int(count) * int(step) for _, x, _, count, step in rows)
    bottom = min(int(y) for _, _, y, _, _ in rows)
    pitch = sorted({int(y) for _, _, y, _, _ in rows})
    height = pitch[1] - pitch[0] if len(pitch) > 1 else None
    if height is None:
        raise FigureError("one row only, so the row height is not known")
    top = max(pitch) + height
    return (right - left) / dbu, (top - bottom) / dbu, len(rows)


def area_line(report_text):
    match = re.search(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.", report_text, re.M)
    if not match:
        raise FigureError("the report log has no design area line")
    return float(match.group(1)), float(match.group(2))


def wirelength(route_text):
    """Total and per-layer wirelength of the last detailed-route iteration."""
    totals = re.findall(r"^Total wire length = (\d+) um\.", route_text, re.M)
    if not totals:
        raise FigureError("the route log has no wire length")
    last = route_text.rfind("Total wire length = ")
    layers = dict(re.findall(r"^Total wire length on LAYER (\S+) = (\d+) um\.", route_text[last:], re.M))
    return int(totals[-1]), {layer: int(length) for layer, length in layers.items()}


def worst_slack(report_text):
    """Worst setup slack in ns, from the one line of the final report that gives it."""
    found = re.findall(r"^worst slack max (-?[\d.]+)$", report_text, re.M)
    if len(found) != 1:
        raise FigureError(f"the final report has {len(found)} worst slack lines, not one")
    return float(found[0])


def route_violations(route_text):
    """Violations left after the last detailed-route iteration."""
    found = re.findall(r"Number of violations = (\d+)\.", route_text)
    if not found:
        raise FigureError("the route log has no violation count")
    return int(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block_figures", description="Print the figures of the routed block.")
    parser.add_argument("block", nargs="?", default="alu4", help="a folder of blocks/ (default: alu4)")
    parser.add_argument("--results", help="the flow's results folder (default: that of the block's run)")
    parser.add_argument("--logs", help="the flow's logs folder (default: that of the block's run)")
    parser.add_argument("--reports", help="the flow's reports folder (default: that of the block's run)")
    args = parser.parse_args(argv)
    args.results = args.results or f"build/block/{args.block}/results/edtrak/{args.block}/base"
    args.logs = args.logs or f"build/block/{args.block}/logs/edtrak/{args.block}/base"
    args.reports = args.reports or f"build/block/{args.block}/reports/edtrak/{args.block}/base"
    try:
        def_text = read(Path(args.results, "6_final.def"))
        masters = components(def_text)
        width, height, rows = core(def_text)
        area, utilisation = area_line(read(Path(args.logs, "6_report.log")))
        route_text = read(Path(args.logs, "5_2_route.log"))
        total, layers = wirelength(route_text)
        violations = route_violations(route_text)
        slack = worst_slack(read(Path(args.reports, "6_finish.rpt")))
    except FigureError as error:
        print(f"block_figures: {error}", file=sys.stderr)
        return 1

    print("| cell | instances |\n|---|---|")
    for master, count in sorted(masters.items()):
        print(f"| {master} | {count} |")
    print(f"| all | {sum(masters.values())} |\n")
    print("| figure | value |\n|---|---|")
    print(f"| core | {width:.2f} um x {height:.2f} um, {rows} rows, {width * height:.1f} um2 |")
    print(f"| cell area (logic, tie and tap cells) | {area:.0f} um2 |")
    print(f"| utilisation | {utilisation:.0f}% |")
    print(f"| wirelength | {total} um ({', '.join(f'{layer} {length} um' for layer, length in layers.items() if length)}) |")
    print(f"| detailed route violations | {violations} |")
    print(f"| worst setup slack | {slack:.2f} ns (flow report) |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
