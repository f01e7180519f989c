"""Drive table and finger split"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "drives.toml"
FUNCTIONS = ("inv", "buf", "nand2", "a21oi", "tie", "tap", "fill", "lsbuf")

# Series depth of each input's n and p device in the pull-down and pull-up networks. A buffer's second stage is
# driven by its inner node, named here as the input of that stage.
STACKS = {"inv": {"A": (1, 1)},
          "buf": {"A": (1, 1), "mid": (1, 1)},
          "nand2": {"A": (2, 1), "B": (2, 1)},
          "a21oi": {"A1": (2, 2), "A2": (2, 2), "B1": (1, 2)}}

# Functions whose inputs each drive one poly column a finger, so that every input folds into one finger count
SHARED = ("inv", "nand2", "a21oi")


class DriveError(Exception):
    """The drive table is missing or malformed."""


@dataclass(frozen=True)
class Fingers:
    count: int
    wn: float
    wp: float
    copies: int = 1


@dataclass(frozen=True)
class Drive:
    name: str
    function: str
    drive: int = 1
    wn: float = 0.0
    wp: float = 0.0
    sites: int = 0
    first: float = 0.0
    kit_sites: int = 0
    stack_wn: float = 0.0
    stack_wp: float = 0.0
    single_wn: float = 0.0
    single_wp: float = 0.0
    pull_wn: float = 0.0
    latch_wp: float = 0.0
    latch_stack: int = 0


def split(rules, wn, wp):
    """Fingers of one input: max(ceil(Wn / largest n), ceil(Wp / largest p)), none under the smallest finger."""
    device = rules.device
    if wn <= 0 or wp <= 0:
        raise DriveError(f"widths must be positive (Wn {wn}, Wp {wp})")
    count = max(math.ceil(round(wn / device.max_finger_n, 9)), math.ceil(round(wp / device.max_finger_p, 9)))
    floor, step = device.min_finger, rules.template.manufacturing_grid

    # Round each finger up onto the manufacturing grid
    finger_n = max(floor, math.ceil(round(wn / count / step, 6)) * step)
    finger_p = max(floor, math.ceil(round(wp / count / step, 6)) * step)
    return Fingers(count, round(finger_n, 3), round(finger_p, 3))


def inputs(rules, drive):
    """Fingers of each input of a logic cell, in the order of its stack table.

    A series device is depth times the unit, drawn at the largest finger where that is less, because a stack is
    never folded, unless the drive table gives the stack's widths (stack_wn, stack_wp). A device of such a cell
    that is in no series stack is the unit unless the table gives its width (single_wn, single_wp). A cell with a
    stack at drive k is k parallel copies of its drive-1 stack, each copy with its own inner nets, so that the
    schematic has the layout's topology. A buffer's first stage is its drive table entry 'first' times the unit,
    and its second stage the drive. Each finger keeps its own width, and the placer steps the strip at a contacted
    boundary."""
    stacks = STACKS.get(drive.function)
    if stacks is None:
        raise DriveError(f"{drive.name}: {drive.function} has no stack table")
    device = rules.device
    stacked = any(max(depth) > 1 for depth in stacks.values())
    copies = drive.drive if stacked else 1
    widths = {}
    for name, (depth_n, depth_p) in stacks.items():
        scale = drive.first if drive.function == "buf" and name == "A" else drive.drive / copies
        if scale <= 0:
            raise DriveError(f"{drive.name}: a buffer needs a positive first-stage drive 'first'")
        wn, wp = scale * drive.wn * depth_n, scale * drive.wp * depth_p
        if stacked:
            wn = (drive.stack_wn or min(wn, device.max_finger_n)) if depth_n > 1 else (drive.single_wn or wn)
            wp = (drive.stack_wp or min(wp, device.max_finger_p)) if depth_p > 1 else (drive.single_wp or wp)
        widths[name] = (wn, wp)
    fingers = {name: split(rules, wn, wp) for name, (wn, wp) in widths.items()}
    if drive.function in SHARED and len({finger.count for finger in fingers.values()}) > 1:
        raise DriveError(f"{drive.name}: inputs fold into different finger counts, which the placer cannot share")
    if stacked and any(finger.count > 1 for finger in fingers.values()):
        raise DriveError(f"{drive.name}: a stack copy folds into more than one finger")
    return {name: Fingers(finger.count * copies, finger.wn, finger.wp, copies) for name, finger in fingers.items()}


def shifter(rules, drive):
    """Fingers of a level shifter's thick devices: the output inverter at the drive, the one before it at 'first'
    times the unit, each pull-down folded from pull_wn into fingers of at most the largest n finger, and each latch
    p device one finger of latch_wp, latch_stack of them in series a side."""
    if drive.function != "lsbuf":
        raise DriveError(f"{drive.name}: {drive.function} is no level shifter")
    device = rules.device
    if not device.min_finger <= drive.latch_wp <= device.max_finger_p:
        raise DriveError(f"{drive.name}: latch_wp = {drive.latch_wp} um is not one p finger")
    count = math.ceil(round(drive.pull_wn / device.max_finger_n, 9))
    step = rules.template.manufacturing_grid
    finger = max(device.min_finger, math.ceil(round(drive.pull_wn / count / step, 6)) * step)
    return {"output": split(rules, drive.drive * drive.wn, drive.drive * drive.wp),
            "first": split(rules, drive.first * drive.wn, drive.first * drive.wp),
            "pull": Fingers(count, round(finger, 3), 0.0),
            "latch": Fingers(drive.latch_stack, 0.0, drive.latch_wp)}


def placeable(rules, drive):
    """Refuse a level shifter that the two-row placer cannot place: the lower row needs as many n as p fingers, and
    the upper row one gate on Q to take across the middle rail."""
    fingers = shifter(rules, drive)
    if fingers["pull"].count != drive.latch_stack:
        raise DriveError(f"{drive.name}: pull_wn = {drive.pull_wn} um folds into {fingers['pull'].count} fingers a "
                         f"pull-down, where the lower row needs latch_stack = {drive.latch_stack}")
    if fingers["first"].count != 1:
        raise DriveError(f"{drive.name}: first = {drive.first} folds the inverter on Q into "
                         f"{fingers['first'].count} fingers, where the upper row takes one gate on Q across the "
                         "middle rail")
    return fingers


def sets_a_device(function, key):
    """Whether a width key of the drive table reaches a device: a stack key a series device, a single key one
    that is in no stack."""
    kind, series = key[-1], key.startswith("stack")
    depths = [depth[0 if kind == "n" else 1] for depth in STACKS[function].values()]
    return any((depth > 1) == series for depth in depths)


def load(path=None):
    path = Path(path or TABLE)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise DriveError(f"{path}: cannot read the drive table ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DriveError(f"{path}: malformed drive table ({error})") from None
    drives = {}
    for name, entry in table.items():
        function = entry.get("function")
        if function not in FUNCTIONS:
            raise DriveError(f"{path}: {name} has an unknown function {function!r}")
        if function == "tap":
            if "sites" in entry:
                raise DriveError(f"{path}: {name} gives sites, but the tap's width is tap.sites in the rule table")
            drives[name] = Drive(name, function)
            continue
        if function == "fill":
            if not isinstance(entry.get("sites"), int) or entry["sites"] < 1:
                raise DriveError(f"{path}: {name} needs a whole number of sites")
            drives[name] = Drive(name, function, sites=entry["sites"])
            continue
        shifter = {}
        if function == "lsbuf":
            for key in ("pull_wn", "latch_wp"):
                if not isinstance(entry.get(key), (int, float)) or isinstance(entry.get(key), bool) or entry[key] <= 0:
                    raise DriveError(f"{path}: {name}.{key} must be a positive number")
                shifter[key] = float(entry[key])
            if not isinstance(entry.get("latch_stack"), int) or isinstance(entry.get("latch_stack"), bool) \
                    or entry["latch_stack"] < 1:
                raise DriveError(f"{path}: {name}.latch_stack must be a whole number of series devices")
            shifter["latch_stack"] = entry["latch_stack"]
        else:
            for key in ("pull_wn", "latch_wp", "latch_stack"):
                if key in entry:
                    raise DriveError(f"{path}: {name} gives {key}, which only a level shifter has")
        for key in ("drive", "wn", "wp"):
            if not isinstance(entry.get(key), (int, float)) or entry[key] <= 0:
                raise DriveError(f"{path}: {name}.{key} must be a positive number")
        first = entry.get("first", 0.0)
        if function in ("buf", "lsbuf") and (not isinstance(first, (int, float)) or first <= 0):
            raise DriveError(f"{path}: {name}.first, the first stage's drive, must be a positive number")
        if function not in ("buf", "lsbuf") and "first" in entry:
            raise DriveError(f"{path}: {name} gives a first stage, which only a buffer or a level shifter has")
        kit_sites = entry.get("kit_sites", 0)
        if not isinstance(kit_sites, int) or kit_sites < 0:
            raise DriveError(f"{path}: {name}.kit_sites must be a whole number of sites")
        stack = {}
        for key in ("stack_wn", "stack_wp", "single_wn", "single_wp"):
            if key not in entry:
                continue
            if function not in ("nand2", "a21oi"):
                raise DriveError(f"{path}: {name} gives {key}, but a {function} has no series stack")
            if not sets_a_device(function, key):
                raise DriveError(f"{path}: {name} gives {key}, but no device of a {function} takes it")
            if not isinstance(entry[key], (int, float)) or entry[key] <= 0:
                raise DriveError(f"{path}: {name}.{key} must be a positive number")
            stack[key] = float(entry[key])
        drives[name] = Drive(name, function, int(entry["drive"]), float(entry["wn"]), float(entry["wp"]),
                             first=float(first), kit_sites=kit_sites, **stack, **shifter)
    return drives
