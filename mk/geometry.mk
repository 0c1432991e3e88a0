PYTHON_EXE ?= $(error PYTHON_EXE is not set; it must name a Python that has the klayout module)

.PHONY: check-geometry $(CELLS:%=check-geometry-%)

# every cell is checked, and one without an expected file fails, so that
# removing the file can't remove the check
check-geometry: $(LAYOUTS)
	@status=0; \
	for cell in $(CELLS); do \
		echo "geometry $$cell"; \
		$(PYTHON_EXE) check/geometry.py --gds $(GDS_DIR)/$$cell.gds --expected check/expected/$$cell.toml \
			|| status=1; \
	done; \
	exit $$status

$(CELLS:%=check-geometry-%): check-geometry-%: $(GDS_DIR)/%.gds
	$(PYTHON_EXE) check/geometry.py --gds $< --expected check/expected/$*.toml

.PHONY: floorplan

# device areas and boxes of the built block
floorplan: $(GDS_DIR)/spoilt_gm.gds
	$(PYTHON_EXE) analysis/floorplan.py --gds $<
