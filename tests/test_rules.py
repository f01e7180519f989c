"""Rule table tests"""

import tomllib

import pytest

from edtrak import rules

TABLE = rules.TABLE.read_text()


def write(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


def with_value(section, key, value):
    """The table text with one value of a section replaced."""
    lines, inside = [], False
    for line in TABLE.splitlines():
        if line.startswith("["):
            inside = line.strip() == f"[{section}]"
        if inside and line.split("=")[0].strip() == key:
            line = f"{key} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_table_loads():
    table = rules.load()
    assert table.template.row_height == pytest.approx(4.44)
    assert table.rule("li.3") == pytest.approx(0.17)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.load(tmp_path / "absent.toml")


def test_garbled_table_is_an_error(tmp_path):
    with pytest.raises(rules.RuleError, match="malformed"):
        rules.load(write(tmp_path, TABLE.replace("[grid]", "[grid")))


def test_missing_key_is_an_error(tmp_path):
    text = "\n".join(line for line in TABLE.splitlines() if not line.startswith("y_pitch"))
    with pytest.raises(rules.RuleError, match="grid.y_pitch is missing"):
        rules.load(write(tmp_path, text))


def test_missing_kit_rule_is_an_error(tmp_path):
    text = TABLE.replace('[rules."li.3"]', '[rules."li.3x"]')
    with pytest.raises(rules.RuleError, match="li.3 is missing"):
        rules.load(write(tmp_path, text))


def test_text_where_a_number_belongs_is_an_error(tmp_path):
    with pytest.raises(rules.RuleError, match="not a number"):
        rules.load(write(tmp_path, with_value("grid", "x_pitch", '"0.12"')))


def test_rlimit_past_z3s_range_is_an_error(tmp_path):
    with pytest.raises(rules.RuleError, match="rlimit"):
        rules.load(write(tmp_path, with_value("router", "rlimit", 4294967296)))


CELL_COUNT = tomllib.loads(TABLE)["router"]["rlimit"]


@pytest.mark.parametrize("value", [0, CELL_COUNT + 1])
def test_level_count_outside_the_cell_count_is_an_error(tmp_path, value):
    # A level may spend 1 to the cell's whole count
    with pytest.raises(rules.RuleError, match="level_rlimit"):
        rules.load(write(tmp_path, with_value("router", "level_rlimit", value)))


def test_level_count_equal_to_the_cell_count_is_accepted(tmp_path):
    assert rules.load(write(tmp_path, with_value("router", "level_rlimit", CELL_COUNT))).router.level_rlimit \
        == CELL_COUNT


def test_nwell_window_follows_the_largest_fingers():
    low, high = rules.nwell_window(tomllib.loads(TABLE))
    assert low == pytest.approx(1.24 + 0.34)
    assert high == pytest.approx(2.205 - 0.33)


@pytest.mark.parametrize("edge, legal", [(1.575, False), (1.58, True), (1.73, True), (1.875, True), (1.88, False)])
def test_nwell_edge_just_outside_the_window_fails(tmp_path, edge, legal):
    path = write(tmp_path, with_value("wells", "nwell_edge", edge))
    if legal:
        rules.load(path)
    else:
        with pytest.raises(rules.RuleError, match="outside the window"):
            rules.load(path)


def test_row_height_must_hold_the_tracks(tmp_path):
    with pytest.raises(rules.RuleError, match="met1 tracks"):
        rules.load(write(tmp_path, with_value("template", "row_height", 4.48)))


# Hit-point pad: met1.6 asks 0.083 um2
@pytest.mark.parametrize("across, along", [(0.2, 0.415), (0.23, 0.365), (0.24, 0.36)])
def test_pad_at_or_over_the_met1_area_is_accepted(tmp_path, across, along):
    text = with_value("hitpoint", "pad_across", across).replace("pad_along = 0.365", f"pad_along = {along}")
    assert rules.load(write(tmp_path, text)).hitpoint.pad_along == along


def test_pad_under_the_met1_area_is_refused(tmp_path):
    with pytest.raises(rules.RuleError, match=r"0\.0828 um2, under met1\.6"):
        rules.load(write(tmp_path, with_value("hitpoint", "pad_along", 0.36)))


def test_pad_off_the_manufacturing_grid_is_refused(tmp_path):
    with pytest.raises(rules.RuleError, match="pad_along = 0.367 is off the manufacturing grid"):
        rules.load(write(tmp_path, with_value("hitpoint", "pad_along", 0.367)))


# Tap: pocket 0.70 um (hvntm.2) at three sites, wall 0.70 um (hvntm.1) at a row end
def test_tap_pocket_and_wall_at_three_sites():
    assert rules.tap_pocket(tomllib.loads(TABLE)) == (700, 370, 700)


def test_two_site_tap_is_refused(tmp_path):
    with pytest.raises(rules.RuleError, match=r"pocket round the p tap is 0\.22 um wide, under hvntm\.2"):
        rules.load(write(tmp_path, with_value("tap", "sites", 2)))


def test_pocket_one_step_narrow_is_refused(tmp_path):
    with pytest.raises(rules.RuleError, match="under hvntm.2"):
        rules.load(write(tmp_path, with_value("tap", "inset", 0.56)))


@pytest.mark.parametrize("overhang, legal", [(0.325, False), (0.33, True), (0.18, False)])
def test_row_end_wall_just_under_hvntm1_is_refused(tmp_path, overhang, legal):
    path = write(tmp_path, with_value("tap", "side_overhang", overhang))
    if legal:
        rules.load(path)
    else:
        with pytest.raises(rules.RuleError, match="under hvntm.1"):
            rules.load(path)


def test_pocket_inside_a_neighbours_band_is_refused(tmp_path):
    path = write(tmp_path, with_value("tap", "inset", 0.36))
    with pytest.raises(rules.RuleError, match="from the side, inside a neighbour's band"):
        rules.load(path)
