# ------------------------------------------------------------------------------
# Makefile    build, test and sign off the KIMLO cells
# ------------------------------------------------------------------------------

VENV    := .venv
PYTHON  ?= $(VENV)/bin/python
CONFIG  := signoff/csrom.toml
TILE    := rom_tile_32x4
NETLIST := build/extracted/$(TILE).spice build/extracted/$(TILE)_inverted.spice
ARRAY   := rom_array_32x32
CONTENTS ?= rom/csrom_32x32.hex
CORNERS := tt ss_cold ff_hot

.PHONY: all build test extract cbl budget extract-array contents cbl-array rings wires extract-amp balance clean

all: build

# ==============================================================================
# Python environment
# ==============================================================================

# Made before the build, on which every other target waits, and skipped
# when PYTHON names another interpreter
ifeq ($(PYTHON),$(VENV)/bin/python)
PYENV   := $(VENV)/installed
endif

$(VENV)/installed:
	python3 -m venv $(VENV) || \
		{ echo "make: python3's venv module is needed to make $(VENV) (apt-get install python3-venv)" >&2; exit 1; }
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest klayout
	touch $@

# ==============================================================================
# Build
# ==============================================================================

build: $(PYENV)
	$(PYTHON) -m kimlo.build --contents $(CONTENTS)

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
# The array's contents rebuilt from its extracted netlist
# ==============================================================================

extract-array: build
	signoff extract $(CONFIG) $(ARRAY)

contents: extract-array
	$(PYTHON) rules/array_contents.py build/extracted/$(ARRAY).spice $(CONTENTS)

# first, interior and last line of a group, and the dummy, at tt (not in CI)
cbl-array: extract-array
	$(PYTHON) benches/cbl.py --array build/extracted/$(ARRAY).spice --out build/cbl --corner tt \
		--line BL12 --line BL13 --line BL15 --line BL31 --line BLD

# ==============================================================================
# Guard rings: every ring closed, and a ring round every sense amplifier and pair
# ==============================================================================

RINGED := sense_amp matched_pair ptap_ring nwell_ring

rings: build
	$(PYTHON) rules/guard_rings.py $(addprefix build/gds/,$(addsuffix .gds,$(RINGED)))

# ==============================================================================
# The array strap's ports, which signoff's lvs refuses for a cell with no device
# ==============================================================================

wires: build
	$(PYTHON) rules/wire_nets.py build/gds/array_strap.gds build/pins/array_strap.pins \
		--across 'WL*' --tied VSS

# ==============================================================================
# The sense amplifier's two outputs within 0.1 fF of each other after extraction
# ==============================================================================

extract-amp: build
	signoff extract $(CONFIG) sense_amp

balance: extract-amp
	$(PYTHON) rules/output_balance.py build/extracted/sense_amp.spice ZERO ONE

# ==============================================================================
# Test and sign-off
# ==============================================================================

test: build budget contents rings wires balance
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
