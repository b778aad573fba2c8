# =============================================================================
# Makefile  --  netlists, benches and tests of the spectroscopy channel
# =============================================================================

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := csa csa_return reset_ctrl tp_switch gm_cell cap_bank gain_stage out_follower bias
NETLISTS  := $(CELLS:%=build/cells/%.spice)
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER    ?= tt
BENCH     ?= channel
BLOCKS    := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

export PDK_ROOT

.PHONY: all channel netlists bench blocks trim tcltest signoff pending test clean

all: channel

# -----------------------------------------------------------------------------
# Netlists from the xschem leaf cells
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is empty"; exit 1; }

# -----------------------------------------------------------------------------
# Benches outside sign-off
# -----------------------------------------------------------------------------

# whole channel at typical: the main function from power-up
channel: netlists
	tclsh scripts/sim.tcl benches/channel.sp tt build/run/channel/tt > /dev/null
	tclsh scripts/post.tcl channel build/run/channel/tt

# one bench at one corner: make bench BENCH=peaking CORNER=ss_cold
bench: netlists
	tclsh scripts/sim.tcl benches/$(BENCH).sp $(CORNER) build/run/$(BENCH)/$(CORNER) > /dev/null
	tclsh scripts/post.tcl $(BENCH) build/run/$(BENCH)/$(CORNER)

# block benches at one corner
blocks: netlists
	@for block in $(BLOCKS); do \
	  tclsh scripts/sim.tcl benches/blocks/$$block.sp $(CORNER) build/run/blocks/$$block/$(CORNER) \
	    | grep -E '^[A-Za-z_0-9]+ = ' | sed "s/^/$$block: /" || exit 1; \
	done

# test-pulse pin step at typical, written to benches/trim.inc
trim: netlists
	tclsh scripts/trim.tcl build/trim

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

tcltest:
	tclsh tests/all.tcl

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

# the pending list is printed whatever the verdict
test: tcltest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# -----------------------------------------------------------------------------
# Layout of the drawn amplifier
# -----------------------------------------------------------------------------

.PHONY: layout layout-png

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 on a Tcl error, so the log must report a clean check
layout:
	@mkdir -p build/layout
	@rm -f build/layout/csa.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa.tcl < /dev/null > build/layout/csa.log 2>&1 \
	  && grep -q '^csa: 0 DRC errors' build/layout/csa.log && test -s build/layout/csa.gds \
	  || { grep -E 'DRC errors|^  [0-9]+ x|rror' build/layout/csa.log; exit 1; }

layout-png: layout
	klayout -zz -r layout/csa_png.py

clean:
	rm -rf build
