"""Liberty cross-check of buf, nand2 and inv"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise
from . import spice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_3v30"
EPSILON0 = 8.8541878128e-12

# Limits, as shares of the Liberty value
ENERGY_LIMIT = 0.05
LEAKAGE_LIMIT = 0.05
CAPACITANCE_LIMIT = 0.25
HAND_LEAKAGE_LIMIT = 0.10

# Energy run, in ns
STOP_NS = 100.0
EDGE_NS = 1.0
MAX_STEP_NS = 0.01

# Grid point of the energy tables, as indices of the slew and load axes
SLEW_INDEX = 3
LOAD_INDEX = 3

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CrosscheckError(Exception):
    """A file, a table, a model or an ngspice run could not be used, so the comparison fails."""


@dataclass(frozen=True)
class Case:
    cell: str
    kind: str
    pin: str
    output: str
    side: tuple
    leak_state: tuple
    capacitance_pin: str

    @property
    def function(self):
        return characterise.FUNCTIONS[self.kind][self.output]

    @property
    def output_rises(self):
        side = dict(self.side)
        before = characterise.evaluate(self.function, {**side, self.pin: 0})
        after = characterise.evaluate(self.function, {**side, self.pin: 1})
        if before == after:
            raise CrosscheckError(f"{self.cell}: {self.pin} does not switch {self.output} with {side}")
        return bool(after)


CASES = (Case("edtrak__buf_2", "buf", "A", "X", (), (("A", 0),), "A"),
         Case("edtrak__nand2_1", "nand2", "A", "Y", (("B", 1),), (("A", 1), ("B", 1)), "A"))


@dataclass(frozen=True)
class OffCase:
    cell: str
    kind: str
    state: tuple
    model: str

    @property
    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.state)


# With A high, inv_1's n device is on and its p device is off
OFF_CASES = (OffCase("edtrak__inv_1", "inv", (("A", 1),), "sky130_fd_pr__pfet_g5v0d10v5"),)


@dataclass
class Row:
    cell: str
    figure: str
    unit: str
    liberty: float = math.nan
    second: float = math.nan
    limit: float = 0.0
    note: str = ""
    error: str = ""

    @property
    def difference(self):
        if not (math.isfinite(self.liberty) and math.isfinite(self.second)) or self.liberty == 0:
            return math.nan
        return abs(self.second - self.liberty) / abs(self.liberty)

    @property
    def passed(self):
        return not self.error and math.isfinite(self.difference) and self.difference <= self.limit


@dataclass
class Group:
    name: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, name, first=None):
        return [group for group in self.groups if group.name == name and (first is None or group.args[:1] == [first])]


# Liberty reading
def tokens_of(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    return re.findall(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+', text)


def parse_liberty(text):
    """The library group of a Liberty text; a syntax it cannot follow is an error."""
    tokens = tokens_of(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise CrosscheckError("the Liberty text ends inside a group")
        token = tokens[position]
        if expected and token != expected:
            raise CrosscheckError(f"expected '{expected}' in the Liberty text near '{' '.join(tokens[position:position + 6])}'")
        position += 1
        return token

    def body(group):
        while position < len(tokens) and tokens[position] != "}":
            name = take()
            if tokens[position] == ":":
                take(":")
                words = []
                while tokens[position] != ";":
                    words.append(take())
                take(";")
                group.attributes[name] = " ".join(word.strip('"') for word in words)
                continue
            take("(")
            args = []
            while tokens[position] != ")":
                token = take()
                if token != ",":
                    args.append(token.strip('"'))
            take(")")
            if position < len(tokens) and tokens[position] == "{":
                take("{")
                child = Group(name, args)
                body(child)
                take("}")
                group.groups.append(child)
            else:
                if position < len(tokens) and tokens[position] == ";":
                    take(";")
                group.complex[name] = args
        return group

    top = Group("", [])
    try:
        body(top)
    except IndexError:
        raise CrosscheckError("the Liberty text ends inside a group") from None
    if position != len(tokens):
        raise CrosscheckError("unbalanced braces in the Liberty text")
    libraries = top.children("library")
    if len(libraries) != 1:
        raise CrosscheckError(f"the Liberty text holds {len(libraries)} library groups")
    return libraries[0]


def numbers(text):
    try:
        values = [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise CrosscheckError(f"cannot read the numbers '{text}'") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise CrosscheckError(f"cannot read the numbers '{text}'")
    return values


def cell_group(library, name):
    found = library.children("cell", name)
    if len(found) != 1:
        raise CrosscheckError(f"the Liberty has {len(found)} cells named {name}")
    return found[0]


def when_state(text):
    """The input levels of a when condition made of '&' terms."""
    state = {}
    for term in text.split("&"):
        term = term.strip()
        match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", term)
        if not match:
            raise CrosscheckError(f"cannot read the when condition '{text}'")
        state[match.group(2)] = 0 if match.group(1) else 1
    return state


def liberty_energy(cell, pin, output, side, output_rises, slew_index, load_index):
    """Internal energy of one arc at one grid point, in pJ, with the slew in ns and the load in pF."""
    pins = cell.children("pin", output)
    if len(pins) != 1:
        raise CrosscheckError(f"{cell.args[0]}: {len(pins)} pins named {output}")
    candidates = []
    for group in pins[0].children("internal_power"):
        if group.attributes.get("related_pin") != pin:
            continue
        when = group.attributes.get("when")
        if when is None or all(dict(side).get(key) == level for key, level in when_state(when).items()):
            candidates.append(group)
    if len(candidates) != 1:
        raise CrosscheckError(f"{cell.args[0]}: {len(candidates)} internal_power groups of {pin} to {output} "
                              f"hold with {dict(side)}")
    name = "rise_power" if output_rises else "fall_power"
    tables = candidates[0].children(name)
    if len(tables) != 1:
        raise CrosscheckError(f"{cell.args[0]}: no {name} table of {pin} to {output}")
    table = tables[0]
    try:
        slews = numbers(table.complex["index_1"][0])
        loads = numbers(table.complex["index_2"][0])
        rows = [numbers(row) for row in table.complex["values"]]
    except (KeyError, IndexError):
        raise CrosscheckError(f"{cell.args[0]}: the {name} table of {pin} lacks an index or its values") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CrosscheckError(f"{cell.args[0]}: the {name} table of {pin} does not match its indices")
    if not (0 <= slew_index < len(slews) and 0 <= load_index < len(loads)):
        raise CrosscheckError(f"{cell.args[0]}: no point {slew_index}, {load_index} in the {name} table")
    return rows[slew_index][load_index], slews[slew_index], loads[load_index]


def liberty_leakage(cell, state):
    """Leakage of one input state, in the library's unit."""
    found = [group for group in cell.children("leakage_power")
             if "when" in group.attributes and when_state(group.attributes["when"]) == dict(state)]
    if len(found) != 1:
        raise CrosscheckError(f"{cell.args[0]}: {len(found)} leakage_power groups for {dict(state)}")
    return numbers(found[0].attributes.get("value", ""))[0]


def liberty_capacitance(cell, pin):
    pins = cell.children("pin", pin)
    if len(pins) != 1 or "capacitance" not in pins[0].attributes:
        raise CrosscheckError(f"{cell.args[0]}: no capacitance on pin {pin}")
    return numbers(pins[0].attributes["capacitance"])[0]


def check_units(library):
    """Refuse a library whose units differ from those the comparisons assume."""
    expected = {"leakage_power_unit": "1nW", "time_unit": "1ns", "voltage_unit": "1V"}
    for name, value in expected.items():
        if library.attributes.get(name) != value:
            raise CrosscheckError(f"the library's {name} is {library.attributes.get(name)!r}, not {value}")
    if library.complex.get("capacitive_load_unit") != ["1", "pf"]:
        raise CrosscheckError(f"the library's capacitive_load_unit is {library.complex.get('capacitive_load_unit')}")


# Extracted netlist
def netlist_lines(text):
    """Logical lines of a SPICE netlist, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CrosscheckError(f"a continuation opens the netlist: '{raw}'")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in netlist_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return words[2:]
    raise CrosscheckError(f"the netlist holds no .subckt {name}")


def plain_number(text, line):
    if not NUMBER.match(text):
        raise CrosscheckError(f"cannot read the number '{text}' in '{line}'")
    return float(text)


def devices_of(text, name):
    """Every device of a subcircuit with its terminals, W and L in um and all its parameters, and a function that
    gives the net of a node, following the extracted wire resistors."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    devices, inside, found = [], False, False
    for line in netlist_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] == "r" and len(words) >= 4:
            parent[root(words[1])] = root(words[2])
        elif head[0] == "c" and len(words) >= 4:
            continue
        elif head[0] == "x" and len(words) >= 6:
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5:
                raise CrosscheckError(f"cannot read the device line '{line}'")
            model = positional[4]
            if not re.fullmatch(r"sky130_fd_pr__[np]fet_g5v0d10v5", model):
                raise CrosscheckError(f"the device model {model} is not a g5v0d10v5 device: '{line}'")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = plain_number(value, line)
            if "w" not in parameters or "l" not in parameters:
                raise CrosscheckError(f"the device line lacks w or l: '{line}'")
            count = parameters.get("m", 1.0) * parameters.get("mult", 1.0)
            devices.append({"name": words[0], "drain": positional[0], "gate": positional[1],
                            "source": positional[2], "bulk": positional[3], "model": model, "w": parameters["w"],
                            "l": parameters["l"], "m": count, "nf": parameters.get("nf", 1.0),
                            "parameters": parameters})
        else:
            raise CrosscheckError(f"cannot read the netlist line '{line}'")
    if not found:
        raise CrosscheckError(f"the netlist holds no .subckt {name}")
    return devices, root


def gate_devices(text, name, pin):
    """Devices whose gate is on a pin's net, following the extracted wire resistors, with W and L in um."""
    devices, root = devices_of(text, name)
    net = root(pin)
    return [device for device in devices if root(device["gate"]) == net]


# Kit models
def parameter_table(paths, inline=()):
    """Top-level .param definitions of the model files, as unevaluated text by name."""
    table = {}
    sources = ["\n".join(inline)] + [Path(path).read_text(errors="replace") for path in paths]
    for text in sources:
        depth, statement = 0, None
        for raw in text.splitlines() + [None]:
            line = "" if raw is None else re.split(r"[;$]", raw, maxsplit=1)[0].strip()
            if raw is not None and (not line or line.startswith("*")):
                continue
            if statement is not None and line.startswith("+"):
                statement += " " + line[1:]
                continue
            if statement is not None:
                for key, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", statement):
                    table[key.lower()] = value.strip("{}'")
                statement = None
            lowered = line.lower()
            if lowered.startswith(".subckt"):
                depth += 1
            elif lowered.startswith(".ends"):
                depth = max(depth - 1, 0)
            elif lowered.startswith(".param") and depth == 0:
                statement = line[len(".param"):]
    return table


def evaluate(expression, table, seen=()):
    """The value of a kit parameter expression made of numbers, names and arithmetic."""
    expression = expression.strip().strip("{}'")
    if not re.fullmatch(r"[\w.+\-*/() ]+", expression):
        raise CrosscheckError(f"cannot evaluate '{expression}'")
    values = {}
    for name in set(re.findall(r"(?<![\d.])\b[A-Za-z_]\w*\b", expression)):
        if name.lower() in seen:
            raise CrosscheckError(f"the parameter {name} refers to itself")
        if name.lower() not in table:
            raise CrosscheckError(f"no parameter {name} in the model files")
        values[name] = evaluate(table[name.lower()], table, seen + (name.lower(),))
    try:
        value = eval(expression, {"__builtins__": {}}, values)
    except (SyntaxError, ZeroDivisionError, NameError, TypeError):
        raise CrosscheckError(f"cannot evaluate '{expression}'") from None
    return float(value)


def model_bins(text, device):
    """The .model cards inside a device's subcircuit, as dicts of unevaluated parameters."""
    match = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise CrosscheckError(f"no subcircuit {device} in the model file")
    cards = {}
    for name, card in re.findall(r"^\.model\s+(\S+)\s+[np]mos\s*\n((?:\+.*\n?)*)", match.group(0), re.M | re.I):
        cards[name] = {key.lower(): value for key, value in
                       re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|\S+)", re.sub(r"^\+", " ", card, flags=re.M))}
    if not cards:
        raise CrosscheckError(f"no .model card in the subcircuit {device}")
    return cards


def oxide(cards, table, width, length):
    """Gate oxide capacitance per area (F/m2), overlap per width (F/m) and the card, for W and L in um."""
    width_m, length_m = width * 1e-6, length * 1e-6
    chosen = []
    for name, card in cards.items():
        try:
            bounds = [evaluate(card[key], table) for key in ("lmin", "lmax", "wmin", "wmax")]
        except KeyError:
            continue
        if bounds[0] <= length_m < bounds[1] and bounds[2] <= width_m < bounds[3]:
            chosen.append(name)
    if len(chosen) != 1:
        raise CrosscheckError(f"{len(chosen)} model bins hold W {width} um and L {length} um")
    card = cards[chosen[0]]
    try:
        toxe = evaluate(card["toxe"], table)
        epsrox = evaluate(card.get("epsrox", "3.9"), table)
    except KeyError:
        raise CrosscheckError(f"the bin {chosen[0]} gives no toxe") from None
    overlap = sum(evaluate(card[key], table) for key in ("cgso", "cgdo") if key in card)
    return epsrox * EPSILON0 / toxe, overlap, chosen[0], toxe


def gate_capacitance(devices, kit):
    """Oxide and overlap capacitance of a list of devices, in pF, with a note of what was read."""
    total, notes = 0.0, []
    if not devices:
        raise CrosscheckError("no device has its gate on the pin")
    for device in devices:
        cards, table, path = kit[device["model"]]
        cox, overlap, bin_name, toxe = oxide(cards, table, device["w"] / device["nf"], device["l"])
        width_m, length_m = device["w"] * 1e-6, device["l"] * 1e-6
        total += device["m"] * (cox * width_m * length_m + overlap * width_m)
        notes.append(f"{device['name']} W {device['w']:g} L {device['l']:g} m {device['m']:g} "
                     f"{bin_name} toxe {toxe:.4g} m cgso+cgdo {overlap:.4g} F/m from {path}")
    return total * 1e12, notes


def load_kit(corner):
    """Model cards and parameters of both g5v0d10v5 devices at a corner, by model name."""
    lines = characterise.model_lines(corner)
    paths = [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include")]
    inline = [line for line in lines if line.startswith(".param")]
    fet = [path for path in paths if path.name == "models_fet.spice"]
    if len(fet) != 1:
        raise CrosscheckError("the corner's model files include no models_fet.spice")
    parameters = [path for path in paths if path.name.startswith("parameters_") or path.name == "models_global.spice"]
    table = parameter_table(parameters, inline)
    text = fet[0].read_text(errors="replace")
    return {model: (model_bins(text, model), table, fet[0])
            for model in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")}


# ngspice decks
def header(title, corner, netlist=None):
    lines = [f"* {title}"] + characterise.model_lines(corner) + [f".temp {corner.temp:g}"]
    if netlist is not None:
        lines.append(f".include {Path(netlist).resolve()}")
    return lines


def wiring(case, ports, corner, levels, shift=0.0):
    """Sources and instance of the cell, with each input at a level or a PWL text, and the supplies moved down by
    a shift."""
    lines = [f"Vsupply supply 0 {corner.vdd - shift:g}"]
    if shift:
        lines.append(f"Vground ground 0 {-shift:g}")
    nets = {}
    for port in ports:
        if port in ("VPWR", "VPB"):
            nets[port] = "supply"
        elif port in ("VGND", "VNB"):
            nets[port] = "ground" if shift else "0"
        else:
            nets[port] = f"n_{port.lower()}"
    inputs = [port for port in ports if port in levels]
    for port in inputs:
        lines.append(f"Vin_{port.lower()} {nets[port]} 0 {levels[port]}")
    if case.output not in ports:
        raise CrosscheckError(f"{case.cell} has no port {case.output}")
    lines.append(f"Xcell {' '.join(nets[port] for port in ports)} {case.cell}")
    return lines, nets


def energy_deck(case, ports, corner, netlist, slew, load):
    """A transient from a settled state through one input edge to well past settling."""
    vdd = corner.vdd
    ramp = slew / (characterise.HIGH - characterise.LOW)
    levels = {pin: f"{level * vdd:g}" for pin, level in case.side}
    levels[case.pin] = f"pwl(0 0 {EDGE_NS:g}n 0 {EDGE_NS + ramp:.6g}n {vdd:g})"
    missing = [port for port in ports if port not in levels and port not in characterise.SUPPLIES
               and port != case.output]
    if missing:
        raise CrosscheckError(f"{case.cell}: no level for {' '.join(missing)}")
    lines, nets = wiring(case, ports, corner, levels)
    out = nets[case.output]
    lines = header(f"energy of {case.cell} {case.pin} rising at {slew:g} ns and {load:g} pF", corner, netlist) + lines
    lines += [f"Cload {out} 0 {load:g}p", ".option reltol=1e-5",
              ".control", "set noaskquit",
              f"tran {MAX_STEP_NS / 10:g}n {STOP_NS:g}n 0 {MAX_STEP_NS:g}n",
              f"meas tran charge integ i(vsupply) from=0 to={STOP_NS:g}n",
              f"meas tran switched when v({out})={vdd / 2:g} cross=1",
              f"meas tran final find v({out}) at={STOP_NS:g}n",
              "echo crosscheck_energy $&charge $&switched $&final", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(case, ports, corner, netlist, state):
    """An operating point at the characteriser's gmin, with VPWR at 0 V and VGND at -VDD as there, so that the
    current through the rail resistors is not rounded away at VDD."""
    vdd = corner.vdd
    levels = {pin: f"{(level - 1) * vdd:g}" for pin, level in state}
    missing = [port for port in ports if port not in levels and port not in characterise.SUPPLIES
               and port != case.output]
    if missing:
        raise CrosscheckError(f"{case.cell}: no level for {' '.join(missing)}")
    lines, _ = wiring(case, ports, corner, levels, shift=vdd)
    title = f"leakage of {case.cell} with {' '.join(f'{pin}={level}' for pin, level in state)}"
    lines = header(title, corner, netlist) + [f".option gmin={characterise.GMIN:g}"] + lines
    lines += [".control", "set noaskquit", "op", f"let power = -i(vsupply) * {vdd:g}",
              "echo crosscheck_leakage $&power", ".endc", ".end", ""]
    return "\n".join(lines)


def read_figures(output, tag, count):
    """The figures on ngspice's tagged line; a missing, repeated or unreadable line is an error."""
    found = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == [tag]]
    if len(found) != 1:
        raise CrosscheckError(f"ngspice printed {len(found)} '{tag}' lines, so a measure failed")
    try:
        values = [float(word) for word in found[0]]
    except ValueError:
        raise CrosscheckError(f"cannot read '{tag} {' '.join(found[0])}', so a measure failed") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise CrosscheckError(f"cannot read '{tag} {' '.join(found[0])}'")
    return values


def simulate(text, folder, name, tag, count):
    try:
        output = spice.run(text, folder, name)
    except spice.SpiceError as error:
        raise CrosscheckError(str(error)) from None
    return read_figures(output, tag, count)


def every_state(case, ports):
    inputs = [port for port in ports if port not in characterise.SUPPLIES and port != case.output]
    states = [()]
    for pin in inputs:
        states = [state + ((pin, level),) for state in states for level in (0, 1)]
    return states


def internal_energy(charge, vdd, leakage_nw, stop_ns, load_pf, output_rises):
    """Internal energy in pJ from the supply charge over a run, less leakage and the charge of a rising load."""
    energy = -charge * vdd - leakage_nw * 1e-9 * stop_ns * 1e-9
    if output_rises:
        energy -= load_pf * 1e-12 * vdd ** 2
    return energy * 1e12


# Off current of one device alone
def port_levels(case, ports):
    """The level of every port in the case's input state, 1 for VDD and 0 for ground."""
    state = dict(case.state)
    functions = characterise.FUNCTIONS.get(case.kind)
    if functions is None:
        raise CrosscheckError(f"{case.cell}: no logic function for {case.kind}")
    unknown = sorted(set(state) - set(ports))
    if unknown:
        raise CrosscheckError(f"{case.cell} has no port {' '.join(unknown)}")
    levels = {}
    for port in ports:
        if port in ("VPWR", "VPB"):
            levels[port] = 1
        elif port in ("VGND", "VNB"):
            levels[port] = 0
        elif port in functions:
            try:
                levels[port] = int(characterise.evaluate(functions[port], state))
            except characterise.CharacteriseError as error:
                raise CrosscheckError(f"{case.cell}: {error}") from None
        elif port in state:
            levels[port] = state[port]
        else:
            raise CrosscheckError(f"{case.cell}: no level for {port}")
    return levels


def off_groups(case, text, ports):
    """The devices that are off in the case's state, grouped by model, terminal ports and parameters. Each group
    is a list of fingers that one single-device run stands for."""
    devices, root = devices_of(text, case.cell)
    nets = {root(port): port for port in ports}
    levels = port_levels(case, ports)
    groups = {}
    for device in devices:
        gate = nets.get(root(device["gate"]))
        if gate is None:
            raise CrosscheckError(f"{case.cell}: the gate of {device['name']} is on an inner net, so its state "
                                  "is unknown")
        off = levels[gate] == (1 if "pfet" in device["model"] else 0)
        if not off:
            continue
        terminals = {}
        for terminal in ("drain", "gate", "source", "bulk"):
            port = nets.get(root(device[terminal]))
            if port is None:
                raise CrosscheckError(f"{case.cell}: the {terminal} of the off device {device['name']} is on an "
                                      "inner net")
            terminals[terminal] = port
        geometry = tuple(sorted((key, value) for key, value in device["parameters"].items()
                                if key not in ("m", "mult")))
        key = (device["model"], tuple(terminals.items()), geometry)
        groups.setdefault(key, []).append(device)
    if not groups:
        raise CrosscheckError(f"{case.cell}: no device is off with {case.label}")
    models = sorted({key[0] for key in groups})
    if models != [case.model]:
        raise CrosscheckError(f"{case.cell}: the off devices with {case.label} are {' '.join(models)}, "
                              f"not {case.model}")
    return [(dict(key[1]), devices_in) for key, devices_in in groups.items()]


def off_deck(case, device, terminals, levels, corner):
    """An operating point of one device alone, each terminal at its port's level. Supply ports and a high output
    hang on one source, so that its current is what the cell draws from VPWR and VPB."""
    nodes = []
    for terminal in ("drain", "gate", "source", "bulk"):
        port = terminals[terminal]
        if not levels[port]:
            nodes.append("0")
        elif port in characterise.SUPPLIES or port in characterise.FUNCTIONS[case.kind]:
            nodes.append("supply")
        else:
            nodes.append("input_high")
    parameters = " ".join(f"{key}={value:.10g}" for key, value in device["parameters"].items()
                          if key not in ("m", "mult"))
    lines = header(f"off current of {device['name']} of {case.cell} alone, with {case.label}", corner)
    lines += [f".option gmin={characterise.GMIN:g}", f"Vsupply supply 0 {corner.vdd:g}",
              f"Vinput input_high 0 {corner.vdd:g}",
              f"{device['name']} {' '.join(nodes)} {device['model']} {parameters}",
              ".control", "set noaskquit", "op", "echo crosscheck_off $&i(vsupply)", ".endc", ".end", ""]
    return "\n".join(lines)


def hand_leakage(currents, vdd):
    """Leakage in nW from the supply current of each group's single device (ngspice's sign, into the source's
    positive node) and its number of fingers."""
    total = 0.0
    for current, fingers in currents:
        if not -current > 0:
            raise CrosscheckError(f"a single device gives {current:.4g} A into the supply, where an off device "
                                  "must draw current from it")
        total += -current * fingers
    return total * vdd * 1e9


def check_off(case, library, corner, extracted, work, pool):
    """One leakage state against the off current of its devices, each simulated alone."""
    row = Row(case.cell, f"leakage {case.label} by hand", "nW", limit=HAND_LEAKAGE_LIMIT)
    try:
        row.liberty = liberty_leakage(cell_group(library, case.cell), case.state)
        text = (Path(extracted) / f"{case.cell}.spice").read_text()
        ports = subckt_ports(text, case.cell)
        levels = port_levels(case, ports)
        groups = off_groups(case, text, ports)

        # Run one device of each group
        jobs, notes = [], []
        for index, (terminals, devices) in enumerate(groups):
            device = devices[0]
            name = f"off_{index}"
            text_deck = off_deck(case, device, terminals, levels, corner)
            jobs.append((pool.submit(simulate, text_deck, Path(work) / case.cell / name, name, "crosscheck_off", 1),
                         sum(finger["m"] for finger in devices)))
            parameters = " ".join(f"{key} {value:g}" for key, value in device["parameters"].items())
            notes.append(f"{device['name']} {device['model']} {parameters}, "
                         f"{' '.join(f'{key} on {port}' for key, port in terminals.items())}, "
                         f"{len(devices)} finger{'s' if len(devices) != 1 else ''}")
        currents = [(job.result()[0], fingers) for job, fingers in jobs]
        row.second = hand_leakage(currents, corner.vdd)
        row.note = (f"single-device operating points at gmin {characterise.GMIN:g}, current from the supply of "
                    f"{', '.join(f'{-current:.4g} A x {fingers:g}' for current, fingers in currents)}; "
                    + "; ".join(notes))
    except (CrosscheckError, OSError) as error:
        row.error = str(error)
    return row


# Checks of one cell
def check_cell(case, library, corner, extracted, work, kit, pool):
    """The three rows of one cell; a row that cannot be made carries its error."""
    energy = Row(case.cell, f"internal energy {case.pin} to {case.output}", "pJ", limit=ENERGY_LIMIT)
    leakage = Row(case.cell, "leakage " + " ".join(f"{pin}={level}" for pin, level in case.leak_state), "nW",
                  limit=LEAKAGE_LIMIT)
    capacitance = Row(case.cell, f"capacitance of {case.capacitance_pin}", "pF", limit=CAPACITANCE_LIMIT)
    rows = [energy, leakage, capacitance]
    netlist = Path(extracted) / f"{case.cell}.spice"
    folder = Path(work) / case.cell

    # Read the cell's Liberty figures and its netlist
    try:
        cell = cell_group(library, case.cell)
        text = netlist.read_text()
        ports = subckt_ports(text, case.cell)
    except (CrosscheckError, OSError) as error:
        for row in rows:
            row.error = str(error)
        return rows

    # Run every leakage state and the energy transient
    states = every_state(case, ports)
    try:
        rises = case.output_rises
        value, slew, load = liberty_energy(cell, case.pin, case.output, case.side, rises, SLEW_INDEX, LOAD_INDEX)
        energy.liberty = value
        energy.note = (f"{case.pin} rising, {case.output} {'rising' if rises else 'falling'}, "
                       f"{' '.join(f'{pin}={level}' for pin, level in case.side) or 'no side input'}, "
                       f"slew index {SLEW_INDEX} ({slew:g} ns), load index {LOAD_INDEX} ({load:g} pF)")
        energy_job = pool.submit(simulate, energy_deck(case, ports, corner, netlist, slew, load), folder / "energy",
                                 "energy", "crosscheck_energy", 3)
    except CrosscheckError as error:
        energy.error, energy_job = str(error), None
    leak_jobs = {}
    for state in states:
        try:
            name = "leak_" + "".join(f"{pin.lower()}{level}" for pin, level in state)
            leak_jobs[state] = pool.submit(simulate, leakage_deck(case, ports, corner, netlist, state),
                                           folder / name, name, "crosscheck_leakage", 1)
        except CrosscheckError as error:
            leak_jobs[state] = error

    # Collect the leakage of every state, in nW
    leaks, leak_error = {}, ""
    for state, job in leak_jobs.items():
        try:
            if isinstance(job, CrosscheckError):
                raise job
            leaks[tuple(sorted(state))] = job.result()[0] * 1e9
        except CrosscheckError as error:
            leak_error = leak_error or str(error)
    try:
        leakage.liberty = liberty_leakage(cell, case.leak_state)
        key = tuple(sorted(case.leak_state))
        if key not in leaks:
            raise CrosscheckError(leak_error or f"no operating point for {dict(case.leak_state)}")
        leakage.second = leaks[key]
        leakage.note = (f"operating point of the extracted netlist at gmin {characterise.GMIN:g}, with VPWR at 0 V "
                        f"and VGND at {-corner.vdd:g} V")
    except CrosscheckError as error:
        leakage.error = str(error)

    # Take the energy over the whole run, less the greatest leakage as the Liberty does
    if energy_job is not None:
        try:
            charge, switched, final = energy_job.result()
            if leak_error:
                raise CrosscheckError(leak_error)
            target = corner.vdd if rises else 0.0
            if abs(final - target) > 0.01 * corner.vdd:
                raise CrosscheckError(f"{case.output} ends at {final:.4g} V, not at {target:g} V")
            worst = greatest(leaks)
            energy.second = internal_energy(charge, corner.vdd, worst, STOP_NS, load, rises)
            energy.note += (f", {STOP_NS:g} ns run, output crossing at {switched * 1e9:.3f} ns, "
                            f"leakage {worst:.4g} nW subtracted")
        except CrosscheckError as error:
            energy.error = str(error)

    # Work out the gate capacitance by hand
    try:
        capacitance.liberty = liberty_capacitance(cell, case.capacitance_pin)
        devices = gate_devices(text, case.cell, case.capacitance_pin)
        capacitance.second, notes = gate_capacitance(devices, kit)
        capacitance.note = "; ".join(notes)
    except (CrosscheckError, OSError) as error:
        capacitance.error = str(error)
    return rows


def greatest(leaks):
    if not leaks:
        raise CrosscheckError("no leakage state was simulated")
    return max(leaks.values())


# Report
def figure(value):
    return f"{value:.4g}" if math.isfinite(value) else "none"


def report_text(rows, corner, lib_path, extracted, version, command):
    lines = ["# Liberty cross-check", "",
             f"This report is generated by `{command}`. It compares figures of the {corner.name} Liberty file "
             f"(`{lib_path}`) for one buffer and one nand2 cell with runs of their extracted netlists that are "
             "independent of the characteriser's deck, and with a hand calculation of the input capacitance. "
             "One leakage state of an inverter is compared with the off current of its devices, each run alone.",
             "",
             "## Method", "",
             f"Internal energy is read at one grid point of one arc and compared with a {STOP_NS:g} ns transient of "
             "the extracted netlist, with its own stimulus. The supply charge is integrated over the whole run, and "
             "the greatest leakage of any input state (from the operating points below) times the run length is "
             "subtracted, as is the load's CV^2 for a rising output. "
             f"The limit is {ENERGY_LIMIT:.0%}.", "",
             "Leakage of one input state is compared with an operating point of the extracted netlist "
             f"(limit {LEAKAGE_LIMIT:.0%}). Every leakage run is at gmin {characterise.GMIN:g}, as in the "
             "characteriser, and the cell's runs have VPWR at 0 V and VGND at -VDD, also as there, because the "
             "current through the milliohm rail resistors of the extracted netlist is rounded away at VDD.", "",
             "The hand figure of a leakage state takes the devices that are off in that state from the extracted "
             "netlist and runs one of each geometry alone in a DC operating point, with the netlist's own W, L, "
             "AD, AS, PD and PS and each terminal at its port's level. The supply ports and a high output share one "
             "source, whose current times VDD times the number of fingers is the figure, so it is the same VPWR "
             f"and VPB current that the Liberty gives. The limit is {HAND_LEAKAGE_LIMIT:.0%}, which catches a "
             "factor of 2.", "",
             "The Liberty capacitance of an input is compared with the sum of W*L of the devices whose gate is on "
             "that pin's net (following the extracted wire resistors) times the oxide capacitance epsrox*e0/toxe of "
             "the device's model bin, plus (cgso + cgdo) times W. The hand figure leaves out the extracted wiring "
             "capacitance and the Miller charge of the gate to drain overlap, and it takes the full oxide "
             "capacitance over the whole swing, so it can differ from the simulated charge by some percent either "
             f"way. The limit is {CAPACITANCE_LIMIT:.0%}, which still catches a factor of 2.", "",
             f"Every run is {version} on one thread, with the kit's models for {corner.name} from "
             f"`libs.tech/combined`. The netlists are read from `{extracted}`.", "",
             "## Results", "",
             "| cell | figure | Liberty | second | difference | limit | verdict |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        verdict = "pass" if row.passed else "FAIL"
        lines.append(f"| {row.cell} | {row.figure} ({row.unit}) | {figure(row.liberty)} | {figure(row.second)} | "
                     f"{figure(row.difference * 100) + ' %' if math.isfinite(row.difference) else 'none'} | "
                     f"{row.limit:.0%} | {verdict} |")
    lines += ["", "## Conditions", ""]
    for row in rows:
        lines.append(f"- {row.cell}, {row.figure}: {row.error or row.note}")
    failed = [row for row in rows if not row.passed]
    lines += ["", f"{len(rows) - len(failed)} of {len(rows)} comparisons are within their limits."
              + ("" if not failed else f" {len(failed)} fail."), ""]
    return "\n".join(lines)


def show(row):
    verdict = "pass" if row.passed else "FAIL"
    difference = f"{row.difference:.2%}" if math.isfinite(row.difference) else "none"
    print(f"crosscheck: {row.cell} {row.figure}: Liberty {figure(row.liberty)} {row.unit}, "
          f"second {figure(row.second)} {row.unit}, difference {difference}, limit {row.limit:.0%}, "
          f"{verdict}" + (f" ({row.error})" if row.error else ""), flush=True)
    if row.note and not row.error:
        print(f"crosscheck:   {row.note}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.crosscheck",
                                     description="Cross-check Liberty energy, leakage and capacitance "
                                                 "of buf, nand2 and inv.")
    parser.add_argument("--lib", type=Path, required=True, help="folder of the Liberty files")
    parser.add_argument("--extracted", type=Path, required=True, help="folder of the extracted netlists")
    parser.add_argument("--report", type=Path, required=True, help="markdown report to write")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "crosscheck", help="run folders")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    # Read the corner, the Liberty and the kit
    try:
        corner = next((corner for corner in characterise.corners() if corner.name == CORNER), None)
        if corner is None:
            raise CrosscheckError(f"no corner {CORNER} in the specification")
        lib_path = arguments.lib / f"edtrak__{corner.name}.lib"
        try:
            library = parse_liberty(lib_path.read_text())
        except OSError as error:
            raise CrosscheckError(f"cannot read {lib_path} ({error})") from None
        check_units(library)
        kit = load_kit(corner)
        version = spice.version()
    except (CrosscheckError, characterise.CharacteriseError, spice.SpiceError, OSError) as error:
        print(f"edtrak.crosscheck: {error}", file=sys.stderr)
        return 1
    for model, (_, table, path) in kit.items():
        print(f"crosscheck: {model} models from {path}", flush=True)

    # Run every cell, one thread for each ngspice process
    rows = []
    workers = max(1, min(8, len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for case in CASES:
            print(f"crosscheck: {case.cell}", flush=True)
            for row in check_cell(case, library, corner, arguments.extracted, arguments.work, kit, pool):
                rows.append(row)
                show(row)
        for case in OFF_CASES:
            print(f"crosscheck: {case.cell} off current by hand", flush=True)
            rows.append(check_off(case, library, corner, arguments.extracted, arguments.work / "hand", pool))
            show(rows[-1])

    # Write the report
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    command = (f"python3 -m edtrak.crosscheck --lib {arguments.lib} --extracted {arguments.extracted} "
               f"--report {arguments.report}")
    arguments.report.write_text(report_text(rows, corner, lib_path, arguments.extracted, version, command))
    failed = [row for row in rows if not row.passed]
    print(f"crosscheck: {len(rows) - len(failed)} of {len(rows)} within their limits in "
          f"{time.monotonic() - start:.1f} s, report {arguments.report}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
