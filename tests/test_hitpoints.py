"""Hit-point recount tests"""

import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from edtrak import build, hitpoints, rules

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "edtrak.limits.toml"
BOUNDARY, LI1, LI1_LABEL, MCON, MET1, MET1_LABEL = (235, 4), (67, 20), (67, 5), (67, 44), (68, 20), (68, 5)
WIDTH, HEIGHT = 1440, 4440



@pytest.fixture
def magic_on_path():
    """Tests that write GDS through Magic fail, never skip, where it is missing."""
    assert shutil.which("magic"), "magic is not on PATH"


def cell_gds(path, pins, met1=(), mcons=(), width=WIDTH, dbu=0.001):
    """A template cell with both rails, li1 pins {name: [boxes]} labelled on their first box, and loose met1 and
    mcon boxes, all in nm."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(path.stem)

    def box(x0, y0, x1, y1):
        return db.Box(*(round(value * 0.001 / dbu) for value in (x0, y0, x1, y1)))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(round(x * 0.001 / dbu), round(y * 0.001 / dbu))))

    cell.shapes(layout.layer(*BOUNDARY)).insert(box(0, 0, width, HEIGHT))
    for name, y in (("VGND", 0), ("VPWR", HEIGHT)):
        cell.shapes(layout.layer(*MET1)).insert(box(0, y - 240, width, y + 240))
        label(MET1_LABEL, name, width / 2, y)
    for name, boxes in pins.items():
        for one in boxes:
            cell.shapes(layout.layer(*LI1)).insert(box(*one))
        x0, y0, x1, y1 = boxes[0]
        label(LI1_LABEL, name, (x0 + x1) / 2, (y0 + y1) / 2)
    for layer, boxes in ((MET1, met1), (MCON, mcons)):
        for one in boxes:
            cell.shapes(layout.layer(*layer)).insert(box(*one))
    layout.write(str(path))
    return path


def column(x, bottom, top):
    """li1 0.17 um wide round the grid line x, so that an mcon fits only on that line."""
    return (x - 85, bottom, x + 85, top)


def count(path, **options):
    found = hitpoints.count_layout(rules.load(), path, **options)
    return {pin: len(points) for pin, points in found.items()}


def run(capsys, *argv):
    code = hitpoints.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    print(out, err)
    return code, out, err


# One pin, one track
def test_single_hit_point(tmp_path, capsys):
    # An mcon at y 1.58 to 1.75 um fits track 4 (1.665 um) and no other
    gds = cell_gds(tmp_path / "single.gds", {"A": [column(660, 1580, 1750)]})
    assert count(gds) == {"A": 1}

    code, out, _ = run(capsys, "--gds", gds, "--report", tmp_path / "hitpoints.md")
    assert code == 0
    assert "min_per_pin = 1" in out.splitlines()

    # Check the figure against the spec row
    limits = tomllib.loads(LIMITS.read_text())
    row = next(row for row in limits["spec"] if row["name"] == "hit_points")
    assert row["figure"] == "hitpoints.min_per_pin"
    assert 1 < row["min"]


def test_planted_fault_layout_has_a_single_hit_point(tmp_path, capsys, magic_on_path):
    code, out, _ = run(capsys, "single_hit_point", "--mag", CASES, "--work", tmp_path / "work",
                       "--report", tmp_path / "hitpoints.md")
    assert code == 0
    assert "single_hit_point: A 1," in out
    assert "| single_hit_point | A | 1 | 4 at 0.66 |" in (tmp_path / "hitpoints.md").read_text()


# Side keep-out
def test_pad_on_the_side_line_is_rejected(tmp_path):
    # The pad round x = 0.18 um runs from -0.0025 um, past the side
    gds = cell_gds(tmp_path / "side.gds", {"A": [column(180, 1580, 1750)], "B": [column(WIDTH - 180, 1580, 1750)]})
    assert count(gds) == {"A": 0, "B": 0}


def test_next_grid_point_in_is_rejected(tmp_path):
    # The pad round x = 0.30 um starts 0.1175 um from the side, inside the 0.215 um keep-out
    gds = cell_gds(tmp_path / "side.gds", {"A": [column(300, 1580, 1750)], "B": [column(WIDTH - 300, 1580, 1750)]})
    assert count(gds) == {"A": 0, "B": 0}


def test_first_grid_point_clear_of_the_keepout_is_accepted(tmp_path):
    # The pad round x = 0.42 um starts 0.2375 um from the side
    gds = cell_gds(tmp_path / "side.gds", {"A": [column(420, 1580, 1750)], "B": [column(WIDTH - 420, 1580, 1750)]})
    assert count(gds) == {"A": 1, "B": 1}


# Pad length against another net
@pytest.mark.parametrize("dbu, edge, expected", [
    (0.001, 945, 0),     # room for a 0.29 um pad (ends at 0.805 um) and 0.14 um, not for 0.365 um
    (0.001, 982, 0),     # 0.1395 um from the 0.365 um pad
    (0.001, 983, 1),     # 0.1405 um
    (0.0005, 982.5, 1),  # exactly 0.14 um
])
def test_pad_length_against_other_met1(tmp_path, dbu, edge, expected):
    other = (edge, 1550, edge + 300, 1780)
    gds = cell_gds(tmp_path / "short.gds", {"A": [column(660, 1580, 1750)]}, met1=[other], dbu=dbu)
    assert count(gds) == {"A": expected}


def test_own_met1_does_not_block(tmp_path):
    strip = (480, 1550, 900, 1780)
    joined = cell_gds(tmp_path / "joined.gds", {"A": [column(660, 1580, 1750)]}, met1=[strip],
                      mcons=[(575, 1580, 745, 1750)])
    loose = cell_gds(tmp_path / "loose.gds", {"A": [column(660, 1580, 1750)]}, met1=[strip])
    assert count(joined) == {"A": 1}
    assert count(loose) == {"A": 0}


# Least over two pins
@pytest.mark.parametrize("a_count, b_count", [(1, 3), (3, 1)])
def test_least_of_two_pins(tmp_path, capsys, a_count, b_count):
    # One pin spans track 4 alone, the other tracks 3 to 5 (1.21 to 2.12 um)
    shapes = {1: lambda x: column(x, 1580, 1750), 3: lambda x: column(x, 1210, 2120)}
    gds = cell_gds(tmp_path / "two.gds", {"A": [shapes[a_count](660)], "B": [shapes[b_count](1020)]})
    report = tmp_path / "hitpoints.md"
    code, out, _ = run(capsys, "--gds", gds, "--report", report)
    assert code == 0
    assert f"two: A {a_count}, B {b_count}" in out
    assert "min_per_pin = 1" in out.splitlines()
    least = "A" if a_count < b_count else "B"
    assert f"The least count is 1, at {least} of two." in report.read_text()


# Several pins at the least count
def test_least_shared_by_two_pins(tmp_path, capsys):
    gds = cell_gds(tmp_path / "two.gds", {"A": [column(660, 1580, 1750)], "B": [column(1020, 1580, 1750)]})
    report = tmp_path / "hitpoints.md"
    code, _, _ = run(capsys, "--gds", gds, "--report", report)
    assert code == 0
    assert "The least count is 1, at 2 pins: A of two, B of two." in report.read_text()


# Distinct points on one track
@pytest.mark.parametrize("apart, expected", [(480, 1), (600, 2)])
def test_points_on_one_track(tmp_path, apart, expected):
    # Two li1 fingers on track 4 joined by a bar below it that no track crosses
    right = 660 + apart
    fingers = [column(660, 1580, 1750), column(right, 1580, 1750), (575, 1410, right + 85, 1580)]
    gds = cell_gds(tmp_path / "apart.gds", {"A": fingers}, width=2400)
    assert count(gds) == {"A": expected}


# Inputs that cannot be counted
def test_missing_gds_fails(tmp_path, capsys):
    code, out, err = run(capsys, "--gds", tmp_path / "nokit.gds", "--report", tmp_path / "hitpoints.md")
    assert code == 1
    assert "no GDS" in err
    assert "min_per_pin" not in out


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    code, out, err = run(capsys, "--gds", gds, "--report", tmp_path / "hitpoints.md")
    assert code == 1
    assert "not a readable GDS" in err
    assert "min_per_pin" not in out


def test_missing_layout_fails(tmp_path, capsys):
    code, out, err = run(capsys, "edtrak__nokit_1", "--mag", tmp_path, "--work", tmp_path / "work")
    assert code == 1
    assert "cannot read" in err
    assert "min_per_pin" not in out


def test_unlabelled_signal_pin_fails(tmp_path):
    gds = cell_gds(tmp_path / "unlabelled.gds", {"A": [column(660, 1580, 1750)]})
    with pytest.raises(hitpoints.HitPointError, match="no li1 label for the signal pin Y"):
        hitpoints.count_layout(rules.load(), gds, ports=["A", "VGND", "VPWR", "Y"])


def test_no_cells_fails(tmp_path, capsys):
    (tmp_path / "mag").mkdir()
    code, out, err = run(capsys, "--mag", tmp_path / "mag", "--work", tmp_path / "work")
    assert code == 1
    assert "no cell with a signal port" in err
    assert "min_per_pin" not in out


def test_garbled_layout_fails(tmp_path, capsys, magic_on_path):
    mag = tmp_path / "mag"
    mag.mkdir()
    text = (CASES / "single_hit_point.mag").read_text()
    assert "<< locali >>\n" in text
    (mag / "garbled.mag").write_text(text.replace("<< locali >>\n", "<< locali >>\nrect 115 387 what\n", 1))
    code, out, err = run(capsys, "garbled", "--mag", mag, "--work", tmp_path / "work")
    assert code == 1
    assert "format error" in err
    assert "min_per_pin" not in out


def test_magic_failure_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, out, err = run(capsys, "single_hit_point", "--mag", CASES, "--work", tmp_path / "work")
    assert code == 1
    assert "PDK_ROOT is not set" in err
    assert "min_per_pin" not in out


# Built inverter against a hand count
def test_inverter_against_hand_count(tmp_path, capsys, magic_on_path):
    out, reports = tmp_path / "views", tmp_path / "reports"
    build.build(["edtrak__inv_1"], out, reports, gds=tmp_path / "gds", work=tmp_path / "work")
    lef = (out / "lef" / "edtrak__inv_1.lef").read_text()
    assert "RECT 0.695 1.025 0.865 2.120 ;" in lef, "pin A has moved; redo the hand count"
    assert "RECT 0.335 3.060 1.345 3.230 ;" in lef, "pin Y has moved; redo the hand count"
    assert "RECT 0.935 3.800 1.345 3.970 ;" in lef, "pin Y has moved; redo the hand count"
    assert "RECT 1.055 0.470 1.225 3.060 ;" in lef, "pin Y has moved; redo the hand count"

    # A is a li1 column at x 0.695 to 0.865 um from y 1.025 to 2.12 um, so only x = 0.78 um takes an mcon, on
    # track 3 (mcon y 1.21 to 1.38), track 4 (1.58 to 1.75) and track 5 (1.95 to 2.12). Track 2 (0.84 to 1.01)
    # passes below the column and track 6 (2.32 to 2.49) above it.
    hand = {"A": 3}
    # Y crosses track 8 (mcon y 3.06 to 3.23) in a bar at x 0.335 to 1.345 um. Pads at x 0.42 to 1.02 um keep
    # the 0.215 um side keep-out, and 0.42 and 1.02 um are 0.60 um apart, so they count twice. Track 10 (3.80 to
    # 3.97) crosses a bar at x 0.935 to 1.345 um, where only x = 1.02 um keeps the keep-out, and its pad ends
    # 0.20 um below VPWR's met1. Every other track of Y reaches an mcon only on the column at x 1.14 um, whose
    # pad ends at 1.3225 um, past the keep-out at 1.225 um.
    hand["Y"] = 3

    report = tmp_path / "hitpoints.md"
    code, printed, _ = run(capsys, "edtrak__inv_1", "--mag", out / "mag", "--work", tmp_path / "work",
                           "--report", report)
    assert code == 0
    rows = [line.split("|")[1:-1] for line in report.read_text().splitlines() if line.startswith("| edtrak__inv_1 |")]
    assert {pin.strip(): int(found) for _, pin, found, _ in rows} == hand
    assert f"min_per_pin = {min(hand.values())}" in printed.splitlines()
