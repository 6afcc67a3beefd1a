# onpitch slice checks. `make` builds and signs off the library, `make test` runs the tests.

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

# The machine may set PDK to another kit; every tool here runs on IHP SG13G2
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold $(PDK))
endif

PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
ONPITCH := $(PYTHON) -m onpitch.cli
CONFIG := signoff/slices.toml
# Every cell of the configuration, and those with logic, which a stated bench does not stand in for
CELLS := $(shell $(PYTHON_BASE) -c 'import tomllib; c = tomllib.load(open("$(CONFIG)", "rb")); 	print(*dict.fromkeys(c["library"]["cells"] + [e["name"] for e in c.get("cell", [])]))')
LOGIC_CELLS := $(shell $(PYTHON_BASE) -c 'import tomllib; c = tomllib.load(open("$(CONFIG)", "rb")); 	b = {e["name"] for e in c.get("cell", []) if "bench" in e}; 	print(*[n for n in dict.fromkeys(c["library"]["cells"] + [e["name"] for e in c.get("cell", [])]) if n not in b])')
SOURCES := $(shell find onpitch -name '*.py') spec/spec.toml spec/template.toml pyproject.toml

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LEF := $(CELLS:%=build/lef/%.lef)
LIBERTY := build/lib/characterised
VERILOG := $(LOGIC_CELLS:%=build/verilog/%.v)
BLOCK := build/block

.PHONY: all venv gds extract decks cases mutate plots deck-times views lib review xor3t compare select adders held fa8-study \
	block signoff pending test update-views clean

all: signoff pending

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Layout and extraction

gds: $(GDS)

build/gds/%.gds: cells/%/layout.py $(SOURCES) | venv
	$(ONPITCH) gds $*

# The array places the built slice and end-cap
build/gds/onp_rca8.gds: build/gds/onp_fa28.gds build/gds/onp_endcap.gds

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

# Layout decks on every cell, and on the array of each slice with two open sides

decks: $(GDS) | venv
	$(ONPITCH) abut
	$(ONPITCH) taps

# Every case of tests/cases through its deck, with the share caught; the sign-off runs it too
cases: $(GDS) $(EXTRACTED) | venv
	$(ONPITCH) cases

# A random mutation score of the library's cells, for reviews; SEED picks the mutations
SEED ?= 1
mutate: $(GDS) $(EXTRACTED) | venv
	$(ONPITCH) mutate --seed $(SEED)

# Each cell's sweep at every corner drawn into build/plots, which is not committed
plots: $(EXTRACTED) | venv
	$(ONPITCH) plots

# Time of both layout decks on one slice and on arrays of it, and of the ERC on four onp_fa28 side by side
deck-times: build/gds/onp_fa28.gds build/gds/onp_endcap.gds | venv
	$(PYTHON) -m onpitch.decks.timing onp_fa28 --erc onp_fa28

# Views

views: $(LEF) $(LIBERTY) $(VERILOG)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl $(SOURCES)
	$(ONPITCH) lef --config $(CONFIG) --out build/lef $*

lib: $(LIBERTY)

# The characteriser takes each cell's area from the LEF that the same build writes
$(LIBERTY): $(LOGIC_CELLS:%=build/extracted/%.spice) $(LOGIC_CELLS:%=build/lef/%.lef) $(SOURCES) $(CONFIG)
	$(ONPITCH) char --out build/lib
	touch $@

build/verilog/%.v: $(LIBERTY) cells/$$*/layout.py cells/$$*/$$*.cdl $(SOURCES)
	$(ONPITCH) verilog --lib-folder build/lib --out build/verilog $*

# Second review's cases

review: build/review/review_cases.md

build/review/review_cases.md: $(wildcard tests/cases/review/*.sp) $(SOURCES) | venv
	$(ONPITCH) review --out $@

# Threshold drops and fights of the 3T XOR and XNOR

xor3t: build/xor3t/xor3t.md

build/xor3t/xor3t.md: build/extracted/onp_xor2pt3_1.spice build/extracted/onp_xnor2pt3_1.spice $(SOURCES) $(CONFIG) | venv
	$(PYTHON) -m onpitch.studies.threshold $@

# Our row cells against the kit's, characterised the same way

compare: build/compare/xor_vs_kit.md

build/compare/xor_vs_kit.md: $(LIBERTY) $(SOURCES) $(CONFIG) | venv
	kit_cells="$$($(PYTHON) -m onpitch.studies.compare --kit-cells)"; \
	signoff extract $(CONFIG) $$kit_cells; \
	$(ONPITCH) char --out build/kitlib $$kit_cells
	$(PYTHON) -m onpitch.studies.compare --out $@

# Our adder slices beside the kit's composed adder, swept by the same bench at tt and ss, with a schematic form
# standing in for each slice not drawn yet

adders: build/adders/adders.md

build/adders/adders.md: $(EXTRACTED) $(CELLS:%=lef/%.lef) $(wildcard rtl/*) \
		$(wildcard onpitch/studies/adder3t_forms/*.cdl) $(SOURCES) $(CONFIG) | venv
	kit_cells="$$($(PYTHON) -m onpitch.studies.adders --kit-cells)"; \
	signoff extract $(CONFIG) $$kit_cells
	$(PYTHON) -m onpitch.studies.adders --out $@

# The kit latch's held nodes, which the ERC does not flag, read in band by the sweep

held: build/held/held_states.md

build/held/held_states.md: $(SOURCES) $(CONFIG) | venv
	signoff extract $(CONFIG) sg13g2_dlhq_1
	$(PYTHON) -m onpitch.studies.held --out $@

# The 8T adders of 3T gates and their restored forms, swept from their schematics before any is drawn

FA8_FORMS := $(wildcard onpitch/studies/adder3t_forms/*.cdl) tests/cases/erc/fa8_plain.sp tests/cases/erc/fa8n_plain.sp

fa8-study: build/fa8study/adder3t_study.md

build/fa8study/adder3t_study.md: $(FA8_FORMS) $(SOURCES) $(CONFIG) | venv
	$(PYTHON) -m onpitch.studies.adder3t --out $@

# Select delay of the pass cells with real data drivers
# The weakest kit cell on a data input of a pass cell in the routed dp8, which `make block` checks
SELECT_DRIVER := sg13g2_nand2_1

select: build/select/select_delay.md

build/select/select_delay.md build/select/derate.tcl &: $(EXTRACTED) $(SOURCES) $(CONFIG) | venv
	$(PYTHON) -m onpitch.studies.select --driver $(SELECT_DRIVER) --out build/select/select_delay.md

# Real block, which the flow rebuilds from an empty folder since it does not track our views

block: $(BLOCK)/6_final.odb build/select/select_delay.md | venv
	$(PYTHON_BASE) blocks/dp8/row_cells.py $(CONFIG) $(BLOCK)/6_final.v
	$(ONPITCH) erc --block $(BLOCK)/6_final.v
	$(PYTHON) -m onpitch.bench.select drivers $(BLOCK)/6_final.v

$(BLOCK)/6_final.odb: $(wildcard blocks/dp8/*) build/select/derate.tcl $(CONFIG) $(CELLS:%=lef/%.lef) $(GDS) $(LIBERTY)
	rm -rf $(BLOCK)
	$(MAKE) --no-print-directory -f $$FLOW_HOME/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/dp8/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK) RESULTS_DIR=$(CURDIR)/$(BLOCK) LOG_DIR=$(CURDIR)/$(BLOCK)/logs \
		OBJECTS_DIR=$(CURDIR)/$(BLOCK)/objects REPORTS_DIR=$(CURDIR)/$(BLOCK)/reports \
		NUM_CORES=$$(nproc) finish

# Sign-off

STUDIES := build/review/review_cases.md build/xor3t/xor3t.md build/compare/xor_vs_kit.md build/select/select_delay.md \
	build/adders/adders.md build/held/held_states.md build/fa8study/adder3t_study.md

signoff: decks $(GDS) $(EXTRACTED) $(LEF) $(LIBERTY) $(VERILOG) $(STUDIES) block
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# Copy rebuilt views over the committed ones, after a change that moves them
update-views: $(LEF) $(LIBERTY) $(VERILOG) $(STUDIES)
	cp $(LEF) lef/
	cp build/lib/*.lib lib/
	cp $(VERILOG) verilog/
	cp $(STUDIES) results/

test: venv $(EXTRACTED) $(LEF)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
