"""Contact resistance study tests"""

import shutil
from pathlib import Path

import pytest

from edtrak import contacts
from edtrak.contacts import ContactError

ROOT = Path(__file__).resolve().parent.parent
REPORT = """| cell | net | strip | x (um) | licons | most |
|---|---|---|---|---|---|
| edtrak__inv_1 | VGND | n | 0.30 | 2 | 2 |
| edtrak__inv_1 | VPWR | p | 0.30 | 4 | 4 |
| edtrak__inv_1 | Y | n | 1.14 | 1 | 1 |
| edtrak__inv_1 | Y | p | 1.14 | 3 | 3 |
| edtrak__inv_4 | Y | p | 0.30 | 4 | 5 |
| edtrak__inv_4 | Y | p | 1.98 | 4 | 5 |
"""


def test_contact_resistance_from_the_kit():
    assert contacts.contact_resistance(contacts.kit_path("magic", "sky130A.tech")) == 585
    assert contacts.contact_resistance(contacts.kit_path("magic", "sky130A.tech"), "mvndc") == 185


def test_unknown_contact_layer_is_an_error(tmp_path):
    tech = tmp_path / "nokit.tech"
    tech.write_text("resist\n contact mcon 9300\nend\n")
    with pytest.raises(ContactError, match="no contact resistance for mvpdc"):
        contacts.contact_resistance(tech)
    with pytest.raises(ContactError, match="cannot read"):
        contacts.contact_resistance(tmp_path / "absent.tech")


def test_licons_add_up_over_the_fingers(tmp_path):
    report = tmp_path / "router.md"
    report.write_text(REPORT)
    assert contacts.licon_counts(report, "edtrak__inv_1") == {"VPWR": 4, "Y": 3}
    assert contacts.licon_counts(report, "edtrak__inv_4") == {"Y": 8}
    with pytest.raises(ContactError, match="no p terminals"):
        contacts.licon_counts(report, "edtrak__a21oi_1")


def test_hand_loss():
    # One 585 ohm contact on each side of a 14 kohm device loses 7.7%
    assert contacts.hand_loss(14000, 585, 585) == pytest.approx(1170 / 15170)
    assert contacts.hand_loss(14000, 0, 0) == 0


@pytest.mark.parametrize("text, message", [
    ("on_current = 2.3e-04\non_current = 2.3e-04\n", "found 2"),
    ("nothing here\n", "found 0"),
    ("on_current = nan-ish\n", "not a number"),
    ("on_current = -2.3e-04\n", "does not flow into the output"),
])
def test_garbled_or_reversed_current_is_an_error(text, message):
    with pytest.raises(ContactError, match=message):
        contacts.read_current(text)


def test_current_is_read():
    assert contacts.read_current("x\non_current = 2.262e-04\n") == pytest.approx(2.262e-4)


@pytest.mark.parametrize("network, ends, ohms", [
    ([("P", "a", 100), ("a", "d", 200)], {"d"}, 300),
    ([("P", "d", 100), ("P", "d", 100)], {"d"}, 50),
    ([("P", "a", 100), ("a", "d1", 200), ("a", "d2", 600)], {"d1", "d2"}, 250),
    ([("P", "a", 100), ("a", "d1", 600), ("a", "d2", 200)], {"d1", "d2"}, 250),
    ([("P", "a", 100), ("a", "d", 200), ("Q", "q", 5)], {"d", "q"}, 300),
])
def test_path_resistance(network, ends, ohms):
    assert contacts.path_resistance(network, "P", ends) == pytest.approx(ohms)


def test_path_with_no_way_to_the_device_is_an_error():
    with pytest.raises(ContactError, match="no resistor path"):
        contacts.path_resistance([("P", "a", 100)], "P", {"d"})


def test_extracted_loss_against_lumped_paths(tmp_path, inverter_netlist):
    # A second simulation, the schematic with the extracted source and drain paths lumped, must agree within 10%
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    row = contacts.study("edtrak__inv_1", ROOT / "views" / "cdl" / "edtrak__inv_1.cdl",
                         inverter_netlist, ROOT / "reports" / "router.md", 3.3,
                         tmp_path / "work")
    print(row)
    assert row["ideal"] > row["drawn"] > 0
    assert row["lumped"] == pytest.approx(row["loss"], rel=0.1)
    assert row["hand"] < row["loss"]
