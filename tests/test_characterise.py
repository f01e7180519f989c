"""Characteriser tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from edtrak import characterise as characteriser
from edtrak import spice
from edtrak.characterise import CharacteriseError, Corner

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt_025C_3v30", "tt", 25, 3.3)


def inverter():
    return characteriser.cells_of(["edtrak__inv_1"])[0]


# Functions and arcs
@pytest.mark.parametrize("state, value", [({"A1": 1, "A2": 1, "B1": 0}, False), ({"A1": 1, "A2": 0, "B1": 0}, True),
                                          ({"A1": 0, "A2": 0, "B1": 1}, False)])
def test_a21oi_function(state, value):
    assert characteriser.evaluate("!((A1&A2)|B1)", state) is value


def test_function_naming_an_unknown_pin_is_an_error():
    with pytest.raises(CharacteriseError, match="names C"):
        characteriser.evaluate("!(A&C)", {"A": 1})


def test_a21oi_arcs_and_side_states():
    # B1 is sensitised by three side states, and each becomes an arc of its own under a when condition
    cell = characteriser.Cell("a21oi", "a21oi", 1, 1.0, ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"],
                              {"Y": "!((A1&A2)|B1)"}, 0.1)
    arcs = characteriser.arcs_of(cell)
    assert [(arc.pin, arc.sense, arc.when) for arc in arcs] == [
        ("A1", "negative_unate", {}), ("A2", "negative_unate", {}),
        ("B1", "negative_unate", {"A1": 0, "A2": 0}), ("B1", "negative_unate", {"A1": 0, "A2": 1}),
        ("B1", "negative_unate", {"A1": 1, "A2": 0})]
    assert all(len(arc.states) == 1 for arc in arcs)


def test_conditional_arcs_in_liberty_and_verilog():
    cell = characteriser.cells_of(["edtrak__a21oi_1"])[0]
    arcs = characteriser.arcs_of(cell)
    rows = [[0.1 * (k + 1) + 0.01 * j for j in range(7)] for k in range(7)]
    tables = {(index, edge): {"delay": rows, "slew": rows, "energy": rows}
              for index in range(len(arcs)) for edge in ("rise", "fall")}
    result = {"arcs": arcs, "tables": tables, "leakage": {(): 0.01},
              "capacitance": {pin: (0.005, 0.005) for pin in cell.inputs}}
    text = characteriser.liberty(TT, [cell], {cell.name: result})
    assert text.count('when : "!A1 & A2";') == 2
    assert text.count('sdf_cond : "A1 == 1\'b0 && A2 == 1\'b1";') == 1
    verilog = characteriser.verilog(cell, result, TT)
    assert "if (A1 == 1'b1 && A2 == 1'b0) (B1 => Y)" in verilog


def test_unconditioned_path_takes_the_slowest_state_in_both_orders():
    cell = characteriser.cells_of(["edtrak__a21oi_1"])[0]
    arcs = characteriser.arcs_of(cell)
    row, column = characteriser.SLEWS.index(0.4), 2
    for order in ((1.0, 3.0, 2.0), (3.0, 1.0, 2.0)):
        tables = {}
        for index, arc in enumerate(arcs):
            level = order[index - 2] if arc.when else 0.5
            rows = [[level] * 7 for _ in range(7)]
            tables[(index, "rise")] = {"delay": rows, "slew": rows, "energy": rows}
            tables[(index, "fall")] = {"delay": [[level / 2] * 7 for _ in range(7)], "slew": rows, "energy": rows}
        text = characteriser.verilog(cell, {"arcs": arcs, "tables": tables}, TT)
        assert "ifnone (B1 => Y) = (3.0000, 1.5000);" in text
        assert tables[(2, "rise")]["delay"][row][column] == order[0]


# Load axis and max_capacitance
def test_load_axis_ends_at_max_capacitance():
    cell = inverter()
    assert cell.loads[-1] == cell.max_load == pytest.approx(0.1)
    assert characteriser.cells_of(["edtrak__inv_4"])[0].loads[-1] == pytest.approx(0.4)


def test_table_point_past_max_capacitance_is_not_written(tmp_path):
    # Liberty's max_capacitance must be the last load of every table, so no table point lies past it
    cell = inverter()
    rows = [[0.1 * (k + 1) + 0.01 * j for j in range(7)] for k in range(7)]
    result = {"arcs": characteriser.arcs_of(cell), "capacitance": {"A": (0.005, 0.005)},
              "leakage": {(("A", 0),): 0.02, (("A", 1),): 0.01},
              "tables": {(0, edge): {"delay": rows, "slew": rows, "energy": rows} for edge in ("rise", "fall")}}
    text = characteriser.liberty(TT, [cell], {cell.name: result})
    limit = float(re.search(r"max_capacitance : ([\d.e-]+);", text).group(1))
    loads = [[float(value) for value in group.split(",")] for group in re.findall(r'index_2 \("([^"]+)"\)', text)]
    assert all(max(axis) == pytest.approx(limit) for axis in loads[2:])
    assert all(max(axis) <= 1.0 for axis in loads[:2])


def test_table_that_falls_with_load_is_refused():
    rows = [[0.1, 0.2, 0.3, 0.25, 0.4, 0.5, 0.6]] * 7
    with pytest.raises(CharacteriseError, match="falls with load"):
        characteriser.check_monotonic(inverter(), {(0, "rise"): {"delay": rows, "slew": rows, "energy": rows}})


# Parsing
def test_missing_point_is_an_error():
    points = [characteriser.Point("arc"), characteriser.Point("leak")]
    with pytest.raises(CharacteriseError, match="1 of 2 points gave no figures"):
        characteriser.parse("arc 0 1e-10 2e-10 1.5e-10 2.5e-10 -1e-15 -2e-15\n", points)


def test_failed_measurement_is_an_error():
    points = [characteriser.Point("arc")]
    with pytest.raises(CharacteriseError, match="a measurement failed"):
        characteriser.parse("arc 0 1e-10 $&t_out 1.5e-10 2.5e-10 -1e-15 -2e-15\n", points)


def test_negative_slew_is_an_error():
    point = characteriser.Point("arc", slew=0.1, load=0.001)
    with pytest.raises(CharacteriseError, match="slew"):
        characteriser.figures(point, [1e-10, 2e-10, 1.5e-10, 1.5e-10, 0, 0], 3.3, 0)


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characteriser.characterise(inverter(), tmp_path / "absent.spice", TT, tmp_path)


def test_garbled_netlist_is_an_error(tmp_path):
    netlist = tmp_path / "edtrak__inv_1.spice"
    netlist.write_text(".subckt edtrak__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A garbled\n.ends\n")
    with pytest.raises(CharacteriseError):
        characteriser.characterise(inverter(), netlist, TT, tmp_path / "run")


def test_alter_of_a_missing_source_is_an_error(tmp_path, inverter_netlist):
    # The deck names its input source after the cell's pin, so a cell whose pin the deck does not drive must fail
    cell = inverter()
    text = characteriser.deck(cell, inverter_netlist, TT, [characteriser.Point("leak", state={"A": 1})])
    text = text.replace("Va a 0 pwl", "Vother a 0 pwl")
    with pytest.raises(CharacteriseError, match="no such device"):
        characteriser.run_deck(text, tmp_path / "run", "missing_source")


def test_unknown_corner_file_is_an_error(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read the corners"):
        characteriser.corners([tmp_path / "absent.toml"])


# A second, hand-written simulation
HAND = """* inv_1 fall at one point, written by hand
.lib {models} tt
.include {netlist}
.temp 25
.option method=gear reltol=1e-4 trtol=0.2
Vdd vdd 0 3.3
Va a 0 pwl(0 0 0.2n 0 {end}n 3.3)
Cload y 0 15f
Xdut a 0 0 vdd vdd y edtrak__inv_1
.control
tran 0.01n 26n 0 0.01n
meas tran t_in when v(a)=1.65 rise=1
meas tran t_out when v(y)=1.65 fall=1
meas tran t_high when v(y)=2.64 fall=1
meas tran t_low when v(y)=0.66 fall=1
echo hand $&t_in $&t_out $&t_high $&t_low
.endc
.end
"""


def test_delay_and_slew_against_a_hand_written_deck(tmp_path, inverter_netlist):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    netlist = inverter_netlist

    # Characterise, then read the fall at 0.4 ns slew and 15 fF
    result = characteriser.characterise(inverter(), netlist, TT, tmp_path / "run")
    row = characteriser.SLEWS.index(0.4)
    column = inverter().loads.index(0.015)
    delay = result["tables"][(0, "fall")]["delay"][row][column]
    slew = result["tables"][(0, "fall")]["slew"][row][column]

    # Simulate the same point through the kit's tt section and a 0 to 100% ramp of 0.4 / 0.6 ns
    deck = tmp_path / "hand" / "hand.sp"
    deck.parent.mkdir()
    (deck.parent / ".spiceinit").write_text(spice.startup())
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck.write_text(HAND.format(models=models, netlist=netlist, end=0.2 + 0.4 / 0.6))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, check=True)
    t_in, t_out, t_high, t_low = (float(value) for value in
                                  next(line for line in done.stdout.splitlines() if line.startswith("hand")).split()[1:])
    print(delay, slew, (t_out - t_in) * 1e9, (t_low - t_high) * 1e9)
    assert delay == pytest.approx((t_out - t_in) * 1e9, rel=0.02)
    assert slew == pytest.approx((t_low - t_high) * 1e9, rel=0.02)


KIT = """* a21oi_1 B1 rise with A1 high and A2 low at ss_125C_3v00, written by hand
.lib {models} ss
.include {netlist}
.temp 125
Vdd vdd 0 3
Va1 a1 0 3
Va2 a2 0 0
Vb1 b1 0 pwl(0 0 0.2n 0 {end}n 3)
Cload y 0 1f
Xdut a1 a2 b1 0 0 vdd vdd y edtrak__a21oi_1
.control
tran 1p {stop}n 0 1p
meas tran t_in when v(b1)=1.5 rise=1
meas tran t_out when v(y)=1.5 fall=1
echo kit $&t_in $&t_out
.endc
.end
"""


def test_slow_input_delay_at_125c_against_the_kit_startup(tmp_path, central_netlists):
    # Slowest slew and least load of a21oi_1's B1 arc, where a few ps is past 5% of the delay
    netlist = central_netlists["edtrak__a21oi_1"]
    corner = Corner("ss_125C_3v00", "ss", 125, 3.0)
    cell = characteriser.cells_of(["edtrak__a21oi_1"])[0]
    arcs = characteriser.arcs_of(cell)
    index = next(k for k, arc in enumerate(arcs) if arc.pin == "B1" and arc.when == {"A1": 1, "A2": 0})
    point = characteriser.Point("arc", index, "B1", "Y", True, {"A1": 1, "A2": 0}, 3.2, cell.loads[0])
    assert cell.loads[0] == pytest.approx(0.001)
    values = characteriser.simulate(cell, netlist, corner, [point], tmp_path / "run")
    delay = characteriser.figures(point, values[0], corner.vdd, 0.0)[0] * 1e3

    # Simulate the same point with the kit's start-up file, its own model sections and a 1 ps step
    deck = tmp_path / "kit" / "kit.sp"
    deck.parent.mkdir()
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
    (deck.parent / ".spiceinit").write_text((tech / "ngspice" / "spinit").read_text() + "set num_threads=1\n")
    ramp = 3.2 / 0.6
    deck.write_text(KIT.format(models=tech / "combined" / "sky130.lib.spice", netlist=netlist, end=0.2 + ramp,
                               stop=0.2 + ramp + 2))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, check=True)
    t_in, t_out = (float(value) for value in
                   next(line for line in done.stdout.splitlines() if line.startswith("kit ")).split()[1:])
    kit = (t_out - t_in) * 1e12
    print(f"characteriser {delay:.2f} ps, kit's start-up {kit:.2f} ps")
    assert "ngbehavior=hsa" in (tech / "ngspice" / "spinit").read_text()
    assert abs(delay - kit) <= max(2.0, 0.05 * kit)


# Verilog delays against the Liberty point they were read from
def test_specify_delays_are_the_stated_table_point():
    cell = characteriser.cells_of(["edtrak__a21oi_1"])[0]
    arcs = characteriser.arcs_of(cell)

    # Give rise and fall tables different values at every point, so a swapped edge or point shows
    tables = {}
    for index in range(len(arcs)):
        for edge, offset in (("rise", 1.0), ("fall", 2.0)):
            rows = [[offset + index + 0.1 * k + 0.01 * j for j in range(7)] for k in range(7)]
            tables[(index, edge)] = {"delay": rows, "slew": rows, "energy": rows}
    text = characteriser.verilog(cell, {"arcs": arcs, "tables": tables}, TT)
    assert "tables at 0.4 ns input slew and 0.007 pF load" in text
    paths = "\n".join(line for line in text.splitlines() if "ifnone" not in line)
    found = re.findall(r"\((\w+) => Y\) = \(([\d.]+), ([\d.]+)\);", paths)
    row, column = characteriser.SLEWS.index(0.4), 2
    assert found == [(arc.pin, f"{tables[(k, 'rise')]['delay'][row][column]:.4f}",
                      f"{tables[(k, 'fall')]['delay'][row][column]:.4f}") for k, arc in enumerate(arcs)]


LEAK = """* inv_1 leakage in both input states, written by hand
.lib {models} tt
.include {netlist}
.temp 25
.option gmin=1e-15
Vdd vdd 0 3.3
Va a 0 0
Xdut a 0 0 vdd vdd y edtrak__inv_1
.control
op
let low = -i(vdd) * 3.3
echo low $&low
alter va 3.3
op
let high = -i(vdd) * 3.3
echo high $&high
.endc
.end
"""


def test_worst_leakage_state_against_a_second_simulation(tmp_path, inverter_netlist):
    netlist = inverter_netlist
    cell = inverter()
    points = [characteriser.Point("leak", state={"A": 0}), characteriser.Point("leak", state={"A": 1})]
    output = characteriser.run_deck(characteriser.deck(cell, netlist, TT, points), tmp_path / "run", "leak")
    low, high = (value[0] * 1e9 for value in characteriser.parse(output, points))

    # Repeat both states through the kit's tt section
    deck = tmp_path / "hand" / "leak.sp"
    deck.parent.mkdir()
    (deck.parent / ".spiceinit").write_text(spice.startup())
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck.write_text(LEAK.format(models=models, netlist=netlist))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, check=True)
    hand = {line.split()[0]: float(line.split()[1]) * 1e9 for line in done.stdout.splitlines()
            if re.match(r"(low|high) [-\d.eE+]+$", line)}
    print(low, high, hand)
    assert (low > high) == (hand["low"] > hand["high"])
    assert low == pytest.approx(hand["low"], rel=0.02)
    assert high == pytest.approx(hand["high"], rel=0.02)


# Leakage deck
def test_leakage_deck_has_its_own_gmin_and_sits_one_vdd_down(tmp_path):
    cell = inverter()
    points = [characteriser.Point("leak", state={"A": 0}), characteriser.Point("leak", state={"A": 1})]
    lines = characteriser.deck(cell, tmp_path / "inv.spice", TT, points).splitlines()
    assert {".option gmin=1e-15", "Vdd vdd 0 0", "Vss vss 0 -3.3"} <= set(lines)
    assert "Xdut a vss vss vdd vdd y edtrak__inv_1" in lines
    assert "alter @va[pwl] = [ 0 -3.3 0.2n -3.3 1.2n -3.3 ]" in lines
    assert "alter @va[pwl] = [ 0 0 0.2n 0 1.2n 0 ]" in lines
    assert "let power = -i(vdd) * 3.3" in lines


def test_transient_deck_keeps_the_default_gmin(tmp_path):
    cell = inverter()
    point = characteriser.Point("arc", 0, "A", "Y", True, {}, 0.4, 0.015)
    text = characteriser.deck(cell, tmp_path / "inv.spice", TT, [point])
    assert "gmin" not in text
    assert ".option method=gear reltol=1e-4 trtol=0.2 chgtol=1e-17" in text.splitlines()
    assert "Vdd vdd 0 3.3" in text.splitlines()
    assert "Xdut a 0 0 vdd vdd y edtrak__inv_1" in text.splitlines()

    # The gmin study sets its own
    text = characteriser.deck(cell, tmp_path / "inv.spice", TT, [point], transient_gmin=1e-15)
    assert ".option method=gear reltol=1e-4 trtol=0.2 chgtol=1e-17 gmin=1e-15" in text.splitlines()


def test_deck_of_transients_and_leakage_is_refused(tmp_path):
    points = [characteriser.Point("arc", 0, "A", "Y", True, {}, 0.4, 0.015), characteriser.Point("leak", state={})]
    for order in (points, points[::-1]):
        with pytest.raises(CharacteriseError, match="not both"):
            characteriser.deck(inverter(), tmp_path / "inv.spice", TT, order)


def test_figures_of_both_decks_keep_their_points(tmp_path, monkeypatch):
    # Leakage points on either side of a transient must get their own figures back
    arc = characteriser.Point("arc", 0, "A", "Y", True, {}, 0.4, 0.015)
    points = [characteriser.Point("leak", state={"A": 0}), arc, characteriser.Point("leak", state={"A": 1})]
    outputs = {"": "arc 0 1 2 3 4 5 6\n", ".leak": "leak 0 7e-12\nleak 1 3e-14\n"}
    names = []

    def run(text, folder, name):
        names.append(name)
        return outputs[name.removeprefix("edtrak__inv_1.tt_025C_3v30")]
    monkeypatch.setattr(characteriser, "run_deck", run)
    values = characteriser.simulate(inverter(), tmp_path / "inv.spice", TT, points, tmp_path)
    assert values == [[7e-12], [1.0, 2.0, 3.0, 4.0, 5.0, 6.0], [3e-14]]
    assert names == ["edtrak__inv_1.tt_025C_3v30", "edtrak__inv_1.tt_025C_3v30.leak"]


def test_missing_leakage_figure_is_an_error(tmp_path, monkeypatch):
    points = [characteriser.Point("arc", 0, "A", "Y", True, {}, 0.4, 0.015),
              characteriser.Point("leak", state={"A": 0}), characteriser.Point("leak", state={"A": 1})]
    monkeypatch.setattr(characteriser, "run_deck", lambda text, folder, name:
                        "arc 0 1 2 3 4 5 6\n" if not name.endswith(".leak") else "leak 0 7e-12\n")
    with pytest.raises(CharacteriseError, match="1 of 2 points gave no figures"):
        characteriser.simulate(inverter(), tmp_path / "inv.spice", TT, points, tmp_path)


def test_cell_missing_from_the_views_is_an_error(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read its views"):
        characteriser.cells_of(["edtrak__inv_1"], tmp_path)


# Order of the runs
def test_longest_runs_go_first_in_both_orders():
    costs = {"short": 3, "long": 40, "middle": 7}
    assert characteriser.longest_first(["short", "long", "middle"], costs.get) == ["long", "middle", "short"]
    assert characteriser.longest_first(["long", "middle", "short"], costs.get) == ["long", "middle", "short"]
    assert characteriser.longest_first(["b", "a"], {"a": 1, "b": 1}.get) == ["b", "a"]


def test_cost_counts_transients_and_netlist_elements(tmp_path):
    inv, a21oi = characteriser.cells_of(["edtrak__inv_1", "edtrak__a21oi_1"])
    small = tmp_path / "small.spice"
    small.write_text("* two elements\n.subckt x a y\nX0 a y n1 n2 m\nC0 a y 1f\n.ends\n")
    large = tmp_path / "large.spice"
    large.write_text("* four elements\n" + "".join(f"C{k} a y 1f\n" for k in range(4)))

    # inv_1 has 2 edges x 49 points, a21oi_1 5 states x 2 edges x 49; one more run stands for the leakage
    assert characteriser.cost(inv, small) == (98 + 1) * 2
    assert characteriser.cost(a21oi, small) == (490 + 1) * 2
    assert characteriser.cost(inv, large) == (98 + 1) * 4
    assert characteriser.cost(inv, tmp_path / "missing.spice") == 0
