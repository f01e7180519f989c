"""Router tests"""

import dataclasses
from pathlib import Path

import pytest
import z3

from edtrak import build, place, router, rules

ROOT = Path(__file__).resolve().parent.parent

RULES = rules.load()
INVERTER = """.subckt inv A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1
.ends
"""
TIE = """.subckt tie HI LO VGND VNB VPB VPWR
XMP HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XMN LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
.ends
"""


def placements(tmp_path, text, name):
    path = tmp_path / f"{name}.cdl"
    path.write_text(text)
    ports, devices = place.parse_cdl(path, name)
    return place.variants(RULES, name, ports, devices)


@pytest.fixture
def inverter(tmp_path):
    return placements(tmp_path, INVERTER, "inv")[0]


@pytest.fixture
def model(inverter):
    built = router.Model(RULES, inverter)
    built.build_sites()
    return built


# Rail keep-out: li1 at j = 2 reaches 0.285 um from the VGND edge line, at j = 3 0.47 um
@pytest.mark.parametrize("j, legal", [(2, False), (3, True)])
def test_rail_keepout_on_li1(model, j, legal):
    assert model.allowed(("li", 5, j), "Y") is legal
    assert model.allowed(("li", 5, j), "VGND")


@pytest.mark.parametrize("j, legal", [(21, True), (22, False)])
def test_rail_keepout_under_vpwr(model, j, legal):
    assert model.allowed(("li", 5, j), "Y") is legal


# mcon on track 0 lies under the rail; track 1 is the first free one
@pytest.mark.parametrize("j, legal", [(1, False), (3, True)])
def test_rail_keepout_on_mcon(model, j, legal):
    assert model.allowed(("mcon", 5, j), "A") is legal


# Side keep-out: no li1 on the outermost x line, no mcon pad within 0.215 um of a side
@pytest.mark.parametrize("i, legal", [(0, False), (1, True)])
def test_side_keepout_on_li1(model, i, legal):
    assert model.allowed(("li", i, 9), "A") is legal


def test_side_keepout_on_li1_right(model):
    last = model.grid.nx - 1
    assert not model.allowed(("li", last, 9), "A")
    assert model.allowed(("li", last - 1, 9), "A")
    assert not model.allowed(("lih", last - 1, 9), "A")


@pytest.mark.parametrize("i, legal", [(2, False), (3, True)])
def test_side_keepout_on_pads(model, i, legal):
    assert model.allowed(("mcon", i, 9), "A") is legal
    assert model.allowed(("m1", i, 9), "A") is legal


# Spacing: one 5 nm step under li.3 is a pattern, exactly li.3 is not
def test_spacing_just_under_the_rule_is_illegal():
    spacing = 170
    assert router.near((0, 0, 170, 170), (335, 0, 505, 170), spacing)
    assert not router.near((0, 0, 170, 170), (340, 0, 510, 170), spacing)
    assert router.near((0, 0, 170, 170), (0, 335, 170, 505), spacing)
    assert not router.near((0, 0, 170, 170), (0, 340, 170, 510), spacing)


def test_spacing_pattern_on_the_grid(model):
    halo = model.halo(("li", 4, 10))
    assert ("li", 6, 10) in halo
    assert ("li", 7, 10) not in halo
    assert ("li", 4, 11) in halo
    assert ("li", 4, 12) not in halo


def test_licon_too_close_to_a_gate_is_rejected(inverter):
    # A contact column 390 nm from the gate centre keeps licon.11 exactly, 385 nm breaks it by one grid step
    for shift, legal in ((0, True), (-5, False)):
        moved = dataclasses.replace(inverter, gates=[dataclasses.replace(gate, x=690 + shift) for gate in inverter.gates])
        built = router.Model(RULES, moved)
        built.build_sites()
        assert (("licon", 2, 3) in built.sites) is legal
        flagged = [pattern for pattern in built.patterns if pattern.text.startswith("licon at (300, 555)")]
        assert [pattern.rule for pattern in flagged] == ([] if legal else ["licon.11"])


def test_poly_contact_window(model):
    gate = model.placement.gates[0]
    rows = sorted({payload[2] for payload in model.sites if payload[0] == "pc"})
    assert model.grid.y(rows[0]) >= gate.contact_low
    assert model.grid.y(rows[-1]) <= gate.contact_high
    assert model.grid.y(rows[0] - 1) < gate.contact_low


def test_inverter_closes(inverter):
    result, chosen = router.route(RULES, inverter)
    assert result.closed, result.reason
    assert set(chosen) == {"A", "Y", "VGND", "VPWR"}
    assert result.variables > 0 and result.clauses > 0 and result.rlimit > 0


def test_route_is_the_same_twice(inverter):
    first, second = router.route(RULES, inverter), router.route(RULES, inverter)
    assert first[1] == second[1]
    assert first[0].rlimit == second[0].rlimit


def test_exhausted_resource_limit_is_a_miss(inverter):
    result, chosen = router.route(RULES, inverter, rlimit=1)
    assert not result.closed and chosen is None
    assert result.reason.startswith("unknown")


def test_limit_past_z3s_range_is_refused(inverter):
    with pytest.raises(router.RouteMiss, match="resource limit"):
        router.route(RULES, inverter, rlimit=2 ** 32)


def test_unsat_model_is_a_miss(tmp_path):
    # Squeeze both tie gate windows onto one row, where the split poly pieces cannot both have a contact
    tie = placements(tmp_path, TIE, "tie")[1]
    row = tie.gates[0].contact_low + 185 * 4 - (tie.gates[0].contact_low % 185)
    squeezed = dataclasses.replace(tie, gates=[dataclasses.replace(gate, contact_low=row, contact_high=row)
                                               for gate in tie.gates])
    result, chosen = router.route(RULES, squeezed)
    assert not result.closed and chosen is None
    assert result.reason == "unsat"


def test_terminal_with_no_access_is_a_miss(inverter):
    # A drain strip too narrow for any licon site
    narrow = dataclasses.replace(inverter, diffusions=[dataclasses.replace(inverter.diffusions[0], y1=400),
                                                       inverter.diffusions[1]])
    with pytest.raises(router.RouteMiss, match="no legal access"):
        router.route(RULES, narrow)


# Pin access
def test_every_signal_pin_has_two_hit_points(inverter):
    result, _ = router.route(RULES, inverter)
    assert set(result.hit_points) == {"A", "Y"}
    assert min(result.hit_points.values()) >= 2


@pytest.mark.parametrize("points, count", [
    ([(3, 5), (7, 5)], 1),            # 0.48 um apart on one track
    ([(3, 5), (8, 5)], 2),            # 0.60 um apart
    ([(3, 5), (3, 7)], 2),            # two tracks
    ([(8, 5), (3, 5), (5, 5)], 2),    # any order
    ([], 0),
])
def test_distinct_hit_points(points, count):
    assert router.most_distinct(points, 5) == count


def test_pin_without_room_for_two_hit_points_is_a_miss(inverter, monkeypatch):
    # Allow one pad position only, on track 5 at x 0.66 um
    monkeypatch.setattr(router, "pad_fits", lambda model, i, j: (i, j) == (5, 9))
    with pytest.raises(router.RouteMiss, match="could hold 2 distinct hit points"):
        router.route(RULES, inverter)


# Order of undesired patterns
def test_every_level_is_reported(inverter):
    result, _ = router.route(RULES, inverter)
    assert list(result.levels) == list(router.LEVELS)
    assert all(value >= 0 for value in result.levels.values())


def test_limit_spent_during_the_levels_is_a_miss(inverter):
    full, _ = router.route(RULES, inverter)
    result, chosen = router.route(RULES, inverter, rlimit=full.rlimit - 1)
    assert not result.closed and chosen is None
    assert result.reason.startswith("unknown")


def test_level_that_spends_its_count_keeps_its_best(inverter, monkeypatch):
    # A count of one for each level leaves every descent unproven, and the cell still closes
    monkeypatch.setattr(RULES.router, "level_rlimit", 1)
    result, chosen = router.route(RULES, inverter)
    print(result.levels, result.unproven)
    assert result.closed and chosen
    assert result.unproven and set(result.unproven) <= set(router.LEVELS)


def test_forbidden_payload_set_is_not_used_whole(inverter):
    first, chosen = router.route(RULES, inverter)
    group = [(payload, "A") for payload in sorted(chosen["A"]) if payload[0] in ("li", "pc")]
    again, rerouted = router.route(RULES, inverter, forbid=[group])
    print(sorted(chosen["A"]), sorted(rerouted["A"]))
    assert again.closed and again.patterns.get("notch") == 1
    assert not all(payload in rerouted["A"] for payload, _ in group)


def test_forbidden_set_with_a_payload_no_route_offers_is_dropped(inverter):
    first, chosen = router.route(RULES, inverter)
    _, rerouted = router.route(RULES, inverter, forbid=[[(("li", 0, 0), "nokit")]])
    assert rerouted == chosen


def test_licons_against_what_each_finger_holds(inverter):
    result, _ = router.route(RULES, inverter)

    # The VPWR finger holds four licons under licon.2 and gets four
    assert result.licons[("VPWR", "p", 300)] == (4, 4)
    for (net, kind, x), (total, most) in result.licons.items():
        assert 1 <= total <= most, (net, kind, x)
    assert result.levels["licons short"] == sum(most - total for total, most in result.licons.values())


@pytest.mark.parametrize("rows, most", [([3, 4, 5, 6, 7, 8, 9], 4), ([3, 4], 1), ([3, 5], 2), ([9, 3, 4, 7], 3)])
def test_most_licons_a_column_holds(model, rows, most):
    model.sites = {("licon", 2, row): ("n", "VGND") for row in rows}
    found = router.diffusion_terminals(model)
    assert [(net, column, most_found) for net, _, column, _, most_found in found] == [("VGND", 2, most)]


@pytest.fixture(scope="module")
def a21oi():
    ports, devices = place.parse_cdl(ROOT / "views" / "cdl" / "edtrak__a21oi_1.cdl", "edtrak__a21oi_1")
    for placement in place.variants(RULES, "edtrak__a21oi_1", ports, devices):
        try:
            result, chosen = router.route(RULES, placement)
        except router.RouteMiss:
            continue
        if result.closed:
            return placement, result, chosen
    pytest.fail("a21oi_1 did not close")


def test_short_terminal_costs_licons_and_the_report_says_so(a21oi):
    placement, result, chosen = a21oi

    # The VGND n source at x 2.82 um, beside B1's narrower finger, holds two licons and gets one
    total, most = result.licons[("VGND", "n", 2820)]
    print(sorted(result.licons.items()))
    assert most == 2 and total < most
    assert f"| edtrak__a21oi_1 | VGND | n | 2.82 | {total} | 2 |" in build.terminal_table([result])
    assert result.levels["licons short"] == sum(most - total for total, most in result.licons.values())


@pytest.mark.parametrize("why, closed", [("canceled", True), ("tactic failed", False)])
def test_level_unknown_counts_as_spent_only_when_z3_ran_out(inverter, monkeypatch, why, closed):
    # Every check after the first solution reports unknown at the level's cap, for the given reason
    real = router.Solve.check

    def check(self, cap=None):
        if cap is None:
            return real(self)
        self.spent = cap
        return router.z3.unknown, why

    # Hold each level's cap well inside the cell's count, since five levels at the table's cap would pass it
    monkeypatch.setattr(router.Solve, "check", check)
    monkeypatch.setattr(RULES.router, "level_rlimit", 1000)
    result, chosen = router.route(RULES, inverter)
    print(result.reason, result.unproven)
    assert result.closed is closed
    assert (chosen is not None) is closed
    if not closed:
        assert result.reason.startswith("unknown at level")


# Pseudo-Boolean levels
def toy(count=5, limit=10 ** 8):
    context = z3.Context()
    return router.Solve(context, limit, 1), [z3.Bool(f"x{k}", context) for k in range(count)]


@pytest.mark.parametrize("offset, sign, bound, true, holds", [
    (0, 1, 2, 2, True),     # a count of two at a bound of two
    (0, 1, 2, 3, False),    # one past it
    (5, -1, 3, 2, True),    # five less two true literals is three
    (5, -1, 3, 1, False),   # five less one is four
])
def test_level_bound_and_value(offset, sign, bound, true, holds):
    solve, literals = toy()
    level = router.Level("case", literals, offset, sign)
    for k, literal in enumerate(literals):
        solve.solver.add(literal if k < true else router.negate(literal))
    assert solve.check()[0] == z3.sat
    assert level.value(solve.solver.model()) == offset + sign * true
    solve.solver.add(level.at_most(bound))
    assert (solve.check()[0] == z3.sat) is holds


@pytest.mark.parametrize("order", ["linear", "bisect"])
@pytest.mark.parametrize("offset, sign, least", [(0, 1, 2), (5, -1, 2)])
def test_descent_finds_and_proves_the_least_count(order, offset, sign, least):
    # Two of the five literals must hold and at most three may, so the count is least at two either way
    solve, literals = toy()
    solve.solver.add(z3.AtLeast(*literals, 2), z3.AtMost(*literals, 3))
    level = router.Level("case", literals, offset, sign)
    solve.check()
    model, best, proven = router.descend(solve, level, solve.solver.model(), 10 ** 7, order)
    print(order, offset, sign, best, solve.spent)
    assert (best, proven) == (least, True)
    assert level.value(model) == least
    solve.solver.add(level.at_most(least - 1))
    assert solve.check()[0] == z3.unsat, "the least count is held for the later levels"


@pytest.mark.parametrize("order", ["linear", "bisect"])
@pytest.mark.parametrize("names", [("first", "second"), ("second", "first")])
def test_level_lowered_first_wins(order, names):
    # x0 or x2, x1 or x3: emptying one level fills the other
    solve, literals = toy(4)
    solve.solver.add(z3.Or(literals[0], literals[2]), z3.Or(literals[1], literals[3]))
    levels = {"first": router.Level("first", literals[:2]), "second": router.Level("second", literals[2:])}
    solve.check()
    model, found = solve.solver.model(), {}
    for name in names:
        model, found[name], proven = router.descend(solve, levels[name], model, 10 ** 7, order)
        assert proven
    print(order, names, found)
    assert found == {names[0]: 0, names[1]: 2}


def test_descent_out_of_its_own_count_keeps_the_best_unproven():
    solve, literals = toy(12)
    solve.solver.add(z3.AtLeast(*literals, 3))
    level = router.Level("case", literals)
    solve.check()
    model, best, proven = router.descend(solve, level, solve.solver.model(), 1)
    assert not proven and best >= 3 and level.value(model) == best


def test_descent_unknown_for_another_reason_is_a_miss(monkeypatch):
    solve, literals = toy()
    solve.solver.add(z3.AtLeast(*literals, 2))
    solve.check()
    model = solve.solver.model()
    monkeypatch.setattr(router.Solve, "check", lambda self, cap=None: (z3.unknown, "tactic failed"))
    with pytest.raises(router.RouteMiss, match="unknown at level case"):
        router.descend(solve, router.Level("case", literals), model, 10 ** 7)


def test_inverter_levels_are_the_same_in_either_descent(inverter, monkeypatch):
    found = {}
    for order in ("linear", "bisect"):
        monkeypatch.setattr(router, "DESCENT", order)
        result, _ = router.route(RULES, inverter)
        print(order, result.levels, result.rlimit)
        assert result.closed and not result.unproven
        found[order] = result.levels
    assert found["linear"] == found["bisect"]


def test_single_licon_counts_a_terminal_with_exactly_one(inverter):
    result, _ = router.route(RULES, inverter)
    singles = sum(1 for total, most in result.licons.values() if most >= 2 and total == 1)
    assert result.levels["single licon"] == singles


# Term builders
def test_negate_and_either_build_the_terms_of_z3():
    context = z3.Context()
    a, b, c = (z3.Bool(name, context) for name in "abc")
    assert router.negate(a).eq(z3.Not(a))
    assert router.either([a, router.negate(b), c]).eq(z3.Or([a, z3.Not(b), c]))
    assert router.either(a, b).eq(z3.Or(a, b))
    assert router.either([c, a]).eq(z3.Or(c, a)) and not router.either([c, a]).eq(z3.Or(a, c))
    assert router.either([a]).eq(z3.Or([a]))


def test_every_builds_the_and_of_z3():
    context = z3.Context()
    a, b = z3.Bool("a", context), z3.Bool("b", context)
    assert router.every(a, b).eq(z3.And(a, b))
    assert router.every([b, a]).eq(z3.And([b, a]))


def test_either_of_nothing_is_an_error():
    with pytest.raises(ValueError, match="at least one term"):
        router.either([])


STEPPED = """.subckt a21oi A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 Y A1 stack_n VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMNA2 stack_n A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMPA1 stack_p A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
XMPA2 stack_p A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
XMPB1 Y B1 stack_p VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
.ends
"""


def test_licons_at_a_width_step_stay_on_the_narrower_diffusion(tmp_path):
    stepped = placements(tmp_path, STEPPED, "a21oi")[0]
    built = router.Model(RULES, stepped)
    built.build_sites()
    n = stepped.diffusions[0]
    assert len(n.segments) == 2
    narrow_top = n.segments[1][3]

    # Y's column at the step straddles it, so its licons need the narrower diffusion's licon.5a above them
    rows = [built.grid.y(j) for (kind, i, j), (strip, net) in built.sites.items()
            if kind == "licon" and net == "Y" and strip == "n"]
    assert rows and max(rows) + built.grid.via_half + 40 <= narrow_top
    assert max(rows) + built.grid.y_pitch + built.grid.via_half + 40 > narrow_top
