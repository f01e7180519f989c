"""Random-context study"""

import argparse
import os
import random
import re
import shutil
import statistics
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import magic, rows
from .drives import DriveError, load as load_drives
from .hitpoints import HitPointError, netlist_ports
from .rules import RuleError, load, tap_reach
from .template import nm

ROOT = Path(__file__).resolve().parent.parent
CONTEXTS = 30
SEED = 2008
COLUMNS = 6

# Contexts stand 20 um apart, more than the 15 um latch-up distance, the longest interaction of either deck
GAP = 20.0
SEARCH = 3.0

# Orientations of a two-row cell as DEF names them, and the entry of its upper half in the row above
ORIENTATIONS = ("N", "FN", "FS", "S")
UPPER = "upper"

# Chances of another two-row cell beside a two-row central cell (on one side), below it and above it
BESIDE = 0.25
BELOW = 0.2
ABOVE = 0.2

# Outline, implants and HVI, which Magic holds as no geometry or as mask hints
NOT_GEOMETRY = {(235, 4), (93, 44), (94, 20), (125, 20), (75, 20)}

# Layers of the spacing spread, as Magic writes them, with the spacing rule of each
SPACING_LAYERS = (
    ("li1", ((67, 20),), "li.3"),
    ("met1", ((68, 20),), "met1.2"),
    ("diff/tap", ((65, 20), (65, 44)), "difftap.15a"),
    ("poly", ((66, 20),), "poly.2"),
    ("nwell", ((64, 20),), "nwell.8"),
    ("nsdm", ((93, 44),), "nsdm.1"),
    ("psdm", ((94, 20),), "psdm.1"),
    ("hvntm", ((125, 20),), "hvntm.2"),
)


class ContextError(Exception):
    """A cell, a tool run or a report that the study cannot use."""


@dataclass
class Context:
    index: int
    rows: list
    central: tuple
    first_mirrored: bool = False
    upper: tuple = None

    @property
    def isolated(self):
        return len(self.rows) == 1

    def describe(self):
        """Rows from the bottom up, short names, (f) for a flipped cell, a two-row cell's orientation unless N, ^ for
        its upper half and brackets round the central cell."""
        central = {self.central, self.upper}
        lines = []
        for row_index, row in enumerate(self.rows):
            words = []
            for position, (name, how) in enumerate(row):
                short = name.removeprefix("edtrak__")
                if how == UPPER:
                    word = "^" + short
                elif how in ORIENTATIONS:
                    word = short + ("" if how == "N" else f"({how})")
                else:
                    word = short + ("(f)" if how else "")
                words.append(f"[{word}]" if (row_index, position) in central else word)
            mirrored = (row_index % 2 == 1) != self.first_mirrored
            lines.append(("mirrored " if mirrored else "upright  ") + " ".join(words))
        return lines


def kit_deck():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ContextError("PDK_ROOT is not set, so the kit's KLayout deck cannot be found")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not path.is_file():
        raise ContextError(f"no kit deck at {path}")
    return path


def tap_name(functions):
    taps = [name for name, function in functions.items() if function == "tap"]
    if len(taps) != 1:
        raise ContextError(f"the library holds {len(taps)} tap cells, not one")
    return taps[0]


def cover(rng, names, size, tap, start, span, width, site):
    """A random row of the given width with a tap over part of the span from start."""
    low = max(0, start - size[tap] + site)
    high = min(width - size[tap], start + span - site)
    if low > high:
        raise ContextError(f"no tap position overlaps the central cell in a row of {width} nm")
    tap_x = rng.randrange(low // site, high // site + 1) * site
    return (random_cells(rng, names, size, tap_x) + [(tap, rng.random() < 0.5)]
            + random_cells(rng, names, size, width - tap_x - size[tap]))


def random_cells(rng, names, size, room):
    cells = []
    while room > 0:
        fitting = [name for name in names if size[name] <= room]
        if not fitting:
            raise ContextError(f"no cell fits a gap of {room} nm")
        name = rng.choice(fitting)
        cells.append((name, rng.random() < 0.5))
        room -= size[name]
    return cells


def lef_line(lef_folder, name, pattern, keyword):
    """The path of a cell's LEF and the match of one of its lines."""
    path = Path(lef_folder) / f"{name}.lef"
    try:
        match = re.search(pattern, path.read_text(), re.M)
    except OSError:
        raise ContextError(f"no LEF {path}") from None
    if not match:
        raise ContextError(f"{path}: no {keyword} line")
    return path, match


def row_counts(names, lef_folder):
    """Rows that each cell spans, from its LEF's SIZE."""
    height = nm(load().template.row_height)
    found = {}
    for name in names:
        path, match = lef_line(lef_folder, name, r"^\s*SIZE\s+[\d.]+\s+BY\s+([\d.]+)\s*;", "SIZE")
        span = nm(float(match.group(1)))
        if span % height or span // height not in (1, 2):
            raise ContextError(f"{path}: a height of {span / 1000:g} um is not one or two rows of {height / 1000:g} um")
        found[name] = span // height
    return found


def flips(names, lef_folder):
    """The orientations, as DEF names them, that each cell's LEF symmetry allows."""
    found = {}
    for name in names:
        _, match = lef_line(lef_folder, name, r"^\s*SYMMETRY\s+([^;]*);", "SYMMETRY")
        axes = set(match.group(1).split())
        found[name] = tuple(turn for turn, needs in (("N", set()), ("FN", {"Y"}), ("FS", {"X"}), ("S", {"X", "Y"}))
                            if needs <= axes)
    return found


def single_row(functions, heights):
    """The library's cells of one row, which every single-row context draws from."""
    missing = [name for name in functions if name not in heights]
    if missing:
        raise ContextError(f"no row count for {', '.join(missing)}")
    return sorted(name for name in functions if heights[name] == 1)


def generate(cell, functions, size, heights, seed=SEED, count=CONTEXTS, turns=None):
    """The contexts of one central cell; the first stands alone between taps."""
    if heights.get(cell) == 2:
        return generate_tall(cell, functions, size, heights, seed, count, turns)
    rules = load()
    site = nm(rules.template.site_width)
    rng = random.Random(f"{seed}/{cell}")
    tap = tap_name(functions)

    # Leave two-row cells out, so that the draws stay those of a library without them
    names = single_row(functions, heights)
    contexts = [Context(0, [[(tap, False), (cell, False), (tap, False)]], (0, 1))]
    for index in range(1, count):
        left = [(rng.choice(names), rng.random() < 0.5) for _ in range(rng.randint(1, 2))]
        right = [(rng.choice(names), rng.random() < 0.5) for _ in range(rng.randint(1, 2))]
        middle = left + [(cell, rng.random() < 0.5)] + right
        start = sum(size[name] for name, _ in left)
        width = sum(size[name] for name, _ in middle)

        # Put a tap above and below the central cell, so that both wells of every row reach one
        below = cover(rng, names, size, tap, start, size[cell], width, site)
        above = cover(rng, names, size, tap, start, size[cell], width, site)
        contexts.append(Context(index, [below, middle, above], (1, len(left)), rng.random() < 0.5))
    return contexts


def limit_room(reach=None):
    """The room in nm from a tap's outline to its row's end that the tap policy leaves, in whole sites; reach in um
    replaces the rule table's."""
    rules = load()
    site = nm(rules.template.site_width)
    room = tap_reach(rules.table)[2] if reach is None else nm(reach)
    if room < site:
        raise ContextError(f"a reach of {room / 1000:g} um leaves no whole site past a tap")
    return room // site * site


def tap_row(rng, names, size, tap, left_room, right_room):
    """One tap with random cells filling the given room on each side."""
    return (random_cells(rng, names, size, left_room) + [(tap, rng.random() < 0.5)]
            + random_cells(rng, names, size, right_room))


def generate_at_limit(cell, functions, size, heights, seed=SEED, count=CONTEXTS, reach=None):
    """Contexts of three rows, each with one tap and both of its ends at the policy's reach from that tap; the central
    cell lies at one end of the middle row, or is its tap."""
    room = limit_room(reach)
    rng = random.Random(f"{seed}/{cell}/limit")
    tap = tap_name(functions)
    names = single_row(functions, heights)
    if cell not in names:
        raise ContextError(f"{cell} spans two rows, and the contexts at the tap limit are single rows")
    if cell != tap and size[cell] > room:
        raise ContextError(f"{cell} is wider than the {room / 1000:g} um between a tap and the row's end")

    # Draw neighbours without the tap, so that no row holds a second one
    names = [name for name in names if name != tap]
    contexts = []
    for index in range(count):
        below = tap_row(rng, names, size, tap, room, room)
        if cell == tap:
            middle = tap_row(rng, names, size, tap, room, room)
            central = (1, [name for name, _ in middle].index(tap))
        elif rng.random() < 0.5:
            middle = [(cell, rng.random() < 0.5)] + tap_row(rng, names, size, tap, room - size[cell], room)
            central = (1, 0)
        else:
            middle = tap_row(rng, names, size, tap, room, room - size[cell]) + [(cell, rng.random() < 0.5)]
            central = (1, len(middle) - 1)
        above = tap_row(rng, names, size, tap, room, room)
        contexts.append(Context(index, [below, middle, above], central, rng.random() < 0.5))
    return contexts


def generate_tall(cell, functions, size, heights, seed=SEED, count=CONTEXTS, turns=None):
    """The contexts of a two-row central cell, its lower row upright; the first stands alone between taps in each of
    its rows. A two-row cell takes the orientations that turns gives it, or any of the four."""
    rules = load()
    site = nm(rules.template.site_width)
    room = limit_room()
    rng = random.Random(f"{seed}/{cell}")
    tap = tap_name(functions)
    names = single_row(functions, heights)
    tall = sorted(name for name in functions if heights[name] == 2)
    turns = {name: (turns or {}).get(name, ORIENTATIONS) for name in tall}
    contexts = [Context(0, [[(tap, False), (cell, "N"), (tap, False)], [(tap, False), (cell, UPPER), (tap, False)]],
                        (0, 1), upper=(1, 1))]
    for index in range(1, count):
        plan = draw_tall(rng, cell, names, tall, tap, size, site, room, turns)
        contexts.append(plan_context(index, plan, cell, size))
    return contexts


def put_tall(plan, row, x, name, orientation):
    plan.setdefault(row, []).append((x, name, orientation))
    plan.setdefault(row + 1, []).append((x, name, UPPER))


def draw_tall(rng, cell, names, tall, tap, size, site, room, turns):
    """{row: [(x, name, flip or orientation)]} of one context, rows counted from the central cell's lower row and x
    in nm from its left side."""
    width = size[cell]
    plan = {}
    put_tall(plan, 0, 0, cell, rng.choice(turns[cell]))

    # Draw each side of the central cell in both of its rows, with another two-row cell beside it now and then
    beside = rng.choice((-1, 1)) if rng.random() < BESIDE else 0
    for side in (-1, 1):
        edge = 0 if side < 0 else width
        if side == beside:
            other = rng.choice(tall)
            put_tall(plan, 0, -size[other] if side < 0 else width, other, rng.choice(turns[other]))
            edge += side * size[other]

        # Start one of the two rows with a tap, because the nwell along the middle rail belongs to these rows alone
        tap_row = rng.choice((0, 1))
        for row in (0, 1):
            cells = [(tap, rng.random() < 0.5)] if row == tap_row else []
            cells += [(rng.choice(names), rng.random() < 0.5) for _ in range(rng.randint(1, 2))]
            x = edge
            for name, flipped in cells:
                if side < 0:
                    x -= size[name]
                plan[row].append((x, name, flipped))
                if side > 0:
                    x += size[name]

    # Stand another two-row cell below or above now and then, leaving a site of the central cell free for the tap
    plan[-1], plan[2] = [], []
    for lower, chance in ((-2, BELOW), (2, ABOVE)):
        if rng.random() < chance:
            other = rng.choice(tall)
            shifts = [step * site for step in range(-(size[other] // site) + 1, width // site)
                      if step >= 1 or step * site + size[other] <= width - site]
            put_tall(plan, lower, rng.choice(shifts), other, rng.choice(turns[other]))

    # Put a tap over part of the central cell in the rows below and above it
    for row in (-1, 2):
        spots = [step * site for step in range(-(size[tap] // site) + 1, width // site)
                 if free(plan[row], size, step * site, size[tap])]
        if not spots:
            raise ContextError(f"no room for a tap over {cell} in row {row}")
        plan[row].append((rng.choice(spots), tap, rng.random() < 0.5))

    # Add taps by the platform's reach to every row but the central cell's own two, whose taps stand beside it
    low = min(x for items in plan.values() for x, _, _ in items)
    high = max(x + size[name] for items in plan.values() for x, name, _ in items)
    for row in sorted(set(plan) - {0, 1}):
        reach_taps(rng, plan[row], tap, size, low, high, room, site)

    # Fill every row to the same ends
    for row in sorted(plan):
        fill_gaps(rng, plan[row], names, size, low, high)

    # Check the reach of the taps beside the central cell
    point = out_of_reach([x for row in (0, 1) for x, name, _ in plan[row] if name == tap], size[tap], low, high, room)
    if point is not None:
        raise ContextError(f"the rows of {cell} have no tap within reach of {point / 1000:g} um")
    return plan


def free(items, size, x, width):
    return all(x + width <= start or start + size[name] <= x for start, name, _ in items)


def reach_taps(rng, items, tap, size, low, high, room, site):
    """Add taps to a row's items until every point from low to high lies within room of a tap's outline."""
    while True:
        point = out_of_reach([x for x, name, _ in items if name == tap], size[tap], low, high, room)
        if point is None:
            return

        # Prefer a tap at or right of the first point out of reach, so that each tap reaches as far as it can
        reaching = [x for x in range(point - room - size[tap] + site, point + room + site, site)
                    if low <= x <= high - size[tap] and free(items, size, x, size[tap])]
        if not reaching:
            raise ContextError(f"no room for a tap within reach of {point / 1000:g} um")
        ahead = [x for x in reaching if x >= point]
        items.append((rng.choice(ahead or reaching), tap, rng.random() < 0.5))


def out_of_reach(taps, width, low, high, room):
    """The first point from low to high that lies more than room from every tap's outline, or None."""
    point = low
    for start in sorted(taps):
        if start - room <= point:
            point = max(point, start + width + room)
    return point if point < high else None


def fill_gaps(rng, items, names, size, low, high):
    """Fill every gap of a row from low to high with random cells."""
    x, added = low, []
    for start, name, _ in sorted(items, key=lambda item: item[0]):
        if start < x:
            raise ContextError(f"cells overlap at {start / 1000:g} um")
        added += run_from(x, random_cells(rng, names, size, start - x), size)
        x = start + size[name]
    if x > high:
        raise ContextError(f"a row runs {(x - high) / 1000:g} um past the context's end")
    items += added + run_from(x, random_cells(rng, names, size, high - x), size)


def run_from(x, cells, size):
    placed = []
    for name, flipped in cells:
        placed.append((x, name, flipped))
        x += size[name]
    return placed


def plan_context(index, plan, cell, size):
    """A context from a plan of rows, with the central cell's lower row upright."""
    order = sorted(plan)
    rows, places = [], {}
    for row_index, row in enumerate(order):
        items = sorted(plan[row], key=lambda item: item[0])
        rows.append([(name, how) for _, name, how in items])
        for position, (x, name, how) in enumerate(items):
            if x == 0 and row in (0, 1):
                places[row] = (row_index, position)
    context = Context(index, rows, places[0], order.index(0) % 2 == 1, places[1])
    check_tall(context, size)
    return context


def check_tall(context, size):
    """Refuse a two-row cell that is not upright in its lower row with its upper half right above it."""
    lowers, uppers = set(), set()
    for row_index, row in enumerate(context.rows):
        x = 0
        mirrored = (row_index % 2 == 1) != context.first_mirrored
        for name, how in row:
            if how in ORIENTATIONS:
                if mirrored:
                    raise ContextError(f"context {context.index}: {name} starts in a mirrored row")
                lowers.add((row_index + 1, x, name))
            elif how == UPPER:
                uppers.add((row_index, x, name))
            x += size[name]
    if lowers != uppers:
        raise ContextError(f"context {context.index}: a two-row cell without its other half at "
                           f"{sorted(lowers ^ uppers)}")


@dataclass
class Placed:
    context: Context
    box: db.DBox
    central: tuple
    neighbours: list
    outlines: list


def place_context(parent, masters, size, context, height, origin):
    """Instance the rows of one context from the origin up; returns {(row, position): (name, transform, (label,
    outline in um))} of every cell, a two-row cell under its lower row."""
    cells = []
    if not any(how in ORIENTATIONS for row in context.rows for _, how in row):
        placed = rows.place(parent, masters, size, context.rows, height, origin, context.first_mirrored)
        keys = [(row_index, position) for row_index, row in enumerate(context.rows) for position in range(len(row))]
        for (row_index, name, transform), key in zip(placed, keys):
            cells.append((key, name, transform, 1, "(f)" if transform.angle == 2 else ""))
    else:
        check_tall(context, size)
        left, bottom = origin
        for row_index, row in enumerate(context.rows):
            x = left
            mirrored = (row_index % 2 == 1) != context.first_mirrored
            for position, (name, how) in enumerate(row):
                width = size[name]
                y = bottom + row_index * height
                if how in ORIENTATIONS:
                    transform = {"N": db.Trans(0, False, x, y), "FN": db.Trans(2, True, x + width, y),
                                 "FS": db.Trans(0, True, x, y + 2 * height),
                                 "S": db.Trans(2, False, x + width, y + 2 * height)}[how]
                    cells.append(((row_index, position), name, transform, 2, "" if how == "N" else f"({how})"))
                elif how != UPPER:
                    # Flip and mirror a row cell as the rows of the periphery check do
                    if mirrored:
                        y, mirror_x = y + height, True
                    else:
                        mirror_x = False
                    if how:
                        transform = db.Trans(2, not mirror_x, x + width, y)
                    else:
                        transform = db.Trans(0, mirror_x, x, y)
                    cells.append(((row_index, position), name, transform, 1, "(f)" if how else ""))
                x += width
        for _, name, transform, _, _ in cells:
            parent.insert(db.CellInstArray(masters[name].cell_index(), transform))
    found = {}
    for key, name, transform, span, mark in cells:
        box = db.Box(0, 0, size[name], span * height).transformed(transform).to_dtype(0.001)
        found[key] = (name, transform, (name.removeprefix("edtrak__") + mark, box))
    return found


def assemble(cell, contexts, gds_folder, size, folder):
    """Write every context of one cell into one GDS on a grid; returns the GDS, its flat copy and the placements."""
    rules = load()
    height = nm(rules.template.row_height)
    gap = nm(GAP)
    layout = db.Layout()
    layout.dbu = 0.001
    names = sorted({name for context in contexts for row in context.rows for name, _ in row} | {cell})
    try:
        masters = rows.load_masters(layout, names, gds_folder)
    except rows.RowsError as error:
        raise ContextError(str(error)) from None
    top = layout.create_cell(f"contexts_{cell}")

    # Lay the contexts out on a grid with wide gaps
    pitch_x = max(sum(size[name] for name, _ in row) for context in contexts for row in context.rows) + gap
    pitch_y = max(3, *(len(context.rows) for context in contexts)) * height + gap
    placements = []
    for number, context in enumerate(contexts):
        origin = ((number % COLUMNS) * pitch_x, (number // COLUMNS) * pitch_y)
        placed = place_context(top, masters, size, context, height, origin)
        width = max(sum(size[name] for name, _ in row) for row in context.rows)
        box = db.DBox(origin[0] * 0.001, origin[1] * 0.001, (origin[0] + width) * 0.001,
                      (origin[1] + len(context.rows) * height) * 0.001)
        central = placed.pop(context.central)
        placements.append(Placed(context, box, central[:2], [entry[:2] for entry in placed.values()],
                                 [central[2]] + [entry[2] for entry in placed.values()]))

    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "contexts.gds"
    layout.write(str(gds))

    # Check a flat copy in KLayout, because the deck's deep mode gives an error inside a cell in that cell's
    # coordinates, which would not place it in a context
    top.flatten(True)
    flat = folder / "contexts_flat.gds"
    layout.write(str(flat))
    return gds, flat, top.name, drawn_extent(layout, top), placements


def drawn_extent(layout, top):
    """The outline of the layers that Magic reads as geometry, in um."""
    extent = db.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in NOT_GEOMETRY:
            extent += top.bbox_per_layer(index)
    return extent.to_dtype(layout.dbu)


def item_centre(text):
    """The centre of the coordinates of one report value, in um."""
    numbers = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?(?:[eE]-?\d+)?", text or "")]
    if len(numbers) < 2 or len(numbers) % 2:
        raise ContextError(f"a report value without coordinates: {text!r}")
    xs, ys = numbers[0::2], numbers[1::2]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def read_kit_report(path, top):
    """[(rule, x, y)] of every item of a KLayout report on a flat layout."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ContextError(f"cannot read the kit deck's report {path} ({error})") from None
    categories = {(category.findtext("name") or "").strip("'") for category in root.iter("category")}
    if not categories:
        raise ContextError(f"{path} holds no rule category, so the deck did not run its rules")
    found = []
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in categories:
            raise ContextError(f"{path}: an item under an unknown rule {rule!r}")
        cell = (item.findtext("cell") or "").strip("'")
        if cell != top:
            raise ContextError(f"{path}: an item of {rule} in the cell {cell!r}, not in the flat top {top}")
        values = [value.text for value in item.iter("value")]
        if not values:
            raise ContextError(f"{path}: an item of {rule} without a place")
        found.append((rule, *item_centre(values[0])))
    return found


def run_kit_deck(gds, top, folder, threads=1, deck=None):
    """Run the kit's KLayout deck with feol and beol; returns [(rule, x, y)]."""
    deck = Path(deck) if deck else kit_deck()
    if not Path(gds).is_file():
        raise ContextError(f"no GDS {gds}")
    if shutil.which("klayout") is None:
        raise ContextError("klayout is not on PATH")
    report = folder / "kit.lyrdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
               "-rd", f"report={report.resolve()}", "-rd", f"top_cell={top}", "-rd", "feol=1", "-rd", "beol=1",
               "-rd", f"thr={threads}"]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = folder / "kit.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ContextError(f"the kit deck failed on {gds} (exit {done.returncode}); see {log}")
    return read_kit_report(report, top)


# Read the GDS as the kit's Magic set-up does, so that Magic grows implants and HVI from the devices, while the
# kit's KLayout deck judges the drawn bands. Read as mask hints, one merged HVI shape came back as strips 0.06 um
# apart beside every abutment of two logic cells, and Magic flagged hvi.5 between them.
MAGIC_SCRIPT = """\
gds read {gds}
if {{[lsearch -exact [cellname list allcells] {top}] < 0}} {{
    puts "context_missing: {top}"
    quit -noprompt
}}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
puts "context_bbox: [box values] [cif scale out]"
drc style drc(full)
drc check
drc catchup
set scale [cif scale out]
set listed 0
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{
        set corners {{}}
        foreach value $box {{ lappend corners [expr {{$value * $scale}}] }}
        puts "context_error: $corners | $why"
        incr listed
    }}
}}
puts "context_listed: $listed"
"""


def run_magic(gds, top, folder, extent):
    """Magic's full DRC on the flattened GDS; returns [(rule, x, y)]."""
    if not Path(gds).is_file():
        raise ContextError(f"no GDS {gds}")
    script = MAGIC_SCRIPT.format(gds=Path(gds).resolve(), top=top)
    try:
        text = magic.run(script, folder, "drc")
    except magic.MagicError as error:
        raise ContextError(str(error)) from None
    return read_magic_output(text, folder / "drc.out", extent)


def read_magic_output(text, log, extent):
    lines = text.splitlines()
    if any(line.startswith("context_missing:") for line in lines):
        raise ContextError(f"magic read no top cell from the GDS; see {log}")

    # Refuse a run that checked another outline than the one written, such as an empty cell
    bbox = [line for line in lines if line.startswith("context_bbox:")]
    if len(bbox) != 1:
        raise ContextError(f"magic printed no outline of the flattened cell; see {log}")
    values = bbox[0].split(":", 1)[1].split()
    try:
        *corners, scale = (float(value) for value in values)
    except ValueError:
        raise ContextError(f"an unparsed line in {log}: {bbox[0]!r}") from None
    if len(corners) != 4:
        raise ContextError(f"an unparsed line in {log}: {bbox[0]!r}")
    outline = [value * scale for value in corners]
    expected = [extent.left, extent.bottom, extent.right, extent.top]
    if any(abs(a - b) > 0.01 for a, b in zip(outline, expected)):
        raise ContextError(f"magic checked an outline of {outline} um where the GDS spans {expected} um; see {log}")

    found = []
    for line in lines:
        if not line.startswith("context_error:"):
            continue
        corners, _, why = line.split(":", 1)[1].partition("|")
        try:
            x0, y0, x1, y1 = (float(value) for value in corners.split())
        except ValueError:
            raise ContextError(f"an unparsed line in {log}: {line!r}") from None
        match = re.search(r"\(([^()]+)\)\s*$", why.strip())
        found.append((match.group(1) if match else why.strip(), (x0 + x1) / 2, (y0 + y1) / 2))
    listed = [line for line in lines if line.startswith("context_listed:")]
    if len(listed) != 1 or not listed[0].split(":", 1)[1].strip().isdigit():
        raise ContextError(f"magic's DRC listing did not finish; see {log}")
    if int(listed[0].split(":", 1)[1]) != len(found):
        raise ContextError(f"magic listed {listed[0].split(':', 1)[1].strip()} errors but {len(found)} were read; "
                           f"see {log}")
    totals = [int(match) for match in re.findall(r"Total DRC errors found: (\d+)", text)]
    if totals and max(totals) > 0 and not found:
        raise ContextError(f"magic found {max(totals)} DRC errors but listed none; see {log}")
    return found


def attribute(errors, boxes):
    """{context index or None: [error]} by position, each box grown by half the gap."""
    margin = GAP / 2
    found = {}
    for error in errors:
        _, x, y = error
        owners = [index for index, box in boxes
                  if box.left - margin <= x <= box.right + margin and box.bottom - margin <= y <= box.top + margin]
        found.setdefault(owners[0] if len(owners) == 1 else None, []).append(error)
    return found


def instance_region(layout, name, transform, layers):
    master = layout.cell(name)
    region = db.Region()
    for layer in layers:
        region.insert(db.Region(master.begin_shapes_rec(layout.layer(*layer))))
    return region.transformed(transform)


def least_spacing(central, neighbours, search):
    """Least distance from the central cell's shapes to neighbours' shapes that do not merge with them, in dbu."""
    merged = (central + neighbours).merged()
    others = neighbours.merged()
    least = None
    for polygon in merged.each():
        host = db.Region(polygon)
        own = central & host
        if own.is_empty():
            continue
        apart = others.not_interacting(host)
        if apart.is_empty():
            continue
        for pair in own.separation_check(apart, search, False, db.Metrics.Euclidian).each():
            least = pair.distance() if least is None else min(least, pair.distance())
    return least


def spacings(gds, placements):
    """[{layer: least spacing in um or None}] for every context."""
    layout = db.Layout()
    layout.read(str(gds))
    search = int(round(SEARCH / layout.dbu))
    results = []
    for placed in placements:
        found = {}
        for label, layers, _ in SPACING_LAYERS:
            central = instance_region(layout, *placed.central, layers)
            neighbours = db.Region()
            for name, transform in placed.neighbours:
                neighbours += instance_region(layout, name, transform, layers)
            least = least_spacing(central, neighbours, search)
            found[label] = None if least is None else round(least * layout.dbu, 3)
        results.append(found)
    return results


@dataclass
class CellResult:
    cell: str
    contexts: list
    kit: dict
    magic: dict
    spacing: list
    boxes: dict
    cells: dict
    seconds: float
    rows: int = 1

    @property
    def errors(self):
        return sum(len(found) for found in self.kit.values()) + sum(len(found) for found in self.magic.values())


def check_contexts(cell, contexts, gds_folder, size, folder, threads=1):
    """Assemble and check the contexts of one cell; returns the kit deck's and Magic's errors by context, the
    spacings and the context outlines."""
    gds, flat, top, extent, placements = assemble(cell, contexts, gds_folder, size, Path(folder))
    boxes = [(placed.context.index, placed.box) for placed in placements]
    kit = attribute(run_kit_deck(flat, top, Path(folder), threads), boxes)
    found = attribute(run_magic(gds, top, Path(folder), extent), boxes)
    return kit, found, spacings(gds, placements), dict(boxes), outlines(placements)


def outlines(placements):
    """{context: [(cell, outline in um)]}, a flipped cell marked (f) and a two-row cell by its orientation unless N."""
    return {placed.context.index: placed.outlines for placed in placements}


def cells_at(cells, x, y, reach=0.2):
    """The cells whose outline, grown a little, holds the point."""
    return [name for name, box in cells if box.enlarged(reach, reach).contains(db.DPoint(x, y))]


def study_cell(cell, functions, size, heights, gds_folder, folder, seed, count, threads, taps="cover", reach=None,
               turns=None):
    start = time.monotonic()
    if taps == "limit":
        contexts = generate_at_limit(cell, functions, size, heights, seed, count, reach)
    else:
        contexts = generate(cell, functions, size, heights, seed, count, turns)
    kit, found, spacing, boxes, cells = check_contexts(cell, contexts, gds_folder, size, folder, threads)
    return CellResult(cell, contexts, kit, found, spacing, boxes, cells, time.monotonic() - start, heights[cell])


def choose_cells(names, netlist):
    if netlist is None:
        if not names:
            raise ContextError("give the central cells by name or through --netlist")
        return list(names)
    try:
        given = netlist_ports(netlist)
    except HitPointError as error:
        raise ContextError(str(error)) from None
    missing = [name for name in names if name not in given]
    if missing:
        raise ContextError(f"the netlist {netlist} has no subcircuit {', '.join(missing)}")
    return list(names or given)


def run(cells, gds_folder, lef_folder, drives, folder, seed=SEED, count=CONTEXTS, jobs=None, library=None,
        taps="cover", reach=None):
    """Study each cell in its own folder, a few cells at once, with neighbours drawn from the library (default:
    every cell of the drive table) and taps that cover the central cell or stand at the policy's limit; returns
    [CellResult]."""
    try:
        functions = {name: drive.function for name, drive in load_drives(drives).items()}
    except DriveError as error:
        raise ContextError(str(error)) from None
    if library is not None:
        missing = [name for name in library if name not in functions]
        if missing:
            raise ContextError(f"{', '.join(missing)} is not in the drive table {drives}")
        functions = {name: function for name, function in functions.items() if name in library}
    unknown = [cell for cell in cells if cell not in functions]
    if unknown:
        raise ContextError(f"{', '.join(unknown)} is not in the library {drives}")
    for name in functions:
        if not (Path(gds_folder) / f"{name}.gds").is_file():
            raise ContextError(f"no GDS {Path(gds_folder) / name}.gds")
    try:
        size = rows.widths(sorted(functions), lef_folder)
    except rows.RowsError as error:
        raise ContextError(str(error)) from None
    heights = row_counts(sorted(functions), lef_folder)
    turns = flips(sorted(name for name in functions if heights[name] == 2), lef_folder)

    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
    jobs = max(1, min(jobs or cores, len(cells)))
    threads = max(1, cores // jobs)
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(study_cell, cell, functions, size, heights, gds_folder, Path(folder) / cell, seed,
                               count, threads, taps, reach, turns) for cell in cells]
        results = []
        for future in futures:
            result = future.result()
            results.append(result)
            print(f"{result.cell}: {len(result.contexts)} contexts, kit deck "
                  f"{sum(map(len, result.kit.values()))} errors, magic {sum(map(len, result.magic.values()))} "
                  f"errors, {result.seconds:.1f} s", flush=True)
    return results


def cells_order(results, cell):
    return [result.cell for result in results].index(cell)


def format_spacing(value):
    return "-" if value is None else f"{value:.3f}"


def describe_draws(seed, taps, reach):
    """The report's paragraph on how the contexts are drawn."""
    if taps == "limit":
        room = limit_room(reach)
        source = ("the reach that the platform's tap policy takes from the rule table (the least of LU.2 and LU.3 less "
                  "the offset of the tap's licon from its outline)" if reach is None else f"a reach of {reach:g} um")
        return (f"Every context is three rows high, every other row mirrored about its shared rail. Each row holds "
                f"one tap and {room / 1000:g} um of random cells on each side of it, the most whole sites within "
                f"{source}, so both ends of every row stand at the policy's limit. The "
                "taps of the three rows stand one above another, so no row's ends are nearer a tap of the next row. "
                "The central cell sits at the left or right end of the middle row, drawn at random, or is the middle "
                "row's tap. The neighbours are drawn from the library without the tap, every cell is flipped at "
                "random, and which row stands upright is drawn too. The draws use Python's random generator seeded "
                f"with `{seed}/CELL/limit` for each cell, so a run with the same seed gives the same contexts.")
    return ("Context 0 is the cell alone in one row between two taps. Every other context is three rows high, every "
            "other row mirrored about its shared rail, with one or two random cells on each side of the central cell, "
            "a random row below and above it, and a random flip of every cell. The rows below and above each hold a "
            "tap over part of the central cell. Which row stands upright is drawn too. The draws use Python's random "
            f"generator seeded with `{seed}/CELL` for each cell, so a run with the same seed gives the same contexts.")


def describe_tall(cells, seed):
    """The report's paragraph on the contexts of two-row cells."""
    room = limit_room()
    return (f"A two-row cell ({', '.join(cells)}) stands in two neighbouring rows, the lower upright and the upper "
            "mirrored, as a placer puts mirrored rows together. Its rails run VGND, VPWR and VGND from the bottom up, "
            "so it takes a random orientation on the same rows among those that its LEF's symmetry allows (N and FN, as "
            "DEF names them, for SYMMETRY Y; FS and S too for SYMMETRY X Y). Context 0 is the "
            "cell alone between two taps in each of its rows. In every other context each of its rows holds one or "
            "two random cells on each side of it. The nwell along its middle rail is shared with no other row, so "
            "on each side one of its two rows, drawn at random, starts with a tap. With a chance of "
            f"{BESIDE:g}, another two-row cell stands right beside it in both rows, on a random side, and the tap and "
            "random cells of that side follow the other two-row cell. The rows directly below and above hold a tap "
            "over part of the central cell. Another two-row cell stands below with a chance of "
            f"{BELOW:g} and above with a chance of {ABOVE:g}, in the row next to the central cell and the one beyond "
            "it, over part of the central cell but at least one site short of covering it, so that the tap still "
            "fits. Every row but the central cell's own two gets one more tap wherever a point of it would otherwise "
            f"lie more than {room / 1000:g} um from a tap's outline in that row, the reach of the platform's tap "
            "policy. Every gap is filled with random cells, so all rows run between "
            "the same two ends. In the lists of rows, ^NAME is the upper half of the two-row cell below it. Two-row "
            "cells are never drawn into the contexts of a cell of one row. The draws use Python's random generator "
            f"seeded with `{seed}/CELL`.")


def write_report(results, path, command, seed, count, taps="cover", reach=None):
    rules = load()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    total = sum(result.errors for result in results)
    text = [
        "# Random-context DRC", "",
        f"This file is generated by the random-context study, `{command}`. Each central cell is placed in {count} "
        "contexts built from the library's cells after the random-context method of Prins et al. (Inverse "
        "Lithography as a DFM Tool, section 2.3), with the kit's design rules in place of the paper's lithography "
        "figures.",
        "",
        *([describe_draws(seed, taps, reach), ""] if any(result.rows == 1 for result in results) else []),
        *([describe_tall([result.cell for result in results if result.rows == 2], seed), ""]
          if any(result.rows == 2 for result in results) else []),
        f"The {count} contexts of one cell are assembled in KLayout from the cells' GDS, as written by Magic, into "
        f"one layout on a grid with {GAP:g} um between contexts. The kit's KLayout deck (sky130A_mr.drc, feol and "
        "beol) checks a flat copy, and Magic's full DRC (`drc(full)`, reading the GDS as the kit's Magic set-up does, which grows implants and HVI from the devices) "
        "checks the layout after Magic flattens it, in one Magic session a cell. Each error is given to the context "
        f"whose outline, grown by {GAP / 2:g} um, holds the centre of its marker. Magic's count is the number of "
        "error boxes that `drc listall why` gives.",
        "",
        f"The study found {total} errors in all.", "",
        "## Errors", "",
        "| cell | contexts | kit deck | Magic | contexts with an error |", "|---|---|---|---|---|",
    ]
    for result in results:
        failing = sorted({key for found in (result.kit, result.magic) for key, errors in found.items() if errors},
                         key=lambda key: -1 if key is None else key)
        names = ", ".join("none of them" if key is None else str(key) for key in failing) or "-"
        text.append(f"| {result.cell} | {len(result.contexts)} | {sum(map(len, result.kit.values()))} | "
                    f"{sum(map(len, result.magic.values()))} | {names} |")

    every = sorted(((result.cell, -1 if key is None else key, tool, error) for result in results
                    for tool, found in (("kit deck", result.kit), ("Magic", result.magic))
                    for key, errors in found.items() for error in errors),
                   key=lambda entry: (cells_order(results, entry[0]), entry[1], entry[2], entry[3]))
    if every:
        text += ["", "Every error, at the centre of its marker, in um from the context's lower left corner, with "
                 "the cells whose outline lies within 0.2 um of it (f for flipped):", "",
                 "| cell | context | tool | rule | x | y | cells at the place |", "|---|---|---|---|---|---|---|"]
        for cell, key, tool, (rule, x, y) in every:
            result = next(result for result in results if result.cell == cell)
            if key < 0:
                text.append(f"| {cell} | none | {tool} | {rule} | {x:.3f} (layout) | {y:.3f} (layout) | - |")
                continue
            box = result.boxes[key]
            near = ", ".join(cells_at(result.cells[key], x, y)) or "-"
            text.append(f"| {cell} | {key} | {tool} | {rule} | {x - box.left:.3f} | {y - box.bottom:.3f} | {near} |")

    text += ["", "## Least spacing to the neighbours", "",
             "For each layer the least distance is measured from the central cell's shapes to the shapes of its "
             "neighbours that stay apart from them once the context is merged. Shapes that touch or overlap across "
             f"the boundary, such as the rails and the bands, merge and are not counted. A dash means no separate "
             f"neighbour shape within {SEARCH:g} um. The range is the greatest less the least over the contexts, as "
             "the paper's figure 8 gives the range of depth of focus of each hole. Every rule value is the rule "
             "table's.", "",
             "| cell | layer | rule | rule value | least | median | greatest | range | contexts measured | "
             "under the rule |", "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for label, _, rule in SPACING_LAYERS:
            values = [found[label] for found in result.spacing if found[label] is not None]
            limit = rules.rule(rule)
            if values:
                under = sum(value < limit - 1e-9 for value in values)
                text.append(f"| {result.cell} | {label} | {rule} | {limit:g} | {min(values):.3f} | "
                            f"{statistics.median(values):.3f} | {max(values):.3f} | {max(values) - min(values):.3f} | "
                            f"{len(values)} | {under} |")
            else:
                text.append(f"| {result.cell} | {label} | {rule} | {limit:g} | - | - | - | - | 0 | 0 |")

    for result in results:
        text += ["", f"## {result.cell}", "",
                 "Every context, as the paper's figure 9 gives every placement, with its errors and least spacings "
                 "in um.", "",
                 "| context | kit deck | Magic | " + " | ".join(label for label, _, _ in SPACING_LAYERS) + " |",
                 "|---" * (3 + len(SPACING_LAYERS)) + "|"]
        for context, found in zip(result.contexts, result.spacing):
            text.append(f"| {context.index} | {len(result.kit.get(context.index, []))} | "
                        f"{len(result.magic.get(context.index, []))} | "
                        + " | ".join(format_spacing(found[label]) for label, _, _ in SPACING_LAYERS) + " |")
        text += ["", "The rows of each context from the bottom up:", "", "```"]
        for context in result.contexts:
            lines = context.describe()
            text.append(f"{context.index:2d} {lines[0]}")
            text += [f"   {line}" for line in lines[1:]]
        text.append("```")
    path.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.context",
                                     description="Check central cells in random neighbour contexts with both DRC decks.")
    parser.add_argument("names", nargs="*", metavar="CELL", help="central cells (default: every subcircuit of --netlist)")
    parser.add_argument("--netlist", type=Path, help="SPICE file whose subcircuits name the central cells")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of the cells' GDS")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "views" / "lef", help="folder of the cells' LEF")
    parser.add_argument("--drives", type=Path, default=ROOT / "cells" / "drives.toml", help="the library's cells")
    parser.add_argument("--library", nargs="+", metavar="CELL",
                        help="cells the neighbours are drawn from (default: every cell of --drives)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "context", help="run folder")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "reports" / "context_drc.md")
    parser.add_argument("--seed", default=str(SEED), help=f"seed of the draws (default {SEED})")
    parser.add_argument("--contexts", type=int, default=CONTEXTS, help=f"contexts a cell (default {CONTEXTS})")
    parser.add_argument("--jobs", type=int, help="cells at once (default: one a core)")
    parser.add_argument("--taps", choices=["cover", "limit"], default="cover",
                        help="cover: taps in the rows below and above over the central cell (default); limit: one tap "
                             "a row with both row ends at the tap policy's reach")
    parser.add_argument("--reach", type=float, metavar="UM",
                        help="with --taps limit, a reach from a tap's outline in place of the rule table's")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m edtrak.context", *(argv if argv is not None else sys.argv[1:])])
    start = time.monotonic()
    try:
        if arguments.contexts < 1:
            raise ContextError("--contexts must be at least 1")
        if arguments.reach is not None and arguments.taps != "limit":
            raise ContextError("--reach needs --taps limit")
        cells = choose_cells(arguments.names, arguments.netlist)
        results = run(cells, arguments.gds, arguments.lef, arguments.drives, arguments.work, arguments.seed,
                      arguments.contexts, arguments.jobs, arguments.library, arguments.taps, arguments.reach)
        write_report(results, arguments.report, command, arguments.seed, arguments.contexts, arguments.taps,
                     arguments.reach)
    except (ContextError, RuleError, OSError) as error:
        print(f"edtrak.context: {error}", file=sys.stderr)
        return 1
    for result in results:
        for tool, found in (("kit deck", result.kit), ("magic", result.magic)):
            for key, errors in sorted(found.items(), key=lambda entry: -1 if entry[0] is None else entry[0]):
                for rule, x, y in errors:
                    where = "outside every context" if key is None else f"context {key}"
                    print(f"{result.cell}: {tool} {rule} in {where} at ({x:.3f}, {y:.3f}) um")
    print(f"study took {time.monotonic() - start:.1f} s; report in {arguments.report}")
    print(f"drc_errors = {sum(result.errors for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
