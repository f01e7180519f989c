"""Random-context study tests"""

import os
import random
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from edtrak import context, rows
from edtrak.drives import load as load_drives

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LEF = ROOT / "views" / "lef"
BOUNDARY, LI1 = (235, 4), (67, 20)
WIDTH, HEIGHT = 1440, 4440
SITE = 480

# The level shifter as the build draws it, 10.56 um x 8.88 um, whose LEF is not among the committed views yet
SHIFTER = "edtrak__lsbuf_lv2hv_1"
SHIFTER_WIDTH = 10560


@pytest.fixture(scope="module")
def library():
    functions = {name: drive.function for name, drive in load_drives(ROOT / "cells" / "drives.toml").items()}
    single = sorted(name for name, function in functions.items() if function != "lsbuf")
    size = dict(rows.widths(single, LEF), **{SHIFTER: SHIFTER_WIDTH})
    heights = dict({name: 1 for name in single}, **{SHIFTER: 2})
    assert set(size) == set(functions)
    return functions, size, heights


def test_same_seed_gives_the_same_contexts(library):
    functions, size, heights = library
    first = context.generate("edtrak__a21oi_1", functions, size, heights, seed=7)
    again = context.generate("edtrak__a21oi_1", functions, size, heights, seed=7)
    other = context.generate("edtrak__a21oi_1", functions, size, heights, seed=8)
    print(*first[1].describe(), sep="\n")
    assert len(first) == context.CONTEXTS
    assert [item.describe() for item in first] == [item.describe() for item in again]
    assert [item.describe() for item in first[1:]] != [item.describe() for item in other[1:]]


def test_contexts_have_taps_above_and_below(library):
    functions, size, heights = library
    contexts = context.generate("edtrak__inv_4", functions, size, heights)

    # Stand the first context alone between taps
    assert contexts[0].rows == [[("edtrak__tap_1", False), ("edtrak__inv_4", False), ("edtrak__tap_1", False)]]

    for item in contexts[1:]:
        below, middle, above = item.rows
        assert item.central[0] == 1 and middle[item.central[1]][0] == "edtrak__inv_4"
        start = sum(size[name] for name, _ in middle[:item.central[1]])
        end = start + size["edtrak__inv_4"]
        widths = {sum(size[name] for name, _ in row) for row in item.rows}
        assert len(widths) == 1, f"context {item.index} has rows of unequal widths"

        # Find a tap over part of the central cell in the rows below and above
        for row in (below, above):
            x, spans = 0, []
            for name, _ in row:
                if name == "edtrak__tap_1":
                    spans.append((x, x + size[name]))
                x += size[name]
            assert any(left < end and right > start for left, right in spans), f"context {item.index}"


# Taps at the policy's limit: 29 sites (13.92 um) within the 14.28 um reach on each side of the tap
def test_limit_contexts_put_every_row_end_at_the_reach(library):
    functions, size, heights = library
    room = context.limit_room()
    assert room == 29 * 480
    for cell in ("edtrak__inv_4", "edtrak__tap_1"):
        contexts = context.generate_at_limit(cell, functions, size, heights, seed=7)
        print(*contexts[1].describe(), sep="\n")
        assert len(contexts) == context.CONTEXTS
        ends = set()
        for item in contexts:
            assert len(item.rows) == 3
            for row in item.rows:
                names = [name for name, _ in row]
                assert names.count("edtrak__tap_1") == 1, f"context {item.index}"
                tap = names.index("edtrak__tap_1")
                assert sum(size[name] for name in names[:tap]) == room
                assert sum(size[name] for name in names[tap + 1:]) == room
            row_index, position = item.central
            middle = item.rows[1]
            assert row_index == 1 and middle[position][0] == cell
            if cell != "edtrak__tap_1":
                assert position in (0, len(middle) - 1)
                ends.add("left" if position == 0 else "right")
        if cell != "edtrak__tap_1":
            assert ends == {"left", "right"}


def test_same_seed_gives_the_same_limit_contexts(library):
    functions, size, heights = library
    first = context.generate_at_limit("edtrak__tie_1", functions, size, heights, seed=7)
    again = context.generate_at_limit("edtrak__tie_1", functions, size, heights, seed=7)
    other = context.generate_at_limit("edtrak__tie_1", functions, size, heights, seed=8)
    assert [item.describe() for item in first] == [item.describe() for item in again]
    assert [item.describe() for item in first] != [item.describe() for item in other]


def starts(item, size):
    """[{x: (name, how)}] of every row of a context, x in nm from its left end."""
    found = []
    for row in item.rows:
        x, places = 0, {}
        for name, how in row:
            places[x] = (name, how)
            x += size[name]
        found.append(places)
    return found


def tap_spans(places, size):
    return [(x, x + size[name]) for x, (name, _) in places.items() if name == "edtrak__tap_1"]


def test_two_row_cells_leave_every_single_row_draw_unchanged(library):
    functions, size, heights = library
    without = {name: function for name, function in functions.items() if function != "lsbuf"}
    for cell in ("edtrak__inv_1", "edtrak__a21oi_2", "edtrak__tap_1"):
        drawn = [item.describe() for item in context.generate(cell, functions, size, heights)]
        before = [item.describe() for item in context.generate(cell, without, size, heights)]
        assert drawn == before
        assert not any("lsbuf" in line for lines in drawn for line in lines)
        at_limit = [item.describe() for item in context.generate_at_limit(cell, functions, size, heights, count=4)]
        assert at_limit == [item.describe() for item in context.generate_at_limit(cell, without, size, heights,
                                                                                  count=4)]


def test_two_row_contexts_line_up_with_the_rows(library):
    functions, size, heights = library
    room = context.limit_room()
    contexts = context.generate(SHIFTER, functions, size, heights)
    assert len(contexts) == context.CONTEXTS
    assert contexts[0].describe() == ["upright  tap_1 [lsbuf_lv2hv_1] tap_1", "mirrored tap_1 [^lsbuf_lv2hv_1] tap_1"]
    orientations, beside, below, above = set(), 0, 0, 0
    for item in contexts[1:]:
        print(item.index, *item.describe(), sep="\n  ")
        places = starts(item, size)
        row, position = item.central
        upper_row, upper_position = item.upper
        x = sum(size[name] for name, _ in item.rows[row][:position])
        name, how = item.rows[row][position]
        orientations.add(how)

        # Upright lower row, mirrored upper row, the upper half right above the lower
        assert name == SHIFTER and how in context.ORIENTATIONS
        assert (upper_row, item.rows[upper_row][upper_position]) == (row + 1, (SHIFTER, context.UPPER))
        assert sum(size[name] for name, _ in item.rows[upper_row][:upper_position]) == x
        assert (row % 2 == 1) == item.first_mirrored
        assert {sum(size[name] for name, _ in cells) for cells in item.rows} == {sum(size[name] for name, _ in
                                                                                  item.rows[0])}
        context.check_tall(item, size)

        # Neighbours on both sides in both rows
        end = x + SHIFTER_WIDTH
        for places_row in (places[row], places[row + 1]):
            assert min(places_row) < x and max(places_row) >= end
        beside += any(entry[1] in context.ORIENTATIONS for at, entry in places[row].items() if at != x)

        # Taps over part of the central cell below and above
        for cover in (row - 1, row + 2):
            spans = tap_spans(places[cover], size)
            assert any(left < end and right > x for left, right in spans), f"context {item.index} row {cover}"

        # Reach every point of a row from a tap of its own, or of either central row in those two rows
        width = sum(size[name] for name, _ in item.rows[0])
        groups = [[index] for index in range(len(item.rows)) if index not in (row, row + 1)] + [[row, row + 1]]
        for group in groups:
            spans = [span for index in group for span in tap_spans(places[index], size)]
            for point in range(0, width, SITE):
                assert any(left - room <= point < right + room for left, right in spans), \
                    f"context {item.index} rows {group} at {point} nm"
        below += row == 2
        above += len(item.rows) > row + 3
    assert orientations == set(context.ORIENTATIONS)
    assert beside and below and above
    print(f"orientations {sorted(orientations)}, beside {beside}, below {below}, above {above}")


def test_same_seed_gives_the_same_two_row_contexts(library):
    functions, size, heights = library
    first = [item.describe() for item in context.generate(SHIFTER, functions, size, heights, seed=7)]
    again = [item.describe() for item in context.generate(SHIFTER, functions, size, heights, seed=7)]
    other = [item.describe() for item in context.generate(SHIFTER, functions, size, heights, seed=8)]
    assert first == again
    assert first[1:] != other[1:]


def test_two_row_draws_hold_for_many_seeds(library):
    functions, size, heights = library
    for seed in range(40):
        for item in context.generate(SHIFTER, functions, size, heights, seed=seed, count=10):
            context.check_tall(item, size)
    print("40 seeds of 10 contexts drawn")


def test_two_row_cell_at_the_tap_limit_is_refused(library):
    functions, size, heights = library
    with pytest.raises(context.ContextError, match="two rows"):
        context.generate_at_limit(SHIFTER, functions, size, heights, count=2)


def test_missing_row_count_is_refused(library):
    functions, size, heights = library
    heights = {name: rows for name, rows in heights.items() if name != SHIFTER}
    with pytest.raises(context.ContextError, match="no row count"):
        context.generate("edtrak__inv_1", functions, size, heights)


@pytest.mark.parametrize("row, x, message", [(1, 0, "mirrored row"), (0, SITE, "other half")])
def test_two_row_cell_out_of_line_is_refused(row, x, message):
    size = {"tall": 4 * SITE, "cell": SITE}
    lower = [("cell", False)] * (x // SITE) + [("tall", "N")]
    upper = [("tall", context.UPPER)]
    item = context.Context(1, [[("cell", False)], lower, upper] if row else [lower, upper], (row, x // SITE))
    with pytest.raises(context.ContextError, match=message):
        context.check_tall(item, size)


# One tap at 0 with a row end exactly at the reach needs no other, one site further needs a second
@pytest.mark.parametrize("past, added", [(0, 0), (SITE, 1)])
def test_row_end_just_past_the_reach_gets_a_tap(past, added):
    room = context.limit_room()
    size = {"edtrak__tap_1": 3 * SITE}
    high = 3 * SITE + room + past
    items = [(0, "edtrak__tap_1", False)]
    context.reach_taps(random.Random(1), items, "edtrak__tap_1", size, 0, high, room, SITE)
    print(items)
    assert len(items) == 1 + added
    for point in range(0, high, SITE):
        assert any(x - room <= point < x + 3 * SITE + room for x, _, _ in items)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_reach_reads_taps_in_any_order(order):
    room = context.limit_room()
    size = {"edtrak__tap_1": 3 * SITE}
    near, far = (0, "edtrak__tap_1", False), (2 * room + 3 * SITE, "edtrak__tap_1", False)
    items = [near, far] if order == "near_first" else [far, near]
    context.reach_taps(random.Random(1), items, "edtrak__tap_1", size, 0, far[0] + 3 * SITE + room, room, SITE)
    assert len(items) == 2


def test_no_room_for_a_tap_is_refused():
    room = context.limit_room()
    size = {"edtrak__tap_1": 3 * SITE, "wall": 2 * room + 6 * SITE}
    items = [(0, "edtrak__tap_1", False), (3 * SITE, "wall", False)]
    with pytest.raises(context.ContextError, match="no room for a tap"):
        context.reach_taps(random.Random(1), items, "edtrak__tap_1", size, 0, 2 * room + 9 * SITE, room, SITE)


@pytest.mark.parametrize("size_line, rows_found", [("SIZE 10.560 BY 8.880 ;", 2), ("SIZE 1.440 BY 4.440 ;", 1),
                                                   ("SIZE 1.440 BY 6.660 ;", None), ("SIZE 1.440 BY 13.320 ;", None),
                                                   ("SIZE 1.440 ;", None)])
def test_row_count_from_the_lef(tmp_path, size_line, rows_found):
    (tmp_path / "cell.lef").write_text(f"MACRO cell\n  CLASS CORE ;\n  {size_line}\nEND cell\n")
    if rows_found:
        assert context.row_counts(["cell"], tmp_path) == {"cell": rows_found}
    else:
        with pytest.raises(context.ContextError) as refused:
            context.row_counts(["cell"], tmp_path)
        print(refused.value)


def test_missing_lef_of_the_level_shifter_fails_the_study(tmp_path, capsys):
    gds, lef = tmp_path / "gds", tmp_path / "lef"
    gds.mkdir()
    lef.mkdir()
    functions = load_drives(ROOT / "cells" / "drives.toml")
    for name in functions:
        (gds / f"{name}.gds").write_bytes(b"")
        if name != SHIFTER:
            shutil.copy(LEF / f"{name}.lef", lef)
    code = context.main([SHIFTER, "--gds", str(gds), "--lef", str(lef), "--work", str(tmp_path / "work"),
                         "--report", str(tmp_path / "context.md")])
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 1
    assert f"{SHIFTER}.lef" in err and "drc_errors" not in out
    assert not (tmp_path / "context.md").exists()


def test_netlist_names_the_level_shifter(tmp_path):
    netlist = tmp_path / "lsbuf.spice"
    netlist.write_text(f"* extracted\n.subckt {SHIFTER} A LVPWR VPWR VGND VPB VNB X\nm1 X A VGND VNB nmos\n.ends\n")
    assert context.choose_cells([], netlist) == [SHIFTER]
    assert context.choose_cells([SHIFTER], netlist) == [SHIFTER]
    with pytest.raises(context.ContextError, match="no subcircuit edtrak__inv_1"):
        context.choose_cells(["edtrak__inv_1"], netlist)


def test_netlist_without_a_subcircuit_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("* extracted\n.subck edtrak__lsbuf_lv2hv_1 A X\n")
    with pytest.raises(context.ContextError, match="no subcircuit"):
        context.choose_cells([], netlist)


@pytest.mark.parametrize("reach, sites", [(14.88, 31), (14.875, 30), (14.40, 30), (0.48, 1)])
def test_reach_given_in_um_is_taken_in_whole_sites(reach, sites):
    assert context.limit_room(reach) == sites * 480


def test_reach_under_one_site_is_refused():
    with pytest.raises(context.ContextError, match="no whole site"):
        context.limit_room(0.475)


@pytest.mark.parametrize("extra, legal", [(0, True), (480, False)])
def test_central_cell_just_wider_than_the_room_is_refused(library, extra, legal):
    functions, size, heights = library
    size = dict(size, edtrak__inv_8=context.limit_room() + extra)
    if legal:
        assert context.generate_at_limit("edtrak__inv_8", functions, size, heights, count=2)
    else:
        with pytest.raises(context.ContextError, match="wider than"):
            context.generate_at_limit("edtrak__inv_8", functions, size, heights, count=2)


def test_reach_without_limit_taps_is_refused(tmp_path, capsys):
    code = context.main(["edtrak__inv_1", "--gds", str(tmp_path), "--lef", str(LEF), "--work", str(tmp_path / "work"),
                         "--report", str(tmp_path / "context.md"), "--reach", "14.4"])
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 1
    assert "--reach needs --taps limit" in err


def synthetic_cell(folder, name, li1_boxes):
    """A 1.44 um cell with its outline and li1 boxes in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, WIDTH, HEIGHT))
    for box in li1_boxes:
        cell.shapes(layout.layer(*LI1)).insert(db.Box(*box))
    layout.write(str(folder / f"{name}.gds"))


@pytest.fixture
def planted(tmp_path):
    """Cells whose li1 stand 0.05 um from a side, so that two of them abutted leave a 0.10 um li.3 gap."""
    gds = tmp_path / "gds"
    gds.mkdir()
    synthetic_cell(gds, "near_right", [(1000, 2000, 1390, 2500)])
    synthetic_cell(gds, "near_left", [(50, 2000, 440, 2500)])
    synthetic_cell(gds, "plain", [(500, 2000, 940, 2500)])
    size = {name: WIDTH for name in ("near_right", "near_left", "plain")}
    return gds, size


def check(gds, size, contexts, folder):
    kit, found, spacing, boxes, cells = context.check_contexts("plain", contexts, gds, size, folder)
    for tool, errors in (("kit deck", kit), ("magic", found)):
        for key, items in errors.items():
            print(f"{tool}: context {key}: {items}")
    return kit, found, spacing


VGND_MARK, VPWR_MARK, CORNER_MARK = (200, 0), (201, 0), (202, 0)


def railed_cell(folder, name, sites, rows_spanned):
    """A cell with a marker on each rail line and one near its lower left corner."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    width = sites * SITE
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, rows_spanned * HEIGHT))
    for line in range(rows_spanned + 1):
        mark = VGND_MARK if line % 2 == 0 else VPWR_MARK
        cell.shapes(layout.layer(*mark)).insert(db.Box(0, line * HEIGHT - 100, width, line * HEIGHT + 100))
    cell.shapes(layout.layer(*CORNER_MARK)).insert(db.Box(100, 500, 300, 700))
    layout.write(str(folder / f"{name}.gds"))


def test_two_row_cells_sit_on_the_rail_pattern(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    sites = {"tall": 4, "cell": 2, "tap": 3, "fill": 1}
    functions = {"tall": "lsbuf", "cell": "inv", "tap": "tap", "fill": "fill"}
    heights = {"tall": 2, "cell": 1, "tap": 1, "fill": 1}
    for name, count in sites.items():
        railed_cell(gds, name, count, heights[name])
    size = {name: count * SITE for name, count in sites.items()}
    contexts = context.generate("tall", functions, size, heights, seed=3, count=16)
    assert {item.rows[item.central[0]][item.central[1]][1] for item in contexts} == set(context.ORIENTATIONS)
    _, flat, _, _, placements = context.assemble("tall", contexts, gds, size, tmp_path / "run")

    layout = db.Layout()
    layout.read(str(flat))
    top = layout.top_cell()
    marks = {mark: db.Region(top.shapes(layout.layer(*mark))) for mark in (VGND_MARK, VPWR_MARK, CORNER_MARK)}
    for placed in placements:
        item, box = placed.context, placed.box.to_itype(0.001)
        row, _ = item.central
        print(item.index, *item.describe(), sep="\n  ")

        # Every rail line holds one kind of rail, VGND on the central cell's lower edge
        for mark, parity in ((VGND_MARK, 0), (VPWR_MARK, 1)):
            for polygon in marks[mark].interacting(db.Region(box)).merged().each():
                line, rest = divmod(polygon.bbox().center().y - box.bottom, HEIGHT)
                assert rest == 0 and (line - row) % 2 == parity, f"context {item.index}: {mark} at line {line}"

        # Find the central cell's corner mark where its orientation puts it
        name, transform = placed.central
        outline = db.Box(0, 0, size[name], 2 * HEIGHT).transformed(transform)
        assert outline.bottom == box.bottom + row * HEIGHT
        corner = marks[CORNER_MARK].inside(db.Region(outline)).bbox()
        how = item.rows[row][item.central[1]][1]
        assert (corner.center().x > outline.center().x) == (how in ("FN", "S"))
        assert (corner.center().y > outline.center().y) == (how in ("FS", "S"))

        # Tile every row with cell outlines, with no overlap
        cells = [outline for _, outline in placed.outlines]
        area = sum(cell.area() for cell in cells)
        assert area == pytest.approx(box.width() * box.height() * 1e-6)
        assert db.Region([cell.to_itype(0.001) for cell in cells]).merged().area() == box.area()


def test_planted_li1_gap_is_reported_with_rule_and_context(planted, tmp_path):
    gds, size = planted
    clean = context.Context(0, [[("plain", False), ("plain", False)]], (0, 0))
    gap = context.Context(1, [[("near_right", False), ("near_left", False)]], (0, 0))
    kit, found, spacing = check(gds, size, [clean, gap], tmp_path / "run")
    assert set(kit) == {1} and {rule for rule, _, _ in kit[1]} == {"li.3"}
    assert set(found) == {1} and {rule for rule, _, _ in found[1]} == {"li.3"}

    # Measure the gap as the least li1 spacing of the second context
    assert spacing[1]["li1"] == pytest.approx(0.10)


def test_planted_gap_beside_a_two_row_cell_is_reported(planted, tmp_path):
    gds, size = planted

    # Draw a two-row cell whose upper row holds li1 0.05 um from its right side
    layout = db.Layout()
    layout.dbu = 0.001
    tall = layout.create_cell("tall")
    tall.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, 4 * SITE, 2 * HEIGHT))
    tall.shapes(layout.layer(*LI1)).insert(db.Box(1400, 6380, 4 * SITE - 50, 6880))
    layout.write(str(gds / "tall.gds"))
    size = dict(size, tall=4 * SITE)

    clean = context.Context(0, [[("tall", "N"), ("plain", False)], [("tall", context.UPPER), ("plain", False)]],
                            (0, 0), upper=(1, 0))
    gap = context.Context(1, [[("tall", "N"), ("plain", False)], [("tall", context.UPPER), ("near_left", False)]],
                          (0, 0), upper=(1, 0))
    kit, found, spacing, _, cells = context.check_contexts("tall", [clean, gap], gds, size, tmp_path / "run")
    print(kit, found, spacing, cells[1], sep="\n")
    assert set(kit) == {1} and {rule for rule, _, _ in kit[1]} == {"li.3"}
    assert set(found) == {1} and {rule for rule, _, _ in found[1]} == {"li.3"}
    assert spacing[0]["li1"] == pytest.approx(0.55) and spacing[1]["li1"] == pytest.approx(0.10)
    assert [name for name, _ in cells[1]] == ["tall", "plain", "near_left"]


@pytest.mark.parametrize("order", ["two_first", "one_first"])
def test_errors_go_to_the_right_context(planted, tmp_path, order):
    gds, size = planted
    two = context.Context(2, [[("near_right", False), ("near_left", False), ("plain", False),
                               ("near_right", False), ("near_left", False)]], (0, 2))
    one = context.Context(1, [[("plain", False), ("near_right", False), ("near_left", False)]], (0, 0))
    contexts = [two, one] if order == "two_first" else [one, two]
    kit, found, _ = check(gds, size, contexts, tmp_path / order)
    assert sorted(kit) == [1, 2]
    assert len(kit[2]) == 2 and len(kit[1]) == 1
    assert sorted(found) == [1, 2] and len(found[2]) == 2 * len(found[1])


def test_missing_cell_gds_fails_the_study(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    code = context.main(["edtrak__inv_1", "--gds", str(tmp_path / "gds"), "--lef", str(LEF),
                         "--work", str(tmp_path / "work"), "--report", str(tmp_path / "context.md")])
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 1
    assert "no GDS" in err and "drc_errors" not in out
    assert not (tmp_path / "context.md").exists()


def test_library_cell_outside_the_drive_table_fails(tmp_path, capsys):
    code = context.main(["edtrak__inv_1", "--gds", str(tmp_path), "--lef", str(LEF), "--work", str(tmp_path / "work"),
                         "--report", str(tmp_path / "context.md"), "--library", "edtrak__inv_1", "edtrak__nokit_1"])
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 1
    assert "edtrak__nokit_1 is not in the drive table" in err


def test_library_limits_the_gds_that_must_exist(tmp_path, capsys):
    # Only the library's cells need a GDS, so the study stops on the first of them that is missing
    (tmp_path / "edtrak__inv_1.gds").write_bytes(b"")
    code = context.main(["edtrak__inv_1", "--gds", str(tmp_path), "--lef", str(LEF), "--work", str(tmp_path / "work"),
                         "--report", str(tmp_path / "context.md"), "--library", "edtrak__inv_1", "edtrak__tap_1"])
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 1
    assert "edtrak__tap_1.gds" in err and "edtrak__inv_2" not in err


@pytest.mark.parametrize("tools", ["failing_tools", "silent_tools"])
def test_failed_drc_runs_fail_the_study(planted, tmp_path, monkeypatch, tools):
    gds, size = planted
    deck = context.kit_deck()
    layout_gds, flat, top, extent, _ = context.assemble(
        "plain", [context.Context(0, [[("plain", False)]], (0, 0))], gds, size, tmp_path)
    monkeypatch.setenv("PATH", f"{CASES / tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(context.ContextError) as kit_failure:
        context.run_kit_deck(flat, top, tmp_path, deck=deck)
    print(kit_failure.value)
    with pytest.raises(context.ContextError) as magic_failure:
        context.run_magic(layout_gds, top, tmp_path, extent)
    print(magic_failure.value)


def test_unreadable_kit_report_fails(tmp_path):
    report = tmp_path / "kit.lyrdb"
    report.write_text("<report-database><categories>")
    with pytest.raises(context.ContextError, match="cannot read"):
        context.read_kit_report(report, "contexts_plain")


def test_error_outside_every_context_is_kept():
    boxes = [(0, db.DBox(0, 0, 10, 10)), (1, db.DBox(40, 0, 50, 10))]
    found = context.attribute([("li.3", 5, 5), ("li.3", 45, 5), ("li.3", 25, 5), ("li.3", 200, 5)], boxes)
    assert {key: len(errors) for key, errors in found.items()} == {0: 1, 1: 1, None: 2}


@pytest.mark.parametrize("symmetry, expected", [("Y", ("N", "FN")), ("X Y", ("N", "FN", "FS", "S")),
                                                ("X", ("N", "FS"))])
def test_orientations_follow_the_lef_symmetry(tmp_path, symmetry, expected):
    (tmp_path / "edtrak__cell_1.lef").write_text(f"MACRO edtrak__cell_1\n  SYMMETRY {symmetry} ;\nEND edtrak__cell_1\n")
    assert context.flips(["edtrak__cell_1"], tmp_path)["edtrak__cell_1"] == expected


def test_lef_without_symmetry_fails(tmp_path):
    (tmp_path / "edtrak__cell_1.lef").write_text("MACRO edtrak__cell_1\nEND edtrak__cell_1\n")
    with pytest.raises(context.ContextError, match="no SYMMETRY"):
        context.flips(["edtrak__cell_1"], tmp_path)


def test_two_row_cell_takes_only_the_orientations_it_is_given(library):
    functions, size, heights = library
    turns = {name: ("N", "FN") for name in functions if heights[name] == 2}
    contexts = context.generate(SHIFTER, functions, size, heights, turns=turns)
    used = {how for found in contexts for row in found.rows for _, how in row if how in context.ORIENTATIONS}
    print(f"orientations used: {sorted(used)}")
    assert used == {"N", "FN"}
