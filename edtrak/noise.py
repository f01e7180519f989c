"""Noise margins of the logic cells"""

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise
from . import drives
from . import spice

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m edtrak.noise --report reports/noise_margins.md"
BENCH = ROOT / "benches" / "vtc.sp"
CONFIG = Path("signoff/central.toml")
CELLS = ("edtrak__inv_1", "edtrak__inv_4", "edtrak__a21oi_1")
LIBRARY_BENCH = ROOT / "benches" / "vtc_library.sp"
LIBRARY = ("edtrak__inv_1", "edtrak__inv_2", "edtrak__inv_4", "edtrak__inv_8", "edtrak__buf_2", "edtrak__buf_4",
           "edtrak__nand2_1", "edtrak__nand2_2", "edtrak__a21oi_1", "edtrak__a21oi_2")

# Logic functions, adding the buffer and nand2, which the characteriser's table lacks
FUNCTIONS = {**characterise.FUNCTIONS, "buf": {"X": "A"}, "nand2": {"Y": "!(A&B)"}}
COUNTS = {2: "two", 3: "three", 4: "four"}

# Operating points of the cross-check, either side of each reported point, spaced by a share of VDD
CHECK_STEP = 0.001
CHECK_STEPS = 50
AGREEMENT = 0.02

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    """A curve, a deck or an ngspice run gave no usable noise margin."""


@dataclass(frozen=True)
class Sweep:
    cell: str
    pin: str
    output: str
    side: tuple
    name: str
    inverting: bool = True

    @property
    def side_text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.side) or "none"


@dataclass
class Margins:
    sweep: Sweep
    vdd: float
    vil: float
    vih: float
    vol: float
    voh: float
    check_vil: float = math.nan
    check_vih: float = math.nan

    @property
    def nml(self):
        return (self.vil - self.vol) / self.vdd

    @property
    def nmh(self):
        return (self.voh - self.vih) / self.vdd

    @property
    def disagreement(self):
        """The larger gap between the bench and the operating points, as a share of VDD."""
        return max(abs(self.check_vil - self.vil), abs(self.check_vih - self.vih)) / self.vdd


def cells_of(names, views=(ROOT / "build" / "views",)):
    """The logic cells, with their ports from the CDL in the first folder of views that holds it."""
    try:
        table = drives.load(ROOT / "cells" / "drives.toml")
    except drives.DriveError as error:
        raise NoiseError(str(error)) from None
    found = []
    for name in names:
        if name not in table:
            raise NoiseError(f"{name} is not in the drive table")
        function = table[name].function
        if function not in FUNCTIONS:
            raise NoiseError(f"{name}: {function} has no logic function")
        paths = [Path(folder) / "cdl" / f"{name}.cdl" for folder in views]
        path = next((path for path in paths if path.is_file()), None)
        if path is None:
            raise NoiseError(f"{name}: no CDL in {', '.join(str(folder) for folder in views)}")
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", path.read_text(), re.M | re.I)
        if not match:
            raise NoiseError(f"{path} has no .subckt {name}")
        cell = characterise.Cell(name, function, table[name].drive, 0.0, match.group(1).split(), FUNCTIONS[function])
        missing = [port for port in cell.outputs if port not in cell.ports]
        if missing:
            raise NoiseError(f"{path}: the ports of {name} lack its output {' '.join(missing)}")
        if not cell.inputs:
            raise NoiseError(f"{name} has no input to sweep")
        found.append(cell)
    return found


def sweeps_of(cells):
    """Every input of every cell in each of its sensitising side states, named as the bench names them."""
    found = []
    for cell in cells:
        short = cell.name.removeprefix("edtrak__")
        for arc in characterise.arcs_of(cell):
            if arc.sense not in ("negative_unate", "positive_unate"):
                raise NoiseError(f"{cell.name}: {arc.pin} to {arc.output} is {arc.sense}, and only a unate "
                                 "input has a single transfer curve in each side state")
            for side in arc.states:
                name = f"{short}_{arc.pin}"
                if arc.when:
                    name += "_" + "".join(str(level) for level in side.values())
                found.append(Sweep(cell.name, arc.pin, arc.output, tuple(side.items()), name.lower(),
                                   arc.sense == "negative_unate"))
    return found


# Curve analysis
def slopes(inputs, outputs):
    """Finite-difference slopes of a curve at the midpoints of its steps, as (input, slope)."""
    if len(inputs) != len(outputs):
        raise NoiseError(f"a curve has {len(inputs)} inputs and {len(outputs)} outputs")
    if len(inputs) < 3:
        raise NoiseError(f"a curve of {len(inputs)} points is too short for a slope")
    found = []
    for (x0, y0), (x1, y1) in zip(zip(inputs, outputs), zip(inputs[1:], outputs[1:])):
        if not all(math.isfinite(value) for value in (x0, y0, x1, y1)):
            raise NoiseError(f"a curve holds a value that is not a number near {x0}")
        if x1 <= x0:
            raise NoiseError(f"the inputs of a curve must rise, and {x1} follows {x0}")
        found.append(((x0 + x1) / 2, (y1 - y0) / (x1 - x0)))
    return found


def unity_point(inputs, outputs, edge, inverting=True):
    """The input where the slope first falls through -1 (edge "fall", VIL) or last rises through it ("rise", VIH).
    A non-inverting curve is read at +1 instead, first rising through it for VIL and last falling for VIH."""
    # Turn the slopes of a non-inverting curve over, so that both senses are read at -1
    sign = 1 if inverting else -1
    target = "-1" if inverting else "+1"
    points = [(place, sign * slope) for place, slope in slopes(inputs, outputs)]
    place, steepest = min(points, key=lambda point: point[1])
    if steepest > -1:
        raise NoiseError(f"the slope never reaches {target} (steepest {sign * steepest:.4g} at {place:.4g} V), "
                         "so the curve has no unity-gain point")
    found = []
    for (x0, g0), (x1, g1) in zip(points, points[1:]):
        falling = g0 > -1 >= g1
        rising = g0 <= -1 < g1
        if (edge == "fall" and falling) or (edge == "rise" and rising):
            found.append(x0 + (-1 - g0) * (x1 - x0) / (g1 - g0))
    if not found:
        side = "starts" if edge == "fall" else "ends"
        raise NoiseError(f"the curve {side} steeper than {target}, so its {'VIL' if edge == 'fall' else 'VIH'} "
                         f"lies outside {inputs[0]:.4g} to {inputs[-1]:.4g} V")
    return found[0] if edge == "fall" else found[-1]


def unity_gain(inputs, outputs, inverting=True):
    """VIL and VIH of a falling transfer curve, or of a rising one where inverting is false."""
    return unity_point(inputs, outputs, "fall", inverting), unity_point(inputs, outputs, "rise", inverting)


def least(rows, kind):
    """The row with the least margin of a kind ("nml" or "nmh"); equal margins go to the first row."""
    if not rows:
        raise NoiseError("no input was measured")
    return min(rows, key=lambda row: getattr(row, kind))


# Bench deck
def netlist_lines(netlists):
    lines = []
    for name, path in netlists.items():
        if not Path(path).is_file():
            raise NoiseError(f"{name}: no extracted netlist {path}")
        lines.append(f".include {Path(path).resolve()}")
    return lines


def header(corner, netlists):
    """Models, temperature, supply and cells of a corner, as signoff puts them ahead of a bench."""
    try:
        models = characterise.model_lines(corner)
    except characterise.CharacteriseError as error:
        raise NoiseError(str(error)) from None
    return models + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"] + netlist_lines(netlists)


def bench_deck(corner, netlists, bench=BENCH):
    """The vtc bench with the header of a corner after its title line."""
    try:
        lines = Path(bench).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read the bench {bench} ({error})") from None
    if not lines or not lines[0].startswith("*"):
        raise NoiseError(f"{bench} does not begin with a title line")
    return "\n".join([lines[0]] + header(corner, netlists) + lines[1:]) + "\n"


def figures_of(text):
    """Every "name = value" line of ngspice's output, as lists of strings by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    return found


def figure(found, name):
    """One finite figure that was printed once."""
    values = found.get(name)
    if not values:
        raise NoiseError(f"ngspice printed no {name}, so a measurement failed or the deck lacks it")
    if len(values) > 1:
        raise NoiseError(f"ngspice printed {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise NoiseError(f"cannot read {name} = {values[0]}") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} = {values[0]} is not a number")
    return value


def bench_margins(text, sweeps, vdd):
    """The margins of every sweep from the bench's output, held to the least shares that the bench prints."""
    found = figures_of(text)
    expected = {sweep.name for sweep in sweeps}
    extra = sorted(name[4:] for name in found if name.startswith("vil_") and name[4:] not in expected)
    if extra:
        raise NoiseError(f"the bench sweeps {', '.join(extra)}, which no arc of the cells names")
    rows = [Margins(sweep, vdd, *(figure(found, f"{kind}_{sweep.name}") for kind in ("vil", "vih", "vol", "voh")))
            for sweep in sweeps]

    # Refuse output levels the wrong way round, which a deck gives when it takes a curve in the wrong sense
    for row in rows:
        if not row.voh > row.vol:
            raise NoiseError(f"the bench gives {row.sweep.name} VOH {row.voh:.4g} V and VOL {row.vol:.4g} V, the wrong "
                             f"way round for {'an inverting' if row.sweep.inverting else 'a non-inverting'} input")

    # Hold the least that the bench prints to the least of its rows
    for kind in ("nml", "nmh"):
        printed = figure(found, f"{kind}_share")
        computed = getattr(least(rows, kind), kind)
        if abs(printed - computed) > 1e-6:
            raise NoiseError(f"the bench prints {kind}_share = {printed:.6g}, but its least row is {computed:.6g}")
    return rows


# Operating-point cross-check
def check_deck(cells, sweeps, netlists, corner, rows):
    """One deck of operating points either side of every VIL and VIH that the bench reported."""
    by_name = {cell.name: cell for cell in cells}
    lines = [f"* Operating points around VIL and VIH at {corner.name}"] + header(corner, netlists)
    lines.append("Vdd vpwr 0 {vdd}")
    for sweep in sweeps:
        cell = by_name[sweep.cell]
        side = dict(sweep.side)
        nodes = []
        for port in cell.ports:
            if port in ("VPWR", "VPB"):
                nodes.append("vpwr")
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            elif port == sweep.pin:
                nodes.append(f"in_{sweep.name}")
            elif port == sweep.output:
                nodes.append(f"y_{sweep.name}")
            elif port in side:
                nodes.append("vpwr" if side[port] else "0")
            else:
                raise NoiseError(f"{cell.name}: port {port} has no level in the side state {sweep.side_text}")
        lines += [f"Vin_{sweep.name} in_{sweep.name} 0 0", f"X{sweep.name} {' '.join(nodes)} {cell.name}"]

    # Step every input together, so that one operating point serves every sweep. Print 12 digits, because
    # ngspice's default 7 leave too little of a 0.1% step for a finite difference
    lines += [".control", "set numdgt=12"]
    targets = {row.sweep.name: (row.vil, row.vih) for row in rows}
    step = CHECK_STEP * corner.vdd
    for index, kind in enumerate(("vil", "vih")):
        for k in range(-CHECK_STEPS, CHECK_STEPS + 1):
            for sweep in sweeps:
                lines.append(f"alter vin_{sweep.name} dc = {targets[sweep.name][index] + k * step:.9g}")
            lines += ["op", f"echo point {kind} {k}",
                      "print " + " ".join(f"in_{sweep.name} y_{sweep.name}" for sweep in sweeps)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_curves(text, sweeps):
    """The input and output at every operating point, as {(sweep name, "vil" or "vih"): (inputs, outputs)}."""
    curves = {(sweep.name, kind): ([], []) for sweep in sweeps for kind in ("vil", "vih")}
    point = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            if len(words) != 3 or words[1] not in ("vil", "vih"):
                raise NoiseError(f"cannot read '{line.strip()}'")
            point = words[1]
            continue
        match = FIGURE.match(line)
        if not point or not match:
            continue
        node = match.group(1).lower()
        kind, _, name = node.partition("_")
        if kind not in ("in", "y"):
            continue
        if (name, point) not in curves:
            raise NoiseError(f"the cross-check printed {node}, which no sweep names")
        try:
            curves[(name, point)][0 if kind == "in" else 1].append(float(match.group(2)))
        except ValueError:
            raise NoiseError(f"cannot read '{line.strip()}'") from None
    for (name, kind), (inputs, outputs) in curves.items():
        if len(inputs) != 2 * CHECK_STEPS + 1 or len(outputs) != 2 * CHECK_STEPS + 1:
            raise NoiseError(f"the cross-check gave {len(inputs)} inputs and {len(outputs)} outputs of {name} "
                             f"around {kind.upper()}, where {2 * CHECK_STEPS + 1} operating points were run")
    return curves


def cross_check(text, rows):
    """Find VIL and VIH again from the operating points, by finite differences."""
    curves = check_curves(text, [row.sweep for row in rows])
    for row in rows:
        for kind, edge in (("vil", "fall"), ("vih", "rise")):
            inputs, outputs = curves[(row.sweep.name, kind)]
            try:
                value = unity_point(inputs, outputs, edge, row.sweep.inverting)
            except NoiseError as error:
                raise NoiseError(f"{row.sweep.name} around {kind.upper()}: {error}") from None
            setattr(row, f"check_{kind}", value)
    return rows


# One corner
def run_deck(text, folder, name):
    try:
        return spice.run(text, folder, name)
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None


def measure(corner, cells, netlists, folder, bench=BENCH):
    """Run the bench at one corner, then the operating points around what it found; returns the rows."""
    sweeps = sweeps_of(cells)
    output = run_deck(bench_deck(corner, netlists, bench), folder, "vtc")
    rows = bench_margins(output, sweeps, corner.vdd)
    output = run_deck(check_deck(cells, sweeps, netlists, corner, rows), folder, "vtc_check")
    return cross_check(output, rows)


def corner_job(corner, cells, netlists, folder, bench=BENCH):
    """One worker's corner; returns the rows or the error's text."""
    start = time.monotonic()
    try:
        rows = measure(corner, cells, netlists, folder, bench)
    except NoiseError as error:
        return corner, None, str(error), time.monotonic() - start
    return corner, rows, "", time.monotonic() - start


# Limits of the locked rows
def limits(path=characterise.LIMITS):
    """The least share of each figure, as {("nml" or "nmh", stretch): min}."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NoiseError(f"cannot read {path} ({error})") from None
    found = {}
    for row in table.get("spec", []):
        kind = {"vtc.nml_share": "nml", "vtc.nmh_share": "nmh"}.get(row.get("figure"))
        if kind and "min" in row:
            found[(kind, bool(row.get("stretch", False)))] = float(row["min"])
    for key in (("nml", False), ("nmh", False)):
        if key not in found:
            raise NoiseError(f"{path} has no row that holds vtc.{key[0]}_share")
    return found


# Report
def ngspice_version():
    try:
        return spice.version()
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None


def report(results, bounds, version, work, cells=None, bench=BENCH, config=CONFIG, command=COMMAND):
    low, high = bounds[("nml", False)], bounds[("nmh", False)]
    stretch = sorted({bounds[key] for key in (("nml", True), ("nmh", True)) if key in bounds})
    cells = cells if cells is not None else cells_of(CELLS, (ROOT / "views",))
    buffers = any(not row.sweep.inverting for _, rows in results for row in rows)
    if Path(bench) == BENCH:
        scope, source = "the central logic cells", "the deck of signoff's `vtc` bench"
    else:
        names = [cell.name.removeprefix("edtrak__") for cell in cells]
        scope = "the logic cells " + (", ".join(names[:-1]) + " and " if len(names) > 1 else "") + names[-1]
        source = f"the deck `{relative(bench)}`"
    views = ", which are the build's copies of the committed views" if Path(config) == CONFIG else ""
    lines = ["# Noise margins", "",
             f"This report is generated by `{command}`. It gives the DC noise margins of every input of {scope} "
             f"at each CI corner from {source}, and checks the deck's VIL and "
             "VIH against a separate set of operating points. signoff runs the same deck under its own ngspice "
             "settings, so its figures can differ from these in the fourth decimal.", "",
             "## Testbench", "",
             "The cells are the RC netlists that `signoff extract` writes from the layouts that "
             f"`{config}` names{views}. Each corner "
             "uses the kit's models from `libs.tech/combined` for its process, resistors and capacitors, as the "
             f"characteriser does. Every run is {version} on one thread. The decks and logs of the run are in "
             f"`{work}`, and you can rerun any deck there with `ngspice -b`.", "",
             f"The bench `{relative(bench)}` sweeps one input from 0 to VDD in steps of 0.1% of VDD, with every other "
             f"input of the cell at a sensitising level. {side_states(cells)}ngspice's `deriv` gives the slope of the "
             "output, and VIL and VIH are the first "
             "and the last input at which it passes -1. VOH and VOL are the outputs with the input at 0 and at VDD, "
             "the levels of a logic 1 and 0, and the margins are NML = VIL - VOL and NMH = VOH - VIH, as shares of "
             "VDD. Read at the unity-gain points instead, VOL and VOH would take the margins of the output's slope "
             "twice, once in VIL or VIH and once in the output level."
             + (" A buffer does not invert, so its VIL and VIH are where the slope passes +1, and its VOL and VOH "
                "are the outputs with the input at 0 and at VDD." if buffers else ""), "",
             "The cross-check runs a second deck at each corner, in a process of its own. It sets "
             f"{2 * CHECK_STEPS + 1} operating points spaced {CHECK_STEP * 100:g}% of VDD apart around each VIL "
             "and VIH that the bench reported, takes the slope between neighbouring points by finite differences "
             f"and interpolates where it passes -1{' (+1 for a buffer)' if buffers else ''}. The two must agree "
             f"within {AGREEMENT * 100:g}% of VDD.", "",
             "## Least margins", ""]
    text = f"The locked rows hold each share to at least {low:g}" + ("" if high == low else f" (NML) and {high:g} (NMH)")
    if stretch:
        text += f" at every corner, and the stretch rows to {' and '.join(f'{value:g}' for value in stretch)}."
    lines += [text + ("" if stretch else " at every corner."), "",
              "| corner | VDD (V) | least NML | set by | least NMH | set by | locked rows |",
              "|---|---|---|---|---|---|---|"]
    for corner, rows in results:
        low_row, high_row = least(rows, "nml"), least(rows, "nmh")
        missed = [name for name, value, bound in (("NML", low_row.nml, low), ("NMH", high_row.nmh, high))
                  if value < bound]
        verdict = f"{' and '.join(missed)} missed" if missed else "met"
        lines.append(f"| {corner.name} | {corner.vdd:.2f} | {low_row.nml:.3f} | {where(low_row)} | "
                     f"{high_row.nmh:.3f} | {where(high_row)} | {verdict} |")
    lines += ["", "## Every input", "",
              "Voltages are in V. The two check columns are the cross-check's VIL and VIH, and the gap is the larger "
              "of their differences from the bench, as a share of VDD.", "",
              "| corner | cell | input | side | VIL | VIH | VOL | VOH | NML | NMH | VIL check | VIH check | gap |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, rows in results:
        for row in rows:
            lines.append(f"| {corner.name} | {row.sweep.cell} | {row.sweep.pin} | {row.sweep.side_text} | "
                         f"{row.vil:.4f} | {row.vih:.4f} | {row.vol:.4f} | {row.voh:.4f} | {row.nml:.3f} | "
                         f"{row.nmh:.3f} | {row.check_vil:.4f} | {row.check_vih:.4f} | {row.disagreement:.5f} |")
    gap = max(row.disagreement for _, rows in results for row in rows)
    lines += ["", f"The largest gap is {gap:.5f} of VDD, {'within' if gap <= AGREEMENT else 'outside'} the limit.", ""]
    return "\n".join(lines)


def relative(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


def side_states(cells):
    """The sentence on each input that several side states sensitise, with a trailing space, or nothing."""
    text = ""
    for function in dict.fromkeys(cell.function for cell in cells):
        group = [cell for cell in cells if cell.function == function]
        owner = group[0].name.removeprefix("edtrak__") if len(group) == 1 else f"each {function}"
        arcs = [arc for arc in characterise.arcs_of(group[0]) if arc.when]
        for pin in dict.fromkeys(arc.pin for arc in arcs):
            count = sum(arc.pin == pin for arc in arcs)
            others = " and ".join(other for other in group[0].inputs if other != pin)
            text += f"{pin} of {owner} has {COUNTS.get(count, count)} sensitising states of {others}, and each is swept. "
    return text


def command_of(arguments):
    """The command line of a run, as the report quotes it."""
    words = ["python3 -m edtrak.noise", "--report", str(relative(arguments.report))]
    if Path(arguments.deck) != BENCH:
        words += ["--deck", str(relative(arguments.deck))]
    if tuple(arguments.cells) != CELLS:
        words += ["--cells", *arguments.cells]
    if Path(arguments.config) != CONFIG:
        words += ["--config", str(arguments.config)]
    return " ".join(words)


def where(row):
    side = "" if row.sweep.side_text == "none" else f" ({row.sweep.side_text})"
    return f"{row.sweep.cell.removeprefix('edtrak__')} {row.sweep.pin}{side}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.noise", description="Measure the noise margins of the logic cells.")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "noise_margins.md")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="signoff configuration that names the layouts of the cells (default: %(default)s)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "noise")
    parser.add_argument("--deck", type=Path, default=BENCH,
                        help=f"bench deck, such as {relative(LIBRARY_BENCH)} for the whole library "
                             f"(default: {relative(BENCH)})")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), metavar="CELL",
                        help="cells that the deck sweeps (default: the central logic cells)")
    parser.add_argument("--views", type=Path, nargs="+", default=[ROOT / "build" / "views"],
                        help="folders whose cdl/ holds the cells' ports, searched in order (default: build/views)")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        bounds = limits()
        version = ngspice_version()
        corner_list = characterise.corners()
        cells = cells_of(arguments.cells, arguments.views)

        # Extract the cells as signoff does
        print(f"noise: extracting {' '.join(arguments.cells)}", flush=True)
        netlists = characterise.extract(arguments.config, list(arguments.cells), arguments.work / "extracted",
                                        arguments.work / "extract")
    except (NoiseError, characterise.CharacteriseError) as error:
        print(f"edtrak.noise: {error}", file=sys.stderr)
        return 1

    # Run each corner in its own worker
    results, failed = [], False
    with ThreadPoolExecutor(max_workers=len(corner_list)) as pool:
        futures = [pool.submit(corner_job, corner, cells, netlists, arguments.work / corner.name, arguments.deck)
                   for corner in corner_list]
        for future in futures:
            corner, rows, error, seconds = future.result()
            if error:
                print(f"noise: {corner.name} failed in {seconds:.1f} s ({error})", flush=True)
                failed = True
                continue
            print(f"noise: {corner.name} done in {seconds:.1f} s, least NML {least(rows, 'nml').nml:.3f}, "
                  f"least NMH {least(rows, 'nmh').nmh:.3f}, largest gap {max(row.disagreement for row in rows):.5f} "
                  "of VDD", flush=True)
            results.append((corner, rows))
    if failed:
        print("edtrak.noise: no report is written, because a corner failed", file=sys.stderr)
        return 1

    # Write the report, even when the cross-check disagrees, so that the gap can be read
    try:
        work = arguments.work.resolve().relative_to(ROOT)
    except ValueError:
        work = arguments.work
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(report(results, bounds, version, work, cells, arguments.deck, arguments.config,
                                       command_of(arguments)))
    print(f"noise: wrote {arguments.report} in {time.monotonic() - start:.0f} s", flush=True)
    apart = [(corner.name, row.sweep.name) for corner, rows in results for row in rows
             if not row.disagreement <= AGREEMENT]
    if apart:
        print(f"edtrak.noise: the cross-check disagrees by more than {AGREEMENT:g} of VDD at "
              f"{', '.join(f'{name} ({corner})' for corner, name in apart)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
