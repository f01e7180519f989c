"""Sizing sweeps on extracted cells"""

import argparse
import dataclasses
import hashlib
import itertools
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import build as library
from . import drives as drive_table
from . import characterise, contention, energy, rules as rule_table, spice

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = (3.3, 5.0)
LIMITS = "signoff/edtrak.limits.toml"

# The kit's a21oi_1 on the bench of the design review (row Q5), energy a cycle at 3.3 V and 5.0 V in fJ
KIT_ENERGY = {("edtrak__a21oi_1", "A1"): (72.2, 193.6), ("edtrak__a21oi_1", "B1"): (40.9, 137.9)}
KIT_SHARE = 1.05

# The first release's cells on this bench, as (energy fJ, average delay ps) at 3.3 V and 5.0 V, from
# python3 -m edtrak.energy on the netlists that signoff extract wrote from the views of commit a2d8a1e
FIRST_RELEASE = {
    ("edtrak__inv_1", "A"): ((34.0, 170.0), (125.7, 132.0)),
    ("edtrak__inv_2", "A"): ((53.4, 163.5), (220.4, 126.6)),
    ("edtrak__inv_4", "A"): ((114.8, 168.0), (482.7, 129.3)),
    ("edtrak__inv_8", "A"): ((215.6, 167.2), (947.4, 128.8)),
    ("edtrak__buf_2", "A"): ((177.1, 292.2), (500.1, 221.2)),
    ("edtrak__buf_4", "A"): ((330.1, 329.6), (952.7, 247.9)),
    ("edtrak__nand2_1", "A"): ((42.2, 182.4), (142.6, 139.1)),
    ("edtrak__nand2_1", "B"): ((56.8, 186.4), (177.2, 138.6)),
    ("edtrak__nand2_2", "A"): ((88.7, 185.8), (295.8, 142.4)),
    ("edtrak__nand2_2", "B"): ((117.5, 192.0), (362.8, 143.7)),
    ("edtrak__a21oi_1", "A1"): ((96.7, 242.0), (261.6, 174.3)),
    ("edtrak__a21oi_1", "A2"): ((112.0, 247.0), (298.1, 172.5)),
    ("edtrak__a21oi_1", "B1"): ((59.1, 169.7), (209.2, 127.8)),
    ("edtrak__a21oi_2", "A1"): ((179.7, 237.4), (494.5, 171.6)),
    ("edtrak__a21oi_2", "A2"): ((210.3, 242.4), (567.9, 169.6)),
    ("edtrak__a21oi_2", "B1"): ((102.2, 164.6), (385.9, 124.2)),
}


class SweepError(Exception):
    """A candidate could not be built, extracted or measured, or a study has nothing to choose from."""


@dataclass(frozen=True)
class Study:
    name: str
    cell: str
    keys: tuple
    values: tuple
    unit: bool = False

    def candidates(self, table):
        """Drive table entries to try, each the cell's entry with the study's keys set."""
        base = table[self.cell]
        found = []
        for values in self.values:
            changes = dict(zip(self.keys, values))
            found.append(dataclasses.replace(base, **changes))
        return found


# Candidates of each study; a21oi's stacks are swept together because both set Y's rise and its energy
STUDIES = (
    Study("unit inverter", "edtrak__inv_1", ("wp",),
          tuple((wp,) for wp in (0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 2.0)), unit=True),
    Study("nand2 stack", "edtrak__nand2_1", ("stack_wn",), tuple((wn,) for wn in (0.75, 0.8, 0.85, 0.9, 0.95, 1.0))),
    Study("a21oi stacks", "edtrak__a21oi_1", ("stack_wn", "stack_wp", "single_wn"),
          tuple(itertools.product((0.75, 0.875, 1.0), (1.35, 1.5, 1.65, 1.8, 2.0), (0.75, 0.875, 1.0)))),
    Study("buf_2 first stage", "edtrak__buf_2", ("first",),
          tuple((first,) for first in (0.6, 0.8, 1.0, 1.25, 1.5, 2.0))),
    Study("buf_4 first stage", "edtrak__buf_4", ("first",),
          tuple((first,) for first in (0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0))),
)


@dataclass(frozen=True)
class Point:
    drive: drive_table.Drive
    sites: int
    area: float
    figures: tuple

    def at(self, supply):
        found = [figure for figure in self.figures if figure.supply == supply]
        if not found:
            raise SweepError(f"{self.drive.name}: no figures at {supply:g} V")
        return found

    def check(self):
        """The same arcs at every supply, each with a positive energy and delays."""
        arcs = [sorted(figure.arc.label for figure in self.at(supply)) for supply in SUPPLIES]
        if any(found != arcs[0] for found in arcs):
            raise SweepError(f"{self.drive.name}: the supplies have different arcs ({arcs})")
        for figure in self.figures:
            if not (figure.energy_fj > 0 and figure.rise_ps > 0 and figure.fall_ps > 0):
                raise SweepError(f"{self.drive.name}: {figure.arc.label} at {figure.supply:g} V has energy "
                                 f"{figure.energy_fj} fJ and delays {figure.rise_ps} and {figure.fall_ps} ps")
        return self

    def delay(self, supply):
        """Mean over the arcs of the average of rise and fall, in ps."""
        found = self.at(supply)
        return sum(figure.average_ps for figure in found) / len(found)

    def energy(self, supply):
        """Mean over the arcs of the energy a cycle, in fJ."""
        found = self.at(supply)
        return sum(figure.energy_fj for figure in found) / len(found)

    def product(self, supply):
        return self.area * self.delay(supply) * self.energy(supply)

    def score(self):
        """Geometric mean of the products at both supplies."""
        self.check()
        return math.sqrt(math.prod(self.product(supply) for supply in SUPPLIES))


def label(drive, keys):
    return ", ".join(f"{key} {getattr(drive, key):g}" if getattr(drive, key) else f"{key} unset" for key in keys)


def choose(study, points, current):
    """The chosen point and the rule that chose it. A stack or first stage takes the least geometric mean of the
    products at both supplies. The unit takes the least product only where both supplies have the same least
    point, and keeps the current widths otherwise."""
    if not points:
        raise SweepError(f"{study.name}: no candidate was measured")
    for point in points:
        point.check()
    if not study.unit:
        return min(points, key=lambda point: point.score()), "it has the least geometric mean of the two products"
    least = []
    for supply in SUPPLIES:
        lowest = min(point.product(supply) for point in points)
        least.append({index for index, point in enumerate(points) if point.product(supply) == lowest})
    both = sorted(set.intersection(*least))
    if both:
        return points[both[0]], "it has the least product at both supplies"
    kept = [point for point in points if point.drive == current]
    if not kept:
        raise SweepError(f"{study.name}: the supplies differ and the current widths are not a candidate")
    return kept[0], "the supplies' least products fall on different candidates, so the current widths stay"


def digest(drive):
    """What a candidate depends on: its drive entry, the rule table and the modules that build, extract and
    measure it."""
    hashed = hashlib.sha256(repr(drive).encode())
    package = Path(__file__).resolve().parent
    modules = library.ROUTING + ("drives", "schematic", "energy", "sweep", "characterise", "crosscheck", "spice")
    models = [line.split(None, 1)[1].strip().strip('"').split()[0]
              for line in characterise.model_lines(energy.corner(SUPPLIES[0]))
              if line.startswith((".include", ".lib"))]
    for path in [package / "rules.toml", ROOT / LIMITS, ROOT / "cells" / drive.function / f"{drive.function}.sch.j2"] \
            + [package / f"{module}.py" for module in modules] + [Path(model) for model in models]:
        hashed.update(hashlib.sha256(path.read_bytes()).digest())
    hashed.update(spice.version().encode())
    hashed.update(signoff_version().encode())
    return hashed.hexdigest()[:16]


def signoff_version():
    """What signoff says of itself, since its extraction sets the netlists that the bench runs."""
    try:
        done = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError("signoff is not on PATH") from None
    text = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or not text:
        raise SweepError(f"signoff --version said nothing useful ({text[-200:]!r})")
    return text


def config_text(views, name):
    """A configuration that lets signoff extract one candidate cell as it extracts the library's."""
    return "\n".join([
        "# Written by edtrak/sweep.py for one candidate of the sizing study",
        f'include = "{LIMITS}"',
        'name = "sizing"',
        "",
        "[library]",
        f'cells = ["{name}"]',
        f'layout = "{views}/mag/{{cell}}.mag"',
        f'schematic = "{views}/cdl/{{cell}}.cdl"',
        f'lef = ["{views}/lef/{{cell}}.lef"]',
        'tap = "edtrak__tap_1"',
        'parasitics = "rc"',
        ""])


def extract(folder, name):
    config = folder / "config.toml"
    config.write_text(config_text(folder / "views", name))
    try:
        netlist = characterise.extract(config, [name], folder / "extracted", folder / "extract")[name]
    except characterise.CharacteriseError as error:
        raise SweepError(f"{name}: {error}") from None
    if not netlist.is_file():
        raise SweepError(f"{name}: signoff extract wrote no {netlist}")
    return netlist


def measure(drive, work):
    """Build, extract and measure one candidate in its own folder; a folder whose digest is unchanged keeps its
    figures."""
    key = digest(drive)
    folder = Path(work) / drive.name / key
    kept = folder / "point.json"
    rules = rule_table.load()
    if kept.is_file():
        stored = json.loads(kept.read_text())
        figures = tuple(energy.Figure(drive.name, energy.Arc(arc["pin"], tuple(map(tuple, arc["side"])),
                                                             arc["output"], arc["inverting"]),
                                      value["supply"], value["load_ff"], value["energy_fj"], value["rise_ps"],
                                      value["fall_ps"])
                        for value in stored["figures"] for arc in [value["arc"]])
        return Point(drive, stored["sites"], stored["area"], figures)

    # Build the candidate alone in its own folder, since kept routes are filed by cell name
    table = drive_table.load()
    table[drive.name] = drive
    try:
        results = library.build([drive.name], out=folder / "views", reports=folder / "reports", gds=folder / "gds",
                                work=folder / "work", drives=table)
    except (library.BuildError,) + library.FAULTS as error:
        raise SweepError(f"{drive.name} ({drive}): {error}") from None
    sites = results[0].sites
    area = sites * rules.template.site_width * rules.template.row_height

    # Extract it and measure every arc at both supplies
    netlist = extract(folder, drive.name)
    figures = []
    for supply in SUPPLIES:
        try:
            figures += energy.measure(netlist, drive.name, drive.function, supply,
                                      folder=folder / "energy" / f"{supply:g}V")
        except energy.EnergyError as error:
            raise SweepError(str(error)) from None
    point = Point(drive, sites, area, tuple(figures))
    kept.write_text(json.dumps({"sites": sites, "area": area, "figures": [
        {"arc": dataclasses.asdict(figure.arc), **{field: getattr(figure, field) for field in
                                                    ("supply", "load_ff", "energy_fj", "rise_ps", "fall_ps")}}
        for figure in figures]}, indent=1))
    return point


def run(studies, work, workers):
    """Every candidate of every study, built and measured in parallel; returns the points by study."""
    table = drive_table.load()
    jobs = [(study, drive) for study in studies for drive in study.candidates(table)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(study, pool.submit(measure, drive, work)) for study, drive in jobs]
        points = {study.name: [] for study in studies}
        for study, future in futures:
            point = future.result()
            print(f"{study.name}: {label(point.drive, study.keys)}, {point.sites} sites, "
                  f"product {point.product(3.3):.4g} and {point.product(5.0):.4g}", flush=True)
            points[study.name].append(point)
    return points


def library_points(names, work, workers):
    """Every logic cell as the drive table gives it, measured as the candidates are."""
    table = drive_table.load()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(measure, table[name], work) for name in names]
        return [future.result() for future in futures]


def ngspice_text():
    return spice.version()


def study_table(study, points, chosen, current):
    supplies = " | ".join(f"delay {supply:g} V (ps) | energy {supply:g} V (fJ) | product {supply:g} V"
                          for supply in SUPPLIES)
    rows = [f"| {' | '.join(study.keys)} | sites | area (um2) | {supplies} | score | |",
            "|---" * (len(study.keys) + 4 + 3 * len(SUPPLIES)) + "|"]
    for point in points:
        values = " | ".join(f"{getattr(point.drive, key):g}" for key in study.keys)
        figures = " | ".join(f"{point.delay(supply):.1f} | {point.energy(supply):.2f} | {point.product(supply):.4g}"
                             for supply in SUPPLIES)
        marks = []
        if point is chosen:
            marks.append("chosen")
        if point.drive == current:
            marks.append("drive table")
        rows.append(f"| {values} | {point.sites} | {point.area:.3f} | {figures} | {point.score():.4g} "
                    f"| {', '.join(marks)} |")
    return "\n".join(rows)


def cell_table(points):
    rows = ["| cell | sites | load (fF) | arc | " + " | ".join(
                f"rise {supply:g} V (ps) | fall {supply:g} V (ps) | energy {supply:g} V (fJ)" for supply in SUPPLIES)
            + " |", "|---" * (4 + 3 * len(SUPPLIES)) + "|"]
    for point in points:
        for arc in [figure.arc for figure in point.at(SUPPLIES[0])]:
            values = []
            for supply in SUPPLIES:
                figure = next(figure for figure in point.at(supply) if figure.arc == arc)
                values.append(f"{figure.rise_ps:.1f} | {figure.fall_ps:.1f} | {figure.energy_fj:.2f}")
            load = point.at(SUPPLIES[0])[0].load_ff
            rows.append(f"| {point.drive.name} | {point.sites} | {load:g} | {arc.label} | {' | '.join(values)} |")
    return "\n".join(rows)


def first_release_rows(points):
    """Every arc against the first release: energy and average delay at both supplies, as ratios."""
    rows = ["| cell | arc | " + " | ".join(f"energy {supply:g} V (fJ) | ratio | delay {supply:g} V (ps) | ratio"
                                         for supply in SUPPLIES) + " |", "|---" * (2 + 4 * len(SUPPLIES)) + "|"]
    for point in points:
        for arc in [figure.arc for figure in point.at(SUPPLIES[0])]:
            before = FIRST_RELEASE.get((point.drive.name, arc.pin))
            if before is None:
                raise SweepError(f"{point.drive.name} {arc.pin}: no figure of the first release")
            values = []
            for supply, (energy_before, delay_before) in zip(SUPPLIES, before):
                figure = next(figure for figure in point.at(supply) if figure.arc == arc)
                values.append(f"{figure.energy_fj:.1f} | {figure.energy_fj / energy_before:.3f} "
                              f"| {figure.average_ps:.1f} | {figure.average_ps / delay_before:.3f}")
            rows.append(f"| {point.drive.name} | {arc.pin} | {' | '.join(values)} |")
    return "\n".join(rows)


def kit_rows(points):
    """a21oi_1's A1 and B1 against the kit's figures, and whether each is within the share."""
    rows = ["| arc | supply | energy (fJ) | kit (fJ) | ratio | within 1.05 |", "|---|---|---|---|---|---|"]
    misses = []
    for point in points:
        for (cell, pin), kit in KIT_ENERGY.items():
            if point.drive.name != cell:
                continue
            for supply, reference in zip(SUPPLIES, kit):
                figure = next(figure for figure in point.at(supply) if figure.arc.pin == pin)
                ratio = figure.energy_fj / reference
                met = ratio <= KIT_SHARE
                if not met:
                    misses.append((cell, pin, supply, figure.energy_fj, reference))
                rows.append(f"| {cell} {pin} | {supply:g} V | {figure.energy_fj:.1f} | {reference:g} "
                            f"| {ratio:.3f} | {'yes' if met else 'no'} |")
    return "\n".join(rows), misses


def report(studies, points, choices, cells, command):
    table = drive_table.load()
    text = ["# Sizing study", "",
            f"This report is generated by `{command}` (edtrak/sweep.py). Each candidate is a drive table entry of "
            "one cell, built by `edtrak build` into its own folder, extracted by `signoff extract` with resistance "
            "as the characteriser's netlists are, and measured by edtrak/energy.py in "
            f"{ngspice_text()} at tt and 25 C with gmin 1e-15. Every input of the cell is switched through one "
            "full cycle with an input slew of 0.2 ns from 20% to 80%, with the other inputs at the sensitising "
            "state that holds the fewest of them high, into a load of 10 fF times the drive. VPB is tied to VPWR, "
            "as the taps tie it in a row. The energy is the charge drawn from VPWR and VPB over the cycle times "
            "VDD, less the load's C VDD^2, and a delay runs from 50% of the input to 50% of the output. On the "
            "first release's cells this bench gives the figures of the design review's bench (row Q5) within "
            "1.2%.", "",
            "A candidate's product at one supply is its area times the mean over its arcs of the average of rise "
            "and fall delay times the mean of the energy a cycle (um2 ps fJ). Its score is the geometric mean of "
            "the products at 3.3 V and 5.0 V. A series stack and a buffer's first stage take the least score. The "
            "unit inverter is swept the same way in Wp from Wn (0.75 um) to the largest p finger (2.0 um), and its "
            "widths change only where the least product is the same candidate at both supplies. The stacks and "
            "first stages are swept at the unit of the drive table, and a stack cell of drive 2 takes the widths "
            "of its drive-1 cell.", ""]
    for study in studies:
        chosen, rule = choices[study.name]
        current = table[study.cell]
        held = all(getattr(chosen.drive, key) == getattr(current, key) for key in study.keys)
        text += [f"## {study.name.capitalize()}", "",
                 f"Candidates of {study.cell}. The choice is {label(chosen.drive, study.keys)}, because {rule}. "
                 + ("The drive table holds it." if held else
                    f"The drive table holds {label(current, study.keys)}, not the choice."), "",
                 study_table(study, points[study.name], chosen, current), ""]
    kit, misses = kit_rows(cells)
    text += ["## Every logic cell", "",
             "Every logic cell as the drive table now gives it, built, extracted and measured as the candidates "
             "are.", "", cell_table(cells), "",
             "## Against the first release", "",
             "The first release's figures come from the same bench on the netlists that `signoff extract` wrote "
             "from the views of commit a2d8a1e. A ratio under 1 is an improvement.", "",
             first_release_rows(cells), "",
             "## a21oi_1 against the kit's cell", "",
             "The kit's figures are those of its own a21oi_1 on the bench of the design review (row Q5). The "
             "library aims at no more than 1.05 times them.", "", kit, ""]
    if misses:
        text += ["Not met: " + "; ".join(f"{cell} {pin} at {supply:g} V is {value:.1f} fJ against {reference:g} fJ"
                                         for cell, pin, supply, value, reference in misses) + ".", ""]
    return "\n".join(text), misses


def write_report(path, text):
    """Write the report, keeping the level shifter's section of the old one at its end, since
    edtrak/contention.py writes that section."""
    path = Path(path)
    old = path.read_text() if path.is_file() else ""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(contention.with_section(text, contention.section_of(old)))


LOGIC = ("edtrak__inv_1", "edtrak__inv_2", "edtrak__inv_4", "edtrak__inv_8", "edtrak__buf_2", "edtrak__buf_4",
         "edtrak__nand2_1", "edtrak__nand2_2", "edtrak__a21oi_1", "edtrak__a21oi_2")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edtrak.sweep", description="Size cells on their extracted "
                                     "netlists by area, delay and energy a cycle.")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "reports" / "sizing.md")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="studies to run (default: every study)")
    arguments = parser.parse_args(argv)
    studies = [study for study in STUDIES if not arguments.only or study.name in arguments.only]
    try:
        points = run(studies, arguments.work, arguments.workers)
        table = drive_table.load()
        choices = {study.name: choose(study, points[study.name], table[study.cell]) for study in studies}
        cells = library_points(LOGIC, arguments.work, arguments.workers)
    except (SweepError, drive_table.DriveError, energy.EnergyError, spice.SpiceError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    try:
        shown = arguments.report.resolve().relative_to(ROOT)
    except ValueError:
        shown = arguments.report
    command = f"python3 -m edtrak.sweep --report {shown}"
    text, misses = report(studies, points, choices, cells, command)
    write_report(arguments.report, text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
