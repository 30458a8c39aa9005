# scavolt

PDK ?= sky130A
CONFIG = signoff/p10t_sky130.toml
CONFIG_SG13G2 = signoff/p10t_sg13g2.toml
VENV = .venv

# Debian's Python builds the environment, as on a fresh machine; another may be named on the command line
HOST_PYTHON ?= /usr/bin/python3

# Run everything in the environment, the post scripts of signoff too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
PYTHON = $(CURDIR)/$(VENV)/bin/python
SCAVOLT = $(PYTHON) -m scavolt

.PHONY: all run test venv benches netlists layout pytest schematic agreement signoff pending

all: layout

# Build the virtual environment from PyPI
$(VENV)/installed: pyproject.toml
	@test -x "$(HOST_PYTHON)" || { echo "make: $(HOST_PYTHON) is not there; install Debian's python3 and python3-venv"; exit 1; }
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q ".[test]"
	touch $@

venv: $(VENV)/installed

# Render the bench decks from their templates
benches: venv
	$(SCAVOLT) benches p10t

# Render the schematic netlists
netlists: benches
	$(SCAVOLT) netlist p10t --pdk $(PDK)
	$(SCAVOLT) netlist p10t --pdk ihp-sg13g2

# Draw the layouts
layout: netlists
	$(SCAVOLT) layout p10t --pdk $(PDK)

# Build and sign off the P10T cell
run: layout schematic
	$(SCAVOLT) signoff p10t --pdk $(PDK)

# Run the project's own tests
pytest: netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Judge every row of the specification on the schematic
schematic: netlists
	signoff sim $(CONFIG) hold read write standby --schematic --out build/schematic/sky130A
	mkdir -p build/figures/sky130A
	cp build/schematic/sky130A/spec/values.csv build/schematic/sky130A/spec/table.md build/figures/sky130A/
	signoff sim $(CONFIG_SG13G2) hold read write standby --schematic --out build/schematic/ihp-sg13g2
	mkdir -p build/figures/ihp-sg13g2
	cp build/schematic/ihp-sg13g2/spec/values.csv build/schematic/ihp-sg13g2/spec/table.md build/figures/ihp-sg13g2/

# Compare the equations with the schematic run
agreement: schematic
	$(SCAVOLT) agree p10t --pdk both

# Sign off both kits, SKY130 last so that its verdict ends the output
signoff: layout schematic
	signoff run $(CONFIG_SG13G2)
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: layout pytest schematic agreement signoff
