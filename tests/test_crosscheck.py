"""Liberty cross-check tests"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from edtrak import crosscheck
from edtrak.crosscheck import CrosscheckError, Row

LIBERTY = """/* two cells */
library (edtrak__tt_025C_3v30) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (edtrak__nand2_1) {
    area : 5.5;
    leakage_power () {
      when : "!A & B";
      value : 0.031;
    }
    leakage_power () {
      when : "A & B";
      value : 0.047;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0052;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.003");
          values ( \\
            "1, 2", \\
            "3, 4", \\
            "5, 6" \\
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.003");
          values ( \\
            "11, 12", \\
            "13, 14", \\
            "15, 16" \\
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        fall_power (table_7x7) {
          index_1 ("0.05");
          index_2 ("0.001");
          values ("21");
        }
      }
    }
  }
  cell (edtrak__buf_2) {
    pin (A) {
      capacitance : 0.0031;
    }
  }
}
"""

NETLIST = """* two stages
.subckt edtrak__buf_2 A VGND VNB VPB VPWR X
X0 n1 A__t0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.4 pd=3 as=0.4 ps=3 w=1.35 l=0.5
X1 n1 A__t1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
X2 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=3
+ l=0.6
Rw0 A A__n0 120
Rw1 A__n0 A__t0 80.5
Rw2 A__n0 A__t1 60
Cw0 A__n0 VGND 1e-17
.ends edtrak__buf_2
"""

# Model cards with one bin each and an oxide of 10 nm
CARDS = {"model.1": {"lmin": "1E-7", "lmax": "1E-5", "wmin": "1E-7", "wmax": "1E-4", "toxe": "1E-8",
                     "epsrox": "3.9", "cgso": "{2E-10/ratio}", "cgdo": "{2E-10/ratio}"}}
TABLE = {"ratio": "2.0"}


def library():
    return crosscheck.parse_liberty(LIBERTY)


def kit():
    return {model: (CARDS, TABLE, Path("models.spice"))
            for model in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")}


# Liberty reading
def test_energy_at_one_grid_point():
    cell = crosscheck.cell_group(library(), "edtrak__nand2_1")
    assert crosscheck.liberty_energy(cell, "A", "Y", (("B", 1),), True, 2, 1) == (6.0, 0.2, 0.003)
    assert crosscheck.liberty_energy(cell, "A", "Y", (("B", 1),), False, 1, 0) == (13.0, 0.1, 0.001)


def test_energy_picks_the_group_whose_condition_holds():
    cell = crosscheck.cell_group(library(), "edtrak__nand2_1")
    assert crosscheck.liberty_energy(cell, "B", "Y", (("A", 1),), False, 0, 0)[0] == 21.0
    with pytest.raises(CrosscheckError, match="0 internal_power"):
        crosscheck.liberty_energy(cell, "B", "Y", (("A", 0),), False, 0, 0)


def test_leakage_of_one_state_and_capacitance():
    cell = crosscheck.cell_group(library(), "edtrak__nand2_1")
    assert crosscheck.liberty_leakage(cell, (("A", 1), ("B", 1))) == 0.047
    assert crosscheck.liberty_leakage(cell, (("B", 1), ("A", 0))) == 0.031
    assert crosscheck.liberty_capacitance(cell, "A") == 0.0052


def test_library_units_are_checked():
    crosscheck.check_units(library())
    with pytest.raises(CrosscheckError, match="leakage_power_unit"):
        crosscheck.check_units(crosscheck.parse_liberty(LIBERTY.replace('"1nW"', '"1pW"')))


# Missing or garbled Liberty
def test_missing_cell_fails():
    with pytest.raises(CrosscheckError, match="0 cells named edtrak__buf_4"):
        crosscheck.cell_group(library(), "edtrak__buf_4")


def test_missing_table_fails():
    cell = crosscheck.cell_group(library(), "edtrak__nand2_1")
    with pytest.raises(CrosscheckError, match="no rise_power table"):
        crosscheck.liberty_energy(cell, "B", "Y", (("A", 1),), True, 0, 0)


def test_grid_point_off_the_table_fails():
    cell = crosscheck.cell_group(library(), "edtrak__nand2_1")
    with pytest.raises(CrosscheckError, match="no point 3, 0"):
        crosscheck.liberty_energy(cell, "A", "Y", (("B", 1),), True, 3, 0)


def test_missing_leakage_state_and_capacitance_fail():
    nand = crosscheck.cell_group(library(), "edtrak__nand2_1")
    with pytest.raises(CrosscheckError, match="0 leakage_power"):
        crosscheck.liberty_leakage(nand, (("A", 0), ("B", 0)))
    buf = crosscheck.cell_group(library(), "edtrak__buf_2")
    with pytest.raises(CrosscheckError, match="no capacitance on pin B"):
        crosscheck.liberty_capacitance(buf, "B")


@pytest.mark.parametrize("text, message", [(LIBERTY[:-3], "ends inside a group"),
                                           (LIBERTY.replace('values ("21");', 'values ("21", "x");'), "numbers"),
                                           (LIBERTY + "}\n", "unbalanced")])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(CrosscheckError, match=message):
        cell = crosscheck.cell_group(crosscheck.parse_liberty(text), "edtrak__nand2_1")
        crosscheck.liberty_energy(cell, "B", "Y", (("A", 1),), False, 0, 0)


# Limits
@pytest.mark.parametrize("limit", [crosscheck.ENERGY_LIMIT, crosscheck.LEAKAGE_LIMIT, crosscheck.CAPACITANCE_LIMIT,
                                   crosscheck.HAND_LEAKAGE_LIMIT])
@pytest.mark.parametrize("sign", [1, -1])
def test_limits_just_inside_and_just_past(limit, sign):
    inside = Row("cell", "figure", "pJ", liberty=2.0, second=2.0 * (1 + sign * limit * 0.99), limit=limit)
    past = Row("cell", "figure", "pJ", liberty=2.0, second=2.0 * (1 + sign * limit * 1.01), limit=limit)
    assert inside.passed
    assert not past.passed


def test_limits_used_are_those_of_the_brief():
    assert (crosscheck.ENERGY_LIMIT, crosscheck.LEAKAGE_LIMIT, crosscheck.CAPACITANCE_LIMIT) == (0.05, 0.05, 0.25)
    assert crosscheck.HAND_LEAKAGE_LIMIT == 0.10


def test_factor_of_two_in_capacitance_fails():
    assert not Row("cell", "capacitance", "pF", liberty=0.004, second=0.002, limit=crosscheck.CAPACITANCE_LIMIT).passed
    assert not Row("cell", "capacitance", "pF", liberty=0.002, second=0.004, limit=crosscheck.CAPACITANCE_LIMIT).passed


def test_negative_energy_compares_by_magnitude():
    assert Row("cell", "energy", "pJ", liberty=-0.004, second=-0.00396, limit=0.05).passed
    assert not Row("cell", "energy", "pJ", liberty=-0.004, second=0.004, limit=0.05).passed


@pytest.mark.parametrize("liberty, second", [(math.nan, 1.0), (1.0, math.nan), (0.0, 0.0), (math.inf, 1.0)])
def test_row_without_two_numbers_fails(liberty, second):
    assert not Row("cell", "figure", "pJ", liberty=liberty, second=second, limit=1.0).passed


def test_row_with_an_error_fails():
    assert not Row("cell", "figure", "pJ", liberty=1.0, second=1.0, limit=0.05, error="no netlist").passed


# Energy definition
def test_internal_energy_subtracts_leakage_and_a_rising_load():
    charge, vdd = -2e-13, 3.3
    falling = crosscheck.internal_energy(charge, vdd, 10.0, 100.0, 0.01, False)
    rising = crosscheck.internal_energy(charge, vdd, 10.0, 100.0, 0.01, True)
    assert falling == pytest.approx((2e-13 * 3.3 - 10e-9 * 100e-9) * 1e12)
    assert rising == pytest.approx(falling - 0.01 * 3.3 ** 2)


@pytest.mark.parametrize("values", [(0.02, 0.05), (0.05, 0.02)])
def test_greatest_leakage_in_both_orders(values):
    leaks = {(("A", 0),): values[0], (("A", 1),): values[1]}
    assert crosscheck.greatest(leaks) == 0.05


def test_no_leakage_state_fails():
    with pytest.raises(CrosscheckError, match="no leakage state"):
        crosscheck.greatest({})


# ngspice output
def test_tagged_figures_are_read():
    output = "Circuit: energy\ncharge = -1.2e-13\ncrosscheck_energy -1.2e-13 1.5e-09 3.29999\n"
    assert crosscheck.read_figures(output, "crosscheck_energy", 3) == [-1.2e-13, 1.5e-09, 3.29999]


@pytest.mark.parametrize("output", ["crosscheck_energy -1.2e-13 $&switched 3.3\n",
                                    "crosscheck_energy -1.2e-13 nan 3.3\n",
                                    "crosscheck_energy -1.2e-13 1e-9\n",
                                    "meas tran switched failed!\n",
                                    "crosscheck_energy 1 2 3\ncrosscheck_energy 1 2 3\n",
                                    ""])
def test_garbled_ngspice_output_fails(output):
    with pytest.raises(CrosscheckError):
        crosscheck.read_figures(output, "crosscheck_energy", 3)


# Gate area
def test_gate_devices_follow_the_wire_resistors():
    devices = crosscheck.gate_devices(NETLIST, "edtrak__buf_2", "A")
    assert [(device["name"], device["w"], device["l"], device["m"]) for device in devices] == [
        ("X0", 1.35, 0.5, 1.0), ("X1", 0.75, 0.5, 2.0)]


def test_gate_capacitance_of_unequal_devices():
    cox = 3.9 * crosscheck.EPSILON0 / 1e-8
    overlap = 2 * 1e-10
    expected = (cox * 1.35e-6 * 0.5e-6 + overlap * 1.35e-6) + 2 * (cox * 0.75e-6 * 0.5e-6 + overlap * 0.75e-6)
    devices = crosscheck.gate_devices(NETLIST, "edtrak__buf_2", "A")
    for order in (devices, devices[::-1]):
        value, notes = crosscheck.gate_capacitance(order, kit())
        assert value == pytest.approx(expected * 1e12)
        assert len(notes) == 2 and "toxe 1e-08" in notes[0]


def test_second_stage_gate_is_not_on_the_input():
    devices = crosscheck.gate_devices(NETLIST, "edtrak__buf_2", "n1")
    assert [device["name"] for device in devices] == ["X2"]
    assert devices[0]["l"] == 0.6


@pytest.mark.parametrize("old, new, message", [
    ("w=0.75 l=0.5 m=2", "w=0.75u l=0.5 m=2", "cannot read the number"),
    ("X2 X n1", "X2 X n1 extra", "cannot read the device"),
    ("Cw0 A__n0 VGND 1e-17", "Lw0 A__n0 VGND 1n", "cannot read the netlist line"),
    ("sky130_fd_pr__nfet_g5v0d10v5 w=0.75", "sky130_fd_pr__nfet_01v8 w=0.75", "not a g5v0d10v5"),
    ("w=1.35 l=0.5", "w=1.35", "lacks w or l")])
def test_unreadable_netlist_fails(old, new, message):
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.gate_devices(NETLIST.replace(old, new), "edtrak__buf_2", "A")


def test_missing_subcircuit_and_pin_fail():
    with pytest.raises(CrosscheckError, match="no .subckt"):
        crosscheck.gate_devices(NETLIST, "edtrak__buf_4", "A")
    with pytest.raises(CrosscheckError, match="no device"):
        crosscheck.gate_capacitance(crosscheck.gate_devices(NETLIST, "edtrak__buf_2", "B"), kit())


# Kit models
def test_bin_outside_every_card_fails():
    with pytest.raises(CrosscheckError, match="0 model bins"):
        crosscheck.oxide(CARDS, TABLE, 1.0, 20.0)


def test_parameters_follow_continuations_and_comments(tmp_path):
    path = tmp_path / "global.spice"
    path.write_text(".param\n+ nominal = 11.6E-09\n* a comment between lines\n+ corner = {nominal*1.1} ; note\n"
                    ".subckt local a b\n.param nominal = 1\n.ends\n")
    table = crosscheck.parameter_table([path], [".param factor=2"])
    assert crosscheck.evaluate("{corner*factor}", table) == pytest.approx(11.6e-9 * 2.2)
    with pytest.raises(CrosscheckError, match="no parameter unknown"):
        crosscheck.evaluate("{unknown*2}", table)


def test_model_cards_of_one_subcircuit():
    text = (".subckt other d g s b\n.model other.1 nmos\n+ toxe = 4E-9\n.ends other\n"
            ".subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1\n.model nhv.1 nmos\n"
            "+ lmin = 1E-7 lmax = 1E-5\n+ toxe = 1.16E-8 cgso = {a+b}\n.ends sky130_fd_pr__nfet_g5v0d10v5\n")
    cards = crosscheck.model_bins(text, "sky130_fd_pr__nfet_g5v0d10v5")
    assert cards == {"nhv.1": {"lmin": "1E-7", "lmax": "1E-5", "toxe": "1.16E-8", "cgso": "{a+b}"}}


# Command
def test_missing_liberty_folder_fails(tmp_path, capsys):
    code = crosscheck.main(["--lib", str(tmp_path / "none"), "--extracted", str(tmp_path),
                            "--report", str(tmp_path / "report.md")])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_missing_netlist_fails_every_row(tmp_path):
    rows = crosscheck.check_cell(crosscheck.CASES[0], crosscheck.parse_liberty(LIBERTY), None, tmp_path,
                                 tmp_path / "work", kit(), None)
    assert len(rows) == 3
    assert all(not row.passed and "edtrak__buf_2.spice" in row.error for row in rows)


def test_report_marks_failures():
    rows = [Row("edtrak__buf_2", "leakage A=0", "nW", 0.02, 0.0201, 0.05),
            Row("edtrak__nand2_1", "leakage A=1 B=1", "nW", 0.02, math.nan, 0.05, error="measure failed")]
    corner = crosscheck.characterise.Corner("tt_025C_3v30", "tt", 25, 3.3)
    text = crosscheck.report_text(rows, corner, Path("lib"), Path("extracted"), "ngspice-45", "python3 -m x")
    assert "| edtrak__buf_2 | leakage A=0 (nW) | 0.02 | 0.0201 | 0.5 % | 5% | pass |" in text
    assert "| edtrak__nand2_1 | leakage A=1 B=1 (nW) | 0.02 | none | none | 5% | FAIL |" in text
    assert "1 of 2 comparisons are within their limits. 1 fail." in text


def test_cases_switch_their_outputs():
    assert [case.output_rises for case in crosscheck.CASES] == [True, False]


# Off current by hand
INVERTER = """* inv_1 with one finger a device
.subckt edtrak__inv_1 A VGND VNB VPB VPWR Y
X0 Y__t0 A__t1 VPWR__t0 VPB__t0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.42525 pd=3.33 as=0.42525 ps=3.33 w=1.35 l=0.5
X1 Y__t1 A__t0 VGND__t0 VNB__t0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.23625 pd=2.13 as=0.23625 ps=2.13 w=0.75 l=0.5
Rw0 VGND VGND__t0 147.599
Rw1 Y__n0 Y__t1 353.918
Rw2 Y__n0 Y__t0 348.099
Rw3 Y Y__n0 54.2123
Rw4 VPWR VPWR__t0 256.654
Rw5 A__n0 A__t1 161.952
Rw6 A__n0 A__t0 119.055
Rw7 A A__n0 152
Rw8 VPB VPB__t0 950
Rw9 VNB VNB__t0 1608.12
Cw0 A__n0 VGND__t0 3.7525e-17
.ends edtrak__inv_1
"""

# Three p fingers, the outer two alike and the middle one with its diffusions shared
FINGERS = """* inverter with three p fingers
.subckt edtrak__inv_4 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=2 as=0.4 ps=4 w=1.8 l=0.5
X1 VPWR A Y VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=2 as=0.2 ps=2 w=1.8 l=0.5
X2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=2 as=0.4 ps=4 w=1.8 l=0.5
X3 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=3 as=0.3 ps=3 w=1 l=0.5 m=3
.ends edtrak__inv_4
"""

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
HIGH = crosscheck.OffCase("edtrak__inv_1", "inv", (("A", 1),), "sky130_fd_pr__pfet_g5v0d10v5")
LOW = crosscheck.OffCase("edtrak__inv_1", "inv", (("A", 0),), "sky130_fd_pr__nfet_g5v0d10v5")
TT = crosscheck.characterise.Corner("tt_025C_3v30", "tt", 25, 3.3)

# Supply current of inv_1's p device alone at tt_025C_3v30 and gmin 1e-15, from one ngspice-45 run
OFF_CURRENT = -9.6728e-15
OFF_LEAKAGE = -OFF_CURRENT * 3.3 * 1e9


def inverter_liberty(value):
    return crosscheck.parse_liberty(f"""library (edtrak__tt_025C_3v30) {{
  cell (edtrak__inv_1) {{
    leakage_power () {{
      when : "!A";
      value : 0.011838;
    }}
    leakage_power () {{
      when : "A";
      value : {value:.6g};
    }}
  }}
}}
""")


def check_inverter(tmp_path, monkeypatch, value, output=None):
    (tmp_path / "edtrak__inv_1.spice").write_text(INVERTER)
    text = f"crosscheck_off {OFF_CURRENT:g}\n" if output is None else output
    monkeypatch.setattr(crosscheck, "simulate", lambda deck, folder, name, tag, count:
                        crosscheck.read_figures(text, tag, count))
    with ThreadPoolExecutor(max_workers=1) as pool:
        return crosscheck.check_off(HIGH, inverter_liberty(value), TT, tmp_path, tmp_path / "work", pool)


def test_off_device_with_a_high_is_the_p_device():
    [(terminals, devices)] = crosscheck.off_groups(HIGH, INVERTER, PORTS)
    assert [device["name"] for device in devices] == ["X0"]
    assert terminals == {"drain": "Y", "gate": "A", "source": "VPWR", "bulk": "VPB"}


def test_off_device_with_a_low_is_the_n_device():
    [(terminals, devices)] = crosscheck.off_groups(LOW, INVERTER, PORTS)
    assert [device["name"] for device in devices] == ["X1"]
    assert terminals == {"drain": "Y", "gate": "A", "source": "VGND", "bulk": "VNB"}


@pytest.mark.parametrize("case, model", [(HIGH, "sky130_fd_pr__nfet_g5v0d10v5"),
                                         (LOW, "sky130_fd_pr__pfet_g5v0d10v5")])
def test_off_device_of_the_other_sense_fails(case, model):
    swapped = crosscheck.OffCase(case.cell, case.kind, case.state, model)
    with pytest.raises(CrosscheckError, match=f"not {model}"):
        crosscheck.off_groups(swapped, INVERTER, PORTS)


def test_off_deck_keeps_the_device_geometry_and_its_terminals():
    [(terminals, devices)] = crosscheck.off_groups(HIGH, INVERTER, PORTS)
    levels = crosscheck.port_levels(HIGH, PORTS)
    deck = crosscheck.off_deck(HIGH, devices[0], terminals, levels, TT)
    assert ("X0 0 input_high supply supply sky130_fd_pr__pfet_g5v0d10v5 "
            "ad=0.42525 pd=3.33 as=0.42525 ps=3.33 w=1.35 l=0.5") in deck.splitlines()
    assert ".option gmin=1e-15" in deck.splitlines()
    assert "echo crosscheck_off $&i(vsupply)" in deck

    # With A low the output is high and draws from the supply through the on p device
    [(terminals, devices)] = crosscheck.off_groups(LOW, INVERTER, PORTS)
    deck = crosscheck.off_deck(LOW, devices[0], terminals, crosscheck.port_levels(LOW, PORTS), TT)
    assert any(line.startswith("X1 supply 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 ") for line in deck.splitlines())


def test_fingers_of_one_geometry_share_a_run():
    groups = crosscheck.off_groups(crosscheck.OffCase("edtrak__inv_4", "inv", (("A", 1),), HIGH.model),
                                   FINGERS, PORTS)
    assert sorted([device["name"] for device in devices] for _, devices in groups) == [["X0", "X2"], ["X1"]]
    [(_, nmos)] = crosscheck.off_groups(crosscheck.OffCase("edtrak__inv_4", "inv", (("A", 0),), LOW.model),
                                        FINGERS, PORTS)
    assert nmos[0]["m"] == 3


def test_hand_leakage_scales_by_fingers():
    assert crosscheck.hand_leakage([(-1e-14, 2), (-3e-14, 1)], 3.3) == pytest.approx(5e-14 * 3.3 * 1e9)


@pytest.mark.parametrize("current", [1e-14, 0.0])
def test_current_into_the_supply_fails(current):
    with pytest.raises(CrosscheckError, match="into the supply"):
        crosscheck.hand_leakage([(current, 1)], 3.3)


def test_hand_figure_against_the_liberty(tmp_path, monkeypatch):
    row = check_inverter(tmp_path, monkeypatch, OFF_LEAKAGE * 1.02)
    assert row.passed, row.error
    assert row.second == pytest.approx(OFF_LEAKAGE)
    assert "1 finger" in row.note and "w 1.35 l 0.5" in row.note


@pytest.mark.parametrize("factor", [2, 0.5, 1000, 0.001])
def test_doctored_liberty_leakage_fails(tmp_path, monkeypatch, factor):
    row = check_inverter(tmp_path, monkeypatch, OFF_LEAKAGE * factor)
    assert not row.error
    assert not row.passed


@pytest.mark.parametrize("share, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_hand_limit_just_inside_and_just_past(tmp_path, monkeypatch, share, passed):
    # The Liberty value is the reference, so a hand figure 10.1% off it is a Liberty value of 1 / 1.101
    row = check_inverter(tmp_path, monkeypatch, OFF_LEAKAGE / share)
    assert row.passed is passed


@pytest.mark.parametrize("output", ["crosscheck_off $&i(vsupply)\n", "crosscheck_off nan\n", "", "op failed\n"])
def test_garbled_single_device_run_fails(tmp_path, monkeypatch, output):
    row = check_inverter(tmp_path, monkeypatch, OFF_LEAKAGE, output)
    assert not row.passed and "crosscheck_off" in row.error


def test_missing_netlist_or_state_fails_the_hand_row(tmp_path):
    with ThreadPoolExecutor(max_workers=1) as pool:
        row = crosscheck.check_off(HIGH, inverter_liberty(OFF_LEAKAGE), TT, tmp_path, tmp_path / "work", pool)
        assert not row.passed and "edtrak__inv_1.spice" in row.error
        (tmp_path / "edtrak__inv_1.spice").write_text(INVERTER)
        state = crosscheck.OffCase(HIGH.cell, HIGH.kind, (("A", 1), ("B", 1)), HIGH.model)
        row = crosscheck.check_off(state, inverter_liberty(OFF_LEAKAGE), TT, tmp_path, tmp_path / "work", pool)
        assert not row.passed and "0 leakage_power" in row.error


def test_gate_on_an_inner_net_fails():
    text = INVERTER.replace("Rw7 A A__n0 152", "Rw7 B A__n0 152")
    with pytest.raises(CrosscheckError, match="inner net"):
        crosscheck.off_groups(HIGH, text, PORTS)
