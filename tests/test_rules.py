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


# Tap reach: 15 um (LU.2, LU.3) from the licon in the middle of the three-site tap, 0.72 um in
def test_tap_reach_at_three_sites():
    assert rules.tap_reach(tomllib.loads(TABLE)) == (15000, 720, 14280)


@pytest.mark.parametrize("lu2, lu3", [(14.0, 15.0), (15.0, 14.0)])
def test_tap_reach_takes_the_lesser_latchup_rule(tmp_path, lu2, lu3):
    text = with_value('rules."LU.2"', "value", lu2)
    text = text.replace('[rules."LU.3"]\nvalue = 15.0', f'[rules."LU.3"]\nvalue = {lu3}')
    table = rules.load(write(tmp_path, text))
    assert rules.tap_reach(table.table) == (14000, 720, 13280)


@pytest.mark.parametrize("rule", ["LU.2", "LU.3"])
@pytest.mark.parametrize("value, legal", [(14.0, True), (13.995, False)])
def test_pitch_just_past_twice_the_latchup_distance_is_refused(tmp_path, rule, value, legal):
    # Half of the 28 um pitch must lie within the lesser rule
    path = write(tmp_path, with_value(f'rules."{rule}"', "value", value))
    if legal:
        assert rules.load(path).tap.pitch == 28.0
    else:
        with pytest.raises(rules.RuleError, match=r"tap\.pitch = 28 um leaves a point 14 um from a tap's licon, over "
                                                  r"the latch-up distance of 13\.995 um"):
            rules.load(path)


@pytest.mark.parametrize("pitch, legal", [(30.0, True), (30.005, False)])
def test_pitch_at_and_past_the_reach(tmp_path, pitch, legal):
    path = write(tmp_path, with_value("tap", "pitch", pitch))
    if legal:
        assert rules.load(path).tap.pitch == pitch
    else:
        with pytest.raises(rules.RuleError, match="over the latch-up distance of 15 um"):
            rules.load(path)


def test_latchup_distance_inside_the_tap_is_refused(tmp_path):
    with pytest.raises(rules.RuleError, match="at or past the latch-up distance"):
        rules.load(write(tmp_path, with_value('rules."LU.3"', "value", 0.72)))


@pytest.mark.parametrize("text", [
    TABLE.replace('[rules."LU.2"]', '[rules."LU.2x"]'),
    with_value('rules."LU.3"', "value", '"15.0"'),
    with_value('rules."LU.2"', "value", 0),
    "\n".join(line for line in TABLE.splitlines() if not line.startswith("pitch = 28.0")),
])
def test_missing_or_garbled_latchup_entry_is_refused(tmp_path, text):
    assert text != TABLE
    with pytest.raises(rules.RuleError, match="LU.2|LU.3|tap.pitch"):
        rules.load(write(tmp_path, text))


def test_taps_command_prints_the_flow_variables(capsys):
    assert rules.main(["taps"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.split() == ["TAP_PITCH=28", "TAP_LATCHUP=15", "TAP_OFFSET=0.72", "TAP_REACH=14.28"]


def test_taps_command_fails_on_a_bad_table(tmp_path, capsys):
    assert rules.main(["taps", "--table", str(write(tmp_path, TABLE.replace("[tap]", "[tap")))]) == 1
    out, err = capsys.readouterr()
    print(out, err)
    assert out == "" and "malformed rule table" in err
