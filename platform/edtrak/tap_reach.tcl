# Tap positions and reach in a row

# Place taps from offset on at pitch, and add one at each end that is out of reach.
# Every length is in database units, and positions are on the site grid of the row.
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

# Return the farthest distance from any point of the row to the outline of a tap, in the unit of its arguments
proc edtrak_row_reach { row_start row_end taps } {
  if { [llength $taps] == 0 } {
    error "row from $row_start to $row_end has no tap"
  }
  set worst 0
  set cursor $row_start
  set first 1
  foreach tap [lsort -real -index 0 $taps] {
    lassign $tap left right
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

# Fail on the first row whose reach is over the limit
proc edtrak_check_reach { rows limit } {
  foreach row $rows {
    lassign $row name row_start row_end taps
    set reach [edtrak_row_reach $row_start $row_end $taps]
    if { $reach > $limit } {
      error "row $name: a point lies $reach from the nearest tap, over the limit of $limit"
    }
  }
}
