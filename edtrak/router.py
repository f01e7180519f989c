"""Boolean cell router"""

import heapq
import itertools
from dataclasses import dataclass, field

import z3

from .place import output_area
from .template import nm

SUPPLIES = ("VGND", "VPWR", "VPB", "VNB")

# Undesired patterns, most critical first, and the fifth level that fills every diffusion terminal with licons
LEVELS = ("single licon", "long poly", "peripheral poly contact", "long rail hook-up", "licons short")

LI1 = ("li", "lih", "liv")

# Cost of a li1 step against a met1 step in the maze runs that look for met1 crossings
METAL_WEIGHT = 4

# Weight of distance along the strips in the spanning tree, so that a net joins its n and p terminals in one
# column before it runs along a strip past the other nets' columns
ALONG_WEIGHT = 3
MET1 = ("m1", "m1h")
VIAS = ("licon", "pc", "mcon")

# Each level's count is lowered by halving the span between its floor and the best found, which spent 8% less of
# z3's count over the first-release cells than a step of one below the best ("linear")
DESCENT = "bisect"


class RouteMiss(Exception):
    """The router could not close a cell; the reason says why."""


@dataclass
class Pattern:
    rule: str
    text: str


@dataclass
class Candidate:
    net: str
    connection: int
    payloads: frozenset
    length: int


@dataclass
class Result:
    name: str
    closed: bool
    reason: str = ""
    variables: int = 0
    clauses: int = 0
    rlimit: int = 0
    candidates: int = 0
    pruned: int = 0
    connections: int = 0
    patterns: dict = field(default_factory=dict)
    chosen: list = field(default_factory=list)
    variant: str = ""
    sites: int = 0
    levels: dict = field(default_factory=dict)
    hit_points: dict = field(default_factory=dict)
    licons: dict = field(default_factory=dict)
    spent: dict = field(default_factory=dict)
    unproven: list = field(default_factory=list)
    notch_retries: int = 0
    total_rlimit: int = 0
    routes: int = 0
    output_area: float = 0.0


class Grid:
    """The li1, licon and mcon grid of one cell, with the payload shapes."""

    def __init__(self, rules, width, height=0):
        self.rules = rules
        self.width = width
        self.height = height or nm(rules.template.row_height)
        self.x_pitch, self.x_offset = nm(rules.grid.x_pitch), nm(rules.grid.x_offset)
        self.y_pitch, self.y_offset = nm(rules.grid.y_pitch), nm(rules.grid.y_offset)
        self.nx = len(range(self.x_offset, width, self.x_pitch))
        self.ny = (self.height - self.y_offset) // self.y_pitch + 1
        self.li_half = nm(rules.rule("li.1")) // 2
        self.via_half = nm(rules.rule("licon.1")) // 2
        self.pad_x = self.via_half + nm(rules.rule("met1.5"))
        self.pad_y = self.via_half + nm(rules.rule("met1.4"))
        track_pitch, track_offset = nm(rules.tracks_met1.pitch), nm(rules.tracks_met1.offset)
        self.tracks = [j for j in range(self.ny) if (self.y(j) - track_offset) % track_pitch == 0]

    def x(self, i):
        return self.x_offset + i * self.x_pitch

    def y(self, j):
        return self.y_offset + j * self.y_pitch

    def rect(self, payload):
        """The layer and box of one payload, in nm."""
        kind, i, j = payload
        x, y = self.x(i), self.y(j)
        half, via = self.li_half, self.via_half
        if kind == "li":
            return "li1", (x - half, y - half, x + half, y + half)
        if kind == "lih":
            return "li1", (x - half, y - half, x + self.x_pitch + half, y + half)
        if kind == "liv":
            return "li1", (x - half, y - half, x + half, y + self.y_pitch + half)
        if kind == "m1":
            return "met1", (x - self.pad_x, y - self.pad_y, x + self.pad_x, y + self.pad_y)
        if kind == "m1h":
            return "met1", (x - self.pad_x, y - self.pad_y, x + self.x_pitch + self.pad_x, y + self.pad_y)
        if kind in ("licon", "pc"):
            return "licon", (x - via, y - via, x + via, y + via)
        if kind == "mcon":
            return "mcon", (x - via, y - via, x + via, y + via)
        raise ValueError(f"unknown payload {payload}")

    def payloads(self):
        for i in range(self.nx):
            for j in range(self.ny):
                yield ("li", i, j)
                if i + 1 < self.nx:
                    yield ("lih", i, j)
                if j + 1 < self.ny:
                    yield ("liv", i, j)
                if j in self.tracks:
                    yield ("m1", i, j)
                    yield ("mcon", i, j)
                    if i + 1 < self.nx:
                        yield ("m1h", i, j)


def gap(a, b):
    """Horizontal and vertical gaps between two boxes (negative when they overlap)."""
    return max(a[0] - b[2], b[0] - a[2]), max(a[1] - b[3], b[1] - a[3])


def near(a, b, spacing):
    """True when two boxes are closer than the spacing in both directions, so they may break it."""
    dx, dy = gap(a, b)
    return dx < spacing and dy < spacing


def touch(a, b):
    dx, dy = gap(a, b)
    return dx <= 0 and dy <= 0


def rail_lines(rules, placement, grid):
    """Each rail's edge line and net: a placement's own, or VGND and VPWR on the bottom and top edges of a row."""
    if placement.rails:
        return list(placement.rails)
    return list(zip((0, grid.height), rules.rails.names))


class Model:
    """Payloads, fixed shapes and the illegal patterns of one placed cell."""

    def __init__(self, rules, placement):
        self.rules = rules
        self.placement = placement
        self.grid = Grid(rules, placement.width, placement.height)
        self.rails = rail_lines(rules, placement, self.grid)
        self.spacing = {"li1": nm(rules.rule("li.3")), "met1": nm(rules.rule("met1.2")),
                        "licon": nm(rules.rule("licon.2")), "mcon": nm(rules.rule("ct.2"))}
        self.rule_of = {"li1": "li.3", "met1": "met1.2", "licon": "licon.2", "mcon": "ct.2"}
        self.patterns = []
        self.fixed = self._fixed()
        self.forbidden = {}
        self.sites = {}
        self._halo = {}
        self._offsets = {}
        self.pads = {}

    def _fixed(self):
        """Shapes that placement fixes: rails, their strips and contacts, on their nets."""
        grid, rules = self.grid, self.rules
        width, height = grid.width, grid.height
        half_rail, half_strip = nm(rules.rails.width) // 2, nm(rules.rails.li_half_height)
        shapes = list(self.placement.fixed)
        for edge, net in self.rails:
            shapes.append(("met1", (0, edge - half_rail, width, edge + half_rail), net))
            shapes.append(("li1", (0, edge - half_strip, width, edge + half_strip), net))
            for x in range(nm(rules.rails.contact_offset), width, nm(rules.rails.contact_pitch)):
                shapes.append(("mcon", (x - grid.via_half, edge - grid.via_half, x + grid.via_half, edge + grid.via_half), net))
        return shapes

    def allowed(self, payload, net):
        """Whether a net may own a payload, by the patterns that a single payload can break."""
        key = (payload, net)
        if key in self.forbidden:
            return self.forbidden[key] is None
        self.forbidden[key] = self._single(payload, net)
        return self.forbidden[key] is None

    def _single(self, payload, net):
        grid, rules = self.grid, self.rules
        layer, box = grid.rect(payload)
        kind, i, j = payload

        # Keep other nets off the rails
        keepout = nm(rules.rails.keepout)
        if net not in rules.rails.names and layer in ("li1", "mcon"):
            if any(box[1] < edge + keepout and box[3] > edge - keepout for edge, _ in self.rails):
                return "rail keep-out"

        # Keep li1 off the outermost grid lines and pads clear of the sides
        lines = rules.sides.li_keepout_lines
        if layer == "li1":
            last = kind == "lih" and 1 or 0
            if i < lines or i + last > grid.nx - 1 - lines:
                return "side keep-out"
        if layer in ("met1", "mcon"):
            pad = nm(rules.sides.pad_keepout)
            if kind in ("m1", "mcon", "m1h"):
                left = grid.x(i) - grid.pad_x
                right = grid.x(i + (1 if kind == "m1h" else 0)) + grid.pad_x
                if left < pad or right > grid.width - pad:
                    return "side keep-out"

        # Keep clear of fixed shapes of other nets
        for fixed_layer, fixed_box, fixed_net in self.fixed:
            if fixed_layer == layer and fixed_net != net and near(box, fixed_box, self.spacing[layer]):
                return f"{self.rule_of[layer]} to {fixed_net}"

        # Check vias against the diffusion and gates
        if kind == "licon":
            return self._licon(payload, net)
        if kind == "pc":
            return self._poly_contact(payload, net)
        return None

    def _licon(self, payload, net):
        """A diffusion contact must sit on its own net's diffusion, enclosed and clear of every gate."""
        site = self.sites.get(payload)
        if site is None or site[1] != net:
            return "no diffusion of this net"
        return None

    def _poly_contact(self, payload, net):
        site = self.sites.get(payload)
        if site is None or net not in site[1]:
            return "no gate of this net"
        return None

    def build_sites(self):
        """Every licon site of the grid, kept where no single-site pattern forbids it."""
        grid, rules = self.grid, self.rules
        half = grid.via_half
        enclosure, one_way = nm(rules.rule("licon.5a")), nm(rules.rule("licon.5c"))
        to_gate = nm(rules.rule("licon.11"))
        gate_half = nm(rules.device.length) // 2
        poly_enclosure = nm(rules.rule("licon.8"))
        for diffusion in self.placement.diffusions:
            for i, j in itertools.product(range(grid.nx), range(grid.ny)):
                x, y = grid.x(i), grid.y(j)
                if not (diffusion.x0 < x < diffusion.x1 and diffusion.y0 < y < diffusion.y1):
                    continue
                payload = ("licon", i, j)
                if not diffusion.covers(x - half - enclosure, y - half - enclosure, x + half + enclosure,
                                        y + half + enclosure):
                    self.patterns.append(Pattern("licon.5a", f"licon at ({x}, {y}) nm"))
                    continue
                if not (diffusion.covers(x - half - one_way, y - half - enclosure, x + half + one_way,
                                         y + half + enclosure)
                        or diffusion.covers(x - half - enclosure, y - half - one_way, x + half + enclosure,
                                            y + half + one_way)):
                    self.patterns.append(Pattern("licon.5c", f"licon at ({x}, {y}) nm"))
                    continue
                if any(abs(x - gate.x) < gate_half + half + to_gate
                       and min(gate.y0, gate.contact_low) <= y <= max(gate.y1, gate.contact_high)
                       for gate in self.placement.gates):
                    self.patterns.append(Pattern("licon.11", f"licon at ({x}, {y}) nm"))
                    continue
                column = [net for column_x, net in diffusion.columns if column_x == x]
                if not column:
                    self.patterns.append(Pattern("licon.11", f"licon at ({x}, {y}) nm off every contact column"))
                    continue
                self.sites[payload] = (diffusion.kind, column[0])
        for gate in self.placement.gates:
            for i, j in itertools.product(range(grid.nx), range(grid.ny)):
                x, y = grid.x(i), grid.y(j)
                if abs(x - gate.x) + half + poly_enclosure > gate_half:
                    continue
                if not gate.contact_low <= y <= gate.contact_high:
                    rule = "licon.14" if y < gate.contact_low else "licon.9"
                    self.patterns.append(Pattern(rule, f"poly contact at ({x}, {y}) nm"))
                    continue
                payload = ("pc", i, j)
                kinds, nets = self.sites.get(payload, ((), ()))
                self.sites[payload] = (kinds + (gate.kind,), nets + (gate.net,))

    def halo(self, payload):
        """Payloads on the same layer closer than its spacing, itself included."""
        if payload in self._halo:
            return self._halo[payload]
        grid = self.grid
        kind, i, j = payload
        found = frozenset((other, i + di, j + dj) for other, di, dj in self._reach(kind)
                          if 0 <= i + di < grid.nx and 0 <= j + dj < grid.ny)
        self._halo[payload] = found
        return found

    def _reach(self, kind):
        """The offsets of every payload near one of this kind; the grid is uniform, so they hold everywhere."""
        if kind in self._offsets:
            return self._offsets[kind]
        grid = self.grid
        layer, box = grid.rect((kind, 0, 0))
        reach_x = 1 + self.spacing[layer] // grid.x_pitch + 3
        reach_y = 1 + self.spacing[layer] // grid.y_pitch + 2
        found = []
        for di in range(-reach_x, reach_x + 1):
            for dj in range(-reach_y, reach_y + 1):
                for other in LI1 + MET1 + VIAS:
                    other_layer, other_box = grid.rect((other, di, dj))
                    if other_layer == layer and near(box, other_box, self.spacing[layer]):
                        found.append((other, di, dj))
        self._offsets[kind] = found
        return found


@dataclass
class Access:
    """One way into a terminal: the grid node reached and the payloads that it brings."""
    node: tuple
    payloads: frozenset


def stubs(model, point, net, via):
    """The li1 around a via in each direction that keeps li.5, where the net may use it."""
    grid = model.grid
    _, i, j = point
    found = []
    for shape in ([("li", i - 1, j), ("lih", i - 1, j), ("li", i, j), ("lih", i, j), ("li", i + 1, j)],
                  [("li", i, j - 1), ("liv", i, j - 1), ("li", i, j), ("liv", i, j), ("li", i, j + 1)]):
        if all(0 <= payload[1] < grid.nx and 0 <= payload[2] < grid.ny and model.allowed(payload, net)
               for payload in shape):
            found.append(Access(("li", i, j), frozenset(shape + [via])))
    return found


def terminals(model):
    """Each net's terminals, as lists of access options."""
    placement, grid = model.placement, model.grid
    nets = {}
    for diffusion in placement.diffusions:
        for x, net in diffusion.columns:
            options = []
            for payload, (kind, site_net) in model.sites.items():
                if payload[0] == "licon" and site_net == net and grid.x(payload[1]) == x and kind == diffusion.kind \
                        and diffusion.y0 < grid.y(payload[2]) < diffusion.y1 and model.allowed(payload, net):
                    options += stubs(model, ("li", payload[1], payload[2]), net, payload)
            nets.setdefault(net, []).append((f"{diffusion.kind} diffusion at x {x} nm", options))
    for gate in placement.gates:
        options = []
        for payload, (kinds, gate_nets) in model.sites.items():
            if payload[0] == "pc" and gate.kind in kinds \
                    and abs(grid.x(payload[1]) - gate.x) <= nm(model.rules.device.length) // 2 \
                    and gate.contact_low <= grid.y(payload[2]) <= gate.contact_high \
                    and model.allowed(payload, gate.net):
                options += stubs(model, ("li", payload[1], payload[2]), gate.net, payload)
        nets.setdefault(gate.net, []).append((f"{gate.kind} gate at x {gate.x} nm", options))
    for net, label, nodes in placement.terminals:
        options = [Access(("li", i, j), frozenset({("li", i, j)})) for i, j in nodes
                   if 0 <= i < grid.nx and 0 <= j < grid.ny and model.allowed(("li", i, j), net)]
        nets.setdefault(net, []).append((label, options))

    # Offer the row of grid points just inside each of a net's rails
    rails = {}
    for edge, net in model.rails:
        row = edge // grid.y_pitch
        rails.setdefault(net, []).extend(([row + 1] if edge < grid.height else []) + ([row - 1] if edge > 0 else []))
    for net, rows in rails.items():
        if net in nets:
            options = [Access(("li", i, row), frozenset()) for row in rows for i in range(grid.nx)
                       if model.allowed(("li", i, row), net)]
            nets[net].append((f"{net} rail", options))
    return nets


def spanning(grid, terminal_list):
    """Two-terminal connections along a minimum spanning tree of the terminals' centres."""
    def centre(options):
        points = [option.node for option in options] or [("li", 0, 0)]
        return (sum(grid.x(point[1]) for point in points) / len(points),
                sum(grid.y(point[2]) for point in points) / len(points))

    centres = [centre(options) for _, options in terminal_list]
    inside, edges = {0}, []
    while len(inside) < len(terminal_list):
        best = min(((a, b) for a in inside for b in range(len(terminal_list)) if b not in inside),
                   key=lambda pair: (ALONG_WEIGHT * abs(centres[pair[0]][0] - centres[pair[1]][0])
                                     + abs(centres[pair[0]][1] - centres[pair[1]][1]), pair))
        inside.add(best[1])
        edges.append(best)
    return edges


def maze(model, net, sources, targets, penalty, limit, li_weight=1):
    """Least-cost path on li1 and met1 from any source to any target access; None when there is none. A li1
    weight above one makes li1 steps dearer, so that the path takes met1 where it can."""
    grid = model.grid
    goal = {option.node: option for option in targets}
    via_cost, met1_cost = 6 * grid.x_pitch, 2
    queue, best, parent = [], {}, {}
    for order, option in enumerate(sources):
        if option.node not in best:
            heapq.heappush(queue, (0, option.node, order))
            best[option.node] = 0
    expanded = 0
    while queue:
        cost, node, order = heapq.heappop(queue)
        if cost > best.get(node, float("inf")):
            continue
        expanded += 1
        if expanded > limit:
            return None
        if node in goal:
            path, step = [node], node
            while step in parent:
                step = parent[step]
                path.append(step)
            return sources[order], goal[node], path[::-1]
        layer, i, j = node
        moves = []
        if layer == "li":
            for di, dj, segment in ((1, 0, ("lih", i, j)), (-1, 0, ("lih", i - 1, j)),
                                    (0, 1, ("liv", i, j)), (0, -1, ("liv", i, j - 1))):
                moves.append((("li", i + di, j + dj), segment, li_weight * (grid.x_pitch if di else grid.y_pitch)))
            if j in grid.tracks:
                moves.append((("m1", i, j), ("mcon", i, j), via_cost))
        else:
            for di, segment in ((1, ("m1h", i, j)), (-1, ("m1h", i - 1, j))):
                moves.append((("m1", i + di, j), segment, met1_cost * grid.x_pitch))
            moves.append((("li", i, j), ("mcon", i, j), via_cost))
        for target, link, step in moves:
            if not (0 <= target[1] < grid.nx and 0 <= target[2] < grid.ny):
                continue
            if not (model.allowed(link, net) and model.allowed(target, net)):
                continue
            extra = penalty.get(link, 0) + penalty.get(target, 0)
            total = cost + step + extra
            if total < best.get(target, float("inf")):
                best[target] = total
                parent[target] = node
                heapq.heappush(queue, (total, target, order))
    return None


def path_payloads(path):
    """The payloads that a path of grid nodes occupies."""
    found = set()
    for node in path:
        found.add(node)
    for a, b in zip(path, path[1:]):
        if a[0] != b[0]:
            found.add(("mcon", a[1], a[2]))
        elif a[0] == "li":
            found.add(("lih", min(a[1], b[1]), a[2]) if a[1] != b[1] else ("liv", a[1], min(a[2], b[2])))
        else:
            found.add(("m1h", min(a[1], b[1]), a[2]))
    return {("m1" if node[0] == "m1" else node[0], node[1], node[2]) for node in found}


def column_wire(i, rows):
    rows = sorted(rows)
    return [("li", i, row) for row in rows] + [("liv", i, row) for row in rows[:-1]]


def track_wire(columns, j):
    columns = sorted(columns)
    return [("li", column, j) for column in columns] + [("lih", column, j) for column in columns[:-1]]


def pad_fits(model, i, j):
    """Whether a hit-point pad at a grid point keeps the side keep-out and met1.2 to the rails."""
    if (i, j) not in model.pads:
        model.pads[(i, j)] = _pad_fits(model, i, j)
    return model.pads[(i, j)]


def _pad_fits(model, i, j):
    grid, rules = model.grid, model.rules
    if j not in grid.tracks:
        return False
    half_x, half_y = nm(rules.hitpoint.pad_along) // 2, nm(rules.hitpoint.pad_across) // 2
    x, y = grid.x(i), grid.y(j)
    pad = (x - half_x, y - half_y, x + half_x, y + half_y)
    side = nm(rules.sides.pad_keepout)
    if pad[0] < side or pad[2] > grid.width - side:
        return False
    return not any(layer == "met1" and near(pad, box, model.spacing["met1"]) for layer, box, _ in model.fixed)


def pin_wires(model, net, options, rise=4):
    """li1 wires from each access node that could hold two distinct hit points: up or down the column by up to
    rise rows, then along the track where it ends, each no longer than it needs to be."""
    grid = model.grid
    spread = -(-(nm(model.rules.hitpoint.pad_along) + model.spacing["met1"]) // grid.x_pitch)
    wires = set()
    for option in options:
        _, i, j = option.node
        for end in range(j - rise, j + rise + 1):
            rows = range(min(j, end), max(j, end) + 1)
            shape = column_wire(i, rows)
            points = [(i, row) for row in rows if pad_fits(model, i, row)]
            if most_distinct(points, spread) >= 2:
                wires.add(option.payloads | frozenset(shape))
                continue
            for step in (1, -1):
                # Grow the pads along the track by one column a step
                along = [(i, end)] if pad_fits(model, i, end) else []
                for length in range(1, grid.nx):
                    columns = range(min(i, i + length * step), max(i, i + length * step) + 1)
                    if pad_fits(model, i + length * step, end):
                        along.append((i + length * step, end))
                    if most_distinct(points + along, spread) >= 2:
                        wires.add(option.payloads | frozenset(shape + track_wire(columns, end)))
                        break
    legal = [wire for wire in wires if all(0 <= payload[1] < grid.nx and 0 <= payload[2] < grid.ny
                                           and model.allowed(payload, net) for payload in wire)]
    return sorted(legal, key=lambda wire: (len(wire), sorted(wire)))


def candidates(model, nets, count, limit, pins=()):
    """Up to count candidate routes for every two-terminal connection, shortest first, and the pins' wires."""
    found, connections = [], []
    for net in sorted(nets):
        terminal_list = nets[net]
        for label, options in terminal_list:
            if not options:
                raise RouteMiss(f"{net}: {label} has no legal access")
        if len(terminal_list) == 1:
            connections.append((net, terminal_list[0][0], False))
            for option in terminal_list[0][1][:count]:
                found.append(Candidate(net, len(connections) - 1, option.payloads, 0))

            # Let a lone terminal grow into a pin wire in place of its bare access
            if net in pins:
                for wire in pin_wires(model, net, terminal_list[0][1]):
                    found.append(Candidate(net, len(connections) - 1, wire, 0))
            continue
        if net in pins:
            connections.append((net, "pin wire", True))
            for _, options in terminal_list:
                for wire in pin_wires(model, net, options):
                    found.append(Candidate(net, len(connections) - 1, wire, 0))
        # Hook every supply terminal straight to its rail, so that no supply wire runs along a strip
        rails = [k for k, (label, _) in enumerate(terminal_list) if label == f"{net} rail"]
        edges = [(k, rails[0]) for k in range(len(terminal_list)) if k != rails[0]] if rails \
            else spanning(model.grid, terminal_list)
        for a, b in edges:
            connections.append((net, f"{terminal_list[a][0]} to {terminal_list[b][0]}", False))
            # Offer li1-first routes, then a few that cross on met1, for connections that must pass each other
            seen = set()
            for weight, number in ((1, count), (METAL_WEIGHT, count // 2)):
                penalty = {}
                for _ in range(number):
                    route = maze(model, net, terminal_list[a][1], terminal_list[b][1], penalty, limit, weight)
                    if route is None:
                        break
                    start, end, path = route
                    wire = frozenset(path_payloads(path))
                    for payload in wire | start.payloads | end.payloads:
                        penalty[payload] = penalty.get(payload, 0) + 4 * model.grid.x_pitch

                    # Offer the path with every stub at its two ends, since the maze sees only the nodes
                    ends = [[option for option in terminal_list[side][1] if option.node == node.node]
                            for side, node in ((a, start), (b, end))]
                    for first, last in itertools.product(*ends):
                        payloads = wire | first.payloads | last.payloads
                        if payloads not in seen:
                            seen.add(payloads)
                            found.append(Candidate(net, len(connections) - 1, payloads, len(path)))
            if not any(candidate.connection == len(connections) - 1 for candidate in found):
                raise RouteMiss(f"{net}: the maze router found no route for {connections[-1][1]}")
    return found, connections


def diffusion_terminals(model):
    """Each diffusion terminal as (net, kind, column, licon rows), with the most licons that licon.2 lets it hold."""
    grid = model.grid
    def usable(i, j, net):
        def legal(*payloads):
            return all(0 <= payload[1] < grid.nx and 0 <= payload[2] < grid.ny and model.allowed(payload, net)
                       for payload in payloads)
        along = legal(("li", i, j - 1), ("liv", i, j - 1), ("li", i, j), ("liv", i, j), ("li", i, j + 1))
        across = legal(("li", i - 1, j), ("lih", i - 1, j), ("li", i, j), ("lih", i, j), ("li", i + 1, j))
        return along or across

    # Keep the sites whose li1 can enclose them under li.5
    columns = {}
    for payload, (kind, net) in model.sites.items():
        if payload[0] == "licon" and model.allowed(payload, net) and usable(payload[1], payload[2], net):
            columns.setdefault((net, kind, payload[1]), []).append(payload[2])
    pitch = -(-(nm(model.rules.rule("licon.1")) + model.spacing["licon"]) // grid.y_pitch)
    found = []
    for (net, kind, column), rows in sorted(columns.items()):
        rows = sorted(rows)
        most, last = 0, None
        for row in rows:
            if last is None or row - last >= pitch:
                most, last = most + 1, row
        found.append((net, kind, column, rows, most))
    return found


def most_distinct(points, spread):
    """The largest set of hit points that are pairwise on other tracks or at least spread apart on one."""
    count = 0
    for track in sorted({j for _, j in points}):
        last = None
        for i in sorted(i for i, j in points if j == track):
            if last is None or i - last >= spread:
                count, last = count + 1, i
    return count


class Solve:
    """One z3 solver under a resource limit that is shared by every check of a route."""

    def __init__(self, context, limit, seed):
        # The finite-domain logic keeps the pseudo-Boolean levels in z3's SAT core
        self.solver = z3.SolverFor("QF_FD", ctx=context)
        self.solver.set("random_seed", seed)
        self.limit = limit
        self.spent = 0

    def check(self, cap=None):
        """One check within the cell's limit and, where given, a lower cap on the count spent so far."""
        remaining = min(self.limit, cap if cap is not None else self.limit) - self.spent
        if remaining <= 0:
            return z3.unknown, "resource limit exhausted"
        self.solver.set("rlimit", remaining)
        verdict = self.solver.check()
        statistics = self.solver.statistics()
        if "rlimit count" not in statistics.keys():
            raise RouteMiss("z3 reported no resource count")
        self.spent = int(statistics.get_key_value("rlimit count"))

        # z3 looks at its count only now and then, so a check can finish a little past the limit
        if self.spent > self.limit:
            return z3.unknown, f"resource limit exhausted ({self.spent} of {self.limit})"
        return verdict, self.solver.reason_unknown() if verdict == z3.unknown else ""


def descend(solve, level, best_model, level_rlimit, order=None):
    """Lower one level from the best model found, and hold it there for the later levels; returns the model, the
    least count and whether it was proven least. A level that spends its own count keeps the least found; any
    other unknown is a miss."""
    order = order or DESCENT
    before = solve.spent
    cap = before + level_rlimit
    best, floor, proven = level.value(best_model), level.floor(), True
    while best > floor:
        bound = best - 1 if order == "linear" else (floor + best) // 2
        solve.solver.push()
        solve.solver.add(level.at_most(bound))
        verdict, why = solve.check(cap)
        if verdict == z3.sat:
            best_model = solve.solver.model()
            best = level.value(best_model)
        solve.solver.pop()
        if verdict == z3.unknown and ran_out(why) and solve.spent < solve.limit and solve.spent >= cap:
            proven = False
            break
        if verdict == z3.unknown:
            raise RouteMiss(f"unknown at level {level.name} ({why})")
        if verdict == z3.unsat:
            floor = bound + 1
    if level.literals:
        solve.solver.add(level.at_most(best))
    return best_model, best, proven


def ran_out(why):
    """Whether z3's reason for unknown is a spent resource count."""
    return why in ("canceled", "sat.canceled") or "resource limit" in why


def true_count(model, literals):
    return sum(z3.is_true(model.eval(literal, model_completion=True)) for literal in literals)


@dataclass
class Level:
    """One level of the order, whose count is offset + sign times the number of true literals."""
    name: str
    literals: list
    offset: int = 0
    sign: int = 1

    def floor(self):
        return self.offset - len(self.literals) if self.sign < 0 else self.offset

    def value(self, model):
        return self.offset + self.sign * true_count(model, self.literals)

    def at_most(self, bound):
        """The pseudo-Boolean constraint that holds the count at or below the bound."""
        if self.sign > 0:
            return z3.PbLe([(literal, 1) for literal in self.literals], bound)
        return z3.PbGe([(literal, 1) for literal in self.literals], self.offset - bound)


def negate(literal):
    """z3.Not of a Boolean term without the argument checks that took a tenth of a route's time; z3 builds the same
    term."""
    return z3.BoolRef(z3.Z3_mk_not(literal.ctx_ref(), literal.as_ast()), literal.ctx)


def every(*literals):
    """z3.And of Boolean terms, given as arguments or as one list, without its argument checks."""
    if len(literals) == 1 and isinstance(literals[0], list):
        literals = literals[0]
    array = (z3.Ast * len(literals))(*[literal.as_ast() for literal in literals])
    return z3.BoolRef(z3.Z3_mk_and(literals[0].ctx_ref(), len(literals), array), literals[0].ctx)


def either(*literals):
    """z3.Or of Boolean terms, given as arguments or as one list, without its argument checks; z3 builds the same
    term."""
    if len(literals) == 1 and isinstance(literals[0], list):
        literals = literals[0]
    if not literals:
        raise ValueError("either needs at least one term")
    array = (z3.Ast * len(literals))(*[literal.as_ast() for literal in literals])
    return z3.BoolRef(z3.Z3_mk_or(literals[0].ctx_ref(), len(literals), array), literals[0].ctx)


def route(rules, placement, rlimit=None, drop=(), forbid=()):
    """Route one placed cell within rlimit of z3's count (default: the rule table's count for a cell); returns the
    Result and, when closed, the chosen payloads by net. Each set of (payload, net) in forbid may not be used
    whole."""
    model = Model(rules, placement)
    model.build_sites()
    result = Result(placement.name, False, variant=placement.variant, sites=placement.sites,
                    output_area=output_area(placement))
    router = rules.router
    limit = rlimit if rlimit is not None else router.rlimit
    if not 0 < limit < 2 ** 32:
        raise RouteMiss(f"resource limit {limit} is outside 1 to 2^32 - 1")

    nets = terminals(model)
    pins = [port for port in placement.ports if port not in SUPPLIES and port in nets]
    found, connections = candidates(model, nets, router.candidates, router.maze_limit, pins)
    result.connections = len(connections)
    result.candidates = len(found)

    # Give each route its own context, whose count starts at zero; the limit is what the cell has left
    context = z3.Context()
    solve = Solve(context, limit, router.seed)
    choose = [z3.Bool(f"c{k}", context) for k in range(len(found))]
    skip = [negate(literal) for literal in choose]
    false = z3.BoolVal(False, context)

    # Assert each clause as it is made, without a Python term for it, since building the terms took most of a route
    def clause(literals, rule):
        if len(literals) > 1:
            array = (z3.Ast * len(literals))(*[literal.as_ast() for literal in literals])
            term = z3.Z3_mk_or(context.ref(), len(literals), array)
        else:
            term = literals[0].as_ast()
        z3.Z3_solver_assert(context.ref(), solve.solver.solver, term)
        result.clauses += 1
        result.patterns[rule] = result.patterns.get(rule, 0) + 1

    # Choose one candidate for each connection, or at most one for a pin wire
    for index, (_, _, optional) in enumerate(connections):
        members = [k for k, candidate in enumerate(found) if candidate.connection == index]
        if not optional:
            clause([choose[k] for k in members], "one route")
        for a, b in itertools.combinations(members, 2):
            clause([skip[a], skip[b]], "one route")

    # Offer every licon site of a diffusion terminal, with the li1 strap along its column
    diffusion = diffusion_terminals(model)
    extra, strap_of = {}, {}
    for index, (net, _, column, rows, _) in enumerate(diffusion):
        strap = [("li", column, row) for row in range(rows[0] - 1, rows[-1] + 2)]
        strap += [("liv", column, row) for row in range(rows[0] - 1, rows[-1] + 1)]
        for payload in [("licon", column, row) for row in rows] + strap:
            if 0 <= payload[2] < model.grid.ny and model.allowed(payload, net):
                extra[(payload, net)] = z3.Bool(f"x_{payload[0]}_{payload[1]}_{payload[2]}_{net}", context)
                strap_of.setdefault(index, []).append((payload, net))

    # Tie each payload of a net to the candidates that use it
    owners = {key: [] for key in extra}
    for k, candidate in enumerate(found):
        for payload in sorted(candidate.payloads):
            owners.setdefault((payload, candidate.net), []).append(k)
    used = {key: z3.Bool(f"u_{key[0][0]}_{key[0][1]}_{key[0][2]}_{key[1]}", context) for key in owners}
    unused = {key: negate(literal) for key, literal in used.items()}
    for key, members in owners.items():
        sources = [choose[k] for k in members] + ([extra[key]] if key in extra else [])
        clause([unused[key]] + sources, "payload")
        for k in members:
            clause([skip[k], used[key]], "payload")
        if key in extra:
            clause([negate(extra[key]), used[key]], "payload")

    def have(payload, net):
        return used.get((payload, net), false)

    # Forbid illegal patterns between payloads
    by_payload = {}
    for payload, net in owners:
        by_payload.setdefault(payload, []).append(net)
    grid = model.grid
    for (payload, net) in sorted(owners):
        layer, box = grid.rect(payload)
        for other in sorted(model.halo(payload)):
            for other_net in by_payload.get(other, ()):
                if (other, other_net) <= (payload, net):
                    continue
                rule = model.rule_of[layer]
                if rule in drop:
                    continue
                if other_net != net:
                    clause([unused[(payload, net)], unused[(other, other_net)]], rule)
                elif layer in ("licon", "mcon") and other != payload:
                    clause([unused[(payload, net)], unused[(other, other_net)]], rule)

    # Keep out the payload sets that an earlier route of this placement could not draw
    for group in forbid:
        if all(key in used for key in group):
            clause([unused[key] for key in group], "notch")

    # Keep li.5 at every licon
    for (payload, net) in sorted(owners):
        if payload[0] in ("licon", "pc") and "li.5" not in drop:
            _, i, j = payload
            across = every(have(("lih", i - 1, j), net), have(("lih", i, j), net))
            along = every(have(("liv", i, j - 1), net), have(("liv", i, j), net))
            clause([unused[(payload, net)], across, along], "li.5")

    # Keep split poly pieces apart and in order
    separation = 2 * grid.via_half + 2 * nm(rules.rule("licon.8")) + nm(rules.rule("poly.2"))
    separation = max(separation, 2 * grid.via_half + 2 * nm(rules.device.npc_grow) + nm(rules.rule("npc.2")))
    for n_gate, p_gate in itertools.product(placement.gates, placement.gates):
        if n_gate.kind != "n" or p_gate.kind != "p" or n_gate.x != p_gate.x:
            continue
        lower_gate, upper_gate = (p_gate, n_gate) if n_gate.flipped else (n_gate, p_gate)
        lows = [key for key in sorted(used) if key[0][0] == "pc" and key[1] == lower_gate.net]
        highs = [key for key in sorted(used) if key[0][0] == "pc" and key[1] == upper_gate.net]
        for low, high in itertools.product(lows, highs):
            if grid.y(high[0][2]) - grid.y(low[0][2]) < separation and "poly.2" not in drop:
                clause([unused[low], unused[high]], "poly.2")

    # Prune candidate pairs that clash before solving, finding each pair through the candidates of every payload
    holders = {}
    for k, candidate in enumerate(found):
        for payload in candidate.payloads:
            holders.setdefault(payload, []).append(k)
    clashes = []
    for b, candidate in enumerate(found):
        halo = set().union(*(model.halo(payload) for payload in candidate.payloads))
        near_b = {a for payload in halo for a in holders.get(payload, ()) if a < b}
        clashes += [(a, b) for a in near_b if found[a].net != candidate.net]
    for a, b in sorted(clashes):
        clause([skip[a], skip[b]], "pair conflict")
        result.pruned += 1

    # Join each extra licon and strap piece to the net's routed li1 along its column
    for index, (net, _, column, rows, _) in enumerate(diffusion):
        span = range(rows[0] - 1, rows[-1] + 2)
        anchor = {row: either([choose[k] for k in owners.get((("li", column, row), net), [])] + [false])
                  for row in span}
        up, down = {}, {}
        for row in span:
            below = up.get(row - 1, false)
            up[row] = either(anchor[row], every(below, have(("liv", column, row - 1), net),
                                                have(("li", column, row), net)))
        for row in reversed(span):
            above = down.get(row + 1, false)
            down[row] = either(anchor[row], every(above, have(("liv", column, row), net),
                                                  have(("li", column, row), net)))
        reach = {row: either(up[row], down[row]) for row in span}
        for key in strap_of.get(index, []):
            ends = [key[0][2], key[0][2] + 1] if key[0][0] == "liv" else [key[0][2]]
            clause([negate(extra[key]), every([reach[row] for row in ends])], "strap")

    # Join on li1 every pair of contacts that routes land on in one terminal, so no route leans on the diffusion
    gate_columns = [(gate.net, "pc", column, (gate.contact_low, gate.contact_high)) for gate in placement.gates
                    for column in range(grid.nx) if abs(grid.x(column) - gate.x) <= nm(rules.device.length) // 2]
    for net, kind, column, span in [(net, "licon", column, None) for net, _, column, _, _ in diffusion] + gate_columns:
        landed = {}
        for k, candidate in enumerate(found):
            if candidate.net != net:
                continue
            for payload in candidate.payloads:
                if payload[0] == kind and payload[1] == column \
                        and (span is None or span[0] <= grid.y(payload[2]) <= span[1]):
                    landed.setdefault(payload[2], []).append(choose[k])
        for low, high in itertools.combinations(sorted(landed), 2):
            strap = [have(("li", column, row), net) for row in range(low, high + 1)]
            strap += [have(("liv", column, row), net) for row in range(low, high)]
            clause([negate(either(landed[low])), negate(either(landed[high])), every(strap)], "joined terminal")

    # Require two distinct feasible hit points on every signal pin
    pad_half_x = nm(rules.hitpoint.pad_along) // 2
    pad_half_y = nm(rules.hitpoint.pad_across) // 2
    spread = -(-(nm(rules.hitpoint.pad_along) + model.spacing["met1"]) // grid.x_pitch)
    metal = [(key, grid.rect(key[0])[1]) for key in sorted(used) if key[0][0] in MET1]
    metal_rows = {}
    for index, (key, _) in enumerate(metal):
        metal_rows.setdefault(key[0][2], []).append(index)
    rows_near = -(-(pad_half_y + grid.pad_y + model.spacing["met1"]) // grid.y_pitch)
    hits = {}
    for pin in pins:
        points = {}
        for j in grid.tracks:
            for i in range(grid.nx):
                if (("li", i, j), pin) not in used:
                    continue
                if not pad_fits(model, i, j):
                    continue
                x, y = grid.x(i), grid.y(j)
                pad = (x - pad_half_x, y - pad_half_y, x + pad_half_x, y + pad_half_y)
                nearby = sorted(index for row in range(j - rows_near, j + rows_near + 1)
                                for index in metal_rows.get(row, ()))
                blockers = [used[metal[index][0]] for index in nearby
                            if metal[index][0][1] != pin and near(pad, metal[index][1], model.spacing["met1"])]
                points[(i, j)] = every(used[(("li", i, j), pin)], negate(either(blockers + [false])))
        if most_distinct(list(points), spread) < rules.hitpoint.min_per_pin:
            raise RouteMiss(f"pin {pin} has no li1 that could hold {rules.hitpoint.min_per_pin} distinct hit points")
        tracks = [either([hit for (i, j), hit in points.items() if j == track] + [false]) for track in grid.tracks]
        pairs = [every(points[a], points[b]) for a, b in itertools.combinations(sorted(points), 2)
                 if a[1] == b[1] and abs(a[0] - b[0]) >= spread]
        if rules.hitpoint.min_per_pin != 2:
            raise RouteMiss("the pin-access model is written for two hit points a pin")
        clause([z3.AtLeast(*tracks, 2)] + pairs, "pin access")
        hits[pin] = points

    # Count the single-payload patterns that removed grid points
    for reason in model.forbidden.values():
        if reason:
            key = reason.split(" to ")[0]
            result.patterns[key] = result.patterns.get(key, 0) + 1

    # Undesired patterns, as literals for the lexicographic order
    licons = {}
    for net, kind, column, rows, most in diffusion:
        literals = [have(("licon", column, row), net) for row in rows]
        licons[(net, kind, column)] = ([literal for literal in literals if not z3.is_false(literal)], most)
    singles = [z3.PbEq([(literal, 1) for literal in literals], 1) for literals, most in licons.values()
               if most >= 2 and literals]
    long_poly, peripheral = [], []
    step, half_gate = grid.y_pitch, nm(rules.device.length) // 2
    for gate in placement.gates:
        def within(payload):
            return abs(grid.x(payload[1]) - gate.x) <= half_gate \
                and gate.contact_low <= grid.y(payload[2]) <= gate.contact_high

        window = sorted(grid.y(payload[2]) for payload, (kinds, _) in model.sites.items()
                        if payload[0] == "pc" and gate.kind in kinds and within(payload))
        for (payload, net), literal in sorted(used.items()):
            if payload[0] != "pc" or net != gate.net or not within(payload):
                continue
            y = grid.y(payload[2])

            # A split piece's contact past the row nearest its own diffusion lengthens the poly
            low_side = (gate.kind == "n") != gate.flipped
            if gate.kind in ("n", "p") and (low_side and y - window[0] > step or not low_side and window[-1] - y > step):
                long_poly.append(literal)
            if gate.kind == "np" and abs(2 * y - window[0] - window[-1]) > 2 * step:
                peripheral.append(literal)
    long_hookups = []
    for index, (net, label, _) in enumerate(connections):
        if net in rules.rails.names and "rail" in label:
            members = [k for k, candidate in enumerate(found) if candidate.connection == index]
            shortest = min(found[k].length for k in members)
            long_hookups += [choose[k] for k in members if found[k].length > shortest]

    # Licons short is the most every finger holds less the licons placed, so it falls as licons are added
    fullest = sum(most for _, most in licons.values())
    placed = [literal for literals, _ in licons.values() for literal in literals]
    levels = [Level(LEVELS[0], singles), Level(LEVELS[1], long_poly), Level(LEVELS[2], peripheral),
              Level(LEVELS[3], long_hookups), Level(LEVELS[4], placed, fullest, -1)]

    result.variables = len(choose) + len(used)

    # Solve, then lower each level in turn with the earlier ones held
    verdict, why = solve.check()
    if verdict == z3.unsat:
        result.reason, result.rlimit = "unsat", solve.spent
        return result, None
    if verdict != z3.sat:
        result.reason, result.rlimit = f"unknown ({why})", solve.spent
        return result, None
    best_model = solve.solver.model()
    result.spent["first solution"] = solve.spent
    for level in levels:
        before = solve.spent
        try:
            best_model, best, proven = descend(solve, level, best_model, router.level_rlimit)
        except RouteMiss as miss:
            result.reason, result.rlimit = str(miss), solve.spent
            return result, None
        if not proven:
            result.unproven.append(level.name)
        result.levels[level.name] = best
        result.spent[level.name] = solve.spent - before
    result.rlimit = solve.spent

    # Read the chosen payloads and the figures of the solution
    chosen = {}
    for (payload, net), variable in used.items():
        if z3.is_true(best_model.eval(variable, model_completion=True)):
            chosen.setdefault(net, set()).add(payload)
    for k in range(len(found)):
        if z3.is_true(best_model.eval(choose[k], model_completion=True)):
            result.chosen.append(k)
    for pin, points in hits.items():
        feasible = [point for point, hit in points.items() if z3.is_true(best_model.eval(hit, model_completion=True))]
        result.hit_points[pin] = most_distinct(feasible, spread)
    for (net, kind, column), (literals, most) in licons.items():
        result.licons[(net, kind, grid.x(column))] = (true_count(best_model, literals), most)
    result.closed = True
    return result, chosen
