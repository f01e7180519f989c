# Edtrak library and checks

PYTHON ?= python3

# Central cells, which pass every check before the rest is built
CENTRAL_LOGIC ?= edtrak__inv_1 edtrak__inv_4 edtrak__a21oi_1 edtrak__tie_1
CENTRAL ?= $(CENTRAL_LOGIC) edtrak__tap_1 edtrak__fill_1 edtrak__fill_2 edtrak__fill_4 edtrak__fill_8

# Every cell with a Liberty view
LOGIC ?= edtrak__inv_1 edtrak__inv_2 edtrak__inv_4 edtrak__inv_8 edtrak__buf_2 edtrak__buf_4 \
         edtrak__nand2_1 edtrak__nand2_2 edtrak__a21oi_1 edtrak__a21oi_2 edtrak__tie_1

# Every cell with a datasheet; the level shifter has none until it has a Liberty view
DATASHEETS ?= $(LOGIC) edtrak__tap_1 edtrak__fill_1 edtrak__fill_2 edtrak__fill_4 edtrak__fill_8

FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)

.PHONY: all library library-central characterise characterise-central views periphery periphery-central context \
        block block-central signoff signoff-central signoff-lsbuf matrix crosscheck sizing-lsbuf test benchmark clean

all: library characterise

# Build every cell from source, then recount the hit points
library:
	$(PYTHON) -m edtrak build
	$(PYTHON) -m edtrak.hitpoints --mag build/views/mag --work build/work/hitpoints --report build/reports/hitpoints.md

library-central:
	$(PYTHON) -m edtrak build $(CENTRAL)
	$(PYTHON) -m edtrak.hitpoints --mag build/views/mag --work build/work/hitpoints --report build/reports/hitpoints.md

# Characterise at the four CI corners; a cell whose netlist is unchanged keeps its last results
characterise:
	$(PYTHON) -m edtrak.characterise $(LOGIC) --config signoff/edtrak.toml --lib build/lib/whole \
	  --verilog build/views/verilog

characterise-central:
	$(PYTHON) -m edtrak.characterise $(CENTRAL_LOGIC) --config signoff/central.toml --lib build/lib/central \
	  --verilog build/views/verilog

# Committed views are copies of a full build, so that signoff's rebuilt check compares like with like
views: library characterise
	mkdir -p views/lib views/verilog
	for kind in sch cdl mag lef verilog; do cp build/views/$$kind/* views/$$kind/; done
	cp build/reports/router.md build/reports/hitpoints.md reports/
	cp build/lib/whole/*.lib views/lib/
	$(PYTHON) -m edtrak.datasheet --out doc/datasheets $(DATASHEETS)

# Periphery rules of each cell alone and in the standard rows, after the cells are built
periphery:
	$(PYTHON) -m edtrak.periphery

periphery-central:
	$(PYTHON) -m edtrak.periphery $(CENTRAL)

# Random-context study of every cell, from the GDS and LEF of make library
context:
	$(PYTHON) -m edtrak.context $(LOGIC) edtrak__tap_1 edtrak__lsbuf_lv2hv_1 --work build/context --report reports/context_drc.md

# Route the blocks on the platform, after the cells are built and characterised
block-central:
	PYTHON=$(PYTHON) FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(NUM_CORES) bash tools/block cmp3

block:
	PYTHON=$(PYTHON) FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(NUM_CORES) bash tools/block alu4

signoff-central: library-central characterise-central block-central
	signoff run signoff/central.toml

signoff: library characterise block
	signoff run signoff/edtrak.toml

# Sign off the level shifter with every row cell that it abuts, after the library is built
signoff-lsbuf: library
	signoff run signoff/lsbuf.toml

# Characterise the four further corners and sign off all eight; not part of CI
matrix: characterise
	$(PYTHON) -m edtrak.characterise $(LOGIC) --config signoff/edtrak.toml --lib build/lib/matrix \
	  --corners signoff/edtrak-matrix.limits.toml
	cp build/lib/whole/*.lib build/lib/matrix/
	$(PYTHON) tools/matrix.py signoff/edtrak-matrix.toml reports/matrix.md

# Cross-check energy, leakage and pin capacitance of buf_2 and nand2_1 at tt_025C_3v30, after characterise
crosscheck:
	$(PYTHON) -m edtrak.crosscheck --lib build/lib/whole --extracted build/extracted \
	  --report build/reports/crosscheck.md

# Size the level shifter's pull-downs on its schematic into the sizing report; not part of CI
sizing-lsbuf:
	$(PYTHON) -m edtrak.contention --report reports/sizing.md

test:
	bash tools/test

benchmark:
	$(PYTHON) benchmarks/router.py --report reports/router_benchmark.md
	$(PYTHON) benchmarks/descent.py --report reports/router_descent.md

clean:
	rm -rf build
