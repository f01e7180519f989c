"""Fixed parts of every row cell"""

from .layout import Layout


def nm(value):
    return int(round(value * 1000))


def rail_contacts(rules, width):
    """x centres of the rail mcons, the same in every cell."""
    pitch, offset = nm(rules.rails.contact_pitch), nm(rules.rails.contact_offset)
    return list(range(offset, width, pitch))


def row_cell(rules, name, sites, kind="CORE"):
    """A row cell with rails, rail contacts, nwell, implant bands and the thick-oxide cover."""
    width = sites * nm(rules.template.site_width)
    height = nm(rules.template.row_height)
    layout = Layout(name, width, height)
    half_rail = nm(rules.rails.width) // 2
    half_strip = nm(rules.rails.li_half_height)
    half_mcon = nm(rules.rule("ct.1")) // 2

    # Draw rails with their li1 strips
    for edge, net in ((0, "VGND"), (height, "VPWR")):
        layout.add("metal1", 0, edge - half_rail, width, edge + half_rail, net)
        layout.add("locali", 0, edge - half_strip, width, edge + half_strip, net)
        for x in rail_contacts(rules, width):
            layout.add("viali", x - half_mcon, edge - half_mcon, x + half_mcon, edge + half_mcon, net)

    # Draw the shared nwell
    overhang = nm(rules.wells.nwell_overhang)
    layout.add("nwell", -overhang, nm(rules.wells.nwell_edge), width + overhang, height + overhang, "VPB")

    # Draw implant bands and the thick-oxide cover as mask hints
    for band in ("nsdm", "psdm"):
        low, high = (nm(value) for value in rules.implants[band])
        layout.hint(band.upper(), 0, low, width, high)
    side = nm(rules.implants.side_overhang)
    low, high = (nm(value) for value in rules.implants.hvntm)
    layout.hint("HVNTM", -side, low, width + side, high)
    low, high = (nm(value) for value in rules.implants.hvi)
    layout.hint("HVI", -overhang, low, width + overhang, high + overhang)

    # Label supplies on the rails
    layout.pin("VGND", "metal1", (0, -half_rail, width, half_rail), "bidirectional", "ground")
    layout.pin("VPWR", "metal1", (0, height - half_rail, width, height + half_rail), "bidirectional", "power")
    layout.properties["LEFclass"] = kind
    layout.properties["LEFsite"] = rules.template.site
    layout.properties["LEFsymmetry"] = "X Y"
    return layout


def body_labels(layout, rules):
    """Label VPB on the nwell and VNB on the substrate, as the kit's cells do, clear of the rail labels."""
    mark = nm(rules.rule("ct.1"))
    clear = nm(rules.rails.width) // 2
    edge = nm(rules.wells.nwell_edge)
    layout.pin("VPB", "nwell", (0, edge, mark, edge + mark), "bidirectional", "power")
    layout.add("pwell", 0, clear, mark, clear + mark, "VNB")
    layout.pin("VNB", "pwell", (0, clear, mark, clear + mark), "bidirectional", "ground")
