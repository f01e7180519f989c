"""Platform against the rule table"""

import re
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
def test_tap_cell_is_the_librarys():
    assert CONFIG["TAP_CELL_NAME"] == f"{TABLE.template.library}__tap_1"


def test_taps_are_staggered_as_the_table_says():
    assert TABLE.tap.stagger is True
    assert "$pitch / 2" in (PLATFORM / "tapcell.tcl").read_text()


def test_fill_cells_are_the_table():
    wanted = [f"{TABLE.template.library}__fill_{sites}" for sites in TABLE.fill.sites]
    assert CONFIG["FILL_CELLS"].split() == wanted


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
