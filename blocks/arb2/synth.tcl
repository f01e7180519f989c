# Arbiter synthesis onto the whole library

set here [file dirname [file normalize [info script]]]
set sources [list $here/arb2.v]
set top edtrak_arb2
source [file join $here .. synth_library.tcl]
