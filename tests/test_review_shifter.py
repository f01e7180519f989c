"""Level shifter review cases"""

import pytest

from edtrak import drives, rules, shifter
from edtrak.drives import DriveError
from edtrak.rules import RuleError

TABLE = rules.TABLE.read_text()
CELL = "edtrak__lsbuf_lv2hv_1"
SHIFTER_ENTRY = """\
[edtrak__lsbuf_lv2hv_1]
function = "lsbuf"
drive = 1
wn = 0.75
wp = 1.35
first = 1.0
pull_wn = {pull_wn}
latch_wp = 0.5
latch_stack = {latch_stack}
"""


def with_shifter(text, key, value):
    """The rule table's text with one value of [shifter] replaced."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("["):
            inside = line.strip() == "[shifter]"
        if inside and line.split("=")[0].strip() == key:
            line = f"{key} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def load_with(tmp_path, *changes):
    text = TABLE
    for key, value in changes:
        text = with_shifter(text, key, value)
    path = tmp_path / "rules.toml"
    path.write_text(text)
    print(f"loading the rule table with {changes}")
    return rules.load(path)


# Limits that the rule table's check holds

@pytest.mark.parametrize("changes, message", [
    ((("lv_nwell", "[2.175, 1.20, 3.985, 2.26]"),), "left neighbour"),
    ((("lv_nwell", "[2.22, 1.20, 3.985, 2.265]"),), "upper row"),
    ((("lv_nwell", "[2.22, 1.20, 3.05, 2.26]"),), "nwell.1"),
    ((("lv_nwell", "[2.22, 1.43, 3.985, 2.26]"),), "nwell.1"),
    ((("lv_tap", "[2.395, 1.49, 2.815, 1.955]"),), "difftap.10"),
    ((("lv_tap", "[2.405, 1.49, 2.815, 2.085]"),), "difftap.10"),
    ((("lv_pdiff", "[1.375, 2.08]"),), "difftap.8"),
    ((("lv_pdiff", "[1.53, 2.085]"),), "difftap.8"),
    ((("lv_ndiff", "[0.27, 0.865]"),), "difftap.9"),
    ((("rows", "3"),), "two rows"),
    ((("lv_nwell", "[2.22, 1.20, 3.985]"),), r"\[x0, y0, x1, y1\]"),
    ((("lv_nwell", "[3.985, 1.20, 2.22, 2.26]"),), r"\[x0, y0, x1, y1\]"),
    ((("lv_ndiff", '[0.27, "0.69"]'),), r"\[low, high\]"),
    ((("lv_input_contact", "[2.70]"),), r"\[x, y\]"),
])
def test_shifter_table_just_past_a_limit_is_refused(tmp_path, changes, message):
    with pytest.raises(RuleError, match=message):
        load_with(tmp_path, *changes)


def test_shifter_table_at_its_limits_loads(tmp_path):
    table = load_with(tmp_path, ("lv_nwell", "[2.18, 1.20, 3.985, 2.26]"), ("lv_ndiff", "[0.27, 0.86]"))
    assert table.shifter.lv_nwell[0] == pytest.approx(2.18)


def test_missing_shifter_key_is_refused(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text("\n".join(line for line in TABLE.splitlines() if not line.startswith("strap_track")) + "\n")
    with pytest.raises(RuleError, match="shifter.strap_track is missing"):
        rules.load(path)


# V4: the LVPWR strap must keep clear of both rails and hold an mcon

@pytest.mark.parametrize("track", [0, 11])
def test_strap_on_a_rail_is_refused(tmp_path, track):
    with pytest.raises(RuleError, match="within met1.2 of a rail"):
        load_with(tmp_path, ("strap_track", str(track)))


@pytest.mark.parametrize("width, refused", [(0.35, False), (0.36, True)])
def test_strap_just_past_met1_2_of_the_rail_is_refused(tmp_path, width, refused):
    changes = (("strap_track", "1"), ("strap_width", str(width)))
    if refused:
        with pytest.raises(RuleError, match="within met1.2 of a rail"):
            load_with(tmp_path, *changes)
    else:
        assert load_with(tmp_path, *changes).shifter.strap_width == pytest.approx(width)


def test_strap_narrower_than_an_mcon_pad_is_refused(tmp_path):
    with pytest.raises(RuleError, match="cannot enclose an mcon"):
        load_with(tmp_path, ("strap_width", "0.225"))


# V5: the thin p device and the tap are checked across too

def test_thin_p_device_past_its_well_side_is_refused(tmp_path):
    with pytest.raises(RuleError, match="across by less than difftap.8"):
        load_with(tmp_path, ("lv_gate_x", "3.45"), ("lv_output_x", "3.665"))


def test_tap_near_the_thin_p_device_is_refused(tmp_path):
    with pytest.raises(RuleError, match="within difftap.3 of the thin p device"):
        load_with(tmp_path, ("lv_tap", "[2.405, 1.49, 2.82, 1.955]"))


def test_tap_at_difftap_3_from_the_thin_p_device_loads(tmp_path):
    assert load_with(tmp_path, ("lv_tap", "[2.405, 1.49, 2.815, 1.955]")).shifter.lv_tap[2] == pytest.approx(2.815)


# V3: drive table values that the placer cannot place are refused by name

@pytest.mark.parametrize("pull_wn, latch_stack", [(1.0, 2), (1.5, 1), (1.5, 3)])
def test_unequal_lower_row_counts_are_refused(tmp_path, pull_wn, latch_stack):
    path = tmp_path / "drives.toml"
    path.write_text(SHIFTER_ENTRY.format(pull_wn=pull_wn, latch_stack=latch_stack))
    print(f"loading a shifter with pull_wn {pull_wn} and latch_stack {latch_stack}")
    with pytest.raises(DriveError, match="latch_stack"):
        drives.placeable(rules.load(), drives.load(path)[CELL])


def test_inverter_on_q_of_two_fingers_is_refused(tmp_path):
    path = tmp_path / "drives.toml"
    path.write_text(SHIFTER_ENTRY.format(pull_wn=1.5, latch_stack=2).replace("first = 1.0", "first = 2.0"))
    with pytest.raises(DriveError, match="first = 2.0"):
        drives.placeable(rules.load(), drives.load(path)[CELL])


def test_shipped_shifter_entry_loads():
    table = drives.load()
    fingers = drives.placeable(rules.load(), table[CELL])
    assert fingers["pull"].count == fingers["latch"].count == 2


# V1: the LEF offers no vertical flip, whose wells would not abut

def test_shifter_offers_no_vertical_flip():
    table = rules.load()
    layout = shifter.frame(table, CELL, 22)
    assert "X" not in layout.properties["LEFsymmetry"].split()
