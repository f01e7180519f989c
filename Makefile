# Edtrak library and checks

PYTHON ?= python3
LOGIC ?= edtrak__inv_1 edtrak__inv_4 edtrak__a21oi_1 edtrak__tie_1

FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)

.PHONY: library characterise views periphery context block signoff matrix test benchmark clean

library:
	$(PYTHON) -m edtrak build
	$(PYTHON) -m edtrak.hitpoints --mag build/views/mag --work build/work/hitpoints --report build/reports/hitpoints.md

characterise:
	$(PYTHON) -m edtrak.characterise $(LOGIC) --lib build/lib/central --verilog build/verilog

# Committed views are copies of a full build, so that signoff's rebuilt check compares like with like
views: library characterise
	mkdir -p views/lib views/verilog
	for kind in sch cdl mag lef; do cp build/views/$$kind/* views/$$kind/; done
	cp build/reports/router.md build/reports/hitpoints.md reports/
	cp build/lib/central/*.lib views/lib/
	cp build/verilog/*.v views/verilog/
	$(PYTHON) -m edtrak.datasheet --out doc/datasheets

periphery: library
	$(PYTHON) -m edtrak.periphery

# Random-context study of the central cells, from the GDS and LEF of make library
context:
	$(PYTHON) -m edtrak.context $(LOGIC) edtrak__tap_1 --work build/context --report reports/context_drc.md

# Route the comparator block on the platform, after make library characterise
block:
	PYTHON=$(PYTHON) FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(NUM_CORES) bash tools/block

signoff: library characterise
	signoff run signoff/central.toml

# Characterise the four further corners and sign off all eight; not part of CI
matrix: characterise
	$(PYTHON) -m edtrak.characterise $(LOGIC) --lib build/lib/matrix --corners signoff/edtrak-matrix.limits.toml
	cp build/lib/central/*.lib build/lib/matrix/
	$(PYTHON) tools/matrix.py signoff/edtrak-matrix.toml reports/matrix.md

test:
	bash tools/test

benchmark:
	$(PYTHON) benchmarks/router.py --report reports/router_benchmark.md

clean:
	rm -rf build
