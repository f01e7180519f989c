# Arithmetic unit synthesis onto the whole library

set here [file dirname [file normalize [info script]]]
set sources [list $here/alu4.v $here/edtrak_alu4.v]
set top edtrak_alu4
source [file join $here .. synth_library.tcl]
