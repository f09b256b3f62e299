PYTHON := $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)

.PHONY: all cells test clean

all: cells
	signoff run signoff/central.toml

cells:
	$(PYTHON) -m aptflopgen build

test:
	$(PYTHON) -m pytest

clean:
	rm -rf build
