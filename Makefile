# Edtrak library and checks

PYTHON ?= python3
CELLS ?=

.PHONY: library views periphery signoff test benchmark clean

library:
	$(PYTHON) -m edtrak build $(CELLS)
	$(PYTHON) -m edtrak.hitpoints --mag build/views/mag --work build/work/hitpoints --report build/reports/hitpoints.md

views:
	$(PYTHON) -m edtrak build --out views --reports reports $(CELLS)
	$(PYTHON) -m edtrak.hitpoints --mag views/mag --work build/work/hitpoints --report reports/hitpoints.md

periphery: library
	$(PYTHON) -m edtrak.periphery

signoff: library
	signoff run signoff/central.toml

test:
	bash tools/test

benchmark:
	$(PYTHON) benchmarks/router.py --report reports/router_benchmark.md

clean:
	rm -rf build
