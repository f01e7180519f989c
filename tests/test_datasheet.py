"""Datasheet tests"""

from pathlib import Path

import pytest

from edtrak import characterise as characteriser
from edtrak import datasheet, energy
from edtrak.characterise import Corner

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt_025C_3v30", "tt", 25, 3.3)


def synthetic_library(folder, leakage=(0.02, 0.01)):
    """A Liberty file for inv_1 whose rise and fall tables differ at every point."""
    cell = characteriser.cells_of(["edtrak__inv_1"])[0]
    arcs = characteriser.arcs_of(cell)
    tables = {}
    for edge, offset in (("rise", 1.0), ("fall", 2.0)):
        rows = [[offset + 0.1 * k + 0.001 * j for j in range(7)] for k in range(7)]
        tables[(0, edge)] = {"delay": rows, "slew": [[value / 2 for value in row] for row in rows], "energy": rows}
    result = {"arcs": arcs, "tables": tables, "capacitance": {"A": (0.004, 0.006)},
              "leakage": {(("A", 0),): leakage[0], (("A", 1),): leakage[1]}}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "edtrak__tt_025C_3v30.lib").write_text(characteriser.liberty(TT, [cell], {cell.name: result}))
    return tables


def no_energy(monkeypatch):
    monkeypatch.setattr(datasheet, "energy_rows", lambda name, function, netlist, work: [])


def test_datasheet_gives_the_stated_table_point(tmp_path, monkeypatch):
    tables = synthetic_library(tmp_path / "lib")
    no_energy(monkeypatch)
    monkeypatch.setattr(datasheet, "picture", lambda gds, name, png: Path(png).write_bytes(b""))
    path = datasheet.write("edtrak__inv_1", tmp_path / "lib", ROOT / "views" / "lef", tmp_path, tmp_path / "out")
    text = path.read_text()

    # Slew index 3 is 0.4 ns and load index 2 is 7 fF; rise is 1.302 ns, fall 2.302 ns, slews half of them
    assert "at 0.4 ns input slew and 7 fF load" in text
    assert "| tt_025C_3v30 | A to Y | 1302.0 | 2302.0 | 651.0 | 1151.0 |" in text
    assert tables[(0, "rise")]["delay"][3][2] == pytest.approx(1.302)
    assert "| tt_025C_3v30 | A | 5.00 |" in text
    assert "| tt_025C_3v30 | 15 |" in text


def test_leakage_far_below_a_nanowatt_is_read(tmp_path, monkeypatch):
    # Leakage at gmin 1e-15 reaches the Liberty file as 1.1838e-05 and 3.184e-08 nW
    synthetic_library(tmp_path / "lib", (1.1838e-05, 3.184e-08))
    assert "cell_leakage_power : 5.9349e-06;" in (tmp_path / "lib" / "edtrak__tt_025C_3v30.lib").read_text()
    no_energy(monkeypatch)
    monkeypatch.setattr(datasheet, "picture", lambda gds, name, png: Path(png).write_bytes(b""))
    path = datasheet.write("edtrak__inv_1", tmp_path / "lib", ROOT / "views" / "lef", tmp_path, tmp_path / "out")
    assert "| corner | leakage (pW) |" in path.read_text()
    assert "| tt_025C_3v30 | 0.005935 |" in path.read_text()


def test_logic_cell_without_liberty_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "picture", lambda gds, name, png: Path(png).write_bytes(b""))
    (tmp_path / "lib").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="no Liberty file"):
        datasheet.write("edtrak__inv_1", tmp_path / "lib", ROOT / "views" / "lef", tmp_path, tmp_path / "out")


def test_missing_gds_is_an_error(tmp_path, monkeypatch):
    synthetic_library(tmp_path / "lib")
    no_energy(monkeypatch)
    with pytest.raises(datasheet.DatasheetError, match="no GDS"):
        datasheet.write("edtrak__inv_1", tmp_path / "lib", ROOT / "views" / "lef", tmp_path, tmp_path / "out")


def test_unclosed_liberty_group_is_an_error():
    with pytest.raises(datasheet.DatasheetError, match="not closed"):
        datasheet.block("cell (edtrak__inv_1) { area : 1;", "cell", "edtrak__inv_1")


def measured(netlist, cell, function, supply, load_ff=None, folder=None):
    arc = energy.Arc("A", (), "Y", True)
    return [energy.Figure(cell, arc, supply, 10.0, 30.0 * supply, 100.0 / supply, 200.0 / supply)]


def test_energy_column_at_both_supplies(tmp_path, monkeypatch):
    synthetic_library(tmp_path / "lib")
    monkeypatch.setattr(datasheet.energy, "measure", measured)
    monkeypatch.setattr(datasheet, "picture", lambda gds, name, png: Path(png).write_bytes(b""))
    path = datasheet.write("edtrak__inv_1", tmp_path / "lib", ROOT / "views" / "lef", tmp_path, tmp_path / "out",
                           extracted=tmp_path, work=tmp_path / "work")

    # Rise 100 / V and fall 200 / V average to 150 / V ps; the energy is 30 V fJ
    assert "| A | 10 | 45.5 | 99.00 | 30.0 | 150.00 |" in path.read_text()


def test_failed_energy_run_fails_the_datasheet(tmp_path, monkeypatch):
    synthetic_library(tmp_path / "lib")
    monkeypatch.setattr(datasheet, "picture", lambda gds, name, png: Path(png).write_bytes(b""))
    with pytest.raises(datasheet.DatasheetError, match="netlist"):
        datasheet.write("edtrak__inv_1", tmp_path / "lib", ROOT / "views" / "lef", tmp_path, tmp_path / "out",
                        extracted=tmp_path / "missing", work=tmp_path / "work")
