"""gmin study tests"""

import math

import pytest

from edtrak import gmin
from edtrak.gmin import Change, StudyError


def result(delay=1.0, slew=0.5, energy=0.02, capacitance=(0.004, 0.005)):
    rows = {"delay": [[delay, 2.0], [3.0, 4.0]], "slew": [[slew, 0.6], [0.7, 0.8]],
            "energy": [[energy, 0.03], [0.04, 0.05]]}
    fall = {kind: [row[:] for row in table] for kind, table in rows.items()}
    return {"tables": {(0, "rise"): rows, (0, "fall"): fall}, "capacitance": {"A": capacitance},
            "leakage": {(("A", 0),): 0.01}}


def changes():
    return {kind: Change(kind) for kind in gmin.UNITS}


# Greatest change
@pytest.mark.parametrize("pairs", [[(1.0, 1.001), (2.0, 2.01)], [(2.0, 2.01), (1.0, 1.001)]])
def test_greatest_change_in_both_orders(pairs):
    change = Change("delay")
    for first, second in pairs:
        change.take(first, second, f"at {first}")
    assert change.greatest == pytest.approx(0.01)
    assert change.share == pytest.approx(0.01 / 2.01)
    assert change.where == "at 2.0" and change.count == 2


def test_change_is_taken_by_magnitude_either_way():
    change = Change("energy")
    change.take(-0.004, 0.004, "sign")
    change.take(0.01, 0.005, "fall")
    assert change.where == "sign" and change.greatest == pytest.approx(0.008)


def test_compare_finds_the_moved_value():
    found = changes()
    gmin.compare("edtrak__inv_1", result(), result(delay=1.003, capacitance=(0.004, 0.0051)), found)
    assert found["delay"].greatest == pytest.approx(0.003)
    assert found["delay"].where == "edtrak__inv_1 arc 0 fall, slew 0, load 0"
    assert found["slew"].greatest == 0 and found["slew"].where == ""
    assert found["capacitance"].where == "edtrak__inv_1 pin A fall"


def test_equal_runs_show_no_change():
    found = changes()
    gmin.compare("edtrak__inv_1", result(), result(), found)
    assert all(change.greatest == 0 for change in found.values())
    assert found["delay"].count == 8


def test_runs_with_other_arcs_or_sizes_fail():
    other = result()
    del other["tables"][(0, "fall")]
    with pytest.raises(StudyError, match="different arcs"):
        gmin.compare("edtrak__inv_1", result(), other, changes())
    short = result()
    short["tables"][(0, "rise")]["slew"] = [[0.5, 0.6]]
    with pytest.raises(StudyError, match="differ in size"):
        gmin.compare("edtrak__inv_1", result(), short, changes())
    pins = result()
    pins["capacitance"] = {"B": (0.004, 0.005)}
    with pytest.raises(StudyError, match="different pins"):
        gmin.compare("edtrak__inv_1", result(), pins, changes())


# Logs
def test_convergence_messages_are_counted(tmp_path):
    (tmp_path / "cell.log").write_text("Circuit: x\nWarning: Dynamic gmin stepping failed\n")
    (tmp_path / "cell.leak.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09\nleak 0 1e-12\n")
    assert len(gmin.convergence(tmp_path)) == 2


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(StudyError, match="no ngspice log"):
        gmin.convergence(tmp_path)


def test_run_without_netlist_fails(tmp_path):
    corner = gmin.characterise.Corner("tt_025C_3v30", "tt", 25, 3.3)
    found, lines, error, _ = gmin.job("edtrak__inv_1", tmp_path / "none.spice", corner, tmp_path / "run",
                                      gmin.ROOT / "views", None)
    assert found is None and lines == [] and "no extracted netlist" in error


# Report
def test_report_lists_changes_and_failures():
    found = changes()
    gmin.compare("edtrak__a21oi_1", result(), result(delay=1.5), found)
    rows = [("tt_025C_3v30", found, {"default": 0, "1e-15": 2})]
    text = gmin.report_text(rows, {"edtrak__a21oi_1": found},
                            ["edtrak__a21oi_1 at tt_025C_3v30, 1e-15 gmin: singular matrix"],
                            "python3 -m edtrak.gmin", "ngspice-45")
    assert "| tt_025C_3v30 | 500 ps (33.33%) | 0 ps (0.00%) |" in text
    assert "| edtrak__a21oi_1 | 500 ps (33.33%) | 0 ps (0.00%) |" in text
    assert "0 and 2 |" in text
    assert "## Failures" in text and "singular matrix" in text
    assert not math.isnan(found["delay"].share)
