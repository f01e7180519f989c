"""Logic cell layout from placement and routes"""

import klayout.db as db

from . import router, shifter
from .place import PlaceError, parse_cdl, variants
from .template import body_labels, nm, row_cell

LAYERS = {"li1": "locali", "met1": "metal1", "mcon": "viali"}

# Routes of one placement after a notch fill that would crowd another net
NOTCH_RETRIES = 6


def draw(rules, placement, chosen, directions):
    """The layout of one routed cell."""
    if placement.rows > 1:
        layout = shifter.frame(rules, placement.name, placement.sites)
    else:
        layout = row_cell(rules, placement.name, placement.sites)
    grid = router.Grid(rules, placement.width, placement.height)
    half_gate = nm(rules.device.length) // 2
    poly_enclosure = nm(rules.rule("licon.8"))

    # Draw diffusion strips
    for diffusion in placement.diffusions:
        layer = "mvndiff" if diffusion.kind == "n" else "mvpdiff"
        for box in diffusion.boxes():
            layout.add(layer, *box)

    # Draw wires and vias
    contacts = {}
    for net, payloads in sorted(chosen.items()):
        for payload in sorted(payloads):
            layer, box = grid.rect(payload)
            if payload[0] == "licon":
                kind = next(d.kind for d in placement.diffusions if d.x0 < box[0] and box[2] < d.x1
                            and d.y0 < box[1] and box[3] < d.y1)
                layout.add("mvndiffc" if kind == "n" else "mvpdiffc", *box, net)
            elif payload[0] == "pc":
                layout.add("polycont", *box, net)
                contacts.setdefault(net, []).append(box)
            else:
                layout.add(LAYERS[layer], *box, net)

    # Fill gaps and notches inside each net, which a path's corners can leave under the spacing
    for layer, rule, width in (("locali", "li.3", "li.1"), ("metal1", "met1.2", "met1.1")):
        fill_notches(layout, layer, nm(rules.rule(rule)), rule, nm(rules.template.manufacturing_grid),
                     width=nm(rules.rule(width)))

    # Draw gate poly, each split piece out to its contacts
    for gate in placement.gates:
        boxes = [box for box in contacts.get(gate.net, []) if gate.x - half_gate <= box[0] and box[2] <= gate.x + half_gate
                 and gate.contact_low <= (box[1] + box[3]) // 2 <= gate.contact_high]
        if not boxes:
            raise router.RouteMiss(f"{placement.name}: gate at x {gate.x} nm has no contact")
        y0, y1 = gate.y0, gate.y1
        if gate.kind in ("n", "p") and (gate.kind == "n") != gate.flipped:
            y1 = max(y1, max(box[3] for box in boxes) + poly_enclosure)
        elif gate.kind in ("n", "p"):
            y0 = min(y0, min(box[1] for box in boxes) - poly_enclosure)
        layout.add("poly", gate.x - half_gate, y0, gate.x + half_gate, y1, gate.net)

    # Label signal pins on li1
    labelled = {pin.name for pin in layout.pins}
    for port in placement.ports:
        if port in ("VGND", "VPWR", "VPB", "VNB") or port in labelled:
            continue

        # Keep the label off an mcon, where Magic would write it on met1
        points = sorted(payload for payload in chosen.get(port, ()) if payload[0] == "li"
                        and ("mcon", payload[1], payload[2]) not in chosen[port])
        on_track = [point for point in points if point[2] in grid.tracks]
        via = [point for point in points if ("pc", point[1], point[2]) in chosen[port]]
        spot = (via or on_track or points or [None])[0]
        if spot is None:
            raise router.RouteMiss(f"{placement.name}: port {port} has no li1 to label")
        layout.pin(port, "locali", grid.rect(spot)[1], directions[port], "signal")

    if placement.rows == 1:
        body_labels(layout, rules)
    layout.number(placement.ports)
    return layout


def snap(box, grid):
    """A box grown outward onto the manufacturing grid, since a corner-to-corner gap can end between grid points."""
    return db.Box(box.left // grid * grid, box.bottom // grid * grid, -(-box.right // grid) * grid,
                  -(-box.top // grid) * grid)


class NotchMiss(router.RouteMiss):
    """A notch of one net whose fill would come near another net; it carries the fill and the layer."""

    def __init__(self, message, net, layer, filled, spacing):
        super().__init__(message)
        self.net, self.layer, self.filled, self.spacing = net, layer, filled, spacing


def widened(box, width, grid):
    """A fill box grown about its centre to at least the width each way, outward onto the grid."""
    grow_x, grow_y = max(0, width - box.width()), max(0, width - box.height())
    return snap(db.Box(box.left - grow_x // 2 - grow_x % 2, box.bottom - grow_y // 2 - grow_y % 2,
                       box.right + grow_x // 2, box.top + grow_y // 2), grid)


def fill_notches(layout, layer, spacing, rule, grid, rounds=4, width=0):
    """Fill every space under the rule between shapes of one net, and refuse a fill that comes near another net. A
    fill that would leave the net narrower than the width rule is grown to that width each way, because a corner to
    corner gap between two grid points gives a fill of a few nm."""
    nets = sorted({rect.net for rect in layout.layers(layer) if rect.net})

    # Keep every fill half a spacing from the sides, since a neighbour's shape may lie as close on its own side
    margin = -(-spacing // 2 // grid) * grid
    inside = db.Box(margin, -layout.height, layout.width - margin, 2 * layout.height)
    for net in nets:
        for attempt in range(rounds + 1):
            region = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in layout.layers(layer) if r.net == net])
            region.merge()
            found = [snap(pair.bbox(), grid) for pair in region.space_check(spacing).each()]
            found = [box for box in found if box.width() > 0 and box.height() > 0]
            gaps = [box & inside for box in found]
            gaps = [box for box in gaps if not box.empty() and box.width() > 0 and box.height() > 0]
            if not found:
                break
            if not gaps:
                raise NotchMiss(f"{layout.name}: {net}'s {layer} breaks {rule} within half a spacing of a side",
                                net, layer, db.Region(found), spacing)
            if attempt == rounds:
                raise NotchMiss(f"{layout.name}: {net}'s {layer} still breaks {rule} after {rounds} fills", net, layer,
                                db.Region(gaps), spacing)
            if width:
                narrow = (region + db.Region(gaps)).merged().width_check(width).polygons()
                grown = [not narrow.interacting(db.Region(box)).is_empty() for box in gaps]
                gaps = [widened(box, width, grid) & inside if wide else box for box, wide in zip(gaps, grown)]
                if any(wide and (box.empty() or min(box.width(), box.height()) < width)
                       for box, wide in zip(gaps, grown)):
                    raise NotchMiss(f"{layout.name}: {net}'s {layer} needs a fill that cannot reach its width "
                                    "within half a spacing of a side", net, layer, db.Region(gaps), spacing)
            others = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in layout.layers(layer) if r.net != net])
            filled = db.Region(gaps)
            if not filled.separation_check(others, spacing).is_empty() or not (filled & others).is_empty():
                raise NotchMiss(f"{layout.name}: filling {net}'s {layer} would break {rule} to another net", net,
                                layer, filled, spacing)
            for box in gaps:
                layout.add(layer, box.left, box.bottom, box.right, box.top, net)


def generate(rules, name, cdl):
    """Place and route a logic cell, trying each placement in order; returns (layout, result). Every route of the
    cell spends from the rule table's one resource count."""
    ports, devices = parse_cdl(cdl, name)
    directions = pin_directions(cdl)
    budget = rules.router.rlimit
    misses, last, spent, routes = [], router.Result(name, False), 0, 0

    def listed(result):
        result.total_rlimit, result.routes = spent, routes
        return result

    outputs = [pin for pin, kind in directions.items() if kind == "output"]
    if any(shifter.thin(rules, device) for device in devices):
        placements = shifter.placements(rules, name, ports, devices, outputs)
    else:
        placements = variants(rules, name, ports, devices, outputs=outputs)
    for placement in placements:
        forbid = []
        for attempt in range(NOTCH_RETRIES + 1):
            # Stop once the cell's count is spent, since a further route could only pass it
            if spent >= budget:
                misses.append(f"{placement.variant}: the cell's resource count of {budget} is spent after "
                              f"{routes} routes")
                last.reason = "; ".join(misses)
                return None, listed(last)
            try:
                routes += 1
                result, chosen = router.route(rules, placement, rlimit=budget - spent, forbid=forbid)
            except router.RouteMiss as miss:
                misses.append(f"{placement.variant}: {miss}")
                break
            spent += result.rlimit
            if not result.closed:
                misses.append(f"{placement.variant}: {result.reason}")
                last = result
                break

            # Route again without a notch whose fill would crowd another net, then try the next placement
            try:
                layout = draw(rules, placement, chosen, directions)
                result.notch_retries = attempt
                return layout, listed(result)
            except NotchMiss as miss:
                result.closed, result.reason = False, str(miss)
                last = result
                if attempt == NOTCH_RETRIES:
                    misses.append(f"{placement.variant}: {miss} after {NOTCH_RETRIES} routes without such notches")
                    break
                try:
                    forbid += notch_cuts(rules, placement, chosen, miss)
                except router.RouteMiss as cut:
                    misses.append(f"{placement.variant}: {cut}")
                    break
            except router.RouteMiss as miss:
                misses.append(f"{placement.variant}: {miss}")
                result.closed, result.reason = False, str(miss)
                last = result
                break
    last.reason = "; ".join(misses)
    return None, listed(last)


def notch_cuts(rules, placement, chosen, miss):
    """Payload sets that the next route may not use together: the net's shapes beside the failed fill, with each
    shape of another net that the fill would come near."""
    grid = router.Grid(rules, placement.width)
    layer = {"locali": "li1", "metal1": "met1"}[miss.layer]
    reach = miss.filled.sized(miss.spacing)

    def near(payload):
        payload_layer, box = grid.rect(payload)
        return payload_layer == layer and not (reach & db.Region(db.Box(*box))).is_empty()

    own = [(payload, miss.net) for payload in sorted(chosen.get(miss.net, ())) if near(payload)]
    others = [(payload, net) for net, payloads in sorted(chosen.items()) if net != miss.net
              for payload in sorted(payloads) if near(payload)]
    if not own:
        raise router.RouteMiss(f"{placement.name}: {miss} and no payloads of the net lie beside the fill")
    return [own + [other] for other in others] or [own]


def pin_directions(cdl):
    """Pin directions from xschem's PININFO line."""
    text = open(cdl).read()
    directions = {}
    for line in text.splitlines():
        if line.startswith("*.PININFO"):
            for word in line.split()[1:]:
                pin, _, kind = word.partition(":")
                directions[pin] = {"I": "input", "O": "output", "B": "bidirectional"}.get(kind, "bidirectional")
    if not directions:
        raise PlaceError(f"{cdl}: no PININFO line")
    return directions
