# Edtrak library and checks

PYTHON ?= python3
CELLS ?=

.PHONY: library views periphery signoff test clean

library:
	$(PYTHON) -m edtrak build $(CELLS)

views:
	$(PYTHON) -m edtrak build --out views --reports reports $(CELLS)

periphery: library
	$(PYTHON) -m edtrak.periphery

signoff: library
	signoff run signoff/central.toml

test:
	bash tools/test

clean:
	rm -rf build
