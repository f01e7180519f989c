"""Block runner, cell lists and the small block through the platform"""

import bisect
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from edtrak import block, crosscheck, platform
from test_platform import make_variables

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
LIB = VIEWS / "lib" / "edtrak__tt_025C_3v30.lib"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
FLOW_CELLS = block.flow_cells()
LIBRARY = block.liberty_cells(LIB)

GOOD = """# cells of a test block
lib = views/lib/edtrak__tt_025C_3v30.lib

cells = edtrak__nand2_1 edtrak__a21oi_1 edtrak__tap_1
required = edtrak__nand2_1
"""


def cells_file(tmp_path, text):
    path = tmp_path / "cells"
    path.write_text(text)
    return path


def signoff_cells(name):
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as stream:
        return tomllib.load(stream)["library"]["cells"]


# Cells file
def test_cells_file_gives_both_lists(tmp_path):
    found = block.read_cells(cells_file(tmp_path, GOOD))
    print(found)
    assert found.lib == "views/lib/edtrak__tt_025C_3v30.lib"
    assert found.cells == ["edtrak__nand2_1", "edtrak__a21oi_1", "edtrak__tap_1"]
    assert found.required == ["edtrak__nand2_1"]


def test_cells_file_without_required_requires_nothing(tmp_path):
    found = block.read_cells(cells_file(tmp_path, GOOD.replace("required = edtrak__nand2_1\n", "")))
    assert found.required == []


def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no .*nothing"):
        block.read_cells(tmp_path / "nothing")


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("cells = ", "cells "), "expected KEY = VALUE"),
    (GOOD.replace("required", "needed"), "unknown key 'needed'"),
    (GOOD + "cells = edtrak__inv_1\n", "cells is given twice"),
    (GOOD.replace("lib = views/lib/edtrak__tt_025C_3v30.lib\n", ""), "lib must name one Liberty file"),
    (GOOD.replace(".lib\n", ".lib other.lib\n"), "lib must name one Liberty file"),
    (GOOD.replace("cells = edtrak__nand2_1 edtrak__a21oi_1 edtrak__tap_1", "cells ="), "cells lists no cell"),
    (GOOD.replace("edtrak__a21oi_1", "edtrak__a21oi_1,"), "'edtrak__a21oi_1,' is not a cell name"),
    (GOOD.replace("edtrak__tap_1", "edtrak__tap_1 edtrak__a21oi_1"), "cells lists edtrak__a21oi_1 twice"),
    (GOOD.replace("required = edtrak__nand2_1", "required = edtrak__inv_1"), "required names edtrak__inv_1"),
])
def test_garbled_cells_file_fails(tmp_path, text, message):
    with pytest.raises(block.BlockError, match=message):
        block.read_cells(cells_file(tmp_path, text))


# Cells that a design may use against cells that a block must contain
def test_plan_keeps_the_flow_off_unlisted_cells(tmp_path):
    text = GOOD.replace("edtrak__tap_1", " ".join(FLOW_CELLS))
    found = block.plan(block.read_cells(cells_file(tmp_path, text)), LIBRARY, FLOW_CELLS)
    print(found)
    assert found.synth_cells == ["edtrak__nand2_1", "edtrak__a21oi_1"]
    assert set(found.dont_use) == set(LIBRARY) - {"edtrak__nand2_1", "edtrak__a21oi_1"}
    assert found.synth_required == ["edtrak__nand2_1"]


def test_plan_leaves_tap_and_fill_to_the_flow(tmp_path):
    text = GOOD.replace("edtrak__tap_1", " ".join(FLOW_CELLS)).replace(
        "required = edtrak__nand2_1", "required = edtrak__nand2_1 edtrak__tap_1 edtrak__fill_8")
    found = block.plan(block.read_cells(cells_file(tmp_path, text)), LIBRARY, FLOW_CELLS)
    assert found.synth_required == ["edtrak__nand2_1"]


def test_plan_refuses_a_list_without_the_fill(tmp_path):
    with pytest.raises(block.BlockError, match="the flow places edtrak__fill_1"):
        block.plan(block.read_cells(cells_file(tmp_path, GOOD)), LIBRARY, FLOW_CELLS)


def test_plan_refuses_a_cell_of_no_view(tmp_path):
    text = GOOD.replace("edtrak__tap_1", " ".join(FLOW_CELLS + ["edtrak__nand2_3"]))
    with pytest.raises(block.BlockError, match="edtrak__nand2_3 is neither in the Liberty file"):
        block.plan(block.read_cells(cells_file(tmp_path, text)), LIBRARY, FLOW_CELLS)


def test_liberty_without_cells_fails(tmp_path):
    (tmp_path / "empty.lib").write_text("library (empty) {\n}\n")
    with pytest.raises(block.BlockError, match="holds no cell"):
        block.liberty_cells(tmp_path / "empty.lib")


@pytest.mark.parametrize("name, configuration", [("alu4", "edtrak"), ("cmp3", "central")])
def test_signoff_blocks_require_every_row_cell(name, configuration):
    found = block.read_cells(ROOT / "blocks" / name / "cells")
    print(name, found.required)
    assert sorted(found.required) == sorted(signoff_cells(configuration))


def test_small_block_requires_nothing():
    found = block.read_cells(ROOT / "blocks" / "arb2" / "cells")
    assert found.required == []
    assert not any(cell.startswith("edtrak__inv_") for cell in found.cells)


# Synthesis settings of the platform
def test_platform_buffer_and_driver_are_a_buffer_of_the_library():
    config = make_variables(ROOT / "platform" / "edtrak" / "config.mk")
    cell, source, sink = config["MIN_BUF_CELL_AND_PORTS"].split()
    print(config["MIN_BUF_CELL_AND_PORTS"], config["ABC_DRIVER_CELL"], config["ABC_LOAD_IN_FF"])
    library = crosscheck.parse_liberty(LIB.read_text())
    for name in (cell, config["ABC_DRIVER_CELL"]):
        output = crosscheck.cell_group(library, name).children("pin", sink)[0]
        assert output.attributes["function"] == source
    assert 0 < float(config["ABC_LOAD_IN_FF"]) < 100


def test_central_block_names_no_missing_driver():
    config = make_variables(ROOT / "blocks" / "cmp3" / "config.mk")
    assert config["SYNTH_INSBUF"] == "0"
    assert config["ABC_DRIVER_CELL"] in signoff_cells("central")


# Flow logs
def flow_log(folder, step, *times):
    lines = [f"Elapsed time: {time}[h:]min:sec. CPU time: user 1.00 sys 0.10 (99%). Peak memory: 1000KB." for time in times]
    (folder / f"{step}.log").write_text("\n".join(["OpenROAD"] + lines + ["done"]) + "\n")


def test_stage_times_sum_the_steps_of_each_stage(tmp_path):
    flow_log(tmp_path, "2_1_floorplan", "0:04.50")
    flow_log(tmp_path, "2_4_floorplan_pdn", "1:02.25")
    flow_log(tmp_path, "3_3_place_gp", "1:00:01.00")
    (tmp_path / "3_4_place_resized.tmp.log").write_text("running\n")
    times, steps = block.stage_times(tmp_path)
    print(times, steps)
    assert times == {"floorplan": pytest.approx(66.75), "place": pytest.approx(3601.0)}
    assert steps["floorplan"] == ["2_1_floorplan", "2_4_floorplan_pdn"]


def test_log_without_elapsed_time_fails(tmp_path):
    flow_log(tmp_path, "2_1_floorplan")
    with pytest.raises(block.BlockError, match="0 Elapsed time lines"):
        block.stage_times(tmp_path)


def test_log_with_two_elapsed_times_fails(tmp_path):
    flow_log(tmp_path, "5_2_route", "0:01.00", "0:02.00")
    with pytest.raises(block.BlockError, match="2 Elapsed time lines"):
        block.stage_times(tmp_path)


def test_log_of_no_stage_fails(tmp_path):
    flow_log(tmp_path, "7_1_extra", "0:01.00")
    with pytest.raises(block.BlockError, match="belongs to no stage"):
        block.stage_times(tmp_path)


def test_empty_log_folder_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no flow logs"):
        block.stage_times(tmp_path)


def test_step_runs_count_every_start():
    lines = ["Running floorplan.tcl, stage 2_1_floorplan\n", "Running cts.tcl, stage 4_1_cts\n",
             "[INFO DPL-0303] Running algorithm for global swaps.\n", "Running floorplan.tcl, stage 2_1_floorplan\n"]
    assert block.step_runs(lines) == {"2_1_floorplan": 2, "4_1_cts": 1}


# Routed block
def test_placed_cells_count_every_master(tmp_path):
    path = tmp_path / "block.def"
    path.write_text("COMPONENTS 3 ;\n    - a edtrak__nand2_1 + PLACED ( 0 0 ) N ;\n"
                    "    - b edtrak__nand2_1 + PLACED ( 0 0 ) N ;\n    - c edtrak__tap_1 + FIXED ( 0 0 ) N ;\n"
                    "END COMPONENTS\n")
    assert block.placed_cells(path) == {"edtrak__nand2_1": 2, "edtrak__tap_1": 1}
    path.write_text(path.read_text().replace("COMPONENTS 3", "COMPONENTS 4"))
    with pytest.raises(block.BlockError, match="says 4 and lists 3"):
        block.placed_cells(path)


# Runs in a folder of the test's own
def small_run(tmp_path, through="floorplan", root=ROOT, name="arb2"):
    return block.Run(name, root, tmp_path / "build", VIEWS / "lef", tmp_path / "gds", LIB, through, FLOW_HOME, 1)


def test_runner_refuses_a_garbled_cells_file(tmp_path, capsys):
    design = tmp_path / "root" / "blocks" / "arb2"
    shutil.copytree(ROOT / "blocks" / "arb2", design)
    (design / "cells").write_text((design / "cells").read_text().replace("cells =", "cells"))
    with pytest.raises(block.BlockError, match="expected KEY = VALUE"):
        small_run(tmp_path, root=tmp_path / "root").run()
    assert not (tmp_path / "build").exists()


def test_runner_refuses_a_missing_block(capsys):
    assert block.main(["noblock", "--through", "synth"]) == 1
    assert "no " in capsys.readouterr().err


def synthesise(tmp_path, cells=None, required=None):
    run = small_run(tmp_path)
    run.prepare()
    if cells is not None:
        run.plan.synth_cells = cells
        run.plan.dont_use = [cell for cell in LIBRARY if cell not in cells]
    if required is not None:
        run.plan.synth_required = required
    run.clear()
    return run


def test_design_without_inverter_synthesises(tmp_path):
    run = synthesise(tmp_path)
    run.synthesise()
    stat = run.netlist.with_suffix(".stat").read_text()
    print(stat)
    netlist = run.netlist.read_text()
    assert "edtrak__nand2_1" in netlist and "edtrak__a21oi_1" in netlist
    assert "edtrak__inv_" not in netlist
    assert "is equal to the RTL" in (run.logs / "synthesis.log").read_text()


def test_synthesis_refuses_a_cell_off_the_list(tmp_path):
    run = synthesise(tmp_path, cells=["edtrak__a21oi_1", "edtrak__buf_2"])
    with pytest.raises(block.BlockError, match="step synthesis failed"):
        run.synthesise()
    assert "uses edtrak__nand2_1, which the block's cells file does not list" in (run.logs / "synthesis.log").read_text()


def test_synthesis_refuses_a_missing_required_cell(tmp_path):
    run = synthesise(tmp_path, required=["edtrak__nand2_1", "edtrak__inv_1"])
    with pytest.raises(block.BlockError, match="step synthesis failed"):
        run.synthesise()
    assert "holds no edtrak__inv_1, which the block's cells file requires" in (run.logs / "synthesis.log").read_text()


def test_small_block_runs_through_floorplan_once(tmp_path, capsys):
    run = small_run(tmp_path)
    run.run()
    printed = capsys.readouterr().out
    print(printed)
    assert (run.results / "2_floorplan.odb").is_file()
    assert "nothing is handed to signoff" in printed
    assert not (run.out / "edtrak_arb2.odb").exists()
    runs = block.step_runs((run.logs / "flow.log").read_text().splitlines())
    assert runs["2_1_floorplan"] == 1 and runs["2_4_floorplan_pdn"] == 1
    assert set(runs.values()) == {1}
    times, steps = block.stage_times(run.flow_logs)
    assert set(times) == {"synth", "floorplan"}


def test_flow_synthesis_maps_the_small_block(tmp_path):
    """The platform README's way, with the flow's own synthesis."""
    lef = tmp_path / "edtrak.lef"
    platform.merge_lef([VIEWS / "lef" / "edtrak_hv.lef"] + sorted((VIEWS / "lef").glob("edtrak__*.lef")), lef)
    result = subprocess.run(["make", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"),
                             f"DESIGN_CONFIG={ROOT / 'blocks' / 'arb2' / 'config.mk'}", f"WORK_HOME={tmp_path / 'work'}",
                             f"FLOW_HOME={FLOW_HOME}", "NUM_CORES=1", f"EDTRAK_LIB={LIB}", f"EDTRAK_LEF={lef}", "synth"],
                            cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-3000:])
    assert result.returncode == 0
    stat = (tmp_path / "work" / "reports" / "edtrak" / "arb2" / "base" / "synth_stat.txt").read_text()
    print(stat)
    assert "edtrak__nand2_1" in stat and "edtrak__a21oi_1" in stat
    assert "edtrak__inv_" not in stat


# Worst path of the small block against the Liberty tables
def interpolate(slews, loads, rows, slew, load):
    """Bilinear interpolation of a Liberty table, as the timer does inside the grid."""
    def cell(axis, value):
        index = max(0, min(bisect.bisect_right(axis, value) - 1, len(axis) - 2))
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, across = cell(slews, slew)
    column, along = cell(loads, load)
    return ((1 - across) * (1 - along) * rows[row][column] + (1 - across) * along * rows[row][column + 1]
            + across * (1 - along) * rows[row + 1][column] + across * along * rows[row + 1][column + 1])


def arc_delay(library, name, related, output, edge, slew, load):
    """The greatest delay over the side states of one arc, as the timer takes for a max path."""
    pin = crosscheck.cell_group(library, name).children("pin", output)[0]
    delays = []
    for timing in pin.children("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        table = timing.children(edge)[0]
        delays.append(interpolate(crosscheck.numbers(table.complex["index_1"][0]),
                                  crosscheck.numbers(table.complex["index_2"][0]),
                                  [crosscheck.numbers(row) for row in table.complex["values"]], slew, load))
    assert delays, f"no {related} to {output} arc in {name}"
    return max(delays)


# Input slew (ns), load (pF) and delay (ns) of each arc of the arbiter's worst path (enable[1] rising to grant1).
# OpenSTA printed them with report_checks -digits 4 on 6_1_fill.odb of tools/block arb2 on the views of commit
# d12ee5e, with estimate_parasitics -global_routing as the flow's final report does.
WORST_PATH = [
    ("edtrak__buf_2", "A", "X", "cell_rise", 0.4002, 0.0080, 0.2311),
    ("edtrak__nand2_1", "B", "Y", "cell_fall", 0.0847, 0.0069, 0.1458),
    ("edtrak__a21oi_1", "B1", "Y", "cell_rise", 0.1342, 0.0082, 0.2738),
    ("edtrak__buf_2", "A", "X", "cell_rise", 0.2960, 0.0228, 0.2857),
]


def test_worst_path_delays_are_the_liberty_tables():
    library = crosscheck.parse_liberty(LIB.read_text())
    total_table, total_timer = 0.0, 0.0
    for name, related, output, edge, slew, load, timer in WORST_PATH:
        table = arc_delay(library, name, related, output, edge, slew, load)
        print(f"{name} {related} to {output} {edge}: table {table:.4f} ns, timer {timer:.4f} ns")
        assert table == pytest.approx(timer, rel=0.02)
        total_table += table
        total_timer += timer
    print(f"path: table {total_table:.4f} ns, timer {total_timer:.4f} ns")
    assert total_table == pytest.approx(total_timer, rel=0.01)


def test_swapped_edge_is_caught():
    library = crosscheck.parse_liberty(LIB.read_text())
    name, related, output, edge, slew, load, timer = WORST_PATH[1]
    other = arc_delay(library, name, related, output, "cell_rise", slew, load)
    print(f"{name} cell_rise {other:.4f} ns against the timer's fall {timer:.4f} ns")
    assert other != pytest.approx(timer, rel=0.02)
