# Comparator synthesis onto the central cells

yosys -import

set here [file dirname [file normalize [info script]]]
set lib $::env(BLOCK_LIB)
set netlist $::env(BLOCK_NETLIST)
set sources [list $here/cmp3.v $here/edtrak_cmp3.v]
set top edtrak_cmp3

# Read the cells as black boxes and the RTL
read_liberty -lib $lib
read_verilog {*}$sources
hierarchy -check -top $top
synth -top $top -flatten

# Map onto NOR2, AOI21 and inverters, then onto the cells. ABC's Liberty
# mappers fail on a library with no NAND2 or NOR2 (map stops, &nf crashes),
# so ABC maps to its own gates and a techmap names the cells.
abc -g NOR,AOI3
techmap -map $here/cells_map.v
hilomap -singleton -hicell edtrak__tie_1 HI -locell edtrak__tie_1 LO
opt_clean -purge
check -assert

# Check the netlist and prove it equal to the RTL
source [file join $here .. check_netlist.tcl]
