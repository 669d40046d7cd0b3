# gimstimlib

PYTHON := .venv/bin/python
export PYTHONPATH := $(CURDIR)
CELLS := tap_ring nwell_ring mirror_array sink_dac
SOURCES := $(shell find gimstimlib -name '*.py' -o -name '*.j2')

.PHONY: all setup layout netlists signoff test sizing mc clean

all: signoff

# Python environment
setup: .venv/done
.venv/done: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Layouts
layout: $(CELLS:%=build/gds/%.gds)
build/gds/%.gds: $(SOURCES) | setup
	$(PYTHON) -m gimstimlib.cells $* --out $@

# Schematics
netlists: $(CELLS:%=build/netlists/%.spice)
build/netlists/%.spice: $(SOURCES) | setup
	$(PYTHON) -m gimstimlib.netlists $* --out $@

# Sign-off of everything just built
signoff: layout netlists
	signoff run signoff/stim_channel.toml

# Tests. Pytest exits 5 when it collects nothing, which must not pass.
test: netlists
	$(PYTHON) -m pytest -q -rxs; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

# Extended Monte Carlo of the DNL bench, outside CI
mc: netlists
	$(PYTHON) -m gimstimlib.mc

# Sizing study
sizing: setup
	$(PYTHON) -m gimstimlib.sizing

clean:
	rm -rf build
