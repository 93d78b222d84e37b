# ------------------------------------------------------------------------------
# Makefile    build, test and sign off the KIMLO cells
# ------------------------------------------------------------------------------

PYTHON  ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG  := signoff/csrom.toml
TILE    := rom_tile_32x4
NETLIST := build/extracted/$(TILE).spice build/extracted/$(TILE)_inverted.spice
CORNERS := tt ss_cold ff_hot

.PHONY: all build test extract cbl budget clean

all: build

# ==============================================================================
# Build
# ==============================================================================

build:
	$(PYTHON) -m kimlo.build

# ==============================================================================
# Bitline capacitance of the tile and its inverse, and the budget from it
# ==============================================================================

extract: build
	signoff extract $(CONFIG) $(TILE) $(TILE)_inverted

cbl: extract
	$(PYTHON) benches/cbl.py $(NETLIST) --out build/cbl $(addprefix --corner ,$(CORNERS))

budget: cbl
	$(PYTHON) -m kimlo.budget $(addsuffix .txt,$(addprefix build/cbl/,$(CORNERS)))

# ==============================================================================
# Test and sign-off
# ==============================================================================

test: budget
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
