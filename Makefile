PYTHON := $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)

.PHONY: all cells views kitref benchmark test clean

all: cells
	signoff run signoff/central.toml

cells:
	$(PYTHON) -m aptflopgen build

# the committed CDL and LEF, generated
views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/

# the kit's flop, characterised, for signoff/kitref.toml
KITREF := sg13g2_dfrbp_1

kitref: build/extracted/$(KITREF).spice
	$(PYTHON) -m aptflopgen characterize $(KITREF) --corner tt --lib build/lib/kitref_tt.lib
	$(PYTHON) -m aptflopgen characterize $(KITREF) --corner ss --lib build/lib/kitref_ss.lib

build/extracted/$(KITREF).spice:
	signoff extract signoff/kitref.toml $(KITREF)

# characterisation cost on two cores, not part of the tests
benchmark: build/extracted/$(KITREF).spice
	taskset -c 0,1 $(PYTHON) -m aptflopgen benchmark $(KITREF)

test:
	$(PYTHON) -m pytest

clean:
	rm -rf build
