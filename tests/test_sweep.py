"""Sizing sweep tests"""

import math

import pytest

from edtrak import drives, energy, sweep

A = energy.Arc("A", (), "Y", True)
B = energy.Arc("B", (("A", 1),), "Y", True)


def point(wp, products=(1.0, 1.0), name="edtrak__inv_1", arcs=(A,)):
    """A candidate whose product at each supply is the given value: area 1, delay 1 ps, energy the product."""
    drive = drives.Drive(name, "inv", 1, 0.75, wp)
    figures = tuple(energy.Figure(name, arc, supply, 10.0, product, 1.0, 1.0)
                    for supply, product in zip(sweep.SUPPLIES, products) for arc in arcs)
    return sweep.Point(drive, 3, 1.0, figures)


STACK = sweep.Study("stack", "edtrak__inv_1", ("wp",), ((1.0,), (2.0,)))
UNIT = sweep.Study("unit", "edtrak__inv_1", ("wp",), ((1.0,), (2.0,)), unit=True)


def test_product_is_area_delay_and_energy():
    drive = drives.Drive("edtrak__nand2_1", "nand2", 1, 0.75, 1.35)
    figures = (energy.Figure("edtrak__nand2_1", A, 3.3, 10.0, 40.0, 100.0, 200.0),
               energy.Figure("edtrak__nand2_1", B, 3.3, 10.0, 60.0, 300.0, 400.0),
               energy.Figure("edtrak__nand2_1", A, 5.0, 10.0, 80.0, 50.0, 50.0),
               energy.Figure("edtrak__nand2_1", B, 5.0, 10.0, 120.0, 50.0, 50.0))
    found = sweep.Point(drive, 5, 10.656, figures)

    # Mean delay (150 + 350) / 2 = 250 ps and mean energy 50 fJ at 3.3 V
    assert found.product(3.3) == pytest.approx(10.656 * 250.0 * 50.0)
    assert found.score() == pytest.approx(math.sqrt(10.656 * 250.0 * 50.0 * 10.656 * 50.0 * 100.0))


@pytest.mark.parametrize("first, second, chosen", [((2.0, 2.0), (1.0, 1.0), 2.0), ((1.0, 1.0), (2.0, 2.0), 1.0)])
def test_stack_takes_the_least_score_in_either_order(first, second, chosen):
    points = [point(1.0, first), point(2.0, second)]
    assert sweep.choose(STACK, points, points[0].drive)[0].drive.wp == chosen


def test_score_weighs_both_supplies():
    # 1 x 4 against 3 x 1: the second has the larger product at 3.3 V but the smaller geometric mean
    points = [point(1.0, (1.0, 4.0)), point(2.0, (3.0, 1.0))]
    assert sweep.choose(STACK, points, points[0].drive)[0].drive.wp == 2.0


@pytest.mark.parametrize("current", [1.0, 2.0])
def test_unit_changes_only_where_both_supplies_agree(current):
    agree = [point(1.0, (2.0, 2.0)), point(2.0, (1.0, 1.0))]
    table = {1.0: agree[0].drive, 2.0: agree[1].drive}
    assert sweep.choose(UNIT, agree, table[current])[0].drive.wp == 2.0

    # 3.3 V prefers 2.0 um and 5.0 V prefers 1.0 um, so the current widths stay
    differ = [point(1.0, (2.0, 1.0)), point(2.0, (1.0, 2.0))]
    chosen, rule = sweep.choose(UNIT, differ, table[current])
    assert chosen.drive.wp == current and "stay" in rule


def test_unit_with_neither_supply_agreeing_and_no_current_point_fails():
    differ = [point(1.0, (2.0, 1.0)), point(2.0, (1.0, 2.0))]
    with pytest.raises(sweep.SweepError, match="not a candidate"):
        sweep.choose(UNIT, differ, drives.Drive("edtrak__inv_1", "inv", 1, 0.75, 1.5))


def test_no_candidate_fails():
    with pytest.raises(sweep.SweepError, match="no candidate"):
        sweep.choose(STACK, [], None)


def test_missing_supply_fails():
    one = point(1.0)
    partial = sweep.Point(one.drive, 3, 1.0, one.figures[:1])
    with pytest.raises(sweep.SweepError, match="no figures at 5 V"):
        partial.product(5.0)


def test_candidates_set_the_study_keys():
    table = drives.load()
    study = sweep.Study("a21oi", "edtrak__a21oi_1", ("stack_wn", "stack_wp"), ((0.8, 1.5),))
    candidate = study.candidates(table)[0]
    assert (candidate.stack_wn, candidate.stack_wp) == (0.8, 1.5)
    assert candidate.name == "edtrak__a21oi_1" and candidate.wn == table["edtrak__a21oi_1"].wn


@pytest.mark.parametrize("energy_fj, met", [(72.2 * 1.049, True), (72.2 * 1.051, False)])
def test_kit_share_just_either_side(energy_fj, met):
    drive = drives.Drive("edtrak__a21oi_1", "a21oi", 1, 0.75, 1.35)
    figures = tuple(energy.Figure("edtrak__a21oi_1", energy.Arc(pin, (), "Y", True), supply, 10.0,
                                  energy_fj if (pin, supply) == ("A1", 3.3) else 1.0, 1.0, 1.0)
                    for supply in sweep.SUPPLIES for pin in ("A1", "B1"))
    _, misses = sweep.kit_rows([sweep.Point(drive, 7, 1.0, figures)])
    assert (("edtrak__a21oi_1", "A1", 3.3) not in [miss[:3] for miss in misses]) == met


def test_cell_without_a_first_release_figure_fails():
    with pytest.raises(sweep.SweepError, match="no figure of the first release"):
        sweep.first_release_rows([point(1.0, name="edtrak__inv_3")])


def test_configuration_names_the_candidate_views(tmp_path):
    text = sweep.config_text(tmp_path / "views", "edtrak__inv_1")
    assert f'layout = "{tmp_path}/views/mag/{{cell}}.mag"' in text
    assert 'cells = ["edtrak__inv_1"]' in text and 'parasitics = "rc"' in text


# Level shifter section
def test_rewritten_report_keeps_the_level_shifter_section(tmp_path):
    path = tmp_path / "sizing.md"
    path.write_text("# Sizing study\n\nold study\n\n## Level shifter\n\nshifter figures\n\n### Power-up\n\nruns\n")
    sweep.write_report(path, "# Sizing study\n\nnew study\n")
    print(path.read_text())
    assert path.read_text() == ("# Sizing study\n\nnew study\n\n## Level shifter\n\nshifter figures\n\n"
                                "### Power-up\n\nruns\n")


def test_rewritten_report_without_a_level_shifter_section(tmp_path):
    path = tmp_path / "reports" / "sizing.md"
    sweep.write_report(path, "# Sizing study\n\nnew study\n")
    assert path.read_text() == "# Sizing study\n\nnew study\n"
    path.write_text("# Sizing study\n\n## Level shifters of the kit\n\nnot ours\n")
    sweep.write_report(path, "# Sizing study\n\nnewer\n")
    assert path.read_text() == "# Sizing study\n\nnewer\n"
