"""Level shifter review cases"""

import pytest

from edtrak import drives, rules, shifter
from edtrak.drives import DriveError
from edtrak.rules import RuleError
from edtrak.template import nm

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


# V1: the LVPWR strap's track is not bounded, so it can lie on a rail

@pytest.mark.xfail(strict=True, reason="V1: check_shifter does not bound strap_track, so track 0 puts the LVPWR "
                                       "strap on the VGND rail")
def test_strap_on_the_rail_is_refused(tmp_path):
    table = load_with(tmp_path, ("strap_track", "0"))

    # Show the short that the accepted table would draw
    stage = shifter.Stage(table)
    strap, half = stage.strap_y(table), nm(table.shifter.strap_width) // 2
    assert strap - half < nm(table.rails.width) // 2
    pytest.fail("strap_track = 0 was accepted, and its strap overlaps the VGND rail's met1")


@pytest.mark.xfail(strict=True, reason="V1: check_shifter does not bound strap_track, so track 11 puts the LVPWR "
                                       "strap on the middle VPWR rail")
def test_strap_on_the_middle_rail_is_refused(tmp_path):
    with pytest.raises(RuleError):
        load_with(tmp_path, ("strap_track", "11"))


@pytest.mark.xfail(strict=True, reason="V1: check_shifter does not hold strap_width to met1.1")
def test_strap_narrower_than_met1_is_refused(tmp_path):
    with pytest.raises(RuleError):
        load_with(tmp_path, ("strap_width", "0.13"))


# V2: the thin p device and the tap are checked in y only

@pytest.mark.xfail(strict=True, reason="V2: check_shifter does not hold the well's enclosure of the thin p "
                                       "device across (difftap.8), which follows lv_gate_x")
def test_thin_p_device_past_its_well_side_is_refused(tmp_path):
    table = load_with(tmp_path, ("lv_gate_x", "3.45"), ("lv_output_x", "3.665"))

    # Show the enclosure that the accepted table gives
    stage = shifter.Stage(table)
    assert stage.well[2] - stage.pdiff[2] < nm(table.rule("difftap.8"))
    pytest.fail(f"accepted with the thin p device {(stage.well[2] - stage.pdiff[2]) / 1000:g} um inside its well")


@pytest.mark.xfail(strict=True, reason="V2: check_shifter does not hold the tap to the thin p device at difftap.3, "
                                       "which the rule table lists")
def test_tap_near_the_thin_p_device_is_refused(tmp_path):
    table = load_with(tmp_path, ("lv_tap", "[2.405, 1.49, 2.82, 1.955]"))
    stage = shifter.Stage(table)
    assert stage.pdiff[0] - stage.tap[2] < nm(table.rule("difftap.3"))
    pytest.fail(f"accepted with the tap {(stage.pdiff[0] - stage.tap[2]) / 1000:g} um from the thin p device")


# V3: drive table values that the placer cannot place pass the drive table

@pytest.mark.parametrize("pull_wn, latch_stack", [(1.0, 2), (1.5, 1), (1.5, 3)])
@pytest.mark.xfail(strict=True, reason="V3: the drive table accepts pull-down and latch counts that differ, which "
                                       "the lower row's placer refuses only while routing, without naming the keys")
def test_unequal_lower_row_counts_are_refused(tmp_path, pull_wn, latch_stack):
    path = tmp_path / "drives.toml"
    path.write_text(SHIFTER_ENTRY.format(pull_wn=pull_wn, latch_stack=latch_stack))
    print(f"loading a shifter with pull_wn {pull_wn} and latch_stack {latch_stack}")
    with pytest.raises(DriveError, match="latch_stack|pull_wn"):
        drives.load(path)


def test_shipped_shifter_entry_loads():
    table = drives.load()
    fingers = drives.shifter(rules.load(), table[CELL])
    assert fingers["pull"].count == fingers["latch"].count == 2


# V4: the LEF offers a vertical flip whose wells do not abut

@pytest.mark.xfail(strict=True, reason="V4: LEF symmetry X lets a placer put MX beside MY (or R0 beside R180), "
                                       "where the wells of the two cells meet in a 0.36 um neck (nwell.1)")
def test_shifter_offers_no_vertical_flip():
    table = rules.load()
    layout = shifter.frame(table, CELL, 22)
    assert "X" not in layout.properties["LEFsymmetry"].split()
