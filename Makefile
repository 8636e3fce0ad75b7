PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := resistor_array switch_pair dac_element feedback_dac mim_array pnp_tile
CONFIGS := primitives dac

.PHONY: all views osdi check test layout-check signoff update-views clean
.DELETE_ON_ERROR:
.SECONDARY:

all: views

views: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/cells/%.spice) osdi

build/tcl/%.tcl build/cells/%.spice: specs/%.yaml sielay/*.py sielay/templates/*
	$(PYTHON) -m sielay.build --cells build/cells --build build $<

# magic writes every generator cell beside the top cell, so each cell gets its own folder
build/gds/%.gds build/lef/%.lef: build/tcl/%.tcl
	rm -rf build/mag/$* && mkdir -p build/mag/$* build/gds build/lef
	cd build/mag/$* && timeout 900 magic -dnull -noconsole -rcfile $(MAGICRC) < ../../tcl/$*.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s build/mag/$*/$*.gds && test -s build/mag/$*/$*.lef
	mv build/mag/$*/$*.gds build/gds/$*.gds
	{ echo "# $*, written by Magic from the script that sielay.build makes of specs/$*.yaml; refreshed by make update-views"; \
		cat build/mag/$*/$*.lef; } > build/lef/$*.lef

osdi: $(CELLS:%=build/osdi/%.osdi)

build/osdi/%.osdi: veriloga/%.va
	mkdir -p build/osdi
	openvaf $< -o $@

# the committed netlists, LEF views and datasheet pictures are refreshed here only, before a commit
update-views: views
	cp $(CELLS:%=build/cells/%.spice) cells/
	cp $(CELLS:%=build/lef/%.lef) lef/
	$(PYTHON) doc/feedback_dac/picture.py

check: views osdi
	$(MAKE) test
	$(MAKE) layout-check
	$(MAKE) signoff

# the project's own check of dummies, ring and array order, which extraction cannot see
layout-check: build/gds/resistor_array.gds build/gds/feedback_dac.gds
	mkdir -p build/layout_check
	$(PYTHON) -m sielay.layout_check specs/resistor_array.yaml build/gds/resistor_array.gds --report build/layout_check/resistor_array.txt
	$(PYTHON) -m sielay.layout_check specs/feedback_dac.yaml build/gds/feedback_dac.gds --report build/layout_check/feedback_dac.txt

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration runs even when one fails
signoff:
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

clean:
	rm -rf build
