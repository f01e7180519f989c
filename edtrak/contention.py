"""Level shifter sizing at the contention corner"""

import argparse
import dataclasses
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise
from . import drives as drive_table
from . import rules as rule_table
from . import schematic, spice
from .revision import commit

ROOT = Path(__file__).resolve().parent.parent
CELL = "edtrak__lsbuf_lv2hv_1"
LIMITS = ROOT / "signoff" / "lsbuf.limits.toml"
POWERUP = ROOT / "benches" / "lsbuf_powerup.sp"
CONTENTION = "sf_n40C_5v50_lv1v60"
TYPICAL = ("tt_025C_3v30_lv1v80", "tt_025C_5v00_lv1v80")
HEADING = "## Level shifter"
PORTS = ("A", "LVPWR", "VGND", "VNB", "VPB", "VPWR", "X")

# Sweep of pull_wn at each latch depth
DEPTHS = (1, 2, 3)
CHOSEN_DEPTH = 2
SMALLEST, LARGEST = 0.42, 2.0
COARSE = 0.05
GRID = 0.005

# Two pull-down fingers a side, which the placer needs
TWO_FINGERS = (1.0, 2.0)
DELAY_WIDTHS = (1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 2.0)
LATCH_WIDTHS = (0.45, 0.5, 0.6, 0.75, 1.0)

# Stimulus in ns. The input slew is 0.2 ns from 20% to 80%, so the straight ramp lasts 0.2 / 0.6 ns.
EDGE_NS = 1.0
SLEW_NS = 0.2
RAMP_NS = round(SLEW_NS / 0.6, 6)
WINDOW_NS = 20.0
STEP_NS = 0.005
LOAD_FF = 10.0

# Switching thresholds as shares of VDD
LOW, HIGH = 0.1, 0.9

# Operating points run at 1 fS, because ngspice's default gmin of 1 pS across every junction would swamp the
# off currents
GMIN = 1e-15

# Power-up bench and its runs
POWERUP_CORNER = "tt_025C_3v30_lv1v80"
POWERUP_RUNS = (("vpwr_first", 0), ("vpwr_first", 1), ("lvpwr_first", 0), ("lvpwr_first", 1))

# Hand check tolerance
HAND_LIMIT = 0.10

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STATIC = re.compile(rf"^static_point (\d+)((?: {NUMBER}){{4}})$")
CURRENT = re.compile(rf"^device_current ({NUMBER})$")
MEASURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"^\s*(meas\b.*\bfailed!|Error: measure\b.*|.*\bno such (?:vector|variable)\b.*)$", re.M | re.I)


class ContentionError(Exception):
    """A netlist, a corner, an ngspice run or one of its figures could not be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vlv: float
    res: str = "nom"
    cap: str = "nom"

    def models(self):
        return characterise.model_lines(characterise.Corner(self.name, self.process, self.temp, self.vdd, self.res,
                                                            self.cap))


@dataclass(frozen=True)
class Limits:
    static_na: float
    static_stretch_na: float
    delay_ns: float
    delay_stretch_ns: float


@dataclass(frozen=True)
class Switching:
    """X's response to one cycle of A: its level before A rises, the time from A at half LVPWR to X past 90% of
    VDD and to X past 10%, X at the end of each window, and the delays to X at half VDD."""
    vdd: float
    window_ns: float
    start: float
    rise_ns: float | None
    fall_ns: float | None
    end_high: float
    end_low: float
    delay_rise_ns: float | None
    delay_fall_ns: float | None

    @property
    def switches(self):
        return (self.start <= LOW * self.vdd
                and self.rise_ns is not None and self.rise_ns <= self.window_ns and self.end_high >= HIGH * self.vdd
                and self.fall_ns is not None and self.fall_ns <= self.window_ns and self.end_low <= LOW * self.vdd)

    @property
    def slower_switch_ns(self):
        return max(self.rise_ns, self.fall_ns) if self.switches else None

    @property
    def slower_delay_ns(self):
        if self.delay_rise_ns is None or self.delay_fall_ns is None:
            return None
        return max(self.delay_rise_ns, self.delay_fall_ns)


@dataclass(frozen=True)
class Static:
    """Supply currents in nA drawn with A held at one level, and X's level there."""
    a_high: bool
    vpwr_na: float
    lvpwr_na: float
    x: float

    @property
    def total_na(self):
        return self.vpwr_na + self.lvpwr_na


@dataclass(frozen=True)
class Powerup:
    order: str
    a_high: bool
    early_share: float
    x_share: float
    current_na: float

    def settled(self):
        return self.x_share >= HIGH if self.a_high else self.x_share <= LOW


# Specification
def specification(path=LIMITS):
    """The corners of the level shifter's locked specification and the limits of its static current and delay
    rows."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ContentionError(f"cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ContentionError(f"{path}: malformed ({error})") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                  float(entry["params"]["vlv"]), entry.get("res", "nom"), entry.get("cap", "nom")))
        except (KeyError, TypeError, ValueError) as error:
            raise ContentionError(f"{path}: a corner lacks {error}") from None
    if not corners:
        raise ContentionError(f"{path}: no corner")

    # Read the binding and stretch rows
    rows = {}
    for spec in table.get("spec", []):
        key = (spec.get("figure"), bool(spec.get("stretch", False)))
        if key in rows:
            raise ContentionError(f"{path}: two rows of {key[0]}{' (stretch)' if key[1] else ''}")
        rows[key] = spec.get("max")
    limits = []
    for figure in ("static.current_na", "shift.delay_ns"):
        for stretch in (False, True):
            value = rows.get((figure, stretch))
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise ContentionError(f"{path}: no positive max for {figure}{' (stretch)' if stretch else ''}")
            limits.append(float(value))
    return corners, Limits(*limits)


def corner_named(corners, name):
    found = [corner for corner in corners if corner.name == name]
    if not found:
        raise ContentionError(f"the specification has no corner {name}")
    return found[0]


# Candidates
def candidate(base, depth, width):
    """The drive table's entry with the pull-down width and the latch's stack depth set; latch_wp stays its own."""
    return dataclasses.replace(base, pull_wn=round(width, 3), latch_stack=depth)


def fingers(drive, rules=None):
    pull = drive_table.shifter(rules or rule_table.load(), drive)["pull"]
    return pull.count, pull.wn


def coarse_widths():
    """The sweep's grid: the smallest finger, then every COARSE step up to the largest width."""
    step, first, last = round(COARSE / GRID), round(SMALLEST / GRID), round(LARGEST / GRID)
    units = [first] + list(range(math.ceil(first / step + 1e-9) * step, last + 1, step))
    return [round(unit * GRID, 3) for unit in units]


def netlist(drive, folder):
    """Write the candidate's schematic from the template and have xschem netlist it; returns the CDL."""
    views = Path(folder).resolve() / "views"
    try:
        schematic.write(CELL, drives={CELL: drive}, out=views)
        return schematic.netlist(CELL, out=views)
    except (schematic.SchematicError, drive_table.DriveError) as error:
        raise ContentionError(f"{drive.pull_wn:g} um, stack {drive.latch_stack}: {error}") from None


# Decks
def cell_ports(path):
    """The ports of the cell's subcircuit in a netlist, which must be the level shifter's."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ContentionError(f"cannot read the netlist {path} ({error.strerror})") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == CELL:
            if sorted(words[2:]) != sorted(PORTS):
                raise ContentionError(f"{path}: ports {' '.join(words[2:])} are not {' '.join(PORTS)}")
            return words[2:]
    raise ContentionError(f"{path}: no .subckt {CELL}")


def instance(path, nodes):
    """The cell's instance line, with its ports in the netlist's order."""
    return f"Xdut {' '.join(nodes[port] for port in cell_ports(path))} {CELL}"


def header(title, corner, path):
    return [f"* {title}"] + corner.models() + [f".temp {corner.temp:g}", f".include {Path(path).resolve()}"]


def stimulus(corner, window_ns):
    """A rises at EDGE_NS and falls once its window has passed; returns the source's points and the stop time."""
    rise, fall = EDGE_NS, EDGE_NS + window_ns + RAMP_NS
    stop = EDGE_NS + 2 * (window_ns + RAMP_NS)
    points = (f"0 0 {rise:g}n 0 {rise + RAMP_NS:g}n {corner.vlv:g} {fall:g}n {corner.vlv:g} "
              f"{fall + RAMP_NS:g}n 0")
    return points, stop


def transient_deck(path, corner, window_ns=WINDOW_NS):
    """One cycle of A into the cell with 10 fF on X, each level held for the window, written to wave.txt."""
    points, stop = stimulus(corner, window_ns)
    nodes = {"A": "a", "LVPWR": "lvpwr", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "X": "x"}
    lines = header(f"level shifter through one cycle of A at {corner.name}", corner, path)
    lines += [f"Vpwr vpwr 0 {corner.vdd:g}", f"Vlv lvpwr 0 {corner.vlv:g}", f"Va a 0 pwl({points})",
              instance(path, nodes), f"Cload x 0 {LOAD_FF:g}f",
              ".control", "set noaskquit", f"tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n", "set wr_singlescale",
              "set wr_vecnames", "wrdata wave.txt v(a) v(x)", ".endc", ".end", ""]
    return "\n".join(lines)


def static_deck(path, corner):
    """Operating points with A held at 0 and at LVPWR, X unloaded; VPB hangs on VPWR's source."""
    nodes = {"A": "a", "LVPWR": "lvpwr", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "X": "x"}
    lines = header(f"level shifter static current at {corner.name}", corner, path)
    lines += [f".option gmin={GMIN:g}", f"Vpwr vpwr 0 {corner.vdd:g}", f"Vlv lvpwr 0 {corner.vlv:g}", "Va a 0 0",
              instance(path, nodes), ".control", "set noaskquit"]
    for index, level in enumerate((0.0, corner.vlv)):
        lines += [f"alter @va[dc] = {level:g}", "op",
                  f"echo static_point {index} $&v(a) $&i(vpwr) $&i(vlv) $&v(x)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Waveforms
def read_wave(path, names):
    """Rows of a wrdata file with one time column and the named vectors. A missing file, a header that names
    other vectors, a row that is not numbers in the header's count, time that does not increase and too few rows
    are errors."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ContentionError(f"cannot read the waveform {path} ({error.strerror})") from None
    expected = ["time"] + list(names)
    if not lines or lines[0].split() != expected:
        raise ContentionError(f"{path}: the header is not '{' '.join(expected)}'")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(expected) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise ContentionError(f"{path}: cannot read the row '{line.strip()}'")
        row = [float(word) for word in words]
        if rows and row[0] <= rows[-1][0]:
            raise ContentionError(f"{path}: time does not increase at '{line.strip()}'")
        rows.append(row)
    if len(rows) < 3:
        raise ContentionError(f"{path}: {len(rows)} rows are too few for a waveform")
    return rows


def crossing(rows, column, value, rising, after):
    """The first time at or after 'after' at which a column passes a value in one sense, linearly interpolated."""
    for previous, row in zip(rows, rows[1:]):
        if row[0] < after:
            continue
        before, now = previous[column], row[column]
        if before < value <= now if rising else before > value >= now:
            time = previous[0] + (row[0] - previous[0]) * (value - before) / (now - before)
            if time >= after:
                return time
    return None


def level(rows, column, time):
    """A column's value at a time, linearly interpolated."""
    if not rows[0][0] <= time <= rows[-1][0]:
        raise ContentionError(f"the waveform ends at {rows[-1][0]:.4g} s, before {time:.4g} s")
    for previous, row in zip(rows, rows[1:]):
        if row[0] >= time:
            share = (time - previous[0]) / (row[0] - previous[0])
            return previous[column] + share * (row[column] - previous[column])
    return rows[-1][column]


def switching(rows, corner, window_ns=WINDOW_NS):
    """X's response to A from a waveform of time, A and X. A that does not rise and fall through half LVPWR is
    an error."""
    vdd, half_a = corner.vdd, corner.vlv / 2
    a_rise = crossing(rows, 1, half_a, True, 0.0)
    a_fall = crossing(rows, 1, half_a, False, a_rise) if a_rise is not None else None
    if a_rise is None or a_fall is None:
        raise ContentionError(f"A does not rise and fall through {half_a:g} V in the waveform")
    window = window_ns * 1e-9
    if a_fall - a_rise < window or rows[-1][0] < a_fall + window:
        raise ContentionError(f"the waveform holds A for less than the {window_ns:g} ns window")

    # Time X past each threshold
    up = crossing(rows, 2, HIGH * vdd, True, a_rise)
    down = crossing(rows, 2, LOW * vdd, False, a_fall)
    rise_ns = (up - a_rise) * 1e9 if up is not None and up < a_fall else None
    fall_ns = (down - a_fall) * 1e9 if down is not None else None

    # Time X at half VDD
    mid_up = crossing(rows, 2, vdd / 2, True, a_rise)
    mid_down = crossing(rows, 2, vdd / 2, False, a_fall)
    delay_rise = (mid_up - a_rise) * 1e9 if mid_up is not None and mid_up < a_fall else None
    delay_fall = (mid_down - a_fall) * 1e9 if mid_down is not None else None

    return Switching(vdd, window_ns, level(rows, 2, EDGE_NS * 1e-9), rise_ns, fall_ns,
                     level(rows, 2, a_rise + window), level(rows, 2, a_fall + window), delay_rise, delay_fall)


def transient(path, corner, folder, window_ns=WINDOW_NS):
    """Run one cycle of A through the cell in its own folder and measure X's response."""
    text = transient_deck(path, corner, window_ns)
    wave = Path(folder) / "wave.txt"
    wave.unlink(missing_ok=True)
    try:
        spice.run(text, folder, "cycle")
    except spice.SpiceError as error:
        raise ContentionError(f"{corner.name}: {error}") from None
    return switching(read_wave(wave, ["v(a)", "v(x)"]), corner, window_ns)


# Static current
def read_static(text, corner):
    """Both operating points' currents in nA and X's level. A failed or missing point, an unreadable line and X
    not at the rail that A gives are errors."""
    failed = FAILED.search(text)
    if failed:
        raise ContentionError(f"{corner.name}: {failed.group(1).strip()}")
    found = {}
    for line in text.splitlines():
        if not line.startswith("static_point"):
            continue
        match = STATIC.match(line.strip())
        if not match:
            raise ContentionError(f"{corner.name}: cannot read '{line.strip()}'")
        index = int(match.group(1))
        if index in found or index > 1:
            raise ContentionError(f"{corner.name}: unexpected point in '{line.strip()}'")
        found[index] = [float(word) for word in match.group(2).split()]
    missing = [("0", "LVPWR")[index] for index in sorted({0, 1} - set(found))]
    if missing:
        raise ContentionError(f"{corner.name}: no operating point with A at {' or '.join(missing)}")
    results = []
    for index in (0, 1):
        a, vpwr, lvpwr, x = found[index]
        target = corner.vlv if index else 0.0
        if abs(a - target) > 1e-6:
            raise ContentionError(f"{corner.name}: A is at {a:g} V where it should be held at {target:g} V")
        rail = corner.vdd if index else 0.0
        if abs(x - rail) > LOW * corner.vdd:
            raise ContentionError(f"{corner.name}: X is at {x:.4g} V with A at {target:g} V, not at {rail:g} V")

        # Turn the sign, since a source that supplies current reads negative
        results.append(Static(bool(index), -vpwr * 1e9, -lvpwr * 1e9, x))
    return results


def static(path, corner, folder):
    try:
        output = spice.run(static_deck(path, corner), folder, "static")
    except spice.SpiceError as error:
        raise ContentionError(f"{corner.name}: {error}") from None
    return read_static(output, corner)


def worst_static(points):
    """The point with the larger sum of the VPWR and LVPWR currents."""
    if not points:
        raise ContentionError("no static current to judge")
    return max(points, key=lambda point: point.total_na)


# Pull-down current
def device_lines(path, gate, drain):
    """The words of every thick n device line with its gate on one net and a diffusion on another."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ContentionError(f"cannot read the netlist {path} ({error.strerror})") from None
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "nfet_g5v0d10v5" not in words[5]:
            continue
        if words[2] == gate and drain in (words[1], words[3]):
            found.append(words)
    if not found:
        raise ContentionError(f"{path}: no thick n device with its gate on {gate} and a diffusion on {drain}")
    return found


def device_current(words, corner, biases, folder, fingers=None):
    """Drain current in A of one device line at an operating point, its terminals held at the given voltages
    (drain, gate, source, body), with gmin at 1 fS. fingers replaces the line's m."""
    drain, gate, source, body = biases
    nodes = ("nd", "ng", "ns", "nb")
    parameters = [word for word in words[6:] if not word.lower().startswith("m=")]
    count = fingers if fingers is not None else next(
        (word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("m=")), "1")
    lines = [f"* drain current of {words[0]} at {corner.name}"] + corner.models()
    lines += [f".temp {corner.temp:g}", f".option gmin={GMIN:g}",
              f"{words[0]} {' '.join(nodes)} {words[5]} {' '.join(parameters)} m={count}",
              f"Vd nd 0 {drain:g}", f"Vg ng 0 {gate:g}", f"Vs ns 0 {source:g}", f"Vb nb 0 {body:g}",
              ".control", "set noaskquit", "op", "echo device_current $&i(vd)", ".endc", ".end", ""]
    try:
        output = spice.run("\n".join(lines), folder, "device")
    except spice.SpiceError as error:
        raise ContentionError(f"{corner.name}: {error}") from None
    found = [CURRENT.match(line.strip()) for line in output.splitlines() if line.startswith("device_current")]
    if len(found) != 1 or not found[0]:
        raise ContentionError(f"{corner.name}: no single readable device_current line")

    # Turn the sign, since the source that feeds the drain reads negative
    return -float(found[0].group(1))


def pull_down_current(path, corner, folder):
    """Current of A's whole pull-down, every finger, with the gate at LVPWR and the drain at half VDD."""
    found = device_lines(path, "A", "QN")
    if len(found) != 1:
        raise ContentionError(f"{path}: {len(found)} pull-down lines where the schematic has one")
    return device_current(found[0], corner, (corner.vdd / 2, corner.vlv, 0.0, 0.0), folder)


def compare(measured, hand, limit=HAND_LIMIT):
    """The difference of a measured figure from its hand figure, as a share of the hand figure. Past the limit,
    or without two positive figures, it is an error."""
    if not (math.isfinite(measured) and math.isfinite(hand) and measured > 0 and hand > 0):
        raise ContentionError(f"cannot compare {measured:.4g} with a hand figure of {hand:.4g}")
    difference = abs(measured - hand) / hand
    if difference > limit:
        raise ContentionError(f"{measured:.4g} is {difference:.1%} from the hand figure of {hand:.4g}, past "
                              f"{limit:.0%}")
    return difference


# Least width
def least(points):
    """The least width that switches, from (width, switches) pairs in any order, with the largest width below it
    that does not. Every width above the least must switch; None where none does."""
    ordered = sorted(points)
    if len({width for width, _ in ordered}) != len(ordered):
        raise ContentionError("a width was measured twice")
    passing = [index for index, (_, switches) in enumerate(ordered) if switches]
    if not passing:
        return None, ordered[-1][0] if ordered else None
    first = passing[0]
    if passing != list(range(first, len(ordered))):
        failing = [width for width, switches in ordered[first:] if not switches]
        raise ContentionError(f"switching is not monotonic in width: {failing[0]:g} um fails above "
                              f"{ordered[first][0]:g} um")
    return ordered[first][0], ordered[first - 1][0] if first else None


def midpoint(failing, passing):
    """The grid width halfway between a failing and a passing width, or None once they are neighbours."""
    low, high = round(failing / GRID), round(passing / GRID)
    if high - low <= 1:
        return None
    return round((low + high) // 2 * GRID, 3)


# Runs
def candidate_job(base, depth, width, corner, folder, window_ns):
    """One candidate, netlisted and run in its own folder; returns its switching or the error's text."""
    try:
        path = netlist(candidate(base, depth, width), folder)
        return transient(path, corner, Path(folder) / "run", window_ns), None
    except ContentionError as error:
        return None, str(error)


def run_candidates(base, jobs, work, pool, window_ns=WINDOW_NS):
    """Candidates given as (corner, depth, width), each in a folder of its own; returns their switching by
    (corner name, depth, width)."""
    futures = [(corner, depth, width,
                pool.submit(candidate_job, base, depth, width, corner,
                            Path(work) / corner.name / f"stack{depth}" / f"{width:.3f}", window_ns))
               for corner, depth, width in jobs]
    found = {}
    for corner, depth, width, future in futures:
        result, error = future.result()
        if error:
            raise ContentionError(f"{corner.name}, stack {depth}, {width:g} um: {error}")
        found[(corner.name, depth, width)] = result
        state = f"switches in {result.slower_switch_ns:.3f} ns" if result.switches else "does not switch"
        print(f"contention: {corner.name} stack {depth} pull_wn {width:.3f} um {state}", flush=True)
    return found


def sweep(base, corners, work, pool, window_ns=WINDOW_NS, depths=DEPTHS):
    """Every depth on the coarse grid at each corner, then a bisection on the manufacturing grid between the
    largest width that fails and the least that switches; returns the points by (corner name, depth), each a
    dict of switching by width."""
    points = {(corner.name, depth): {} for corner in corners for depth in depths}
    by_name = {corner.name: corner for corner in corners}
    jobs = [(corner, depth, width) for corner in corners for depth in depths for width in coarse_widths()]
    while jobs:
        for (name, depth, width), result in run_candidates(base, jobs, work, pool, window_ns).items():
            points[(name, depth)][width] = result

        # Halve every open bracket
        jobs = []
        for (name, depth), found in points.items():
            passing, failing = least([(width, result.switches) for width, result in found.items()])
            if passing is not None and failing is not None:
                width = midpoint(failing, passing)
                if width is not None:
                    jobs.append((by_name[name], depth, width))
    return points


def two_finger_widths(base):
    """The widths of the delay table, with the chosen one; each must fold into two fingers."""
    widths = sorted(set(DELAY_WIDTHS) | {base.pull_wn})
    rules = rule_table.load()
    for width in widths:
        if fingers(candidate(base, CHOSEN_DEPTH, width), rules)[0] != 2:
            raise ContentionError(f"pull_wn {width:g} um does not fold into two fingers")
    return widths


def latch_sweep(base, corners, work, pool):
    """At each width of the latch's p devices, at the chosen depth: the least pull_wn that switches at the
    contention corner, and the chosen pull_wn's switching at every corner; by latch width."""
    contention = corner_named(corners, CONTENTION)
    found = {}
    for latch in LATCH_WIDTHS:
        drive = dataclasses.replace(base, latch_wp=latch)
        folder = Path(work) / f"latch{latch:.3f}"
        points = sweep(drive, [contention], folder / "sweep", pool, depths=(CHOSEN_DEPTH,))
        width, failing = least([(width, result.switches) for width, result in points[(CONTENTION,
                                                                                       CHOSEN_DEPTH)].items()])
        jobs = [(corner, CHOSEN_DEPTH, base.pull_wn) for corner in corners]
        cycles = run_candidates(drive, jobs, folder / "chosen", pool)
        found[latch] = (width, failing, {corner.name: cycles[(corner.name, CHOSEN_DEPTH, base.pull_wn)]
                                         for corner in corners})
    return found


def rows_job(path, corner, folder):
    try:
        return transient(path, corner, Path(folder) / "cycle"), \
            static(path, corner, Path(folder) / "static"), None
    except ContentionError as error:
        return None, None, str(error)


def design_rows(path, corners, work, pool):
    """The switching and delays of one cycle of A and both static points at every corner, by corner name."""
    futures = [(corner, pool.submit(rows_job, path, corner, Path(work) / corner.name)) for corner in corners]
    results = {}
    for corner, future in futures:
        cycle, points, error = future.result()
        if error:
            raise ContentionError(error)
        results[corner.name] = (cycle, points)
        print(f"contention: {corner.name} delays {figure(cycle.delay_rise_ns)} and {figure(cycle.delay_fall_ns)} "
              f"ns, static {worst_static(points).total_na:.4g} nA", flush=True)
    return results


# Power-up bench
def powerup_deck(path, corner, bench=POWERUP):
    """The committed bench with what signoff would supply: models, temperature, parameters and the cell."""
    try:
        lines = Path(bench).read_text().splitlines()
    except OSError as error:
        raise ContentionError(f"cannot read the bench {bench} ({error.strerror})") from None
    if not lines or not lines[0].startswith("*"):
        raise ContentionError(f"{bench} does not begin with a title line")
    cell_ports(path)
    head = [lines[0]] + corner.models() + [f".temp {corner.temp:g}",
                                           f".param vdd={corner.vdd:g} vlv={corner.vlv:g}",
                                           f".include {Path(path).resolve()}"]
    return "\n".join(head + lines[1:]) + "\n"


def read_powerup(text, vdd):
    """The four runs' figures from the bench's measures. A failed or missing measure, and a line that repeats
    one, are errors."""
    failed = FAILED.search(text)
    if failed:
        raise ContentionError(f"power-up: {failed.group(1).strip()}")
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        if name in values:
            raise ContentionError(f"power-up: {name} is printed twice")
        values[name] = float(match.group(2))
    results = []
    for order, a_high in POWERUP_RUNS:
        run = f"{order}_a{int(a_high)}"
        names = [f"x_early_{run}", f"x_{run}", f"current_na_{run}"]
        missing = [name for name in names if name not in values]
        if missing:
            raise ContentionError(f"power-up: no measure {' '.join(missing)}")
        early, x, current = (values[name] for name in names)
        results.append(Powerup(order, bool(a_high), early / vdd, x / vdd, current))
    return results


def powerup(path, corner, folder, bench=POWERUP):
    try:
        output = spice.run(powerup_deck(path, corner, bench), folder, "powerup")
    except spice.SpiceError as error:
        raise ContentionError(f"power-up: {error}") from None
    return read_powerup(output, corner.vdd)


# Report
def section_of(text):
    """The level shifter's section of a report, from its heading to the end, or '' where there is none."""
    match = re.search(rf"^{re.escape(HEADING)}[ \t]*$", text, re.M)
    return text[match.start():] if match else ""


def with_section(text, section):
    """The report with its level shifter section replaced by a new one, or the new one appended."""
    old = section_of(text)
    head = text[:len(text) - len(old)] if old else text
    if not section:
        return head
    head = head.rstrip("\n") + "\n\n" if head.strip() else ""
    return head + section.rstrip("\n") + "\n"


def yes(met):
    return "yes" if met else "no"


def figure(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def delay_met(cycle, limit):
    slower = cycle.slower_delay_ns
    return cycle.switches and slower is not None and slower <= limit


@dataclass
class Study:
    corners: list
    limits: Limits
    chosen: drive_table.Drive
    points: dict
    swept: list
    widths: dict
    rows: dict
    current: float
    runs: list
    extracted: tuple | None = None
    latches: dict = dataclasses.field(default_factory=dict)

    def least(self, corner=CONTENTION, depth=None):
        found = self.points[(corner, depth or self.chosen.latch_stack)]
        return least([(width, result.switches) for width, result in found.items()])

    def margin(self):
        width, _ = self.least()
        return self.chosen.pull_wn / width if width else None

    def worst_delay(self, width):
        """The largest slower delay over every corner at one width of the delay table."""
        cycles = [self.widths[(corner.name, CHOSEN_DEPTH, width)] for corner in self.corners]
        if not all(cycle.switches for cycle in cycles):
            return None
        return max(cycle.slower_delay_ns for cycle in cycles)


def misses(rows, runs, limits):
    """Every binding row that the chosen design does not meet, as text."""
    found = []
    for name, (cycle, points) in rows.items():
        if not cycle.switches:
            found.append(f"X does not follow A at {name}")
        elif not delay_met(cycle, limits.delay_ns):
            found.append(f"the slower delay at {name} is {figure(cycle.slower_delay_ns)} ns")
        worst = worst_static(points).total_na
        if worst > limits.static_na:
            found.append(f"the static current at {name} is {worst:.4g} nA")
    for run in runs:
        if not run.settled():
            found.append(f"X settles at {run.x_share:.3f} of VPWR after power-up ({run.order}, A "
                         f"{'high' if run.a_high else 'low'})")
        if run.current_na > limits.static_na:
            found.append(f"{run.current_na:.4g} nA remain after power-up ({run.order})")
    return found


def least_text(width, failing):
    if width is None:
        return f"none up to {LARGEST:g}"
    if failing is None:
        return f"{width:g} or less"
    return f"{width:g}"


def width_table(study, rules):
    lines = ["| corner | latch stack | least pull_wn (um) | fingers | largest that fails (um) | switching at the "
             "least, up and down (ns) |", "|---|---|---|---|---|---|"]
    for corner in study.swept:
        for depth in DEPTHS:
            width, failing = study.least(corner.name, depth)
            if width is None:
                lines.append(f"| {corner.name} | {depth} | {least_text(width, failing)} | | {failing:g} | |")
                continue
            count, finger = fingers(candidate(study.chosen, depth, width), rules)
            result = study.points[(corner.name, depth)][width]
            lines.append(f"| {corner.name} | {depth} | {least_text(width, failing)} | {count} x {finger:g} | "
                         f"{'' if failing is None else f'{failing:g}'} | {result.rise_ns:.2f} and "
                         f"{result.fall_ns:.2f} |")
    return "\n".join(lines)


def largest_delay(cycles):
    """The largest slower delay over the corners and its corner, or None where X misses a corner."""
    if not cycles or not all(cycle.switches for cycle in cycles.values()):
        return None
    return max((cycle.slower_delay_ns, name) for name, cycle in cycles.items())


def fastest_latch(latches):
    """The latch width whose largest slower delay is least, among those at which X follows A at every corner."""
    found = [(largest_delay(cycles)[0], latch) for latch, (_, _, cycles) in latches.items()
             if largest_delay(cycles) is not None]
    if not found:
        raise ContentionError("X misses a corner at every latch width")
    return min(found)[1]


def latch_text(study):
    """The choice of the latch width against the fastest of the table."""
    chosen = study.chosen
    fastest = fastest_latch(study.latches)
    own = study.latches.get(chosen.latch_wp)
    if own is None or largest_delay(own[2]) is None:
        raise ContentionError(f"the chosen latch_wp {chosen.latch_wp:g} um is not in the latch table")
    text = f"The drive table keeps {chosen.latch_wp:g} um, whose largest slower delay is {largest_delay(own[2])[0]:.3f} ns"
    if fastest == chosen.latch_wp:
        return text + ", the least of the table."
    other = study.latches[fastest]
    gain = 1 - largest_delay(other[2])[0] / largest_delay(own[2])[0]
    return (text + f". The fastest width of the table, {fastest:g} um, is {gain:.1%} faster at "
            f"{largest_delay(other[2])[0]:.3f} ns, with a margin of {chosen.pull_wn / other[0]:.2f} where the chosen "
            f"width has {chosen.pull_wn / own[0]:.2f}, so the drive table keeps the larger margin." if other[0]
            and own[0] else text + ".")


def latch_table(study):
    lines = ["| latch_wp (um) | least pull_wn at " + CONTENTION + " (um) | margin of the chosen pull_wn | "
             "largest slower delay (ns) | at |", "|---|---|---|---|---|"]
    for latch, (width, failing, cycles) in sorted(study.latches.items()):
        margin = f"{study.chosen.pull_wn / width:.2f}" + (" or more" if failing is None else "") if width else "-"
        worst = largest_delay(cycles)
        delay, where = ("X does not follow A at every corner", "") if worst is None else (f"{worst[0]:.3f}", worst[1])
        chosen = " (chosen)" if abs(latch - study.chosen.latch_wp) < 1e-9 else ""
        lines.append(f"| {latch:g}{chosen} | {least_text(width, failing)} | {margin} | {delay} | {where} |")
    return "\n".join(lines)


def two_finger_table(study):
    widths = sorted({width for _, _, width in study.widths})
    lines = ["| pull_wn (um) | " + " | ".join(corner.name for corner in study.corners) + " | largest |",
             "|---" * (len(study.corners) + 2) + "|"]
    for width in widths:
        cells = []
        for corner in study.corners:
            cycle = study.widths[(corner.name, CHOSEN_DEPTH, width)]
            cells.append(figure(cycle.slower_delay_ns) if cycle.switches else "no switch")
        mark = " (chosen)" if width == study.chosen.pull_wn else ""
        lines.append(f"| {width:g}{mark} | {' | '.join(cells)} | {figure(study.worst_delay(width))} |")
    return "\n".join(lines)


def delay_table(rows, corners, limits):
    lines = ["| corner | VPWR (V) | LVPWR (V) | X follows A | rise (ns) | fall (ns) | slower (ns) | within "
             f"{limits.delay_ns:g} ns | within {limits.delay_stretch_ns:g} ns (stretch) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        cycle = rows[corner.name][0]
        lines.append(f"| {corner.name} | {corner.vdd:g} | {corner.vlv:g} | {yes(cycle.switches)} | "
                     f"{figure(cycle.delay_rise_ns)} | {figure(cycle.delay_fall_ns)} | "
                     f"{figure(cycle.slower_delay_ns)} | {yes(delay_met(cycle, limits.delay_ns))} | "
                     f"{yes(delay_met(cycle, limits.delay_stretch_ns))} |")
    return "\n".join(lines)


def static_table(rows, corners, limits):
    lines = ["| corner | A at 0: VPWR, LVPWR, sum (nA) | A at LVPWR: VPWR, LVPWR, sum (nA) | larger sum (nA) | "
             f"within {limits.static_na:g} nA | within {limits.static_stretch_na:g} nA (stretch) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        points = rows[corner.name][1]
        parts = [f"{point.vpwr_na:.4g}, {point.lvpwr_na:.4g}, {point.total_na:.4g}" for point in points]
        worst = worst_static(points).total_na
        lines.append(f"| {corner.name} | {parts[0]} | {parts[1]} | {worst:.4g} | {yes(worst <= limits.static_na)} "
                     f"| {yes(worst <= limits.static_stretch_na)} |")
    return "\n".join(lines)


def powerup_table(runs, limits):
    lines = ["| order | A held at | X before the second supply (share of VPWR) | X settled (share of VPWR) | "
             f"settled as A gives | static current (nA) | within {limits.static_na:g} nA |",
             "|---|---|---|---|---|---|---|"]
    for run in runs:
        order = "VPWR first" if run.order == "vpwr_first" else "LVPWR first"
        early, settled = round(run.early_share, 3) + 0.0, round(run.x_share, 3) + 0.0
        lines.append(f"| {order} | {'LVPWR' if run.a_high else '0'} | {early:.3f} | {settled:.3f} | "
                     f"{yes(run.settled())} | {run.current_na:.4g} | {yes(run.current_na <= limits.static_na)} |")
    return "\n".join(lines)


def choice_text(study):
    """Why pull_wn is what the drive table holds, from the two-finger delay table."""
    width = study.chosen.pull_wn
    widths = sorted({width for _, _, width in study.widths})
    worst = {candidate_width: study.worst_delay(candidate_width) for candidate_width in widths}
    failing = [candidate_width for candidate_width, delay in worst.items()
               if delay is None or delay > study.limits.delay_ns]
    stretch = [candidate_width for candidate_width, delay in worst.items()
               if delay is not None and delay <= study.limits.delay_stretch_ns]
    least_width, _ = study.least()
    if failing or least_width is None or worst[width] is None:
        return (f"Some widths of the table do not switch or miss the {study.limits.delay_ns:g} ns delay row "
                f"({', '.join(f'{value:g}' for value in failing) or 'none'} um), so pull_wn needs a new choice.")
    low, high = worst[widths[0]], worst[widths[-1]]
    text = [f"Every two-finger width of the table switches at {CONTENTION} with a margin of "
            f"{widths[0] / least_width:.2f} or more and meets the {study.limits.delay_ns:g} ns delay row at "
            f"every corner. The largest slower delay over the corners falls from {low:.3f} ns at {widths[0]:g} um "
            f"to {worst[width]:.3f} ns at {width:g} um and {high:.3f} ns at {widths[-1]:g} um, {1 - high / low:.1%} "
            f"over the whole range. The study therefore gives no reason to change pull_wn, and the drive table "
            f"keeps {width:g} um."]
    if not stretch:
        text.append(f"No width of the table meets the {study.limits.delay_stretch_ns:g} ns stretch row at every "
                    "corner. The slowest edge is X rising at the slow corners, where Q is pulled up through the "
                    "latch's p stack, which pull_wn does not size.")
    return " ".join(text)


def steep_text(study):
    """The switching time at the least width and a little above it, at the contention corner."""
    sentences = []
    for depth in DEPTHS:
        width, failing = study.least(CONTENTION, depth)
        found = study.points[(CONTENTION, depth)]
        above = [value for value in found if width is not None and value >= width + 0.1 - 1e-9]
        if width is None or failing is None or not above:
            continue
        sentences.append(f"At latch_stack {depth}, X switches in {found[width].slower_switch_ns:.2f} ns at "
                         f"{width:g} um and in {found[min(above)].slower_switch_ns:.2f} ns at {min(above):g} um.")
    if not sentences:
        return []
    return [f"Close to the least width the switching time at {CONTENTION} grows steeply, because the pull-down "
            "only just overcomes the p stack, so a longer window would lower the least width only a little. "
            + " ".join(sentences), ""]


def report(study, command, version, plot_name, made):
    """The level shifter's section of reports/sizing.md, made at commit 'made'."""
    rules = rule_table.load()
    corners, limits, chosen = study.corners, study.limits, study.chosen
    count, finger = fingers(chosen, rules)
    least_width, failing = study.least()
    margin = study.margin()
    if margin is None:
        margin_text = "No width of the sweep switches at the chosen depth, so there is no margin."
    elif failing is None:
        margin_text = (f"The least width at the chosen depth is the smallest finger or less, so the margin, the "
                       f"chosen width over the least, is {margin:.2f} or more.")
    else:
        margin_text = f"The margin, the chosen width over the least, is {margin:.2f}."
    powerup_corner = corner_named(corners, POWERUP_CORNER)
    text = [HEADING, "",
            f"This section is generated by `{command}` (edtrak/contention.py) at commit {made}, with "
            f"{version}. Every candidate is the drive table's entry of {CELL} with pull_wn and latch_stack "
            f"set and latch_wp at its own {chosen.latch_wp:g} um, written from its template (cells/lsbuf/lsbuf.sch.j2) and "
            "netlisted by xschem, so the figures are those of the schematic, without wiring.", "",
            f"Each run drives A through one cycle with a straight ramp of {RAMP_NS:.3f} ns ({SLEW_NS:g} ns from "
            f"20% to 80%) and puts {LOAD_FF:g} fF on X. VPB is tied to VPWR and VNB to VGND. X switches when it "
            "lies below 10% of VPWR before A rises, passes 90% of VPWR within "
            f"{WINDOW_NS:g} ns of A rising through half LVPWR and is still above it at the end of that window, "
            "and then passes 10% of VPWR within the same window after A falls through half LVPWR and is still "
            "below it at the window's end. The switching time runs from A at half LVPWR to X at 90% (up) or 10% "
            "(down) of VPWR, and a delay from A at half LVPWR to X at half VPWR. Both are read from the waveform, "
            f"which ngspice writes at steps of at most {STEP_NS * 1000:g} ps. The transients keep ngspice's "
            "default gmin. The static current is the sum of the currents drawn from VPWR (with VPB) and LVPWR "
            f"at an operating point with A held at 0 or at LVPWR and X unloaded, with gmin at {GMIN:g} S.", "",
            "### Least pull-down width", "",
            f"At each latch stack depth (1, 2 and 3 p devices of {chosen.latch_wp:g} um in series a side), pull_wn is "
            f"swept from {SMALLEST:g} um to {LARGEST:g} um in steps of {COARSE:g} um. The least width that "
            "switches is then found by bisection on the manufacturing grid "
            f"({GRID:g} um) between the largest width that fails and the least that switches. A pull_wn over "
            f"1.0 um is folded into two fingers. The sweep runs at the contention corner, {CONTENTION} (slow n, "
            f"fast p, -40 C, VPWR 5.5 V, LVPWR 1.6 V), and at the typical corners ({' and '.join(TYPICAL)}). At "
            "every corner and depth, every width above the least switched and every width below it failed. "
            f"Where even the smallest finger switches, the least width is given as {SMALLEST:g} um or less, "
            "because the models have no narrower device.", "",
            width_table(study, rules), "",
            *steep_text(study),
            f"The plot gives the slower switching time against pull_wn at {CONTENTION}, with a cross where X "
            "does not switch within the window.", "",
            f"![Slower switching time against pull_wn at {CONTENTION}]({plot_name})", "",
            "### Chosen design", "",
            f"The drive table keeps latch_stack {chosen.latch_stack} with latch_wp {chosen.latch_wp:g} um, because "
            "the placer needs the lower row's four n and four p fingers, so the other depths are the study's "
            f"context. pull_wn is {chosen.pull_wn:g} um ({count} fingers of {finger:g} um a side). "
            + margin_text, "",
            f"The table gives the slower delay in ns at every corner for pull_wn over the two-finger range, at "
            f"latch_stack {CHOSEN_DEPTH}. " + choice_text(study), "",
            two_finger_table(study), "",
            "### Current-limiting devices", "",
            f"The p devices of the latch limit the current that a pull-down must overcome. At latch_stack "
            f"{CHOSEN_DEPTH}, the table gives for each width of them the least pull_wn that switches at "
            f"{CONTENTION}, found as above, the margin of the chosen {chosen.pull_wn:g} um, and the largest slower "
            f"delay over the corners of the specification at that pull_wn. A p finger narrower than 0.445 um beside "
            "the middle rail leaves its drain no licon clear of the rail keep-out, so the table starts at 0.45 um. "
            + latch_text(study), "",
            latch_table(study), "",
            f"The whole pull-down of A draws {study.current * 1e6:.1f} uA at {CONTENTION} with its gate at LVPWR "
            "and its drain at half VPWR. tests/test_contention.py compares that figure with a square-law hand "
            "calculation from two operating points of one finger.", "",
            "The chosen design's delays at every corner of the specification:", "",
            delay_table(study.rows, corners, limits), "",
            "Its static current at every corner:", "",
            static_table(study.rows, corners, limits), "",
            "### Power-up", "",
            f"benches/lsbuf_powerup.sp brings the supplies up at tt and 25 C, with VPWR at {powerup_corner.vdd:g} V "
            f"and LVPWR at {powerup_corner.vlv:g} V. Each supply ramps from 0 over 2 us, the first from 0 and the "
            "second from 5 us. Four copies of the cell run in one transient, two for each supply order, with A "
            "held at 0 in one and tied to LVPWR in the other. Both levels of A are needed, because each pulls the "
            "latch to its own side, and the supply that comes up first can leave the latch on either. X is read at "
            "4.5 us, before the second supply starts, and at 12 us. The static current is the average of the VPWR "
            "and LVPWR currents over the last 2 us, with gmin at 1e-15 S. X counts as settled when it lies within "
            "10% of VPWR of the rail that A gives.", "",
            powerup_table(study.runs, limits), "",
            "### Extracted cell", ""]
    if study.extracted is None:
        text += ["These rows were not run on the extracted cell yet, because the level shifter has no layout. "
                 f"`python3 -m edtrak.contention --report reports/sizing.md --extracted build/extracted/{CELL}.spice` "
                 "runs the chosen design's switching, delays and static current on the netlist that signoff "
                 "extract writes.", ""]
    else:
        path, rows = study.extracted
        text += [f"The chosen design's rows on the extracted netlist {path}:", "",
                 delay_table(rows, corners, limits), "", static_table(rows, corners, limits), ""]
    found = misses(study.rows, study.runs, limits) + (misses(study.extracted[1], [], limits)
                                                       if study.extracted else [])
    if found:
        text += ["The chosen design misses these binding rows:", ""] + [f"- {miss}" for miss in found] + [""]
    else:
        text += ["The chosen design meets every binding row above at every corner.", ""]
    return "\n".join(text)


def plot(study, path, version, command, made):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise ContentionError('matplotlib is needed for the plot (python3 -m pip install -e ".[study]")') from None
    drawing, axis = pyplot.subplots(figsize=(6.4, 3.6))
    styles = {1: ("tab:red", "o"), 2: ("black", "s"), 3: ("tab:blue", "^")}
    for depth in DEPTHS:
        found = sorted(study.points[(CONTENTION, depth)].items())
        colour, marker = styles[depth]
        axis.plot([width for width, result in found if result.switches],
                  [result.slower_switch_ns for _, result in found if result.switches], "-", color=colour,
                  marker=marker, markersize=3, linewidth=1, label=f"latch_stack {depth}")
        stalled = [width for width, result in found if not result.switches]
        if stalled:
            axis.plot(stalled, [WINDOW_NS] * len(stalled), "x", color=colour, markersize=4)
    axis.axvspan(*TWO_FINGERS, color="grey", alpha=0.12, linewidth=0, label="two fingers")
    axis.axvline(study.chosen.pull_wn, color="grey", linewidth=0.8, linestyle="--", label="chosen")
    axis.set_yscale("log")
    axis.set_xlabel("pull_wn (um)", fontsize=8)
    axis.set_ylabel("slower switching time (ns)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"{CONTENTION}, latch_wp {study.chosen.latch_wp:g} um, {LOAD_FF:g} fF, crosses where X does not "
                   f"switch within {WINDOW_NS:g} ns", fontsize=8)
    drawing.suptitle(f"{command} at {made}, {version}", fontsize=6)
    drawing.tight_layout()
    drawing.savefig(path, dpi=80)
    pyplot.close(drawing)


# Command line
def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def check_chosen(chosen, rules=None):
    if chosen.latch_stack != CHOSEN_DEPTH:
        raise ContentionError(f"the drive table's latch_stack is {chosen.latch_stack}, where the placer needs "
                              f"{CHOSEN_DEPTH}")
    if fingers(chosen, rules)[0] != 2:
        raise ContentionError(f"the drive table's pull_wn of {chosen.pull_wn:g} um does not fold into two fingers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edtrak.contention",
                                     description="Size the level shifter's pull-downs at the contention corner and "
                                     "measure the chosen design at every corner of its specification.")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "reports" / "sizing.md",
                        help="report whose level shifter section is replaced or appended")
    parser.add_argument("--plot", type=Path, help="PNG of the sweep (default: sizing_lsbuf.png beside the report)")
    parser.add_argument("--extracted", type=Path, help="extracted netlist of the cell to run the chosen rows on")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "contention", help="run folders")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default: %(default)s)")
    arguments = parser.parse_args(argv)
    plot_path = arguments.plot or arguments.report.parent / "sizing_lsbuf.png"
    command = f"python3 -m edtrak.contention --report {shown(arguments.report)}" + (
        f" --extracted {shown(arguments.extracted)}" if arguments.extracted else "")
    work = arguments.work.resolve()

    # Read the commit before the plot changes the tree
    made = commit()
    try:
        corners, limits = specification()
        chosen = drive_table.load()[CELL]
        check_chosen(chosen)
        version = spice.version()
        if arguments.extracted:
            cell_ports(arguments.extracted)

        with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
            # Sweep each depth
            swept = [corner_named(corners, name) for name in (CONTENTION,) + TYPICAL]
            points = sweep(chosen, swept, work / "sweep", pool)

            # Time the two-finger widths
            jobs = [(corner, CHOSEN_DEPTH, width) for width in two_finger_widths(chosen) for corner in corners]
            widths = run_candidates(chosen, jobs, work / "widths", pool)

            # Sweep the width of the current-limiting devices
            latches = latch_sweep(chosen, corners, work / "latch", pool)

            # Run the chosen design
            folder = work / "chosen"
            path = netlist(chosen, folder)
            rows = design_rows(path, corners, folder / "rows", pool)
        current = pull_down_current(path, corner_named(corners, CONTENTION), folder / "pull_down")
        runs = powerup(path, corner_named(corners, POWERUP_CORNER), folder / "powerup")
        for run in runs:
            print(f"contention: power-up {run.order} with A {'high' if run.a_high else 'low'}: X at "
                  f"{run.x_share:.3f} of VPWR, {run.current_na:.4g} nA", flush=True)
        study = Study(corners, limits, chosen, points, swept, widths, rows, current, runs, latches=latches)

        # Run the extracted netlist
        if arguments.extracted:
            with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
                study.extracted = (shown(arguments.extracted),
                                   design_rows(arguments.extracted, corners, work / "extracted", pool))

        # Write the section and its plot
        plot_path.parent.mkdir(parents=True, exist_ok=True)
        plot(study, plot_path, version, command, made)
        plot_name = os.path.relpath(plot_path.resolve(), arguments.report.resolve().parent)
        section = report(study, command, version, plot_name, made)
    except (ContentionError, drive_table.DriveError, rule_table.RuleError, spice.SpiceError,
            characterise.CharacteriseError) as error:
        print(f"edtrak.contention: {error}", file=sys.stderr)
        return 1
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    old = arguments.report.read_text() if arguments.report.is_file() else ""
    arguments.report.write_text(with_section(old, section))
    print(section)
    found = misses(study.rows, study.runs, limits) + (misses(study.extracted[1], [], limits)
                                                      if study.extracted else [])
    for miss in found:
        print(f"edtrak.contention: not met: {miss}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
