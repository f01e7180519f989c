"""Device folding and placement"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .template import nm


class PlaceError(Exception):
    """The netlist cannot be placed on the template."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    mult: int


@dataclass
class Diffusion:
    kind: str
    x0: int
    x1: int
    y0: int
    y1: int
    columns: list


@dataclass
class Gate:
    x: int
    kind: str
    net: str
    y0: int
    y1: int
    contact_low: int
    contact_high: int


@dataclass
class Placement:
    name: str
    sites: int
    width: int
    ports: list
    diffusions: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    variant: str = ""


def parse_cdl(path, name):
    """Devices and ports of one cell's CDL."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise PlaceError(f"{path}: no .subckt {name}")
    ports = match.group(1).split()
    devices = []
    body = text[match.end():text.lower().index(".ends", match.end())]
    for line in body.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) < 6:
            raise PlaceError(f"{path}: cannot read '{line}'")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length, mult = float(values["W"]), float(values["L"]), int(values.get("m", 1))
        except (KeyError, ValueError):
            raise PlaceError(f"{path}: device line '{line}' lacks W, L or m") from None
        kind = "n" if "nfet" in words[5] else "p" if "pfet" in words[5] else None
        if kind is None:
            raise PlaceError(f"{path}: unknown device model {words[5]}")
        devices.append(Device(words[0], kind, words[1], words[2], words[3], words[4], width, length, mult))
    return ports, devices


def _row(devices, kind):
    row = [device for device in devices if device.kind == kind]
    if len(row) != 1:
        raise PlaceError(f"one {kind} device is placed per row in this release, found {len(row)}")
    return row[0]


def variants(rules, name, ports, devices):
    """Placements to try in order: the p row as drawn, then flipped."""
    if not devices:
        raise PlaceError(f"{name} has no devices to place")
    n_device, p_device = _row(devices, "n"), _row(devices, "p")
    if n_device.mult != p_device.mult:
        raise PlaceError(f"{name}: n and p fingers differ ({n_device.mult} and {p_device.mult})")
    found = []
    for flip in (False, True):
        found.append(_place(rules, name, ports, n_device, p_device, flip))
    return found


def _place(rules, name, ports, n_device, p_device, flip):
    grid, device = rules.grid, rules.device
    fingers = n_device.mult
    pitch = nm(grid.contacted_gate_pitch)
    first = nm(grid.end_contact)
    contact = nm(rules.rule("licon.1"))
    enclosure = nm(rules.rule("licon.5c"))
    cap = nm(rules.rule("poly.8"))
    columns_x = [first + pitch * k for k in range(fingers + 1)]
    gates_x = [x + pitch // 2 for x in columns_x[:-1]]
    for x in gates_x:
        if x % nm(grid.gate_pitch):
            raise PlaceError(f"{name}: gate at {x} nm is off the gate grid")

    # Fold source and drain along each strip
    def nets(one, flipped):
        ends = (one.source, one.drain) if not flipped else (one.drain, one.source)
        return [ends[k % 2] for k in range(fingers + 1)]

    x0 = columns_x[0] - contact // 2 - enclosure
    x1 = columns_x[-1] + contact // 2 + enclosure
    n_bottom = nm(device.ndiff_bottom)
    n_top = n_bottom + nm(n_device.width)
    p_top = nm(device.pdiff_top)
    p_bottom = p_top - nm(p_device.width)
    sites = math.ceil((x1 + first - contact // 2 - enclosure) / nm(rules.template.site_width))
    width = sites * nm(rules.template.site_width)
    placement = Placement(name, sites, width, ports, variant="p flipped" if flip else "as drawn")
    placement.diffusions.append(Diffusion("n", x0, x1, n_bottom, n_top, list(zip(columns_x, nets(n_device, False)))))
    placement.diffusions.append(Diffusion("p", x0, x1, p_bottom, p_top, list(zip(columns_x, nets(p_device, flip)))))

    # Give each gate its poly and its contact window in the gap
    low = n_top + nm(rules.rule("licon.14")) + contact // 2
    high = p_bottom - nm(rules.rule("licon.9")) - contact // 2
    for x in gates_x:
        if n_device.gate == p_device.gate:
            placement.gates.append(Gate(x, "np", n_device.gate, n_bottom - cap, p_top + cap, low, high))
        else:
            placement.gates.append(Gate(x, "n", n_device.gate, n_bottom - cap, n_top, low, high))
            placement.gates.append(Gate(x, "p", p_device.gate, p_bottom, p_top + cap, low, high))
    return placement
