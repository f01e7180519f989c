"""Contact resistance of the p device"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("edtrak__inv_1", "edtrak__inv_4")
CONTACT = "mvpdc"


class ContactError(Exception):
    """A netlist, the kit's tech file or an ngspice run could not be read."""


def kit_path(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ContactError("PDK_ROOT is not set")
    return Path(pdk_root, "sky130A", "libs.tech", *parts)


def contact_resistance(tech, layer=CONTACT):
    """Ohms a contact of one layer, from the first resist style of Magic's tech file."""
    try:
        text = Path(tech).read_text()
    except OSError as error:
        raise ContactError(f"cannot read {tech} ({error.strerror})") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "contact" and layer in words[1].split(","):
            return int(words[2]) / 1000
    raise ContactError(f"{tech} gives no contact resistance for {layer}")


def licon_counts(report, cell):
    """Licons of each net on the p strip of one cell, from the router's table of diffusion terminals."""
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise ContactError(f"cannot read {report} ({error.strerror})") from None
    counts = {}
    for line in text.splitlines():
        words = [word.strip() for word in line.strip().strip("|").split("|")]
        if len(words) == 6 and words[0] == cell and words[2] == "p":
            counts[words[1]] = counts.get(words[1], 0) + int(words[4])
    if not counts:
        raise ContactError(f"{report} has no p terminals of {cell}")
    return counts


def hand_loss(device_ohms, source_ohms, drain_ohms):
    """On-current lost to contact resistance in series with the device, taken as a resistor."""
    series = source_ohms + drain_ohms
    return series / (device_ohms + series)


def resistors(netlist):
    """Every resistor of an extracted netlist as (node, node, ohms)."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][:1] in "Rr":
            try:
                found.append((words[1], words[2], float(words[3])))
            except (IndexError, ValueError):
                raise ContactError(f"{netlist}: cannot read '{line}'") from None
    return found


def terminals(netlist, model="pfet"):
    """The source and drain nodes of every device of one kind, which Magic may give in either order."""
    nodes = set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1] in "Xx" and model in words[5]:
            nodes.update((words[1], words[3]))
    if not nodes:
        raise ContactError(f"{netlist} has no {model}")
    return nodes


def path_resistance(network, start, ends):
    """Ohms from one node to a group of nodes tied together, by nodal analysis of the resistors that reach it."""
    ends = set(ends)
    if start in ends:
        return 0.0

    # Keep the resistors connected to the start
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for a, b, _ in network:
            for one, other in ((a, b), (b, a)):
                if one == node and other not in reached:
                    reached.add(other)
                    if other not in ends:
                        frontier.append(other)
    if not reached & ends:
        raise ContactError(f"no resistor path from {start} to the device")
    free = sorted(reached - ends)
    index = {node: k for k, node in enumerate(free)}

    # Stamp conductances and drive one ampere into the start
    matrix = [[0.0] * len(free) for _ in free]
    for a, b, ohms in network:
        if a not in reached or b not in reached:
            continue
        if ohms <= 0:
            raise ContactError(f"resistor {a} {b} of {ohms} ohm")
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one]][index[one]] += 1 / ohms
                if other in index:
                    matrix[index[one]][index[other]] -= 1 / ohms
    current = [0.0] * len(free)
    current[index[start]] = 1.0
    return solve(matrix, current)[index[start]]


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a node with no path to the ends is an error."""
    size = len(vector)
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-15:
            raise ContactError("a node of the resistor network has no path to the device")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def ports_of(netlist, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not match:
        raise ContactError(f"{netlist} has no .subckt {cell}")
    return match.group(1).split()


def deck(netlist, cell, vdd, source_ohms=0.0, drain_ohms=0.0):
    """A deck that holds the input low and the output at ground, and prints the p device's current, with
    lumped resistors in the source and drain paths where they are given."""
    levels = {"VPWR": "vs", "VPB": "vdd", "VGND": "0", "VNB": "0", "A": "0", "Y": "vd"}
    ports = ports_of(netlist, cell)
    unknown = [port for port in ports if port not in levels]
    if unknown:
        raise ContactError(f"{cell}: no level for ports {unknown}")
    return "\n".join([
        f"* p on-current of {cell}",
        f".lib {kit_path('combined', 'sky130.lib.spice')} tt",
        f".include {Path(netlist).resolve()}",
        ".temp 25",
        f"Vdd vdd 0 {vdd}",
        "Vy y 0 0",
        f"Rsource vdd vs {source_ohms}" if source_ohms else "Vsource vdd vs 0",
        f"Rdrain vd y {drain_ohms}" if drain_ohms else "Vdrain vd y 0",
        f"Xdut {' '.join(levels[port] for port in ports)} {cell}",
        ".control",
        "op",
        "let on_current = i(vy)",
        "echo on_current = $&on_current",
        ".endc",
        ".end", ""])


def on_current(netlist, cell, vdd, folder, source_ohms=0.0, drain_ohms=0.0):
    """The current into the grounded output, in A; it must flow out of the cell."""
    try:
        output = spice.run(deck(netlist, cell, vdd, source_ohms, drain_ohms), folder, cell)
    except spice.SpiceError as error:
        raise ContactError(str(error)) from None
    return read_current(output, Path(folder) / f"{cell}.sp")


def read_current(text, source="ngspice"):
    values = re.findall(r"^on_current = (\S+)$", text, re.M)
    if len(values) != 1:
        raise ContactError(f"{source}: expected one on_current line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ContactError(f"{source}: on_current {values[0]!r} is not a number") from None
    if not value > 0:
        raise ContactError(f"{source}: on_current {value} does not flow into the output")
    return value


def study(cell, schematic, extracted, report, vdd, folder):
    """One row: licons, the currents with and without the layout, and the simulated and hand losses."""
    per_contact = contact_resistance(kit_path("magic", "sky130A.tech"))
    licons = licon_counts(report, cell)
    ideal = on_current(schematic, cell, vdd, Path(folder) / "schematic")
    drawn = on_current(extracted, cell, vdd, Path(folder) / "extracted")
    hand = hand_loss(vdd / ideal, per_contact / licons["VPWR"], per_contact / licons["Y"])

    # Take the source and drain paths as Magic extracted them, with every finger's terminals tied
    network = resistors(extracted)
    nodes = terminals(extracted)
    source_ohms = path_resistance(network, "VPWR", nodes)
    drain_ohms = path_resistance(network, "Y", nodes)
    lumped = on_current(schematic, cell, vdd, Path(folder) / "lumped", source_ohms, drain_ohms)
    return {"cell": cell, "source": licons["VPWR"], "drain": licons["Y"], "ideal": ideal, "drawn": drawn,
            "loss": 1 - drawn / ideal, "hand": hand, "source_ohms": source_ohms, "drain_ohms": drain_ohms,
            "lumped": 1 - lumped / ideal}


def table(rows):
    lines = ["| cell | p source licons | p drain licons | schematic (uA) | extracted (uA) | loss "
             "| contacts alone, by hand | source and drain paths (ohm) | paths lumped into the schematic |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['source']} | {row['drain']} | {row['ideal'] * 1e6:.1f} "
                     f"| {row['drawn'] * 1e6:.1f} | {row['loss']:.1%} | {row['hand']:.1%} "
                     f"| {row['source_ohms']:.0f} and {row['drain_ohms']:.0f} | {row['lumped']:.1%} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.contacts",
                                     description="p device on-current of extracted cells against their schematics.")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--schematic", type=Path, default=ROOT / "views" / "cdl", help="CDL folder")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the netlists that signoff extract writes")
    parser.add_argument("--router", type=Path, default=ROOT / "reports" / "router.md")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "contacts")
    parser.add_argument("--vdd", type=float, default=3.3)
    arguments = parser.parse_args(argv)
    rows = []
    try:
        for cell in arguments.cells:
            rows.append(study(cell, arguments.schematic / f"{cell}.cdl", arguments.extracted / f"{cell}.spice",
                              arguments.router, arguments.vdd, arguments.work / cell))
            print(f"{cell}: {rows[-1]['loss']:.1%} lost, by hand {rows[-1]['hand']:.1%} from the contacts alone and "
                  f"{rows[-1]['lumped']:.1%} with the extracted paths lumped", flush=True)
    except ContactError as error:
        print(f"edtrak.contacts: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
