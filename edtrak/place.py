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


def fingers(devices, kind):
    """Each finger of one kind as (gate, source, drain), m fingers for a device of m."""
    return [(device.gate, device.source, device.drain) for device in devices if device.kind == kind
            for _ in range(device.mult)]


def chains(strip):
    """Every order and orientation of a strip's fingers that shares diffusion between neighbours, with no break."""
    found = set()

    def extend(chain, left):
        if not left:
            found.add(tuple(chain))
            return
        for finger in sorted(set(left)):
            rest = list(left)
            rest.remove(finger)
            gate, one, other = finger
            for start, end in ((one, other), (other, one)):
                if not chain or chain[-1][2] == start:
                    extend(chain + [(gate, start, end)], rest)

    extend([], strip)
    return sorted(found)


def variants(rules, name, ports, devices, limit=4):
    """Placements to try in order: most shared gate columns first, mirror images dropped."""
    if not devices:
        raise PlaceError(f"{name} has no devices to place")
    strip_n, strip_p = fingers(devices, "n"), fingers(devices, "p")
    if len(strip_n) != len(strip_p):
        raise PlaceError(f"{name}: n and p fingers differ ({len(strip_n)} and {len(strip_p)})")
    widths = {(device.kind, device.width) for device in devices}
    if len(widths) != 2:
        raise PlaceError(f"{name}: every finger of a strip must have one width, found {sorted(widths)}")
    width_n = next(width for kind, width in widths if kind == "n")
    width_p = next(width for kind, width in widths if kind == "p")
    chains_n, chains_p = chains(strip_n), chains(strip_p)
    if not chains_n or not chains_p:
        raise PlaceError(f"{name}: a strip has no order without a diffusion break")

    # Rank pairs by shared gate columns, and keep one of each mirror pair
    ranked, seen = [], set()
    for chain_n in chains_n:
        for chain_p in chains_p:
            mirror = (tuple((g, b, a) for g, a, b in reversed(chain_n)),
                      tuple((g, b, a) for g, a, b in reversed(chain_p)))
            if mirror in seen:
                continue
            seen.add((chain_n, chain_p))
            shared = sum(a[0] == b[0] for a, b in zip(chain_n, chain_p))
            ranked.append((-shared, chain_n, chain_p))
    ranked.sort()
    best = ranked[0][0]
    found = []
    for index, (shared, chain_n, chain_p) in enumerate(ranked):
        if shared != best or len(found) == limit:
            break
        found.append(_place(rules, name, ports, chain_n, chain_p, width_n, width_p,
                            "as drawn" if index == 0 else f"order {index + 1}"))
    return found


def boundaries(chain, ports, others):
    """The net at each diffusion boundary of a strip, and whether it needs a contact there."""
    ends = [chain[0][1]] + [finger[2] for finger in chain]
    gates = {finger[0] for finger in chain}

    # A net that joins two fingers at one boundary and nothing else needs no contact
    def needs(index, net):
        inner = 0 < index < len(ends) - 1
        alone = ends.count(net) == 1 and net not in others and net not in ports and net not in gates
        return not (inner and alone)
    return [(net, needs(index, net)) for index, net in enumerate(ends)]


def _place(rules, name, ports, chain_n, chain_p, width_n, width_p, variant):
    grid, device = rules.grid, rules.device
    contact = nm(rules.rule("licon.1"))
    enclosure = nm(rules.rule("licon.5c"))
    cap = nm(rules.rule("poly.8"))
    first = nm(grid.end_contact)
    nets_n, nets_p = [finger[1:] for finger in chain_n], [finger[1:] for finger in chain_p]
    ends_n = boundaries(chain_n, ports, {net for pair in nets_p for net in pair} | {f[0] for f in chain_p})
    ends_p = boundaries(chain_p, ports, {net for pair in nets_n for net in pair} | {f[0] for f in chain_n})
    either = [a[1] or b[1] for a, b in zip(ends_n, ends_p)]

    # Step along the boundaries, at the contacted pitch where either strip has a contact there
    columns_x = [first]
    gates_x = []
    for k in range(len(chain_n)):
        half_left = nm(grid.contacted_gate_pitch if either[k] else grid.series_gate_pitch) // 2
        half_right = nm(grid.contacted_gate_pitch if either[k + 1] else grid.series_gate_pitch) // 2
        gates_x.append(columns_x[-1] + half_left)
        columns_x.append(gates_x[-1] + half_right)
    for x in gates_x:
        if x % nm(grid.gate_pitch):
            raise PlaceError(f"{name}: gate at {x} nm is off the gate grid")

    x0 = columns_x[0] - contact // 2 - enclosure
    x1 = columns_x[-1] + contact // 2 + enclosure
    n_bottom = nm(device.ndiff_bottom)
    n_top = n_bottom + nm(width_n)
    p_top = nm(device.pdiff_top)
    p_bottom = p_top - nm(width_p)
    sites = math.ceil((x1 + first - contact // 2 - enclosure) / nm(rules.template.site_width))
    width = sites * nm(rules.template.site_width)
    placement = Placement(name, sites, width, ports, variant=variant)
    placement.diffusions.append(Diffusion("n", x0, x1, n_bottom, n_top,
                                          [(x, net) for x, (net, used) in zip(columns_x, ends_n) if used]))
    placement.diffusions.append(Diffusion("p", x0, x1, p_bottom, p_top,
                                          [(x, net) for x, (net, used) in zip(columns_x, ends_p) if used]))

    # Give each gate its poly and its contact window in the gap
    low = n_top + nm(rules.rule("licon.14")) + contact // 2
    high = p_bottom - nm(rules.rule("licon.9")) - contact // 2
    for x, finger_n, finger_p in zip(gates_x, chain_n, chain_p):
        if finger_n[0] == finger_p[0]:
            placement.gates.append(Gate(x, "np", finger_n[0], n_bottom - cap, p_top + cap, low, high))
        else:
            placement.gates.append(Gate(x, "n", finger_n[0], n_bottom - cap, n_top, low, high))
            placement.gates.append(Gate(x, "p", finger_p[0], p_bottom, p_top + cap, low, high))
    return placement
