# Block synthesis onto the whole library, for a design script that sets
# sources and top before it sources this file

yosys -import

set lib $::env(BLOCK_LIB)
set netlist $::env(BLOCK_NETLIST)

# Read the cells as black boxes and the RTL
read_liberty -lib $lib
read_verilog {*}$sources
hierarchy -check -top $top
synth -top $top -flatten

# Map onto the library with ABC, and tie constants to the tie cell. ABC reads
# the whole Liberty file, because its mapper stops on a library without an
# inverter or a buffer, and the netlist check below holds it to the block's list.
abc -liberty $lib
hilomap -singleton -hicell edtrak__tie_1 HI -locell edtrak__tie_1 LO
opt_clean -purge
check -assert

# Check the netlist and prove it equal to the RTL
source [file join [file dirname [file normalize [info script]]] check_netlist.tcl]
