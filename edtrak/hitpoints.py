"""Hit-point recount"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from . import magic
from .rules import RuleError, load

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB", "LVPWR")

# GDS layers as Magic writes them for sky130A
CONDUCTORS = {"poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
              "via": (68, 44), "met2": (69, 20)}
STACK = (("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"))
LI1_TEXT = ((67, 5), (67, 16), (67, 20))
BOUNDARY = (235, 4)


class HitPointError(Exception):
    """A layout, netlist or tool run that the recount cannot use."""


class Geometry:
    """The numbers of a hit point, in half database units, so that a centred 0.365 um pad lands on the grid."""

    def __init__(self, rules, dbu):
        self.dbu = dbu
        if rules.tracks_met1.direction != "horizontal":
            raise HitPointError(f"the recount needs horizontal met1 tracks, not {rules.tracks_met1.direction}")
        self.x_pitch = self.units(rules.grid.x_pitch)
        self.x_offset = self.units(rules.grid.x_offset)
        self.track_pitch = self.units(rules.tracks_met1.pitch)
        self.track_offset = self.units(rules.tracks_met1.offset)
        self.tracks = rules.template.tracks
        self.mcon_half = self.units(rules.rule("ct.1") / 2)
        self.pad_half_along = self.units(rules.hitpoint.pad_along / 2)
        self.pad_half_across = self.units(rules.hitpoint.pad_across / 2)
        self.space = self.units(rules.rule("met1.2"))
        self.keepout = self.units(rules.sides.pad_keepout)
        self.apart = 2 * self.pad_half_along + self.space

    def units(self, microns):
        value = microns / self.dbu * 2
        if abs(value - round(value)) > 1e-6:
            raise HitPointError(f"{microns} um is not a whole number of half database units ({self.dbu} um)")
        return int(round(value))

    def microns(self, units):
        return units * self.dbu / 2


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise HitPointError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HitPointError(f"{path} is not a readable GDS ({str(error).splitlines()[0]})") from None
    return layout


def top_cell(layout, path, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise HitPointError(f"{path} holds no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise HitPointError(f"{path} holds {len(tops)} top cells, not one")
    return tops[0]


def texts(layout, cell):
    """[(layer, datatype, string, point)] of every label in the cell and below it."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                found.append((info.layer, info.datatype, text.string, db.Point(text.x, text.y)))
            iterator.next()
    return found


def count_layout(rules, gds, name=None, ports=None):
    """{pin: [(track, x in um)]}, the largest set of distinct hit points of each signal pin of one cell.

    Without ports, every label but the supplies names a signal pin."""
    layout = read_gds(gds)
    cell = top_cell(layout, gds, name)
    geometry = Geometry(rules, layout.dbu)

    # Find the cell's outline
    outline = db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    if outline.empty():
        raise HitPointError(f"{gds}: {cell.name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")

    # Name the signal pins
    labels = texts(layout, cell)
    if ports is None:
        ports = sorted({string for *_, string, _ in labels})
    pins = [port for port in ports if port not in SUPPLIES]
    if not pins:
        raise HitPointError(f"{gds}: {cell.name} has no signal pin label")

    # Extract nets over poly, li1 and metal
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {key: l2n.make_layer(layout.layer(*pair), key) for key, pair in CONDUCTORS.items()}
    for region in regions.values():
        l2n.connect(region)
    for lower, upper in STACK:
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    every_met1 = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["met1"])))

    scale = db.ICplxTrans(2.0)
    box = outline.transformed(scale)
    counts = {}
    for pin in pins:
        points = [point for layer, datatype, string, point in labels if string == pin and (layer, datatype) in LI1_TEXT]
        if not points:
            elsewhere = sorted({f"{layer}/{datatype}" for layer, datatype, string, _ in labels if string == pin})
            where = f" (only on {', '.join(elsewhere)})" if elsewhere else ""
            raise HitPointError(f"{gds}: {cell.name} has no li1 label for the signal pin {pin}{where}")

        # Gather the pin's li1 and its own met1
        nets = []
        for point in points:
            net = l2n.probe_net(regions["li1"], point)
            if net is None:
                raise HitPointError(f"{gds}: the label {pin} of {cell.name} at {point} is not on li1")
            nets.append(net)
        li1, own_met1 = db.Region(), db.Region()
        for net in nets:
            li1 += l2n.shapes_of_net(net, regions["li1"], True)
            own_met1 += l2n.shapes_of_net(net, regions["met1"], True)
        li1 = li1.merged().transformed(scale)
        other = (every_met1 - own_met1).transformed(scale)

        counts[pin] = pin_points(geometry, box, li1, other)
    return counts


def feasible(geometry, box, li1, other, x, y):
    """Whether an mcon at (x, y) fits the pin's li1 and its pad clears the sides and other nets' met1."""
    half = geometry.mcon_half
    mcon = db.Box(x - half, y - half, x + half, y + half)
    pad = db.Box(x - geometry.pad_half_along, y - geometry.pad_half_across,
                 x + geometry.pad_half_along, y + geometry.pad_half_across)

    # Keep clear of both sides
    for shape in (mcon, pad):
        if shape.left - box.left < geometry.keepout or box.right - shape.right < geometry.keepout:
            return False

    # Land the mcon on li1
    if not (db.Region(mcon) - li1).is_empty():
        return False

    # Keep met1.2 to other nets, touching included
    pad_region = db.Region(pad)
    if not pad_region.interacting(other).is_empty():
        return False
    return pad_region.separation_check(other, geometry.space, False, db.Metrics.Euclidian).is_empty()


def pin_points(geometry, box, li1, other):
    """The hit points kept by a left-to-right pick on each track, as [(track, x in um)]."""
    chosen = []

    # Take a row's tracks for every row that the outline spans, since a level shifter is two rows high
    rows = max(1, round(box.height() / (geometry.tracks * geometry.track_pitch)))
    for track in range(rows * geometry.tracks):
        y = box.bottom + geometry.track_offset + track * geometry.track_pitch
        last = None
        for x in range(box.left + geometry.x_offset, box.right, geometry.x_pitch):
            if last is not None and x - last < geometry.apart:
                continue
            if feasible(geometry, box, li1, other, x, y):
                chosen.append((track, round(geometry.microns(x - box.left), 4)))
                last = x
    return chosen


def mag_ports(path):
    """The port names of a Magic layout, in file order."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise HitPointError(f"cannot read {path} ({error.strerror})") from None
    if not lines or lines[0].split()[:1] != ["magic"]:
        raise HitPointError(f"{path} is not a Magic layout (its first line is not 'magic')")
    ports = []
    for previous, line in zip(lines, lines[1:]):
        if line.startswith("port "):
            words = previous.split()
            if not words or words[0] not in ("flabel", "rlabel", "label"):
                raise HitPointError(f"{path}: a port line that follows no label")
            ports.append(words[-1])
    return ports


def netlist_ports(path):
    """{cell: [ports]} of every subcircuit of a SPICE file."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise HitPointError(f"cannot read the netlist {path} ({error.strerror})") from None
    cells = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            cells[words[1]] = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    if not cells:
        raise HitPointError(f"the netlist {path} holds no subcircuit")
    return cells


def signal_ports(ports):
    return [port for port in ports if port not in SUPPLIES]


def write_gds(names, mag_folder, work):
    """Have Magic write each cell's GDS into the work folder, in one session."""
    mag_folder, work = Path(mag_folder), Path(work)
    for name in names:
        if not (mag_folder / f"{name}.mag").is_file():
            raise HitPointError(f"no layout {mag_folder / name}.mag")
    work.mkdir(parents=True, exist_ok=True)
    lines = [f"addpath {mag_folder.resolve()}"]
    for name in names:
        (work / f"{name}.gds").unlink(missing_ok=True)
        lines += [f"load {name} -silent", f"gds write {(work / name).resolve()}.gds"]
    try:
        text = magic.run("\n".join(lines), work, "hitpoints")
    except magic.MagicError as error:
        raise HitPointError(str(error)) from None

    # Refuse what Magic read only in part, because it still writes a GDS of that part
    for line in text.splitlines():
        if "format error" in line or "First line in file must be" in line or "couldn't be read" in line.lower():
            raise HitPointError(f"magic could not read a layout: '{line.strip()}'; see {work}/hitpoints.out")
    paths = {}
    for name in names:
        paths[name] = work / f"{name}.gds"
        if not paths[name].is_file():
            raise HitPointError(f"magic wrote no GDS for {name}; see {work}/hitpoints.out")
    return paths


def choose_cells(names, mag_folder, netlist):
    """{cell: signal ports} to count, and the cells passed over for having none."""
    mag_folder = Path(mag_folder)
    if netlist is not None:
        given = netlist_ports(netlist)
        missing = [name for name in names if name not in given]
        if missing:
            raise HitPointError(f"the netlist {netlist} has no subcircuit {', '.join(missing)}")
        ports = {name: given[name] for name in names or given}

        # Refuse a built cell with signal ports that the netlist leaves out, since it would go unchecked
        if not names and mag_folder.is_dir():
            left = [path.stem for path in sorted(mag_folder.glob("*.mag"))
                    if path.stem not in given and signal_ports(mag_ports(path))]
            if left:
                raise HitPointError(f"{mag_folder} holds {', '.join(left)} with signal ports, which the netlist "
                                    f"{netlist} lacks")
    elif names:
        ports = {name: mag_ports(mag_folder / f"{name}.mag") for name in names}
    else:
        if not mag_folder.is_dir():
            raise HitPointError(f"no layout folder {mag_folder}")
        ports = {path.stem: mag_ports(path) for path in sorted(mag_folder.glob("*.mag"))}
    counted = {name: signal_ports(every) for name, every in ports.items() if signal_ports(every)}
    passed = [name for name in ports if name not in counted]
    return counted, passed


def write_report(rules, results, passed, path):
    """The table of every cell and pin, and the least count."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    keepout, space = rules.sides.pad_keepout, rules.rule("met1.2")
    text = ["# Hit points", "",
            "This file is generated by edtrak/hitpoints.py from the GDS that Magic writes of each cell. A hit point "
            "is counted where a met1 track crosses the pin's li1, an mcon fits on that li1, and a "
            f"{rules.hitpoint.pad_across} um x {rules.hitpoint.pad_along} um met1 pad round it keeps {space} um from "
            f"other nets' met1 and {keepout} um from each side of the cell. Points on one track count once unless "
            f"their pads are {space} um apart. The tracks column gives each counted point as track, then mcon x in um.",
            "", "| cell | pin | hit points | tracks |", "|---|---|---|---|"]
    for cell, counts in results:
        for pin, points in counts.items():
            where = ", ".join(f"{track} at {x:g}" for track, x in points) or "-"
            text.append(f"| {cell} | {pin} | {len(points)} | {where} |")
    cell, pin, least = least_pin(results)
    at_least = [(name, port) for name, counts in results for port, points in counts.items() if len(points) == least]
    if len(at_least) == 1:
        text += ["", f"The least count is {least}, at {pin} of {cell}."]
    else:
        text += ["", f"The least count is {least}, at {len(at_least)} pins: "
                     + ", ".join(f"{port} of {name}" for name, port in at_least) + "."]
    if passed:
        text += ["", f"Not counted, for want of a signal port: {', '.join(passed)}."]
    path.write_text("\n".join(text) + "\n")


def least_pin(results):
    return min(((cell, pin, len(points)) for cell, counts in results for pin, points in counts.items()),
               key=lambda entry: entry[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.hitpoints",
                                     description="Recount the met1 hit points of every signal pin of built cells.")
    parser.add_argument("names", nargs="*", metavar="CELL", help="cells to count (default: every cell with a signal port)")
    parser.add_argument("--mag", type=Path, default=ROOT / "build" / "views" / "mag", help="layout folder")
    parser.add_argument("--netlist", type=Path, help="SPICE file whose subcircuits name the cells and their ports")
    parser.add_argument("--gds", type=Path, nargs="+", help="count these GDS files instead; every label but the "
                                                            "supplies is a signal pin")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "work" / "hitpoints", help="Magic's folder")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "reports" / "hitpoints.md")
    arguments = parser.parse_args(argv)
    try:
        rules = load()

        # Gather the GDS of each cell
        if arguments.gds:
            jobs, passed = [(path.stem, path, None) for path in arguments.gds], []
        else:
            cells, passed = choose_cells(arguments.names, arguments.mag, arguments.netlist)
            for name in passed:
                print(f"{name}: no signal port, not counted", flush=True)
            paths = write_gds(list(cells), arguments.mag, arguments.work) if cells else {}
            jobs = [(name, paths[name], ports) for name, ports in cells.items()]

        # Count each cell
        results = []
        for name, path, ports in jobs:
            counts = count_layout(rules, path, None if arguments.gds else name, ports)
            results.append((name, counts))
            print(f"{name}: " + ", ".join(f"{pin} {len(points)}" for pin, points in counts.items()), flush=True)
        if not results:
            raise HitPointError("no cell with a signal port to count")
        write_report(rules, results, passed, arguments.report)
    except (HitPointError, RuleError) as error:
        print(f"edtrak.hitpoints: {error}", file=sys.stderr)
        return 1
    cell, pin, least = least_pin(results)
    print(f"least: {pin} of {cell}; table in {arguments.report}")
    print(f"min_per_pin = {least}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
