"""Review cases of width steps, output order and the sizing sweep"""

import importlib
import shutil
from pathlib import Path

import klayout.db as db
import pytest

import edtrak
from edtrak import drives, logic, place, router, rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RULES = rules.load()


def placements(path, name):
    ports, devices = place.parse_cdl(path, name)
    return ports, place.variants(RULES, name, ports, devices)


def contacted_nets(placement):
    return {net for diffusion in placement.diffusions for _, net in diffusion.columns}


# Output order

def test_stack_nodes_can_stay_in_shared_diffusion():
    ports, found = placements(CASES / "review_nand2_2.cdl", "edtrak__nand2_2")
    inner = [placement for placement in found if contacted_nets(placement) <= set(ports)]
    print(f"orders with every stack node in diffusion: {[placement.variant for placement in inner]}")
    assert inner
    assert inner[0].sites == found[0].sites
    assert place.output_area(inner[0]) == pytest.approx(place.output_area(found[0]))


def test_first_nand2_2_order_keeps_stack_nodes_in_diffusion():
    ports, found = placements(CASES / "review_nand2_2.cdl", "edtrak__nand2_2")
    print(f"first order contacts {sorted(contacted_nets(found[0]) - set(ports))}")
    assert contacted_nets(found[0]) <= set(ports)


def test_nand2_4_li1_keeps_its_width():
    cdl = CASES / "review_nand2_4.cdl"
    print("routing nand2_4")
    layout, result = logic.generate(RULES, "edtrak__nand2_4", cdl)
    assert result.closed, result.reason
    print(f"closed with {result.variant}")

    # Check every net's merged li1 against li.1
    narrow = {}
    for net in sorted({rect.net for rect in layout.layers("locali")}):
        region = db.Region([db.Box(rect.x0, rect.y0, rect.x1, rect.y1) for rect in layout.layers("locali")
                            if rect.net == net])
        region.merge()
        found = region.width_check(int(round(RULES.rule("li.1") * 1000)))
        if not found.is_empty():
            narrow[net] = [str(pair) for pair in found.each()]
    assert not narrow, narrow


# Narrow fingers beside a step

def inaccessible(placement):
    """Diffusion terminals that offer the router no licon at all."""
    model = router.Model(RULES, placement)
    model.build_sites()
    nets = router.terminals(model)
    return [(net, label) for net, found in nets.items() for label, options in found
            if "diffusion" in label and not options]


def a21oi_with_b1(tmp_path, width):
    text = (CASES / "review_a21oi_1_narrow_b1.cdl").read_text()
    changed = text.replace("B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42",
                           f"B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={width}")
    assert changed != text or width == "0.42", "the case has no B1 n device of 0.42 um"
    path = tmp_path / "a21oi.cdl"
    path.write_text(changed)
    return path, "edtrak__a21oi_1"


NARROW_STEP = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "as drawn, Y's n column between A1 (0.875 um) and B1 (0.42 um) straddles the step by 5 nm, so A1's drain "
    "may only take licons that B1's width encloses, and none is clear of the rail keep-out; order 2 puts Y on "
    "B1's end of the strip, which holds none either. B1 at 0.44 um or at the strip's 0.875 um routes"))
NARROW_END = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the first-stage n finger (0.42 um) is now drawn at its own width, and mid's column at the strip's end "
    "holds no licon clear of the rail keep-out; the first release drew it at the strip's 0.75 um"))


@pytest.mark.parametrize("case", [
    pytest.param("a21oi 0.44", id="a21oi_b1_0.44"),
    pytest.param("a21oi 0.875", id="a21oi_b1_0.875"),
    pytest.param("a21oi 0.42", id="a21oi_b1_0.42", marks=NARROW_STEP),
    pytest.param("buf_2", id="buf_2_first_0.5", marks=NARROW_END),
])
def test_some_order_offers_a_licon_to_every_terminal(tmp_path, case):
    if case == "buf_2":
        path, name = CASES / "review_buf_2_small_first.cdl", "edtrak__buf_2"
    else:
        path, name = a21oi_with_b1(tmp_path, case.split()[1])
    _, found = placements(path, name)
    missing = {placement.variant: inaccessible(placement) for placement in found}
    print(f"{case}: terminals without a licon by order: {missing}")
    assert any(not terminals for terminals in missing.values()), missing


# Outputs of the order

@pytest.mark.parametrize("name", ["edtrak__inv_1", "edtrak__tie_1"])
def test_outputs_are_the_output_pins(name):
    # HI and LO of the tie cell each gate the other device, so only the pin directions name them outputs
    cdl = ROOT / "views" / "cdl" / f"{name}.cdl"
    ports, devices = place.parse_cdl(cdl, name)
    directions = logic.pin_directions(cdl)
    outputs = place.outputs_of(ports, devices, directions)
    assert outputs == sorted(pin for pin, kind in directions.items() if kind == "output")
    layout, result = logic.generate(RULES, name, cdl)
    assert result.closed and result.output_area > 0


# Stack widths of the drive table

def write_table(tmp_path, text):
    path = tmp_path / "drives.toml"
    path.write_text(text)
    return path


def test_nand2_single_wp_sets_the_p_devices(tmp_path):
    table = drives.load(write_table(tmp_path, '[edtrak__nand2_1]\nfunction = "nand2"\ndrive = 1\nwn = 0.75\n'
                                              'wp = 1.35\nsingle_wp = 1.6\n'))
    assert drives.inputs(RULES, table["edtrak__nand2_1"])["A"].wp == 1.6


@pytest.mark.parametrize("function, key", [("nand2", "stack_wp"), ("a21oi", "single_wp")])
def test_width_key_that_sets_no_device_is_refused(tmp_path, function, key):
    path = write_table(tmp_path, f'[edtrak__{function}_1]\nfunction = "{function}"\ndrive = 1\nwn = 0.75\n'
                                 f'wp = 1.35\n{key} = 1.6\n')
    with pytest.raises(drives.DriveError):
        table = drives.load(path)
        widths = [fingers.wp for fingers in drives.inputs(RULES, table[f"edtrak__{function}_1"]).values()]
        print(f"{function} with {key} = 1.6 keeps its p fingers at {widths} um")


# Sizing sweep

@pytest.fixture(scope="module")
def sweep():
    return importlib.import_module("edtrak.sweep")


def tree(sweep, folder):
    """A copy of what the digest reads."""
    package = folder / "edtrak"
    shutil.copytree(Path(edtrak.__file__).resolve().parent, package, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", folder / "cells")
    (folder / sweep.LIMITS).parent.mkdir(parents=True)
    shutil.copy(ROOT / sweep.LIMITS, folder / sweep.LIMITS)
    return folder


@pytest.mark.parametrize("module", ["energy.py", "characterise.py", "crosscheck.py", "spice.py"])
def test_digest_follows_each_module_of_the_bench(sweep, tmp_path, monkeypatch, module):
    root = tree(sweep, tmp_path)
    monkeypatch.setattr(sweep, "ROOT", root)
    monkeypatch.setattr(sweep, "__file__", str(root / "edtrak" / "sweep.py"))
    monkeypatch.setattr(sweep.spice, "version", lambda: "ngspice-review")
    drive = drives.load()["edtrak__nand2_1"]
    before = sweep.digest(drive)

    # Change one module that the measurement runs
    path = root / "edtrak" / module
    path.write_text(path.read_text() + "\nREVIEW_EDIT = 1\n")
    print(f"{module}: digest {before} before the edit")
    assert sweep.digest(drive) != before


def point(sweep, wp, energies, arcs=("A",)):
    """An inverter candidate of area 1 and delay 1 ps whose product is its energy at each supply."""
    drive = drives.Drive("edtrak__inv_1", "inv", 1, 0.75, wp)
    figures = []
    for supply, values in zip(sweep.SUPPLIES, energies):
        values = values if isinstance(values, tuple) else (values,) * len(arcs)
        figures += [sweep.energy.Figure(drive.name, sweep.energy.Arc(pin, (), "Y", True), supply, 10.0, value,
                                        1.0, 1.0) for pin, value in zip(arcs, values)]
    return sweep.Point(drive, 3, 1.0, tuple(figures))


@pytest.mark.parametrize("tied_first", [False, True])
def test_unit_takes_the_point_least_at_both_supplies_through_a_tie(sweep, tied_first):
    unit = sweep.Study("unit", "edtrak__inv_1", ("wp",), ((1.05,), (1.2,), (1.35,)), unit=True)
    tied, both, current = point(sweep, 1.05, (1.0, 2.0)), point(sweep, 1.2, (1.0, 1.0)), point(sweep, 1.35, (3.0, 3.0))
    points = [tied, both, current] if tied_first else [both, tied, current]
    chosen, rule = sweep.choose(unit, points, current.drive)
    print(f"chose wp {chosen.drive.wp} by the {rule}")
    assert chosen is both


def test_point_with_other_arcs_at_one_supply_fails(sweep):
    partial = point(sweep, 1.35, ((10.0, 20.0, 30.0), (10.0, 20.0, 30.0)), arcs=("A1", "A2", "B1"))
    partial = sweep.Point(partial.drive, 3, 1.0, partial.figures[:4])
    with pytest.raises(sweep.SweepError):
        print(f"score {partial.score():.4g}")


@pytest.mark.parametrize("energy", [0.0, -5.0])
def test_non_positive_energy_fails(sweep, energy):
    stack = sweep.Study("stack", "edtrak__inv_1", ("wp",), ((1.2,), (1.35,)))
    points = [point(sweep, 1.2, (energy, energy)), point(sweep, 1.35, (10.0, 10.0))]
    with pytest.raises(sweep.SweepError):
        chosen, _ = sweep.choose(stack, points, points[1].drive)
        print(f"chose wp {chosen.drive.wp} with score {chosen.score():.4g}")
