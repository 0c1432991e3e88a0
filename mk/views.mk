OSDI := build/spoilt_gm.osdi
EXTRACTED := build/extracted/spoilt_gm.spice
TRACK_DIR := build/model_track
TRACK := $(TRACK_DIR)/summary.csv
SIGNOFF_SPEC := build/signoff/spoilt_gm/spec
DATASHEET_DIR := build/datasheet
DOC_DIR ?= doc

.PHONY: veriloga model-track model-fit datasheet datasheet-check

veriloga: $(OSDI)
model-track: $(TRACK)

# openvaf can leave an old library in place after an error, so the output is
# removed first and checked after it
$(OSDI): veriloga/spoilt_gm.va
	@command -v openvaf > /dev/null || { echo "$@: openvaf is not on PATH" >&2; exit 1; }
	@rm -f $@
	@mkdir -p $(@D) $(LOG_DIR)
	openvaf $< -o $@ > $(LOG_DIR)/spoilt_gm.openvaf.log 2>&1 \
		|| { cat $(LOG_DIR)/spoilt_gm.openvaf.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: openvaf exited 0 but wrote no library" >&2; exit 1; }

$(EXTRACTED): $(LAYOUTS) $(NETLISTS) $(CONFIGS)
	@rm -f $@
	signoff extract signoff/spoilt_gm.toml spoilt_gm
	@test -s $@ || { echo "$@: signoff extract wrote no netlist" >&2; exit 1; }

# 18 runs of ngspice, as many at once as the cpu set allows
$(TRACK): $(OSDI) $(EXTRACTED) veriloga/spoilt_gm.spice check/model_track.py \
		bench/code_register.spice bench/code_check.spice bench/ptat.spice
	python3 check/model_track.py --netlist $(EXTRACTED) --osdi $(OSDI) --out $(TRACK_DIR)

# rewrites the model card from new transistor runs; not part of CI
model-fit: $(EXTRACTED)
	python3 check/model_track.py --netlist $(EXTRACTED) --out $(TRACK_DIR) --transistor-only
	python3 check/model_fit.py --runs $(TRACK_DIR) --card veriloga/spoilt_gm.spice

# both read the spec table of the last signoff run and the model-track runs
# as they are, so neither starts a new signoff run. The check takes the
# commit line from the committed page, because a later commit that leaves
# every figure alone must not make the page differ
datasheet: $(TRACK)
	python3 doc/datasheet.py --spec $(SIGNOFF_SPEC) --track $(TRACK_DIR) --out doc

datasheet-check: $(TRACK)
	@rm -rf $(DATASHEET_DIR)
	python3 doc/datasheet.py --spec $(SIGNOFF_SPEC) --track $(TRACK_DIR) --out $(DATASHEET_DIR) --stamp-from $(DOC_DIR)/spoilt_gm.md
	@status=0; \
	for file in $$(cd $(DATASHEET_DIR) && ls); do \
		cmp -s $(DATASHEET_DIR)/$$file $(DOC_DIR)/$$file \
			|| { echo "$(DOC_DIR)/$$file differs from $(DATASHEET_DIR)/$$file; run make datasheet" >&2; status=1; }; \
	done; \
	test $$status -eq 0 || { diff -u $(DOC_DIR)/spoilt_gm.md $(DATASHEET_DIR)/spoilt_gm.md | head -n 40 >&2 || true; exit 1; }
