"""Placement and finger split tests"""

import pytest

from edtrak import drives, place, rules
from edtrak.place import PlaceError

RULES = rules.load()
INVERTER = """** test
.subckt inv A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wn} nf=1 m={m}
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wp} nf=1 m={m}
.ends
"""


def netlist(tmp_path, text):
    path = tmp_path / "cell.cdl"
    path.write_text(text)
    return path


def test_unit_inverter_takes_three_sites(tmp_path):
    ports, devices = place.parse_cdl(netlist(tmp_path, INVERTER.format(wn=0.75, wp=1.5, m=1)), "inv")
    first = place.variants(RULES, "inv", ports, devices)[0]
    assert first.sites == 3
    n, p = first.diffusions
    assert (n.y0, n.y1, p.y0, p.y1) == (240, 990, 2705, 4205)
    assert [net for _, net in n.columns] == ["VGND", "Y"]
    assert [gate.x for gate in first.gates] == [720]


def test_three_fingers_take_seven_sites(tmp_path):
    ports, devices = place.parse_cdl(netlist(tmp_path, INVERTER.format(wn=1.0, wp=2.0, m=3)), "inv")
    first = place.variants(RULES, "inv", ports, devices)[0]
    assert first.sites == 7
    assert [net for _, net in first.diffusions[0].columns] == ["VGND", "Y", "VGND", "Y"]


def test_placement_is_the_same_twice(tmp_path):
    ports, devices = place.parse_cdl(netlist(tmp_path, INVERTER.format(wn=0.75, wp=1.5, m=1)), "inv")
    assert place.variants(RULES, "inv", ports, devices) == place.variants(RULES, "inv", ports, devices)


def test_garbled_device_line_is_an_error(tmp_path):
    text = INVERTER.format(wn=0.75, wp=1.5, m=1).replace("W=0.75", "W=")
    with pytest.raises(PlaceError, match="lacks W"):
        place.parse_cdl(netlist(tmp_path, text), "inv")


def test_missing_subcircuit_is_an_error(tmp_path):
    with pytest.raises(PlaceError, match="no .subckt"):
        place.parse_cdl(netlist(tmp_path, INVERTER.format(wn=0.75, wp=1.5, m=1)), "nand2")


def test_unit_fingers():
    assert drives.split(RULES, 0.75, 1.5) == drives.Fingers(1, 0.75, 1.5)
    assert drives.split(RULES, 3.0, 6.0) == drives.Fingers(3, 1.0, 2.0)


def test_finger_floor_raises_a_narrow_finger():
    # One n finger would do, but two p fingers force two n fingers of 0.375 um, under the models' smallest bin
    assert drives.split(RULES, 0.75, 4.0) == drives.Fingers(2, 0.42, 2.0)


def test_largest_finger_exactly_is_one_finger():
    assert drives.split(RULES, 1.0, 2.0).count == 1
    assert drives.split(RULES, 1.005, 2.0).count == 2


def test_width_that_is_not_positive_is_an_error():
    with pytest.raises(drives.DriveError):
        drives.split(RULES, 0.0, 1.5)
