# scavolt

PDK ?= sky130A
PYTHON ?= python3
SCAVOLT = PYTHONPATH=$(CURDIR) $(PYTHON) -m scavolt
CONFIG = signoff/p10t_sky130.toml

.PHONY: all run test netlists layout pytest schematic signoff pending

all: layout

# Render the schematic netlists
netlists:
	$(SCAVOLT) netlist p10t --pdk $(PDK)

# Draw the layouts
layout: netlists
	$(SCAVOLT) layout p10t --pdk $(PDK)

# Build and sign off the P10T cell
run: layout
	$(SCAVOLT) signoff p10t --pdk $(PDK)

# Run the project's own tests
pytest: netlists
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -p no:cacheprovider tests

# Judge every row of the specification on the schematic
schematic: netlists
	signoff sim $(CONFIG) hold read write standby --schematic

# Sign off the extracted cell
signoff: layout
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: layout pytest schematic signoff
