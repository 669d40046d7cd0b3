# gimstimlib

PYTHON := .venv/bin/python
export PYTHONPATH := $(CURDIR)
CELLS := tap_ring nwell_ring matched_pair bias_route mirror_array sink_dac level_shifter switch_quad hbridge stim_channel
SOURCES := $(shell find gimstimlib -name '*.py' -o -name '*.j2')

.PHONY: all setup layout netlists sequencer signoff test rtl-test sizing mc rc ripple crossings datasheet views clean

all: signoff

# Each run of signoff below writes run-info.txt into its output folder with
# the make command, the commit and the dates, which the datasheet names
RECORD := $(PYTHON) -m gimstimlib.runinfo
JOBS_OPTION := $(if $(JOBS), -j $(JOBS))
JOBS_WORD := $(if $(JOBS), JOBS=$(JOBS))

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

# Schematics, and the unit model that the DNL bench simulates beside the DAC
netlists: $(CELLS:%=build/netlists/%.spice) build/netlists/unit_mirror.spice
build/netlists/unit_mirror.spice: $(SOURCES) | setup
	$(PYTHON) -m gimstimlib.checks.dac_model --write-unit $@
build/netlists/%.spice: $(SOURCES) | setup
	$(PYTHON) -m gimstimlib.netlists $* --out $@

# Views of the channel: the symbol and its testbench, written again and
# netlisted, the LEF abstract, built from the layout for [[rebuilt]] to
# compare with views/, and the compiled model, which every simulation of
# signoff loads
VIEWS_BUILD := build/views
views: $(VIEWS_BUILD)/stim_channel.lef $(VIEWS_BUILD)/stim_channel.osdi | setup
	@mkdir -p $(VIEWS_BUILD)
	$(PYTHON) -m gimstimlib.views.symbol --out views/stim_channel.sym
	$(PYTHON) -m gimstimlib.views.testbench --schematic views/tb_stim_channel.sch
	$(PYTHON) -m gimstimlib.views.testbench --netlist views/tb_stim_channel.sch --out $(VIEWS_BUILD)
$(VIEWS_BUILD)/stim_channel.lef: build/gds/stim_channel.gds gimstimlib/views/lef.py | setup
	$(PYTHON) -m gimstimlib.views.lef --gds build/gds/stim_channel.gds --out $@
$(VIEWS_BUILD)/stim_channel.osdi: views/stim_channel.va
	@mkdir -p $(VIEWS_BUILD)
	openvaf $< -o $@

# Sequencer for d_cosim, compiled by Verilator through ngspice's vlnggen
sequencer: build/dcosim/sequencer.so
build/dcosim/sequencer.so: rtl/sequencer.v
	rm -rf build/dcosim && mkdir -p build/dcosim
	cd build/dcosim && ngspice -b vlnggen ../../rtl/sequencer.v > vlnggen.log 2>&1
	@test -f $@ || { cat build/dcosim/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# Sign-off of everything just built, on every core unless you pass JOBS=N
signoff: layout netlists views sequencer
	$(RECORD) build/signoff/stim_channel --command "make signoff$(JOBS_WORD)" -- \
	    signoff run signoff/stim_channel.toml$(JOBS_OPTION)

# Tests. Pytest exits 5 when it collects nothing, which must not pass.
test: netlists sequencer views
	$(PYTHON) -m pytest -q -rxs; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

# Icarus testbenches of the sequencer alone
rtl-test:
	$(PYTHON) -m pytest -q tests/test_rtl.py -k test_bench

# Extended Monte Carlo of the DNL and charge benches through signoff, outside
# CI. The schematic is simulated unless you pass EXTRACTED=1, on every core
# unless you pass JOBS=N.
MC_BENCHES := dnl charge
MC_TT_SAMPLES := 200
MC_CORNER_SAMPLES := 50
MC_CORNERS := ss_hot_low ff_cold_high sf_cold_split fs_cold_low
MC_NETLIST := $(if $(EXTRACTED),,--schematic)$(JOBS_OPTION)
MC_COMMAND := make mc$(if $(EXTRACTED), EXTRACTED=$(EXTRACTED))$(JOBS_WORD)
mc: netlists sequencer views $(if $(EXTRACTED),layout)
	@for bench in $(MC_BENCHES); do \
	    echo "== make mc: $$bench at tt, $(MC_TT_SAMPLES) samples, $(if $(EXTRACTED),extracted netlist,schematic)"; \
	    $(RECORD) build/mc/$$bench.tt --command "$(MC_COMMAND)" -- \
	        signoff sim signoff/stim_channel.toml $$bench --corner tt --samples $(MC_TT_SAMPLES) $(MC_NETLIST) \
	        --out build/mc/$$bench.tt || exit 1; \
	    for corner in $(MC_CORNERS); do \
	        echo "== make mc: $$bench at $$corner, $(MC_CORNER_SAMPLES) samples, $(if $(EXTRACTED),extracted netlist,schematic)"; \
	        $(RECORD) build/mc/$$bench.$$corner --command "$(MC_COMMAND)" -- \
	            signoff sim signoff/stim_channel.toml $$bench --corner $$corner --samples $(MC_CORNER_SAMPLES) \
	            $(MC_NETLIST) --out build/mc/$$bench.$$corner || exit 1; \
	    done; \
	done

# Each channel bench once at tt with the channel's wiring resistance, beside
# the capacitance-only run that signs it off, outside CI
RC_BENCHES := compliance quiescent charge
rc: layout netlists sequencer views
	@mkdir -p build/rc
	@for bench in $(RC_BENCHES); do \
	    echo "== make rc: $$bench at tt, capacitance only"; \
	    $(RECORD) build/rc/$$bench.c --command "make rc" -- \
	        signoff sim signoff/stim_channel.toml $$bench --corner tt --samples 0 --out build/rc/$$bench.c \
	        > build/rc/$$bench.c.txt || exit 1; \
	    echo "== make rc: $$bench at tt, with wiring resistance"; \
	    $(RECORD) build/rc/$$bench.rc --command "make rc" -- \
	        signoff sim signoff/stim_channel.toml $$bench --corner tt --samples 0 -D channel_parasitics=rc -D solver_options=klu \
	        --out build/rc/$$bench.rc > build/rc/$$bench.rc.txt || exit 1; \
	    $(PYTHON) -m gimstimlib.compare $$bench build/rc/$$bench.c.txt build/rc/$$bench.rc.txt || exit 1; \
	done

# Supply ripple at tt, the extreme corners of make mc and the two corners where
# the supply steps are worst, outside CI
comma := ,
empty :=
space := $(empty) $(empty)
RIPPLE_CORNERS := tt $(MC_CORNERS) fs_cold_high ff_hot_high
ripple: layout netlists views
	@echo "== make ripple: ripple bench at $(RIPPLE_CORNERS)"
	$(RECORD) build/ripple --command "make ripple$(JOBS_WORD)" -- \
	    signoff sim signoff/stim_channel.toml ripple --corner $(subst $(space),$(comma),$(RIPPLE_CORNERS)) \
	    $(JOBS_OPTION) --out build/ripple

# Datasheet from the runs of make signoff, mc, rc, ripple and crossings in
# build/, which it does not start. NO_CROSSINGS=1 writes it without the
# crossings run, and the datasheet then says that they were not run.
datasheet: | setup
	$(PYTHON) -m gimstimlib.datasheet --out doc/datasheet.md --plots doc/datasheet \
	    --signoff build/signoff/stim_channel --mc build/mc --rc build/rc --ripple build/ripple \
	    --crossings build/crossings --crossings-report doc/crossings.md$(if $(NO_CROSSINGS), --no-crossings)

# Crossings study, outside CI: the DNL, bridge and channel benches at the
# corners of signoff/crossings.toml that the locked limits do not hold, then
# the report doc/crossings.md beside the locked corners' values of the last
# `make signoff` in this tree. signoff sim exits 1 when a crossing misses a
# row, so every bench runs and the report judges the rows, failing where one
# has no value at a corner.
CROSSINGS_BENCHES := dnl bridge compliance quiescent charge supply residual
crossings: layout netlists sequencer views
	@corners=$$($(PYTHON) -m gimstimlib.crossings corners) || { echo "$$corners"; exit 1; }; \
	$(PYTHON) -m gimstimlib.crossings stamp $(if $(JOBS),--jobs $(JOBS)) || exit 1; \
	for bench in $(CROSSINGS_BENCHES); do \
	    echo "== make crossings: $$bench at $$corners"; \
	    signoff sim signoff/crossings.toml $$bench --corner $$corners --samples 0 $(if $(JOBS),-j $(JOBS)) \
	        --out build/crossings/$$bench; status=$$?; \
	    if [ $$status -ne 0 ]; then echo "== make crossings: signoff sim of $$bench exited $$status"; fi; \
	done; \
	$(PYTHON) -m gimstimlib.crossings report

sizing: setup
	$(PYTHON) -m gimstimlib.sizing

clean:
	rm -rf build
