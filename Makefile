# =============================================================================
# Makefile  --  netlists, benches and tests of the spectroscopy channel
# =============================================================================

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := csa csa_return reset_ctrl tp_switch gm_cell cap_bank cr_trim gain_stage out_follower bias
NETLISTS  := $(CELLS:%=build/cells/%.spice)
CONFIGS   := channel crossings csa
CROSSINGS := ss_cold_low ff_hot_low tt_cold_low ff_hot_high
CORNER    ?= tt
BENCH     ?= channel
BLOCKS    := bias front_end csa_gain csa out_follower shaper_section

# a corner of the crossings is simulated through their configuration
CONFIG    ?= $(if $(filter $(CORNER),$(CROSSINGS)),crossings,channel)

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
# Benches outside sign-off, one at a time through signoff sim
# -----------------------------------------------------------------------------

# whole channel at typical: the main function from power-up
channel: netlists layout
	signoff sim signoff/channel.toml channel --corner tt

# one bench at one corner: make bench BENCH=peaking CORNER=ss_cold_low
bench: netlists layout
	signoff sim signoff/$(CONFIG).toml $(BENCH) --corner $(CORNER)

# block benches at one corner, on the schematic because they probe devices
blocks: netlists
	@for block in $(BLOCKS); do \
	  signoff sim signoff/$(CONFIG).toml $$block --corner $(CORNER) --schematic || exit 1; \
	done

# test-pulse pin step at typical, written to benches/trim.inc
trim: netlists layout
	signoff sim signoff/channel.toml trim --corner tt
	cp build/signoff/channel.sim.trim/spec/trim/tt/trim.inc benches/trim.inc

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

tcltest:
	tclsh tests/all.tcl

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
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

# Magic exits 0 on a Tcl error, so the log must show that the script ran to
# its end. The DRC count is printed here and judged by signoff/csa.toml.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/csa.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa.tcl < /dev/null > build/layout/csa.log 2>&1 \
	  && grep -q '^csa: wrote ' build/layout/csa.log && test -s build/layout/csa.gds \
	  || { grep -E 'rror' build/layout/csa.log; echo "layout: csa.tcl did not finish"; exit 1; }
	@grep -E 'DRC errors|^  [0-9]+ x' build/layout/csa.log

layout-png: layout
	klayout -zz -r layout/csa_png.py

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Records for the datasheet, outside CI
# -----------------------------------------------------------------------------

.PHONY: noise-sweep plots

# ENC against peaking time at tt, a .noise estimate over nine codes
noise-sweep: netlists layout
	signoff sim signoff/channel.toml noise --corner tt --at code=1,2,3,4,6,8,10,12,15 \
	  -j 2 --out build/records/noise
	tclsh scripts/records.tcl enc build/records/noise/spec/values.csv > doc/records/enc_tt.txt

# datasheet plots from the tables in doc/records
plots:
	tclsh scripts/plots.tcl
