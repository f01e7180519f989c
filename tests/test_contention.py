"""Level shifter sizing tests"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from edtrak import contention, drives, rules, spice
from edtrak.contention import ContentionError, Corner, Powerup, Static, Switching

ROOT = Path(__file__).resolve().parent.parent
CORNERS, LIMITS = contention.specification()
CONTENTION = contention.corner_named(CORNERS, contention.CONTENTION)
TYPICAL = contention.corner_named(CORNERS, "tt_025C_3v30_lv1v80")
WINDOW = contention.WINDOW_NS


@pytest.fixture(scope="module")
def chosen_netlist(tmp_path_factory):
    """The drive table's level shifter, netlisted from its template by xschem."""
    entry = drives.load()[contention.CELL]
    return contention.netlist(entry, tmp_path_factory.mktemp("chosen"))


# Specification
def test_specification_gives_every_corner_and_limit():
    names = [corner.name for corner in CORNERS]
    print("corners:", names, LIMITS)
    assert names == ["tt_025C_3v30_lv1v80", "ss_125C_3v00_lv1v60", "tt_025C_5v00_lv1v80", "ss_125C_4v50_lv1v60",
                     "sf_n40C_5v50_lv1v60"]
    assert CONTENTION == Corner("sf_n40C_5v50_lv1v60", "sf", -40.0, 5.5, 1.6)
    assert contention.corner_named(CORNERS, "ss_125C_3v00_lv1v60").res == "high"
    assert LIMITS == contention.Limits(200.0, 20.0, 3.0, 1.0)


SPEC = """[[corner]]
name = "tt"
process = "tt"
temp = 25
vdd = 3.3
params = {vlv = 1.8}

[[spec]]
figure = "static.current_na"
max = 200

[[spec]]
figure = "static.current_na"
max = 20
stretch = true

[[spec]]
figure = "shift.delay_ns"
max = 3.0

[[spec]]
figure = "shift.delay_ns"
max = 1.0
stretch = true
"""


@pytest.mark.parametrize("text, message", [
    (SPEC.replace("params = {vlv = 1.8}\n", ""), "a corner lacks"),
    (SPEC.replace("max = 3.0", "min = 3.0"), "no positive max for shift.delay_ns"),
    (SPEC.replace("max = 20\n", "max = 0\n"), r"static.current_na \(stretch\)"),
    (SPEC + '[[spec]]\nfigure = "shift.delay_ns"\nmax = 2.0\n', "two rows of shift.delay_ns"),
    (SPEC.replace("[[corner]]", "[[corners]]"), "no corner"),
    (SPEC.replace("vdd = 3.3", "vdd = "), "malformed"),
])
def test_specification_without_a_corner_or_row_fails(tmp_path, text, message):
    path = tmp_path / "lsbuf.limits.toml"
    path.write_text(text)
    with pytest.raises(ContentionError, match=message):
        contention.specification(path)


def test_specification_of_one_corner(tmp_path):
    path = tmp_path / "lsbuf.limits.toml"
    path.write_text(SPEC)
    assert contention.specification(path) == ([Corner("tt", "tt", 25.0, 3.3, 1.8)], LIMITS)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(ContentionError, match="cannot read"):
        contention.specification(tmp_path / "nokit.limits.toml")
    with pytest.raises(ContentionError, match="no corner nokit"):
        contention.corner_named(CORNERS, "nokit")


# Candidates
def test_coarse_grid_and_two_finger_widths():
    widths = contention.coarse_widths()
    print("grid:", widths)
    assert widths[:3] == [0.42, 0.45, 0.5] and widths[-1] == 2.0 and len(widths) == 33
    entry = drives.load()[contention.CELL]
    assert contention.two_finger_widths(entry) == [1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 2.0]
    table = rules.load()
    assert contention.fingers(contention.candidate(entry, 2, 1.0), table) == (1, 1.0)
    assert contention.fingers(contention.candidate(entry, 2, 1.005), table) == (2, 0.505)
    with pytest.raises(ContentionError, match="does not fold into two fingers"):
        contention.two_finger_widths(contention.candidate(entry, 2, 0.9))


def test_chosen_design_keeps_two_fingers_and_stack_two():
    entry = drives.load()[contention.CELL]
    contention.check_chosen(entry)
    with pytest.raises(ContentionError, match="latch_stack is 3"):
        contention.check_chosen(contention.candidate(entry, 3, 1.5))
    with pytest.raises(ContentionError, match="does not fold into two fingers"):
        contention.check_chosen(contention.candidate(entry, 2, 1.0))


# Least width
@pytest.mark.parametrize("points", [
    [(0.75, False), (0.8, True), (0.9, True)],
    [(0.9, True), (0.8, True), (0.75, False)],
    [(0.8, True), (0.75, False), (0.9, True)],
])
def test_least_width_in_any_order(points):
    assert contention.least(points) == (0.8, 0.75)


@pytest.mark.parametrize("first, second", [((0.42, True), (0.45, True)), ((0.45, True), (0.42, True))])
def test_least_width_at_the_smallest_finger_has_nothing_below(first, second):
    assert contention.least([first, second]) == (0.42, None)


def test_least_width_where_none_switches():
    assert contention.least([(0.5, False), (0.42, False)]) == (None, 0.5)


@pytest.mark.parametrize("points, message", [
    ([(0.7, True), (0.8, False), (0.9, True)], "not monotonic"),
    ([(0.9, False), (0.8, True), (0.7, False)], "not monotonic"),
    ([(0.8, True), (0.8, False)], "measured twice"),
])
def test_least_width_of_a_broken_sweep_fails(points, message):
    with pytest.raises(ContentionError, match=message):
        contention.least(points)


def test_bisection_stops_on_the_grid():
    assert contention.midpoint(0.75, 0.8) == 0.775
    assert contention.midpoint(0.78, 0.8) == 0.79
    assert contention.midpoint(0.78, 0.785) is None


# Waveforms
def cycle_rows(corner=CONTENTION, up=0.6, down=0.7, top=None, bottom=0.0, start=0.0, sag=None, window=WINDOW):
    """Time, A and X of one cycle: X starts at 'start', ramps over 0.2 ns to 'top' from 'up' ns after A's half
    point, and to 'bottom' from 'down' ns after A falls through half; with 'sag', X drops back to that level
    1 ns before the high window ends."""
    top = corner.vdd if top is None else top
    points, stop = contention.stimulus(corner, window)
    words = points.split()
    a_times = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in words[0::2]]
    a_values = [float(word) for word in words[1::2]]
    a_rise = (a_times[1] + a_times[2]) / 2
    a_fall = (a_times[3] + a_times[4]) / 2
    x_points = [(0.0, start), (a_rise + up * 1e-9, start), (a_rise + (up + 0.2) * 1e-9, top)]
    if sag is not None:
        x_points += [(a_rise + (window - 1.2) * 1e-9, top), (a_rise + (window - 1.0) * 1e-9, sag)]
        top = sag
    x_points += [(a_fall + down * 1e-9, top), (a_fall + (down + 0.2) * 1e-9, bottom), (stop * 1e-9, bottom)]

    # Sample both on a common grid with every corner of either
    times = sorted({round(step * 0.01e-9, 15) for step in range(int(stop * 100) + 1)}
                   | {round(time, 15) for time in a_times + [time for time, _ in x_points]})
    return [[time, pwl(a_times, a_values, time), pwl(*zip(*x_points), time)] for time in times]


def pwl(times, values, time):
    for index in range(1, len(times)):
        if time <= times[index]:
            share = (time - times[index - 1]) / (times[index] - times[index - 1]) if times[index] > times[index - 1] \
                else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def test_switching_times_and_delays_from_a_waveform():
    found = contention.switching(cycle_rows(up=0.6, down=0.7), CONTENTION)
    print(found)
    assert found.switches
    assert found.rise_ns == pytest.approx(0.6 + 0.2 * 0.9, abs=1e-6)
    assert found.fall_ns == pytest.approx(0.7 + 0.2 * 0.9, abs=1e-6)
    assert found.delay_rise_ns == pytest.approx(0.7, abs=1e-6)
    assert found.delay_fall_ns == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("up, down, slower", [(0.5, 1.0, 1.1), (1.0, 0.5, 1.1)])
def test_slower_delay_and_switching_time_in_either_order(up, down, slower):
    found = contention.switching(cycle_rows(up=up, down=down), CONTENTION)
    assert found.slower_delay_ns == pytest.approx(slower, abs=1e-6)
    assert found.slower_switch_ns == pytest.approx(max(up, down) + 0.18, abs=1e-6)


@pytest.mark.parametrize("edge", ["up", "down"])
@pytest.mark.parametrize("crossing, switches", [(WINDOW - 0.01, True), (WINDOW + 0.01, False)])
def test_switching_just_either_side_of_the_window(edge, crossing, switches):
    # X passes 90% or 10% of VDD 0.18 ns into its 0.2 ns ramp
    times = {"up": 0.6, "down": 0.7, edge: crossing - 0.18}
    found = contention.switching(cycle_rows(**times), CONTENTION)
    print(edge, crossing, found)
    assert found.switches is switches


@pytest.mark.parametrize("share, switches", [(0.901, True), (0.899, False)])
def test_switching_just_either_side_of_the_high_threshold(share, switches):
    found = contention.switching(cycle_rows(top=share * CONTENTION.vdd), CONTENTION)
    assert found.switches is switches


@pytest.mark.parametrize("share, switches", [(0.099, True), (0.101, False)])
def test_switching_just_either_side_of_the_low_threshold(share, switches):
    found = contention.switching(cycle_rows(bottom=share * CONTENTION.vdd), CONTENTION)
    assert found.switches is switches


@pytest.mark.parametrize("share, switches", [(0.099, True), (0.101, False)])
def test_switching_needs_x_low_before_a_rises(share, switches):
    found = contention.switching(cycle_rows(start=share * CONTENTION.vdd), CONTENTION)
    assert found.switches is switches


@pytest.mark.parametrize("share, switches", [(0.901, True), (0.899, False)])
def test_switching_needs_x_held_to_the_end_of_the_window(share, switches):
    found = contention.switching(cycle_rows(sag=share * CONTENTION.vdd), CONTENTION)
    assert found.switches is switches


def test_x_that_never_rises_has_no_switching_time():
    found = contention.switching(cycle_rows(top=0.0), CONTENTION)
    assert not found.switches and found.rise_ns is None and found.slower_switch_ns is None
    assert found.delay_rise_ns is None and found.slower_delay_ns is None


def test_waveform_without_a_cycle_of_a_fails():
    rows = [[row[0], 0.0, row[2]] for row in cycle_rows()]
    with pytest.raises(ContentionError, match="does not rise and fall"):
        contention.switching(rows, CONTENTION)
    with pytest.raises(ContentionError, match="less than the 30 ns window"):
        contention.switching(cycle_rows(), CONTENTION, window_ns=30.0)


def write_wave(path, rows, names=("v(a)", "v(x)")):
    path.write_text(" ".join(("time",) + tuple(names)) + "\n"
                    + "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def test_waveform_file_reads_back(tmp_path):
    rows = cycle_rows()
    found = contention.read_wave(write_wave(tmp_path / "wave.txt", rows), ["v(a)", "v(x)"])
    assert len(found) == len(rows) and found[5] == pytest.approx(rows[5])


@pytest.mark.parametrize("text, message", [
    ("", "the header is not"),
    ("time v(a)\n0 0\n1 1\n2 2\n", "the header is not"),
    ("time v(a) v(x)\n0 0 0\n1e-9 1 nan\n2e-9 0 0\n", "cannot read the row"),
    ("time v(a) v(x)\n0 0 0\n1e-9 1 x\n2e-9 0 0\n", "cannot read the row"),
    ("time v(a) v(x)\n0 0 0\n1e-9 1\n2e-9 0 0\n", "cannot read the row"),
    ("time v(a) v(x)\n0 0 0\n1e-9 1 1\n1e-9 0 0\n", "time does not increase"),
    ("time v(a) v(x)\n0 0 0\n1e-9 1 1\n", "too few"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ContentionError, match=message):
        contention.read_wave(path, ["v(a)", "v(x)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ContentionError, match="cannot read the waveform"):
        contention.read_wave(tmp_path / "wave.txt", ["v(a)", "v(x)"])


# Delay limit
def cycle_with(rise, fall):
    return Switching(5.5, WINDOW, 0.0, 1.0, 1.0, 5.5, 0.0, rise, fall)


@pytest.mark.parametrize("rise, fall, met", [
    (2.999, 1.0, True), (3.001, 1.0, False), (1.0, 2.999, True), (1.0, 3.001, False)])
def test_delay_just_either_side_of_the_limit(rise, fall, met):
    assert contention.delay_met(cycle_with(rise, fall), LIMITS.delay_ns) is met
    found = contention.misses({"corner": (cycle_with(rise, fall), [static_point(1.0)])}, [], LIMITS)
    assert bool(found) is not met


def test_delay_of_a_cycle_that_does_not_switch_fails():
    stalled = Switching(5.5, WINDOW, 0.0, None, 1.0, 3.0, 0.0, 0.5, 0.5)
    assert not contention.delay_met(stalled, LIMITS.delay_ns)
    assert contention.misses({"corner": (stalled, [static_point(1.0)])}, [], LIMITS) == [
        "X does not follow A at corner"]


@pytest.mark.parametrize("slow_first", [False, True])
def test_largest_delay_over_the_corners_in_either_order(slow_first):
    study = synthetic_study()
    slow, fast = CORNERS[1].name, CORNERS[3].name
    if slow_first:
        slow, fast = fast, slow
    study.widths[(slow, 2, 1.5)] = cycle_with(1.4, 0.5)
    study.widths[(fast, 2, 1.5)] = cycle_with(0.9, 1.2)
    assert study.worst_delay(1.5) == 1.4
    study.widths[(fast, 2, 1.5)] = Switching(5.5, WINDOW, 0.0, None, 1.0, 3.0, 0.0, 0.5, 0.5)
    assert study.worst_delay(1.5) is None


# Static current
def static_point(total, a_high=False):
    return Static(a_high, total - 1.0, 1.0, 0.0)


def static_text(vpwr=(-1e-11, -1.1e-11), lvpwr=(-4e-14, -1.4e-12), x=(2e-9, 3.3), a=(0.0, 1.8)):
    return "".join(f"static_point {index} {a[index]:g} {vpwr[index]:g} {lvpwr[index]:g} {x[index]:g}\n"
                   for index in (0, 1))


def test_static_currents_are_drawn_currents_in_nanoamperes():
    low, high = contention.read_static(static_text(), TYPICAL)
    print(low, high)
    assert (low.a_high, high.a_high) == (False, True)
    assert (low.vpwr_na, low.lvpwr_na) == pytest.approx((0.01, 4e-5))
    assert high.total_na == pytest.approx(0.011 + 0.0014)


@pytest.mark.parametrize("totals, worst", [((3.0, 5.0), 5.0), ((5.0, 3.0), 5.0)])
def test_worst_static_point_in_either_order(totals, worst):
    points = [static_point(totals[0]), static_point(totals[1], True)]
    assert contention.worst_static(points).total_na == worst
    with pytest.raises(ContentionError, match="no static current"):
        contention.worst_static([])


@pytest.mark.parametrize("total, met", [(199.9, True), (200.1, False)])
@pytest.mark.parametrize("high_first", [False, True])
def test_static_current_just_either_side_of_the_limit(total, met, high_first):
    points = [static_point(total, True), static_point(1.0)] if high_first else [static_point(1.0),
                                                                                static_point(total, True)]
    found = contention.misses({"corner": (cycle_with(1.0, 1.0), points)}, [], LIMITS)
    print(found)
    assert found == ([] if met else [f"the static current at corner is {total:.4g} nA"])


@pytest.mark.parametrize("text, message", [
    (static_text().replace("static_point 1", "static_point 0"), "unexpected point"),
    (static_text().replace("static_point 1", "static_point 2"), "unexpected point"),
    (static_text().splitlines()[0] + "\n", "no operating point with A at LVPWR"),
    ("", "no operating point with A at 0 or LVPWR"),
    (static_text().replace("-1.1e-11", "garbage"), "cannot read"),
    (static_text() + "Error: no such vector i(vlv)\n", "no such vector"),
    (static_text(x=(3.3, 3.3)), "X is at 3.3 V with A at 0 V"),
    (static_text(x=(0.0, 0.0)), "X is at 0 V with A at 1.8 V"),
    (static_text(a=(0.0, 0.0)), "A is at 0 V where it should be held at 1.8 V"),
])
def test_garbled_or_wrong_static_output_fails(text, message):
    with pytest.raises(ContentionError, match=message):
        contention.read_static(text, TYPICAL)


# Power-up
def powerup_text(x=None, current=None, early=3.3):
    values = {"vpwr_first_a0": 0.0, "vpwr_first_a1": 3.3, "lvpwr_first_a0": 0.0, "lvpwr_first_a1": 3.3}
    values.update(x or {})
    lines = []
    for run, level in values.items():
        lines += [f"x_early_{run}=  {early:e}", f"x_{run}          =  {level:e}",
                  f"current_na_{run}=  {(current or {}).get(run, 0.0123):e}"]
    return "\n".join(lines) + "\n"


def test_powerup_runs_read_back():
    runs = contention.read_powerup(powerup_text(), 3.3)
    print(runs)
    assert [(run.order, run.a_high) for run in runs] == [("vpwr_first", False), ("vpwr_first", True),
                                                         ("lvpwr_first", False), ("lvpwr_first", True)]
    assert all(run.settled() for run in runs) and runs[1].x_share == 1.0
    assert contention.misses({}, runs, LIMITS) == []


@pytest.mark.parametrize("run, level, settled", [
    ("vpwr_first_a0", 0.099 * 3.3, True), ("vpwr_first_a0", 0.101 * 3.3, False),
    ("lvpwr_first_a1", 0.901 * 3.3, True), ("lvpwr_first_a1", 0.899 * 3.3, False)])
def test_powerup_level_just_either_side_of_the_threshold(run, level, settled):
    runs = contention.read_powerup(powerup_text(x={run: level}), 3.3)
    assert all(found.settled() for found in runs) is settled
    assert bool(contention.misses({}, runs, LIMITS)) is not settled


@pytest.mark.parametrize("current, met", [(199.9, True), (200.1, False)])
def test_powerup_current_just_either_side_of_the_limit(current, met):
    runs = contention.read_powerup(powerup_text(current={"lvpwr_first_a0": current}), 3.3)
    assert contention.misses({}, runs, LIMITS) == ([] if met else [f"{current:.4g} nA remain after power-up "
                                                                   "(lvpwr_first)"])


@pytest.mark.parametrize("text, message", [
    (powerup_text().replace("current_na_vpwr_first_a1", "current_vpwr_first_a1"), "no measure current_na_vpwr"),
    (powerup_text() + "x_vpwr_first_a0 = 1.0\n", "printed twice"),
    (powerup_text() + "meas tran x_vpwr_first_a0 find v(x_v0) at=12u failed!\n", "failed"),
    (powerup_text().replace("x_lvpwr_first_a0          =  0.000000e+00", "x_lvpwr_first_a0 = garbage"),
     "no measure x_lvpwr_first_a0"),
    ("", "no measure"),
])
def test_garbled_powerup_output_fails(text, message):
    with pytest.raises(ContentionError, match=message):
        contention.read_powerup(text, 3.3)


# Netlists
def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "nokit.spice"
    for run in (lambda: contention.transient(missing, CONTENTION, tmp_path / "cycle"),
                lambda: contention.static(missing, CONTENTION, tmp_path / "static"),
                lambda: contention.powerup(missing, TYPICAL, tmp_path / "powerup"),
                lambda: contention.pull_down_current(missing, CONTENTION, tmp_path / "pull_down")):
        with pytest.raises(ContentionError, match="cannot read the netlist"):
            run()
    assert not (tmp_path / "cycle").exists()


@pytest.mark.parametrize("line, message", [
    (".subckt nokit__lsbuf_1 A LVPWR VGND VNB VPB VPWR X", "no .subckt edtrak__lsbuf_lv2hv_1"),
    (".subckt edtrak__lsbuf_lv2hv_1 A VGND VNB VPB VPWR X", "are not A LVPWR"),
])
def test_netlist_of_another_cell_fails(tmp_path, line, message):
    path = tmp_path / "cell.spice"
    path.write_text(f"{line}\n.ends\n")
    with pytest.raises(ContentionError, match=message):
        contention.cell_ports(path)


def test_extracted_ports_are_taken_in_the_netlist_order(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt edtrak__lsbuf_lv2hv_1 X VPWR VPB VNB VGND LVPWR A\n.ends\n")
    nodes = {port: port.lower() for port in contention.PORTS}
    assert contention.instance(path, nodes) == "Xdut x vpwr vpb vnb vgnd lvpwr a edtrak__lsbuf_lv2hv_1"


def test_bench_without_a_title_line_fails(tmp_path, chosen_netlist):
    bench = tmp_path / "bench.sp"
    bench.write_text(".tran 1n 1u\n.end\n")
    with pytest.raises(ContentionError, match="title line"):
        contention.powerup_deck(chosen_netlist, TYPICAL, bench)
    with pytest.raises(ContentionError, match="cannot read the bench"):
        contention.powerup_deck(chosen_netlist, TYPICAL, tmp_path / "nokit.sp")


# Report section
def test_section_is_replaced_and_the_rest_kept():
    old = "# Sizing study\n\nother cells\n\n## Level shifter\n\nold\n\n### Power-up\n\nold runs\n"
    assert contention.section_of(old) == "## Level shifter\n\nold\n\n### Power-up\n\nold runs\n"
    assert contention.with_section(old, "## Level shifter\n\nnew\n") == \
        "# Sizing study\n\nother cells\n\n## Level shifter\n\nnew\n"
    assert contention.with_section("# Sizing study\n\nother cells\n", "## Level shifter\n\nnew") == \
        "# Sizing study\n\nother cells\n\n## Level shifter\n\nnew\n"
    assert contention.with_section("", "## Level shifter\n\nnew\n") == "## Level shifter\n\nnew\n"
    assert contention.section_of("# Sizing study\n\n## Level shifters elsewhere\n") == ""


def synthetic_study(delay=0.7, static_na=0.01, extracted=None):
    """A study of made-up figures in the shape that the command line gathers."""
    entry = drives.load()[contention.CELL]
    good = cycle_with(delay, 0.5)
    points = {}
    for corner in CORNERS[:1] + [CONTENTION]:
        for depth in contention.DEPTHS:
            points[(corner.name, depth)] = {0.42: cycle_with(0.8, 0.8) if depth > 1 else
                                            Switching(5.5, WINDOW, 0.0, None, None, 0.0, 0.0, None, None),
                                            0.8: cycle_with(0.6, 0.6), 0.9: cycle_with(0.5, 0.5)}
    widths = {(corner.name, 2, width): cycle_with(delay, 0.5) for corner in CORNERS
              for width in contention.two_finger_widths(entry)}
    rows = {corner.name: (good, [static_point(static_na), static_point(static_na, True)]) for corner in CORNERS}
    runs = contention.read_powerup(powerup_text(), 3.3)
    latches = {latch: (0.42 + latch / 10, 0.4 + latch / 10, {corner.name: cycle_with(delay + latch / 10, 0.5)
                                                             for corner in CORNERS})
               for latch in contention.LATCH_WIDTHS}
    return contention.Study(CORNERS, LIMITS, entry, points, [CONTENTION, CORNERS[0]], widths, rows, 1.65e-4, runs,
                            extracted, latches)


def test_report_section_from_made_up_figures():
    text = contention.report(synthetic_study(), "python3 -m edtrak.contention --report x.md", "ngspice-0",
                             "sizing_lsbuf.png", "abc1234")
    print(text)
    assert text.startswith("## Level shifter\n")
    assert "at commit abc1234," in text
    assert not re.search(r"^## (?!Level shifter)", text, re.M)
    assert "not run on the extracted cell yet" in text
    assert "| sf_n40C_5v50_lv1v60 | 1 | 0.8 | 1 x 0.8 | 0.42 | 1.00 and 1.00 |" in text
    assert "the chosen width over the least, is 3.57 or more" in text
    assert "the drive table keeps 1.5 um" in text
    assert "meets every binding row" in text


def test_report_lists_every_row_that_is_not_met():
    text = contention.report(synthetic_study(delay=3.2, static_na=250.0), "command", "ngspice-0", "plot.png",
                             "abc1234")
    assert "misses these binding rows:\n\n- the slower delay at tt_025C_3v30_lv1v80 is 3.200 ns\n" in text
    assert "\n- the static current at sf_n40C_5v50_lv1v60 is 250 nA\n" in text
    assert "pull_wn needs a new choice" in text


def test_report_with_an_extracted_netlist():
    rows = {corner.name: (cycle_with(0.9, 0.6), [static_point(0.02), static_point(0.03, True)])
            for corner in CORNERS}
    text = contention.report(synthetic_study(extracted=("build/extracted/cell.spice", rows)), "command",
                             "ngspice-0", "plot.png", "abc1234")
    assert "not run on the extracted cell yet" not in text
    assert "on the extracted netlist build/extracted/cell.spice" in text
    assert "| sf_n40C_5v50_lv1v60 | 5.5 | 1.6 | yes | 0.900 | 0.600 | 0.900 | yes | yes |" in text


# ngspice runs of the schematic
def test_chosen_design_rows_as_the_extracted_run_takes_them(chosen_netlist, tmp_path):
    with ThreadPoolExecutor(max_workers=1) as pool:
        rows = contention.design_rows(chosen_netlist, [CONTENTION], tmp_path, pool)
    cycle, points = rows[CONTENTION.name]
    print(cycle, points)
    assert cycle.switches
    assert 0.1 < cycle.slower_delay_ns < LIMITS.delay_ns
    assert 0 < contention.worst_static(points).total_na < LIMITS.static_na
    assert contention.misses(rows, [], LIMITS) == []


def test_pull_down_that_cannot_flip_the_latch_does_not_switch(tmp_path):
    entry = drives.load()[contention.CELL]
    stalled = contention.netlist(contention.candidate(entry, 1, 0.5), tmp_path / "candidate")
    found = contention.transient(stalled, CONTENTION, tmp_path / "cycle")
    print(found)
    assert not found.switches and found.rise_ns is None
    assert found.end_high < contention.LOW * CONTENTION.vdd


def measured_deck(path, corner):
    """ngspice's own measures of the delays and switching times, on the deck that the study runs."""
    text = contention.transient_deck(path, corner)
    half_a, vdd = corner.vlv / 2, corner.vdd
    measures = []
    for name, value, sense in (("delay", vdd / 2, None), ("switch", None, None)):
        for rising in (True, False):
            target = value if value is not None else (0.9 if rising else 0.1) * vdd
            edge = "rise" if rising else "fall"
            measures.append(f"meas tran {name}_{edge} trig v(a) val={half_a:g} {edge}=1 targ v(x) val={target:g} "
                            f"{edge}=1")
            measures.append(f"echo measured {name}_{edge} $&{name}_{edge}")
    return text.replace("set wr_singlescale", "\n".join(measures) + "\nset wr_singlescale")


def test_delays_and_switching_times_against_ngspice_measures(chosen_netlist, tmp_path):
    found = contention.transient(chosen_netlist, TYPICAL, tmp_path / "study")
    output = spice.run(measured_deck(chosen_netlist, TYPICAL), tmp_path / "measured", "measured")
    measured = {match.group(1): float(match.group(2)) * 1e9
                for match in re.finditer(r"^measured (\w+) (\S+)$", output, re.M)}
    print(found, measured)

    # Rise and fall differ by far more than the tolerance, so a swapped edge or a factor of 2 shows
    assert abs(found.delay_rise_ns - found.delay_fall_ns) > 0.1
    for ours, theirs in ((found.delay_rise_ns, "delay_rise"), (found.delay_fall_ns, "delay_fall"),
                         (found.rise_ns, "switch_rise"), (found.fall_ns, "switch_fall")):
        assert ours == pytest.approx(measured[theirs], rel=0.01, abs=0.003)


def returned_current_deck(path, corner):
    """The static deck with VGND and VNB returned through sources of their own."""
    text = contention.static_deck(path, corner)
    text = text.replace("Xdut a lvpwr 0 0 ", "Xdut a lvpwr vgnd vnb ").replace(
        ".control", "Vgnd vgnd 0 0\nVnb vnb 0 0\n.control")
    return text.replace("$&v(x)", "$&v(x) $&i(vgnd) $&i(vnb)")


def test_static_current_against_the_current_returned_to_ground(chosen_netlist, tmp_path):
    points = contention.static(chosen_netlist, TYPICAL, tmp_path / "static")
    deck = returned_current_deck(chosen_netlist, TYPICAL)
    assert "Xdut a lvpwr vgnd vnb vpwr vpwr x" in deck
    output = spice.run(deck, tmp_path / "returned", "returned")
    returned = [float(words[6]) + float(words[7]) for words in
                (line.split() for line in output.splitlines() if line.startswith("static_point"))]
    print([point.total_na for point in points], [value * 1e9 for value in returned])

    # The two levels of A differ by more than the tolerance
    assert abs(points[0].total_na / points[1].total_na - 1) > 0.05
    assert [point.total_na for point in points] == pytest.approx([value * 1e9 for value in returned], rel=0.02)


def test_powerup_settles_and_matches_the_static_current(chosen_netlist, tmp_path):
    runs = contention.powerup(chosen_netlist, TYPICAL, tmp_path / "powerup")
    points = contention.static(chosen_netlist, TYPICAL, tmp_path / "static")
    print(runs, points)
    assert all(run.settled() for run in runs)
    for run in runs:
        assert run.current_na == pytest.approx(points[run.a_high].total_na, rel=0.1)


# Hand calculation of the pull-down's current
def square_law(vgs, low, high):
    """Drain current in saturation, I = k / 2 (Vgs - Vt)^2, with Vt and k from two points (Vgs, I)."""
    (v1, i1), (v2, i2) = low, high
    slope = (math.sqrt(i2) - math.sqrt(i1)) / (v2 - v1)
    threshold = v1 - math.sqrt(i1) / slope
    transconductance = 2 * slope ** 2
    return transconductance / 2 * (vgs - threshold) ** 2


@pytest.fixture(scope="module")
def pull_down(chosen_netlist, tmp_path_factory):
    """The pull-down's line, its finger count and one finger's current at two gate voltages about LVPWR."""
    folder = tmp_path_factory.mktemp("pull_down")
    [words] = contention.device_lines(chosen_netlist, "A", "QN")
    count = contention.fingers(drives.load()[contention.CELL])[0]
    drain = CONTENTION.vdd / 2
    points = [(vgs, contention.device_current(words, CONTENTION, (drain, vgs, 0.0, 0.0), folder / f"{vgs:g}",
                                              fingers=1))
              for vgs in (CONTENTION.vlv - 0.2, CONTENTION.vlv + 0.2)]
    return words, count, points


def test_pull_down_current_by_hand(chosen_netlist, pull_down, tmp_path):
    words, count, points = pull_down
    hand = count * square_law(CONTENTION.vlv, *points)
    measured = contention.pull_down_current(chosen_netlist, CONTENTION, tmp_path)
    print(f"{count} fingers, one finger {points}, hand {hand * 1e6:.2f} uA, ngspice {measured * 1e6:.2f} uA")
    assert count == 2 and words[-1] == "m=2"
    assert contention.compare(measured, hand) < contention.HAND_LIMIT


def test_hand_calculation_catches_a_missed_finger(chosen_netlist, pull_down, tmp_path):
    _, count, points = pull_down
    measured = contention.pull_down_current(chosen_netlist, CONTENTION, tmp_path)
    with pytest.raises(ContentionError, match="past 10%"):
        contention.compare(measured, (count - 1) * square_law(CONTENTION.vlv, *points))


def test_hand_calculation_catches_a_swapped_drain_and_source(pull_down, tmp_path):
    words, count, points = pull_down
    swapped = contention.device_current(words, CONTENTION, (0.0, CONTENTION.vlv, CONTENTION.vdd / 2, 0.0), tmp_path)
    print(f"swapped: {swapped * 1e6:.2f} uA")
    with pytest.raises(ContentionError, match="cannot compare"):
        contention.compare(swapped, count * square_law(CONTENTION.vlv, *points))


@pytest.mark.parametrize("measured, passes", [(109.9, True), (110.1, False), (90.1, True), (89.9, False)])
def test_comparison_just_either_side_of_the_limit(measured, passes):
    if passes:
        assert contention.compare(measured, 100.0) == pytest.approx(abs(measured - 100.0) / 100.0)
    else:
        with pytest.raises(ContentionError, match="past 10%"):
            contention.compare(measured, 100.0)


@pytest.mark.parametrize("measured, hand", [(-1.0, 100.0), (100.0, 0.0), (float("nan"), 100.0)])
def test_comparison_without_two_positive_figures_fails(measured, hand):
    with pytest.raises(ContentionError, match="cannot compare"):
        contention.compare(measured, hand)


def test_pull_down_of_a_netlist_without_one_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt edtrak__lsbuf_lv2hv_1 A LVPWR VGND VNB VPB VPWR X\n"
                    "XMN1 QN AN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 m=2\n.ends\n")
    with pytest.raises(ContentionError, match="no thick n device with its gate on A"):
        contention.pull_down_current(path, CONTENTION, tmp_path / "run")


def test_command_with_a_missing_extracted_netlist_fails_before_the_sweep(tmp_path, capsys):
    report = tmp_path / "sizing.md"
    report.write_text("# Sizing study\n")
    assert contention.main(["--report", str(report), "--extracted", str(tmp_path / "nokit.spice"),
                            "--work", str(tmp_path / "work")]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
    assert report.read_text() == "# Sizing study\n" and not (tmp_path / "work").exists()


# Width of the current-limiting devices
def cycles(*delays):
    """Switching at the corners a, b and c, with the given slower delays; None misses that corner."""
    found = {}
    for name, delay in zip("abc", delays):
        if delay is None:
            found[name] = Switching(5.5, WINDOW, 0.0, None, 1.0, 3.0, 0.0, 0.5, 0.5)
        else:
            found[name] = Switching(5.5, WINDOW, 0.0, 1.0, 1.0, 5.5, 0.0, delay, delay / 2)
    return found


@pytest.mark.parametrize("first, second, fastest", [((0.9, 1.1), (1.0, 0.95), 0.6), ((1.0, 0.95), (0.9, 1.1), 0.5)])
def test_fastest_latch_width_in_either_order(first, second, fastest):
    latches = {0.5: (0.45, 0.4, cycles(*first)), 0.6: (0.55, 0.5, cycles(*second))}
    print(f"largest delays: {contention.largest_delay(latches[0.5][2])} and {contention.largest_delay(latches[0.6][2])}")
    assert contention.fastest_latch(latches) == fastest


def test_latch_width_that_misses_a_corner_is_passed_over():
    latches = {0.5: (0.45, 0.4, cycles(1.0, 1.0)), 0.6: (0.55, 0.5, cycles(0.5, None))}
    assert contention.largest_delay(latches[0.6][2]) is None
    assert contention.fastest_latch(latches) == 0.5


def test_latch_widths_that_all_miss_a_corner_fail():
    with pytest.raises(ContentionError, match="every latch width"):
        contention.fastest_latch({0.5: (0.45, 0.4, cycles(None, 1.0))})


def test_chosen_latch_width_missing_from_the_table_fails():
    chosen = drives.load()[contention.CELL]
    study = contention.Study(CORNERS, LIMITS, chosen, {}, [], {}, {}, 0.0, [],
                             latches={0.6: (0.55, 0.5, cycles(1.0, 1.0))})
    with pytest.raises(ContentionError, match="not in the latch table"):
        contention.latch_text(study)
