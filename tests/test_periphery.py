"""Periphery deck tests"""

import klayout.db as db
import pytest

from edtrak import periphery

DIFF, TAP, NSDM, PSDM, HVI, HVNTM = (65, 20), (65, 44), (93, 44), (94, 20), (75, 20), (125, 20)


def layout(tmp_path, shapes, name="case"):
    """A GDS of boxes given in nm as {layer: [(x0, y0, x1, y1)]}."""
    target = db.Layout()
    target.dbu = 0.001
    cell = target.create_cell(name)
    for (layer, datatype), boxes in shapes.items():
        index = target.layer(layer, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    path = tmp_path / f"{name}.gds"
    target.write(str(path))
    return path


def p_tap_with_hvntm(gap):
    """A p tap in PSDM with HVNTM to its left, gap nm away (negative overlaps)."""
    return {TAP: [(1000, 1000, 1600, 1400)], PSDM: [(875, 875, 1725, 1525)],
            HVI: [(-2000, -2000, 4000, 4000)], HVNTM: [(-1000, 0, 1000 - gap, 3000)]}


@pytest.mark.parametrize("gap, errors", [(180, 1), (185, 0), (-50, 1)])
def test_hvntm_to_p_tap(tmp_path, gap, errors):
    found = periphery.check(layout(tmp_path, p_tap_with_hvntm(gap)), "case", tmp_path / "out")
    assert len(found["hvntm.6a"]) == errors
    assert sum(map(len, found.values())) == errors


@pytest.mark.parametrize("margin, errors", [(180, 1), (185, 0)])
def test_hvntm_enclosure_of_n_diffusion(tmp_path, margin, errors):
    shapes = {DIFF: [(1000, 1000, 2000, 1500)], NSDM: [(800, 800, 2200, 1700)], HVI: [(0, 0, 3000, 3000)],
              HVNTM: [(1000 - margin, 1000 - 185, 2185, 1685)]}
    found = periphery.check(layout(tmp_path, shapes), "case", tmp_path / "out")
    assert len(found["hvntm.3"]) == errors


@pytest.mark.parametrize("margin, errors", [(120, 1), (125, 0)])
def test_psdm_enclosure_of_p_tap(tmp_path, margin, errors):
    shapes = {TAP: [(1000, 1000, 1600, 1400)], PSDM: [(1000 - margin, 875, 1725, 1525)]}
    found = periphery.check(layout(tmp_path, shapes), "case", tmp_path / "out")
    assert len(found["psd.5a"]) == errors


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(periphery.PeripheryError, match="no GDS"):
        periphery.check(tmp_path / "absent.gds", "case", tmp_path / "out")


def test_garbled_gds_is_an_error(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(periphery.PeripheryError, match="deck failed"):
        periphery.check(path, "case", tmp_path / "out")


def test_report_without_a_rule_is_an_error(tmp_path):
    report = tmp_path / "case.lyrdb"
    report.write_text("<report-database><categories><category><name>hvntm.3</name></category></categories>"
                      "<items/></report-database>")
    with pytest.raises(periphery.PeripheryError, match="lacks the rules"):
        periphery.read_report(report)


def test_garbled_report_is_an_error(tmp_path):
    report = tmp_path / "case.lyrdb"
    report.write_text("<report-database><categories>")
    with pytest.raises(periphery.PeripheryError, match="cannot read"):
        periphery.read_report(report)


def test_cell_outside_the_drive_table_is_refused(tmp_path):
    with pytest.raises(periphery.PeripheryError, match="edtrak__nokit_1"):
        periphery.run(out=tmp_path, folder=tmp_path / "out", names=["edtrak__inv_1", "edtrak__nokit_1"])
