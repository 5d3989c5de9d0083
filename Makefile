# Stebra build and checks

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(patsubst %,build/xschem/%.spice,$(LEAVES))

BAND   ?= 0
CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
VDDPA  ?= 3.3

.PHONY: all netlists ctrl tests signoff check tb sweep-leads sweep-load crossings supply-correlation seed-corners op-points clean

all: netlists ctrl

netlists: $(NETLISTS)

ctrl: build/ctrl/stebra_ctrl.spice

# Netlist an xschem leaf (xschem comments out the top .subckt line; the decks read it as it is)
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Synthesise the control logic and write it as a SPICE subcircuit of kit cells
build/ctrl/stebra_ctrl.json: rtl/stebra_ctrl.sv flow/synth_ctrl.tcl
	@mkdir -p $(@D)
	LIBERTY=$(HD_LIB) OUT=$@ yosys -q -l build/ctrl/synth.log -c flow/synth_ctrl.tcl

build/ctrl/stebra_ctrl.spice: build/ctrl/stebra_ctrl.json flow/ctrl_spice.tcl
	tclsh flow/ctrl_spice.tcl $< $(HD_SPICE) $@

tests:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/stebra.toml

# What CI runs
check: all tests signoff

# One run of the whole amplifier
tb: all
	tclsh benches/tb.tcl -band $(BAND) -corner $(CORNER) -temp $(TEMP) -vdd $(VDD) -vddpa $(VDDPA)

# Longer sweeps outside CI; each records its tables in doc/sweeps.md
sweep-leads: all
	tclsh flow/sweep_leads.tcl

sweep-load: all
	tclsh flow/sweep_load.tcl

crossings: all
	tclsh flow/crossings.tcl

# The whole amplifier from its own operating point: corners, bands and reactive port loads
op-points: all
	tclsh flow/op_points.tcl

# Large-signal runs of the extreme mismatch seeds at ss_hot and ff_cold
seed-corners: all
	tclsh flow/seed_corners.tcl

# Quiescent power of each supply over the 12 mismatch samples at tt, and their correlation
supply-correlation: all
	signoff sim signoff/stebra.toml quiescent --corner tt
	tclsh flow/supply_correlation.tcl

clean:
	rm -rf build
