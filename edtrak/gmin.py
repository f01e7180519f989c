"""gmin study of the characteriser's transients"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = (("default", None), (f"{characterise.GMIN:g}", characterise.GMIN))
KINDS = ("delay", "slew", "energy")
UNITS = {"delay": ("ps", 1e3), "slew": ("ps", 1e3), "energy": ("fJ", 1e3), "capacitance": ("fF", 1e3)}

# ngspice's words for a run that struggled or failed to converge
CONVERGENCE = re.compile(r"timestep too small|gmin stepping failed|source stepping failed|singular matrix|"
                         r"no convergence|iteration limit|trouble with", re.I)


class StudyError(Exception):
    """A run failed, or the two runs of a cell and corner do not hold the same figures."""


@dataclass
class Change:
    kind: str
    greatest: float = 0.0
    share: float = 0.0
    where: str = ""
    count: int = 0

    def take(self, first, second, where):
        """Keep the pair if it differs more than any before."""
        self.count += 1
        difference = abs(second - first)
        if difference > self.greatest:
            self.greatest, self.where = difference, where
            self.share = difference / max(abs(first), abs(second))


def compare(name, default, changed, changes):
    """Add the differences of one cell's tables and capacitances to the greatest of each kind."""
    if sorted(default["tables"]) != sorted(changed["tables"]):
        raise StudyError(f"{name}: the two runs hold different arcs")
    for key in sorted(default["tables"]):
        for kind in KINDS:
            first, second = default["tables"][key][kind], changed["tables"][key][kind]
            if len(first) != len(second) or any(len(a) != len(b) for a, b in zip(first, second)):
                raise StudyError(f"{name}: the {kind} tables of arc {key[0]} {key[1]} differ in size")
            for row, (a, b) in enumerate(zip(first, second)):
                for column, (x, y) in enumerate(zip(a, b)):
                    changes[kind].take(x, y, f"{name} arc {key[0]} {key[1]}, slew {row}, load {column}")
    if sorted(default["capacitance"]) != sorted(changed["capacitance"]):
        raise StudyError(f"{name}: the two runs hold different pins")
    for pin in sorted(default["capacitance"]):
        for edge, x, y in zip(("rise", "fall"), default["capacitance"][pin], changed["capacitance"][pin]):
            changes["capacitance"].take(x, y, f"{name} pin {pin} {edge}")


def convergence(folder):
    """Lines of ngspice's logs in a run folder that report trouble converging."""
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise StudyError(f"no ngspice log in {folder}")
    return [line.strip() for log in logs for line in log.read_text(errors="replace").splitlines()
            if CONVERGENCE.search(line)]


def job(name, netlist, corner, folder, views, transient_gmin):
    """One cell at one corner, with the transients at the default gmin or another."""
    start = time.monotonic()
    try:
        cell = characterise.cells_of([name], views)[0]
        result = characterise.characterise(cell, netlist, corner, folder, transient_gmin)
        return result, convergence(folder), "", time.monotonic() - start
    except (characterise.CharacteriseError, StudyError) as error:
        return None, [], str(error), time.monotonic() - start


def study(names, corners, extracted, views, work, workers):
    """Run every cell and corner both ways; returns the changes of each corner, those of each cell over every
    corner, and the failures."""
    rows, failures = [], []
    cells = {name: {kind: Change(kind) for kind in UNITS} for name in names}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for corner in corners:
            for name in names:
                netlist = Path(extracted) / f"{name}.spice"
                for label, gmin in VARIANTS:
                    folder = Path(work) / f"gmin_{label}" / corner.name / name
                    futures[(corner.name, name, label)] = pool.submit(job, name, netlist, corner, folder, views, gmin)
        for corner in corners:
            changes = {kind: Change(kind) for kind in UNITS}
            messages = {label: 0 for label, _ in VARIANTS}
            for name in names:
                found = {}
                for label, _ in VARIANTS:
                    result, lines, error, seconds = futures[(corner.name, name, label)].result()
                    print(f"gmin: {name} at {corner.name}, transients at {label} gmin: "
                          f"{'done' if result else 'failed'} in {seconds:.1f} s" + (f" ({error})" if error else ""),
                          flush=True)
                    if result is None:
                        failures.append(f"{name} at {corner.name}, {label} gmin: {error}")
                        continue
                    found[label] = result
                    messages[label] += len(lines)
                    if lines:
                        failures.append(f"{name} at {corner.name}, {label} gmin: {lines[0]}")
                if len(found) == len(VARIANTS):
                    try:
                        compare(name, *found.values(), changes)
                        compare(f"{name} at {corner.name}", *found.values(), cells[name])
                    except StudyError as error:
                        failures.append(str(error))
            rows.append((corner.name, changes, messages))
    return rows, cells, failures


def shown(changes):
    return [f"{changes[kind].greatest * UNITS[kind][1]:.3g} {UNITS[kind][0]} ({changes[kind].share:.2%})"
            for kind in UNITS]


def report_text(rows, cells, failures, command, version):
    lines = ["# gmin of the transients", "",
             f"This report is generated by `{command}`. It characterises {len(cells)} cells at every corner of the "
             "specification twice, once with the transients at ngspice's default gmin (1e-12) and once at "
             f"{characterise.GMIN:g}, the gmin of the leakage points, and gives the greatest change of any table "
             "value or pin capacitance between the two. The leakage points run at "
             f"{characterise.GMIN:g} in both. Every run is {version} on one thread.", "",
             "| corner | delay | transition | internal energy | pin capacitance | convergence messages |",
             "|---|---|---|---|---|---|"]
    for corner, changes, messages in rows:
        counts = " and ".join(str(count) for count in messages.values())
        lines.append(f"| {corner} | {' | '.join(shown(changes))} | {counts} |")
    lines += ["", "Each change is given with its share of the larger of the two values. Convergence messages count "
              "the log lines of the default and the changed runs that report a timestep too small, failed gmin or "
              "source stepping, a singular matrix or no convergence.", "",
              "| corner | figure | greatest change at |", "|---|---|---|"]
    for corner, changes, _ in rows:
        for kind, change in changes.items():
            lines.append(f"| {corner} | {kind} | {change.where or 'no change'} |")
    lines += ["", "## By cell", "", "The greatest change of each cell over the four corners.", "",
              "| cell | delay | transition | internal energy | pin capacitance |", "|---|---|---|---|---|"]
    for name, changes in cells.items():
        lines.append(f"| {name} | {' | '.join(shown(changes))} |")
    lines.append("")
    if failures:
        lines += ["## Failures", ""] + [f"- {failure}" for failure in failures] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.gmin",
                                     description="Characterise cells with the transients at two values of gmin.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--views", type=Path, default=ROOT / "build" / "views")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "gmin")
    parser.add_argument("--report", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        corners = characterise.corners()
        version = characterise.spice.version()
    except (characterise.CharacteriseError, characterise.spice.SpiceError) as error:
        print(f"edtrak.gmin: {error}", file=sys.stderr)
        return 1
    workers = len(os.sched_getaffinity(0))
    rows, cells, failures = study(arguments.cells, corners, arguments.extracted, arguments.views, arguments.work,
                                  workers)
    command = f"python3 -m edtrak.gmin {' '.join(arguments.cells)} --report {arguments.report}"
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(report_text(rows, cells, failures, command, version))
    for failure in failures:
        print(f"edtrak.gmin: {failure}", file=sys.stderr)
    print(f"gmin: report {arguments.report}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
