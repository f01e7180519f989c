"""Cell characterisation in ngspice"""

import argparse
import functools
import hashlib
import itertools
import math
import os
import pickle
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import drives as drive_table
from . import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "edtrak.limits.toml"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# Logic function of each output, in Liberty's syntax
FUNCTIONS = {"inv": {"Y": "!A"}, "buf": {"X": "A"}, "nand2": {"Y": "!(A&B)"}, "a21oi": {"Y": "!((A1&A2)|B1)"},
             "tie": {"HI": "1", "LO": "0"}}

# Table axes: input slew from 20% to 80% in ns, and load as a share of max_capacitance
SLEWS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2)
LOAD_SHARES = (0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.0)
UNIT_LOAD_PF = 0.1
LOW, HIGH = 0.2, 0.8
START_NS = 0.2
SETTLE_NS = 25.0

# Pin capacitance is taken at this slew, with the least load
CAPACITANCE_SLEW = 3

# Transients hold each step's charge error to 10 aC, because ngspice's default of 10 fC exceeds the charge of the
# least load, and the step then stays at its limit through a fast edge at a slow input slew
CHGTOL = 1e-17

# Leakage operating points run at a gmin of 1 fS, because ngspice's default of 1 pS across every junction would
# swamp the off current of a thick-oxide device. Transients keep the default, since a gmin of 1 fS moved the
# delays of the stacked cells by up to 3 ps.
GMIN = 1e-15


class CharacteriseError(Exception):
    """A netlist, a corner or an ngspice run could not be used; nothing is written for that cell and corner."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    states: list
    when: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    function: str
    drive: int
    area: float
    ports: list
    outputs: dict
    max_load: float = 0.0

    @property
    def inputs(self):
        return [port for port in self.ports if port not in SUPPLIES and port not in self.outputs]

    @property
    def loads(self):
        return [round(self.max_load * share, 6) for share in LOAD_SHARES]


@dataclass
class Point:
    kind: str
    arc: int = -1
    pin: str = ""
    output: str = ""
    rising: bool = True
    side: dict = field(default_factory=dict)
    slew: float = 0.0
    load: float = 0.0
    state: dict = field(default_factory=dict)


def corners(paths=(LIMITS,)):
    """The corners of the locked specification, in its order."""
    found = []
    for path in paths:
        try:
            table = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharacteriseError(f"cannot read the corners of {path} ({error})") from None
        for entry in table.get("corner", []):
            try:
                found.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                    entry.get("res", "nom"), entry.get("cap", "nom")))
            except KeyError as error:
                raise CharacteriseError(f"{path}: a corner lacks {error}") from None
    if not found:
        raise CharacteriseError(f"no corner in {', '.join(map(str, paths))}")
    return found


def model_lines(corner):
    """The kit's models for one corner, from libs.tech/combined, as signoff's decks include them."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    base = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    if corner.res not in rescap or corner.cap not in rescap:
        raise CharacteriseError(f"{corner.name}: res {corner.res!r} and cap {corner.cap!r} must be nom, high or low")
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}.spice",
             f"rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = base / name
        if not path.is_file():
            raise CharacteriseError(f"{corner.name}: no model file {path}")
        lines.append(f".include {path}")
    return lines


def evaluate(function, state):
    """The value of a Liberty function (!, &, | and parentheses) for a dict of input levels."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!&|()01]", function)
    if "".join(tokens) != function.replace(" ", ""):
        raise CharacteriseError(f"cannot read the function {function!r}")
    words = []
    for token in tokens:
        if token in state:
            words.append(str(bool(state[token])))
        elif token in "01":
            words.append(str(token == "1"))
        elif token in "!&|()":
            words.append({"!": " not ", "&": " and ", "|": " or "}.get(token, token))
        else:
            raise CharacteriseError(f"function {function!r} names {token}, which is no input")
    return eval("".join(words), {"__builtins__": {}})


def arcs_of(cell):
    """Every input to output arc with its sense. Where several side states sensitise an input, each state is an
    arc of its own with a when condition, so that every table belongs to one state."""
    found = []
    for output, function in cell.outputs.items():
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            states, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = evaluate(function, {**side, pin: 0}), evaluate(function, {**side, pin: 1})
                if low != high:
                    states.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            if len(states) == 1:
                found.append(Arc(pin, output, sense, states))
            else:
                found += [Arc(pin, output, sense, [state], state) for state in states]
    return found


def points_of(cell, arcs):
    """Every simulation of one cell at one corner: each arc edge, side state, slew and load, then leakage."""
    points = []
    for index, arc in enumerate(arcs):
        for rising in (True, False):
            for side in arc.states:
                for slew in SLEWS:
                    for load in cell.loads:
                        points.append(Point("arc", index, arc.pin, arc.output, rising, side, slew, load))
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        points.append(Point("leak", state=dict(zip(cell.inputs, levels))))
    return points


def deck(cell, netlist, corner, points, transient_gmin=None):
    """One ngspice deck that runs either every transient or every leakage point of a cell at a corner. Each point
    alters the sources and loads in place, since alterparam would need a reset, which parses the whole deck and
    its models again. Transients run at ngspice's default gmin unless the gmin study sets another."""
    leakage = bool(points) and points[0].kind == "leak"
    if any((point.kind == "leak") != leakage for point in points):
        raise CharacteriseError(f"{cell.name}: a deck holds either transients or leakage points, not both")
    ground = "vss" if leakage else "0"
    nodes = {port: port.lower() for port in cell.ports}
    nodes.update({"VPWR": "vdd", "VPB": "vdd", "VGND": ground, "VNB": ground})
    lines = [f"* characterisation of {cell.name} at {corner.name}"] + model_lines(corner) + [
        f".temp {corner.temp:g}", f".include {Path(netlist).resolve()}"]
    if leakage:
        lines += leakage_supplies(corner.vdd)
    else:
        options = f"method=gear reltol=1e-4 trtol=0.2 chgtol={CHGTOL:g}" + (
            f" gmin={transient_gmin:g}" if transient_gmin else "")
        lines += [f".option {options}", f"Vdd vdd 0 {corner.vdd:g}"]
    for pin in cell.inputs:
        lines.append(f"V{pin.lower()} {nodes[pin]} 0 pwl(0 0 {START_NS}n 0 {START_NS + 1:g}n 0)")
    for output in cell.outputs:
        lines.append(f"Cload_{output.lower()} {nodes[output]} 0 10f")
    lines.append(f"Xdut {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
    lines += [".control", "set noaskquit"]
    for index, point in enumerate(points):
        lines += control(index, point, cell, nodes, corner.vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_supplies(vdd):
    """The gmin and supplies of a leakage deck. The cell sits one VDD down, with VPWR at 0 V and VGND at -VDD,
    because the extracted rails hold resistors of a few milliohms, and at VDD the current through one of them is
    rounded to its conductance times the spacing of doubles (0.14 pA at 3 milliohms), ten times the off current
    of a device."""
    return [f".option gmin={GMIN:g}", "Vdd vdd 0 0", f"Vss vss 0 {-vdd:g}"]


def control(index, point, cell, nodes, vdd):
    """The control lines of one point, ending in a line that prints its figures."""
    lines = []

    # A leakage point holds every source flat, one VDD down, so its ramp only places the last corner
    ramp = point.slew / (HIGH - LOW) if point.kind == "arc" else 1.0
    shift = vdd if point.kind == "leak" else 0.0
    for pin in cell.inputs:
        level = (point.state if point.kind == "leak" else point.side).get(pin, 0) * vdd - shift
        start = end = level
        if point.kind == "arc" and pin == point.pin:
            start, end = (0, vdd) if point.rising else (vdd, 0)
        lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {start:g} {START_NS}n {start:g} "
                     f"{START_NS + ramp:.9g}n {end:g} ]")
    if point.kind == "leak":
        lines += ["op", f"let power = -i(vdd) * {vdd:g}", f"echo leak {index} $&power", "destroy all"]
        return lines

    # Run past the edge long enough for the output and the supply current to settle
    stop = START_NS + ramp + SETTLE_NS
    lines += [f"alter cload_{output.lower()} = {point.load:.6g}p" for output in cell.outputs]
    lines.append(f"tran {ramp / 20:.4g}n {stop:.4g}n 0 {min(ramp / 10, 0.05):.4g}n")
    edge = "rise" if point.rising else "fall"
    net_in, net_out = nodes[point.pin], nodes[point.output]
    lines += [f"meas tran t_in when v({net_in})={vdd / 2:g} {edge}=1",
              f"meas tran t_out when v({net_out})={vdd / 2:g} cross=1",
              f"meas tran t_low when v({net_out})={vdd * LOW:g} cross=1",
              f"meas tran t_high when v({net_out})={vdd * HIGH:g} cross=1",
              f"meas tran q_supply integ i(vdd) from=0 to={stop:.4g}n",
              f"meas tran q_input integ i(v{point.pin.lower()}) from=0 to={stop:.4g}n",
              f"echo arc {index} $&t_in $&t_out $&t_low $&t_high $&q_supply $&q_input", "destroy all"]
    return lines


def parse(text, points):
    """The figures of every point from ngspice's output; a missing or unreadable point is an error."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("arc", "leak"):
            continue
        try:
            index = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise CharacteriseError(f"cannot read '{line}', a measurement failed") from None
        expected = 6 if words[0] == "arc" else 1
        if index >= len(points) or points[index].kind != words[0] or len(values) != expected \
                or not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"unreadable figures for point {index}: '{line}'")
        found[index] = values
    missing = [index for index in range(len(points)) if index not in found]
    if missing:
        raise CharacteriseError(f"{len(missing)} of {len(points)} points gave no figures, first point {missing[0]}")
    return [found[index] for index in range(len(points))]


def figures(point, values, vdd, leakage):
    """Delay, slew, internal energy and input charge of one arc point, in ns, ns, pJ and pC."""
    t_in, t_out, t_low, t_high, q_supply, q_input = values
    delay = (t_out - t_in) * 1e9
    slew = abs(t_high - t_low) * 1e9
    # A slow edge into a light load can give a negative delay, which Liberty allows; a slew cannot be
    if slew <= 0:
        raise CharacteriseError(f"point at {point.slew} ns and {point.load} pF has a slew of {slew:.4g} ns")
    stop = (START_NS + point.slew / (HIGH - LOW) + SETTLE_NS) * 1e-9
    energy = -q_supply * vdd - leakage * stop
    return delay, slew, energy * 1e12, -q_input * 1e12


def run_deck(text, folder, name):
    """Run one deck; returns ngspice's output."""
    try:
        return spice.run(text, folder, name)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None


def simulate(cell, netlist, corner, points, folder, transient_gmin=None):
    """The figures of every point, from one deck of the transients and one of the leakage points."""
    values = [None] * len(points)
    for kind, suffix in (("arc", ""), ("leak", ".leak")):
        chosen = [index for index, point in enumerate(points) if point.kind == kind]
        if not chosen:
            continue
        subset = [points[index] for index in chosen]
        output = run_deck(deck(cell, netlist, corner, subset, transient_gmin), folder,
                          f"{cell.name}.{corner.name}{suffix}")
        for index, value in zip(chosen, parse(output, subset)):
            values[index] = value
    return values


def characterise(cell, netlist, corner, folder, transient_gmin=None):
    """Tables, capacitances and leakage of one cell at one corner."""
    if not Path(netlist).is_file():
        raise CharacteriseError(f"{cell.name}: no extracted netlist {netlist}")
    arcs = arcs_of(cell)
    points = points_of(cell, arcs)
    values = simulate(cell, netlist, corner, points, folder, transient_gmin)

    # Leakage in every input state, in nW
    leakage = {}
    for point, value in zip(points, values):
        if point.kind == "leak":
            leakage[tuple(sorted(point.state.items()))] = value[0] * 1e9
    worst_leak = max(leakage.values()) * 1e-9 if leakage else 0.0

    # Tabulate every arc
    tables, charges = {}, {}
    grouped = {}
    for point, value in zip(points, values):
        if point.kind != "arc":
            continue
        arc = arcs[point.arc]
        state_in = {**point.side, arc.pin: 0 if point.rising else 1}
        state_out = {**point.side, arc.pin: 1 if point.rising else 0}
        before, after = evaluate(cell.outputs[arc.output], state_in), evaluate(cell.outputs[arc.output], state_out)
        if before == after:
            raise CharacteriseError(f"{cell.name}: {arc.pin} does not switch {arc.output} in {point.side}")
        delay, slew, energy, charge = figures(point, value, corner.vdd, worst_leak)
        if after:
            energy -= point.load * corner.vdd ** 2
        key = (point.arc, "rise" if after else "fall")
        grouped.setdefault(key, {}).setdefault((point.slew, point.load), []).append((delay, slew, energy))
        if point.slew == SLEWS[CAPACITANCE_SLEW] and point.load == cell.loads[0]:
            charges.setdefault(arc.pin, {}).setdefault("rise" if point.rising else "fall", []).append(charge)
    for key, grid in grouped.items():
        rows = {"delay": [], "slew": [], "energy": []}
        for slew in SLEWS:
            for name in rows:
                rows[name].append([])
            for load in cell.loads:
                results = grid[(slew, load)]
                if len(results) != 1:
                    raise CharacteriseError(f"{cell.name}: {len(results)} results for one point of arc {key[0]}")
                delay, transition, energy = results[0]
                rows["delay"][-1].append(delay)
                rows["slew"][-1].append(transition)
                rows["energy"][-1].append(energy)
        tables[key] = rows
    check_monotonic(cell, tables)

    # Pin capacitance as charge over swing, in pF
    capacitance = {}
    for pin, edges in charges.items():
        rise = sum(edges["rise"]) / len(edges["rise"]) / corner.vdd
        fall = -sum(edges["fall"]) / len(edges["fall"]) / corner.vdd
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{cell.name}: pin {pin} has capacitance {rise:.4g} and {fall:.4g} pF")
        capacitance[pin] = (rise, fall)
    return {"arcs": arcs, "tables": tables, "capacitance": capacitance, "leakage": leakage}


def check_monotonic(cell, tables):
    """Delay and slew must grow with load at every slew; a table that does not is refused."""
    for (arc, edge), rows in tables.items():
        for name in ("delay", "slew"):
            for row in rows[name]:
                if any(b < a for a, b in zip(row, row[1:])):
                    raise CharacteriseError(f"{cell.name}: the {edge} {name} of arc {arc} falls with load: {row}")


def cells_of(names, views=ROOT / "views", root=ROOT):
    """The logic cells and tie cell to characterise, with their ports and areas from a folder of views."""
    table = drive_table.load(root / "cells" / "drives.toml")
    views = Path(views)
    found = []
    for name in names:
        if name not in table:
            raise CharacteriseError(f"{name} is not in the drive table")
        drive = table[name]
        if drive.function not in FUNCTIONS:
            raise CharacteriseError(f"{name}: {drive.function} has no logic function")
        cdl, lef_path = views / "cdl" / f"{name}.cdl", views / "lef" / f"{name}.lef"
        try:
            netlist, lef = cdl.read_text(), lef_path.read_text()
        except OSError as error:
            raise CharacteriseError(f"{name}: cannot read its views ({error})") from None
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist, re.M)
        if not match:
            raise CharacteriseError(f"{cdl} has no .subckt {name}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.M)
        if not size:
            raise CharacteriseError(f"{name}: no SIZE in its LEF")
        area = round(float(size.group(1)) * float(size.group(2)), 4)
        cell = Cell(name, drive.function, drive.drive, area, match.group(1).split(), FUNCTIONS[drive.function])
        cell.max_load = UNIT_LOAD_PF * drive.drive if drive.function != "tie" else 0.0
        found.append(cell)
    return found


def job(name, netlist, corner, folder, views):
    """One worker's run: one cell at one corner; returns the result or the error's text."""
    start = time.monotonic()
    try:
        cell = cells_of([name], views)[0]
        if cell.function == "tie":
            result = characterise_tie(cell, netlist, corner, folder)
        else:
            result = characterise(cell, netlist, corner, folder)
    except CharacteriseError as error:
        return name, corner.name, None, str(error), time.monotonic() - start
    return name, corner.name, result, "", time.monotonic() - start


def characterise_tie(cell, netlist, corner, folder):
    """A tie cell has no arc; only its leakage is measured."""
    if not Path(netlist).is_file():
        raise CharacteriseError(f"{cell.name}: no extracted netlist {netlist}")
    points = [Point("leak", state={})]
    values = simulate(cell, netlist, corner, points, folder)
    return {"arcs": [], "tables": {}, "capacitance": {}, "leakage": {(): values[0][0] * 1e9}}


def number_list(values, digits=5):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def table_text(name, indent, slews, loads, rows):
    pad = " " * indent
    lines = [f"{pad}{name} (table_7x7) {{",
             f'{pad}  index_1 ("{number_list(slews)}");',
             f'{pad}  index_2 ("{number_list(loads)}");',
             f"{pad}  values ( \\"]
    for k, row in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{number_list(row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def when_text(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state) or "1"


def sdf_text(state):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in sorted(state.items()))


def liberty(corner, cells, results):
    """One Liberty file for every cell characterised at a corner."""
    library = f"edtrak__{corner.name}"
    lines = [f"/* {library}, written by edtrak/characterise.py from ngspice runs of the netlists that "
             "signoff extract writes */",
             f"library ({library}) {{",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1mA\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  leakage_power_unit : \"1nW\";",
             "  capacitive_load_unit (1, pf);",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             f"  slew_lower_threshold_pct_rise : {LOW * 100:g};",
             f"  slew_lower_threshold_pct_fall : {LOW * 100:g};",
             f"  slew_upper_threshold_pct_rise : {HIGH * 100:g};",
             f"  slew_upper_threshold_pct_fall : {HIGH * 100:g};",
             "  slew_derate_from_library : 1;",
             f"  default_max_transition : {SLEWS[-1]:g};",
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : {corner.name};",
             f"  voltage_map (VPWR, {corner.vdd:g});",
             f"  voltage_map (VPB, {corner.vdd:g});",
             "  voltage_map (VGND, 0);",
             "  voltage_map (VNB, 0);",
             "  lu_table_template (table_7x7) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{number_list(SLEWS)}");',
             f'    index_2 ("{number_list(LOAD_SHARES)}");',
             "  }",
             "  power_lut_template (table_7x7) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{number_list(SLEWS)}");',
             f'    index_2 ("{number_list(LOAD_SHARES)}");',
             "  }"]
    for cell in cells:
        lines += cell_text(cell, results[cell.name])
    lines += ["}", ""]
    return "\n".join(lines)


def cell_text(cell, result):
    leakage = result["leakage"]
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {cell.area:g};",
             f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.5g};"]
    for state, value in sorted(leakage.items()):
        if state:
            lines += ["    leakage_power () {", f'      when : "{when_text(state)}";', f"      value : {value:.5g};",
                      "      related_pg_pin : VPWR;", "    }"]
    lines += ["    pg_pin (VPWR) {", "      pg_type : primary_power;", "      voltage_name : VPWR;", "    }",
              "    pg_pin (VGND) {", "      pg_type : primary_ground;", "      voltage_name : VGND;", "    }",
              "    pg_pin (VPB) {", "      pg_type : nwell;", "      voltage_name : VPB;", "    }",
              "    pg_pin (VNB) {", "      pg_type : pwell;", "      voltage_name : VNB;", "    }"]
    for pin in cell.inputs:
        rise, fall = result["capacitance"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {(rise + fall) / 2:.5g};",
                  f"      rise_capacitance : {rise:.5g};", f"      fall_capacitance : {fall:.5g};",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;", "    }"]
    for output, function in cell.outputs.items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";',
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        arcs = [(index, arc) for index, arc in enumerate(result["arcs"]) if arc.output == output]
        if arcs:
            lines.append(f"      max_capacitance : {cell.loads[-1]:.5g};")
        for index, arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc.pin}";', f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            if arc.when:
                condition = when_text(sorted(arc.when.items()))
                lines += [f'        when : "{condition}";', f'        sdf_cond : "{sdf_text(arc.when)}";']
            for edge in ("rise", "fall"):
                rows = result["tables"][(index, edge)]
                lines += table_text(f"cell_{edge}", 8, SLEWS, cell.loads, rows["delay"])
                lines += table_text(f"{edge}_transition", 8, SLEWS, cell.loads, rows["slew"])
            lines.append("      }")
        for index, arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";',
                      "        related_pg_pin : VPWR;"]
            if arc.when:
                lines.append(f'        when : "{when_text(sorted(arc.when.items()))}";')
            for edge in ("rise", "fall"):
                lines += table_text(f"{edge}_power", 8, SLEWS, cell.loads, result["tables"][(index, edge)]["energy"])
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def verilog(cell, result, corner, slew_index=CAPACITANCE_SLEW, load_index=2):
    """A Verilog model with the function and the delays of one Liberty point."""
    slew, load = SLEWS[slew_index], cell.loads[load_index]
    expressions = {output: function.replace("!", "~") for output, function in cell.outputs.items()}
    inputs, outputs = cell.inputs, list(cell.outputs)
    lines = [f"// {cell.name}, written by edtrak/characterise.py. The specify delays are the {corner.name} Liberty "
             f"tables at {slew:g} ns input slew and {load:g} pF load.",
             "`timescale 1ns / 1ps", "",
             f"module {cell.name} ({', '.join(cell.ports)});"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {pin};" for pin in outputs]
    lines += [f"  inout {pin};" for pin in cell.ports if pin in SUPPLIES]
    lines.append("")
    for output, expression in expressions.items():
        value = {"1": "1'b1", "0": "1'b0"}.get(expression, expression)
        lines.append(f"  assign {output} = {value};")
    arcs = list(enumerate(result["arcs"]))
    if arcs:
        lines += ["", "  specify"]
        worst = {}
        for index, arc in arcs:
            rise = result["tables"][(index, "rise")]["delay"][slew_index][load_index]
            fall = result["tables"][(index, "fall")]["delay"][slew_index][load_index]
            condition = f"if ({sdf_text(arc.when)}) " if arc.when else ""
            lines.append(f"    {condition}({arc.pin} => {arc.output}) = ({rise:.4f}, {fall:.4f});")
            if arc.when:
                last = worst.get((arc.pin, arc.output), (rise, fall))
                worst[(arc.pin, arc.output)] = (max(last[0], rise), max(last[1], fall))

        # Give conditional paths the slowest state where no condition holds, such as an unknown side input
        for (pin, output), (rise, fall) in worst.items():
            lines.append(f"    ifnone ({pin} => {output}) = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def extract(config, names, folder, work):
    """Have signoff extract write the RC netlist of each cell into a folder; returns their paths by cell."""
    try:
        done = subprocess.run(["signoff", "extract", str(config), *names, "--to", str(folder), "--out", str(work)],
                              cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("signoff is not on PATH") from None
    if done.returncode != 0:
        raise CharacteriseError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return {name: Path(folder) / f"{name}.spice" for name in names}


@functools.lru_cache(maxsize=None)
def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).digest()


@functools.lru_cache(maxsize=None)
def simulator():
    return spice.version().encode()


def digest(netlist, corner, cell=None):
    """What a result depends on: the netlist, the cell's ports and loads, the corner with the text of its model
    files, the simulator with the kit's start-up file and the modules that write and run the decks."""
    hashed = hashlib.sha256(Path(netlist).read_bytes())
    hashed.update(repr((corner, cell)).encode())
    hashed.update(simulator())
    models = [line.split(None, 1)[1].strip().strip('"') for line in model_lines(corner)
              if line.startswith((".include", ".lib"))]
    for path in [__file__, spice.__file__] + models:
        hashed.update(file_digest(path.split()[0]))
    try:
        hashed.update(spice.startup().encode())
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    return hashed.hexdigest()


def cached(folder, key):
    """The result kept in a run folder under a digest, or None where there is none or its inputs changed. The
    digest is read before the result, so that a pickle of classes that have since changed is never loaded."""
    try:
        stored, payload = (Path(folder) / "result.pickle").read_bytes().split(b"\n", 1)
        return pickle.loads(payload) if stored.decode() == key else None
    except Exception:
        return None


def keep(folder, key, result):
    """Write a result under its digest through a temporary file, so that a cut-off write is never read."""
    path = Path(folder) / "result.pickle"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_bytes(key.encode() + b"\n" + pickle.dumps(result))
    os.replace(temporary, path)


def cost(cell, netlist):
    """A cell and corner's expected run time, for the order of the runs: its transients times the elements of its
    netlist. A missing netlist costs nothing here; its run fails on it."""
    try:
        text = Path(netlist).read_text()
    except OSError:
        return 0
    elements = sum(1 for line in text.splitlines() if line[:1].isalpha())
    transients = sum(1 for point in points_of(cell, arcs_of(cell)) if point.kind == "arc")
    return (transients + 1) * elements


def longest_first(runs, estimate):
    """The runs in order of their estimated cost, the greatest first; equal costs keep their order."""
    return sorted(runs, key=estimate, reverse=True)


def run(names, config, lib_folder, verilog_folder=None, work=None, corner_files=(LIMITS,), workers=None,
        extracted=None, views=ROOT / "build" / "views"):
    """Extract, simulate and write every cell at every corner; returns the errors by cell and corner."""
    work = Path(work or ROOT / "build" / "characterise")
    extracted = Path(extracted or ROOT / "build" / "extracted")
    lib_folder = Path(lib_folder)
    corner_list = corners(corner_files)
    cells = cells_of(names, views)

    # Extract each cell as signoff does
    extract(config, names, extracted, work / "extract")

    # Take a cell and corner from the last run where its netlist and this module are unchanged
    results, errors, runs, keys = {}, {}, [], {}
    for corner in corner_list:
        for cell in cells:
            folder = work / corner.name / cell.name
            keys[folder] = digest(extracted / f"{cell.name}.spice", corner, cell)
            kept = cached(folder, keys[folder])
            if kept is None:
                runs.append((cell, corner, folder))
                continue
            print(f"{cell.name} at {corner.name}: kept from the last run in {folder}", flush=True)
            results.setdefault(corner.name, {})[cell.name] = kept

    # Run one ngspice process a cell and corner, the longest first, so that no long run starts last
    runs = longest_first(runs, lambda run: cost(run[0], extracted / f"{run[0].name}.spice"))
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        futures = [(folder, corner, pool.submit(job, cell.name, extracted / f"{cell.name}.spice", corner, folder,
                                                views)) for cell, corner, folder in runs]
        for folder, corner, future in futures:
            name, corner_name, result, error, seconds = future.result()
            print(f"{name} at {corner_name}: {'done' if result else 'failed'} in {seconds:.1f} s"
                  + (f" ({error})" if error else ""), flush=True)
            if result:
                results.setdefault(corner_name, {})[name] = result
                keep(folder, keys[folder], result)
            else:
                errors[(name, corner_name)] = error

    # Write what is complete
    lib_folder.mkdir(parents=True, exist_ok=True)
    for corner in corner_list:
        good = [cell for cell in cells if cell.name in results.get(corner.name, {})]
        if good:
            (lib_folder / f"edtrak__{corner.name}.lib").write_text(liberty(corner, good, results[corner.name]))
    if verilog_folder:
        reference = corner_list[0]
        Path(verilog_folder).mkdir(parents=True, exist_ok=True)
        for cell in cells:
            if cell.name in results.get(reference.name, {}):
                (Path(verilog_folder) / f"{cell.name}.v").write_text(
                    verilog(cell, results[reference.name][cell.name], reference))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.characterise", description="Characterise cells in ngspice.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--config", type=Path, default=Path("signoff/central.toml"))
    parser.add_argument("--lib", type=Path, default=ROOT / "build" / "lib" / "central", help="Liberty folder")
    parser.add_argument("--verilog", type=Path, help="Verilog folder")
    parser.add_argument("--corners", type=Path, nargs="+", default=[LIMITS], help="limits files with corners")
    parser.add_argument("--views", type=Path, default=ROOT / "build" / "views",
                        help="views of the build that the configuration extracts (default: build/views)")
    arguments = parser.parse_args(argv)
    try:
        errors = run(arguments.cells, arguments.config, arguments.lib, arguments.verilog,
                     corner_files=arguments.corners, views=arguments.views)
    except CharacteriseError as error:
        print(f"edtrak.characterise: {error}", file=sys.stderr)
        return 1
    for (name, corner), error in sorted(errors.items()):
        print(f"edtrak.characterise: {name} at {corner}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
