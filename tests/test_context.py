"""Random-context study tests"""

import os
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


@pytest.fixture(scope="module")
def library():
    functions = {name: drive.function for name, drive in load_drives(ROOT / "cells" / "drives.toml").items()}
    return functions, rows.widths(sorted(functions), LEF)


def test_same_seed_gives_the_same_contexts(library):
    functions, size = library
    first = context.generate("edtrak__a21oi_1", functions, size, seed=7)
    again = context.generate("edtrak__a21oi_1", functions, size, seed=7)
    other = context.generate("edtrak__a21oi_1", functions, size, seed=8)
    print(*first[1].describe(), sep="\n")
    assert len(first) == context.CONTEXTS
    assert [item.describe() for item in first] == [item.describe() for item in again]
    assert [item.describe() for item in first[1:]] != [item.describe() for item in other[1:]]


def test_contexts_have_taps_above_and_below(library):
    functions, size = library
    contexts = context.generate("edtrak__inv_4", functions, size)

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
    functions, size = library
    room = context.limit_room()
    assert room == 29 * 480
    for cell in ("edtrak__inv_4", "edtrak__tap_1"):
        contexts = context.generate_at_limit(cell, functions, size, seed=7)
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
    functions, size = library
    first = context.generate_at_limit("edtrak__tie_1", functions, size, seed=7)
    again = context.generate_at_limit("edtrak__tie_1", functions, size, seed=7)
    other = context.generate_at_limit("edtrak__tie_1", functions, size, seed=8)
    assert [item.describe() for item in first] == [item.describe() for item in again]
    assert [item.describe() for item in first] != [item.describe() for item in other]


@pytest.mark.parametrize("reach, sites", [(14.88, 31), (14.875, 30), (14.40, 30), (0.48, 1)])
def test_reach_given_in_um_is_taken_in_whole_sites(reach, sites):
    assert context.limit_room(reach) == sites * 480


def test_reach_under_one_site_is_refused():
    with pytest.raises(context.ContextError, match="no whole site"):
        context.limit_room(0.475)


@pytest.mark.parametrize("extra, legal", [(0, True), (480, False)])
def test_central_cell_just_wider_than_the_room_is_refused(library, extra, legal):
    functions, size = library
    size = dict(size, edtrak__inv_8=context.limit_room() + extra)
    if legal:
        assert context.generate_at_limit("edtrak__inv_8", functions, size, count=2)
    else:
        with pytest.raises(context.ContextError, match="wider than"):
            context.generate_at_limit("edtrak__inv_8", functions, size, count=2)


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


def test_planted_li1_gap_is_reported_with_rule_and_context(planted, tmp_path):
    gds, size = planted
    clean = context.Context(0, [[("plain", False), ("plain", False)]], (0, 0))
    gap = context.Context(1, [[("near_right", False), ("near_left", False)]], (0, 0))
    kit, found, spacing = check(gds, size, [clean, gap], tmp_path / "run")
    assert set(kit) == {1} and {rule for rule, _, _ in kit[1]} == {"li.3"}
    assert set(found) == {1} and {rule for rule, _, _ in found[1]} == {"li.3"}

    # Measure the gap as the least li1 spacing of the second context
    assert spacing[1]["li1"] == pytest.approx(0.10)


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
