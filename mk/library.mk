LIBRARY_RECIPE_DIR ?= cells/library
LIBRARY_SCHEMATIC_DIR ?= xschem/library
LIBRARY_CELLS := pair2_row pair4_row pair4_cross mirror_11248 mirror_123p stack2 stack4 \
	cmim_1124 cmim_1124816 ring_psub_box ring_nwell_box ring_psub_cells ring_nwell_cells

LIBRARY_LAYOUTS := $(LIBRARY_CELLS:%=$(GDS_DIR)/%.gds)
LIBRARY_NETLISTS := $(LIBRARY_CELLS:%=build/netlist/%.spice)
LIBRARY_BENCHES := bench/mirror.spice

.PHONY: library-layouts library-netlists library-timing check-library-geometry $(LIBRARY_CELLS:%=check-geometry-%)

library-layouts: $(LIBRARY_LAYOUTS)
library-netlists: $(LIBRARY_NETLISTS)

$(GDS_DIR)/%.gds: $(LIBRARY_RECIPE_DIR)/%.tcl $(LIBRARY_RECIPE_DIR)/frame.tcl $(GENERATORS)
	@rm -f $@
	@mkdir -p $(@D) $(LOG_DIR)
	SPEVRA_RECIPE=$< SPEVRA_GDS=$@ SPEVRA_LEF=$(LEF_DIR)/library/$*.lef $(MAGIC) gen/run.tcl > $(LOG_DIR)/$*.magic.log 2>&1 \
		|| { grep -h '^spevra' $(LOG_DIR)/$*.magic.log >&2; rm -f $@; exit 1; }
	@test -s $@

build/netlist/%.spice: $(LIBRARY_SCHEMATIC_DIR)/%.sch $(XSCHEM_SOURCES)
	@rm -f $@
	@mkdir -p $(@D) "$$HOME/.xschem"
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ && ! grep -q 'IS MISSING' $@ \
		|| { echo "$@: no .subckt $*, or a symbol is missing" >&2; rm -f $@; exit 1; }

# generation and DRC time against unit count, a report for doc/library.md
# and no gate
library-timing:
	python3 analysis/library_timing.py

# every example cell is checked, as in check-geometry
check-library-geometry: $(LIBRARY_LAYOUTS)
	@status=0; \
	for cell in $(LIBRARY_CELLS); do \
		echo "geometry $$cell"; \
		$(PYTHON_EXE) check/geometry.py --gds $(GDS_DIR)/$$cell.gds --expected check/expected/$$cell.toml \
			|| status=1; \
	done; \
	exit $$status

$(LIBRARY_CELLS:%=check-geometry-%): check-geometry-%: $(GDS_DIR)/%.gds
	$(PYTHON_EXE) check/geometry.py --gds $< --expected check/expected/$*.toml

# the geometry tests read every cell that has an expected file, and the
# mirror bench test the schematic of the mirror example
test: library-layouts library-netlists
