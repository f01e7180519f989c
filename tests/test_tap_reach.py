"""Tap reach against the rule table and Magic's latch-up rules"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from edtrak import magic, rules

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = ROOT / "platform" / "edtrak"
MAG = ROOT / "views" / "mag"
TABLE = rules.load()
DISTANCE, OFFSET, REACH = rules.tap_reach(TABLE.table)
SITE = TABLE.nm(TABLE.template.site_width)
TAP = "edtrak__tap_1"
TAP_WIDTH = TABLE.cell_width_nm(TABLE.tap.sites)

# Magic's internal unit under magscale 1 2, in nm
MAG_UNIT = 5


def tcl(script):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")

    # Run from a file, because tclsh exits 0 after an error in a script read from stdin
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "case.tcl"
        path.write_text(f"source {PLATFORM / 'tap_reach.tcl'}\n{script}\n")
        result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def tcl_taps(taps):
    return "{" + " ".join(f"{{{left} {right}}}" for left, right in taps) + "}"


def row_reach(start, end, taps, offset=OFFSET):
    result = tcl(f"puts [edtrak_row_reach {start} {end} {tcl_taps(taps)} {offset}]")
    assert result.returncode == 0
    return float(result.stdout)


def policy(start, end, taps):
    """The platform's check of one row, with the rule table's distance and offset."""
    return tcl(f"edtrak_check_reach {{{{ROW_0 {start} {end} {tcl_taps(taps)}}}}} {DISTANCE} {OFFSET} 1000")


# Rule table
def test_table_gives_fifteen_um_from_the_licon_in_the_middle_of_the_tap():
    print("distance", DISTANCE, "offset", OFFSET, "reach", REACH)
    assert (DISTANCE, OFFSET, REACH) == (15000, 720, 14280)

    # The licon of the committed tap spans 0.635 to 0.805 um, in Magic's 5 nm unit
    text = (MAG / f"{TAP}.mag").read_text()
    for layer in ("mvpsubdiffcont", "mvnsubdiffcont"):
        box = re.search(rf"<< {layer} >>\nrect (\S+) \S+ (\S+) \S+", text)
        left, right = (int(value) * MAG_UNIT for value in box.groups())
        print(layer, left, right)
        assert (left + right) / 2 == OFFSET
        assert (left + right) / 2 == TAP_WIDTH - OFFSET


def test_kit_tech_file_gives_the_latchup_distance():
    tech = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    text = tech.read_text()
    for name in ("LU.2", "LU.3"):
        match = re.search(rf"must be < ([\d.]+)um \({re.escape(name)}\)", text)
        assert match, f"{tech} has no {name}"
        assert round(float(match.group(1)) * 1000) == TABLE.nm(TABLE.rule(name))


# Policy in Tcl, every length in nm
def test_row_end_at_the_latchup_distance_passes():
    end = OFFSET + DISTANCE
    assert row_reach(0, end, [(0, TAP_WIDTH)]) == DISTANCE
    assert policy(0, end, [(0, TAP_WIDTH)]).returncode == 0


def test_row_end_one_grid_step_past_fails():
    result = policy(0, OFFSET + DISTANCE + 5, [(0, TAP_WIDTH)])
    assert result.returncode != 0
    assert "row ROW_0: a point lies 15.005 um from the nearest tap's licon" in result.stderr
    assert "latch-up distance of 15.000 um" in result.stderr


@pytest.mark.parametrize("past, legal", [(0, True), (5, False)])
def test_row_start_is_measured_to_the_licon_too(past, legal):
    left = DISTANCE - OFFSET + past
    assert (policy(0, left + TAP_WIDTH, [(left, left + TAP_WIDTH)]).returncode == 0) is legal


@pytest.mark.parametrize("order", ["left_first", "right_first"])
@pytest.mark.parametrize("apart, legal", [(2 * DISTANCE, True), (2 * DISTANCE + 10, False)])
def test_midpoint_between_taps_is_half_the_licon_gap(order, apart, legal):
    taps = [(0, TAP_WIDTH), (apart, apart + TAP_WIDTH)]
    if order == "right_first":
        taps.reverse()
    assert row_reach(0, apart + TAP_WIDTH, taps) == apart / 2
    assert (policy(0, apart + TAP_WIDTH, taps).returncode == 0) is legal


@pytest.mark.parametrize("tap, worst", [(5000, 20000 - 5000 - OFFSET), (13560, 13560 + OFFSET)])
def test_worst_of_start_and_end_in_both_orders(tap, worst):
    # The first tap leaves the end farther, the second the start
    assert row_reach(0, 20000, [(tap, tap + TAP_WIDTH)]) == worst


@pytest.mark.parametrize("end, worst", [(40000, 14000), (44000, 44000 - 28000 - OFFSET)])
def test_worst_of_a_gap_and_the_end_in_both_orders(end, worst):
    assert row_reach(0, end, [(28000, 28000 + TAP_WIDTH), (0, TAP_WIDTH)]) == worst


def test_row_without_tap_fails():
    result = tcl(f"edtrak_row_reach 0 10000 {{}} {OFFSET}")
    assert result.returncode != 0
    assert "no tap" in result.stderr


def test_licon_offset_past_the_middle_of_the_tap_fails():
    result = tcl(f"edtrak_row_reach 0 10000 {{{{0 {TAP_WIDTH}}}}} {TAP_WIDTH // 2 + 5}")
    assert result.returncode != 0
    assert "narrower than twice its licon offset" in result.stderr


def test_garbled_row_fails():
    result = tcl(f"edtrak_row_reach 0 10000 {{{{0 1.44x}}}} {OFFSET}")
    assert result.returncode != 0


@pytest.mark.parametrize("width", [11.52, 12.0, 12.96, 14.88, 26.88, 30.24, 60.0])
@pytest.mark.parametrize("stagger", [False, True])
def test_positions_keep_every_row_within_the_distance(width, stagger):
    """Rows of the short-row case, the old row end of 31 sites and the six-row 60 um case, upright and staggered."""
    pitch = TABLE.nm(TABLE.tap.pitch)
    end = round(width * 1000)
    start = pitch // 2 if stagger else 0
    result = tcl(f"set taps {{}}\n"
                 f"foreach x [edtrak_tap_positions 0 {end} {TAP_WIDTH} {SITE} {pitch} {start} {REACH}] "
                 f"{{ lappend taps [list $x [expr {{$x + {TAP_WIDTH}}}]] }}\n"
                 f"puts [edtrak_row_reach 0 {end} $taps {OFFSET}]\nputs [llength $taps]\n"
                 f"edtrak_check_reach [list [list ROW_0 0 {end} $taps]] {DISTANCE} {OFFSET} 1000")
    assert result.returncode == 0
    reach, count = result.stdout.split()
    assert int(count) >= 1
    assert float(reach) <= DISTANCE


def test_positions_sit_on_the_site_grid():
    result = tcl(f"puts [edtrak_tap_positions 960 60960 {TAP_WIDTH} {SITE} 28000 14000 {REACH}]")
    assert result.returncode == 0
    positions = [int(word) for word in result.stdout.split()]
    assert positions
    assert all((x - 960) % SITE == 0 for x in positions)
    assert all(x + TAP_WIDTH <= 60960 for x in positions)


def test_row_narrower_than_a_tap_fails():
    result = tcl(f"edtrak_tap_positions 0 960 {TAP_WIDTH} {SITE} 28000 0 {REACH}")
    assert result.returncode != 0
    assert "narrower than a tap" in result.stderr


# Magic's full DRC on rows of the committed layouts
DRC = """\
load row
flatten row_flat
load row_flat
select top cell
puts "row_bbox: [box values] [cif scale out]"
drc style drc(full)
drc check
drc catchup
set listed 0
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        puts "row_error: $box | $why"
        incr listed
    }
}
puts "row_listed: $listed"
"""


def mag_width(name):
    match = re.search(r"string FIXED_BBOX 0 0 (\d+) \d+", (MAG / f"{name}.mag").read_text())
    assert match, f"{name}.mag has no FIXED_BBOX"
    return int(match.group(1)) * MAG_UNIT


def diffusion_right(name):
    """The right edge of the cell's device diffusion, in nm."""
    right, layer = None, None
    for line in (MAG / f"{name}.mag").read_text().splitlines():
        if line.startswith("<<"):
            layer = line.strip("<> ")
        elif line.startswith("rect ") and layer in ("mvndiff", "mvpdiff"):
            edge = int(line.split()[3]) * MAG_UNIT
            right = edge if right is None else max(right, edge)
    assert right is not None, f"{name}.mag has no device diffusion"
    return right


def fills(sites):
    pieces = []
    for size in (8, 4, 2, 1):
        while sites >= size:
            pieces.append(f"edtrak__fill_{size}")
            sites -= size
    return pieces


def magic_row(folder, cells):
    """Run Magic's full DRC on one row of (cell, x in nm); returns {rule: count} of the latch-up rules."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for index, (name, x) in enumerate(cells):
        shutil.copy(MAG / f"{name}.mag", folder)
        assert x % MAG_UNIT == 0
        lines += [f"use {name}  {name}_{index}", "timestamp 0", f"transform 1 0 {x // MAG_UNIT} 0 1 0",
                  f"box 0 0 {mag_width(name) // MAG_UNIT} 888"]
    (folder / "row.mag").write_text("\n".join(lines + ["<< end >>"]) + "\n")
    text = magic.run(DRC, folder, "drc")

    # Refuse a row that Magic did not read whole
    assert "couldn't be read" not in text
    bbox = [line.split(":", 1)[1].split() for line in text.splitlines() if line.startswith("row_bbox:")]
    assert len(bbox) == 1
    left, _, right, _, scale = (float(value) for value in bbox[0])
    last, x = cells[-1]
    assert (right - left) * scale * 1000 >= x + mag_width(last) - cells[0][1] - 1

    errors = [line for line in text.splitlines() if line.startswith("row_error:")]
    listed = [line for line in text.splitlines() if line.startswith("row_listed:")]
    assert listed == [f"row_listed: {len(errors)}"]
    found = {}
    for line in errors:
        rule = re.search(r"\(([^()]+)\)\s*$", line)
        assert rule, f"an unparsed line: {line}"
        found[rule.group(1)] = found.get(rule.group(1), 0) + 1
    print(folder.name, found)
    return {rule: count for rule, count in found.items() if rule.startswith("LU.")}


def tap_then(sites, shift=0):
    """A tap at 0 and an inverter whose far side lies so many sites past the tap's outline, moved right by shift."""
    cells, x = [(TAP, 0)], TAP_WIDTH + shift
    for name in fills(sites - 3) + ["edtrak__inv_1"]:
        cells.append((name, x))
        x += mag_width(name)
    return cells, x


@pytest.mark.parametrize("sites, legal, flagged", [(29, True, False), (30, False, False), (31, False, True)])
def test_row_end_on_the_site_grid(tmp_path, sites, legal, flagged):
    """29 sites lie 13.92 um past the tap's outline, 30 sites 14.40 um and 31 sites 14.88 um. At 30 sites the policy
    refuses the row end, 0.12 um past its 14.28 um reach, while the diffusion 0.155 um inside it is still within
    Magic's reach."""
    cells, end = tap_then(sites)
    assert (policy(0, end, [(0, TAP_WIDTH)]).returncode == 0) is legal
    found = magic_row(tmp_path / f"sites_{sites}", cells)
    assert found == ({"LU.2": 1, "LU.3": 1} if flagged else {})


def test_row_start_31_sites_before_the_tap_is_flagged(tmp_path):
    cells, x = [("edtrak__inv_1", 0)], mag_width("edtrak__inv_1")
    for name in fills(28):
        cells.append((name, x))
        x += mag_width(name)
    cells.append((TAP, x))
    assert x == 31 * SITE
    assert policy(0, x + TAP_WIDTH, [(x, x + TAP_WIDTH)]).returncode != 0
    assert magic_row(tmp_path / "start", cells) == {"LU.2": 1, "LU.3": 1}


@pytest.mark.parametrize("past, flagged", [(0, False), (5, True)])
def test_diffusion_at_the_latchup_distance(tmp_path, past, flagged):
    """The row after the tap is moved right until the inverter's far diffusion lies exactly the latch-up distance from
    the tap's licon, or 5 nm past it. The gap stays under twice the nwell's 0.18 um overhang, so that the nwell, and
    with it the n tap's reach, runs on unbroken."""
    cells, end = tap_then(30)
    far = end - mag_width("edtrak__inv_1") + diffusion_right("edtrak__inv_1")
    shift = OFFSET + DISTANCE + past - far
    print("shift", shift)
    assert 0 <= shift < 360
    cells, end = tap_then(30, shift)
    far += shift
    assert far - OFFSET == DISTANCE + past

    # Judge the row cut at its farthest diffusion, the point that Magic measures
    assert (policy(0, far, [(0, TAP_WIDTH)]).returncode != 0) is flagged
    assert magic_row(tmp_path / f"past_{past}", cells) == ({"LU.2": 1, "LU.3": 1} if flagged else {})


# Flow variables
def make_platform(tmp_path, home=None):
    """TAP_* as config.mk sets them, from a makefile that includes it; returns the make run."""
    makefile = tmp_path / "Makefile"
    makefile.write_text(f"PLATFORM_DIR := {PLATFORM}\ninclude $(PLATFORM_DIR)/config.mk\n"
                        "print:\n\t@env | grep '^TAP_' | sort\n")
    command = ["make", "--no-print-directory", "-f", str(makefile), "print", f"PYTHON={sys.executable}"]
    if home is not None:
        command.append(f"EDTRAK_HOME={home}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout, result.stderr)
    return result


def test_config_takes_the_tap_variables_from_the_table(tmp_path):
    result = make_platform(tmp_path)
    assert result.returncode == 0
    found = dict(line.split("=", 1) for line in result.stdout.split())
    assert float(found["TAP_PITCH"]) == TABLE.tap.pitch
    assert round(float(found["TAP_LATCHUP"]) * 1000) == DISTANCE
    assert round(float(found["TAP_OFFSET"]) * 1000) == OFFSET
    assert round(float(found["TAP_REACH"]) * 1000) == REACH
    assert found["TAP_CELL_NAME"] == f"{TABLE.template.library}__tap_1"


def test_config_keeps_no_tap_number():
    text = (PLATFORM / "config.mk").read_text()
    assert not re.search(r"^\s*(export\s+)?TAP_\w+\s*[:?]?=\s*[\d.]", text, re.M)


def copy_package(tmp_path, text):
    """A tree with the rule table reader and the given table."""
    package = tmp_path / "home" / "edtrak"
    package.mkdir(parents=True)
    for name in ("__init__.py", "rules.py"):
        shutil.copy(ROOT / "edtrak" / name, package)
    (package / "rules.toml").write_text(text)
    return package.parent


@pytest.mark.parametrize("case", ["garbled", "missing_lu3", "text_pitch", "pitch_past_reach"])
def test_config_stops_on_a_bad_table(tmp_path, case):
    text = rules.TABLE.read_text()
    changed = {
        "garbled": text.replace("[tap]", "[tap"),
        "missing_lu3": text.replace('[rules."LU.3"]', '[rules."LU.3x"]'),
        "text_pitch": text.replace("pitch = 28.0", 'pitch = "28.0"'),
        "pitch_past_reach": text.replace("pitch = 28.0", "pitch = 30.01"),
    }[case]
    assert changed != text
    result = make_platform(tmp_path, copy_package(tmp_path, changed))
    assert result.returncode != 0
    assert "could not be read" in result.stderr
    assert "edtrak.rules:" in result.stderr


def test_config_stops_without_the_reader(tmp_path):
    # A tree without the package imports the installed one or none, and neither may pass
    home = tmp_path / "home"
    home.mkdir()
    result = make_platform(tmp_path, home)
    assert result.returncode != 0
    assert "TAP_" in result.stderr or "could not be read" in result.stderr
