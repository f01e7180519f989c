# Netlist checks and proof of a block's synthesis
#
# The synthesis script that sources this file sets lib, netlist, sources, top
# and row_cells.

# Report the cells
tee -o [file rootname $netlist].stat stat -liberty $lib

# Stop on a generic gate left over or a row cell left out
select -assert-none t:$*
foreach cell $row_cells {
  select -assert-min 1 t:$cell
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
