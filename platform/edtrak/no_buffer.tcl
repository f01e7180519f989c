# Resize and clock tree steps for a library without a buffer

# repair_design stops with RSZ-0022 ("no buffers found") and
# clock_tree_synthesis with RSZ-0110 on the central cells, which have no
# buffer, so both are replaced here. A block with a register still stops,
# because it would need a clock tree.
proc repair_design { args } {
  puts "repair_design skipped, the library has no buffer"
}

proc clock_tree_synthesis { args } {
  set registers [llength [all_registers]]
  if { $registers > 0 } {
    error "clock_tree_synthesis: $registers registers, but the library has no buffer for a clock tree"
  }
  puts "clock_tree_synthesis skipped, the block has no register"
}
