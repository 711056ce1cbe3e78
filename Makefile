# ------------------------------------------------------------------------------
# Makefile    meiro-quad benches, tests and plots
# ------------------------------------------------------------------------------

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
BUILD    := build

.PHONY: all loop vco model pfd-cp quadrature logic flow layout test unit signoff bringup loop-full settle plots clean

# the whole transistor loop at typical, ending in its figures; the benches of
# the loop's configuration simulate the drawn phase generator, so each needs
# the layout
all: loop

loop: layout
	$(SIGNOFF) sim signoff/meiro_quad.toml loop --corner $(CORNER)

vco: layout
	$(SIGNOFF) sim signoff/meiro_quad.toml vco --corner $(CORNER)

model: layout
	$(SIGNOFF) sim signoff/meiro_quad.toml model --corner $(CORNER)

pfd-cp: layout
	$(SIGNOFF) sim signoff/meiro_quad.toml pfd_cp --corner $(CORNER)

quadrature: layout
	$(SIGNOFF) sim signoff/meiro_quad.toml quadrature --corner $(CORNER)

logic:
	$(SIGNOFF) sim signoff/meiro_quad.toml logic --corner tt

# the logic through the stock OpenROAD flow, at its slow and fast corners
flow:
	tclsh flow/flow.tcl $(BUILD)/flow

# ==============================================================================
# Layout
# ==============================================================================
# Magic draws the phase generator from its script in batch. The GDS is
# removed first, because Magic exits with 0 even when the script fails.

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/phase_generator.gds $(BUILD)/layout/phase_generator_devices.spice

# The schematic's estimated wire capacitors stand in for the layout in the
# loop's configuration; LVS compares the drawn devices without them.
$(BUILD)/layout/phase_generator_devices.spice: blocks/phase_generator.spice $(BUILD)/layout/phase_generator.gds
	grep -v '^cw_' blocks/phase_generator.spice > $@

$(BUILD)/layout/phase_generator.gds: layout/phase_generator.tcl
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	PHASE_GENERATOR_OUT=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/phase_generator.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@grep -q "^phase_generator: " $(BUILD)/layout/magic.log && test -s $@ || \
	    { tail -n 20 $(BUILD)/layout/magic.log; echo "layout: Magic did not finish"; exit 1; }

# ==============================================================================
# Tests
# ==============================================================================

test: unit signoff

unit:
	tclsh tests/all.tcl
	python3 -m unittest tests/test_noise_budget.py

# On a machine of more than four cores the configurations run side by side,
# so that one fills the cores that the other's last long runs leave idle; each
# log is printed whole once all end. The drawn block's configuration, whose
# runs are short, takes two cores at a lower priority, and the loop's three
# fewer than the machine has, because its benches start runs of their own
# beside each other. On four cores or fewer they run one after the other, each
# with two jobs: beside the loop's benches the drawn block's runs at nice 10
# got too little of two cores and passed their benches' time-outs, which are
# set for a run that has a core to itself.
SIDE_CONFIG   := signoff/phase_generator.toml
SIDE_CORES    := 2
CORE_COUNT    := $(shell nproc)
SIGNOFF_CORES ?= $(shell n=$(CORE_COUNT); echo $$(( n > 4 ? n - 3 : 2 )))
SIDE_BY_SIDE  := $(shell test $(CORE_COUNT) -gt 4 && echo yes)

signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p $(BUILD)/runs && rm -f $(BUILD)/runs/*.status $(BUILD)/runs/*.log
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    if [ $$config = $(SIDE_CONFIG) ]; then run="$(if $(SIDE_BY_SIDE),nice -n 10 )$(SIGNOFF) run -j $(SIDE_CORES)"; \
	    else run="$(SIGNOFF) run -j $(SIGNOFF_CORES)"; fi; \
	    { $$run $$config > $(BUILD)/runs/$$name.log 2>&1; \
	      echo $$? > $(BUILD)/runs/$$name.status; } & \
	    $(if $(SIDE_BY_SIDE),,wait;) \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== $(SIGNOFF) run $$config"; \
	    cat $(BUILD)/runs/$$name.log; \
	    test "$$(cat $(BUILD)/runs/$$name.status 2>/dev/null)" = 0 || failed=1; \
	done; exit $$failed

# ==============================================================================
# Bring-up and plots
# ==============================================================================
# bringup closes the loop at typical on behavioural blocks, then swaps the
# blocks for their transistors one at a time, in runs of its own folders.
# loop-full runs the whole transistor loop for 140 reference cycles at tt and
# ss side by side, about 50 CPU-minutes a corner, outside sign-off.

bringup:
	tclsh benches/swaps.tcl $(BUILD)/bringup

# settle runs the oscillator's gate fast-settle and release at tt and ss, about
# 4 CPU-minutes a corner, outside sign-off.

settle:
	tclsh benches/bringup.tcl $(BUILD)/settle/tt "" benches/settle.tcl "" tt
	tclsh benches/bringup.tcl $(BUILD)/settle/ss "" benches/settle.tcl "" ss

loop-full:
	mkdir -p $(BUILD)
	tclsh benches/bringup.tcl $(BUILD)/loop_full/tt "" benches/loop_full.tcl 140 tt > $(BUILD)/loop_full_tt.txt 2>&1 & tt=$$!; \
	tclsh benches/bringup.tcl $(BUILD)/loop_full/ss "" benches/loop_full.tcl 140 ss > $(BUILD)/loop_full_ss.txt 2>&1 & ss=$$!; \
	status=0; wait $$tt || status=1; wait $$ss || status=1; \
	tail -n 12 $(BUILD)/loop_full_tt.txt $(BUILD)/loop_full_ss.txt; exit $$status

plots:
	tclsh doc/plots.tcl $(BUILD) doc/img

clean:
	rm -rf $(BUILD)

# ==============================================================================
# Crossings
# ==============================================================================
# crossings runs the block benches at ss with -40 C, at ff with 1.71 V and
# 125 C, and with the resistor and capacitor corners swapped against the
# transistor corners, outside sign-off. BENCHES and CROSSINGS pick a subset
# (BENCHES=none runs nothing). Every run keeps a folder of its own, and
# build/crossings/table.md shows the latest run of each bench at each crossing.

CORES     ?= 2
BENCHES   ?=
CROSSINGS ?=

.PHONY: crossings

crossings:
	tclsh benches/crossings.tcl -out $(BUILD)/crossings -cores $(CORES) \
	    $(if $(BENCHES),-benches "$(BENCHES)") $(if $(CROSSINGS),-crossings "$(CROSSINGS)")

# ==============================================================================
# Trim hot, run cold
# ==============================================================================
# trim-cold trims the tail at ss and 125 C by the calibration's rule, then runs
# the oscillator and both dividers at -40 C on that code and sweeps each
# divider's least input swing, about 40 CPU-minutes, outside sign-off.

.PHONY: trim-cold

trim-cold:
	tclsh benches/bringup.tcl $(BUILD)/trim_cold "" benches/trim_cold.tcl "" ss

# ==============================================================================
# Varactor charge residue
# ==============================================================================
# residue runs two Z varactors under an ideal tank beside a linear control at
# tt and ss over several tolerances and steps, a few CPU-minutes, outside
# sign-off.

.PHONY: residue

residue:
	tclsh benches/bringup.tcl $(BUILD)/residue/tt "" benches/residue.tcl "" tt
	tclsh benches/bringup.tcl $(BUILD)/residue/ss "" benches/residue.tcl "" ss
