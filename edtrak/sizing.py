"""Unit inverter and drive ratio study"""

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
from edtrak import rules as rule_table
from edtrak import spice

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m edtrak.sizing --report reports/sizing_schematic.md"
SUPPLIES = (3.3, 5.0)
CORNER = "tt"
TEMPERATURE = 25
UNIT_WN = 0.75
KIT_WP = 1.5
RATIOS = tuple(round(1.0 + 0.1 * step, 1) for step in range(31))
DISAGREEMENT = 0.10
FANOUT = 4

# Drive ratio references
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

# Devices of each cell as (name, drain, gate, source, kind, drain side, source side). The widths come from
# the drive table, except in the unit inverter sweep, whose parameters wn and wp set them.
CELLS = {
    "inv": (("A",), (
        ("MN", "Y", "A", "VGND", "n", "end", "end"),
        ("MP", "Y", "A", "VPWR", "p", "end", "end"))),
    "nand2": (("A", "B"), (
        ("MNA", "Y", "A", "inner_n", "n", "end", "series"),
        ("MNB", "inner_n", "B", "VGND", "n", "series", "end"),
        ("MPA", "Y", "A", "VPWR", "p", "contact", "end"),
        ("MPB", "Y", "B", "VPWR", "p", "contact", "end"))),
    "a21oi": (("A1", "A2", "B1"), (
        ("MNB1", "Y", "B1", "VGND", "n", "contact", "end"),
        ("MNA1", "Y", "A1", "inner_n", "n", "contact", "series"),
        ("MNA2", "inner_n", "A2", "VGND", "n", "series", "end"),
        ("MPB1", "Y", "B1", "inner_p", "p", "end", "contact"),
        ("MPA1", "inner_p", "A1", "VPWR", "p", "contact", "contact"),
        ("MPA2", "inner_p", "A2", "VPWR", "p", "end", "contact"))),
}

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
                    rules.device.max_finger_p,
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

def extent(shape, side):
    """Diffusion length beside the gate and the number of devices that share it."""
    return {"end": (shape.end, 1), "contact": (shape.contact, 2), "series": (shape.series, 2)}[side]


def diffusion(shape, width, side):
    """Area and perimeter of one terminal as expressions of a width parameter. A shared region is split evenly
    between its two devices, and the perimeter counts the gate edge, as Magic writes it and as the models'
    permod = 1 expects."""
    length, share = extent(shape, side)
    return f"{{{width}*{length / share:g}}}", f"{{(2*{width}+{2 * length:g})/{share}}}"


def inverter(shape):
    """The unit inverter, with its widths as the parameters wn and wp."""
    pins, devices = CELLS["inv"]
    lines = [f".subckt inv {' '.join(pins)} Y VPWR VGND wn=1 wp=1"]
    for label, drain, gate, source, kind, drain_side, source_side in devices:
        model, bulk = (shape.n_model, "VGND") if kind == "n" else (shape.p_model, "VPWR")
        width = f"w{kind}"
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
    lines += inverter(shape)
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
        for label, drain, gate, source, kind, drain_side, source_side in devices:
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
    length, share = extent(shape, side)
    return width * length / share, (2 * width + 2 * length) / share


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


def departure(row):
    """The larger of the rise and fall ratios' departures from k, as a fraction of k."""
    return max(abs(row.rise_ratio / row.drive - 1), abs(row.fall_ratio / row.drive - 1))


def largest_departure(rows):
    """The row that departs furthest from k; a tie keeps the earlier row."""
    if not rows:
        raise SizingError("no drive ratios to compare")
    return max(rows, key=departure)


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


def report(tables, choice, unit, shape, version, work, plot_name):
    supplies = sorted(tables)
    lines = ["# Schematic sizing study", "",
             f"This report is generated by `{COMMAND}`. It sizes the unit inverter by sweeps of Wp/Wn and checks "
             "that every logic cell of drive k gives k times the output current of its drive-1 cell, both on "
             "schematic netlists. The series stacks of nand2 and a21oi and the first stages of the buffers are not "
             "sized here. They come from the sweep on extracted cells in the sizing report (`reports/sizing.md`).",
             "",
             "## Testbench", "",
             f"Every run uses the kit's models (`libs.tech/combined/sky130.lib.spice`, corner {CORNER}) at "
             f"{TEMPERATURE} C in {version}, one thread a process. The devices are {shape.n_model} and "
             f"{shape.p_model} at L = {shape.length:g} um. Their drain and source areas and perimeters follow "
             f"Magic's extraction of inv_1 and inv_4, with {shape.end:g} um of diffusion at a contacted cell end "
             f"and {shape.contact:g} um shared between two gates at a contacted boundary. A series node is given "
             f"the {shape.series:g} um gap at the series pitch, which no extracted cell has confirmed yet. Wiring, "
             "contact resistance and well resistance are not included. "
             f"The decks and logs of the run are in `{work}`, and you can rerun any deck there with `ngspice -b`.", "",
             "## Unit inverter", "",
             f"The inverter under test is one finger of each device. It is driven by a copy of itself from a "
             f"{RAMP * 1000:g} ps ramp, so its input edge is an inverter's, and it drives {FANOUT} copies of itself "
             f"whose outputs are left open (a fan-out of {FANOUT}). A delay runs from the inverter's input to its output, both "
             "at 50% of VDD, and rise and fall name the output edge.", "",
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
              f"grid. The drive table (`cells/drives.toml`) gives {short(unit.name)} Wn = {unit.wn:g} um and "
              f"Wp = {unit.wp:g} um, and this study does not change it.", "",
              f"![Delay against Wp/Wn]({plot_name})", "",
              "The figure shows rise, fall and average delay against Wp/Wn at both supplies, from the run of "
              f"`{COMMAND}` in {version}. Circles mark the least average and vertical lines the equalising ratio.", "",
              f"Above Wp = {shape.largest_p:.1f} um (Wp/Wn of {shape.largest_p / UNIT_WN:.2f}) the layout would fold "
              "the p device into two fingers, and the shared poly column would split Wn into two fingers as well. "
              "The sweep keeps one finger of each throughout, so its points past that ratio describe devices that the "
              "template does not draw.", ""]
    return "\n".join(lines)


def drive_report(rows, cells, rules):
    """Section of drive k against drive 1, from the ratio rows."""
    supplies = sorted({row.vdd for row in rows})
    lines = ["## Drive ratio", "",
             "Every logic cell of the drive table is built from the fingers that the drive table gives each of its "
             "inputs, every input at its own widths, with a stack cell at drive 2 written as two copies of its "
             "drive-1 stack, each with its own inner net. A cell's "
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
    worst = largest_departure(rows)
    lines += ["", f"The largest departure from k is {departure(worst):.1%} ({short(worst.cell)} at {worst.vdd:.1f} V). "
              "A cell whose output devices are drawn at k times the reference's width departs from k only through "
              "the current per um of its fingers, which differs a little from one finger width to another. A stack "
              "cell at drive 2 is two copies of its drive-1 stack, so its ratio checks the copies and not the stack "
              "widths, which come from the sizing report.", ""]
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
                                     description="Size the unit inverter by ngspice sweeps and check the drive "
                                     "ratios of the logic cells, both on schematic netlists.")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "sizing_schematic.md")
    parser.add_argument("--plot", type=Path, help="PNG of the sweep, beside the report unless given")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing", help="run folder")
    arguments = parser.parse_args(argv)
    plot_path = arguments.plot or arguments.report.with_suffix(".png")
    start = time.monotonic()
    try:
        shape = geometry()
        version = ngspice_version()
        rules, cells = library()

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
        unit = cells[REFERENCES["inv"]]
        arguments.report.write_text(report(tables, choice, unit, shape, version, work, plot_name) + "\n"
                                    + drive_report(drive_rows, cells, rules))
    except SizingError as error:
        print(f"edtrak.sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing: wrote {arguments.report} and {plot_path} in {time.monotonic() - start:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
