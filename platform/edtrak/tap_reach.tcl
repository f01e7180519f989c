# Tap positions and reach in a row

# Every length is in database units, and positions are on the site grid of the row.
# A tap's reach is measured from its licon, offset in from each side of the tap,
# because Magic grows LU.2 and LU.3 from the licon and not from the tap's outline.

# Place taps from offset on at pitch, and add one at each end that lies more than reach past a tap's outline.
proc edtrak_tap_positions { row_start row_end tap_width site pitch offset reach } {
  set step [expr { ($pitch / $site) * $site }]
  set first [expr { $row_start + ($offset / $site) * $site }]
  set last_slot [expr { $row_start + (($row_end - $tap_width - $row_start) / $site) * $site }]
  if { $last_slot < $row_start } {
    error "row from $row_start to $row_end is narrower than a tap"
  }

  set positions {}
  if { $first - $row_start > $reach } {
    lappend positions $row_start
  }
  for { set x $first } { $x <= $last_slot } { incr x $step } {
    lappend positions $x
  }

  # Close the end of the row
  if { [llength $positions] == 0 } {
    lappend positions $last_slot
  } elseif { $row_end - ([lindex $positions end] + $tap_width) > $reach } {
    if { $last_slot >= [lindex $positions end] + $tap_width } {
      lappend positions $last_slot
    }
  }
  return $positions
}

# Return the farthest distance from any point of the row to the licon of a tap, each tap given by its outline
proc edtrak_row_reach { row_start row_end taps licon_offset } {
  if { [llength $taps] == 0 } {
    error "row from $row_start to $row_end has no tap"
  }

  # Shrink each tap to the span of its licon
  set licons {}
  foreach tap $taps {
    lassign $tap left right
    if { 2 * $licon_offset > $right - $left } {
      error "tap from $left to $right is narrower than twice its licon offset of $licon_offset"
    }
    lappend licons [list [expr { $left + $licon_offset }] [expr { $right - $licon_offset }]]
  }

  # Take the worst of the row start, every gap between licons and the row end
  set worst 0
  set cursor $row_start
  set first 1
  foreach licon [lsort -integer -index 0 $licons] {
    lassign $licon left right
    set gap [expr { $left - $cursor }]
    if { $first } {
      set reach $gap
      set first 0
    } else {
      set reach [expr { $gap / 2.0 }]
    }
    if { $reach > $worst } {
      set worst $reach
    }
    if { $right > $cursor } {
      set cursor $right
    }
  }
  set reach [expr { $row_end - $cursor }]
  if { $reach > $worst } {
    set worst $reach
  }
  return $worst
}

# Fail on the first row with a point past the latch-up distance, giving lengths in um
proc edtrak_check_reach { rows distance licon_offset dbu } {
  foreach row $rows {
    lassign $row name row_start row_end taps
    set reach [edtrak_row_reach $row_start $row_end $taps $licon_offset]
    if { $reach > $distance } {
      error [format "row %s: a point lies %.3f um from the nearest tap's licon, over the latch-up distance of %.3f um" \
               $name [expr { $reach / double($dbu) }] [expr { $distance / double($dbu) }]]
    }
  }
}
