# Tap cells of the Edtrak template

source $::env(PLATFORM_DIR)/tap_reach.tcl

# OpenROAD's tapcell -distance 14 left rows of 11.5 to 13 um without a tap,
# so the taps are placed here, row by row, and every row's reach is checked.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $master == "NULL" } {
  error "tap cell $::env(TAP_CELL_NAME) is not in the LEF"
}
set dbu [$block getDbUnitsPerMicron]
set pitch [expr { round($::env(TAP_PITCH) * $dbu) }]
set reach [expr { round($::env(TAP_REACH) * $dbu) }]
set distance [expr { round($::env(TAP_LATCHUP) * $dbu) }]
set licon_offset [expr { round($::env(TAP_OFFSET) * $dbu) }]
set tap_width [$master getWidth]

# Sort rows from the bottom
set rows {}
foreach row [$block getRows] {
  lappend rows [list [[$row getBBox] yMin] $row]
}
set rows [lsort -integer -index 0 $rows]

# Place taps, staggered on alternate rows
set checked {}
set count 0
set index 0
foreach entry $rows {
  set row [lindex $entry 1]
  set box [$row getBBox]
  set site [[$row getSite] getWidth]
  set offset [expr { $index % 2 == 0 ? 0 : $pitch / 2 }]
  set positions [edtrak_tap_positions [$box xMin] [$box xMax] $tap_width $site $pitch $offset $reach]

  set taps {}
  foreach x $positions {
    set inst [odb::dbInst_create $block $master "TAP_${index}_$x"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus LOCKED
    lappend taps [list $x [expr { $x + $tap_width }]]
    incr count
  }
  lappend checked [list [$row getName] [$box xMin] [$box xMax] $taps]

  set worst [edtrak_row_reach [$box xMin] [$box xMax] $taps $licon_offset]
  puts [format "tapcell: row %s, %d taps, farthest point %.3f um from a tap's licon" [$row getName] [llength $taps] \
          [expr { $worst / double($dbu) }]]
  incr index
}

# Check every row against the latch-up distance
edtrak_check_reach $checked $distance $licon_offset $dbu
puts "tapcell: $count taps in $index rows, every point within $::env(TAP_LATCHUP) um of a tap's licon"
