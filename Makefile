# Stebra: build and check targets. Everything is built from source into build/.
# make netlists                     xschem leaves -> build/xschem/CELL.spice
# make tb BAND= CORNER= TEMP= VDD= [VDDPA=]   one whole-amplifier run
# make check                        what CI runs: unit tests, then the whole sign-off

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(patsubst %,build/xschem/%.spice,$(LEAVES))
PYTHON     ?= python3

.PHONY: netlists check tests signoff clean

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line; signoff and the decks read it as it is.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build
