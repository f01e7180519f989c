"""Energy a cycle at a fixed load"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise
from . import crosscheck
from . import drives as drive_table
from . import spice

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = (3.3, 5.0)
PROCESS = "tt"
TEMPERATURE = 25.0
UNIT_LOAD_FF = 10.0
GMIN = 1e-15

# Stimulus times in ns. The input slew is 0.2 ns from 20% to 80% of VDD, as the Liberty tables read it, so the
# straight ramp from 0 to VDD lasts 0.2 / 0.6 ns.
SLEW_NS = 0.2
RAMP_NS = round(SLEW_NS / 0.6, 6)
EDGE_NS = 1.0

# The inner node of an off stack goes on discharging below threshold long after the output settles, so each half
# cycle lasts 15 ns. Doubling it moved no energy of a21oi_1 by more than 0.5%.
HALF_NS = 15.0

# Steps of 2 ps keep the integrated charge within 0.05% of its figure at 0.5 ps
STEP_NS = 0.002
MAX_STEP_NS = 0.002

# An output counts as settled within this share of VDD of its rail
SETTLED = 0.01

# The hand figure of the switched capacitance must meet the simulated energy within this share
HAND_LIMIT = 0.10

KIT_LIBRARY = "sky130_fd_sc_hvl"
KIT_NAME = re.compile(rf"{KIT_LIBRARY}__([a-z0-9]+?)_(\d+)")
FLAT = "flat"

RESULT = re.compile(r"^energy_arc (\d+)((?: \S+){6})$")
FAILED = re.compile(r"^\s*(meas\b.*\bfailed!|Error: measure\b.*|.*\bno such (?:vector|variable)\b.*)$",
                    re.M | re.I)
ERROR = re.compile(r"^\s*(error\b.*)$", re.M | re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class EnergyError(Exception):
    """A netlist, a run of ngspice or Magic, or one of its measures could not be used."""


@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple
    output: str
    inverting: bool

    @property
    def label(self):
        levels = " ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.pin} ({levels})" if levels else self.pin


@dataclass(frozen=True)
class Figure:
    cell: str
    arc: Arc
    supply: float
    load_ff: float
    energy_fj: float
    rise_ps: float
    fall_ps: float

    @property
    def average_ps(self):
        return (self.rise_ps + self.fall_ps) / 2


def corner(supply):
    name = f"{PROCESS}_{TEMPERATURE:03.0f}C_{supply:.2f}".replace(".", "v")
    return characterise.Corner(name, PROCESS, TEMPERATURE, supply)


def arcs(function, ports):
    """One arc for every input, with the side inputs at the sensitising state that holds the fewest of them
    high (B1 of a21oi with A1 and A2 low)."""
    outputs = characterise.FUNCTIONS.get(function)
    if outputs is None:
        raise EnergyError(f"no logic function {function!r}")
    missing = sorted(set(outputs) - set(ports))
    if missing:
        raise EnergyError(f"the cell has no output port {' '.join(missing)}")
    inputs = [port for port in ports if port not in characterise.SUPPLIES and port not in outputs]
    if not inputs:
        raise EnergyError(f"a {function} cell has no input to switch")
    found = []
    for output, expression in outputs.items():
        cell = characterise.Cell("", function, 1, 0.0, ports, {output: expression})
        for pin in inputs:
            states = [state for arc in characterise.arcs_of(cell) if arc.pin == pin for state in arc.states]
            if not states:
                raise EnergyError(f"{pin} never switches {output}")
            side = min(states, key=lambda state: sum(state.values()))
            high = characterise.evaluate(expression, {**side, pin: 1})
            found.append(Arc(pin, tuple(side.items()), output, not high))
    return found


def default_load(cell, table=None):
    """10 fF times the drive of the cell in the drive table."""
    entries = drive_table.load(table)
    if cell not in entries or entries[cell].drive < 1:
        raise EnergyError(f"{cell} has no drive in the drive table, so give its load")
    return UNIT_LOAD_FF * entries[cell].drive


def deck(cell, ports, netlist, supply, load_ff, cycle, half_ns=HALF_NS, ramp_ns=RAMP_NS, count_vpb=True):
    """Every arc of one cell at one supply, each a transient of one full input cycle from a settled start."""
    vdd = supply
    nodes = {port: port.lower() for port in ports}
    nodes.update({"VGND": "0", "VNB": "0"})
    outputs = list(dict.fromkeys(arc.output for arc in cycle))
    inputs = [port for port in ports if port not in characterise.SUPPLIES and port not in outputs]
    lines = [f"* energy a cycle of {cell} at {vdd:g} V and {load_ff:g} fF"] + characterise.model_lines(corner(vdd))
    lines += [f".temp {TEMPERATURE:g}", f".include {Path(netlist).resolve()}",
              f".option gmin={GMIN:g} reltol=1e-5 method=gear"]

    # Give VPB a source of its own unless its charge is counted. VPB draws charge during the edges alone, which
    # was 1.7 fJ a cycle of inv_1 and 18.5 fJ of a21oi_1's B1 at 5.0 V.
    vpb = f"{nodes['VPWR']} 0" if count_vpb else f"0 {vdd:g}"
    lines += [f"Vpwr {nodes['VPWR']} 0 {vdd:g}", f"Vpb {nodes['VPB']} {vpb}"]
    lines += [f"V{pin.lower()} {nodes[pin]} 0 0" for pin in inputs]
    lines += [f"Cload_{output.lower()} {nodes[output]} 0 {load_ff:g}f" for output in outputs]
    lines.append(f"Xdut {' '.join(nodes[port] for port in ports)} {cell}")
    lines += [".control", "set noaskquit"]
    for index, arc in enumerate(cycle):
        lines += control(index, arc, inputs, nodes, vdd, half_ns, ramp_ns)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def control(index, arc, inputs, nodes, vdd, half_ns, ramp_ns):
    """The lines of one arc: the input rises at EDGE_NS and falls half a cycle later."""
    rise, fall = EDGE_NS, EDGE_NS + half_ns
    stop = EDGE_NS + 2 * half_ns
    side = dict(arc.side)
    lines = []
    for pin in inputs:
        if pin == arc.pin:
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 0 {rise:g}n 0 {rise + ramp_ns:g}n {vdd:g} "
                         f"{fall:g}n {vdd:g} {fall + ramp_ns:g}n 0 ]")
            continue
        if pin not in side:
            raise EnergyError(f"no level for the side input {pin} of {arc.pin}")
        lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {side[pin] * vdd:g} {stop:g}n {side[pin] * vdd:g} ]")

    # Measure both edges, the supply's charge over the whole cycle and the output's level at each end of it
    net_in, net_out = nodes[arc.pin], nodes[arc.output]
    first, second = ("fall", "rise") if arc.inverting else ("rise", "fall")
    half = vdd / 2
    lines += [f"tran {STEP_NS:g}n {stop:g}n 0 {MAX_STEP_NS:g}n",
              f"meas tran delay_first trig v({net_in}) val={half:g} rise=1 targ v({net_out}) val={half:g} {first}=1",
              f"meas tran delay_second trig v({net_in}) val={half:g} fall=1 targ v({net_out}) val={half:g} "
              f"{second}=1",
              f"meas tran charge integ i(vpwr) from=0 to={stop:g}n",
              f"meas tran level_start find v({net_out}) at=0",
              f"meas tran level_middle find v({net_out}) at={fall - 0.1:g}n",
              f"meas tran level_end find v({net_out}) at={stop:g}n",
              f"echo energy_arc {index} $&delay_first $&delay_second $&charge $&level_start $&level_middle "
              "$&level_end",
              "destroy all"]
    return lines


def read(text, cycle, vdd, load_ff, cell="the cell", half_ns=HALF_NS):
    """Energy in fJ and rise and fall delays in ps of every arc, in order. A failed measure, any other error,
    an unreadable, repeated or missing line, an output that is not settled at a rail at the start, the middle
    or the end of its cycle, and a delay that is not positive or not within its half cycle are errors."""
    failed = FAILED.search(text)
    if failed:
        raise EnergyError(f"{cell}: a measure failed ({failed.group(1).strip()})")
    error = ERROR.search(text)
    if error:
        raise EnergyError(f"{cell}: ngspice reported an error ({error.group(1).strip()})")

    found = {}
    for line in text.splitlines():
        if not line.startswith("energy_arc"):
            continue
        match = RESULT.match(line.strip())
        if not match or not all(NUMBER.fullmatch(word) for word in match.group(2).split()):
            raise EnergyError(f"{cell}: cannot read '{line.strip()}'")
        index = int(match.group(1))
        if index in found or index >= len(cycle):
            raise EnergyError(f"{cell}: unexpected arc {index} in '{line.strip()}'")
        found[index] = [float(word) for word in match.group(2).split()]
    missing = sorted(set(range(len(cycle))) - set(found))
    if missing:
        raise EnergyError(f"{cell}: no figures for arcs {' '.join(map(str, missing))}")

    results = []
    for index, arc in enumerate(cycle):
        first, second, charge, start, middle, end = found[index]

        # Check the output's levels, and that each output edge follows its own input edge within the half cycle
        low, high = (vdd, 0.0) if arc.inverting else (0.0, vdd)
        for name, value, target in (("start", start, low), ("middle", middle, high), ("end", end, low)):
            if abs(value - target) > SETTLED * vdd:
                raise EnergyError(f"{cell} {arc.label}: {arc.output} is at {value:.4g} V at the {name} of the "
                                  f"cycle, not settled at {target:g} V")
        for delay in (first, second):
            if not 0 < delay < half_ns * 1e-9:
                raise EnergyError(f"{cell} {arc.label}: a delay of {delay:.4g} s is out of its half cycle")

        energy = -charge * vdd - load_ff * 1e-15 * vdd ** 2
        rise, fall = (second, first) if arc.inverting else (first, second)
        results.append((energy * 1e15, rise * 1e12, fall * 1e12))
    return results


def measure(netlist, cell, function, supply, load_ff=None, folder=None, half_ns=HALF_NS, ramp_ns=RAMP_NS,
            count_vpb=True):
    """Energy a full input cycle from VPWR less the load's CV^2 (fJ), and the rise and fall delays from 50% of
    the input to 50% of the output (ps), of every arc of one cell at one supply and load. The load defaults to
    10 fF times the cell's drive. With count_vpb, VPB hangs on VPWR's source, as taps tie it in a row, and its
    charge is counted too; without it, VPB has a source of its own. The run is one ngspice process in its own
    folder."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise EnergyError(f"{cell}: cannot read the netlist {netlist} ({error.strerror})") from None
    try:
        ports = crosscheck.subckt_ports(text, cell)
    except crosscheck.CrosscheckError as error:
        raise EnergyError(f"{netlist}: {error}") from None
    missing = [port for port in characterise.SUPPLIES if port not in ports]
    if missing:
        raise EnergyError(f"{cell} has no supply port {' '.join(missing)}")
    if not (math.isfinite(supply) and supply > 0):
        raise EnergyError(f"{cell}: the supply must be a positive voltage, not {supply}")
    load_ff = default_load(cell) if load_ff is None else load_ff
    if not (math.isfinite(load_ff) and load_ff >= 0):
        raise EnergyError(f"{cell}: the load must be a capacitance in fF, not {load_ff}")
    if not 0 < ramp_ns < half_ns:
        raise EnergyError(f"{cell}: the input ramp of {ramp_ns} ns must be positive and shorter than half a cycle")

    cycle = arcs(function, ports)
    folder = Path(folder or ROOT / "build" / "energy" / cell / f"{supply:g}V")
    try:
        text = deck(cell, ports, netlist, supply, load_ff, cycle, half_ns, ramp_ns, count_vpb)
        output = spice.run(text, folder, "energy")
    except (spice.SpiceError, characterise.CharacteriseError) as error:
        raise EnergyError(f"{cell}: {error}") from None
    figures = read(output, cycle, supply, load_ff, cell, half_ns)
    return [Figure(cell, arc, supply, load_ff, energy, rise, fall) for arc, (energy, rise, fall) in zip(cycle, figures)]


# Hand figure of the switched capacitance
def average_factor(grading, potential, vdd):
    """Charge over swing of a graded junction whose reverse bias goes from 0 to vdd, as a share of its
    zero-bias capacitance."""
    if not (0 <= grading < 1 and potential > 0 and vdd > 0):
        raise EnergyError(f"cannot average a junction of grading {grading} and potential {potential} over {vdd} V")
    return potential / ((1 - grading) * vdd) * ((1 + vdd / potential) ** (1 - grading) - 1)


def parameter(card, key, table, default=None):
    if key not in card:
        if default is None:
            raise EnergyError(f"the model bin gives no {key}")
        return default
    try:
        return crosscheck.evaluate(card[key], table)
    except crosscheck.CrosscheckError as error:
        raise EnergyError(f"{key}: {error}") from None


def junction(area, perimeter, width, card, table, vdd):
    """Junction capacitance of one diffusion in F, averaged over the swing, with the area in um2 and the
    perimeter and width in um. The models take the perimeter with its gate edge (perMod 1) and give the gate
    edge its own sidewall capacitance."""
    if parameter(card, "permod", table, 1.0) != 1.0:
        raise EnergyError("the model bin does not count the gate edge in its perimeter (perMod is not 1)")
    parts = (("cjs", "mjs", "pbs", area * 1e-12),
             ("cjsws", "mjsws", "pbsws", (perimeter - width) * 1e-6),
             ("cjswgs", "mjswgs", "pbswgs", width * 1e-6))
    total = 0.0
    for capacitance, grading, potential, size in parts:
        factor = average_factor(parameter(card, grading, table), parameter(card, potential, table), vdd)
        total += parameter(card, capacitance, table) * size * factor
    return total


def bin_card(cards, table, device):
    """The model bin of a device, chosen as the cross-check chooses it for the gate capacitance."""
    try:
        name = crosscheck.oxide(cards, table, device["w"] / device["nf"], device["l"])[2]
    except crosscheck.CrosscheckError as error:
        raise EnergyError(f"{device['name']}: {error}") from None
    return cards[name]


def capacitors(text, cell):
    """Every capacitor of a subcircuit as (node, node, farads)."""
    found, inside, seen = [], False, False
    for line in crosscheck.netlist_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "c":
            if len(words) != 4 or not NUMBER.fullmatch(words[3]):
                raise EnergyError(f"cannot read the capacitor line '{line}'")
            found.append((words[1], words[2], float(words[3])))
    if not seen:
        raise EnergyError(f"the netlist holds no .subckt {cell}")
    return found


def switched_capacitance(text, cell, output, pin, kit, vdd):
    """The capacitance of the output node in fF that one cycle of a pin charges from VPWR, and its parts. Wiring
    to a fixed net and each junction on the output count once. The gate to drain overlap of a device gated by
    the switching pin, and wiring to that pin's net, count twice, because that node swings the other way."""
    try:
        devices, root = crosscheck.devices_of(text, cell)
    except crosscheck.CrosscheckError as error:
        raise EnergyError(str(error)) from None
    out, switching = root(output), root(pin)
    parts = {"wiring": 0.0, "wiring to the input, twice": 0.0, "junctions": 0.0, "overlap": 0.0}

    # Extracted wiring
    for first, second, value in capacitors(text, cell):
        ends = {root(first), root(second)}
        if out not in ends or ends == {out}:
            continue
        if switching in ends:
            parts["wiring to the input, twice"] += 2 * value
        else:
            parts["wiring"] += value

    # Junctions and overlaps of the diffusions on the output
    diffusions = 0
    for device in devices:
        cards, table, _ = kit[device["model"]]
        card = bin_card(cards, table, device)
        factor = 2 if root(device["gate"]) == switching else 1
        for terminal, area, perimeter, overlap in (("drain", "ad", "pd", "cgdo"), ("source", "as", "ps", "cgso")):
            if root(device[terminal]) != out:
                continue
            if area not in device["parameters"] or perimeter not in device["parameters"]:
                raise EnergyError(f"{device['name']} gives no {area} or {perimeter}")
            diffusions += 1
            parts["junctions"] += device["m"] * junction(device["parameters"][area], device["parameters"][perimeter],
                                                         device["w"], card, table, vdd)
            parts["overlap"] += factor * device["m"] * parameter(card, overlap, table) * device["w"] * 1e-6
    if not diffusions:
        raise EnergyError(f"no device of {cell} has a diffusion on {output}")
    parts = {name: value * 1e15 for name, value in parts.items()}
    return sum(parts.values()), parts


def hand_energy(netlist, cell, output, pin, supply):
    """C V^2 of the switched capacitance in fJ, with the capacitance and its parts in fF."""
    try:
        text = Path(netlist).read_text()
        kit = crosscheck.load_kit(corner(supply))
    except OSError as error:
        raise EnergyError(f"cannot read {netlist} ({error.strerror})") from None
    except (crosscheck.CrosscheckError, characterise.CharacteriseError) as error:
        raise EnergyError(str(error)) from None
    capacitance, parts = switched_capacitance(text, cell, output, pin, kit, supply)
    return capacitance * supply ** 2, capacitance, parts


def compare(measured, hand, limit=HAND_LIMIT):
    """The difference of a measured energy from its hand figure, as a share of the hand figure. Past the
    limit, or without two positive figures, it is an error."""
    if not (math.isfinite(measured) and math.isfinite(hand) and measured > 0 and hand > 0):
        raise EnergyError(f"cannot compare {measured} fJ with a hand figure of {hand} fJ")
    difference = abs(measured - hand) / hand
    if difference > limit:
        raise EnergyError(f"{measured:.4g} fJ is {difference:.1%} from the hand figure of {hand:.4g} fJ, past "
                          f"{limit:.0%}")
    return difference


# Extraction of the kit's cells
def kit_gds():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise EnergyError("PDK_ROOT is not set")
    return Path(pdk_root) / "sky130A" / "libs.ref" / KIT_LIBRARY / "gds" / f"{KIT_LIBRARY}.gds"


def magic_script(gds, cell, resistance):
    """Magic's commands for one extraction of the flattened cell, with every label a port. The RC run gives
    the wire, contact and diffusion resistors, and the other one the capacitance between whole nets."""
    lines = ["crashbackups stop", "if {[catch {", "drc off", f'gds read "{Path(gds).resolve()}"',
             f'if {{[cellname list exists "{cell}"] eq 0}} {{ error "no cell {cell} in the GDS" }}',
             f'load "{cell}"', "select top cell", "expand", f"flatten {FLAT}", f"load {FLAT}", "select top cell",
             "port makeall", "extract do local", "ext2spice lvs", "ext2spice hierarchy off",
             "ext2spice subcircuit top on", "ext2spice cthresh 0"]
    if resistance:
        lines += ["extract all", "extresist threshold 0", "extresist tolerance 1e-6", "extresist all",
                  "ext2spice extresist on"]
    else:
        lines += ["extract no resistance", "extract do aliases", "extract all"]
    lines += [f"ext2spice -o {FLAT}.spice", '} problem]} { puts "Error: $problem" } else { puts "SCRIPT FINISHED" }',
              "quit -noprompt", ""]
    return "\n".join(lines)


def run_magic(gds, cell, folder, resistance):
    """One extraction in its own folder; returns the netlist's text."""
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise EnergyError(f"no Magic set-up {rcfile}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(magic_script(gds, cell, resistance))
    (folder / f"{FLAT}.spice").unlink(missing_ok=True)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                              cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise EnergyError("magic is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / "extract.log").write_text(output)
    problem = re.search(r"^(Error: .*|.*nothing here to extract.*|Cannot open .*)$", output, re.M)
    if done.returncode != 0 or problem or "SCRIPT FINISHED" not in output:
        raise EnergyError(f"Magic could not extract {cell} from {gds}: "
                          f"{problem.group(0) if problem else output.strip()[-300:]}")
    netlist = folder / f"{FLAT}.spice"
    if not netlist.is_file():
        raise EnergyError(f"Magic wrote no netlist of {cell} in {folder}")
    return netlist.read_text()


def node_name(node):
    """A node of Magic's netlists as signoff extract writes it (Y.t0 as Y__t0). The capacitance run names an
    unlabelled net a_X_Y#, where the RC run names its pieces a_X_Y.t0, so the hash is dropped."""
    return node.replace("#", "").replace(".", "__")


def merge(cell, rc_text, c_text, substrate=None):
    """One netlist in the form that signoff extract writes: the devices and resistors of the RC run, and each
    capacitor of the capacitance run spread evenly over the pieces of its two nets. The substrate's
    capacitors stay on its port. A capacitor on a net that the RC run does not have is an error."""
    try:
        rc_lines, c_lines = crosscheck.netlist_lines(rc_text), crosscheck.netlist_lines(c_text)
    except crosscheck.CrosscheckError as error:
        raise EnergyError(f"{cell}: {error}") from None
    heads = [line.split() for line in rc_lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0][1:2] != [FLAT]:
        raise EnergyError(f"the RC extraction of {cell} holds no single .subckt {FLAT}")
    ports = heads[0][2:]

    # Devices and resistors of the RC run, and the pieces of every net
    devices, resistors, pieces, nodes = [], [], {}, set(ports)
    for line in rc_lines:
        words = line.split()
        head = words[0][0].lower()
        if head == "x" and len(words) > 5:
            devices.append(" ".join([words[0]] + [node_name(word) for word in words[1:5]] + words[5:]))
            nodes.update(node_name(word) for word in words[1:5])
        elif head == "r" and len(words) == 4:
            resistors.append(f"Rw{len(resistors)} {node_name(words[1])} {node_name(words[2])} {words[3]}")
            for node in words[1:3]:
                nodes.add(node_name(node))
                if "." in node:
                    pieces.setdefault(node_name(node.split(".")[0]), set()).add(node_name(node))
        elif head != "c" and words[0].lower() not in (".subckt", ".ends"):
            raise EnergyError(f"{cell}: cannot read the RC extraction's line '{line}'")
    if not devices:
        raise EnergyError(f"the RC extraction of {cell} holds no device")

    # Capacitors of the capacitance run over those pieces
    capacitors_out = []
    for line in c_lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise EnergyError(f"{cell}: cannot read the capacitor line '{line}'")
        value = farads(words[3])
        ends = []
        for word in words[1:3]:
            net = node_name(word)
            if net not in nodes and net not in pieces:
                raise EnergyError(f"{cell}: the capacitor '{line}' is on {word}, which the RC extraction lacks")
            ends.append([net] if word == substrate or net not in pieces else sorted(pieces[net]))
        share = max(len(ends[0]), len(ends[1]))
        for index in range(share):
            capacitors_out.append(f"Cw{len(capacitors_out)} {ends[0][index % len(ends[0])]} "
                                  f"{ends[1][index % len(ends[1])]} {value / share:.6g}")
    return "\n".join([f"* {cell}, extracted by Magic with resistance, written by edtrak/energy.py",
                      f".subckt {cell} {' '.join(ports)}"] + devices + resistors + capacitors_out
                     + [f".ends {cell}", ""])


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afp]?)", text)
    if not match:
        raise EnergyError(f"cannot read the capacitance '{text}'")
    return float(match.group(1)) * {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12}[match.group(2)]


def extract(gds, cell, folder):
    """The RC netlist of one cell of a GDS from two runs of Magic; returns its path."""
    gds = Path(gds)
    if not gds.is_file():
        raise EnergyError(f"no GDS {gds}")
    folder = Path(folder)
    rc_text = run_magic(gds, cell, folder / "rc", True)
    c_text = run_magic(gds, cell, folder / "c", False)
    try:
        found = re.search(r'^substrate "([^"]+)"', (folder / "c" / f"{FLAT}.ext").read_text(), re.M)
    except OSError as error:
        raise EnergyError(f"cannot read Magic's extraction of {cell} ({error.strerror})") from None
    netlist = folder / f"{cell}.spice"
    netlist.write_text(merge(cell, rc_text, c_text, found.group(1) if found else None))
    return netlist


# Command line
def kit_cell(name):
    """The function and drive of a kit cell, from its name."""
    match = KIT_NAME.fullmatch(name)
    if not match or match.group(1) not in characterise.FUNCTIONS:
        raise EnergyError(f"{name} is no {KIT_LIBRARY} cell of a function that the bench knows")
    return match.group(1), int(match.group(2))


def job(netlist, cell, function, supply, load_ff, folder, ramp_ns, count_vpb):
    start = time.monotonic()
    try:
        figures = measure(netlist, cell, function, supply, load_ff, folder, ramp_ns=ramp_ns, count_vpb=count_vpb)
        return cell, supply, figures, None, time.monotonic() - start
    except EnergyError as error:
        return cell, supply, None, str(error), time.monotonic() - start


def table(figures):
    lines = ["| cell | arc | supply (V) | load (fF) | energy (fJ) | rise (ps) | fall (ps) | average delay (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for figure in figures:
        lines.append(f"| {figure.cell} | {figure.arc.label} | {figure.supply:.1f} | {figure.load_ff:g} | "
                     f"{figure.energy_fj:.1f} | {figure.rise_ps:.1f} | {figure.fall_ps:.1f} | "
                     f"{figure.average_ps:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.energy",
                                     description="Energy a cycle and delays of extracted cells at a fixed load.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells of the drive table")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the netlists that signoff extract wrote")
    parser.add_argument("--kit", nargs="+", default=[], metavar="CELL",
                        help=f"{KIT_LIBRARY} cells, extracted from the kit's GDS with Magic")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "energy", help="run folders")
    parser.add_argument("--supplies", type=float, nargs="+", default=list(SUPPLIES), metavar="VDD")
    parser.add_argument("--load", type=float, help="load in fF (default: 10 fF times the drive)")
    parser.add_argument("--ramp", type=float, default=RAMP_NS, help="input ramp from 0 to VDD in ns")
    parser.add_argument("--own-vpb", dest="count_vpb", action="store_false",
                        help="give VPB a source of its own instead of VPWR's, so that its charge is not counted")
    arguments = parser.parse_args(argv)
    if not arguments.cells and not arguments.kit:
        parser.error("name at least one cell")

    # Read each cell's function and load, and extract the kit's cells
    runs = []
    try:
        entries = drive_table.load()
        for cell in arguments.cells:
            if cell not in entries or entries[cell].function not in characterise.FUNCTIONS:
                raise EnergyError(f"{cell} is no logic cell of the drive table")
            load = UNIT_LOAD_FF * entries[cell].drive if arguments.load is None else arguments.load
            runs.append((arguments.extracted / f"{cell}.spice", cell, entries[cell].function, load))
        for cell in arguments.kit:
            function, drive = kit_cell(cell)
            print(f"energy: extracting {cell}", flush=True)
            netlist = extract(kit_gds(), cell, arguments.work / "kit" / cell)
            runs.append((netlist, cell, function, UNIT_LOAD_FF * drive if arguments.load is None else arguments.load))
    except (EnergyError, drive_table.DriveError) as error:
        print(f"edtrak.energy: {error}", file=sys.stderr)
        return 1

    # Run every cell at every supply, one ngspice process and run folder a worker
    figures, failed = [], 0
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(job, netlist, cell, function, supply, load, arguments.work / cell / f"{supply:g}V",
                               arguments.ramp, arguments.count_vpb)
                   for netlist, cell, function, load in runs for supply in arguments.supplies]
        for future in futures:
            cell, supply, found, error, seconds = future.result()
            print(f"energy: {cell} at {supply:.1f} V {'done' if found else 'failed'} in {seconds:.1f} s"
                  + (f" ({error})" if error else ""), flush=True)
            if found:
                figures += found
            else:
                failed += 1
    print(table(figures))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
