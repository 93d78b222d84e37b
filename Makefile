# ------------------------------------------------------------------------------
# Makefile    build, test and sign off the KIMLO cells
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/csrom.toml
TILE    := rom_tile_32x4

.PHONY: all build test extract budget clean

all: build

# ==============================================================================
# Build
# ==============================================================================

build:
	$(PYTHON) -m kimlo.build

# ==============================================================================
# Test and sign-off
# ==============================================================================

test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# ==============================================================================
# Bitline capacitance of the extracted tile
# ==============================================================================

extract: build
	signoff extract $(CONFIG) $(TILE)

budget: extract
	$(PYTHON) benches/cbl.py build/extracted/$(TILE).spice

clean:
	rm -rf build
