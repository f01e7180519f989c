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
    model: str = ""


@dataclass
class Diffusion:
    kind: str
    x0: int
    x1: int
    y0: int
    y1: int
    columns: list
    segments: tuple = ()

    def boxes(self):
        """The strip as rectangles side by side, one a width; an unstepped strip is its bounding box."""
        return list(self.segments) or [(self.x0, self.y0, self.x1, self.y1)]

    def covers(self, x0, y0, x1, y1):
        """Whether the strip holds a whole box."""
        if x0 < self.x0 or x1 > self.x1:
            return False
        return all(b0 <= y0 and y1 <= b1 for a0, b0, a1, b1 in self.boxes() if a0 < x1 and a1 > x0)


@dataclass
class Gate:
    x: int
    kind: str
    net: str
    y0: int
    y1: int
    contact_low: int
    contact_high: int
    flipped: bool = False


@dataclass
class Placement:
    name: str
    sites: int
    width: int
    ports: list
    diffusions: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    variant: str = ""
    outputs: list = field(default_factory=list)
    gate_half: int = 0
    rows: int = 1
    height: int = 0
    rails: list = field(default_factory=list)
    fixed: list = field(default_factory=list)
    terminals: list = field(default_factory=list)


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
        devices.append(Device(words[0], kind, words[1], words[2], words[3], words[4], width, length, mult, words[5]))
    return ports, devices


def fingers(devices, kind):
    """Each finger of one kind as (gate, source, drain, width), m fingers for a device of m."""
    return [(device.gate, device.source, device.drain, device.width) for device in devices if device.kind == kind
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
            gate, one, other, width = finger
            for start, end in ((one, other), (other, one)):
                if not chain or chain[-1][2] == start:
                    extend(chain + [(gate, start, end, width)], rest)

    extend([], strip)
    return sorted(found)


def outputs_of(ports, devices, directions=None):
    """Output ports: those that the netlist's pin directions call outputs, or without directions the ports that
    only diffusion drives."""
    if directions is not None:
        return sorted(port for port in ports if directions.get(port) == "output")
    gates = {device.gate for device in devices}
    bodies = {device.body for device in devices}
    return sorted(port for port in ports if port not in gates and port not in bodies
                  and port not in ("VGND", "VPWR"))


def output_order(chain, outputs):
    """How a strip holds its outputs: outputs with no diffusion between two fingers, then output ends."""
    ends = [chain[0][1]] + [finger[2] for finger in chain]
    inner, outer = ends[1:-1], [ends[0], ends[-1]]
    present = [net for net in outputs if net in ends]
    return sum(net not in inner for net in present), sum(net in outputs for net in outer)


def mirrored(chain):
    return tuple((gate, end, start, width) for gate, start, end, width in reversed(chain))


def inner_contacts(chain_n, chain_p, ports):
    """Contacts that a pair of chains needs on nets that are no port, each of which costs a wire."""
    nets_n = {net for finger in chain_n for net in finger[1:3]} | {finger[0] for finger in chain_n}
    nets_p = {net for finger in chain_p for net in finger[1:3]} | {finger[0] for finger in chain_p}
    return sum(used and net not in ports for chain, others in ((chain_n, nets_p), (chain_p, nets_n))
               for net, used in boundaries(chain, ports, others))


def copy_free(chain, ports):
    """A chain with the copy number taken off each inner net, so that orders that differ only by which copy of a
    stack goes where compare equal."""
    def plain(net):
        return net if net in ports else re.sub(r"_\d+$", "", net)
    return tuple((gate, plain(start), plain(end), width) for gate, start, end, width in chain)


def variants(rules, name, ports, devices, limit=4, outputs=None):
    """Placements to try in order: most shared gate columns, then outputs on shared diffusion, the fewest output
    ends, the fewest contacts on inner nets, the fewest sites and the least output diffusion. Mirror images and
    orders that differ only in which stack copy goes where are dropped."""
    if not devices:
        raise PlaceError(f"{name} has no devices to place")
    strip_n, strip_p = fingers(devices, "n"), fingers(devices, "p")
    if len(strip_n) != len(strip_p):
        raise PlaceError(f"{name}: n and p fingers differ ({len(strip_n)} and {len(strip_p)})")
    chains_n, chains_p = chains(strip_n), chains(strip_p)
    if not chains_n or not chains_p:
        raise PlaceError(f"{name}: a strip has no order without a diffusion break")
    outputs = outputs_of(ports, devices) if outputs is None else sorted(outputs)

    # Rank pairs by shared gate columns and how they hold the outputs, and keep one of each mirror pair
    ranked, seen = [], set()
    for chain_n in chains_n:
        for chain_p in chains_p:
            plain = (copy_free(chain_n, ports), copy_free(chain_p, ports))
            if (mirrored(plain[0]), mirrored(plain[1])) in seen or plain in seen:
                continue
            seen.add(plain)
            shared = sum(a[0] == b[0] for a, b in zip(chain_n, chain_p))
            unshared_n, outer_n = output_order(chain_n, outputs)
            unshared_p, outer_p = output_order(chain_p, outputs)
            ranked.append(((-shared, unshared_n + unshared_p, outer_n + outer_p,
                            inner_contacts(chain_n, chain_p, ports)), chain_n, chain_p))
    ranked.sort()
    most = ranked[0][0][0]

    # Lay out the pairs with the most shared columns, and within one rank prefer fewer sites, then less output
    # diffusion
    placed, refused = [], None
    for index, (key, chain_n, chain_p) in enumerate(ranked):
        if key[0] != most:
            break
        try:
            placement = _place(rules, name, ports, chain_n, chain_p, "", outputs)
        except PlaceError as error:
            refused = error
            continue
        placed.append((key, placement.sites, round(output_area(placement, outputs), 6), index, placement))
    if not placed:
        raise refused
    placed.sort(key=lambda item: item[:4])
    found = []
    for order, (*_, placement) in enumerate(placed[:limit]):
        placement.variant = "as drawn" if order == 0 else f"order {order + 1}"
        found.append(placement)
    return found


def output_area(placement, outputs=None):
    """Diffusion area of the output nets in um2: each contacted column's diffusion out to its gates' edges or the
    strip's end."""
    outputs = outputs if outputs is not None else placement.outputs
    area = 0
    for diffusion in placement.diffusions:
        edges = sorted({edge for gate in placement.gates if gate.kind in ("np", diffusion.kind)
                        for edge in (gate.x - placement.gate_half, gate.x + placement.gate_half)})
        for x, net in diffusion.columns:
            if net not in outputs:
                continue
            left = max([edge for edge in edges if edge <= x] + [diffusion.x0])
            right = min([edge for edge in edges if edge >= x] + [diffusion.x1])
            for a0, b0, a1, b1 in diffusion.boxes():
                overlap = min(a1, right) - max(a0, left)
                if overlap > 0:
                    area += overlap * (b1 - b0)
    return area / 1e6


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


def steps(rules, chain, gates_x, x0, x1):
    """Segments of one strip as (x start, x end, width in nm), with a step where neighbouring fingers differ in
    width. The wider diffusion runs poly.7 past its own gate and stops poly.4 short of the narrower gate's poly."""
    half_gate = nm(rules.device.length) // 2
    extension, spacing = nm(rules.rule("poly.7")), nm(rules.rule("poly.4"))
    segments, start = [], x0
    for k in range(1, len(chain)):
        left, right = nm(chain[k - 1][3]), nm(chain[k][3])
        if left == right:
            continue
        if left > right:
            step = gates_x[k - 1] + half_gate + extension
            room = gates_x[k] - half_gate - step
        else:
            step = gates_x[k] - half_gate - extension
            room = step - gates_x[k - 1] - half_gate
        if room < spacing:
            raise PlaceError(f"width step at x {step} nm is {room} nm from the narrower gate, under poly.4")
        segments.append((start, step, left))
        start = step
    segments.append((start, x1, nm(chain[-1][3])))
    return segments


def _place(rules, name, ports, chain_n, chain_p, variant, outputs=()):
    grid, device = rules.grid, rules.device
    contact = nm(rules.rule("licon.1"))
    enclosure = nm(rules.rule("licon.5c"))
    cap = nm(rules.rule("poly.8"))
    first = nm(grid.end_contact)
    nets_n, nets_p = [finger[1:3] for finger in chain_n], [finger[1:3] for finger in chain_p]
    ends_n = boundaries(chain_n, ports, {net for pair in nets_p for net in pair} | {f[0] for f in chain_p})
    ends_p = boundaries(chain_p, ports, {net for pair in nets_n for net in pair} | {f[0] for f in chain_n})

    # Take the contacted pitch at a contact of either strip and at every width step
    either = [a[1] or b[1] for a, b in zip(ends_n, ends_p)]
    for k in range(1, len(chain_n)):
        if chain_n[k - 1][3] != chain_n[k][3] or chain_p[k - 1][3] != chain_p[k][3]:
            either[k] = True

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
    p_top = nm(device.pdiff_top)
    try:
        segments_n = steps(rules, chain_n, gates_x, x0, x1)
        segments_p = steps(rules, chain_p, gates_x, x0, x1)
    except PlaceError as error:
        raise PlaceError(f"{name}: {error}") from None
    n_top = n_bottom + max(width for _, _, width in segments_n)
    p_bottom = p_top - max(width for _, _, width in segments_p)
    sites = math.ceil((x1 + first - contact // 2 - enclosure) / nm(rules.template.site_width))
    width = sites * nm(rules.template.site_width)
    placement = Placement(name, sites, width, ports, variant=variant, gate_half=nm(device.length) // 2)
    placement.outputs = list(outputs)
    stepped_n = len(segments_n) > 1
    stepped_p = len(segments_p) > 1
    placement.diffusions.append(Diffusion(
        "n", x0, x1, n_bottom, n_top, [(x, net) for x, (net, used) in zip(columns_x, ends_n) if used],
        tuple((a, n_bottom, b, n_bottom + w) for a, b, w in segments_n) if stepped_n else ()))
    placement.diffusions.append(Diffusion(
        "p", x0, x1, p_bottom, p_top, [(x, net) for x, (net, used) in zip(columns_x, ends_p) if used],
        tuple((a, p_top - w, b, p_top) for a, b, w in segments_p) if stepped_p else ()))

    # Give each gate its poly and its contact window in the gap
    low = n_top + nm(rules.rule("licon.14")) + contact // 2
    high = p_bottom - nm(rules.rule("licon.9")) - contact // 2
    for x, finger_n, finger_p in zip(gates_x, chain_n, chain_p):
        if finger_n[0] == finger_p[0]:
            placement.gates.append(Gate(x, "np", finger_n[0], n_bottom - cap, p_top + cap, low, high))
        else:
            placement.gates.append(Gate(x, "n", finger_n[0], n_bottom - cap, n_bottom + nm(finger_n[3]), low, high))
            placement.gates.append(Gate(x, "p", finger_p[0], p_top - nm(finger_p[3]), p_top + cap, low, high))
    return placement
