"""Level shifter tests"""

import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from edtrak import drives, router, rules, shifter
from edtrak.place import PlaceError, parse_cdl
from edtrak.template import nm

ROOT = Path(__file__).resolve().parent.parent
NAME = "edtrak__lsbuf_lv2hv_1"
CDL = ROOT / "views" / "cdl" / f"{NAME}.cdl"
LSBUF = '''[edtrak__lsbuf_lv2hv_1]
function = "lsbuf"
drive = 1
wn = 0.75
wp = 1.35
first = 1.0
pull_wn = {pull}
latch_wp = {latch}
latch_stack = {stack}
'''


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def placed(table):
    ports, devices = parse_cdl(CDL, NAME)
    return ports, devices, shifter.placements(table, NAME, ports, devices, ["X"])


def drive_table(tmp_path, text):
    path = tmp_path / "drives.toml"
    path.write_text(text)
    return drives.load(path)


# Drive table

@pytest.mark.parametrize("pull, count, width", [(1.5, 2, 0.75), (2.0, 2, 1.0), (2.005, 3, 0.67)])
def test_pull_downs_fold_into_fingers_of_at_most_the_largest(tmp_path, table, pull, count, width):
    entry = drive_table(tmp_path, LSBUF.format(pull=pull, latch=0.5, stack=count))[NAME]
    fingers = drives.placeable(table, entry)
    assert (fingers["pull"].count, fingers["pull"].wn) == (count, pytest.approx(width))
    assert (fingers["latch"].count, fingers["latch"].wp) == (count, pytest.approx(0.5))


def test_latch_device_under_the_smallest_finger_is_refused(tmp_path, table):
    entry = drive_table(tmp_path, LSBUF.format(pull=1.5, latch=0.415, stack=2))[NAME]
    with pytest.raises(drives.DriveError, match="not one p finger"):
        drives.shifter(table, entry)


@pytest.mark.parametrize("stack", ["0", "1.5", "true"])
def test_latch_stack_that_is_no_whole_count_is_refused(tmp_path, stack):
    with pytest.raises(drives.DriveError, match="latch_stack"):
        drive_table(tmp_path, LSBUF.format(pull=1.5, latch=0.5, stack=stack))


def test_level_shifter_key_on_another_cell_is_refused(tmp_path):
    with pytest.raises(drives.DriveError, match="only a level shifter"):
        drive_table(tmp_path, '[edtrak__inv_1]\nfunction = "inv"\ndrive = 1\nwn = 0.75\nwp = 1.35\npull_wn = 1.5\n')


def test_level_shifter_without_pull_down_width_is_refused(tmp_path):
    with pytest.raises(drives.DriveError, match="pull_wn"):
        drive_table(tmp_path, LSBUF.format(pull=1.5, latch=0.5, stack=2).replace("pull_wn = 1.5\n", ""))


# Placement

def test_rows_split_the_latch_from_the_output_inverters(table):
    ports, devices = parse_cdl(CDL, NAME)
    lower, upper = shifter.rows_of(table, devices, ports)
    assert sorted(device.name for device in lower) == ["XMN1", "XMN2", "XMP1_1", "XMP1_2", "XMP2_1", "XMP2_2"]
    assert sorted(device.name for device in upper) == ["XMN3", "XMN4", "XMP3", "XMP4"]


def test_stage_output_off_the_drain_contact_is_refused(table):
    moved = rules.load()
    moved.shifter._values["lv_output_x"] = table.shifter.lv_output_x + 0.005
    with pytest.raises(PlaceError, match="lv_output_x"):
        shifter.Stage(moved)


def test_lower_p_strip_starts_inside_a_well_clear_of_the_thin_well(table, placed):
    stage = shifter.Stage(table)
    well_left = stage.well[2] + nm(table.rule("nwell.8"))
    for placement in placed[2]:
        lower_p = [d for d in placement.diffusions if d.kind == "p" and d.y1 <= nm(table.template.row_height)]
        assert lower_p and min(d.x0 for d in lower_p) >= well_left + nm(table.rule("difftap.17"))


def test_crossing_gate_keeps_poly4_to_the_lower_strips_and_is_contacted_low(table, placed):
    row = nm(table.template.row_height)
    for placement in placed[2]:
        crossing = [gate for gate in placement.gates if gate.y0 < row < gate.y1]
        assert len(crossing) == 1 and crossing[0].net == "Q"
        lower = [d for d in placement.diffusions if d.y1 <= row]
        assert crossing[0].x + placement.gate_half + nm(table.rule("poly.4")) <= min(d.x0 for d in lower)
        assert crossing[0].contact_high < row


def test_split_gates_of_one_column_take_apart_halves_of_the_gap(table, placed):
    contact = nm(table.rule("licon.1"))
    separation = contact + 2 * nm(table.device.npc_grow) + nm(table.rule("npc.2"))
    for placement in placed[2]:
        for n_gate in (gate for gate in placement.gates if gate.kind == "n"):
            p_gate = next(gate for gate in placement.gates if gate.kind == "p" and gate.x == n_gate.x)
            assert p_gate.contact_low - n_gate.contact_high >= separation


def test_two_row_grid_keeps_other_nets_off_the_middle_rail(table, placed):
    model = router.Model(table, placed[2][0])
    grid = model.grid
    middle = nm(table.template.row_height) // grid.y_pitch
    assert [edge for edge, _ in model.rails] == [0, grid.y(middle), grid.height]
    assert not model.allowed(("li", 40, middle - 1), "Q")
    assert model.allowed(("li", 40, middle - 1), "VPWR")


def test_rail_terminals_reach_both_sides_of_the_middle_rail(table, placed):
    model = router.Model(table, placed[2][0])
    model.build_sites()
    nets = router.terminals(model)
    middle = nm(table.template.row_height) // model.grid.y_pitch
    rows = {option.node[2] for label, options in nets["VPWR"] if label == "VPWR rail" for option in options}
    assert rows == {middle - 1, middle + 1}
    rows = {option.node[2] for label, options in nets["VGND"] if label == "VGND rail" for option in options}
    assert rows == {1, model.grid.ny - 2}


# Template

def test_thin_well_keeps_nwell8_from_every_5v_well_and_hvi_stays_off_it(table):
    layout = shifter.frame(table, NAME, 22)
    stage = shifter.Stage(table)
    thin = db.Region(db.Box(*stage.well))
    wells = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in layout.layers("nwell") if r.net == "VPB"])
    assert wells.separation_check(thin, nm(table.rule("nwell.8"))).is_empty()
    hvi = db.Region([db.Box(*box) for box in layout.hints["HVI"]])
    assert (hvi & thin).is_empty()
    devices = db.Region([db.Box(*stage.ndiff), db.Box(*stage.pdiff), db.Box(*stage.tap)])
    assert (hvi & devices).is_empty()


def test_left_neighbour_well_keeps_nwell8_from_the_thin_well(table):
    stage = shifter.Stage(table)
    overhang = nm(table.wells.nwell_overhang)
    neighbour = db.Region(db.Box(-1000, nm(table.wells.nwell_edge), overhang, nm(table.template.row_height)))
    assert neighbour.separation_check(db.Region(db.Box(*stage.well)), nm(table.rule("nwell.8"))).is_empty()


def test_strap_spans_the_cell_on_its_track(table):
    layout = shifter.frame(table, NAME, 22)
    strap = [pin for pin in layout.pins if pin.name == "LVPWR"]
    y = nm(table.tracks_met1.offset) + table.shifter.strap_track * nm(table.tracks_met1.pitch)
    assert len(strap) == 1 and strap[0].rect[0] == 0 and strap[0].rect[2] == layout.width
    assert (strap[0].rect[1] + strap[0].rect[3]) // 2 == y


def test_implant_pockets_meet_the_bands_without_a_gap(table):
    layout = shifter.frame(table, NAME, 22)
    nsdm = db.Region([db.Box(*box) for box in layout.hints["NSDM"]]).merged()
    psdm = db.Region([db.Box(*box) for box in layout.hints["PSDM"]]).merged()
    assert nsdm.space_check(nm(table.rule("nsdm.1"))).is_empty()
    assert psdm.space_check(nm(table.rule("psdm.1"))).is_empty()
    stage = shifter.Stage(table)
    assert (nsdm & db.Region(db.Box(*stage.pdiff))).is_empty()
    assert (psdm & db.Region(db.Box(*stage.tap))).is_empty()


# Faults

@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda path: path.stem)
def test_every_fault_patch_applies_and_says_it_is_a_deliberate_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_upper_row_whose_crossing_gate_cannot_lie_left_of_the_lower_strips_is_refused(table):
    ports, devices = parse_cdl(CDL, NAME)
    lower_devices, upper_devices = shifter.rows_of(table, devices, ports)
    lower = shifter.variants(table, NAME, ports, lower_devices, outputs=["Q", "QN"])[0]
    upper = shifter.variants(table, NAME, ports, upper_devices, outputs=["X"])[0]
    shifter.combine(table, NAME, ports, lower, upper, ["X"])
    far = nm(table.template.site_width) * 20
    moved = replace(upper, gates=[replace(gate, x=gate.x + far) for gate in upper.gates])
    with pytest.raises(PlaceError, match="cannot lie left of the lower strips"):
        shifter.combine(table, NAME, ports, lower, moved, ["X"])
