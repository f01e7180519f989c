"""Unit inverter, buffer and drive sizing"""

import argparse
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from edtrak import drives as drive_table
from edtrak import place
from edtrak import rules as rule_table
from edtrak import spice

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m edtrak.sizing --report reports/sizing.md"
SUPPLIES = (3.3, 5.0)
CORNER = "tt"
TEMPERATURE = 25
UNIT_WN = 0.75
KIT_WP = 1.5
RATIOS = tuple(round(1.0 + 0.1 * step, 1) for step in range(31))
DISAGREEMENT = 0.10
FANOUT = 4

# Buffer and drive studies
BUFFERS = ("edtrak__buf_2", "edtrak__buf_4")
FIRSTS = (1, 1.5, 2, 2.5, 3, 4)
REFERENCES = {"inv": "edtrak__inv_1", "buf": "edtrak__inv_1", "nand2": "edtrak__nand2_1",
              "a21oi": "edtrak__a21oi_1"}
DRIVE_LIMIT = 0.10

# Stimulus times in ns
RAMP = 0.2
RISE_AT = 0.5
FALL_AT = 3.5
STOP = 6.5
STEP_PS = 1

# Set num_threads in every run folder, because ngspice starts two OpenMP threads without it,
# whatever OMP_NUM_THREADS says

# Devices of each cell as (name, drain, gate, source, kind, width, drain side, source side)
CELLS = {
    "inv": (("A",), (
        ("MN", "Y", "A", "VGND", "n", "wn", "end", "end"),
        ("MP", "Y", "A", "VPWR", "p", "wp", "end", "end"))),
    "nand2": (("A", "B"), (
        ("MNA", "Y", "A", "inner_n", "n", "stack_n", "end", "series"),
        ("MNB", "inner_n", "B", "VGND", "n", "stack_n", "series", "end"),
        ("MPA", "Y", "A", "VPWR", "p", "single_p", "contact", "end"),
        ("MPB", "Y", "B", "VPWR", "p", "single_p", "contact", "end"))),
    "a21oi": (("A1", "A2", "B1"), (
        ("MNB1", "Y", "B1", "VGND", "n", "single_n", "contact", "end"),
        ("MNA1", "Y", "A1", "inner_n", "n", "stack_n", "contact", "series"),
        ("MNA2", "inner_n", "A2", "VGND", "n", "stack_n", "series", "end"),
        ("MPB1", "Y", "B1", "inner_p", "p", "stack_p", "end", "contact"),
        ("MPA1", "inner_p", "A1", "VPWR", "p", "stack_p", "contact", "contact"),
        ("MPA2", "inner_p", "A2", "VPWR", "p", "stack_p", "end", "contact"))),
}

# Sensitising side levels of each switching input
SIDES = {
    "nand2": {"A": ({"B": 1},), "B": ({"A": 1},)},
    "a21oi": {"A1": ({"A2": 1, "B1": 0},), "A2": ({"A1": 1, "B1": 0},),
              "B1": ({"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0})},
}
FUNCTIONS = {"nand2": "Y = !(A & B)", "a21oi": "Y = !((A1 & A2) | B1)"}

# Input levels of the weakest pull-up and pull-down of each function
WEAKEST = {
    "inv": ({"A": 0}, {"A": 1}),
    "buf": ({"A": 1}, {"A": 0}),
    "nand2": ({"A": 0, "B": 1}, {"A": 1, "B": 1}),
    "a21oi": ({"A1": 0, "A2": 1, "B1": 0}, {"A1": 1, "A2": 1, "B1": 0}),
}

RESULT = re.compile(r"^sizing (\d+) rise (\S+) fall (\S+)$")
FAILED = re.compile(r"^\s*(meas\b.*\bfailed!|Error: measure\b.*)$", re.M)
ERROR = re.compile(r"^\s*(error\b.*)$", re.M | re.I)


class SizingError(Exception):
    """An ngspice run, a measure or a result of the study failed."""


@dataclass(frozen=True)
class Geometry:
    """Device names, widths and diffusion lengths from the rule table."""
    n_model: str
    p_model: str
    length: float
    grid: float
    largest_n: float
    largest_p: float
    end: float
    contact: float
    series: float


@dataclass(frozen=True)
class Point:
    ratio: float
    wp: float
    rise: float
    fall: float

    @property
    def average(self):
        return (self.rise + self.fall) / 2


@dataclass(frozen=True)
class Choice:
    ratio: float
    wn: float
    wp: float
    least: dict
    equal: dict
    spread: float
    disagree: bool
    rule: str


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    side: tuple
    widths: str
    rise: float = None
    fall: float = None

    @property
    def slowest(self):
        return max(self.rise, self.fall)


def geometry(table=None):
    """Diffusion beside a gate, as Magic extracts it from the template: a contacted cell end runs half the
    contacted pitch past the gate plus half a licon and its enclosure, a shared contacted boundary is the whole
    gap at the contacted pitch, and a series node the gap at the series pitch."""
    try:
        rules = rule_table.load(table)
    except rule_table.RuleError as error:
        raise SizingError(str(error)) from None
    length = rules.device.length
    contact = rules.grid.contacted_gate_pitch - length
    return Geometry(rules.device.n_model, rules.device.p_model, length, rules.template.manufacturing_grid,
                    rules.device.max_finger_n, rules.device.max_finger_p,
                    round(contact / 2 + rules.rule("licon.1") / 2 + rules.rule("licon.5c"), 4), round(contact, 4),
                    round(rules.grid.series_gate_pitch - length, 4))


def volts(vdd):
    """A supply as the kit's corner names write it (3v30)."""
    return f"{vdd:.2f}".replace(".", "v")


def on_grid(value, grid):
    return round(round(value / grid) * grid, 6)


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise SizingError(f"no kit models at {path}")
    return path


# Write the decks

def diffusion(shape, width, side):
    """Area and perimeter of one terminal. A shared region is split evenly between its two devices, and the
    perimeter counts the gate edge, as Magic writes it and as the models' permod = 1 expects."""
    extent, share = {"end": (shape.end, 1), "contact": (shape.contact, 2), "series": (shape.series, 2)}[side]
    return f"{{{width}*{extent / share:g}}}", f"{{(2*{width}+{2 * extent:g})/{share}}}"


def subcircuit(name, shape):
    pins, devices = CELLS[name]
    widths = sorted({device[5] for device in devices})
    lines = [f".subckt {name} {' '.join(pins)} Y VPWR VGND {' '.join(f'{width}=1' for width in widths)}"]
    for label, drain, gate, source, kind, width, drain_side, source_side in devices:
        model, bulk = (shape.n_model, "VGND") if kind == "n" else (shape.p_model, "VPWR")
        drain_area, drain_perimeter = diffusion(shape, width, drain_side)
        source_area, source_perimeter = diffusion(shape, width, source_side)
        lines.append(f"X{label} {drain} {gate} {source} {bulk} {model} l={shape.length} w={{{width}}} "
                     f"ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}")
    lines.append(".ends")
    return lines


def stimulus(name, node, low, high):
    return (f"V{name} {node} 0 pwl(0 {{{low}}} {RISE_AT}n {{{low}}} {RISE_AT + RAMP:g}n {{{high}}} "
            f"{FALL_AT}n {{{high}}} {FALL_AT + RAMP:g}n {{{low}}})")


def measures(index, pin, vdd):
    """Delays of an inverting path: the pin falls at the first edge and rises at the second."""
    half = f"{vdd / 2:g}"
    return [f"tran {STEP_PS}p {STOP}n",
            f"meas tran rise trig v({pin}) val={half} fall=1 targ v(y) val={half} rise=1",
            f"meas tran fall trig v({pin}) val={half} rise=1 targ v(y) val={half} fall=1",
            f'echo "sizing {index} rise $&rise fall $&fall"']


def header(title, vdd, shape, parameters):
    lines = [f"* {title}", f".lib {kit_models()} {CORNER}", f".temp {TEMPERATURE}",
             ".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items())]
    lines += subcircuit("inv", shape)
    lines.append(f"Vpwr vpwr 0 {vdd:g}")
    return lines


def loads():
    return [f"Xload{index} y load{index} vpwr 0 inv wn={{wn}} wp={{wp}}" for index in range(1, FANOUT + 1)]


def sweep_deck(vdd, widths, shape):
    """The unit inverter at every Wp, driven by a copy of itself and loaded by four copies with open outputs."""
    lines = header(f"Unit inverter sweep at {vdd:.1f} V", vdd, shape, {"vdd": vdd, "wn": UNIT_WN, "wp": KIT_WP})
    lines += [stimulus("in", "in", "0", "vdd"),
              "Xdriver in a vpwr 0 inv wn={wn} wp={wp}",
              "Xdut a y vpwr 0 inv wn={wn} wp={wp}"]
    lines += loads()
    lines.append(".control")
    for index, wp in enumerate(widths):
        lines += [f"alterparam wp={wp:g}", "reset"] + measures(index, "a", vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stack_widths(wn, wp, shape):
    """Drawn and ideal widths of nand2_1 and a21oi_1 for one unit. A stack device is twice the unit, drawn at
    the largest finger where that is less, and a21oi_1's B1 n device takes the width of its strip."""
    stack_n, stack_p = on_grid(2 * wn, shape.grid), on_grid(2 * wp, shape.grid)
    drawn_n, drawn_p = min(stack_n, shape.largest_n), min(stack_p, shape.largest_p)
    return {"drawn": {"stack_n": drawn_n, "stack_p": drawn_p, "single_n": max(wn, drawn_n), "single_p": wp},
            "ideal": {"stack_n": stack_n, "stack_p": stack_p, "single_n": wn, "single_p": wp}}


def stack_cases(cell):
    cases = []
    for pin, sides in SIDES[cell].items():
        for side in sides:
            for widths in ("drawn", "ideal"):
                cases.append(Case(cell, pin, tuple(sorted(side.items())), widths))
    return cases


def stack_deck(cell, vdd, wn, wp, shape, cases):
    """One cell with every input driven by a unit inverter from its own source. The switching input's source
    ramps, and each side input's source holds the level that inverts to the side level."""
    pins, devices = CELLS[cell]
    sizes = stack_widths(wn, wp, shape)
    own = sorted({device[5] for device in devices})
    parameters = {"vdd": vdd, "wn": wn, "wp": wp}
    parameters.update({width: sizes["drawn"][width] for width in own})
    for pin in pins:
        parameters.update({f"low_{pin.lower()}": 0, f"high_{pin.lower()}": vdd})
    lines = header(f"Stack cost of {cell} at {vdd:.1f} V", vdd, shape, parameters)
    lines += subcircuit(cell, shape)
    for pin in pins:
        node = pin.lower()
        lines += [stimulus(node, f"source_{node}", f"low_{node}", f"high_{node}"),
                  f"Xdriver_{node} source_{node} {node} vpwr 0 inv wn={{wn}} wp={{wp}}"]
    lines.append(f"Xdut {' '.join(pin.lower() for pin in pins)} y vpwr 0 {cell} "
                 + " ".join(f"{width}={{{width}}}" for width in own))
    lines += loads()
    lines.append(".control")
    for index, case in enumerate(cases):
        levels = dict(case.side)
        lines.append(f"* {case.pin} switching with {side_text(case)}, {case.widths} widths")
        lines += [f"alterparam {width}={sizes[case.widths][width]:g}" for width in own]
        for pin in pins:
            node = pin.lower()
            if pin == case.pin:
                low, high = 0, vdd
            else:
                low = high = 0 if levels[pin] else vdd
            lines += [f"alterparam low_{node}={low:g}", f"alterparam high_{node}={high:g}"]
        lines += ["reset"] + measures(index, case.pin.lower(), vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Run and read ngspice

def simulate(text, folder, name):
    """Run one deck in a folder of its own and return what ngspice printed."""
    try:
        return spice.run(text, folder, name)
    except spice.SpiceError as error:
        raise SizingError(str(error)) from None


def read_delays(text, count, source="ngspice"):
    """Rise and fall delay in s of every case, in order. A failed measure, any other error, a line that does
    not parse, a missing or repeated case and a delay that is not positive are errors."""
    failed = FAILED.search(text)
    if failed:
        raise SizingError(f"{source}: a measure failed ({failed.group(1).strip()})")

    # Refuse any other error, because ngspice skips a failed alterparam and exits 0 on the old parameters
    error = ERROR.search(text)
    if error:
        raise SizingError(f"{source}: ngspice reported an error ({error.group(1).strip()})")
    found = {}
    for line in text.splitlines():
        if not line.startswith("sizing"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise SizingError(f"{source}: cannot read '{line.strip()}'")
        index = int(match.group(1))
        try:
            rise, fall = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise SizingError(f"{source}: cannot read '{line.strip()}'") from None
        if not (rise > 0 and fall > 0 and math.isfinite(rise) and math.isfinite(fall)):
            raise SizingError(f"{source}: case {index} has a result that is not positive ({rise}, {fall})")
        if index in found or index >= count:
            raise SizingError(f"{source}: unexpected case {index}")
        found[index] = (rise, fall)
    missing = sorted(set(range(count)) - set(found))
    if missing:
        raise SizingError(f"{source}: no result for cases {missing}")
    return [found[index] for index in range(count)]


def sweep(vdd, ratios, folder, shape):
    """Rise and fall delay of the unit inverter at each Wp/Wn, with Wp on the manufacturing grid."""
    widths = [on_grid(UNIT_WN * ratio, shape.grid) for ratio in ratios]
    name = f"inverter_{volts(vdd)}"
    output = simulate(sweep_deck(vdd, widths, shape), Path(folder) / name, name)
    delays = read_delays(output, len(widths), f"{Path(folder) / name / name}.log")
    return [Point(round(wp / UNIT_WN, 4), wp, rise, fall) for wp, (rise, fall) in zip(widths, delays)]


def stacks(cell, vdd, wn, wp, folder, shape):
    cases = stack_cases(cell)
    name = f"{cell}_{volts(vdd)}"
    output = simulate(stack_deck(cell, vdd, wn, wp, shape, cases), Path(folder) / name, name)
    delays = read_delays(output, len(cases), f"{Path(folder) / name / name}.log")
    return [Case(case.cell, case.pin, case.side, case.widths, rise, fall) for case, (rise, fall) in zip(cases, delays)]


def parallel(jobs):
    """Run (label, function, arguments) jobs on one worker a job, up to one a core, and keep their order."""
    lock = threading.Lock()

    def say(text):
        with lock:
            print(text, flush=True)

    def run(job):
        label, function, arguments = job
        start = time.monotonic()
        say(f"sizing: {label} started")
        result = function(*arguments)
        say(f"sizing: {label} done in {time.monotonic() - start:.0f} s")
        return result

    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), len(os.sched_getaffinity(0))))) as pool:
        return list(pool.map(run, jobs))


# Choose the unit

def least_average(points):
    """The ratio of least average delay; a tie keeps the smaller ratio."""
    if not points:
        raise SizingError("an empty sweep has no least delay")
    return min(points, key=lambda point: (point.average, point.ratio)).ratio


def equalising(points):
    """The ratio at which rise and fall are equal, interpolated linearly between the two grid points that
    bracket it. The sweep must cross exactly once."""
    points = sorted(points, key=lambda point: point.ratio)
    crossings = []
    for left, right in zip(points, points[1:]):
        near, far = left.rise - left.fall, right.rise - right.fall
        if near == 0:
            crossings.append(left.ratio)
        elif near * far < 0:
            crossings.append(left.ratio + (right.ratio - left.ratio) * near / (near - far))
    if points and points[-1].rise == points[-1].fall:
        crossings.append(points[-1].ratio)
    if len(crossings) != 1:
        raise SizingError(f"rise and fall cross {len(crossings)} times in the sweep, where exactly once is needed")
    return crossings[0]


def spread(first, second):
    return max(first, second) / min(first, second) - 1


def choose(tables, grid=0.005, wn=UNIT_WN):
    """The unit from the sweeps of both supplies.

    Where the least-average ratios of the two supplies differ by at most 10%, the unit takes their mean.
    Beyond that, it takes the grid ratio whose average delays summed over both supplies are least. A least
    average at either end of a sweep is an error, because the true least may lie outside it."""
    supplies = sorted(tables)
    if len(supplies) != 2:
        raise SizingError(f"the choice needs two supplies, not {len(supplies)}")
    least = {vdd: least_average(tables[vdd]) for vdd in supplies}
    for vdd in supplies:
        ends = (min(point.ratio for point in tables[vdd]), max(point.ratio for point in tables[vdd]))
        if least[vdd] in ends:
            raise SizingError(f"the least average at {vdd:.1f} V lies at the end of the sweep ({least[vdd]:.2f}), "
                              "so the sweep does not bracket it")
    equal = {vdd: equalising(tables[vdd]) for vdd in supplies}
    first, second = (least[vdd] for vdd in supplies)
    difference = spread(first, second)
    disagree = difference > DISAGREEMENT + 1e-9
    found = (f"The least-average ratios ({first:.2f} at {supplies[0]:.1f} V and {second:.2f} at {supplies[1]:.1f} V) "
             f"differ by {difference:.1%}")
    if not disagree:
        ratio = (first + second) / 2
        rule = f"{found}, within the {DISAGREEMENT:.0%} limit, and the unit takes their mean."
    else:
        sums = {}
        for vdd in supplies:
            for point in tables[vdd]:
                sums.setdefault(point.ratio, []).append(point.average)
        common = {ratio: sum(values) for ratio, values in sums.items() if len(values) == 2}
        if not common:
            raise SizingError("the two sweeps share no ratio")
        ratio = min(common, key=lambda key: (common[key], key))
        rule = (f"{found}, more than the {DISAGREEMENT:.0%} limit. The unit therefore takes the ratio whose average "
                "delays summed over both supplies are least.")
    wp = on_grid(wn * ratio, grid)
    return Choice(ratio, wn, wp, least, equal, difference, disagree, rule)


# Cost the stacks

def slowest(cases, cell, pin=None, widths="drawn"):
    chosen = [case for case in cases if case.cell == cell and case.widths == widths and pin in (None, case.pin)]
    if not chosen:
        raise SizingError(f"no {widths} results for {cell} {pin or ''}".strip())
    return max(chosen, key=lambda case: case.slowest)


def costs(results):
    """Rows of (cell, vdd, pin, drawn case, ideal case), with pin None for the whole cell."""
    rows = []
    for (cell, vdd), cases in results.items():
        for pin in list(SIDES[cell]) + [None]:
            rows.append((cell, vdd, pin, slowest(cases, cell, pin, "drawn"), slowest(cases, cell, pin, "ideal")))
    return rows


# Draw the library cells

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width: float
    count: int
    drain_side: str
    source_side: str


@dataclass(frozen=True)
class Candidate:
    first: float
    stage: drive_table.Fingers
    output: drive_table.Fingers
    cell: dict
    path: dict
    sites: int = 0

    def average(self, vdd, delays="path"):
        rise, fall = getattr(self, delays)[vdd]
        return (rise + fall) / 2

    @property
    def score(self):
        return sum(self.average(vdd) for vdd in self.path) / len(self.path)

    @property
    def cost(self):
        return self.score * self.sites


@dataclass(frozen=True)
class Ratio:
    cell: str
    drive: int
    vdd: float
    rise: float
    fall: float
    rise_ratio: float
    fall_ratio: float
    width_p: float
    width_n: float

    @property
    def flagged(self):
        return off_drive(self.rise_ratio, self.drive) or off_drive(self.fall_ratio, self.drive)


def library(names=None):
    """Rule table and drive table entries of the logic cells."""
    try:
        rules = rule_table.load()
        table = drive_table.load()
    except (rule_table.RuleError, drive_table.DriveError) as error:
        raise SizingError(str(error)) from None
    names = names or [name for name, drive in table.items() if drive.function in WEAKEST]
    missing = [name for name in names if name not in table]
    if missing:
        raise SizingError(f"the drive table has no {', '.join(missing)}")
    return rules, {name: table[name] for name in names}


def drawn(rules, drive):
    """Devices of one cell as the placer draws them, from the fingers of each input. A stack cell at drive k is
    k copies of its drive-1 stack, each with its own inner nets."""
    try:
        fingers = drive_table.inputs(rules, drive)
    except drive_table.DriveError as error:
        raise SizingError(str(error)) from None
    if drive.function == "inv":
        one = fingers["A"]
        return [Device("MN", "Y", "A", "VGND", "n", one.wn, one.count, "strip", "strip"),
                Device("MP", "Y", "A", "VPWR", "p", one.wp, one.count, "strip", "strip")]
    if drive.function == "buf":
        stage, output = fingers["A"], fingers["mid"]
        return [Device("MN1", "mid", "A", "VGND", "n", stage.wn, stage.count, "strip", "strip"),
                Device("MP1", "mid", "A", "VPWR", "p", stage.wp, stage.count, "strip", "strip"),
                Device("MN2", "Y", "mid", "VGND", "n", output.wn, output.count, "strip", "strip"),
                Device("MP2", "Y", "mid", "VPWR", "p", output.wp, output.count, "strip", "strip")]
    pins, devices = CELLS[drive.function]
    copies = fingers[pins[0]].copies
    inner = ("inner_n", "inner_p")
    result = []
    for copy in range(copies):
        tag = "" if copies == 1 else f"_{copy + 1}"
        for label, drain, gate, source, kind, _, drain_side, source_side in devices:
            one = fingers[gate]
            result.append(Device(label + tag, drain + tag if drain in inner else drain, gate,
                                 source + tag if source in inner else source, kind,
                                 one.wn if kind == "n" else one.wp, one.count // copies, drain_side, source_side))
    return result


def terminal(shape, width, count, side):
    """Area and perimeter of one finger's terminal. A strip of fingers has a contacted end at each side and a
    shared contacted boundary between fingers, spread evenly over every terminal of the strip."""
    if side == "strip":
        area = width * (2 * shape.end + (count - 1) * shape.contact) / (2 * count)
        perimeter = (2 * (2 * width + 2 * shape.end) + (count - 1) * (2 * width + 2 * shape.contact)) / (2 * count)
        return area, perimeter
    extent, share = {"end": (shape.end, 1), "contact": (shape.contact, 2), "series": (shape.series, 2)}[side]
    return width * extent / share, (2 * width + 2 * extent) / share


def drawn_subcircuit(name, pins, devices, shape):
    lines = [f".subckt {name} {' '.join(pins)} Y VPWR VGND"]
    for device in devices:
        model, bulk = (shape.n_model, "VGND") if device.kind == "n" else (shape.p_model, "VPWR")
        drain_area, drain_perimeter = terminal(shape, device.width, device.count, device.drain_side)
        source_area, source_perimeter = terminal(shape, device.width, device.count, device.source_side)
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {bulk} {model} "
                     f"l={shape.length} w={device.width:g} m={device.count} ad={drain_area:.6g} "
                     f"pd={drain_perimeter:.6g} as={source_area:.6g} ps={source_perimeter:.6g}")
    lines.append(".ends")
    return lines


def pins_of(drive):
    return ("A",) if drive.function in ("inv", "buf") else CELLS[drive.function][0]


# Size the buffers' first stage

def drawings(rules, drive, firsts=FIRSTS):
    """Candidate first-stage drives grouped by what the placer would draw, in order of first drive."""
    groups = {}
    for first in firsts:
        candidate = drive_table.Drive(drive.name, drive.function, drive.drive, drive.wn, drive.wp, first=first)
        devices = tuple(drawn(rules, candidate))
        groups.setdefault(devices, []).append(first)
    return list(groups.items())


def buffer_deck(drive, vdd, unit, groups, shape):
    """Each drawing of the buffer in a testbench of its own, driven by a unit inverter from a ramp and loaded
    by four times its drive in unit inverters with open outputs."""
    lines = header(f"First stage of {drive.name} at {vdd:.1f} V", vdd, shape,
                   {"vdd": vdd, "wn": unit.wn, "wp": unit.wp})
    loads_count = FANOUT * drive.drive
    for index, (devices, _) in enumerate(groups):
        lines += drawn_subcircuit(f"buf{index}", ("A",), devices, shape)
        lines += [stimulus(f"in{index}", f"in{index}", "0", "vdd"),
                  f"Xdriver{index} in{index} a{index} vpwr 0 inv wn={{wn}} wp={{wp}}",
                  f"Xdut{index} a{index} y{index} vpwr 0 buf{index}"]
        lines += [f"Xload{index}_{load} y{index} open{index}_{load} vpwr 0 inv wn={{wn}} wp={{wp}}"
                  for load in range(1, loads_count + 1)]
    half = f"{vdd / 2:g}"
    lines += [".control", f"tran {STEP_PS}p {STOP}n"]
    for index in range(len(groups)):
        lines += [f"meas tran cell_rise{index} trig v(a{index}) val={half} rise=1 targ v(y{index}) val={half} rise=1",
                  f"meas tran cell_fall{index} trig v(a{index}) val={half} fall=1 targ v(y{index}) val={half} fall=1",
                  f"meas tran path_rise{index} trig v(in{index}) val={half} fall=1 targ v(y{index}) val={half} rise=1",
                  f"meas tran path_fall{index} trig v(in{index}) val={half} rise=1 targ v(y{index}) val={half} fall=1",
                  f'echo "sizing {2 * index} rise $&cell_rise{index} fall $&cell_fall{index}"',
                  f'echo "sizing {2 * index + 1} rise $&path_rise{index} fall $&path_fall{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def buffer_runs(drive, vdd, unit, folder, shape, rules):
    """Cell and path delays of every drawing of one buffer at one supply."""
    groups = drawings(rules, drive)
    name = f"{drive.name.removeprefix('edtrak__')}_first_{volts(vdd)}"
    output = simulate(buffer_deck(drive, vdd, unit, groups, shape), Path(folder) / name, name)
    delays = read_delays(output, 2 * len(groups), f"{Path(folder) / name / name}.log")
    return [(firsts, delays[2 * index], delays[2 * index + 1]) for index, (_, firsts) in enumerate(groups)]


def candidates(rules, drive, runs):
    """One candidate a first drive, from the runs at every supply."""
    found = []
    for first in FIRSTS:
        fingers = drive_table.inputs(rules, drive_table.Drive(drive.name, drive.function, drive.drive, drive.wn,
                                                              drive.wp, first=first))
        cell, path = {}, {}
        for vdd, results in runs.items():
            match = [result for result in results if first in result[0]]
            if len(match) != 1:
                raise SizingError(f"{drive.name}: no run for first stage {first:g} at {vdd:.1f} V")
            cell[vdd], path[vdd] = match[0][1], match[0][2]
        found.append(Candidate(first, fingers["A"], fingers["mid"], cell, path, buffer_sites(rules, drive, fingers)))
    return found


def buffer_sites(rules, drive, fingers):
    """Width in sites of the placer's first placement of a buffer's drawing, or 0 where it has none."""
    devices = []
    for stage, (drain, gate) in (("A", ("mid", "A")), ("mid", ("X", "mid"))):
        for kind, rail, body, width in (("n", "VGND", "VNB", fingers[stage].wn), ("p", "VPWR", "VPB", fingers[stage].wp)):
            devices.append(place.Device(f"M{kind}{gate}", kind, drain, gate, rail, body, width, rules.device.length,
                                        fingers[stage].count))
    try:
        return place.variants(rules, drive.name, ["A", "VGND", "VNB", "VPB", "VPWR", "X"], devices, limit=1)[0].sites
    except place.PlaceError:
        return 0


def own_output(rules, drive):
    """The output stage as an inverter of the buffer's drive would draw it."""
    one = drive_table.Drive(drive.name, "inv", drive.drive, drive.wn, drive.wp)
    return drive_table.inputs(rules, one)["A"]


def eligible(rules, drive, found):
    """Candidates that keep the output stage of the buffer's own drive. A wider first stage can raise the strip's
    finger width and with it the output stage, which changes the drive and is therefore not a choice of first
    stage."""
    output = own_output(rules, drive)
    return [candidate for candidate in found if candidate.output == output and candidate.sites > 0]


def least_first(scores):
    """The first drive of least score. A tie keeps the smaller first stage, which loads the driver less."""
    if not scores:
        raise SizingError("no first-stage candidates to choose from")
    return min(scores, key=lambda first: (scores[first], first))


# Compare drive k with drive 1

def drive_deck(cells, vdd, shape, rules):
    """Every cell with its output held at VDD/2 and its inputs at the levels of its weakest pull-up, then of its
    weakest pull-down. The current into the output source is the drive."""
    lines = [f"* Output drive of the logic cells at {vdd:.1f} V", f".lib {kit_models()} {CORNER}",
             f".temp {TEMPERATURE}", f"Vpwr vpwr 0 {vdd:g}"]
    for index, drive in enumerate(cells.values()):
        pins = pins_of(drive)
        lines += drawn_subcircuit(f"cell{index}", pins, drawn(rules, drive), shape)
        for edge, levels in zip(("rise", "fall"), WEAKEST[drive.function]):
            nodes = " ".join("vpwr" if levels[pin] else "0" for pin in pins)
            lines += [f"X{edge}{index} {nodes} y_{edge}{index} vpwr 0 cell{index}",
                      f"V{edge}{index} y_{edge}{index} 0 {vdd / 2:g}"]
    lines += [".control", "op"]
    for index in range(len(cells)):
        lines += [f"let up{index} = i(vrise{index})", f"let down{index} = -i(vfall{index})",
                  f'echo "sizing {index} rise $&up{index} fall $&down{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def currents(cells, vdd, folder, shape, rules):
    """Pull-up and pull-down current in A of every cell, in order."""
    name = f"drive_{volts(vdd)}"
    output = simulate(drive_deck(cells, vdd, shape, rules), Path(folder) / name, name)
    return dict(zip(cells, read_delays(output, len(cells), f"{Path(folder) / name / name}.log")))


def off_drive(ratio, drive):
    return abs(ratio / drive - 1) > DRIVE_LIMIT + 1e-9


def output_width(devices, kind):
    return sum(device.width * device.count for device in devices
               if device.kind == kind and "Y" in (device.drain, device.source))


def ratios(cells, measured, rules):
    """Drive k over drive 1 of the same function, for every cell at every supply."""
    rows = []
    for name, drive in cells.items():
        reference = REFERENCES[drive.function]
        if reference not in cells:
            raise SizingError(f"{name} is compared with {reference}, which was not simulated")
        devices, base = drawn(rules, drive), drawn(rules, cells[reference])
        for vdd, values in measured.items():
            (rise, fall), (base_rise, base_fall) = values[name], values[reference]
            rows.append(Ratio(name, drive.drive, vdd, rise, fall, rise / base_rise, fall / base_fall,
                              output_width(devices, "p") / output_width(base, "p"),
                              output_width(devices, "n") / output_width(base, "n")))
    return rows


def short(name):
    return name.removeprefix("edtrak__")


# Write the report

def ngspice_version():
    try:
        return spice.version()
    except spice.SpiceError as error:
        raise SizingError(str(error)) from None


def edge(case):
    return "rise" if case.rise >= case.fall else "fall"


def side_text(case):
    return ", ".join(f"{pin} = {level}" for pin, level in case.side)


def report(tables, choice, results, shape, version, work, plot_name):
    supplies = sorted(tables)
    lines = ["# Sizing study", "",
             f"This report is generated by `{COMMAND}`. It sizes the unit inverter by sweeps of Wp/Wn and gives the "
             "delay that the unfolded series stacks of nand2_1 and a21oi_1 cost. It then sizes the first stage of "
             "buf_2 and buf_4 and compares the drive of every logic cell with its drive-1 cell.", "",
             "## Testbench", "",
             f"Every run uses the kit's models (`libs.tech/combined/sky130.lib.spice`, corner {CORNER}) at "
             f"{TEMPERATURE} C in {version}, one thread a process. The devices are {shape.n_model} and "
             f"{shape.p_model} at L = {shape.length:g} um, one finger each. Their drain and source areas and "
             f"perimeters follow Magic's extraction of inv_1 and inv_4, with {shape.end:g} um of diffusion at a "
             f"contacted cell end and {shape.contact:g} um shared between two gates at a contacted boundary. A "
             f"series node is given the {shape.series:g} um gap at the series pitch, which no extracted cell has "
             "confirmed yet. Wiring, contact resistance and well resistance are not included.", "",
             f"The cell under test is driven by a unit inverter from a {RAMP * 1000:g} ps ramp, so its input edge is "
             f"an inverter's. It drives a fan-out of {FANOUT}, four unit inverters whose outputs are left open. A "
             "delay runs from the cell's input to its output, both at 50% of VDD, and rise and fall name the output "
             "edge. "
             f"The decks and logs of the run are in `{work}`, and you can rerun any deck there with `ngspice -b`.", "",
             "## Unit inverter", "",
             f"Wn is held at {UNIT_WN:g} um and Wp is swept from {RATIOS[0]:g} to {RATIOS[-1]:g} times Wn in steps of "
             f"{RATIOS[1] - RATIOS[0]:g}, which keeps Wp on the {shape.grid:g} um grid. Delays are in ps.", ""]
    header_row = "| Wp/Wn | Wp (um) | " + " | ".join(f"rise {vdd:.1f} V | fall {vdd:.1f} V | average {vdd:.1f} V"
                                                     for vdd in supplies) + " |"
    lines += [header_row, "|" + "---|" * (2 + 3 * len(supplies))]
    for row in zip(*(tables[vdd] for vdd in supplies)):
        cells = [f"{row[0].ratio:.2f}", f"{row[0].wp:.3f}"]
        for point in row:
            cells += [f"{point.rise * 1e12:.1f}", f"{point.fall * 1e12:.1f}", f"{point.average * 1e12:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "| supply | least-average ratio | its average (ps) | ratios within 1% of it | equalising ratio |",
              "|---|---|---|---|---|"]
    for vdd in supplies:
        best = next(point for point in tables[vdd] if point.ratio == choice.least[vdd])
        near = [point.ratio for point in tables[vdd] if point.average <= 1.01 * best.average]
        lines.append(f"| {vdd:.1f} V | {choice.least[vdd]:.2f} | {best.average * 1e12:.1f} "
                     f"| {min(near):.2f} to {max(near):.2f} | {choice.equal[vdd]:.3f} |")
    lines += ["", "The least-average ratio is the grid point of least (rise + fall) / 2. The average is flat near "
              "it, so the table also gives the span of grid ratios whose average is within 1% of the least. The "
              "equalising ratio is interpolated linearly between the two grid points where rise less fall changes "
              "sign.", "",
              "The unit takes the least-average ratio. Where the two supplies' least-average ratios differ by at most "
              f"{DISAGREEMENT:.0%} (the larger over the smaller, less one), it takes their mean. Where they differ by "
              "more, the report says so, and the unit takes the grid ratio whose average delays summed over both "
              "supplies are least.", "",
              f"{choice.rule} The chosen ratio is {choice.ratio:.3f}, and the unit is Wn = {choice.wn:g} um and "
              f"Wp = {choice.wp:g} um (Wp/Wn = {choice.wp / choice.wn:.3f}), with Wp rounded to the {shape.grid:g} um "
              "grid. `cells/drives.toml` still holds the kit unit (Wn 0.75 um, Wp 1.5 um) and is not changed by this "
              "study.", "",
              f"![Delay against Wp/Wn]({plot_name})", "",
              "The figure shows rise, fall and average delay against Wp/Wn at both supplies, from the run of "
              f"`{COMMAND}` in {version}. Circles mark the least average and vertical lines the equalising ratio.", "",
              f"Above Wp = {shape.largest_p:.1f} um (Wp/Wn of {shape.largest_p / UNIT_WN:.2f}) the layout would fold "
              "the p device into two fingers, and the shared poly column would split Wn into two fingers as well. "
              "The sweep keeps one finger of each throughout, so its points past that ratio describe devices that the "
              "template does not draw.", ""]

    # Add the stack cost
    sizes = stack_widths(choice.wn, choice.wp, shape)
    kit = "the kit unit" if (choice.wn, choice.wp) == (UNIT_WN, KIT_WP) else "the chosen unit, not the kit unit"
    lines += ["## Stack cost", "",
              "A series stack is never folded at drive 1, so nand2_1's n stack and a21oi_1's n and p stacks are drawn "
              "at the largest finger instead of twice the unit. Each cell is simulated with its stack devices at the "
              f"drawn widths and at the ideal widths. The unit is {kit} (Wn {choice.wn:g} um, Wp {choice.wp:g} um). It "
              "sets the ideal widths and sizes the driving and load inverters and nand2_1's p devices.", "",
              "| device | drawn (um) | ideal (um) |", "|---|---|---|",
              f"| nand2_1 and a21oi_1 n stack | {sizes['drawn']['stack_n']:g} | {sizes['ideal']['stack_n']:g} |",
              f"| a21oi_1 p stack | {sizes['drawn']['stack_p']:g} | {sizes['ideal']['stack_p']:g} |",
              f"| a21oi_1 B1 n | {sizes['drawn']['single_n']:g} | {sizes['ideal']['single_n']:g} |",
              f"| nand2_1 p | {sizes['drawn']['single_p']:g} | {sizes['ideal']['single_p']:g} |", "",
              f"nand2_1 is {FUNCTIONS['nand2']} and a21oi_1 is {FUNCTIONS['a21oi']}. Each input is switched with the "
              "other inputs at sensitising levels, and all three sensitising states of a21oi_1's B1 are run. Delays "
              "and costs are in ps, and a cost is the drawn delay less the ideal one.", "",
              "| cell | supply | input | side inputs | drawn rise | drawn fall | ideal rise | ideal fall | rise cost "
              "| fall cost |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for (cell, vdd), cases in results.items():
        drawn = [case for case in cases if case.widths == "drawn"]
        ideal = [case for case in cases if case.widths == "ideal"]
        for first, second in zip(drawn, ideal):
            lines.append(f"| {cell}_1 | {vdd:.1f} V | {first.pin} | {side_text(first)} | {first.rise * 1e12:.1f} "
                         f"| {first.fall * 1e12:.1f} | {second.rise * 1e12:.1f} | {second.fall * 1e12:.1f} "
                         f"| {(first.rise - second.rise) * 1e12:.1f} | {(first.fall - second.fall) * 1e12:.1f} |")
    lines += ["", "The cost of an input is its slowest delay with the drawn widths less its slowest with the ideal "
              "widths, over both edges and every sensitising state. The row of any input takes the slowest over "
              "every input.", "",
              "| cell | supply | input | drawn slowest (ps) | ideal slowest (ps) | cost (ps) | cost |",
              "|---|---|---|---|---|---|---|"]
    negative = False
    for cell, vdd, pin, drawn, ideal in costs(results):
        cost = drawn.slowest - ideal.slowest
        negative = negative or cost < 0
        lines.append(f"| {cell}_1 | {vdd:.1f} V | {pin or 'any'} | {drawn.slowest * 1e12:.1f} ({edge(drawn)}) "
                     f"| {ideal.slowest * 1e12:.1f} ({edge(ideal)}) | {cost * 1e12:.1f} "
                     f"| {cost / ideal.slowest:.1%} |")
    if negative:
        lines += ["", "A negative cost means that the cell is faster on its slowest edge with the drawn widths. This "
                  "happens where the slowest edge does not pass through the narrowed stack. The wider ideal stack then "
                  "only adds diffusion and gate-to-drain capacitance at Y, and the stack's own edge, which the drawn "
                  "widths do slow, is not the slowest. The per-edge costs above show both effects."]
    lines.append("")
    return "\n".join(lines)


def buffer_report(results, chosen, unit, rules, cells):
    """Section of the buffers' first stage, from the candidates of each buffer and the chosen first drive."""
    supplies = sorted(next(iter(results.values()))[0].path)
    lines = ["## Buffer first stage", "",
             f"A buffer is two inverters in one cell. Its output stage is the drive times the unit (Wn {unit.wn:g} um, "
             f"Wp {unit.wp:g} um), and its first stage is the drive table's `first` times the unit. Every finger of a "
             "diffusion strip is drawn at the strip's widest finger, so the first stage takes the output stage's "
             "finger width, and candidates that fold into the same fingers are drawn alike. Each candidate is "
             "simulated as drawn, from the fingers the drive table gives for it.", "",
             f"The buffer is driven by a unit inverter from a {RAMP * 1000:g} ps ramp and drives a fan-out of "
             f"{FANOUT} of its own drive ({FANOUT} times its drive in unit inverters with open outputs). Each stage is "
             "given the diffusion of its own row of fingers, with a contacted end at each side and the shared "
             "boundaries spread over every finger. The cell delay runs from A to X. The path delay runs from the "
             "driving inverter's input to X, so that it also counts the time the driver takes to charge the first "
             "stage's gates. Rise and fall name the edge at X, and delays are in ps.", "",
             "The first stage takes the candidate of least product of path delay and cell width. The path delay "
             f"is (rise + fall) / 2 averaged over {' and '.join(f'{vdd:.1f} V' for vdd in supplies)}, and the "
             "width is the sites of the placer's first placement of the drawing. A tie keeps the smaller `first`, "
             "which loads the driver less. The cell delay alone would favour a larger first stage, because it "
             "does not see the input load, and the path delay alone would buy a few ps with whole sites. A "
             "candidate whose strip raises the output stage's fingers past those of an inverter of the buffer's "
             "drive changes the drive, and one that the placer cannot draw without a diffusion break has no "
             "width, so both are listed but not chosen (marked not eligible).", ""]
    for name, candidates in results.items():
        header = ("| first | stage 1 fingers | stage 1 gate width n/p (um) | stage 2 fingers | "
                  + " | ".join(f"cell rise {vdd:.1f} V | cell fall {vdd:.1f} V | path rise {vdd:.1f} V | "
                               f"path fall {vdd:.1f} V | path average {vdd:.1f} V" for vdd in supplies)
                  + " | path average, both supplies | sites | path average x sites |")
        lines += [f"### {short(name)}", "", header, "|" + "---|" * (7 + 5 * len(supplies))]
        for candidate in candidates:
            stage, output = candidate.stage, candidate.output
            row = [f"{candidate.first:g}", f"{stage.count} x {stage.wn:g}/{stage.wp:g}",
                   f"{stage.count * stage.wn:g}/{stage.count * stage.wp:g}",
                   f"{output.count} x {output.wn:g}/{output.wp:g}"]
            for vdd in supplies:
                row += [f"{value * 1e12:.1f}" for value in candidate.cell[vdd] + candidate.path[vdd]]
                row.append(f"{candidate.average(vdd) * 1e12:.1f}")
            mark = "**" if candidate.first == chosen[name].first else ""
            allowed = "" if candidate in eligible(rules, cells[name], candidates) else " (not eligible)"
            row += [f"{candidate.score * 1e12:.1f}", f"{candidate.sites or '-'}",
                    f"{mark}{candidate.cost * 1e12:.0f}{mark}{allowed}"]
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    lines += ["| buffer | chosen first | stage 1 drawn | stage 1 gate width n/p (um) | input load against first = 1 "
              "| path average (ps) | path average at first = 1 (ps) |", "|---|---|---|---|---|---|---|"]
    for name, candidates in results.items():
        best = chosen[name]
        base = next(candidate for candidate in candidates if candidate.first == 1)
        load = (best.stage.count * (best.stage.wn + best.stage.wp)) / (base.stage.count * (base.stage.wn
                                                                                            + base.stage.wp))
        lines.append(f"| {short(name)} | {best.first:g} | {best.stage.count} x {best.stage.wn:g}/{best.stage.wp:g} "
                     f"| {best.stage.count * best.stage.wn:g}/{best.stage.count * best.stage.wp:g} | {load:.2f} "
                     f"| {best.score * 1e12:.1f} | {base.score * 1e12:.1f} |")
    lines += ["", "The input load is the drawn stage-1 gate width, n and p together, over that of first = 1. "
              "`cells/drives.toml` is not changed by this study.", ""]
    return "\n".join(lines)


def drive_report(rows, cells, rules):
    """Section of drive k against drive 1, from the ratio rows."""
    supplies = sorted({row.vdd for row in rows})
    lines = ["## Drive ratio", "",
             "Every logic cell of the drive table is built from the fingers the drive table gives it, with a stack "
             "cell at drive 2 written as two copies of its drive-1 stack, each with its own inner net. A cell's "
             "drive is the current it gives with its output held at VDD/2 by a voltage source and its inputs held "
             "at the levels of its weakest pull-up (rise) or weakest pull-down (fall). This is a DC operating point, "
             "so it does not include the cell's own output capacitance or, for a buffer, its first stage.", "",
             "| cell | rise inputs | fall inputs |", "|---|---|---|"]
    for function, (rise, fall) in WEAKEST.items():
        text = [", ".join(f"{pin} = {level}" for pin, level in levels.items()) for levels in (rise, fall)]
        lines.append(f"| {function} | {text[0]} | {text[1]} |")
    lines += ["", "The ratio is the current of drive k over that of drive 1 of the same function. A buffer is "
              f"compared with {short(REFERENCES['buf'])}, because there is no buf_1. A ratio is flagged where it "
              f"differs from k by more than {DRIVE_LIMIT:.0%}. The drawn width is the total width of the output "
              "devices (those with a terminal on the output), over that of the reference cell. Currents are in uA.",
              "", "| cell | drawn | k | " + " | ".join(f"rise {vdd:.1f} V | fall {vdd:.1f} V | rise ratio {vdd:.1f} V "
                                                       f"| fall ratio {vdd:.1f} V" for vdd in supplies)
              + " | drawn width p | drawn width n | flag |",
              "|" + "---|" * (6 + 4 * len(supplies))]
    flagged = []
    for name, drive in cells.items():
        own = [row for row in rows if row.cell == name]
        values = []
        for vdd in supplies:
            row = next(row for row in own if row.vdd == vdd)
            values += [f"{row.rise * 1e6:.1f}", f"{row.fall * 1e6:.1f}", f"{row.rise_ratio:.3f}",
                       f"{row.fall_ratio:.3f}"]
        fingers = drive_table.inputs(rules, drive)
        shape = "; ".join(f"{pin} {finger.count} x {finger.wn:g}/{finger.wp:g}" for pin, finger in fingers.items())
        flag = any(row.flagged for row in own)
        if flag:
            flagged.append(own[0])
        lines.append(f"| {short(name)} | {shape} | {drive.drive} | " + " | ".join(values)
                     + f" | {own[0].width_p:.3f} | {own[0].width_n:.3f} | {'off k' if flag else ''} |")
    lines.append("")
    if flagged:
        for row in flagged:
            widths = (f"the output devices are drawn at {row.width_p:.2f} (p) and {row.width_n:.2f} (n) times the "
                      "reference's width")
            if off_drive(row.width_p, row.drive) or off_drive(row.width_n, row.drive):
                lines.append(f"{short(row.cell)} is off k because {widths}, not {row.drive} times.")
            else:
                lines.append(f"{short(row.cell)} is off k although {widths}, so the current per um of its fingers "
                             "differs from the reference's.")
    else:
        lines.append(f"No ratio is off k by more than {DRIVE_LIMIT:.0%}.")
    worst = max(rows, key=lambda row: max(abs(row.rise_ratio / row.drive - 1), abs(row.fall_ratio / row.drive - 1)))
    departure = max(abs(worst.rise_ratio / worst.drive - 1), abs(worst.fall_ratio / worst.drive - 1))
    lines += ["", f"The largest departure from k is {departure:.1%} ({short(worst.cell)} at {worst.vdd:.1f} V). "
              "The ratios hold because the drawn output width is k units in every cell. inv_4 is 3 fingers of "
              "1.0/1.8 um, which is exactly 4 units of 0.75/1.35 um, and inv_8 is 6 such fingers. Their small "
              "departure comes from a 1.0 um finger giving a slightly different current per um from a 0.75 um one. "
              "The stacks are drawn at 1.0 um rather than 1.5 um, the p stack of a21oi at 2.0 um rather than "
              "2.7 um, but drive 1 and drive 2 are drawn alike, so the ratio of 2 holds. What the narrowed stacks "
              "cost against the unit inverter is the subject of the stack cost above.", ""]
    return "\n".join(lines)


def plot(tables, choice, path, version):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise SizingError('matplotlib is needed for the plot (python3 -m pip install -e ".[study]")') from None
    supplies = sorted(tables)
    figure, axes = pyplot.subplots(1, len(supplies), figsize=(8, 3.4), sharex=True)
    for axis, vdd in zip(axes, supplies):
        ratios = [point.ratio for point in tables[vdd]]
        average = [point.average * 1e12 for point in tables[vdd]]
        axis.plot(ratios, [point.rise * 1e12 for point in tables[vdd]], "--", color="tab:red", label="rise")
        axis.plot(ratios, [point.fall * 1e12 for point in tables[vdd]], ":", color="tab:blue", label="fall")
        axis.plot(ratios, average, "-", color="black", label="average")
        best = ratios.index(choice.least[vdd])
        axis.plot([ratios[best]], [average[best]], "o", color="black", markerfacecolor="none")
        axis.axvline(choice.equal[vdd], color="grey", linewidth=0.8)
        axis.set_title(f"{vdd:.1f} V", fontsize=9)
        axis.set_xlabel("Wp/Wn", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("delay (ps)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Unit inverter, Wn {UNIT_WN:g} um, FO{FANOUT}, {CORNER} {TEMPERATURE} C "
                    f"({COMMAND}, {version})", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.sizing",
                                     description="Size the unit inverter by ngspice sweeps and report the stack "
                                     "cost, the buffers' first stage and the drive ratios.")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "sizing.md")
    parser.add_argument("--plot", type=Path, help="PNG of the sweep, beside the report unless given")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing", help="run folder")
    arguments = parser.parse_args(argv)
    plot_path = arguments.plot or arguments.report.with_suffix(".png")
    start = time.monotonic()
    try:
        shape = geometry()
        version = ngspice_version()

        # Sweep the unit inverter at both supplies
        tables = dict(zip(SUPPLIES, parallel([
            (f"inverter sweep at {vdd:.1f} V, {len(RATIOS)} points", sweep,
             (vdd, RATIOS, arguments.work, shape)) for vdd in SUPPLIES])))
        choice = choose(tables, shape.grid)
        for vdd in SUPPLIES:
            print(f"sizing: {vdd:.1f} V least-average ratio {choice.least[vdd]:.2f}, "
                  f"equalising ratio {choice.equal[vdd]:.3f}", flush=True)
        print(f"sizing: {choice.rule}", flush=True)
        print(f"sizing: unit Wn {choice.wn:g} um, Wp {choice.wp:g} um", flush=True)

        # Simulate the stacks at the chosen unit
        keys = [(cell, vdd) for cell in SIDES for vdd in SUPPLIES]
        results = dict(zip(keys, parallel([
            (f"{cell}_1 at {vdd:.1f} V, {len(stack_cases(cell))} runs", stacks,
             (cell, vdd, choice.wn, choice.wp, arguments.work, shape)) for cell, vdd in keys])))
        for cell, vdd, pin, drawn, ideal in costs(results):
            if pin is None:
                cost = drawn.slowest - ideal.slowest
                print(f"sizing: {cell}_1 at {vdd:.1f} V costs {cost * 1e12:.1f} ps ({cost / ideal.slowest:.1%}) "
                      "with the drawn stack", flush=True)

        # Size the buffers' first stage
        rules, cells = library()
        unit = cells[REFERENCES["buf"]]
        keys = [(name, vdd) for name in BUFFERS for vdd in SUPPLIES]
        runs = dict(zip(keys, parallel([
            (f"{short(name)} first stage at {vdd:.1f} V, {len(drawings(rules, cells[name]))} drawings", buffer_runs,
             (cells[name], vdd, unit, arguments.work, shape, rules)) for name, vdd in keys])))
        buffers, chosen = {}, {}
        for name in BUFFERS:
            buffers[name] = candidates(rules, cells[name], {vdd: runs[(name, vdd)] for vdd in SUPPLIES})
            first = least_first({candidate.first: candidate.cost
                                 for candidate in eligible(rules, cells[name], buffers[name])})
            chosen[name] = next(candidate for candidate in buffers[name] if candidate.first == first)
            print(f"sizing: {short(name)} first stage {first:g} ({chosen[name].stage.count} x "
                  f"{chosen[name].stage.wn:g}/{chosen[name].stage.wp:g} um), path average "
                  f"{chosen[name].score * 1e12:.1f} ps over both supplies", flush=True)

        # Compare drive k with drive 1
        measured = dict(zip(SUPPLIES, parallel([
            (f"drive of {len(cells)} cells at {vdd:.1f} V", currents, (cells, vdd, arguments.work, shape, rules))
            for vdd in SUPPLIES])))
        drive_rows = ratios(cells, measured, rules)
        for row in drive_rows:
            print(f"sizing: {short(row.cell)} at {row.vdd:.1f} V rise {row.rise_ratio:.3f}, fall {row.fall_ratio:.3f} "
                  f"of k = {row.drive}{', off k' if row.flagged else ''}", flush=True)

        # Write the report and its plot
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        plot_path.parent.mkdir(parents=True, exist_ok=True)
        plot(tables, choice, plot_path, version)
        work = os.path.relpath(arguments.work.resolve(), ROOT) if arguments.work.resolve().is_relative_to(ROOT) \
            else str(arguments.work)
        plot_name = os.path.relpath(plot_path.resolve(), arguments.report.resolve().parent)
        arguments.report.write_text(report(tables, choice, results, shape, version, work, plot_name) + "\n"
                                    + buffer_report(buffers, chosen, unit, rules, cells) + "\n"
                                    + drive_report(drive_rows, cells, rules))
    except SizingError as error:
        print(f"edtrak.sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing: wrote {arguments.report} and {plot_path} in {time.monotonic() - start:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
