# ------------------------------------------------------------------------------
# Makefile    meiro-quad benches, tests and plots
# ------------------------------------------------------------------------------

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
BUILD    := build

.PHONY: all loop vco test unit signoff bringup plots clean

# the whole transistor loop at typical, ending in its figures
all: loop

loop:
	$(SIGNOFF) sim signoff/meiro_quad.toml loop --corner $(CORNER)

vco:
	$(SIGNOFF) sim signoff/meiro_quad.toml vco --corner $(CORNER)

# ==============================================================================
# Tests
# ==============================================================================

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# ==============================================================================
# Bring-up and plots
# ==============================================================================
# bringup closes the loop at typical on behavioural blocks, then swaps the
# blocks for their transistors one at a time, in runs of its own folders.

bringup:
	tclsh benches/swaps.tcl $(BUILD)/bringup

plots:
	tclsh doc/plots.tcl $(BUILD) doc/img

clean:
	rm -rf $(BUILD)
