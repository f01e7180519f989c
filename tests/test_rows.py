"""Row assembly tests"""

import os
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from edtrak import build, rows

KIT_DECK = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    build.build(["edtrak__inv_1", "edtrak__tie_1", "edtrak__tap_1", "edtrak__fill_1", "edtrak__fill_2"],
                folder / "views", folder / "reports", gds=folder / "gds", work=folder / "work")
    return folder


def test_rows_are_mirrored_about_their_shared_rails(built, tmp_path):
    path = rows.assemble([[("edtrak__inv_1", False), ("edtrak__tap_1", False)]] * 2, built / "gds",
                         built / "views" / "lef", tmp_path / "rows.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    boxes = sorted((instance.trans.disp.x, instance.trans.disp.y, instance.trans.is_mirror())
                   for instance in top.each_inst())
    assert boxes == [(0, 0, False), (0, 8880, True), (1440, 0, False), (1440, 8880, True)]


def test_missing_gds_is_an_error(built, tmp_path):
    with pytest.raises(rows.RowsError, match="no GDS"):
        rows.assemble([[("edtrak__inv_1", False)]], tmp_path, built / "views" / "lef", tmp_path / "rows.gds")


def test_missing_lef_is_an_error(tmp_path):
    with pytest.raises(rows.RowsError, match="no LEF"):
        rows.assemble([[("edtrak__inv_1", False)]], tmp_path, tmp_path, tmp_path / "rows.gds")


def kit_deck_items(path, folder):
    """Categories of every item that the kit's KLayout deck reports on one GDS."""
    assert KIT_DECK.is_file(), f"no kit deck at {KIT_DECK}"
    report = folder / "kit.lyrdb"
    subprocess.run(["klayout", "-b", "-r", str(KIT_DECK), "-rd", f"input={path}", "-rd", f"report={report}",
                    "-rd", "top_cell=rows", "-rd", "feol=1", "-rd", "beol=1"], check=True, capture_output=True,
                   stdin=subprocess.DEVNULL)
    return [item.findtext("category") for item in ElementTree.parse(report).getroot().iter("item")]


def test_logic_cell_at_a_row_end_keeps_hvntm_whole(built, tmp_path):
    # HVNTM grown round n diffusion 0.155 um from the side left a notch under hvntm.2 where rows end
    path = rows.assemble([[("edtrak__inv_1", False), ("edtrak__tap_1", False), ("edtrak__fill_1", False)]] * 3,
                         built / "gds", built / "views" / "lef", tmp_path / "rows.gds")
    assert kit_deck_items(path, tmp_path) == []


def test_standard_rows_end_in_taps_both_ways():
    ends = [(row[0], row[-1]) for row in rows.standard_rows()
            if row[0][0] == row[-1][0] == "edtrak__tap_1"]
    assert {flipped for ends_of_row in ends for _, flipped in ends_of_row} == {False, True}

    # Each such row stands twice in a row, so one copy is mirrored about its rail
    tap_rows = [index for index, row in enumerate(rows.standard_rows()) if row[0][0] == row[-1][0] == "edtrak__tap_1"]
    assert any(index % 2 == 0 and index + 1 in tap_rows for index in tap_rows)


def test_rows_that_end_in_taps_are_clean(built, tmp_path):
    # With 0.18 um of tap HVNTM past the sides these rows gave hvntm.1 at every row end
    path = rows.assemble([row for row in rows.TAP_ENDS for _ in range(2)], built / "gds", built / "views" / "lef",
                         tmp_path / "rows.gds")
    assert kit_deck_items(path, tmp_path) == []


def test_tap_is_three_sites_from_the_rule_table(built):
    assert rows.widths(["edtrak__tap_1"], built / "views" / "lef") == {"edtrak__tap_1": 1440}
