"""Figures of a routed block, from the flow's outputs"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("block_figures", ROOT / "tools" / "block_figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

DEF = """UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 edtrak_hv 4800 4440 N DO 56 BY 1 STEP 480 0 ;
ROW ROW_1 edtrak_hv 4800 8880 FS DO 56 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - a edtrak__nand2_1 + PLACED ( 4800 4440 ) N ;
    - b edtrak__nand2_1 + PLACED ( 7200 4440 ) N ;
    - c edtrak__tap_1 + FIXED ( 4800 8880 ) FS ;
END COMPONENTS
"""


def route_log(*iterations):
    """A detailed-route log with one violation count and wire length a pair."""
    lines = []
    for violations, length in iterations:
        lines += [f"[INFO DRT-0199]   Number of violations = {violations}.",
                  f"Total wire length = {length} um.", f"Total wire length on LAYER met1 = {length} um."]
    return "\n".join(lines) + "\n"


def test_components_and_core_of_a_small_def():
    assert figures.components(DEF) == {"edtrak__nand2_1": 2, "edtrak__tap_1": 1}
    width, height, rows = figures.core(DEF)
    assert (width, height, rows) == (pytest.approx(26.88), pytest.approx(8.88), 2)


def test_component_count_that_disagrees_fails():
    with pytest.raises(figures.FigureError, match="says 4 and lists 3"):
        figures.components(DEF.replace("COMPONENTS 3", "COMPONENTS 4"))


def test_one_row_fails():
    with pytest.raises(figures.FigureError, match="one row only"):
        figures.core(DEF.replace("ROW ROW_1", "NOROW"))


@pytest.mark.parametrize("iterations, violations, length", [
    (((15, 1092), (0, 1118)), 0, 1118),
    (((0, 1118), (3, 1092)), 3, 1092),
])
def test_route_figures_are_the_last_iteration(iterations, violations, length):
    text = route_log(*iterations)
    assert figures.route_violations(text) == violations
    assert figures.wirelength(text) == (length, {"met1": length})


def test_route_log_without_counts_fails():
    with pytest.raises(figures.FigureError, match="no violation count"):
        figures.route_violations("Total wire length = 10 um.\n")
    with pytest.raises(figures.FigureError, match="no wire length"):
        figures.wirelength("[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("line, slack", [("worst slack max 15.08", 15.08), ("worst slack max -0.31", -0.31)])
def test_worst_slack_is_read_with_its_sign(line, slack):
    assert figures.worst_slack(f"finish report_worst_slack\n---\n{line}\n") == pytest.approx(slack)


@pytest.mark.parametrize("text", ["tns max 0.00\n", "worst slack max 1.0\nworst slack max 2.0\n",
                                  "worst slack max twelve\n"])
def test_worst_slack_missing_or_repeated_fails(text):
    with pytest.raises(figures.FigureError, match="worst slack lines, not one"):
        figures.worst_slack(text)


def test_area_line_missing_fails():
    assert figures.area_line("Design area 183 um^2 26% utilization.\n") == (183.0, 26.0)
    with pytest.raises(figures.FigureError, match="no design area line"):
        figures.area_line("Design area unknown\n")


def test_missing_outputs_fail(tmp_path, capsys):
    assert figures.main(["arb2", "--results", str(tmp_path), "--logs", str(tmp_path), "--reports", str(tmp_path)]) == 1
    assert "6_final.def" in capsys.readouterr().err
