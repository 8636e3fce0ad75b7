PYTHON ?= python3
# wait -n in the check target
SHELL := /bin/bash
CELLS := resistor_array switch_pair dac_element feedback_dac mim_array pnp_tile attenuator
PRIMITIVES := resistor_array switch_pair mim_array pnp_tile
CONFIGS := primitives dac attenuator

.PHONY: all views osdi check test layout-check signoff capacitor-check update-views characterisation request study clean
.DELETE_ON_ERROR:
.SECONDARY:

all: views

views: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/cells/%.spice) osdi

# one run of the generator writes a request's netlist, Magic script, Verilog-A view and bench decks
build/tcl/%.tcl build/cells/%.spice build/benches/%.sp: specs/%.yaml sielay/*.py sielay/templates/* sielay/templates/*/* sielay/data/*
	$(PYTHON) -m sielay.build --build build $<

build/veriloga/%.va: build/tcl/%.tcl
	@test -f $@ || { echo "the generator wrote no $@"; exit 1; }

# a MiM array's view carries the wiring of its drawn layout, so it is made from the GDS
WIRED := mim_array
$(WIRED:%=build/veriloga/%.va): build/veriloga/%.va: build/gds/%.gds sielay/*.py sielay/templates/veriloga/*
	$(PYTHON) -m sielay.build --build build --layout $< specs/$*.yaml

build/gds/%.gds build/lef/%.lef: build/tcl/%.tcl
	$(PYTHON) -m sielay.magic $* --build build --source specs/$*.yaml

osdi: $(CELLS:%=build/osdi/%.osdi)

build/osdi/%.osdi: build/veriloga/%.va
	mkdir -p build/osdi
	openvaf $< -o $@

# every view of one request from any path, GDS and LEF too: make request REQUEST=path/to/ladder.yaml
request:
	test -n "$(REQUEST)" || { echo "give the request: make request REQUEST=path/to/request.yaml"; exit 1; }
	$(PYTHON) -m sielay.build --magic --build build/requests/$(basename $(notdir $(REQUEST))) $(REQUEST)

# the committed netlists, LEF views, Verilog-A views, bench decks and datasheet pictures are refreshed here only, before a commit
update-views: views
	cp $(CELLS:%=build/cells/%.spice) cells/
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(CELLS:%=build/veriloga/%.va) veriloga/
	mkdir -p benches/views
	cp $(CELLS:%=build/benches/%.sp) $(PRIMITIVES:%=build/benches/%_model.sp) benches/views/
	$(PYTHON) doc/feedback_dac/picture.py

# the switches' on-resistance at tt that the views read, sielay/data/switch_ron.csv, refreshed here only
characterisation:
	$(PYTHON) -m sielay.characterise specs/*.yaml --run build/characterise

# the least-area study of the feedback DAC and the grid beside it, outside CI: it needs optuna (pip install
# .[study]) and matplotlib (doc/requirements.txt), and writes study/trials.csv, study/grid.csv, the sizes
# sections of specs/feedback_dac.yaml and specs/dac_element.yaml and the study's datasheet pictures, after
# which make characterisation and make update-views refresh the committed views
study:
	$(PYTHON) study/dac_study.py study
	$(PYTHON) study/dac_study.py grid
	$(PYTHON) study/dac_study.py winner
	$(PYTHON) doc/feedback_dac/study_plots.py

# each stage prints its own time, which doc/ci_time.rst reads
timed = start=$$(date +%s); $(MAKE) $(1); status=$$?; echo "make $(1): $$(( $$(date +%s) - start )) s"; exit $$status

# the three configurations run side by side, and the tests start once two of them have ended, on the cores
# that those leave: the last one ends in faults that signoff runs on one core
check: views osdi
	@$(call timed,layout-check)
	@mkdir -p build/signoff; \
	for config in $(CONFIGS); do \
		( $(call timed,signoff CONFIGS=$$config) ) > build/signoff/check_$$config.txt 2>&1 & \
	done; \
	status=0; wait -n || status=1; wait -n || status=1; \
	( $(call timed,test) ) || status=1; \
	wait -n || status=1; \
	for config in $(CONFIGS); do cat build/signoff/check_$$config.txt; done; \
	exit $$status
	@$(call timed,capacitor-check)

# the project's own check of dummies, ring and array order, which extraction cannot see
LAYOUT_CHECKED := resistor_array feedback_dac mim_array pnp_tile attenuator

# every cell is checked even when one fails
layout-check: $(LAYOUT_CHECKED:%=build/gds/%.gds)
	mkdir -p build/layout_check
	status=0; for cell in $(LAYOUT_CHECKED); do \
		$(PYTHON) -m sielay.layout_check specs/$$cell.yaml build/gds/$$cell.gds --report build/layout_check/$$cell.txt || status=1; \
	done; exit $$status

# stands in for row capacitor_model_agreement: the MiM view against signoff's extraction less the plate term that
# the kit's extraction adds across each unit's own plate
capacitor-check: build/gds/mim_array.gds
	$(PYTHON) -m sielay.capacitor_check specs/mim_array.yaml build/gds/mim_array.gds build/signoff/primitives/spec/capacitor_model/tt/run.log

# the tests in two halves side by side, one for each core; the first holds the attenuator's slow bench tests
TESTS := $(sort $(wildcard tests/test_*.py))
TESTS_FIRST := tests/test_attenuator_benches.py tests/test_attenuator.py tests/test_layout_check.py \
	tests/test_elements_post.py tests/test_capacitor_check.py
TESTS_SECOND := $(filter-out $(TESTS_FIRST),$(TESTS))

test:
	mkdir -p build/tests
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_FIRST) > build/tests/first.txt 2>&1 & first=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_SECOND) > build/tests/second.txt 2>&1; second=$$?; \
	wait $$first; first=$$?; \
	cat build/tests/first.txt build/tests/second.txt; \
	test $$first -eq 0 && test $$second -eq 0

# every configuration runs even when one fails, all side by side, so that the stretches in which one of them
# keeps a single core busy (extraction, the faults) leave no core idle; each log is printed whole at the end
signoff:
	mkdir -p build/signoff
	pids=""; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml > build/signoff/$$config.txt 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff/$$config.txt; done; \
	exit $$status

clean:
	rm -rf build
