# Arithmetic unit synthesis onto the whole library

yosys -import

set here [file dirname [file normalize [info script]]]
set lib $::env(BLOCK_LIB)
set netlist $::env(BLOCK_NETLIST)
set sources [list $here/alu4.v $here/edtrak_alu4.v]
set top edtrak_alu4

# Read the cells as black boxes and the RTL
read_liberty -lib $lib
read_verilog {*}$sources
hierarchy -check -top $top
synth -top $top -flatten

# Map onto the library with ABC, and tie constants to the tie cell
abc -liberty $lib
hilomap -singleton -hicell edtrak__tie_1 HI -locell edtrak__tie_1 LO
opt_clean -purge
check -assert

# Check the netlist and prove it equal to the RTL
source [file join $here .. check_netlist.tcl]
