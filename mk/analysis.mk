ANALYSIS_DOC := build/doc/spoilt_source.md
ANALYSIS_PLOT := build/doc/spoilt_source_gm.png

.PHONY: analysis analysis-fixture

# the page in doc/ is generated, so it must equal what the script writes from the committed fixtures
analysis:
	@rm -f $(ANALYSIS_DOC) $(ANALYSIS_PLOT)
	@mkdir -p build/doc
	python3 analysis/spoilt_source.py --out build/doc
	@cmp -s $(ANALYSIS_DOC) doc/spoilt_source.md \
		|| { echo "doc/spoilt_source.md differs from $(ANALYSIS_DOC); copy the generated page and plot into doc/" >&2; \
		     diff -u doc/spoilt_source.md $(ANALYSIS_DOC) | head -n 40 >&2 || true; exit 1; }

# reruns ngspice on the kit models and rewrites the fixtures; not part of CI
analysis-fixture: build/netlist/gm_core.spice
	python3 analysis/extract_slopes.py
	python3 analysis/extract_line_case.py
	python3 analysis/extract_inversion.py
