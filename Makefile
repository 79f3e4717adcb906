PYTHON ?= python3
SIGNOFF ?= signoff
KITS := sky130 sg13g2
CONFIGS := signoff/primitives_sky130.toml signoff/primitives_sg13g2.toml signoff/ldo_sky130.toml signoff/ldo_sg13g2.toml
SOURCES := $(wildcard kagen/*.py kagen/*/*.py) designs/primitives/testcells.py
XSCHEMRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEMRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# kagen runs from this tree and is never installed, so a stale copy in site-packages can't shadow it
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all primitives reference clamp ldo sizing decks test unit signoff second-source clean

all: primitives reference clamp ldo

# the packages that kagen and its tests import, installed only where missing
build/.python: pyproject.toml
	@mkdir -p build
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install --quiet 'klayout>=0.28'
	$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	touch $@

primitives: $(foreach kit,$(KITS),build/primitives/$(kit)/.built)

build/primitives/%/.built: $(SOURCES) build/.python
	$(PYTHON) designs/primitives/testcells.py $* build/primitives/$*
	touch $@

# schematics netlisted by xschem with the kit's xschemrc, the top cell as a subcircuit
reference: $(foreach kit,$(KITS),build/reference/$(kit)/reference.spice)

build/reference/%/reference.spice: designs/reference/%/reference.sch
	@mkdir -p $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC_$*) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) --netlist_filename $(@F) $<
	@grep -q '^\.subckt reference ' $@ || { echo "xschem wrote no subcircuit into $@" >&2; rm -f $@; exit 1; }

# the clamp alone, for its study
clamp: build/clamp/sky130/clamp.spice

build/clamp/%/clamp.spice: designs/clamp/%/clamp.sch
	@mkdir -p $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC_$*) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) --netlist_filename $(@F) $<
	@grep -q '^\.subckt clamp ' $@ || { echo "xschem wrote no subcircuit into $@" >&2; rm -f $@; exit 1; }

# the regulator places the reference and the clamp through their symbols, which xschem finds under designs/
ldo: build/ldo/sky130/ldo.spice

build/ldo/%/ldo.spice: designs/ldo/%/ldo.sch designs/reference/%/reference.sch designs/reference/%/reference.sym \
		designs/clamp/%/clamp.sch designs/clamp/%/clamp.sym
	@mkdir -p $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC_$*) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/designs' -o $(@D) --netlist_filename $(@F) $<
	@grep -q '^\.subckt ldo ' $@ && grep -q '^\.subckt reference ' $@ && grep -q '^\.subckt clamp ' $@ || \
		{ echo "xschem wrote no ldo, reference or clamp subcircuit into $@" >&2; rm -f $@; exit 1; }

# the device tables and schematics are generated from the device characterisation and committed
sizing: build/.python
	$(foreach kit,$(KITS),$(PYTHON) -m sizing.reference $(kit) --table designs/reference/$(kit).toml && \
		$(PYTHON) designs/reference/schematic.py $(kit) designs/reference/$(kit)/reference.sch;)
	$(PYTHON) -m sizing.regulator sky130 --table designs/ldo/sky130.toml
	$(PYTHON) -m sizing.clamp sky130 --table designs/clamp/sky130.toml
	$(PYTHON) designs/clamp/schematic.py sky130 designs/clamp/sky130/clamp.sch
	$(PYTHON) designs/ldo/schematic.py sky130 designs/ldo/sky130/ldo.sch --symbol designs/reference/sky130/reference.sym

# the primitive benches are generated from the test-cell schematics and committed
decks: build/.python
	$(foreach kit,$(KITS),$(PYTHON) benches/primitives/make_decks.py $(kit);)

unit: build/.python
	$(PYTHON) -m pytest -q

signoff: all
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config; status=$$?; \
		echo "time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# the regulator's hand sizing against the figures of the run just made
second-source: signoff
	$(PYTHON) -m sizing.second_source sky130

test: all unit signoff second-source
	@echo "open items, signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
