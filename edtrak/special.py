"""Tap and fill cells"""

from .template import body_labels, nm, row_cell


def fill(rules, name, sites):
    """A fill cell: the template alone, with every band and no device."""
    layout = row_cell(rules, name, sites, "CORE SPACER")
    body_labels(layout, rules)
    return layout


def tap(rules, name):
    """The well tap: a p tap to VGND and an n tap to VPWR, each in a pocket of its band."""
    layout = row_cell(rules, name, rules.tap.sites, "CORE WELLTAP")
    width, height = layout.width, layout.height
    inset = nm(rules.tap.inset)
    contact = nm(rules.rule("licon.1"))
    li_end = nm(rules.rule("li.5"))
    grow = nm(rules.rule("psd.5a"))
    left = width // 2 - contact // 2
    ptap_low, ptap_high = (nm(value) for value in rules.tap.ptap)
    ntap_low, ntap_high = (nm(value) for value in rules.tap.ntap)

    # Draw the p tap with its li1 down to VGND
    middle = (ptap_low + ptap_high - contact) // 2
    layout.add("mvpsubdiff", inset, ptap_low, width - inset, ptap_high, "VGND")
    layout.add("mvpsubdiffcont", left, middle, left + contact, middle + contact, "VGND")
    layout.add("locali", left, 0, left + contact, middle + contact + li_end, "VGND")

    # Draw the n tap with its li1 up to VPWR
    middle = (ntap_low + ntap_high - contact) // 2
    layout.add("mvnsubdiff", inset, ntap_low, width - inset, ntap_high, "VPWR")
    layout.add("mvnsubdiffcont", left, middle, left + contact, middle + contact, "VPWR")
    layout.add("locali", left, middle - li_end, left + contact, height, "VPWR")

    # Draw HVNTM as a U, because Magic adds the hint after it has cleared the p tap
    clearance, side = nm(rules.tap.hvntm_clearance), nm(rules.tap.side_overhang)
    hvntm_high = nm(rules.implants.hvntm[1])
    layout.hints.pop("HVNTM")
    layout.hint("HVNTM", -side, 0, width + side, ptap_low - clearance)
    layout.hint("HVNTM", -side, 0, inset - clearance, hvntm_high)
    layout.hint("HVNTM", width - inset + clearance, 0, width + side, hvntm_high)

    # Widen HVI with the HVNTM, which it must cover
    hvi_low, hvi_high = (nm(value) for value in rules.implants.hvi)
    layout.hints.pop("HVI")
    layout.hint("HVI", -side, hvi_low, width + side, hvi_high + nm(rules.wells.nwell_overhang))

    # Leave a pocket in NSDM and PSDM round each tap, so that both bands stay whole along the rails
    pocket_left, pocket_right = inset - grow, width - inset + grow
    nsdm_high = nm(rules.implants.nsdm[1])
    layout.hints.pop("NSDM")
    layout.hint("NSDM", 0, 0, width, ptap_low - grow)
    layout.hint("NSDM", 0, 0, pocket_left, nsdm_high)
    layout.hint("NSDM", pocket_right, 0, width, nsdm_high)
    psdm_low = nm(rules.implants.psdm[0])
    layout.hints.pop("PSDM")
    layout.hint("PSDM", 0, ntap_high + grow, width, height)
    layout.hint("PSDM", 0, psdm_low, width, ntap_low - grow)
    layout.hint("PSDM", 0, psdm_low, pocket_left, height)
    layout.hint("PSDM", pocket_right, psdm_low, width, height)
    return layout
