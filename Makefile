# scavolt

PDK ?= sky130A
CONFIG = signoff/p10t_sky130.toml
CONFIG_SG13G2 = signoff/p10t_sg13g2.toml
PEERS = sram6t sram8t
VENV = .venv

# Debian's Python builds the environment, as on a fresh machine; another may be named on the command line
HOST_PYTHON ?= /usr/bin/python3

# Run everything in the environment, the post scripts of signoff too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
PYTHON = $(CURDIR)/$(VENV)/bin/python
SCAVOLT = $(PYTHON) -m scavolt

.PHONY: all run test venv benches netlists layout pytest klayout-lvs sg13g2-rules schematic agreement agreement-page signoff mc-long pending

comma := ,
space := $(subst ,, )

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
	for cell in $(PEERS); do $(SCAVOLT) benches $$cell || exit 1; done

# Render the schematic netlists
netlists: benches
	$(SCAVOLT) netlist p10t --pdk $(PDK)
	$(SCAVOLT) netlist p10t --pdk ihp-sg13g2
	for cell in $(PEERS); do $(SCAVOLT) netlist $$cell --pdk both || exit 1; done

# Draw the layouts
layout: netlists
	$(SCAVOLT) layout p10t --pdk $(PDK)
	$(SCAVOLT) layout p10t --pdk ihp-sg13g2
	for cell in $(PEERS); do $(SCAVOLT) layout $$cell --pdk $(PDK) || exit 1; done

# Build and sign off the P10T cell
run: layout schematic
	$(SCAVOLT) signoff p10t --pdk $(PDK)

# LVS of the SG13G2 bitcell and array with the kit's KLayout deck, which signoff does not run
SG13G2_CELLS = p10t p10t_8x8
klayout-lvs: layout
	for cell in $(SG13G2_CELLS); do $(PYTHON) -m scavolt.lvs $$cell --pdk ihp-sg13g2 || exit 1; done

# The project's own measurements of LU.b and of the space beside wide metal on the SG13G2 bitcell and array
sg13g2-rules: layout
	for cell in $(SG13G2_CELLS); do \
	  $(PYTHON) -m scavolt.drc.lu_b build/ihp-sg13g2/gds/$$cell.gds || exit 1; \
	  $(PYTHON) -m scavolt.drc.wide_metal build/ihp-sg13g2/gds/$$cell.gds || exit 1; \
	done

# Run the project's own tests
pytest: netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Judge every row of the specification on the schematic; the peers at the five corners without samples
schematic: netlists
	signoff sim $(CONFIG) hold read write standby pattern --schematic --out build/schematic/p10t/sky130A
	mkdir -p build/figures/p10t/sky130A
	cp build/schematic/p10t/sky130A/spec/values.csv build/schematic/p10t/sky130A/spec/table.md build/figures/p10t/sky130A/
	signoff sim $(CONFIG_SG13G2) hold read write standby pattern --schematic --out build/schematic/p10t/ihp-sg13g2
	mkdir -p build/figures/p10t/ihp-sg13g2
	cp build/schematic/p10t/ihp-sg13g2/spec/values.csv build/schematic/p10t/ihp-sg13g2/spec/table.md build/figures/p10t/ihp-sg13g2/
	for cell in $(PEERS); do for kit in sky130:sky130A sg13g2:ihp-sg13g2; do \
	  signoff sim signoff/$${cell}_$${kit%%:*}.toml hold read write standby --schematic --samples 0 \
	    --out build/schematic/$$cell/$${kit#*:} || exit 1; \
	  mkdir -p build/figures/$$cell/$${kit#*:}; \
	  cp build/schematic/$$cell/$${kit#*:}/spec/values.csv build/schematic/$$cell/$${kit#*:}/spec/table.md \
	    build/figures/$$cell/$${kit#*:}/ || exit 1; \
	done; done

# Compare the equations with the schematic run
agreement: schematic
	$(SCAVOLT) agree p10t --pdk both
	for cell in $(PEERS); do $(SCAVOLT) agree $$cell --pdk both --samples 0 || exit 1; done

# Write the Agreement of the equations page, with the peers' 40 samples as well
agreement-page: schematic
	for cell in $(PEERS); do for kit in sky130:sky130A sg13g2:ihp-sg13g2; do \
	  signoff sim signoff/$${cell}_$${kit%%:*}.toml hold read write standby --schematic \
	    --out build/schematic/$$cell-samples/$${kit#*:} || exit 1; \
	  cp build/schematic/$$cell-samples/$${kit#*:}/spec/values.csv build/schematic/$$cell-samples/$${kit#*:}/spec/table.md \
	    build/figures/$$cell/$${kit#*:}/ || exit 1; \
	done; done
	$(SCAVOLT) agree p10t,$(subst sram,,$(subst $(space),$(comma),$(PEERS))) --pdk both --samples 1000 --doc doc/agreement.rst

# Sign off both kits. The two P10T runs go together, because each one's pattern fault runs its array
# transients one after another; the SKY130 run writes to a log that is printed last, so that its verdict ends the output.
signoff: layout schematic
	for cell in $(PEERS); do signoff run signoff/$${cell}_sg13g2.toml || exit 1; signoff run signoff/$${cell}_sky130.toml || exit 1; done
	mkdir -p build
	signoff run $(CONFIG) > build/signoff_sky130.txt 2>&1 & sky130=$$!; \
	signoff run $(CONFIG_SG13G2); sg13g2=$$?; \
	wait $$sky130; status=$$?; cat build/signoff_sky130.txt; \
	test $$sg13g2 -eq 0 && test $$status -eq 0

# 500 samples of the P10T cell at tt on each kit, with the histograms and CI's 40 samples beside them
mc-long: schematic
	$(SCAVOLT) margins p10t --pdk $(PDK) --mc 500 --seed 1 --plots --beside-ci --out build/$(PDK)/margins/p10t_mc500.json
	$(SCAVOLT) margins p10t --pdk ihp-sg13g2 --mc 500 --seed 1 --plots --beside-ci --out build/ihp-sg13g2/margins/p10t_mc500.json

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: layout pytest klayout-lvs sg13g2-rules schematic agreement signoff
