"""Energy bench tests"""

import shutil
from pathlib import Path

import pytest

from edtrak import characterise, crosscheck, energy, spice
from edtrak.energy import Arc, EnergyError

ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "tests" / "fixtures" / "edtrak__inv_1.spice"
STUCK = ROOT / "tests" / "cases" / "stuck_inverter.spice"
CELL = "edtrak__inv_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
A21OI_PORTS = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"


# Arcs and loads
def test_arcs_take_the_sensitising_states():
    found = energy.arcs("a21oi", A21OI_PORTS)
    print("a21oi arcs:", [arc.label for arc in found])
    assert [(arc.pin, dict(arc.side), arc.inverting) for arc in found] == [
        ("A1", {"A2": 1, "B1": 0}, True), ("A2", {"A1": 1, "B1": 0}, True), ("B1", {"A1": 0, "A2": 0}, True)]
    nand2 = energy.arcs("nand2", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert [(arc.pin, dict(arc.side)) for arc in nand2] == [("A", {"B": 1}), ("B", {"A": 1})]
    assert energy.arcs("inv", PORTS) == [Arc("A", (), "Y", True)]
    assert energy.arcs("buf", ["A", "VGND", "VNB", "VPB", "VPWR", "X"]) == [Arc("A", (), "X", False)]


@pytest.mark.parametrize("function, ports, message", [
    ("nokit", PORTS, "no logic function"),
    ("inv", ["A", "VGND", "VNB", "VPB", "VPWR"], "no output port Y"),
    ("tie", ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"], "no input"),
])
def test_arcs_of_an_unknown_or_inputless_cell_fail(function, ports, message):
    with pytest.raises(EnergyError, match=message):
        energy.arcs(function, ports)


def test_default_load_is_ten_femtofarads_a_drive():
    loads = {cell: energy.default_load(cell) for cell in ("edtrak__inv_1", "edtrak__inv_4", "edtrak__nand2_2",
                                                          "edtrak__buf_2")}
    print("default loads:", loads)
    assert loads == {"edtrak__inv_1": 10.0, "edtrak__inv_4": 40.0, "edtrak__nand2_2": 20.0, "edtrak__buf_2": 20.0}
    with pytest.raises(EnergyError, match="no drive"):
        energy.default_load("nokit__inv_1")


# Reading ngspice's output
INVERTING = [Arc("A", (), "Y", True)]
FOLLOWING = [Arc("A", (), "X", False)]


def printed(first=1.2e-10, second=1.6e-10, charge=-4e-14, start=3.3, middle=0.0, end=3.3, index=0):
    return f"energy_arc {index} {first:.6g} {second:.6g} {charge:.6g} {start:.6g} {middle:.6g} {end:.6g}\n"


@pytest.mark.parametrize("first, second", [(1.2e-10, 1.6e-10), (1.6e-10, 1.2e-10)])
def test_an_inverting_arc_falls_on_the_rising_input(first, second):
    [(value, rise, fall)] = energy.read(printed(first, second), INVERTING, 3.3, 10.0)
    print(f"energy {value:.4g} fJ, rise {rise:.4g} ps, fall {fall:.4g} ps")
    assert value == pytest.approx(4e-14 * 3.3 * 1e15 - 10.0 * 3.3 ** 2)
    assert (rise, fall) == pytest.approx((second * 1e12, first * 1e12))


@pytest.mark.parametrize("first, second", [(1.2e-10, 1.6e-10), (1.6e-10, 1.2e-10)])
def test_a_following_arc_rises_on_the_rising_input(first, second):
    text = printed(first, second, charge=-5e-14, start=0.0, middle=5.0, end=0.0)
    [(value, rise, fall)] = energy.read(text, FOLLOWING, 5.0, 20.0)
    assert value == pytest.approx(5e-14 * 5.0 * 1e15 - 20.0 * 25.0)
    assert (rise, fall) == pytest.approx((first * 1e12, second * 1e12))


def test_levels_just_inside_the_settling_limit_pass():
    near = 0.0099 * 3.3
    assert energy.read(printed(start=3.3 - near, middle=near, end=3.3 - near), INVERTING, 3.3, 10.0)


@pytest.mark.parametrize("text, message", [
    ("meas tran delay_first trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1 failed!\n", "measure failed"),
    ("Error: measure  delay_first  trig(TARG) : out of interval\n", "measure failed"),
    ("Error: &delay_first: no such variable.\n", "measure failed"),
    ("Error: unknown subckt: xdut.x0\n", "reported an error"),
    ("energy_arc 0 1.2e-10 garbage -4e-14 3.3 0 3.3\n", "cannot read"),
    ("energy_arc 0 1.2e-10 1.6e-10 -4e-14 3.3 0\n", "cannot read"),
    ("", "no figures for arcs 0"),
    (printed() + printed(), "unexpected arc 0"),
    (printed(index=1), "unexpected arc 1"),
    (printed(start=3.3 - 0.0101 * 3.3), "at the start of the cycle"),
    (printed(middle=0.0101 * 3.3), "at the middle of the cycle"),
    (printed(end=3.3 - 0.0101 * 3.3), "at the end of the cycle"),
    (printed(first=-1e-15), "out of its half cycle"),
    (printed(second=energy.HALF_NS * 1.001e-9), "out of its half cycle"),
])
def test_garbled_failed_or_unsettled_output_fails(text, message):
    with pytest.raises(EnergyError, match=message):
        energy.read(text, INVERTING, 3.3, 10.0)


# Hand calculation
@pytest.mark.parametrize("measured, passes", [(109.9, True), (110.1, False), (90.1, True), (89.9, False)])
def test_comparison_just_either_side_of_the_limit(measured, passes):
    if passes:
        assert energy.compare(measured, 100.0) == pytest.approx(abs(measured - 100.0) / 100.0)
    else:
        with pytest.raises(EnergyError, match="past 10%"):
            energy.compare(measured, 100.0)


@pytest.mark.parametrize("measured, hand", [(0.0, 100.0), (100.0, -1.0), (float("nan"), 100.0),
                                            (100.0, float("inf"))])
def test_comparison_without_two_positive_figures_fails(measured, hand):
    with pytest.raises(EnergyError, match="cannot compare"):
        energy.compare(measured, hand)


def test_junction_average_over_the_swing():
    assert energy.average_factor(0.0, 0.7, 3.3) == pytest.approx(1.0)
    assert energy.average_factor(0.5, 1.0, 3.0) == pytest.approx(2 / 3)
    assert energy.average_factor(0.5, 1.0, 8.0) == pytest.approx(0.5)
    with pytest.raises(EnergyError, match="cannot average"):
        energy.average_factor(1.0, 1.0, 3.3)


CARD = {"lmin": "0", "lmax": "1", "wmin": "0", "wmax": "1", "permod": "1", "cjs": "1e-3", "mjs": "0", "pbs": "1",
        "cjsws": "1e-10", "mjsws": "0", "pbsws": "1", "cjswgs": "2e-10", "mjswgs": "0", "pbswgs": "1",
        "cgdo": "3e-10", "cgso": "3e-10", "toxe": "1e-8"}
KIT = {model: ({"bin": CARD}, {}, Path("nokit")) for model in (NFET, PFET)}

# The n device has its source on Y, and its drain's large AD and PD must not count
SWITCHED = f"""* made-up cell for the hand figure
.subckt cell A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB {PFET} ad=0.4 pd=3 as=0.4 ps=3 w=1 l=0.5
X1 VGND A Y__t0 VNB {NFET} ad=0.9 pd=9 as=0.2 ps=2 w=0.5 l=0.5
X2 Y B VPWR VPB {PFET} ad=0.4 pd=3 as=0.4 ps=3 w=1 l=0.5
R0 Y Y__t0 100
C0 Y VGND 1e-16
C1 Y__t0 A 2e-16
C2 A VGND 5e-16
C3 Y Y__t0 4e-16
.ends cell
"""


def test_switched_capacitance_by_hand():
    total, parts = energy.switched_capacitance(SWITCHED, "cell", "Y", "A", KIT, 3.3)
    print("switched capacitance:", parts)

    # With no grading, each junction is cj AD + cjsw (PD - W) + cjswg W
    assert parts["junctions"] == pytest.approx(0.8 + 0.45 + 0.8)
    assert parts["overlap"] == pytest.approx(2 * 0.3 + 2 * 0.15 + 0.3)
    assert parts["wiring"] == pytest.approx(0.1)
    assert parts["wiring to the input, twice"] == pytest.approx(0.4)
    assert total == pytest.approx(3.75)


@pytest.mark.parametrize("change, message", [
    (("ad=0.4 pd=3 as=0.4 ps=3 w=1", "w=1"), "gives no ad or pd"),
    ((".subckt cell", ".subckt other"), "holds no .subckt cell"),
    (("C0 Y VGND 1e-16", "C0 Y VGND 1x"), "cannot read"),
])
def test_switched_capacitance_of_a_broken_netlist_fails(change, message):
    with pytest.raises(EnergyError, match=message):
        energy.switched_capacitance(SWITCHED.replace(*change), "cell", "Y", "A", KIT, 3.3)


def test_an_output_without_diffusion_fails():
    with pytest.raises(EnergyError, match="no device of cell has a diffusion on B"):
        energy.switched_capacitance(SWITCHED, "cell", "B", "A", KIT, 3.3)


def test_a_device_outside_every_bin_fails():
    kit = {model: ({"bin": dict(CARD, wmax="1e-7")}, {}, Path("nokit")) for model in (NFET, PFET)}
    with pytest.raises(EnergyError, match="0 model bins hold"):
        energy.switched_capacitance(SWITCHED, "cell", "Y", "A", kit, 3.3)


# The hand figure leaves out the short-circuit energy, the charge that flows through the p device while the output
# falls and through the n device while it rises. In the runs of this fixture at 3.3 V and 10 fF that was 6.2 fJ of
# the 32.3 fJ a cycle (19%), and at 5.0 V 26.6 fJ of 92.7 fJ (29%), so the comparison below misses by about as much.
@pytest.mark.xfail(strict=True, raises=EnergyError,
                   reason="inv_1 at 3.3 V and 10 fF draws 32.3 fJ a cycle, 19.7% over the 27.0 fJ of its switched "
                          "capacitance (2.48 fF), because the hand figure leaves out 6.2 fJ of short-circuit energy")
def test_inverter_energy_against_its_switched_capacitance(tmp_path):
    [figure] = energy.measure(INVERTER, CELL, "inv", 3.3, 10.0, tmp_path)
    hand, capacitance, parts = energy.hand_energy(INVERTER, CELL, "Y", "A", 3.3)
    print(f"inv_1 at 3.3 V: {figure.energy_fj:.2f} fJ a cycle, hand {hand:.2f} fJ from {capacitance:.3f} fF {parts}")
    energy.compare(figure.energy_fj, hand)


def short_circuit_deck(vdd, cycle):
    """The bench's own deck of inv_1, which also integrates the p device's current while the output falls and the
    n device's while it rises."""
    devices, _ = crosscheck.devices_of(INVERTER.read_text(), CELL)
    names = {device["model"]: f"@m.xdut.{device['name'].lower()}.m{device['model']}[id]" for device in devices}
    assert sorted(names) == [NFET, PFET]
    middle, stop = energy.EDGE_NS + energy.HALF_NS, energy.EDGE_NS + 2 * energy.HALF_NS
    text = energy.deck(CELL, PORTS, INVERTER, vdd, 10.0, cycle)
    text = text.replace("\ntran ", f"\nsave all {names[PFET]} {names[NFET]}\ntran ", 1)
    probes = [f"let current_p = {names[PFET]}", f"let current_n = {names[NFET]}",
              f"meas tran short_p integ current_p from={energy.EDGE_NS:g}n to={middle:g}n",
              f"meas tran short_n integ current_n from={middle:g}n to={stop:g}n",
              "echo short_circuit $&short_p $&short_n"]
    return text.replace("\necho energy_arc", "\n" + "\n".join(probes) + "\necho energy_arc", 1)


def test_inverter_energy_less_its_short_circuit_meets_the_hand_figure(tmp_path):
    cycle = energy.arcs("inv", PORTS)
    output = spice.run(short_circuit_deck(3.3, cycle), tmp_path, "short")
    [(total, _, _)] = energy.read(output, cycle, 3.3, 10.0)
    [line] = [line.split()[1:] for line in output.splitlines() if line.startswith("short_circuit")]
    through_p, through_n = (float(word) for word in line)
    assert through_p > 0 and through_n > 0
    short = 3.3 * (through_p + through_n) * 1e15
    hand, capacitance, _ = energy.hand_energy(INVERTER, CELL, "Y", "A", 3.3)
    print(f"inv_1 at 3.3 V: {total:.2f} fJ a cycle less {short:.2f} fJ short-circuit against {hand:.2f} fJ "
          f"({capacitance:.3f} fF)")
    assert energy.compare(total - short, hand) < energy.HAND_LIMIT


@pytest.mark.parametrize("vdd, count_vpb", [(3.3, False), (5.0, True)])
def test_inverter_meets_the_characteriser(tmp_path, vdd, count_vpb):
    """The characteriser's deck, one run an input edge with VPB tied to VPWR, must give the same delays and,
    summed over both edges, the same energy. At 3.3 V VPB's charge is under 0.1% of the energy, and at 5.0 V
    about 2%, so there the bench counts it too."""
    [figure] = energy.measure(INVERTER, CELL, "inv", vdd, 10.0, tmp_path / "bench", count_vpb=count_vpb)
    cell = characterise.Cell(CELL, "inv", 1, 0.0, PORTS, characterise.FUNCTIONS["inv"])
    slew = energy.RAMP_NS * (characterise.HIGH - characterise.LOW)
    points = [characterise.Point("arc", 0, "A", "Y", rising, {}, slew, 0.01) for rising in (True, False)]
    values = characterise.simulate(cell, INVERTER, energy.corner(vdd), points, tmp_path / "characterise")
    falling, rising = (characterise.figures(point, value, vdd, 0.0) for point, value in zip(points, values))
    total = (falling[2] + rising[2]) * 1e3 - 10.0 * vdd ** 2
    print(f"inv_1 at {vdd:g} V: bench {figure.energy_fj:.3f} fJ, {figure.rise_ps:.2f} ps rise, "
          f"{figure.fall_ps:.2f} ps fall; characteriser {total:.3f} fJ, {rising[0] * 1e3:.2f} ps rise, "
          f"{falling[0] * 1e3:.2f} ps fall")
    assert figure.energy_fj == pytest.approx(total, rel=0.01)
    assert figure.rise_ps == pytest.approx(rising[0] * 1e3, rel=0.01)
    assert figure.fall_ps == pytest.approx(falling[0] * 1e3, rel=0.01)


# Runs of the bench
@pytest.mark.parametrize("supply", energy.SUPPLIES)
def test_a_longer_cycle_moves_no_figure_by_one_percent(central_netlists, tmp_path, supply):
    cell = "edtrak__a21oi_1"
    netlist = central_netlists[cell]
    normal = energy.measure(netlist, cell, "a21oi", supply, None, tmp_path / "normal")
    longer = energy.measure(netlist, cell, "a21oi", supply, None, tmp_path / "longer", half_ns=2 * energy.HALF_NS)
    for short, long in zip(normal, longer):
        print(f"a21oi_1 {short.arc.label} at {supply:g} V: {short.energy_fj:.3f} fJ and {long.energy_fj:.3f} fJ, "
              f"average {short.average_ps:.2f} ps and {long.average_ps:.2f} ps")
        assert long.energy_fj == pytest.approx(short.energy_fj, rel=0.01)
        assert long.rise_ps == pytest.approx(short.rise_ps, rel=0.01)
        assert long.fall_ps == pytest.approx(short.fall_ps, rel=0.01)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(EnergyError, match="cannot read the netlist"):
        energy.measure(tmp_path / "none.spice", CELL, "inv", 3.3, 10.0, tmp_path)
    with pytest.raises(EnergyError, match="cannot read"):
        energy.hand_energy(tmp_path / "none.spice", CELL, "Y", "A", 3.3)


@pytest.mark.parametrize("supply, load, ramp, message", [
    (0.0, 10.0, 0.2, "positive voltage"),
    (3.3, float("nan"), 0.2, "capacitance in fF"),
    (3.3, 10.0, 0.0, "ramp"),
    (3.3, 10.0, energy.HALF_NS, "ramp"),
])
def test_a_bench_out_of_range_fails(tmp_path, supply, load, ramp, message):
    with pytest.raises(EnergyError, match=message):
        energy.measure(INVERTER, CELL, "inv", supply, load, tmp_path, ramp_ns=ramp)


def test_netlist_without_the_subcircuit_fails(tmp_path):
    with pytest.raises(EnergyError, match="holds no .subckt edtrak__inv_2"):
        energy.measure(INVERTER, "edtrak__inv_2", "inv", 3.3, 10.0, tmp_path)


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(INVERTER.read_text().replace(PFET, "nokit_pfet"))
    with pytest.raises(EnergyError, match="ngspice"):
        energy.measure(netlist, CELL, "inv", 3.3, 10.0, tmp_path / "run")


def test_output_that_never_switches_fails(tmp_path):
    with pytest.raises(EnergyError, match="delay_first"):
        energy.measure(STUCK, CELL, "inv", 3.3, 10.0, tmp_path)


def test_command_line_prints_the_table(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(INVERTER, extracted / f"{CELL}.spice")
    assert energy.main([CELL, "--extracted", str(extracted), "--work", str(tmp_path / "work"),
                        "--supplies", "3.3"]) == 0
    printed_text = capsys.readouterr().out
    print(printed_text)
    assert f"| {CELL} | A | 3.3 | 10 |" in printed_text


def test_command_line_with_a_missing_netlist_fails(tmp_path):
    assert energy.main([CELL, "--extracted", str(tmp_path), "--work", str(tmp_path / "work"),
                        "--supplies", "3.3"]) == 1


# Extraction of the kit's cells
def test_extraction_meets_signoff_on_an_own_cell(central_netlists, tmp_path):
    """Magic's two runs on the GDS that signoff extract writes must give the bench's figures of signoff's own
    netlist. a21oi_1 has unlabelled inner nets, which Magic names differently in the two runs."""
    cell = "edtrak__a21oi_1"
    gds = central_netlists[cell].with_suffix(".gds")
    netlist = energy.extract(gds, cell, tmp_path / "extract")
    ours = energy.measure(netlist, cell, "a21oi", 3.3, None, tmp_path / "ours")
    theirs = energy.measure(central_netlists[cell], cell, "a21oi", 3.3, None, tmp_path / "theirs")
    for mine, signoff in zip(ours, theirs):
        print(f"{mine.arc.label}: {mine.energy_fj:.3f} fJ against {signoff.energy_fj:.3f} fJ, "
              f"{mine.average_ps:.2f} ps against {signoff.average_ps:.2f} ps")
        assert mine.energy_fj == pytest.approx(signoff.energy_fj, rel=0.005)
        assert mine.average_ps == pytest.approx(signoff.average_ps, rel=0.005)


RC_RUN = """.subckt flat A VGND VNB Y
X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
R0 Y Y.t0 10
R1 Y.t0 Y.t1 20
R2 A A.t0 30
R3 VGND VGND.t0 40
C9 Y.t0 VNB 1f
.ends
"""
C_RUN = """.subckt flat A VGND VNB Y
C0 A Y 0.3f
C1 Y VNB 0.2f
C2 A VGND 4e-17
.ends
"""


def test_merge_spreads_capacitance_over_the_pieces_of_each_net():
    text = energy.merge("cell", RC_RUN, C_RUN, substrate="VNB")
    print(text)
    lines = text.splitlines()
    assert lines[1] == ".subckt cell A VGND VNB Y" and lines[-1] == ".ends cell"
    assert "X0 Y__t0 A__t0 VGND__t0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5" in lines
    capacitors = [line.split() for line in lines if line.startswith("Cw")]
    assert [(words[1], words[2], float(words[3])) for words in capacitors] == [
        ("A__t0", "Y__t0", 1.5e-16), ("A__t0", "Y__t1", 1.5e-16), ("Y__t0", "VNB", 1e-16), ("Y__t1", "VNB", 1e-16),
        ("A__t0", "VGND__t0", 4e-17)]
    assert sum(line.startswith("Rw") for line in lines) == 4


@pytest.mark.parametrize("rc_run, c_run, message", [
    (RC_RUN, C_RUN.replace("C2 A VGND", "C2 A B"), "on B, which the RC extraction lacks"),
    (RC_RUN, C_RUN.replace("0.3f", "0.3q"), "cannot read the capacitance"),
    (RC_RUN.replace("X0", "* X0"), C_RUN, "holds no device"),
    (RC_RUN.replace(".subckt flat", ".subckt other"), C_RUN, "no single .subckt flat"),
    (RC_RUN.replace("R3 VGND VGND.t0 40", "L3 VGND VGND.t0 1n"), C_RUN, "cannot read the RC extraction's line"),
])
def test_merge_of_a_broken_extraction_fails(rc_run, c_run, message):
    with pytest.raises(EnergyError, match=message):
        energy.merge("cell", rc_run, c_run, substrate="VNB")


def test_kit_cell_names():
    assert energy.kit_cell(f"{energy.KIT_LIBRARY}__a21oi_1") == ("a21oi", 1)
    assert energy.kit_cell(f"{energy.KIT_LIBRARY}__nand2_2") == ("nand2", 2)
    for name in ("nokit__inv_1", f"{energy.KIT_LIBRARY}__dfrtp_1", f"{energy.KIT_LIBRARY}__inv"):
        with pytest.raises(EnergyError, match="no .* cell"):
            energy.kit_cell(name)


def test_kit_run_without_the_kit_gds_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert energy.main(["--kit", f"{energy.KIT_LIBRARY}__inv_1", "--work", str(tmp_path / "work")]) == 1
    with pytest.raises(EnergyError, match="no GDS"):
        energy.extract(tmp_path / "nokit.gds", CELL, tmp_path / "extract")
