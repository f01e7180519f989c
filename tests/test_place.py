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


A21OI = """** test
.subckt a21oi A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 Y A1 stack_n VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMNA2 stack_n A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMPA1 stack_p A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
XMPA2 stack_p A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
XMPB1 Y B1 stack_p VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
.ends
"""


def a21oi_drive(drive=1):
    return drives.Drive("edtrak__a21oi_1", "a21oi", drive, 0.75, 1.5)


def test_a21oi_at_the_unit_size():
    # Stacks at the largest finger (R7), one finger an input, B1's n device at the unit
    fingers = drives.inputs(RULES, a21oi_drive())
    assert fingers == {"A1": drives.Fingers(1, 1.0, 2.0), "A2": drives.Fingers(1, 1.0, 2.0),
                       "B1": drives.Fingers(1, 0.75, 2.0)}


def test_stack_widths_from_the_drive_table():
    drive = drives.Drive("edtrak__a21oi_1", "a21oi", 1, 0.75, 1.35, stack_wn=0.8, stack_wp=1.6)
    fingers = drives.inputs(RULES, drive)
    assert (fingers["A1"].wn, fingers["A1"].wp, fingers["B1"].wn, fingers["B1"].wp) == (0.8, 1.6, 0.75, 1.6)


def test_a21oi_takes_seven_sites_with_shared_gates(tmp_path):
    ports, devices = place.parse_cdl(netlist(tmp_path, A21OI), "a21oi")
    first = place.variants(RULES, "a21oi", ports, devices)[0]
    assert first.sites == 7
    assert [(gate.kind, gate.net) for gate in first.gates] == [("np", "A2"), ("np", "A1"), ("np", "B1")]

    # Put Y between A1 and B1 on the n strip; the n stack's inner node needs no contact
    n, p = first.diffusions
    assert [net for _, net in n.columns] == ["VGND", "Y", "VGND"]
    assert [net for _, net in p.columns] == ["stack_p", "VPWR", "stack_p", "Y"]


def test_output_on_shared_diffusion_comes_first(tmp_path):
    ports, devices = place.parse_cdl(netlist(tmp_path, A21OI), "a21oi")
    found = place.variants(RULES, "a21oi", ports, devices)

    # Y on two n ends and one p end: 2 x 0.315 um x 1.0 um plus 0.315 um x 2.0 um
    assert place.output_area(found[0]) == pytest.approx(0.34 * 1.0 + 0.315 * 2.0)
    assert place.output_area(found[1]) == pytest.approx(2 * 0.315 * 1.0 + 0.315 * 2.0)


def test_output_area_counts_both_widths_of_a_step(tmp_path):
    first = two_widths(tmp_path, RULES)[0]
    n, _ = first.diffusions

    # Step poly.7 past A1's gate edge at 1.81 um: 0.25 um at 1.0 um, then 0.09 um at 0.75 um
    assert n.segments == ((155, 240, 2060, 1240), (2060, 240, 2965, 990))
    assert place.output_area(first) == pytest.approx(0.25 * 1.0 + 0.09 * 0.75 + 0.315 * 2.0)


def test_stack_is_not_folded_at_drive_one():
    # At the kit unit the n stack would be 1.5 um, more than one finger; it is drawn at 1.0 um unfolded
    assert drives.inputs(RULES, a21oi_drive())["A1"].count == 1


def test_stack_at_drive_two_is_two_copies_of_drive_one():
    one, two = drives.inputs(RULES, a21oi_drive()), drives.inputs(RULES, a21oi_drive(2))
    for pin in ("A1", "A2", "B1"):
        assert (two[pin].count, two[pin].copies) == (2, 2)
        assert (two[pin].wn, two[pin].wp) == (one[pin].wn, one[pin].wp)


def test_stack_copy_that_would_fold_is_refused():
    # A 2.5 um p unit is past the largest p finger, so each copy's p devices would fold
    with pytest.raises(drives.DriveError, match="more than one finger"):
        drives.inputs(RULES, drives.Drive("edtrak__nand2_2", "nand2", 2, 0.75, 2.5))


def test_buffer_stages_keep_their_widths():
    drive = drives.Drive("edtrak__buf_4", "buf", 4, 0.75, 1.35, first=1.0)
    fingers = drives.inputs(RULES, drive)
    assert fingers["A"] == drives.Fingers(1, 0.75, 1.35)
    assert fingers["mid"] == drives.Fingers(3, 1.0, 1.8)


def test_buffer_without_a_first_stage_is_refused():
    with pytest.raises(drives.DriveError, match="first-stage drive"):
        drives.inputs(RULES, drives.Drive("edtrak__buf_2", "buf", 2, 0.75, 1.35))


SERIES = """** test
.subckt and A B VGND VNB VPB VPWR Y
XMN1 Y A mid VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMN2 mid B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wn} nf=1 m=1
XMP1 Y A high VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
XMP2 high B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
.ends
"""


def test_series_pitch_where_no_strip_has_a_contact(tmp_path):
    # Two n devices in series under two p devices in series: the inner boundary needs no contact on either strip
    ports, devices = place.parse_cdl(netlist(tmp_path, SERIES.format(wn=1.0)), "and")
    first = place.variants(RULES, "and", ports, devices)[0]
    assert [gate.x for gate in first.gates] == [720, 1440]
    assert [x for x, _ in first.diffusions[0].columns] == [300, 1860]


def test_strip_that_needs_a_break_is_refused(tmp_path):
    text = """** test
.subckt two A B VGND VNB VPB VPWR Y Z
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMN2 Z B other VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
XMP2 Z B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
.ends
"""
    ports, devices = place.parse_cdl(netlist(tmp_path, text), "two")
    with pytest.raises(PlaceError, match="diffusion break"):
        place.variants(RULES, "two", ports, devices)


def two_widths(tmp_path, rule_table):
    text = A21OI.replace("W=1.0 nf=1 m=1\nXMPA1", "W=0.75 nf=1 m=1\nXMPA1")
    ports, devices = place.parse_cdl(netlist(tmp_path, text), "a21oi")
    return place.variants(rule_table, "a21oi", ports, devices)


def spaced(tmp_path, value):
    text = rules.TABLE.read_text()
    path = tmp_path / "rules.toml"
    path.write_text(text.replace('[rules."poly.4"]\nvalue = 0.075', f'[rules."poly.4"]\nvalue = {value}'))
    return rules.load(path)


def test_width_step_keeps_poly_four_from_the_narrower_gate(tmp_path):
    # The step sits 0.09 um from B1's poly, so poly.4 of 0.09 um passes and 0.095 um fails
    assert two_widths(tmp_path, spaced(tmp_path, 0.09))[0].sites == 7
    with pytest.raises(PlaceError, match="under poly.4"):
        two_widths(tmp_path, spaced(tmp_path, 0.095))


def test_width_step_takes_the_contacted_pitch(tmp_path):
    # The n stack's inner node needs no contact, but a step there must have the contacted gap
    ports, devices = place.parse_cdl(netlist(tmp_path, SERIES.format(wn=0.75)), "and")
    first = place.variants(RULES, "and", ports, devices)[0]
    assert [gate.x for gate in first.gates] == [720, 1560]
