# Comparator block on the Edtrak platform

export EDTRAK_HOME ?= $(realpath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = edtrak_cmp3
export DESIGN_NICKNAME = cmp3
export PLATFORM = edtrak
export PLATFORM_DIR = $(EDTRAK_HOME)/platform/edtrak

export VERILOG_FILES = $(EDTRAK_HOME)/blocks/cmp3/cmp3.v $(EDTRAK_HOME)/blocks/cmp3/edtrak_cmp3.v
export SDC_FILE = $(EDTRAK_HOME)/blocks/cmp3/constraint.sdc

# The netlist comes from blocks/cmp3/synth.tcl, because ABC's Liberty
# mappers fail on the central cells
export SYNTH_NETLIST_FILES = $(EDTRAK_HOME)/build/block/edtrak_cmp3.v

# Core corners on the met2 x pitch (0.48 um) and the met1 y pitch (0.37 um),
# so the tracks of the template fall on every row
export DIE_AREA = 0 0 36.48 35.52
export CORE_AREA = 4.80 4.44 31.68 31.08

# The central cells have no buffer (RSZ-0022). The flow's synthesis, which
# reads the first two, is skipped.
export SYNTH_INSBUF = 0
export ABC_DRIVER_CELL = edtrak__inv_1
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_buffer.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_buffer.tcl
