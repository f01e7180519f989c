# Arithmetic unit block on the Edtrak platform

export EDTRAK_HOME ?= $(realpath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = edtrak_alu4
export DESIGN_NICKNAME = alu4
export PLATFORM = edtrak
export PLATFORM_DIR = $(EDTRAK_HOME)/platform/edtrak

export VERILOG_FILES = $(EDTRAK_HOME)/blocks/alu4/alu4.v $(EDTRAK_HOME)/blocks/alu4/edtrak_alu4.v
export SDC_FILE = $(EDTRAK_HOME)/blocks/alu4/constraint.sdc

# The netlist comes from blocks/alu4/synth.tcl, which proves it equal to the RTL
# and checks that every row cell is in it
export SYNTH_NETLIST_FILES = $(EDTRAK_HOME)/build/block/edtrak_alu4.v

# Core corners on the met2 x pitch (0.48 um) and the met1 y pitch (0.37 um),
# so the tracks of the template fall on every row
export DIE_AREA = 0 0 60.00 57.72
export CORE_AREA = 4.80 4.44 55.20 53.28

# Hold the wrapper's cells through buffer removal and repair
export PRE_FLOORPLAN_TCL = $(EDTRAK_HOME)/blocks/alu4/keep.tcl
