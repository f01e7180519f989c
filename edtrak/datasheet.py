"""Cell datasheets"""

import argparse
import re
import sys
from pathlib import Path

from . import drives as drive_table
from . import energy

ROOT = Path(__file__).resolve().parent.parent
FUNCTION_TEXT = {"inv": "Y = !A", "buf": "X = A", "nand2": "Y = !(A & B)", "a21oi": "Y = !((A1 & A2) | B1)", "tie": "HI = 1, LO = 0",
                 "tap": "well and substrate ties", "fill": "filler"}


class DatasheetError(Exception):
    """A view that a datasheet needs is missing or unreadable."""


def block(text, kind, name):
    """The body of one Liberty group, found by brace counting."""
    match = re.search(rf"\b{kind} \({re.escape(name)}\) \{{", text)
    if not match:
        raise DatasheetError(f"no {kind} ({name}) in the Liberty file")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index]
    raise DatasheetError(f"{kind} ({name}) is not closed")


def number(text, key):
    match = re.search(rf"\b{key} : ([-\d.eE+]+);", text)
    if not match:
        raise DatasheetError(f"no {key} in the Liberty group")
    return float(match.group(1))


def table(text, name):
    """Index 1, index 2 and values of one table of a timing group."""
    match = re.search(rf"\b{name} \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);\s*"
                      r"values \(([^)]*)\);", text)
    if not match:
        raise DatasheetError(f"no table {name}")
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r"\"([^\"]+)\"", match.group(3))]
    return ([float(value) for value in match.group(1).split(",")],
            [float(value) for value in match.group(2).split(",")], rows)


def timing(cell_text):
    """Every timing group of a cell as (arc, group text), the arc naming its pins and any when condition."""
    found = []
    for pin in re.finditer(r"\bpin \((\w+)\) \{", cell_text):
        body = block(cell_text, "pin", pin.group(1))
        for group in re.finditer(r"timing \(\) \{(.*?)\n      \}", body, re.S):
            related = re.search(r'related_pin : "(\w+)";', group.group(1))
            when = re.search(r'when : "([^"]+)";', group.group(1))
            if related:
                arc = f"{related.group(1)} to {pin.group(1)}" + (f" when {when.group(1)}" if when else "")
                found.append((arc, group.group(1)))
    return found


def lef_size(path):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(path).read_text(), re.M)
    if not match:
        raise DatasheetError(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


# Layers drawn in the picture: nwell, diffusion, poly, licon, li1, mcon and met1
PICTURE_LAYERS = ((64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20))


def picture(gds, name, png, width=360):
    """A picture of the cell's drawn layers, by KLayout in batch."""
    import klayout.db as db
    import klayout.lay as lay
    if not Path(gds).is_file():
        raise DatasheetError(f"no GDS {gds}")
    source = db.Layout()
    source.read(str(gds))
    keep = {source.layer(*key) for key in PICTURE_LAYERS}
    for index in list(source.layer_indexes()):
        if index not in keep:
            source.delete_layer(index)
    flat = Path(png).with_suffix(".gds")
    source.write(str(flat))
    view = lay.LayoutView()
    view.load_layout(str(flat))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, int(width * 1.4))
    flat.unlink()
    if not Path(png).is_file():
        raise DatasheetError(f"KLayout drew no picture of {name}")


def energy_rows(name, function, netlist, work):
    """Delay and energy a cycle of every arc at the sizing point, at both supplies of the sizing study."""
    figures = []
    for supply in energy.SUPPLIES:
        try:
            figures.append(energy.measure(netlist, name, function, supply, folder=Path(work) / name / f"{supply:g}V"))
        except energy.EnergyError as error:
            raise DatasheetError(str(error)) from None
    rows = []
    for index, figure in enumerate(figures[0]):
        values = " | ".join(f"{found[index].average_ps:.1f} | {found[index].energy_fj:.2f}" for found in figures)
        rows.append(f"| {figure.arc.label} | {figure.load_ff:g} | {values} |")
    header = " | ".join(f"delay {supply:g} V (ps) | energy {supply:g} V (fJ)" for supply in energy.SUPPLIES)
    return [f"| arc | load (fF) | {header} |", "|---" * (2 + 2 * len(energy.SUPPLIES)) + "|"] + rows


def write(name, lib_folder, lef_folder, gds_folder, out, root=ROOT, slew_index=3, load_index=2, extracted=None,
          work=None):
    """One datasheet in markdown, with its picture beside it."""
    drive = drive_table.load(root / "cells" / "drives.toml")[name]
    width, height = lef_size(Path(lef_folder) / f"{name}.lef")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lines = [f"# {name}", "",
             "This datasheet is generated by `python3 -m edtrak.datasheet` from the cell's LEF, the Liberty file of "
             "each corner and the GDS that Magic writes.", "",
             "| function | drive | size | area |", "|---|---|---|---|",
             f"| {FUNCTION_TEXT[drive.function].replace('|', chr(92) + '|')} | {drive.drive if drive.function not in ('tap', 'fill') else '-'} "
             f"| {width:.2f} um x {height:.2f} um ({round(width / 0.48)} sites) | {width * height:.4f} um2 |", ""]

    # Timing, capacitance and leakage from every Liberty file that holds the cell
    libraries = sorted(Path(lib_folder).glob("edtrak__*.lib"))
    rows_pin, rows_delay, rows_leak = [], [], []
    for path in libraries:
        text = path.read_text()
        if f"cell ({name})" not in text:
            continue
        corner = path.stem.removeprefix("edtrak__")
        body = block(text, "cell", name)
        rows_leak.append(f"| {corner} | {number(body, 'cell_leakage_power') * 1000:.4g} |")
        for pin in re.finditer(r"\bpin \((\w+)\) \{", body):
            pin_text = block(body, "pin", pin.group(1))
            if "direction : input" in pin_text:
                rows_pin.append(f"| {corner} | {pin.group(1)} | {number(pin_text, 'capacitance') * 1000:.2f} |")
        for arc, group in timing(body):
            slews, loads, rise = table(group, "cell_rise")
            _, _, fall = table(group, "cell_fall")
            _, _, rise_slew = table(group, "rise_transition")
            _, _, fall_slew = table(group, "fall_transition")
            point = (slew_index, load_index)
            rows_delay.append(f"| {corner} | {arc} | {rise[point[0]][point[1]] * 1000:.1f} "
                              f"| {fall[point[0]][point[1]] * 1000:.1f} | {rise_slew[point[0]][point[1]] * 1000:.1f} "
                              f"| {fall_slew[point[0]][point[1]] * 1000:.1f} |")
            reference = (slews[slew_index], loads[load_index])
    if rows_delay:
        lines += ["## Timing", "",
                  f"Delays and transitions at {reference[0]:g} ns input slew and {reference[1] * 1000:g} fF load, "
                  "from the Liberty tables. Delays are taken at 50% of VDD, transitions from 20% to 80%.", "",
                  "| corner | arc | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) |",
                  "|---|---|---|---|---|---|"] + rows_delay + [""]
    if rows_pin:
        lines += ["## Input capacitance", "", "| corner | pin | capacitance (fF) |", "|---|---|---|"] + rows_pin + [""]
    if rows_leak:
        lines += ["## Leakage", "", "Average over the input states.", "", "| corner | leakage (pW) |", "|---|---|"] \
            + rows_leak + [""]
    elif drive.function not in ("tap", "fill"):
        raise DatasheetError(f"no Liberty file in {lib_folder} holds {name}")

    # Measure the energy a cycle at the sizing point on the extracted netlist
    if drive.function not in ("tap", "fill", "tie"):
        extracted = Path(extracted or root / "build" / "extracted")
        lines += ["## Energy a cycle", "",
                  "Energy a full input cycle drawn from VPWR and VPB, less the load's C VDD^2, and the average of "
                  "rise and fall delay, at tt and 25 C with an input slew of 0.2 ns (20% to 80%) into 10 fF times "
                  "the drive. The other inputs are held at the sensitising state with the fewest of them high. The "
                  "figures come from edtrak/energy.py on the netlist that `signoff extract` writes, as in the "
                  "sizing study.", ""] \
            + energy_rows(name, drive.function, extracted / f"{name}.spice",
                          Path(work or root / "build" / "datasheet_energy")) + [""]

    # Draw the layout
    picture(Path(gds_folder) / f"{name}.gds", name, out / f"{name}.png")
    lines += ["## Layout", "", f"![{name}]({name}.png)", ""]
    path = out / f"{name}.md"
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.datasheet", description="Write a datasheet for each cell.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells (default: every cell of the drive table)")
    parser.add_argument("--lib", type=Path, default=ROOT / "build" / "lib" / "whole")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "views" / "lef")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheets")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "datasheet_energy")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.cells or list(drive_table.load(ROOT / "cells" / "drives.toml")):
            path = write(name, arguments.lib, arguments.lef, arguments.gds, arguments.out,
                         extracted=arguments.extracted, work=arguments.work)
            print(f"{name}: {path}", flush=True)
    except (DatasheetError, OSError, drive_table.DriveError) as error:
        print(f"edtrak.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
