"""Drawn layout tests"""

from pathlib import Path

import klayout.db as db
import pytest

from edtrak import build, hitpoints, logic, place, router
from edtrak.layout import Layout
from edtrak.rules import load

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("edtrak__inv_1", "edtrak__inv_4", "edtrak__a21oi_1", "edtrak__tie_1")
LI1, LICON, POLY, MCON, MET1 = (67, 20), (66, 44), (66, 20), (67, 44), (68, 20)


# Notch fill
def test_notch_between_two_shapes_of_a_net_is_filled():
    layout = Layout("case", 2000, 2000)
    layout.add("locali", 0, 0, 1000, 170, "Y")
    layout.add("locali", 0, 0, 170, 600, "Y")
    layout.add("locali", 240, 300, 1000, 600, "Y")
    logic.fill_notches(layout, "locali", 170, "li.3", 5)
    region = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in layout.layers("locali")])
    region.merge()
    assert region.space_check(170).is_empty()


def test_fill_that_would_crowd_another_net_is_refused():
    layout = Layout("case", 2000, 2000)
    layout.add("locali", 0, 0, 170, 170, "Y")
    layout.add("locali", 300, 0, 470, 170, "Y")
    layout.add("locali", 200, 300, 270, 470, "A")
    with pytest.raises(router.RouteMiss, match="would break li.3 to another net"):
        logic.fill_notches(layout, "locali", 170, "li.3", 5)


def test_fill_is_grown_onto_the_grid():
    # Corners 0.045 um apart across and 0.03 um up give KLayout a gap from y 0.036 to 0.334 um
    layout = Layout("case", 2000, 2000)
    layout.add("locali", 0, 0, 170, 170, "Y")
    layout.add("locali", 215, 200, 385, 370, "Y")
    logic.fill_notches(layout, "locali", 170, "li.3", 5)
    assert all(value % 5 == 0 for rect in layout.layers("locali") for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def test_shapes_far_apart_are_left_alone():
    layout = Layout("case", 2000, 2000)
    layout.add("locali", 0, 0, 170, 170, "Y")
    layout.add("locali", 340, 0, 510, 170, "Y")
    logic.fill_notches(layout, "locali", 170, "li.3", 5)
    assert len(layout.layers("locali")) == 2


# Connectivity without diffusion
def components(path, name):
    """Groups of li1, met1 and poly joined through mcon and poly contacts, leaving diffusion out."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    regions = {key: db.Region(cell.begin_shapes_rec(layout.layer(*key))) for key in (LI1, LICON, POLY, MCON, MET1)}
    pieces = []
    for key in (LI1, POLY, MET1):
        for polygon in regions[key].merged().each():
            pieces.append((key, db.Region(polygon)))
    parent = list(range(len(pieces)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    vias = {(LI1, MET1): regions[MCON], (POLY, LI1): regions[LICON] & regions[POLY]}
    for a, (layer_a, region_a) in enumerate(pieces):
        for b, (layer_b, region_b) in enumerate(pieces):
            cut = vias.get((layer_a, layer_b))
            if cut is not None and not (region_a & cut & region_b).is_empty():
                parent[find(a)] = find(b)
    return len({find(k) for k in range(len(pieces))})


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return hitpoints.write_gds(CELLS, ROOT / "views" / "mag", tmp_path_factory.mktemp("gds"))


@pytest.mark.parametrize("name", CELLS)
def test_every_net_is_one_piece_without_diffusion(gds, name):
    # A net whose routes meet only through diffusion would show as two pieces
    ports, devices = place.parse_cdl(ROOT / "views" / "cdl" / f"{name}.cdl", name)
    variant = place.variants(load(), name, ports, devices)[0]
    nets = {net for diffusion in variant.diffusions for _, net in diffusion.columns}
    nets |= {gate.net for gate in variant.gates}
    assert components(gds[name], name) == len(nets), sorted(nets)


# Placement that routes but cannot be drawn
def test_placement_that_cannot_be_drawn_gives_way_to_the_next(monkeypatch):
    calls = []

    def draw(rules, placement, chosen, directions):
        calls.append(placement.variant)
        if len(calls) == 1:
            raise router.RouteMiss("filling Y's locali would break li.3 to another net")
        return "layout"

    monkeypatch.setattr(logic, "draw", draw)
    layout, result = logic.generate(load(), "edtrak__inv_1", ROOT / "views" / "cdl" / "edtrak__inv_1.cdl")
    assert layout == "layout" and result.closed
    assert len(calls) == 2 and calls[0] != calls[1]


def test_notch_that_crowds_a_net_is_routed_again_without_it(monkeypatch):
    calls, routes = [], []
    real_route = router.route

    def route(rules, placement, rlimit=None, drop=(), forbid=()):
        routes.append(list(forbid))
        return real_route(rules, placement, rlimit, drop, forbid)

    def draw(rules, placement, chosen, directions):
        calls.append(placement.variant)
        if len(calls) == 1:
            # Put the failed fill on A's first li1 node
            node = sorted(payload for payload in chosen["A"] if payload[0] == "li")[0]
            box = router.Grid(rules, placement.width).rect(node)[1]
            raise logic.NotchMiss("filling A's locali would break li.3 to another net", "A", "locali",
                                  db.Region(db.Box(*box)), 170)
        return "layout"

    monkeypatch.setattr(router, "route", route)
    monkeypatch.setattr(logic, "draw", draw)
    layout, result = logic.generate(load(), "edtrak__inv_1", ROOT / "views" / "cdl" / "edtrak__inv_1.cdl")
    assert layout == "layout" and result.closed and result.notch_retries == 1
    assert calls[0] == calls[1], "the same placement is routed again"
    assert routes[0] == [] and routes[1] and all(key[1] == "A" for key in routes[1][0][:-1])


@pytest.mark.parametrize("spare, closed", [(0, True), (-1, False)])
def test_cell_count_exactly_enough_or_one_short(monkeypatch, spare, closed):
    rules = load()
    name, cdl = "edtrak__inv_1", ROOT / "views" / "cdl" / "edtrak__inv_1.cdl"
    _, full = logic.generate(rules, name, cdl)
    monkeypatch.setattr(rules.router, "rlimit", full.total_rlimit + spare)
    layout, result = logic.generate(rules, name, cdl)
    print(full.total_rlimit, spare, result.reason, flush=True)
    assert (layout is not None) is closed and result.closed is closed
    if not closed:
        assert "resource limit exhausted" in result.reason and "is spent after 1 routes" in result.reason


def test_routes_that_together_pass_the_cell_count_are_a_miss(monkeypatch):
    # Every route of inv_1 meets a notch, and the cell's count holds two and a half routes
    rules = load()
    name, cdl = "edtrak__inv_1", ROOT / "views" / "cdl" / "edtrak__inv_1.cdl"
    first = place.variants(rules, name, *place.parse_cdl(cdl, name))[0]
    alone, _ = router.route(rules, first)
    budget = alone.rlimit * 5 // 2
    monkeypatch.setattr(rules.router, "rlimit", budget)
    print(f"one route spends {alone.rlimit}, the cell may spend {budget}", flush=True)
    routes = []
    real_route = router.route

    def route(rules, placement, rlimit=None, drop=(), forbid=()):
        routes.append((placement, list(forbid), rlimit))
        return real_route(rules, placement, rlimit, drop, forbid)

    def draw(rules, placement, chosen, directions):
        node = sorted(payload for payload in chosen["A"] if payload[0] == "li")[0]
        box = router.Grid(rules, placement.width).rect(node)[1]
        raise logic.NotchMiss("filling A's locali would break li.3 to another net", "A", "locali",
                              db.Region(db.Box(*box)), 170)

    monkeypatch.setattr(router, "route", route)
    monkeypatch.setattr(logic, "draw", draw)
    layout, result = logic.generate(rules, name, cdl)
    print(result.routes, result.total_rlimit, result.reason, flush=True)
    assert layout is None and not result.closed
    assert result.routes == len(routes) >= 3
    assert result.total_rlimit >= budget
    assert f"resource count of {budget} is spent after {len(routes)} routes" in result.reason
    assert f"| {name} | missed |" in build.router_table([result])
    assert f"| {len(routes)} | {result.total_rlimit} |" in build.router_table([result])

    # Each route alone fits the cell's count
    for placement, forbid, _ in routes:
        single, chosen = real_route(rules, placement, budget, (), forbid)
        assert single.closed and chosen and single.rlimit < budget
    assert [rlimit for _, _, rlimit in routes][0] == budget


def test_notch_cut_without_payloads_beside_the_fill_is_a_miss():
    rules = load()
    placement = place.Placement("case", 3, 1440, ["A", "Y"])
    miss = logic.NotchMiss("filling A's locali would break li.3", "A", "locali",
                           db.Region(db.Box(100000, 100000, 100100, 100100)), 170)
    with pytest.raises(router.RouteMiss, match="no payloads of the net"):
        logic.notch_cuts(rules, placement, {"A": {("li", 2, 2)}}, miss)


def test_no_drawable_placement_is_a_miss_with_its_reason(monkeypatch):
    def draw(rules, placement, chosen, directions):
        raise router.RouteMiss("filling Y's locali would break li.3 to another net")

    monkeypatch.setattr(logic, "draw", draw)
    layout, result = logic.generate(load(), "edtrak__inv_1", ROOT / "views" / "cdl" / "edtrak__inv_1.cdl")
    assert layout is None and not result.closed
    assert "would break li.3" in result.reason


def test_fill_keeps_half_a_spacing_from_the_sides():
    # A strap under a rail strip that starts at the side leaves a notch whose edge pair reaches x = 0
    layout = Layout("case", 2400, 4440)
    layout.add("locali", 0, 4270, 2400, 4610, "VPWR")
    layout.add("locali", 95, 3800, 215, 4155, "VPWR")
    logic.fill_notches(layout, "locali", 170, "li.3", 5)
    fills = layout.layers("locali")[2:]
    print([(rect.x0, rect.y0, rect.x1, rect.y1) for rect in fills])
    assert fills and min(rect.x0 for rect in fills) == 85
    region = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in layout.layers("locali")])
    region.merge()
    assert region.space_check(170).is_empty()


def test_fill_between_diagonal_corners_keeps_the_width():
    # Two li1 squares a column and a row apart meet corner to corner, 50 nm across and 15 nm apart
    layout = Layout("case", 2000, 2000)
    layout.add("locali", 500, 500, 670, 670, "Y")
    layout.add("locali", 620, 685, 790, 855, "Y")
    logic.fill_notches(layout, "locali", 170, "li.3", 5, width=170)
    region = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in layout.layers("locali")])
    region.merge()
    assert region.space_check(170).is_empty()
    assert region.width_check(170).is_empty()


def test_fill_between_diagonal_corners_without_the_width_rule_leaves_a_sliver():
    layout = Layout("case", 2000, 2000)
    layout.add("locali", 500, 500, 670, 670, "Y")
    layout.add("locali", 620, 685, 790, 855, "Y")
    logic.fill_notches(layout, "locali", 170, "li.3", 5)
    region = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in layout.layers("locali")])
    region.merge()
    assert not region.width_check(170).is_empty()


def test_widened_fill_that_would_crowd_another_net_is_refused():
    layout = Layout("case", 2000, 2000)
    layout.add("locali", 500, 500, 670, 670, "Y")
    layout.add("locali", 620, 685, 790, 855, "Y")
    layout.add("locali", 300, 660, 400, 900, "A")
    with pytest.raises(router.RouteMiss, match="would break li.3 to another net"):
        logic.fill_notches(layout, "locali", 170, "li.3", 5, width=170)


def test_fill_that_cannot_reach_its_width_beside_a_side_is_refused():
    # Two squares at the cell's left side 15 nm apart, whose fill may only start half a spacing in
    layout = Layout("case", 2000, 2000)
    layout.add("locali", 0, 500, 170, 670, "Y")
    layout.add("locali", 0, 685, 170, 855, "Y")
    with pytest.raises(router.RouteMiss, match="cannot reach its width"):
        logic.fill_notches(layout, "locali", 170, "li.3", 5, width=170)
