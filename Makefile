PYTHON ?= python3
SIGNOFF ?= signoff
KITS := sky130 sg13g2
CONFIGS := signoff/primitives_sky130.toml signoff/primitives_sg13g2.toml
SOURCES := $(wildcard kagen/*.py kagen/*/*.py) designs/primitives/testcells.py

# kagen runs from this tree and is never installed, so a stale copy in site-packages can't shadow it
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all primitives decks test unit signoff clean

all: primitives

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

test: all unit signoff
	@echo "open items, signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
