"""Sizing study tests"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from edtrak import sizing, spice
from edtrak.sizing import Point, SizingError

ROOT = Path(__file__).resolve().parent.parent


def table(averages, start=1.0, step=0.5):
    """Points with rise and fall unequal about each average."""
    points = []
    for index, average in enumerate(averages):
        ratio = round(start + step * index, 3)
        points.append(Point(ratio, ratio * 0.75, average + 5, average - 5))
    return points


def crossing(differences, start=2.0, step=0.1):
    """Points whose rise less fall are the given differences."""
    return [Point(round(start + step * index, 3), 0.0, 100 + difference, 100)
            for index, difference in enumerate(differences)]


@pytest.mark.parametrize("averages, least", [
    ([130, 120, 110], 2.0),
    ([110, 120, 130], 1.0),
    ([125, 110, 115], 1.5),
    ([115, 110, 125], 1.5),
])
def test_least_average_is_found_wherever_it_is(averages, least):
    print(f"least of {averages}")
    assert sizing.least_average(table(averages)) == least


def test_empty_sweep_has_no_least():
    with pytest.raises(SizingError, match="empty sweep"):
        sizing.least_average([])


def test_equalising_ratio_is_interpolated():
    # Rise less fall is +10 ps at 2.0 and -2 ps at 2.1, so they meet 10/12 of the way: 2.0833
    points = [Point(2.0, 1.5, 150, 140), Point(2.1, 1.575, 145, 147), Point(2.2, 1.65, 141, 152)]
    assert sizing.equalising(points) == pytest.approx(2.0 + 0.1 * 10 / 12)
    assert sizing.equalising(list(reversed(points))) == pytest.approx(2.0833333)


def test_equalising_ratio_on_a_grid_point():
    assert sizing.equalising(crossing([4, 0, -3])) == pytest.approx(2.1)
    assert sizing.equalising(crossing([4, 2, 0])) == pytest.approx(2.2)


@pytest.mark.parametrize("differences, count", [([5, 3, 1], 0), ([-1, -3], 0), ([3, -1, 2, -4], 3)])
def test_equalising_ratio_needs_exactly_one_crossing(differences, count):
    with pytest.raises(SizingError, match=f"cross {count} times"):
        sizing.equalising(crossing(differences))


def sweeps(first_least, second_least):
    """Two supplies on one grid, each with its least average at the given ratio and rise crossing fall once."""
    ratios = [round(1.8 + 0.01 * index, 2) for index in range(61)]
    tables = {}
    for vdd, least in ((3.3, first_least), (5.0, second_least)):
        tables[vdd] = [Point(ratio, ratio * 0.75, 100 + 50 * (ratio - least) ** 2 + 20 * (2.05 - ratio),
                             100 + 50 * (ratio - least) ** 2 - 20 * (2.05 - ratio)) for ratio in ratios]
    return tables


def test_supplies_just_inside_ten_percent_take_the_mean():
    # 2.19 is 9.5% above 2.0, and the mean 2.095 gives Wp 1.57125, which is 1.57 on the grid
    choice = sizing.choose(sweeps(2.0, 2.19))
    print(choice.rule)
    assert not choice.disagree
    assert choice.spread == pytest.approx(0.095)
    assert choice.ratio == pytest.approx(2.095)
    assert choice.wp == pytest.approx(1.57)
    assert choice.equal[3.3] == pytest.approx(2.05)


def test_supplies_just_past_ten_percent_take_the_least_sum():
    # 2.1 is 10.5% above 1.9, and the summed averages are least halfway between, at 2.0
    choice = sizing.choose(sweeps(1.9, 2.1))
    print(choice.rule)
    assert choice.disagree
    assert choice.spread == pytest.approx(0.2 / 1.9)
    assert choice.ratio == 2.0
    assert choice.wp == 1.5
    assert "more than the 10% limit" in choice.rule


def test_least_sum_does_not_depend_on_the_order_of_the_supplies():
    tables = sweeps(2.3, 2.0)
    assert sizing.choose(tables).ratio == sizing.choose({3.3: tables[5.0], 5.0: tables[3.3]}).ratio == 2.15


@pytest.mark.parametrize("first, second", [(1.8, 2.0), (2.0, 2.4)])
def test_least_at_the_end_of_a_sweep_is_an_error(first, second):
    with pytest.raises(SizingError, match="does not bracket"):
        sizing.choose(sweeps(first, second))


def test_diffusion_matches_the_extracted_inverter():
    # Magic wrote ad = 0.23625 and pd = 2.13 for inv_1's 0.75 um n device
    shape = sizing.geometry()
    area, perimeter = sizing.diffusion(shape, "w", "end")
    assert eval(area.strip("{}"), {"w": 0.75}) == pytest.approx(0.23625)
    assert eval(perimeter.strip("{}"), {"w": 0.75}) == pytest.approx(2.13)
    area, perimeter = sizing.diffusion(shape, "w", "contact")
    assert eval(area.strip("{}"), {"w": 1.0}) == pytest.approx(0.17)
    assert eval(perimeter.strip("{}"), {"w": 1.0}) == pytest.approx(1.34)


OUTPUT = """Circuit: * Unit inverter sweep at 3.3 V
No. of Data Rows : 6520
rise                =  1.545710e-10 targ=  1.321624e-09 trig=  1.167053e-09
sizing 0 rise 1.54571E-10 fall 1.20057E-10
sizing 1 rise 1.40441E-10 fall 1.47828E-10
"""


def test_measures_are_read():
    assert sizing.read_delays(OUTPUT, 2) == [(1.54571e-10, 1.20057e-10), (1.40441e-10, 1.47828e-10)]


@pytest.mark.parametrize("text, count, message", [
    (OUTPUT + "Error: measure  fall  trig(TRIG) : out of interval\nsizing 2 rise 1E-10 fall \n", 3, "measure failed"),
    (OUTPUT + " meas tran fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1 failed!\n", 2, "measure failed"),
    ("Error: parameter 'wq' not found,\n   command 'alterparam' skipped\n" + OUTPUT, 2, "reported an error"),
    (OUTPUT + "sizing 2 rise 1E-10 fall \n", 3, "cannot read"),
    (OUTPUT + "sizing 2 rise 1E-10 fall 1.2E-1O\n", 3, "cannot read"),
    (OUTPUT + "sizing 2 rise 1E-10 fall 2E-10 extra\n", 3, "cannot read"),
    (OUTPUT.replace("sizing 1", "sizing 0"), 2, "unexpected case 0"),
    (OUTPUT, 3, r"no result for cases \[2\]"),
    (OUTPUT.replace("1.40441E-10", "0"), 2, "not positive"),
    (OUTPUT.replace("1.40441E-10", "-1.40441E-10"), 2, "not positive"),
    (OUTPUT.replace("1.20057E-10", "nan"), 2, "not positive"),
    ("\x00\x17garbage\nsizing\n", 1, "cannot read"),
    ("", 1, r"no result for cases \[0\]"),
])
def test_failed_or_garbled_output_is_an_error(text, count, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_delays(text, count)


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="ngspice is not on PATH"):
        sizing.simulate("* empty\n.end\n", tmp_path / "run", "empty")


def test_failed_ngspice_run_is_an_error(tmp_path):
    with pytest.raises(SizingError, match="ngspice exited"):
        sizing.simulate("* Missing models\n.lib /nonexistent/nokit.lib tt\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n",
                        tmp_path, "broken")


# A second testbench, written by hand: the kit unit (Wp/Wn 2) at tt, 3.3 V, driven by a copy of itself from a
# 200 ps ramp into four copies with open outputs, with the diffusion that Magic extracted for inv_1
HAND = """* Hand-written FO4 inverter check at 3.3 V
.lib {models} tt
.temp 25
.subckt unit in out vdd
Xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.75 ad=0.23625 as=0.23625 pd=2.13 ps=2.13
Xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.5 ad=0.4725 as=0.4725 pd=3.63 ps=3.63
.ends
Vsupply vdd 0 3.3
Vramp ramp 0 pwl(0 0 0.5n 0 0.7n 3.3 3.5n 3.3 3.7n 0)
X1 ramp in vdd unit
X2 in out vdd unit
X3 out open3 vdd unit
X4 out open4 vdd unit
X5 out open5 vdd unit
X6 out open6 vdd unit
.tran 1p 6.5n
.meas tran out_rising trig v(in) val=1.65 fall=1 targ v(out) val=1.65 rise=1
.meas tran out_falling trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
.end
"""


def hand_run(folder):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spice.startup())
    (folder / "hand.sp").write_text(HAND.format(models=sizing.kit_models()))
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for name in ("out_rising", "out_falling"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        assert len(found) == 1, f"{name} not measured:\n{done.stdout}"
        values[name] = float(found[0])
    return values["out_rising"], values["out_falling"]


def reported(path, vdd=3.3, ratio="2.00"):
    """Rise and fall in ps of one row of the schematic study's sweep table."""
    lines = path.read_text().splitlines()
    header = next((line for line in lines if line.startswith("| Wp/Wn |")), None)
    assert header, f"{path} has no sweep table"
    columns = [cell.strip() for cell in header.strip("|").split("|")]
    row = next((line for line in lines if line.startswith(f"| {ratio} |")), None)
    assert row, f"{path} has no row for Wp/Wn {ratio}"
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    return float(cells[columns.index(f"rise {vdd:.1f} V")]), float(cells[columns.index(f"fall {vdd:.1f} V")])


def test_delay_against_a_hand_written_deck(tmp_path):
    shape = sizing.geometry()
    print("running the study's deck and the hand-written deck at tt, 3.3 V, Wp/Wn 2")
    with ThreadPoolExecutor(max_workers=2) as pool:
        study = pool.submit(sizing.sweep, 3.3, [2.0], tmp_path / "study", shape)
        hand = pool.submit(hand_run, tmp_path / "hand")
        (point,), (rise, fall) = study.result(), hand.result()
    print(f"study rise {point.rise * 1e12:.1f} ps, fall {point.fall * 1e12:.1f} ps; "
          f"hand rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps")
    assert point.wp == 1.5
    assert point.rise == pytest.approx(rise, rel=0.02)
    assert point.fall == pytest.approx(fall, rel=0.02)

    # The committed report must hold the same point
    report_rise, report_fall = reported(ROOT / "reports" / "sizing_schematic.md")
    print(f"report rise {report_rise} ps, fall {report_fall} ps")
    assert report_rise == pytest.approx(rise * 1e12, rel=0.02)
    assert report_fall == pytest.approx(fall * 1e12, rel=0.02)


# Drawn cells

def test_buffer_stages_keep_their_own_widths():
    rules, cells = sizing.library(["edtrak__buf_2", "edtrak__buf_4"])

    # buf_4's first stage is 2.5 units, two fingers of 0.94/1.69 ahead of three of 1.0/1.8
    devices = {device.name: device for device in sizing.drawn(rules, cells["edtrak__buf_4"])}
    print({name: (device.count, device.width) for name, device in devices.items()})
    assert (devices["MN1"].count, devices["MN1"].width, devices["MP1"].width) == (2, 0.94, 1.69)
    assert (devices["MN2"].count, devices["MN2"].width, devices["MP2"].width) == (3, 1.0, 1.8)
    assert (devices["MN1"].drain, devices["MN2"].gate, devices["MN2"].drain) == ("mid", "mid", "Y")

    # buf_2's first stage is 1.25 units in one finger, wider than its output fingers
    devices = {device.name: device for device in sizing.drawn(rules, cells["edtrak__buf_2"])}
    assert (devices["MN1"].count, devices["MN1"].width, devices["MP1"].width) == (1, 0.94, 1.69)
    assert (devices["MN2"].count, devices["MN2"].width, devices["MP2"].width) == (2, 0.75, 1.35)


def test_stack_copies_have_their_own_inner_nets():
    rules, cells = sizing.library(["edtrak__nand2_2", "edtrak__a21oi_2"])
    devices = sizing.drawn(rules, cells["edtrak__nand2_2"])
    print([(device.name, device.drain, device.source) for device in devices])
    assert len(devices) == 8
    inner = {(device.name, device.source) for device in devices if device.name.startswith("MNA")}
    assert inner == {("MNA_1", "inner_n_1"), ("MNA_2", "inner_n_2")}
    assert all(device.count == 1 and device.width == (0.75 if device.kind == "n" else 1.35) for device in devices)
    devices = sizing.drawn(rules, cells["edtrak__a21oi_2"])
    assert len(devices) == 12
    assert {device.drain for device in devices if device.name.startswith("MPA1")} == {"inner_p_1", "inner_p_2"}


def test_each_input_keeps_its_own_width():
    # a21oi_1's B1 n device is the unit, narrower than the n stack beside it
    rules, cells = sizing.library(["edtrak__a21oi_1"])
    widths = {device.name: device.width for device in sizing.drawn(rules, cells["edtrak__a21oi_1"])}
    print(widths)
    assert widths == {"MNB1": 0.75, "MNA1": 0.875, "MNA2": 0.875, "MPB1": 1.35, "MPA1": 1.35, "MPA2": 1.35}


def test_strip_of_one_finger_is_a_cell_end():
    shape = sizing.geometry()
    assert sizing.terminal(shape, 0.75, 1, "strip") == pytest.approx((0.23625, 2.13))

    # Three fingers of 1.0: two ends of 0.315 and two shared boundaries of 0.34 over six terminals
    area, perimeter = sizing.terminal(shape, 1.0, 3, "strip")
    assert area == pytest.approx((2 * 0.315 + 2 * 0.34) / 6)
    assert perimeter == pytest.approx((2 * 2.63 + 2 * 2.68) / 6)


def garbled(text):
    def run(deck, folder, name):
        return text
    return run


@pytest.mark.parametrize("text, message", [
    ("", r"no result for cases \[0, 1\]"),
    ("sizing 0 rise 1.8E-4 fall 2.4E-4\nsizing 1 rise 3.6E-4 fall -4.8E-4\n", "not positive"),
    ("sizing 0 rise 1.8E-4 fall 2.4E-4\nsizing 1 rise 3.6E-4 fall 4.8E-4 uA\n", "cannot read"),
])
def test_garbled_drive_run_is_an_error(monkeypatch, text, message):
    monkeypatch.setattr(sizing, "simulate", garbled(text))
    monkeypatch.setattr(sizing, "kit_models", lambda: "/models.lib")
    rules, cells = sizing.library(["edtrak__inv_1", "edtrak__inv_2"])
    with pytest.raises(SizingError, match=message):
        sizing.currents(cells, 3.3, "/nonexistent", sizing.geometry(), rules)


# Drive ratio

@pytest.mark.parametrize("ratio, drive, flagged", [
    (2 * 1.101, 2, True), (2 * 1.099, 2, False), (4 * 0.899, 4, True), (4 * 0.901, 4, False), (1.0, 1, False),
])
def test_drive_ratio_flag_limit(ratio, drive, flagged):
    assert sizing.off_drive(ratio, drive) == flagged


def ratio_row(cell, drive, rise, fall):
    return sizing.Ratio(cell, drive, 3.3, 1e-4, 1e-4, rise, fall, drive, drive)


@pytest.mark.parametrize("rows, worst", [
    ((ratio_row("inv_2", 2, 2.02, 1.99), ratio_row("inv_4", 4, 3.98, 3.90)), "inv_4"),
    ((ratio_row("inv_4", 4, 3.98, 3.90), ratio_row("inv_2", 2, 2.02, 1.99)), "inv_4"),
    ((ratio_row("inv_2", 2, 2.06, 1.99), ratio_row("inv_4", 4, 3.98, 3.90)), "inv_2"),
    ((ratio_row("inv_4", 4, 3.98, 3.90), ratio_row("inv_2", 2, 1.99, 2.06)), "inv_2"),
])
def test_largest_departure_is_found_in_either_order(rows, worst):
    # inv_4's fall of 3.90 departs by 2.5%; inv_2's 2.06 departs by 3%
    row = sizing.largest_departure(rows)
    print(f"largest departure {row.cell}, {sizing.departure(row):.3f}")
    assert row.cell == worst


def test_no_drive_ratios_is_an_error():
    with pytest.raises(SizingError, match="no drive ratios"):
        sizing.largest_departure([])


def test_ratio_without_its_reference_is_an_error():
    rules, cells = sizing.library(["edtrak__buf_2"])
    with pytest.raises(SizingError, match="inv_1, which was not simulated"):
        sizing.ratios(cells, {3.3: {"edtrak__buf_2": (1e-4, 1e-4)}}, rules)


# One n and one p device of the unit, each at VDD/2 with its gate fully on, written by hand
DEVICES = """* Hand-written unit device currents at 3.3 V
.lib {models} tt
.temp 25
Vgate gate 0 3.3
Vhalf half 0 1.65
Vsupply vdd 0 3.3
Xn half gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.75
Xp half 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.35
.control
op
let n_current = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id]
let p_current = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "hand n $&n_current p $&p_current"
.endc
.end
"""


def hand_currents(folder):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spice.startup())
    (folder / "devices.sp").write_text(DEVICES.format(models=sizing.kit_models()))
    done = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^hand n (\S+) p (\S+)$", done.stdout, re.M)
    assert len(found) == 1, f"device currents not printed:\n{done.stdout}"
    return float(found[0][0]), float(found[0][1])


def reported_ratio(path, cell, vdd=3.3):
    """Rise and fall ratio of one row of the schematic study's drive table."""
    lines = path.read_text().splitlines()
    header = next((line for line in lines if line.startswith("| cell | drawn | k |")), None)
    assert header, f"{path} has no drive ratio table"
    columns = [cell.strip() for cell in header.strip("|").split("|")]
    row = next((line for line in lines if line.startswith(f"| {cell} |")), None)
    assert row, f"{path} has no drive row for {cell}"
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    return (float(cells[columns.index(f"rise ratio {vdd:.1f} V")]),
            float(cells[columns.index(f"fall ratio {vdd:.1f} V")]))


def test_drive_against_hand_written_devices(tmp_path):
    shape = sizing.geometry()
    rules, cells = sizing.library(["edtrak__inv_1", "edtrak__inv_2"])
    print("running the study's drive deck and a hand-written device deck at tt, 3.3 V")
    with ThreadPoolExecutor(max_workers=2) as pool:
        study = pool.submit(sizing.currents, cells, 3.3, tmp_path / "study", shape, rules)
        hand = pool.submit(hand_currents, tmp_path / "hand")
        measured, (n_current, p_current) = study.result(), hand.result()
    rise, fall = measured["edtrak__inv_1"]
    print(f"study inv_1 rise {rise * 1e6:.1f} uA, fall {fall * 1e6:.1f} uA; "
          f"hand p {p_current * 1e6:.1f} uA, n {n_current * 1e6:.1f} uA")

    # The unit's n and p currents differ by more than the tolerance, so a swapped edge would fail
    assert abs(n_current / p_current - 1) > 0.1
    assert rise == pytest.approx(p_current, rel=0.01)
    assert fall == pytest.approx(n_current, rel=0.01)
    (row,) = [row for row in sizing.ratios(cells, {3.3: measured}, rules) if row.cell == "edtrak__inv_2"]
    print(f"inv_2 over inv_1: rise {row.rise_ratio:.3f}, fall {row.fall_ratio:.3f}")
    assert row.rise_ratio == pytest.approx(2, rel=0.02)
    assert row.fall_ratio == pytest.approx(2, rel=0.02)

    # The committed report must hold the same ratio
    report_rise, report_fall = reported_ratio(ROOT / "reports" / "sizing_schematic.md", "inv_2")
    print(f"report inv_2 rise ratio {report_rise}, fall ratio {report_fall}")
    assert report_rise == pytest.approx(2, rel=0.02)
    assert report_fall == pytest.approx(2, rel=0.02)
