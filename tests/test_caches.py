"""Route and characterisation caches, and the notch re-route"""

import pickle
import sys
import types

import klayout.db as db
import pytest
import z3

from edtrak import build, characterise, logic, router
from edtrak.characterise import Cell, Corner
from edtrak.layout import Layout
from edtrak.rules import load
from tests.test_layout import ROOT

CORNER = Corner("tt_025C_3v30", "tt", 25.0, 3.3)


# Route cache
def test_kept_route_of_a_renamed_class_is_routed_again(tmp_path, monkeypatch):
    print("pickling a result whose class is later renamed", flush=True)
    module = types.ModuleType("edtrak_review_gone")

    class Old:
        pass

    Old.__module__, Old.__qualname__ = module.__name__, "Old"
    module.Old = Old
    monkeypatch.setitem(sys.modules, module.__name__, module)
    build.keep_route(tmp_path, "edtrak__inv_1", "abc", Old(), Old())
    del module.Old
    assert build.kept_route(tmp_path, "edtrak__inv_1", "abc") is None
    assert build.kept_route(tmp_path, "edtrak__inv_1", "abd") is None


def test_route_digest_follows_the_solver_version(tmp_path, monkeypatch):
    print("hashing one netlist under two z3 versions", flush=True)
    cdl = tmp_path / "cell.cdl"
    cdl.write_text("* one\n")
    first = build.route_digest("edtrak__inv_1", cdl)
    monkeypatch.setattr(z3, "get_version_string", lambda: "0.0.1")
    assert build.route_digest("edtrak__inv_1", cdl) != first


# Characterisation cache
def fake_models(monkeypatch, tmp_path, text):
    model = tmp_path / "models.spice"
    model.write_text(text)
    characterise.file_digest.cache_clear()
    monkeypatch.setattr(characterise, "model_lines", lambda corner: [f".include {model}"])
    monkeypatch.setattr(characterise, "simulator", lambda: b"ngspice-45")


def test_result_digest_follows_the_models(tmp_path, monkeypatch):
    print("hashing one netlist under two model files", flush=True)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* one\n")
    fake_models(monkeypatch, tmp_path, "* old models\n")
    first = characterise.digest(netlist, CORNER)
    fake_models(monkeypatch, tmp_path, "* new models\n")
    assert characterise.digest(netlist, CORNER) != first


def test_result_digest_follows_the_spice_runner(tmp_path, monkeypatch):
    print("hashing one netlist with spice.py changed", flush=True)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* one\n")
    fake_models(monkeypatch, tmp_path, "* models\n")
    runner = tmp_path / "spice.py"
    runner.write_text("# one\n")
    monkeypatch.setattr(characterise.spice, "__file__", str(runner))
    first = characterise.digest(netlist, CORNER)
    runner.write_text("# two\n")
    characterise.file_digest.cache_clear()
    assert characterise.digest(netlist, CORNER) != first


def test_result_digest_follows_the_kit_startup_file(tmp_path, monkeypatch):
    print("hashing one netlist under two ngspice start-up files", flush=True)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* one\n")
    fake_models(monkeypatch, tmp_path, "* models\n")
    spinit = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    spinit.parent.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    spinit.write_text("set ngbehavior=hsa\n")
    first = characterise.digest(netlist, CORNER)
    spinit.write_text("set ngbehavior=hs\n")
    assert characterise.digest(netlist, CORNER) != first

    # A kit without the file gives no digest
    spinit.unlink()
    with pytest.raises(characterise.CharacteriseError, match="start-up file"):
        characterise.digest(netlist, CORNER)


def test_result_digest_follows_the_load_axis(tmp_path, monkeypatch):
    print("hashing one netlist for two maximum loads", flush=True)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* one\n")
    fake_models(monkeypatch, tmp_path, "* models\n")
    cell = Cell("edtrak__inv_1", "inv", 1, 6.39, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"Y": "!A"}, 0.1)
    wider = Cell("edtrak__inv_1", "inv", 1, 6.39, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"Y": "!A"}, 0.2)
    assert characterise.digest(netlist, CORNER, cell) != characterise.digest(netlist, CORNER, wider)


def test_kept_result_needs_its_digest(tmp_path):
    characterise.keep(tmp_path, "abc", {"leakage": 1})
    assert characterise.cached(tmp_path, "abc") == {"leakage": 1}
    assert characterise.cached(tmp_path, "abd") is None
    (tmp_path / "result.pickle").write_bytes(b"abc\nnot a pickle")
    assert characterise.cached(tmp_path, "abc") is None
    assert characterise.cached(tmp_path / "missing", "abc") is None


# Notch re-route
def test_notch_cut_miss_gives_way_to_the_next_placement(monkeypatch):
    print("drawing a notch miss with no payload beside its fill", flush=True)
    calls = []

    def route(rules, placement, rlimit=None, drop=(), forbid=()):
        return router.Result(placement.name, True, variant=placement.variant), {"A": {("li", 2, 2)}}

    def draw(rules, placement, chosen, directions):
        calls.append(placement.variant)
        if len(calls) == 1:
            raise logic.NotchMiss("filling A's locali would break li.3", "A", "locali",
                                  db.Region(db.Box(100000, 100000, 100100, 100100)), 170)
        return "layout"

    monkeypatch.setattr(router, "route", route)
    monkeypatch.setattr(logic, "draw", draw)
    layout, result = logic.generate(load(), "edtrak__inv_1", ROOT / "views" / "cdl" / "edtrak__inv_1.cdl")
    assert layout == "layout" and result.closed


# Fill margin
def test_notch_inside_the_side_margin_is_filled_or_refused():
    print("filling a notch that lies within half a spacing of the side", flush=True)
    layout = Layout("case", 2400, 4440)
    layout.add("locali", 0, 1000, 600, 1170, "Y")
    layout.add("locali", 0, 1250, 600, 1420, "Y")
    try:
        logic.fill_notches(layout, "locali", 170, "li.3", 5)
    except router.RouteMiss as miss:
        print(miss)
        return
    region = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in layout.layers("locali")])
    region.merge()
    assert region.space_check(170).is_empty(), "a li.3 notch is left without a miss"
