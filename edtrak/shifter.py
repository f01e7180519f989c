"""Two-row level shifter"""

import math
from dataclasses import replace

from .layout import Layout
from .place import Diffusion, Gate, PlaceError, Placement, variants
from .template import nm, rail_contacts

def thin(rules, device):
    return device.model in (rules.shifter.lv_n_model, rules.shifter.lv_p_model)


def snap(rules, value):
    """A length in nm rounded down onto the manufacturing grid."""
    grid = nm(rules.template.manufacturing_grid)
    return value // grid * grid


def box(values):
    return tuple(nm(value) for value in values)


class Stage:
    """The thin-oxide input stage at its fixed place in the lower row, in nm."""

    def __init__(self, rules):
        shifter = rules.shifter
        self.well = box(shifter.lv_nwell)
        self.tap = box(shifter.lv_tap)
        self.gate_x = nm(shifter.lv_gate_x)
        half_gate = nm(shifter.lv_length) // 2
        contact = nm(rules.rule("licon.1"))
        to_gate = nm(rules.rule("licon.11"))
        reach = half_gate + to_gate + contact + nm(rules.rule("licon.5c"))
        self.source_x = self.gate_x - half_gate - to_gate - contact // 2
        self.drain_x = self.gate_x + half_gate + to_gate + contact // 2
        if self.drain_x != nm(shifter.lv_output_x):
            raise PlaceError(f"shifter.lv_output_x is {shifter.lv_output_x} um, where the drain contact of a gate at "
                             f"{shifter.lv_gate_x} um lies at {self.drain_x / 1000:g} um")
        self.ndiff = (self.gate_x - reach, nm(shifter.lv_ndiff[0]), self.gate_x + reach, nm(shifter.lv_ndiff[1]))
        self.pdiff = (self.gate_x - reach, nm(shifter.lv_pdiff[0]), self.gate_x + reach, nm(shifter.lv_pdiff[1]))
        self.input = box(shifter.lv_input_contact)
        self.half_gate = half_gate

    def strap_y(self, rules):
        return nm(rules.tracks_met1.offset) + rules.shifter.strap_track * nm(rules.tracks_met1.pitch)

    def shapes(self, rules):
        """Every shape of the stage as (Magic layer, box, net)."""
        half = nm(rules.rule("licon.1")) // 2
        li_end = nm(rules.rule("li.5"))
        pad_end = nm(rules.rule("licon.8a"))
        poly_end = nm(rules.rule("licon.8"))
        cap = nm(rules.rule("poly.8"))
        strap = self.strap_y(rules)
        found = [("nwell", self.well, "LVPWR")]

        # Draw the devices and their shared gate
        found.append(("ndiff", self.ndiff, ""))
        found.append(("pdiff", self.pdiff, ""))
        gate = (self.gate_x - self.half_gate, self.ndiff[1] - cap, self.gate_x + self.half_gate, self.pdiff[3] + cap)
        found.append(("poly", gate, "A"))
        found.append(("pfethvt", (gate[0], self.pdiff[1], gate[2], self.pdiff[3]), "A"))

        # Contact the gate left of the devices in the n to p gap
        x, y = self.input
        pad = (x - half - pad_end, y - half - poly_end, x + half + pad_end, y + half + poly_end)
        found.append(("poly", pad, "A"))
        found.append(("poly", (pad[2], pad[1], gate[0], pad[3]), "A"))
        found.append(("polycont", (x - half, y - half, x + half, y + half), "A"))
        found.append(("locali", (x - half - li_end, y - half, x + half + li_end, y + half), "A"))

        # Contact sources and drains a licon each, at the middle of the n device and high in the p device
        n_y = self.contact_y(rules, self.ndiff)
        p_y = self.contact_y(rules, self.pdiff)
        for column, net in ((self.source_x, "VGND"), (self.drain_x, "AN")):
            found.append(("ndiffc", (column - half, n_y - half, column + half, n_y + half), net))
        for column, net in ((self.source_x, "LVPWR"), (self.drain_x, "AN")):
            found.append(("pdiffc", (column - half, p_y - half, column + half, p_y + half), net))

        # Join the drains, take the n source down to VGND, and the p source and the tap up to the strap
        found.append(("locali", (self.drain_x - half, n_y - half - li_end, self.drain_x + half, p_y + half + li_end),
                      "AN"))
        found.append(("locali", (self.source_x - half, 0, self.source_x + half, n_y + half + li_end), "VGND"))
        tap_x, tap_y = (snap(rules, (low + high) // 2) for low, high in ((self.tap[0], self.tap[2]),
                                                                            (self.tap[1], self.tap[3])))
        found.append(("nsubdiff", self.tap, "LVPWR"))
        found.append(("nsubdiffcont", (tap_x - half, tap_y - half, tap_x + half, tap_y + half), "LVPWR"))
        for column, low in ((self.source_x, p_y - half - li_end), (tap_x, tap_y - half - li_end)):
            found.append(("locali", (column - half, low, column + half, strap + half), "LVPWR"))
            found.append(("viali", (column - half, strap - half, column + half, strap + half), "LVPWR"))
        return found

    def contact_y(self, rules, diffusion):
        """The centre of a licon on one of the stage's devices, low enough in the n device to keep li.3 to the VGND
        strip under the li1 that encloses it."""
        half = nm(rules.rule("licon.1")) // 2
        if diffusion is self.ndiff:
            least = nm(rules.rails.li_half_height) + nm(rules.rule("li.3")) + nm(rules.rule("li.5")) + half
            return max(least, snap(rules, (diffusion[1] + diffusion[3]) // 2))
        return snap(rules, (diffusion[1] + diffusion[3]) // 2)


def rows_of(rules, devices, ports):
    """Thick devices of the lower row and of the upper row. A device goes low when a diffusion terminal is on one of
    the rule table's lower nets, or on a net that is no port and that a low device already touches."""
    lower_nets = set(rules.shifter.lower_nets)
    thick = [device for device in devices if not thin(rules, device)]
    low = {device.name for device in thick if device.drain in lower_nets or device.source in lower_nets}
    while True:
        nets = {net for device in thick if device.name in low for net in (device.drain, device.source)
                if net not in ports}
        grown = {device.name for device in thick if device.drain in nets or device.source in nets} | low
        if grown == low:
            break
        low = grown
    return [device for device in thick if device.name in low], [device for device in thick if device.name not in low]


def shift(placement, dx, height=None):
    """A placement moved right by dx, and mirrored about half the height where one is given."""
    def y(value):
        return height - value if height is not None else value

    def flip(y0, y1):
        return (y(y1), y(y0)) if height is not None else (y0, y1)

    diffusions = []
    for diffusion in placement.diffusions:
        y0, y1 = flip(diffusion.y0, diffusion.y1)
        segments = []
        for a0, b0, a1, b1 in diffusion.segments:
            low, high = flip(b0, b1)
            segments.append((a0 + dx, low, a1 + dx, high))
        diffusions.append(Diffusion(diffusion.kind, diffusion.x0 + dx, diffusion.x1 + dx, y0, y1,
                                    [(x + dx, net) for x, net in diffusion.columns], tuple(segments)))
    gates = []
    for gate in placement.gates:
        y0, y1 = flip(gate.y0, gate.y1)
        low, high = flip(gate.contact_low, gate.contact_high)
        gates.append(Gate(gate.x + dx, gate.kind, gate.net, y0, y1, low, high, height is not None))
    return diffusions, gates


def grid_step(rules, value):
    step = nm(rules.grid.gate_pitch)
    return -(-value // step) * step


def combine(rules, name, ports, lower, upper, outputs):
    """One two-row placement from a placement of each row."""
    row = nm(rules.template.row_height)
    height = rules.shifter.rows * row
    stage = Stage(rules)
    half_gate = nm(rules.device.length) // 2
    contact = nm(rules.rule("licon.1"))

    # Start the lower row's p devices inside a 5 V well that keeps nwell.8 from the thin-oxide well
    hv_left = stage.well[2] + nm(rules.rule("nwell.8"))
    p_low = next(d for d in lower.diffusions if d.kind == "p")
    n_low = next(d for d in lower.diffusions if d.kind == "n")
    dx_low = grid_step(rules, max(hv_left + nm(rules.rule("difftap.17")) - p_low.x0,
                                  stage.well[2] + nm(rules.rule("difftap.9")) - n_low.x0))
    diffusions, gates = shift(lower, dx_low)

    # Give split gates at one column the lower and upper part of the gap, so that their poly keeps poly.2 and npc.2
    separation = max(contact + 2 * nm(rules.rule("licon.8")) + nm(rules.rule("poly.2")),
                     contact + 2 * nm(rules.device.npc_grow) + nm(rules.rule("npc.2")))
    for k, gate in enumerate(gates):
        if gate.kind in ("n", "p") and any(other.x == gate.x and other.kind != gate.kind for other in gates):
            middle = (gate.contact_low + gate.contact_high) // 2
            if gate.kind == "n":
                gates[k] = replace(gate, contact_high=middle - -(-separation // 2))
            else:
                gates[k] = replace(gate, contact_low=middle + -(-separation // 2))

    # Contact the upper row's gate on a lower net in the lower row's n to p gap, left of the lower strips
    lower_nets = {net for d in lower.diffusions for _, net in d.columns}
    crossing = [gate for gate in upper.gates if gate.net in lower_nets]
    if len(crossing) != 1 or crossing[0].kind != "np":
        raise PlaceError(f"{name}: the upper row needs exactly one shared gate on a lower-row net, and has "
                         f"{[gate.net for gate in crossing]}")
    left = min(d.x0 for d in diffusions) - nm(rules.rule("poly.4")) - half_gate
    dx_up = (left - crossing[0].x) // nm(rules.grid.gate_pitch) * nm(rules.grid.gate_pitch)
    if dx_up < 0:
        raise PlaceError(f"{name}: the upper row's gate on {crossing[0].net} cannot lie left of the lower strips "
                         f"within the cell")
    if crossing[0].x + dx_up - half_gate - nm(rules.rule("poly.4")) < stage.well[2]:
        raise PlaceError(f"{name}: the upper row's gate on {crossing[0].net} would run down through the thin-oxide "
                         f"stage")
    upper_diffusions, upper_gates = shift(upper, dx_up, height)
    low_n_top = max(d.y1 for d in diffusions if d.kind == "n")
    low_p_bottom = min(d.y0 for d in diffusions if d.kind == "p")
    window = (low_n_top + nm(rules.rule("licon.14")) + contact // 2,
              low_p_bottom - nm(rules.rule("licon.9")) - contact // 2)
    for k, gate in enumerate(upper_gates):
        if gate.net == crossing[0].net:
            bottom = window[0] - contact // 2 - nm(rules.rule("licon.8"))
            upper_gates[k] = replace(gate, y0=bottom, contact_low=window[0], contact_high=window[1])

    # Size the cell to the wider row
    ends = [d.x1 for d in diffusions + upper_diffusions]
    first = nm(rules.grid.end_contact)
    enclosure = nm(rules.rule("licon.5c"))
    sites = math.ceil((max(ends) + first - contact // 2 - enclosure) / nm(rules.template.site_width))
    width = sites * nm(rules.template.site_width)
    placement = Placement(name, sites, width, ports, diffusions + upper_diffusions, gates + upper_gates,
                          outputs=list(outputs), gate_half=half_gate, rows=rules.shifter.rows, height=height)
    ground, power = rules.rails.names
    placement.rails = [(0, ground), (row, power), (height, ground)]
    placement.variant = f"lower {lower.variant}, upper {upper.variant}"

    # Fix the stage and the LVPWR strap, and offer the stage's input and output to the router
    router_layers = {"locali": "li1", "metal1": "met1", "viali": "mcon", "polycont": "licon", "ndiffc": "licon",
                     "pdiffc": "licon", "nsubdiffcont": "licon"}
    placement.fixed = [(router_layers[layer], shape, net) for layer, shape, net in stage.shapes(rules)
                       if layer in router_layers]
    strap, half_strap = stage.strap_y(rules), nm(rules.shifter.strap_width) // 2
    placement.fixed.append(("met1", (0, strap - half_strap, width, strap + half_strap), "LVPWR"))
    x_pitch, x_offset = nm(rules.grid.x_pitch), nm(rules.grid.x_offset)
    y_pitch = nm(rules.grid.y_pitch)
    x, y = stage.input
    if (x - x_offset) % x_pitch or y % y_pitch:
        raise PlaceError(f"{name}: the thin stage's input contact is off the router's grid")
    placement.terminals.append(("A", "thin-oxide input", [((x - x_offset) // x_pitch, y // y_pitch)]))
    low = stage.contact_y(rules, stage.ndiff)
    high = stage.contact_y(rules, stage.pdiff)
    column = (stage.drain_x - x_offset) // x_pitch
    rows = [j for j in range(-(-low // y_pitch), high // y_pitch + 1)]
    placement.terminals.append(("AN", "thin-oxide output", [(column, j) for j in rows]))
    return placement


def placements(rules, name, ports, devices, outputs, limit=2):
    """Two-row placements to try in order: each pair of the lower and the upper row's best orders."""
    lower_devices, upper_devices = rows_of(rules, devices, ports)
    if not lower_devices or not upper_devices:
        raise PlaceError(f"{name}: a row of the level shifter has no thick devices")
    lower = variants(rules, name, ports, lower_devices, limit=limit, outputs=list(rules.shifter.lower_nets))
    upper = variants(rules, name, ports, upper_devices, limit=limit, outputs=outputs)
    found = []
    for low in lower:
        for high in upper:
            found.append(combine(rules, name, ports, low, high, outputs))
    return found


def frame(rules, name, sites):
    """The two-row template: three rails, the wells with the thin-oxide well's gap, the implant bands, HVI with its
    cut-out, the LVPWR strap and the thin-oxide stage."""
    row = nm(rules.template.row_height)
    height = rules.shifter.rows * row
    width = sites * nm(rules.template.site_width)
    layout = Layout(name, width, height)
    stage = Stage(rules)
    half_rail = nm(rules.rails.width) // 2
    half_strip = nm(rules.rails.li_half_height)
    half_mcon = nm(rules.rule("ct.1")) // 2
    overhang = nm(rules.wells.nwell_overhang)
    edge = nm(rules.wells.nwell_edge)

    # Draw the rails with their li1 strips and contacts
    ground, power = rules.rails.names
    for line, net in ((0, ground), (row, power), (height, ground)):
        layout.add("metal1", 0, line - half_rail, width, line + half_rail, net)
        layout.add("locali", 0, line - half_strip, width, line + half_strip, net)
        for x in rail_contacts(rules, width):
            layout.add("viali", x - half_mcon, line - half_mcon, x + half_mcon, line + half_mcon, net)

    # Draw the 5 V wells: the upper row's whole, the lower row's from nwell.8 right of the thin-oxide well
    hv_left = stage.well[2] + nm(rules.rule("nwell.8"))
    layout.add("nwell", -overhang, row - overhang, width + overhang, height - edge, "VPB")
    layout.add("nwell", hv_left, edge, width + overhang, row, "VPB")

    # Draw the stage and the LVPWR strap
    for layer, shape, net in stage.shapes(rules):
        layout.add(layer, *shape, net)
    strap, half_strap = stage.strap_y(rules), nm(rules.shifter.strap_width) // 2
    layout.add("metal1", 0, strap - half_strap, width, strap + half_strap, "LVPWR")

    # Draw the implant bands of both rows, with pockets for the thin stage's p device and tap
    grow = nm(rules.rule("psd.5a"))
    side = nm(rules.implants.side_overhang)
    nsdm_low, nsdm_high = (nm(value) for value in rules.implants.nsdm)
    psdm_low, psdm_high = (nm(value) for value in rules.implants.psdm)
    hvntm_low, hvntm_high = (nm(value) for value in rules.implants.hvntm)
    middle = (stage.tap[2] + stage.pdiff[0]) // 2
    layout.hint("NSDM", 0, nsdm_low, width, nsdm_high)
    layout.hint("NSDM", 0, height - nsdm_high, width, height - nsdm_low)
    layout.hint("NSDM", stage.tap[0] - grow, nsdm_high, middle, psdm_low)
    layout.hint("PSDM", 0, psdm_low, width, height - psdm_low)
    layout.hint("PSDM", middle, nsdm_high, stage.pdiff[2] + grow, psdm_low)
    layout.hint("HVNTM", -side, hvntm_low, stage.well[0], hvntm_high)
    layout.hint("HVNTM", stage.well[2], hvntm_low, width + side, hvntm_high)
    layout.hint("HVNTM", -side, height - hvntm_high, width + side, height - hvntm_low)

    # Cover the cell with HVI but the thin-oxide well and everything under it
    layout.hint("HVI", -overhang, 0, stage.well[0], height)
    layout.hint("HVI", stage.well[2], 0, width + overhang, height)
    layout.hint("HVI", stage.well[0], stage.well[3], stage.well[2], height)

    # Label the supplies: VGND on both outer rails, VPWR in the middle, LVPWR on its strap
    layout.pin("VGND", "metal1", (0, -half_rail, width, half_rail), "bidirectional", "ground")
    layout.pin("VPWR", "metal1", (0, row - half_rail, width, row + half_rail), "bidirectional", "power")
    layout.pin("VGND", "metal1", (0, height - half_rail, width, height + half_rail), "bidirectional", "ground")
    layout.pin("LVPWR", "metal1", (0, strap - half_strap, width, strap + half_strap), "bidirectional", "power")

    # Label VPB on the upper row's well and VNB on the substrate under the stage's left
    mark = nm(rules.rule("ct.1"))
    layout.pin("VPB", "nwell", (0, height - edge - mark, mark, height - edge), "bidirectional", "power")
    layout.add("pwell", 0, half_rail, mark, half_rail + mark, "VNB")
    layout.pin("VNB", "pwell", (0, half_rail, mark, half_rail + mark), "bidirectional", "ground")
    # Offer no flip in X, because the upper row's well would meet a flipped neighbour's in a neck under nwell.1
    layout.properties["LEFclass"] = "CORE"
    layout.properties["LEFsite"] = rules.template.site
    layout.properties["LEFsymmetry"] = "Y"
    return layout
