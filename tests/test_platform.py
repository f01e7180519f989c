"""Platform against the rule table"""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from edtrak import platform, rules

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = ROOT / "platform" / "edtrak"
TABLE = rules.load()


def make_variables(path):
    """The exported variables of a flow makefile, as written."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^export\s+(\w+)\s*\??=\s*(.*?)\s*$", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def tracks():
    """Offsets and pitches of make_tracks.tcl, by layer and axis."""
    found = {}
    for line in (PLATFORM / "make_tracks.tcl").read_text().splitlines():
        words = line.split()
        if words[:1] != ["make_tracks"]:
            continue
        options = dict(zip(words[2::2], (float(word) for word in words[3::2])))
        found[words[1]] = options
    return found


def um(value):
    return round(value * 1000)


CONFIG = make_variables(PLATFORM / "config.mk")
BLOCK = make_variables(ROOT / "blocks" / "cmp3" / "config.mk")


# Tracks
def test_met1_tracks_are_the_template():
    met1 = tracks()["met1"]
    print("met1", met1)
    assert TABLE.tracks_met1.direction == "horizontal"
    assert um(met1["-y_pitch"]) == um(TABLE.tracks_met1.pitch)
    assert um(met1["-y_offset"]) == um(TABLE.tracks_met1.offset)


def test_met2_tracks_are_the_template():
    met2 = tracks()["met2"]
    print("met2", met2)
    assert TABLE.tracks_met2.direction == "vertical"
    assert um(met2["-x_pitch"]) == um(TABLE.tracks_met2.pitch)
    assert um(met2["-x_offset"]) == um(TABLE.tracks_met2.offset)


def test_met1_and_met2_cross_tracks_meet():
    layers = tracks()
    assert um(layers["met1"]["-x_pitch"]) == um(layers["met2"]["-x_pitch"])
    assert um(layers["met1"]["-x_offset"]) == um(layers["met2"]["-x_offset"])
    assert um(layers["met2"]["-y_pitch"]) == um(layers["met1"]["-y_pitch"])
    assert um(layers["met2"]["-y_offset"]) == um(layers["met1"]["-y_offset"])


def test_every_routing_layer_has_tracks():
    assert set(tracks()) == {"li1", "met1", "met2", "met3", "met4", "met5"}


def test_row_holds_whole_met1_tracks():
    assert um(TABLE.template.row_height) % um(TABLE.tracks_met1.pitch) == 0
    assert um(TABLE.template.row_height) // um(TABLE.tracks_met1.pitch) == TABLE.template.tracks


# Site
def test_site_is_the_template():
    assert CONFIG["PLACE_SITE"] == TABLE.template.site
    text = (ROOT / "views" / "lef" / "edtrak_hv.lef").read_text()
    size = re.search(rf"SITE {TABLE.template.site}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.S)
    assert size, "no SITE with a SIZE in edtrak_hv.lef"
    print("site", size.groups())
    assert um(float(size.group(1))) == um(TABLE.template.site_width)
    assert um(float(size.group(2))) == um(TABLE.template.row_height)
    assert re.search(rf"SYMMETRY {TABLE.template.symmetry} ;", text)


def test_block_core_sits_on_the_tracks():
    x0, y0, x1, y1 = (um(float(value)) for value in BLOCK["CORE_AREA"].split())
    print("core", x0, y0, x1, y1)
    assert x0 % um(TABLE.tracks_met2.pitch) == 0
    assert y0 % um(TABLE.tracks_met1.pitch) == 0
    assert (x1 - x0) % um(TABLE.template.site_width) == 0
    assert (y1 - y0) % um(TABLE.template.row_height) == 0


# Taps and fill
def test_tap_pitch_is_the_table():
    assert float(CONFIG["TAP_PITCH"]) == TABLE.tap.pitch
    assert CONFIG["TAP_CELL_NAME"] == f"{TABLE.template.library}__tap_1"


def test_taps_are_staggered_as_the_table_says():
    assert TABLE.tap.stagger is True
    assert "$pitch / 2" in (PLATFORM / "tapcell.tcl").read_text()


def test_fill_cells_are_the_table():
    wanted = [f"{TABLE.template.library}__fill_{sites}" for sites in TABLE.fill.sites]
    assert CONFIG["FILL_CELLS"].split() == wanted


# Tap reach, in pure Tcl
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


def test_row_just_inside_reach_passes():
    result = tcl("edtrak_check_reach {{ROW_0 0 16.43 {{0 1.44}}}} 15.0\nputs [edtrak_row_reach 0 16.43 {{0 1.44}}]")
    assert result.returncode == 0
    assert float(result.stdout.split()[-1]) == pytest.approx(14.99)


def test_row_just_past_reach_fails():
    result = tcl("edtrak_check_reach {{ROW_0 0 16.45 {{0 1.44}}}} 15.0")
    assert result.returncode != 0
    assert "row ROW_0" in result.stderr
    assert "15.01" in result.stderr


def test_reach_between_taps_is_half_the_gap():
    result = tcl("puts [edtrak_row_reach 0 40 {{30 31.44} {0 1.44}}]")
    assert result.returncode == 0
    assert float(result.stdout) == pytest.approx(14.28)


def test_row_without_tap_fails():
    result = tcl("edtrak_row_reach 0 10 {}")
    assert result.returncode != 0
    assert "no tap" in result.stderr


@pytest.mark.parametrize("width", [11.52, 12.0, 12.96, 26.88, 60.0])
@pytest.mark.parametrize("offset", [0, 14000])
def test_positions_reach_every_row(width, offset):
    """Rows of the short-row case and the six-row 60 um case, in database units, upright and staggered."""
    row_end = round(width * 1000)
    result = tcl(f"set taps {{}}\n"
                 f"foreach x [edtrak_tap_positions 0 {row_end} 1440 480 28000 {offset} 15000] "
                 f"{{ lappend taps [list $x [expr {{$x + 1440}}]] }}\n"
                 f"puts [edtrak_row_reach 0 {row_end} $taps]\nputs [llength $taps]")
    assert result.returncode == 0
    reach, count = result.stdout.split()
    assert int(count) >= 1
    assert float(reach) <= 15000


def test_positions_sit_on_the_site_grid():
    result = tcl("puts [edtrak_tap_positions 960 60960 1440 480 28000 14000 15000]")
    assert result.returncode == 0
    positions = [int(word) for word in result.stdout.split()]
    assert positions
    assert all((x - 960) % 480 == 0 for x in positions)
    assert all(x + 1440 <= 60960 for x in positions)


def test_row_narrower_than_a_tap_fails():
    result = tcl("edtrak_tap_positions 0 960 1440 480 28000 0 15000")
    assert result.returncode != 0
    assert "narrower than a tap" in result.stderr


# LEF merge
SITE = "SITE s\n  SIZE 0.480 BY 4.440 ;\nEND s\nEND LIBRARY\n"
CELL = "VERSION 5.7 ;\nMACRO c\n  SIZE 1.440 BY 4.440 ;\n  PIN A\n  END A\nEND c\nEND LIBRARY\n"


def test_merge_puts_sites_first(tmp_path):
    (tmp_path / "c.lef").write_text(CELL)
    (tmp_path / "s.lef").write_text(SITE)
    out = tmp_path / "merged.lef"
    assert platform.merge_lef([tmp_path / "c.lef", tmp_path / "s.lef"], out) == (1, 1)
    text = out.read_text()
    assert text.index("SITE s") < text.index("MACRO c")
    assert text.count("END LIBRARY") == 1
    assert "END A" in text


def test_merge_refuses_a_macro_twice(tmp_path):
    (tmp_path / "c.lef").write_text(CELL)
    with pytest.raises(platform.LefError, match="twice"):
        platform.merge_lef([tmp_path / "c.lef", tmp_path / "c.lef"], tmp_path / "merged.lef")


def test_merge_refuses_a_macro_without_end(tmp_path):
    (tmp_path / "c.lef").write_text(CELL.replace("END c\n", ""))
    with pytest.raises(platform.LefError, match="no END c"):
        platform.merge_lef([tmp_path / "c.lef"], tmp_path / "merged.lef")


def test_merge_refuses_a_file_with_nothing(tmp_path):
    (tmp_path / "e.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(platform.LefError, match="no SITE or MACRO"):
        platform.merge_lef([tmp_path / "e.lef"], tmp_path / "merged.lef")
