# Priority arbiter block on the Edtrak platform

export EDTRAK_HOME ?= $(realpath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = edtrak_arb2
export DESIGN_NICKNAME = arb2
export PLATFORM = edtrak
export PLATFORM_DIR = $(EDTRAK_HOME)/platform/edtrak

export VERILOG_FILES = $(EDTRAK_HOME)/blocks/arb2/arb2.v
export SDC_FILE = $(EDTRAK_HOME)/blocks/arb2/constraint.sdc

# Core corners on the met2 x pitch (0.48 um) and the met1 y pitch (0.37 um),
# so the tracks of the template fall on every row
export DIE_AREA = 0 0 36.48 35.52
export CORE_AREA = 4.80 4.44 31.68 31.08

# Keep the flow's own synthesis to the cells of blocks/arb2/cells, with inv_1
# kept for ABC, whose mapper stops on a library without an inverter
export DONT_USE_CELLS = edtrak__inv_2 edtrak__inv_4 edtrak__inv_8 edtrak__buf_4 edtrak__nand2_2 edtrak__a21oi_2 \
                        edtrak__tie_1
