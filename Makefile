# Edtrak library and checks

PYTHON ?= python3
CELLS ?=

.PHONY: library views signoff test clean

library:
	$(PYTHON) -m edtrak build $(CELLS)

views:
	$(PYTHON) -m edtrak build --out views --reports reports $(CELLS)

signoff: library
	signoff run signoff/central.toml

test:
	bash tools/test

clean:
	rm -rf build
