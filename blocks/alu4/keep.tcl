# Wrapper cells of the arithmetic unit

# Keep the cells that the wrapper places, because the resizer would remove or
# resize them, and the block must hold every row cell
foreach name {carry carry_drive flag y0_drive y1_drive y2_invert y2_drive} {
  set_dont_touch [get_cells $name]
}
