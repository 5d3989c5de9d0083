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

# Runs outside sign-off take the drawn cells from their folded extraction; SCHEMATIC=1 asks for
# their schematics
SCHEMATIC ?=
export SCHEMATIC

.PHONY: all annotated netlists ctrl ctrl-states ctrl-flow core-netlists core core-layout core-folded junction-ac datasheet settling tests signoff check tb sweep-leads sweep-load crossings supply-correlation seed-corners op-points clean osdi model model-cards model-sweeps swbank-drive

all: netlists ctrl core-netlists annotated

netlists: $(NETLISTS)

ctrl: build/ctrl/stebra_ctrl.spice build/ctrl/flops.txt ctrl-states

ctrl-states: build/ctrl/released_b0.ic build/ctrl/released_b1.ic build/ctrl/stebra_ctrl_digital.spice \
  build/ctrl/stebra_ctrl_digital_b0.spice build/ctrl/stebra_ctrl_digital_b1.spice build/ctrl/stebra_ctrl_digital_band.spice

core-netlists: build/core/omn_bank.spice

# Netlist an xschem leaf (xschem comments out the top .subckt line; the decks read it as it is)
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Write the bank's schematic for the analog configuration, with sw's netlist beside it
build/core/omn_bank.spice: spice/omn_bank.spice build/xschem/sw.spice
	@mkdir -p $(@D)
	{ echo "* omn_bank with sw, for signoff/stebra_core.toml"; \
	  sed -E -e 's/^\*\*(\.(subckt|ends))/\1/' -e '/^\.end$$/d' build/xschem/sw.spice; \
	  cat spice/omn_bank.spice; } > $@

# The drawn cells' schematics with their estimated wire loads, for runs with SCHEMATIC=1
annotated: build/annotated/pwr.spice build/annotated/omn_bank.spice

build/annotated/pwr.spice: build/xschem/pwr.spice flow/wire_loads.tcl flow/annotate.tcl
	tclsh flow/annotate.tcl pwr $@ build/xschem/pwr.spice

build/annotated/omn_bank.spice: spice/omn_bank.spice build/xschem/sw.spice flow/wire_loads.tcl flow/annotate.tcl
	tclsh flow/annotate.tcl omn_bank $@ spice/omn_bank.spice build/xschem/sw.spice

# Synthesise the control logic and write it as a SPICE subcircuit of kit cells
build/ctrl/stebra_ctrl.json build/ctrl/stebra_ctrl.v &: rtl/stebra_ctrl.sv flow/synth_ctrl.tcl
	@mkdir -p $(@D)
	LIBERTY=$(HD_LIB) OUT=build/ctrl/stebra_ctrl.json VERILOG=build/ctrl/stebra_ctrl.v \
	  yosys -q -l build/ctrl/synth.log -c flow/synth_ctrl.tcl

build/ctrl/stebra_ctrl.spice build/ctrl/flops.txt &: build/ctrl/stebra_ctrl.json flow/ctrl_spice.tcl
	tclsh flow/ctrl_spice.tcl $< $(HD_SPICE) build/ctrl/stebra_ctrl.spice build/ctrl/flops.txt

# Register states of the released sequencer in each band, from an Icarus run of the RTL
build/ctrl/released_b0.txt build/ctrl/released_b1.txt &: build/ctrl/flops.txt rtl/stebra_ctrl.sv flow/ctrl_states.tcl
	tclsh flow/ctrl_states.tcl build/ctrl/flops.txt build/ctrl/states build/ctrl/released

# The released state as initial conditions of the transistor netlist, for the stress runs
build/ctrl/released_b%.ic: build/ctrl/released_b%.txt build/ctrl/flops.txt flow/ctrl_released.tcl
	tclsh flow/ctrl_released.tcl build/ctrl/flops.txt $< $(HD_SPICE) xdut.xctrl $@

# The logic as XSPICE models for the whole-circuit runs: cleared, released in a band, or released
# in the band of the deck's parameter band
XSPICE_IN := build/ctrl/stebra_ctrl.spice $(HD_SPICE) $(HD_LIB) build/ctrl/flops.txt

build/ctrl/stebra_ctrl_digital.spice: build/ctrl/stebra_ctrl.spice build/ctrl/flops.txt flow/ctrl_xspice.tcl
	tclsh flow/ctrl_xspice.tcl $(XSPICE_IN) $@

build/ctrl/stebra_ctrl_digital_b%.spice: build/ctrl/released_b%.txt build/ctrl/stebra_ctrl.spice flow/ctrl_xspice.tcl
	tclsh flow/ctrl_xspice.tcl $(XSPICE_IN) $@ $<

build/ctrl/stebra_ctrl_digital_band.spice: build/ctrl/released_b0.txt build/ctrl/released_b1.txt build/ctrl/stebra_ctrl.spice flow/ctrl_xspice.tcl
	tclsh flow/ctrl_xspice.tcl -bands $(XSPICE_IN) $@ build/ctrl/released_b0.txt build/ctrl/released_b1.txt

# The logic through the stock OpenROAD flow (outside CI's make all; sign-off runs it as ctrl_flow)
ctrl-flow:
	tclsh flow/ctrl_flow.tcl

# The layout core: draw with Magic, extract (Magic's fingers, with the folded netlist set aside),
# fold the fingers into one instance per schematic transistor. The bank's p-well to deep n-well
# capacitors are left out because omn_branch's junction cards carry that capacitance.
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE  := pwr omn_bank

core-layout: netlists core-netlists
	$(MAGIC) layout/core.tcl < /dev/null > build/core.log 2>&1 || { tail -20 build/core.log; exit 1; }
	@for cell in $(CORE); do test -s build/core/$$cell.mag || { echo "core: Magic wrote no $$cell"; exit 1; }; done

core-folded: core-layout
	signoff extract -D folded= signoff/stebra_core.toml $(CORE)
	tclsh flow/fold.tcl pwr build/extracted/pwr.spice build/xschem/pwr.spice build/folded/pwr.spice
	tclsh flow/fold.tcl omn_bank build/extracted/omn_bank.spice build/core/omn_bank.spice build/folded/omn_bank.spice \
	    PW1:DNW1 PW2:DNW2

# The picture needs KLayout's Python module, which $(PYTHON_EXE) has; sign-off does without it
core: core-folded
	$(PYTHON_EXE) flow/core_png.py doc/core.png build/extracted/pwr.gds build/extracted/omn_bank.gds

# Switch 1's p-well to deep n-well capacitance in omn_branch against its junction card alone
junction-ac: core-folded
	tclsh flow/junction_ac.tcl tt ss_hot ss_cold ff_cold

# The datasheet from both sign-off runs, doc/core.png and the model's sweeps; it reruns none of them
datasheet:
	tclsh flow/datasheet.tcl

tests:
	tclsh tests/all.tcl

# Sign off both configurations; either one failing fails the target
signoff: all core-folded
	status=0; \
	signoff run signoff/stebra_core.toml || status=1; \
	signoff run signoff/stebra.toml || status=1; \
	exit $$status

# What CI runs
check: all core-folded tests model-cards signoff

# One run of the whole amplifier
tb: all core-folded
	tclsh benches/tb.tcl -band $(BAND) -corner $(CORNER) -temp $(TEMP) -vdd $(VDD) -vddpa $(VDDPA)

# Longer sweeps outside CI; each records its tables in doc/sweeps.md
sweep-leads: all core-folded
	tclsh flow/sweep_leads.tcl

sweep-load: all core-folded
	tclsh flow/sweep_load.tcl

CROSSING_JOBS ?= 2

crossings: all core-folded
	tclsh flow/crossings.tcl -jobs $(CROSSING_JOBS)

# The whole amplifier from its own operating point: corners, bands and reactive port loads
op-points: all core-folded
	tclsh flow/op_points.tcl

# The switches' settling after a band change, against the sequencer's waits
settling: all core-folded
	tclsh flow/settling.tcl

# Large-signal runs of the extreme mismatch seeds at ss_hot and ff_cold
seed-corners: all core-folded
	tclsh flow/seed_corners.tcl

# Quiescent power of each supply over the 12 mismatch samples at tt, and their correlation
supply-correlation: all
	signoff sim signoff/stebra.toml quiescent --corner tt
	tclsh flow/supply_correlation.tcl

# swbank's typed drive against ls's idrain figures on the current circuit, four corners and both
# bands. The two ls benches run one after the other, each with signoff's -j 2, so that at most two
# cores are busy. The extraction comes from an earlier make core-folded.
swbank-drive: all
	@for cell in $(CORE); do test -s build/folded/$$cell.spice || { echo "swbank-drive: no build/folded/$$cell.spice; run make core-folded"; exit 1; }; done
	signoff sim -j 2 signoff/stebra.toml ls_b0
	signoff sim -j 2 signoff/stebra.toml ls_b1
	tclsh flow/swbank_drive.tcl

clean:
	rm -rf build

# The Verilog-A model, compiled for ngspice
osdi: build/model/stebra_pa.osdi

build/model/stebra_pa.osdi: model/stebra_pa.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Model cards of the sign-off corners, fitted on the drawn core's extraction; make model
# commits them. One ngspice thread a corner, MODEL_JOBS corners at once. The extraction
# comes from an earlier make core-folded, so that a fault's copy rebuilds only the netlists.
# MODEL_CORNERS=tt rebuilds the tt card alone and leaves the other cards as they were built.
MODEL_JOBS ?= 4
MODEL_CORNERS ?= tt ss_hot ss_cold ff_cold

model-cards: all osdi
	rm -f $(MODEL_CORNERS:%=build/model/cards/%.spice)
	tclsh flow/model_cards.tcl build/model/cards -corners "$(MODEL_CORNERS)" -jobs $(MODEL_JOBS)

model: model-cards
	@mkdir -p model/cards
	cp $(MODEL_CORNERS:%=build/model/cards/%.spice) model/cards/

# Compression sweeps and two-tone records on the model with the committed cards
model-sweeps: osdi
	tclsh flow/model_sweeps.tcl
