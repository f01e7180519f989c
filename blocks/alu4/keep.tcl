# Wrapper cells of the arithmetic unit

# Connect the wrapper's supply pins first, because global_connect passes over a
# dont_touch instance
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# Keep the cells that the wrapper places, because the resizer would remove or
# resize them, and the block must hold every row cell
foreach name {carry carry_drive flag y0_drive y1_drive y2_invert y2_drive} {
  set_dont_touch [get_cells $name]
}
