"""Noise margin tests"""

import math
import re
from pathlib import Path

import pytest

from edtrak import characterise, noise, schematic
from edtrak.characterise import Corner
from edtrak.noise import Margins, NoiseError, Sweep

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt_025C_3v30", "tt", 25, 3.3)


def central_cells():
    return characterise.cells_of(list(noise.CELLS))


def row(name, vil, vih, vol, voh):
    return Margins(Sweep("edtrak__inv_1", "A", "Y", (), name), 3.3, vil, vih, vol, voh)


# Unity-gain points
def test_curve_that_never_reaches_unity_gain_is_an_error():
    inputs = [0.01 * k for k in range(331)]
    outputs = [3.3 - 0.5 * x for x in inputs]
    with pytest.raises(NoiseError, match="never reaches -1"):
        noise.unity_gain(inputs, outputs)


def test_unity_gain_points_of_a_known_curve():
    # Vout = 1.5 - 1.5 tanh(4 (Vin - 1.5)) has the slope -6 / cosh^2(4 (Vin - 1.5)), which is -1 where
    # cosh = sqrt(6), so at Vin = 1.5 -+ ln(sqrt(6) + sqrt(5)) / 4 = 1.113880 and 1.886120 V
    inputs = [0.001 * k for k in range(3001)]
    outputs = [1.5 - 1.5 * math.tanh(4 * (x - 1.5)) for x in inputs]
    vil, vih = noise.unity_gain(inputs, outputs)
    assert vil == pytest.approx(1.113880, abs=1e-4)
    assert vih == pytest.approx(1.886120, abs=1e-4)


def test_window_without_its_unity_gain_point_is_an_error():
    inputs = [1.2 + 0.001 * k for k in range(101)]
    outputs = [1.5 - 1.5 * math.tanh(4 * (x - 1.5)) for x in inputs]
    with pytest.raises(NoiseError, match="starts steeper than -1"):
        noise.unity_point(inputs, outputs, "fall")


# Least margin over the inputs, in both orders
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_over_inputs(order):
    rows = [row("wide", 1.3, 1.7, 0.2, 3.0), row("narrow", 1.0, 1.6, 0.3, 3.2)]
    rows = [rows[k] for k in order]
    assert noise.least(rows, "nml").sweep.name == "narrow"
    assert noise.least(rows, "nml").nml == pytest.approx(0.7 / 3.3)
    assert noise.least(rows, "nmh").sweep.name == "wide"
    assert noise.least(rows, "nmh").nmh == pytest.approx(1.3 / 3.3)


def bench_text(rows, nml_share, nmh_share):
    lines = []
    for name, vil, vih, vol, voh in rows:
        lines += [f"vil_{name}         =  {vil:e}", f"vih_{name}         =  {vih:e}",
                  f"voh_{name}         =  {voh:e}", f"vol_{name}         =  {vol:e}"]
    return "\n".join(lines + [f"nml_share = {nml_share}", f"nmh_share = {nmh_share}"])


def two_sweeps():
    return [Sweep("edtrak__inv_1", "A", "Y", (), "one"), Sweep("edtrak__inv_1", "A", "Y", (), "two")]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bench_share_is_held_to_its_least_row(order):
    figures = [("one", 1.3, 1.7, 0.2, 3.0), ("two", 1.0, 1.6, 0.3, 3.2)]
    text = bench_text([figures[k] for k in order], 0.7 / 3.3, 1.3 / 3.3)
    rows = noise.bench_margins(text, two_sweeps(), 3.3)
    assert noise.least(rows, "nml").sweep.name == "two"
    with pytest.raises(NoiseError, match="least row"):
        noise.bench_margins(bench_text([figures[k] for k in order], 1.1 / 3.3, 1.3 / 3.3), two_sweeps(), 3.3)


# Garbled or missing output
@pytest.mark.parametrize("text, message", [
    ("vil_one = 1.2\nvih_one = 1.8\nvoh_one = 3.0\nnml_share = 0.3\nnmh_share = 0.3", "printed no vol_one"),
    ("vil_one = 1.2x\nvih_one = 1.8\nvol_one = 0.2\nvoh_one = 3.0", "cannot read vil_one"),
    ("vil_one = nan\nvih_one = 1.8\nvol_one = 0.2\nvoh_one = 3.0", "not a number"),
    ("vil_one = 1.2\nvil_one = 1.3\nvih_one = 1.8\nvol_one = 0.2\nvoh_one = 3.0", "2 times"),
    ("", "printed no vil_one")], ids=["missing", "unreadable", "nan", "twice", "empty"])
def test_garbled_bench_output_is_an_error(text, message):
    with pytest.raises(NoiseError, match=message):
        noise.bench_margins(text, two_sweeps()[:1], 3.3)


def test_short_cross_check_output_is_an_error():
    text = "\n".join(["point vil 0", "in_one = 1.0", "y_one = 3.0", "point vih 0", "in_one = 1.8", "y_one = 0.3"])
    with pytest.raises(NoiseError, match="operating points were run"):
        noise.check_curves(text, two_sweeps()[:1])


def test_missing_netlist_is_an_error(tmp_path):
    netlists = {name: tmp_path / f"{name}.spice" for name in noise.CELLS}
    with pytest.raises(NoiseError, match="no extracted netlist"):
        noise.measure(TT, central_cells(), netlists, tmp_path / "run")


def test_garbled_netlist_is_an_error(central_netlists, inverter_netlist, tmp_path):
    garbled = tmp_path / "edtrak__inv_1.spice"
    text = inverter_netlist.read_text()
    garbled.write_text(re.sub(r"sky130_fd_pr__nfet_g5v0d10v5 .*", "sky130_fd_pr__nfet_g5v0d10v5 w=", text, count=1))
    with pytest.raises(NoiseError):
        noise.measure(TT, central_cells(), {**central_netlists, "edtrak__inv_1": garbled}, tmp_path / "run")


# Bench coverage and the DC cross-check
def test_bench_sweeps_every_input_and_side_state():
    deck = (ROOT / "benches" / "vtc.sp").read_text()
    swept = re.search(r"^\s*foreach name (.*)$", deck, re.M).group(1).split()
    assert swept == [sweep.name for sweep in noise.sweeps_of(central_cells())]
    assert {"a21oi_1_b1_00", "a21oi_1_b1_01", "a21oi_1_b1_10"} <= set(swept)


def test_operating_points_agree_with_the_bench(central_netlists, tmp_path):
    rows = noise.measure(TT, central_cells(), central_netlists, tmp_path / "run")
    for margins in rows:
        print(f"{margins.sweep.name}: VIL {margins.vil:.4f} against {margins.check_vil:.4f} V, "
              f"VIH {margins.vih:.4f} against {margins.check_vih:.4f} V")
    assert len(rows) == 7
    assert all(margins.disagreement <= noise.AGREEMENT for margins in rows)


# Whole library
BUFFER = Sweep("edtrak__buf_2", "A", "X", (), "buf_2_a", inverting=False)
INVERTER = Sweep("edtrak__inv_1", "A", "Y", (), "inv_1_a")


@pytest.fixture(scope="session")
def library_views(tmp_path_factory):
    """Schematic CDL of every logic cell, written by the build's own netlister. These stand in for the extracted
    netlists, which need layouts that only some cells have committed."""
    folder = tmp_path_factory.mktemp("library_views")
    print(f"writing schematic netlists of {len(noise.LIBRARY)} cells into {folder}")
    schematic.build(list(noise.LIBRARY), out=folder)
    return folder


def library_netlists(views):
    return {name: views / "cdl" / f"{name}.cdl" for name in noise.LIBRARY}


def rising_curve():
    # Vout = 1.5 + 1.5 tanh(4 (Vin - 1.5)) has the slope 6 / cosh^2(4 (Vin - 1.5)), which is +1 at the same two
    # inputs as the falling curve above
    inputs = [0.001 * k for k in range(3301)]
    return inputs, [1.5 + 1.5 * math.tanh(4 * (x - 1.5)) for x in inputs]


def test_buffer_curve_is_read_at_plus_one():
    inputs, outputs = rising_curve()
    vil, vih = noise.unity_gain(inputs, outputs, inverting=False)
    assert vil == pytest.approx(1.113880, abs=1e-4)
    assert vih == pytest.approx(1.886120, abs=1e-4)

    # Levels at the rails, input 0 for VOL and VDD for VOH
    margins = Margins(BUFFER, 3.3, vil, vih, outputs[0], outputs[-1])
    low, high = 1.5 - 1.5 * math.tanh(6), 1.5 + 1.5 * math.tanh(7.2)
    assert margins.nml == pytest.approx((1.113880 - low) / 3.3, abs=1e-4)
    assert margins.nmh == pytest.approx((high - 1.886120) / 3.3, abs=1e-4)


def test_curve_in_the_wrong_sense_is_an_error():
    inputs, outputs = rising_curve()
    with pytest.raises(NoiseError, match="never reaches -1"):
        noise.unity_gain(inputs, outputs)
    with pytest.raises(NoiseError, match="never reaches \\+1"):
        noise.unity_gain(inputs, [3.0 - value for value in outputs], inverting=False)


def test_buffer_window_without_its_unity_gain_point_is_an_error():
    inputs, outputs = rising_curve()
    with pytest.raises(NoiseError, match="ends steeper than \\+1"):
        noise.unity_point(inputs[:1700], outputs[:1700], "rise", inverting=False)


def test_library_cells_have_one_sweep_of_each_sense(library_views):
    cells = noise.cells_of(noise.LIBRARY, (library_views,))
    sweeps = noise.sweeps_of(cells)
    assert [sweep.name for sweep in sweeps if not sweep.inverting] == ["buf_2_a", "buf_4_a"]
    assert {sweep.output for sweep in sweeps if not sweep.inverting} == {"X"}
    assert len(sweeps) == 20


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_of_a_buffer_and_an_inverter(order):
    figures = [("inv_1_a", 1.3, 1.7, 0.0, 3.3), ("buf_2_a", 1.2, 1.5, 0.1, 3.3)]
    sweeps = [INVERTER, BUFFER]
    text = bench_text([figures[k] for k in order], 1.1 / 3.3, 1.6 / 3.3)
    rows = noise.bench_margins(text, [sweeps[k] for k in order], 3.3)
    assert noise.least(rows, "nml").sweep.name == "buf_2_a"
    assert noise.least(rows, "nml").nml == pytest.approx(1.1 / 3.3)
    assert noise.least(rows, "nmh").sweep.name == "inv_1_a"
    assert noise.least(rows, "nmh").nmh == pytest.approx(1.6 / 3.3)


@pytest.mark.parametrize("text, message", [
    ("vil_buf_2_a = 1.44\nvol_buf_2_a = 0.0\nvoh_buf_2_a = 3.3\nnml_share = 0.43\nnmh_share = 0.53",
     "printed no vih_buf_2_a"),
    ("vil_buf_2_a = 1.44\nvih_buf_2_a = 1.55\nvol_buf_2_a = 3.3\nvoh_buf_2_a = 0.0\nnml_share = -0.56\n"
     "nmh_share = -0.47", "wrong way round for a non-inverting input"),
    ("vil_buf_2_a = 1.44\nvih_buf_2_a = 1.55\nvol_buf_2_a = 0.0\nvoh_buf_2_a = 3.3\nvil_buf_8_a = 1.4\n"
     "nml_share = 0.43\nnmh_share = 0.53", "sweeps buf_8_a"),
    (f"vil_buf_2_a = 1.44\nvih_buf_2_a = 1.55\nvol_buf_2_a = 0.0\nvoh_buf_2_a = 3.3\nnml_share = {1.44 / 3.3}",
     "printed no nmh_share")], ids=["missing", "reversed", "unknown", "no share"])
def test_garbled_buffer_output_is_an_error(text, message):
    with pytest.raises(NoiseError, match=message):
        noise.bench_margins(text, [BUFFER], 3.3)


def test_buffer_curve_missing_from_the_cross_check_is_an_error():
    lines = []
    for kind in ("vil", "vih"):
        for k in range(2 * noise.CHECK_STEPS + 1):
            lines += [f"point {kind} {k}", f"in_inv_1_a = {1.0 + 0.001 * k}", f"y_inv_1_a = {3.0 - 0.001 * k}"]
    with pytest.raises(NoiseError, match="0 inputs and 0 outputs of buf_2_a around VIL"):
        noise.check_curves("\n".join(lines), [INVERTER, BUFFER])


def test_cell_without_ports_is_an_error(tmp_path):
    with pytest.raises(NoiseError, match="no CDL"):
        noise.cells_of(["edtrak__buf_2"], (tmp_path,))
    with pytest.raises(NoiseError, match="not in the drive table"):
        noise.cells_of(["edtrak__buf_16"], (ROOT / "views",))


def test_library_bench_sweeps_every_input_and_side_state(library_views):
    deck = noise.LIBRARY_BENCH.read_text()
    inverting = re.search(r"^\s*set inverting = \((.*)\)$", deck, re.M).group(1).split()
    buffers = re.search(r"^\s*set buffers = \((.*)\)$", deck, re.M).group(1).split()
    sweeps = noise.sweeps_of(noise.cells_of(noise.LIBRARY, (library_views,)))
    assert inverting == [sweep.name for sweep in sweeps if sweep.inverting]
    assert buffers == [sweep.name for sweep in sweeps if not sweep.inverting]

    # Every curve is an instance of its own, and no inner node of a cell is probed
    outputs = re.findall(r"^X\w+ .* (y_\w+) (edtrak__\w+)$", deck, re.M)
    assert sorted(node for node, _ in outputs) == sorted(f"y_{sweep.name}" for sweep in sweeps)
    assert not re.search(r"v\([^)]*\.", deck)


def test_library_bench_misses_a_netlist(library_views, tmp_path):
    cells = noise.cells_of(noise.LIBRARY, (library_views,))
    netlists = {**library_netlists(library_views), "edtrak__buf_4": tmp_path / "edtrak__buf_4.spice"}
    with pytest.raises(NoiseError, match="edtrak__buf_4: no extracted netlist"):
        noise.measure(TT, cells, netlists, tmp_path / "run", noise.LIBRARY_BENCH)


@pytest.mark.parametrize("corner", [TT, Corner("tt_025C_5v00", "tt", 25, 5.0)], ids=["3v30", "5v00"])
def test_library_operating_points_agree_with_the_bench(library_views, corner, tmp_path):
    cells = noise.cells_of(noise.LIBRARY, (library_views,))
    rows = noise.measure(corner, cells, library_netlists(library_views), tmp_path / "run", noise.LIBRARY_BENCH)
    for margins in rows:
        print(f"{corner.name} {margins.sweep.name}: NML {margins.nml:.3f} NMH {margins.nmh:.3f}, "
              f"VIL {margins.vil:.4f} against {margins.check_vil:.4f} V, "
              f"VIH {margins.vih:.4f} against {margins.check_vih:.4f} V")
    assert len(rows) == 20
    assert all(margins.disagreement <= noise.AGREEMENT for margins in rows)

    # A buffer's levels sit at the rails the other way round from an inverter's
    buffer = next(margins for margins in rows if margins.sweep.name == "buf_2_a")
    assert buffer.vol < 0.01 * corner.vdd and buffer.voh > 0.99 * corner.vdd
    assert buffer.vil < buffer.vih


def test_cell_without_an_input_is_an_error():
    with pytest.raises(NoiseError, match="no input to sweep"):
        noise.cells_of(["edtrak__tie_1"], (ROOT / "views",))
