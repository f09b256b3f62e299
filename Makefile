PYTHON := $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)

.PHONY: all cells views test clean

all: cells
	signoff run signoff/central.toml

cells:
	$(PYTHON) -m aptflopgen build

# the committed CDL and LEF, generated
views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/

test:
	$(PYTHON) -m pytest

clean:
	rm -rf build
