"""Schematics and CDL netlists"""

import argparse
import os
import re
import shlex
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

import edtrak.drives
import edtrak.rules

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_VERSION = "3.4.5"
FILE_VERSION = "1.2"

# Fingers of one device go into mult, so every instance has one
NF = 1

# Drawing grid, in xschem units
PORT_X = 80
PORT_Y = -440
PORT_PITCH = 40
DEVICE_X = 400
DEVICE_PITCH = 240
ROW_Y = {"pfet": -320, "nfet": -160}

# Batch settings go in one --tcl, because xschem keeps only the last. Undo stays in
# memory because runs that start in the same second collide on disk, and the kit's
# bespice listener is turned off so that a batch run opens no TCP port.
SETTINGS = "set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; set bespice_listen_port {}"

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", re.MULTILINE)
INSTANCE = re.compile(r"^C \{([^}]*)\}[^{]*\{([^}]*)", re.MULTILINE)
PORT_SYMBOLS = ("devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym")


class SchematicError(Exception):
    """A schematic cannot be rendered, or xschem cannot netlist it."""


@dataclass(frozen=True)
class Fet:
    model: str
    row: str
    pins: dict


def kit_xschem(rules=None):
    rules = rules or edtrak.rules.load()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SchematicError("PDK_ROOT is not set, so the kit's xschem set-up cannot be found")
    return Path(pdk_root) / rules.template.kit / "libs.tech" / "xschem"


def _number(value):
    return f"{value:g}"


def symbol_pins(path):
    """Pin centres of one symbol, relative to its origin."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"{path}: cannot read the symbol ({error.strerror})") from None
    pins = {}
    for match in PIN.finditer(text):
        x1, y1, x2, y2 = map(float, match.group(1, 2, 3, 4))
        pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise SchematicError(f"{path}: symbol has no pins")
    return pins


class Sheet:
    """Placement of ports, devices and net labels on the drawing."""

    version = XSCHEM_VERSION
    file_version = FILE_VERSION

    def __init__(self):
        self.devices = {}
        self.columns = {}

    def port(self, index):
        return f"{PORT_X} {PORT_Y + index * PORT_PITCH} 0 0"

    def device(self, name, fet):
        column = self.columns.get(fet.row, 0)
        self.columns[fet.row] = column + 1
        origin = (DEVICE_X + column * DEVICE_PITCH, ROW_Y[fet.row])
        self.devices[name] = (origin, fet)
        return f"{origin[0]} {origin[1]} 0 0"

    def label(self, name, terminal):
        (x, y), fet = self.devices[name]
        dx, dy = fet.pins[terminal]

        # Mirror labels right of the symbol so their text points away from it
        flip = 1 if dx > 0 else 0
        return f"{_number(x + dx)} {_number(y + dy)} 0 {flip}"


def _context(drive, rules):
    xschem = kit_xschem(rules) / "sky130_fd_pr"
    fets = {}
    for row, model in (("nfet", rules.device.n_model), ("pfet", rules.device.p_model)):
        short = model.removeprefix("sky130_fd_pr__")
        fets[row] = Fet(short, row, symbol_pins(xschem / f"{short}.sym"))
    context = {"name": drive.name, "drive": drive, "rules": rules, "sheet": Sheet(), "nf": NF, **fets}
    if drive.function == "lsbuf":
        for key, row, model in (("lvnfet", "nfet", rules.shifter.lv_n_model),
                                ("lvpfet", "pfet", rules.shifter.lv_p_model)):
            short = model.removeprefix("sky130_fd_pr__")
            context[key] = Fet(short, row, symbol_pins(xschem / f"{short}.sym"))
        context["shifter"] = edtrak.drives.shifter(rules, drive)
    if drive.function == "tie":
        context["fingers"] = edtrak.drives.split(rules, drive.wn, drive.wp)
    elif drive.function in edtrak.drives.STACKS:
        context["inputs"] = edtrak.drives.inputs(rules, drive)
        context["fingers"] = next(iter(context["inputs"].values()))
    return context


def render(name, root=ROOT, rules=None, drives=None):
    root = Path(root)
    rules = rules or edtrak.rules.load()
    drives = drives if drives is not None else edtrak.drives.load(root / "cells" / "drives.toml")
    if name not in drives:
        raise SchematicError(f"{name} is not in the drive table")
    drive = drives[name]

    # Load the cell's template
    source = f"{drive.function}/{drive.function}.sch.j2"
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(root / "cells"), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    try:
        template = environment.get_template(source)
    except jinja2.TemplateNotFound:
        raise SchematicError(f"{name}: no template cells/{source} for function {drive.function!r}") from None
    except jinja2.TemplateSyntaxError as error:
        raise SchematicError(f"cells/{source}:{error.lineno}: {error.message}") from None

    # Fill it in
    try:
        return template.render(_context(drive, rules), source=f"cells/{source}")
    except jinja2.UndefinedError as error:
        raise SchematicError(f"cells/{source}: {error.message}") from None


def write(name, root=ROOT, rules=None, drives=None, out=None):
    text = render(name, root, rules, drives)
    path = Path(out or Path(root) / "views") / "sch" / f"{name}.sch"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _check(name, schematic, netlist, log):
    """Compare the netlist with the schematic it came from."""
    lines = netlist.splitlines()
    instances = INSTANCE.findall(schematic)
    ports = [re.search(r"lab=(\S+)", attributes).group(1) for symbol, attributes in instances
             if symbol in PORT_SYMBOLS]
    devices = sum(1 for symbol, attributes in instances if not symbol.startswith("devices/"))

    # Find the subcircuit
    header = f".subckt {name}"
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == header.split()), None)
    if start is None:
        raise SchematicError(f"{name}: netlist has no '{header}' line (log: {log})")
    end = next((index for index in range(start, len(lines)) if lines[index].strip() == ".ends"), None)
    if end is None:
        raise SchematicError(f"{name}: netlist has no .ends (log: {log})")

    # Compare ports and device count
    if lines[start].split()[2:] != ports:
        raise SchematicError(f"{name}: netlist ports {lines[start].split()[2:]} differ from the schematic's {ports} "
                             f"(log: {log})")
    elements = [line for line in lines[start + 1:end] if line[:1].isalpha()]
    if len(elements) != devices:
        raise SchematicError(f"{name}: netlist has {len(elements)} devices, the schematic {devices} (log: {log})")


def netlist(name, root=ROOT, out=None):
    """Netlist one schematic of out (default: the committed views) into its cdl folder. xschem's log goes beside
    out, or into build/xschem for the committed views, so that runs into different folders never share a log."""
    root = Path(root).resolve()
    logs = root / "build" / "xschem" if out is None else Path(out).resolve().parent / "xschem"
    out = Path(out or root / "views").resolve()
    schematic = out / "sch" / f"{name}.sch"
    cdl = out / "cdl" / f"{name}.cdl"
    log = logs / f"{name}.log"

    # Remove the old netlist so that a failed run leaves none
    cdl.unlink(missing_ok=True)
    try:
        text = schematic.read_text()
    except OSError as error:
        raise SchematicError(f"{schematic}: cannot read the schematic ({error.strerror})") from None
    if not text.startswith("v {xschem version="):
        raise SchematicError(f"{schematic}: not an xschem schematic")

    # Create ~/.xschem, because xschem runs that start together fail without it
    Path(os.environ.get("HOME") or Path.home(), ".xschem").mkdir(parents=True, exist_ok=True)
    log.parent.mkdir(parents=True, exist_ok=True)

    # Run xschem in batch
    rcfile = kit_xschem() / "xschemrc"
    with tempfile.TemporaryDirectory(prefix="edtrak-xschem-") as scratch:
        output = Path(scratch) / f"{name}.cdl"
        command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", SETTINGS,
                   "-o", scratch, "-N", output.name, str(schematic)]
        try:
            with log.open("w") as stream:
                stream.write(shlex.join(command) + "\n")
                stream.flush()
                result = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, stdout=stream,
                                        stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SchematicError("xschem is not on PATH") from None
        if result.returncode != 0:
            raise SchematicError(f"{name}: xschem exited with {result.returncode} (log: {log})")
        if not output.is_file():
            raise SchematicError(f"{name}: xschem wrote no netlist (log: {log})")
        lines = output.read_text().splitlines(keepends=True)

    # Name the schematic by its place among the committed views, wherever it was built
    if not lines or not lines[0].startswith("** sch_path: "):
        raise SchematicError(f"{name}: netlist does not begin with a sch_path line (log: {log})")
    lines[0] = f"** sch_path: views/sch/{name}.sch\n"
    netlist_text = "".join(lines)
    _check(name, text, netlist_text, log)

    # Move the checked netlist into place
    cdl.parent.mkdir(parents=True, exist_ok=True)
    partial = cdl.with_suffix(".cdl.partial")
    partial.write_text(netlist_text)
    os.replace(partial, cdl)
    return cdl


def build(names, root=ROOT, out=None):
    root = Path(root)
    for name in names:
        schematic = write(name, root, out=out)
        cdl = netlist(name, root, out=out)
        print(f"{name}: {schematic} -> {cdl}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.schematic", description="Write cell schematics and CDL netlists.")
    parser.add_argument("names", nargs="+", metavar="NAME", help="cell name, such as edtrak__inv_1")
    parser.add_argument("--root", type=Path, default=ROOT, help="project folder (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.names, arguments.root)
    except (SchematicError, edtrak.drives.DriveError, edtrak.rules.RuleError) as error:
        print(f"edtrak.schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
