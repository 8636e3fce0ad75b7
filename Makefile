PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := resistor_array switch_pair dac_element
SPECS := $(CELLS:%=specs/%.yaml)

.PHONY: all views check test signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: views

views: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

build/tcl/%.tcl cells/%.spice: specs/%.yaml sielay/*.py sielay/templates/*
	$(PYTHON) -m sielay.build $<

# magic writes every generator cell beside the top cell, so each cell gets its own folder
build/gds/%.gds build/lef/%.lef: build/tcl/%.tcl
	rm -rf build/mag/$* && mkdir -p build/mag/$* build/gds build/lef
	cd build/mag/$* && timeout 900 magic -dnull -noconsole -rcfile $(MAGICRC) < ../../tcl/$*.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s build/mag/$*/$*.gds && test -s build/mag/$*/$*.lef
	mv build/mag/$*/$*.gds build/gds/$*.gds
	mv build/mag/$*/$*.lef build/lef/$*.lef
	cp build/lef/$*.lef lef/$*.lef

check: views test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/primitives.toml
	signoff run signoff/dac.toml

clean:
	rm -rf build
