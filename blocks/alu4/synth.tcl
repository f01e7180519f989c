# Arithmetic unit synthesis onto the whole library

yosys -import

set here [file dirname [file normalize [info script]]]
set lib $::env(BLOCK_LIB)
set netlist $::env(BLOCK_NETLIST)
set sources [list $here/alu4.v $here/edtrak_alu4.v]
set top edtrak_alu4
set row_cells {edtrak__inv_1 edtrak__inv_2 edtrak__inv_4 edtrak__inv_8 edtrak__buf_2 edtrak__buf_4
               edtrak__nand2_1 edtrak__nand2_2 edtrak__a21oi_1 edtrak__a21oi_2 edtrak__tie_1}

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
