# Every target that runs the package first makes .venv, again whenever pyproject.toml is newer than its stamp.
SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
HOST_PYTHON ?= python3
PYTHON := .venv/bin/python
VENV := .venv/installed

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.py))))
CORNERS := tt ss

.PHONY: all signoff cells extracted libs verilog datasheets views kitref kit-extracted benchmark seeds island-trial block block-kit test clean

all: cells libs block signoff

$(VENV): pyproject.toml
	$(HOST_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

# the committed kit libraries first, so that the last line is the verdict on our cells
signoff:
	mkdir -p build
	signoff run signoff/kitref.toml | tee build/signoff-kitref.log
	signoff run signoff/central.toml | tee build/signoff-central.log

cells: $(VENV)
	$(PYTHON) -m aptflopgen build $(CELLS)

extracted:
	signoff extract signoff/central.toml $(CELLS)

# one library a corner, every cell in it
libs: extracted $(VENV)
	for corner in $(CORNERS); do \
		$(PYTHON) -m aptflopgen characterize $(CELLS) --corner $$corner --lib build/lib/aptflop_$$corner.lib || exit 1; \
	done

verilog: $(VENV)
	$(PYTHON) -m aptflopgen verilog $(CELLS) --lib lib/aptflop_tt.lib --out verilog

datasheets: $(VENV)
	for cell in $(CELLS); do \
		$(PYTHON) -m aptflopgen datasheet $$cell --lib tt=lib/aptflop_tt.lib --lib ss=lib/aptflop_ss.lib \
			--kit $(KITFLOP) --kit-lib tt=lib/kitref_tt.lib --kit-lib ss=lib/kitref_ss.lib \
			--kit-pair tt=lib/kitpair_tt.json --kit-pair ss=lib/kitpair_ss.json \
			--out doc/datasheets || exit 1; \
	done

# the committed CDL, LEF and Liberty, then the views made from them
views: cells libs $(VENV)
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp build/lib/aptflop_*.lib lib/
	$(MAKE) verilog datasheets
	$(PYTHON) -m aptflopgen block verilog signoff/central.toml --out block/central/central.v

# The kit's flops, characterised, and the delays of the kit's mux in front of sg13g2_dfrbp_1, which an
# enable flop's datasheet compares with. The files are committed: run this after a change to the
# characteriser or its index grid. signoff/kitref.toml judges them in every CI run.
KITREF := sg13g2_dfrbp_1 sg13g2_dfrbpq_1
KITFLOP := sg13g2_dfrbp_1
KITMUX := sg13g2_mux2_1

kitref: kit-extracted $(VENV)
	for corner in $(CORNERS); do \
		$(PYTHON) -m aptflopgen characterize $(KITREF) --corner $$corner --lib lib/kitref_$$corner.lib \
			--written-by "make kitref" || exit 1; \
		$(PYTHON) -m aptflopgen pair --corner $$corner --flop-lib lib/kitref_$$corner.lib \
			--out lib/kitpair_$$corner.json || exit 1; \
	done

kit-extracted: $(foreach cell,$(KITREF) $(KITMUX),build/extracted/$(cell).spice)

build/extracted/%.spice:
	signoff extract signoff/kitref.toml $*

# characterisation cost on two cores, not part of the tests
benchmark: build/extracted/$(KITFLOP).spice $(VENV)
	taskset -c 0,1 $(PYTHON) -m aptflopgen benchmark $(KITFLOP)

# how many route seeds close each cell, not part of the tests
seeds: $(VENV)
	$(PYTHON) -m aptflopgen seeds $(CELLS)

# The island abutment trial (design review rows 4, 15, 18 and 26): a cell with only the rails, the taps, a
# VDDR island and its strip, beside the central cells as make cells built them and the kit's neighbours.
island-trial: $(VENV)
	$(PYTHON) -m aptflopgen trial tests/cases/island_trial.py --out build/trial
	signoff run signoff/island_trial.toml --only drc,abutment,lef

# the central block, and the same block with kit flops in place of ours
CENTRAL = $(shell $(PYTHON) -m aptflopgen block list signoff/central.toml)
FLOW = $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/central/config.mk \
	APTFLOP_ROOT=$(CURDIR) BLOCK_CELLS="$(CENTRAL)"
RESULTS = results/ihp-sg13g2/central/base

block: $(VENV)
	$(call route_block,build/block,)

block-kit: $(VENV)
	$(call route_block,build/block-kit,--kit,VERILOG_DEFINES=-DKIT_FLOPS)

# The flow and the listed cells are checked while make expands the recipe, before the last block is removed.
# A failed $(shell) prints nothing here, so its message is taken from stderr and given to $(error).
BLOCK_FAULT = $(shell $(PYTHON) -m aptflopgen block list signoff/central.toml 2>&1 >/dev/null)

define check_block
	$(if $(FLOW_HOME),,$(error FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts))
	$(if $(wildcard $(FLOW_HOME)/Makefile),,$(error FLOW_HOME is $(FLOW_HOME), which holds no Makefile of OpenROAD-flow-scripts))
	$(if $(BLOCK_FAULT),$(error $(BLOCK_FAULT)))
	$(foreach file,$(CENTRAL:%=lef/%.lef) $(CENTRAL:%=build/gds/%.gds) lib/aptflop_tt.lib,\
		$(if $(wildcard $(file)),,$(error $(file) is missing; make cells builds the GDS and make views the LEF and Liberty)))
endef

# synthesis, the count of listed cells, the rest of the flow, the final counts and figures
define route_block
	$(check_block)
	rm -rf $(1)
	$(FLOW) WORK_HOME=$(CURDIR)/$(1) $(3) synth
	$(PYTHON) -m aptflopgen block cells signoff/central.toml $(1)/$(RESULTS)/1_2_yosys.v $(2)
	$(FLOW) WORK_HOME=$(CURDIR)/$(1) $(3)
	cp $(1)/$(RESULTS)/6_final.odb $(1)/$(RESULTS)/6_final.gds $(1)/
	$(PYTHON) -m aptflopgen block cells signoff/central.toml $(1)/$(RESULTS)/6_final.v $(2) --report $(1)/cells.rpt
	$(PYTHON) -m aptflopgen block figures $(1)
endef

test: $(VENV)
	$(PYTHON) -m pytest --durations=10

clean:
	rm -rf build
