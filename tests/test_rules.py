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
