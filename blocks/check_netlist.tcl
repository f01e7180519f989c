# Netlist checks and proof of a block's synthesis
#
# The synthesis script that sources this file sets lib, netlist, sources and
# top. tools/block passes the Liberty cells that the netlist may use
# (BLOCK_CELLS) and may not use (BLOCK_DONT_USE), and those that it must
# contain (BLOCK_REQUIRED, empty but for a library's sign-off block).

foreach variable {BLOCK_CELLS BLOCK_DONT_USE BLOCK_REQUIRED} {
  if { ![info exists ::env($variable)] } {
    error "check_netlist: $variable is not set, run the block with tools/block"
  }
}

# Report the cells
tee -o [file rootname $netlist].stat stat -liberty $lib

# Stop on a generic gate left over
select -assert-none t:$*

# Stop on a cell that the block's list does not allow
set outside {}
foreach cell $::env(BLOCK_DONT_USE) {
  if { [llength [tee -q -s result.string select -list t:$cell]] > 0 } {
    lappend outside $cell
  }
}
if { [llength $outside] > 0 } {
  error "check_netlist: the netlist uses [join $outside {, }], which the block's cells file does not list"
}
set allowed [list t:*]
foreach cell $::env(BLOCK_CELLS) {
  lappend allowed t:$cell %d
}
select -assert-none {*}$allowed

# Stop on a required cell left out
foreach cell $::env(BLOCK_REQUIRED) {
  if { [llength [tee -q -s result.string select -list t:$cell]] == 0 } {
    error "check_netlist: the netlist holds no $cell, which the block's cells file requires"
  }
}
write_verilog -noattr -noexpr -nohex -nodec $netlist

# Prove the netlist equal to the RTL
design -reset
read_liberty $lib
read_verilog {*}$sources
hierarchy -top $top
yosys proc
flatten
yosys rename $top gold
design -stash gold

read_liberty $lib
read_verilog $netlist
hierarchy -top $top
flatten
yosys rename $top gate
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-inputs miter
puts "synth: $netlist is equal to the RTL"
