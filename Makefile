PYTHON := $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.py))))
CORNERS := tt ss

.PHONY: all cells extracted libs verilog datasheets views kitref benchmark test clean

all: cells libs
	signoff run signoff/central.toml

cells:
	$(PYTHON) -m aptflopgen build

extracted:
	signoff extract signoff/central.toml $(CELLS)

# one library a corner, every cell in it
libs: extracted
	for corner in $(CORNERS); do \
		$(PYTHON) -m aptflopgen characterize $(CELLS) --corner $$corner --lib build/lib/aptflop_$$corner.lib || exit 1; \
	done

verilog:
	$(PYTHON) -m aptflopgen verilog $(CELLS) --lib lib/aptflop_tt.lib --out verilog

datasheets: kitref
	for cell in $(CELLS); do \
		$(PYTHON) -m aptflopgen datasheet $$cell --lib tt=lib/aptflop_tt.lib --lib ss=lib/aptflop_ss.lib \
			--kit $(KITREF) --kit-lib tt=build/lib/kitref_tt.lib --kit-lib ss=build/lib/kitref_ss.lib \
			--out doc/datasheets || exit 1; \
	done

# the committed CDL, LEF and Liberty, then the views made from them
views: cells libs
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp build/lib/aptflop_*.lib lib/
	$(MAKE) verilog datasheets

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
