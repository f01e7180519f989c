# Edtrak platform for OpenROAD-flow-scripts

export PROCESS = 130

# Library root and the kit
export EDTRAK_HOME ?= $(realpath $(PLATFORM_DIR)/../..)
export PDK_ROOT ?= /opt/pdk
export EDTRAK_KIT = $(PDK_ROOT)/sky130A

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
# The kit's technology LEF gives the layers and vias. The flow reads one
# cell LEF, which tools/block merges from the site and the block's cell LEFs.
export TECH_LEF = $(EDTRAK_KIT)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export EDTRAK_LEF ?= $(EDTRAK_HOME)/build/platform/edtrak.lef
export EDTRAK_LIB ?= $(EDTRAK_HOME)/build/lib/whole/edtrak__tt_025C_3v30.lib
export SC_LEF = $(EDTRAK_LEF)

export LIB_FILES = $(EDTRAK_LIB) \
                   $(ADDITIONAL_LIBS)
export EDTRAK_GDS ?= $(sort $(wildcard $(EDTRAK_HOME)/build/gds/*.gds))
export GDS_FILES = $(EDTRAK_GDS) \
                   $(ADDITIONAL_GDS)

export DONT_USE_CELLS ?=

# Fill every empty site, because a gap breaks nwell.2a, hvi.2a and hvntm.2
export FILL_CELLS ?= edtrak__fill_1 edtrak__fill_2 edtrak__fill_4 edtrak__fill_8

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = edtrak__tie_1 HI
export TIELO_CELL_AND_PORT = edtrak__tie_1 LO

# Buffer for pass-through wires, and ABC's input driver and output load (about
# two inputs of inv_1). The central cells have no buffer, so a design on them
# sets its own, as the README says.
export MIN_BUF_CELL_AND_PORTS ?= edtrak__buf_2 A X
export ABC_DRIVER_CELL ?= edtrak__buf_2
export ABC_LOAD_IN_FF ?= 9

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = edtrak_hv

export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

# Taps follow the rule table (tap.pitch, staggered), and every row is
# checked against the latch-up distance of LU.2 and LU.3 from a tap's licon.
# The rule table is read with the project's Python, from this platform's own
# tree, because OpenROAD's Python lacks the package.
export TAP_CELL_NAME = edtrak__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
EDTRAK_TAPS := $(shell PYTHONPATH=$(EDTRAK_HOME) $(or $(PYTHON),python3) -m edtrak.rules taps \
                 --table $(EDTRAK_HOME)/edtrak/rules.toml)
ifneq ($(.SHELLSTATUS),0)
  $(error the tap variables could not be read from $(EDTRAK_HOME)/edtrak/rules.toml)
endif
$(foreach assignment,$(EDTRAK_TAPS),$(eval export $(assignment)))
$(foreach name,TAP_PITCH TAP_LATCHUP TAP_OFFSET TAP_REACH,\
  $(if $(filter $(name)=%,$(EDTRAK_TAPS)),,$(error the rule table gave no $(name))))

#-----------------------------------------------------
# Place
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.55

#-----------------------------------------------------
# Route
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5

#-----------------------------------------------------
# KLayout
#-----------------------------------------------------
export KLAYOUT_TECH_FILE = $(EDTRAK_KIT)/libs.tech/klayout/tech/sky130A.lyt
export GDS_LAYER_MAP = $(EDTRAK_KIT)/libs.tech/klayout/tech/sky130A.map

#-----------------------------------------------------
# Supplies
#-----------------------------------------------------
export PWR_NETS_VOLTAGES ?= VPWR 3.3
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
