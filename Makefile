SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

PDK_ROOT ?= $(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := gm_core gm_replica gm_amp gm_regulator tune_dac spoilt_gm
RECIPE_DIR ?= cells
GDS_DIR ?= build/gds
LEF_DIR ?= build/lef
LOG_DIR := build/log
GENERATORS := $(wildcard gen/*.tcl)
CONFIGS := signoff/spoilt_gm.toml signoff/library.toml signoff/sample_hold.toml

LAYOUTS := $(CELLS:%=$(GDS_DIR)/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := build/bench/dc.spice build/bench/core_dc.spice build/bench/tune.spice build/bench/dac_tune.spice build/bench/line.spice build/bench/startup.spice build/bench/temp.spice build/bench/noise.spice build/bench/cm2f.spice build/bench/cm.spice build/bench/code_step.spice

.PHONY: all layouts netlists benches signoff test clean

all: analysis signoff

layouts: $(LAYOUTS)
netlists: $(NETLISTS)
benches: $(BENCHES)

# the kit is checked before the old layout is removed, so that a wrong
# PDK_ROOT loses nothing already built
$(GDS_DIR)/%.gds: $(RECIPE_DIR)/%.tcl $(GENERATORS)
	@test -f "$(MAGICRC)" || { echo "PDK_ROOT '$(PDK_ROOT)' holds no ihp-sg13g2 (no $(MAGICRC))" >&2; exit 1; }
	@rm -f $@
	@mkdir -p $(@D) $(LOG_DIR)
	SPEVRA_RECIPE=$< SPEVRA_GDS=$@ SPEVRA_LEF=$(LEF_DIR)/$*.lef $(MAGIC) gen/run.tcl > $(LOG_DIR)/$*.magic.log 2>&1 \
		|| { grep -h '^spevra' $(LOG_DIR)/$*.magic.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "$<: magic exited 0 but wrote no $@ (see $(LOG_DIR)/$*.magic.log)" >&2; exit 1; }

include mk/xschem.mk
include mk/code.mk
include mk/analysis.mk
include mk/geometry.mk
include mk/library.mk
include mk/views.mk

signoff: layouts netlists benches library-layouts library-netlists $(LIBRARY_BENCHES)
	@mkdir -p $(LOG_DIR)
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); status=0; \
		signoff run $$config > $(LOG_DIR)/$$name.signoff.log 2>&1 || status=$$?; \
		cat $(LOG_DIR)/$$name.signoff.log; \
		test $$status -eq 0 || exit $$status; \
	done

test: layouts netlists
	tests/run.sh

clean:
	rm -rf build

# a recipe depends on the recipes of the subcells it draws with
# spevra::subcell, and on theirs in turn
recipe_subcells = $(shell sed -n 's/.*spevra::subcell \([A-Za-z0-9_]*\).*/\1/p' $(RECIPE_DIR)/$(1).tcl 2>/dev/null)
recipe_depends = $(foreach sub,$(call recipe_subcells,$(1)),$(RECIPE_DIR)/$(sub).tcl $(call recipe_depends,$(sub)))
$(foreach cell,$(CELLS),$(eval $(GDS_DIR)/$(cell).gds: $(sort $(call recipe_depends,$(cell)))))
