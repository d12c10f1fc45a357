# ============================================================================
# Makefile    filter at tt, tests, sign-off and sweeps
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/ladder.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac func hd3 noise wake idd pd gm_loop cmfb_loop cmfb_start port
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
SETUP   := build/.setup

CROSSINGS        := crossings/ladder.crossings.toml
JOBS             ?= 2
CROSSING_BENCHES := gm_cell bias_gen trim_cap sf_buf ctrl gm_loop cmfb_loop port \
                    ac hd3 noise cmfb_start
CROSSING_CORNERS := ff_hot_3v0 ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs \
                    $(foreach corner,$(CORNERS),$(corner)_cm1v5 $(corner)_cm1v8)

.PHONY: all check test signoff corners crossings noise-split model-runs layout layout-rules plot clean

# ----------------------------------------------------------------------------
# Main job: every bench at tt, then the results table
# ----------------------------------------------------------------------------
all: $(SETUP)
	signoff sim $(CONFIG) $(BENCHES) --corner tt
	@cat build/signoff/ladder.sim.*/spec/table.md 2>/dev/null || true

# ----------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ----------------------------------------------------------------------------
check: test layout layout-rules signoff

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# Every configuration runs, even after one has failed, and any failure fails.
signoff: $(SETUP)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Longer sweeps, outside CI
# ----------------------------------------------------------------------------
corners: $(SETUP)
	signoff sim $(CONFIG) $(BENCHES) --corner $(shell echo $(CORNERS) | tr ' ' ',')

# Takes hours: each block's shortest bench and the filter's ac, hd3, noise and
# start-up benches at every crossing of the ranges.
crossings: $(SETUP) layout
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j $(JOBS) --out build/crossings \
	    --corner $(shell echo $(CROSSING_CORNERS) | tr ' ' ',')

# Integrated noise of every device at one corner, referred to the input and
# grouped by block. signoff empties its out folder first, so every corner
# runs in a folder of its own and the tables of earlier corners are kept.
CORNER ?= ss_hot
SPLIT  := build/noise_split

noise-split: $(SETUP) layout
	signoff sim $(CROSSINGS) noise_split --corner $(CORNER) --out $(SPLIT)/$(CORNER)
	$(PYTHON) -m bilateral_ladder.noisesplit $(SPLIT)/$(CORNER)/spec/noise_split/$(CORNER) \
	    --corner $(CORNER) --out $(SPLIT)/split_$(CORNER).txt

# The model bench at every corner. Each run folder keeps the model's
# parameters (model_trimmed.json, model_full.json) and both responses of the
# transistors, for the mismatch, spectra and plot targets.
MODEL_RUNS := build/model

model-runs: $(SETUP) layout
	signoff sim $(CONFIG) model -j $(JOBS) --out $(MODEL_RUNS) \
	    --corner $(shell echo $(CORNERS) | tr ' ' ',')

# ----------------------------------------------------------------------------
# Drawn floating inductor
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT  := build/layout
LVS     := build/lvs
LVS_VIEWS := $(addprefix $(LVS)/,fl_ind.spice gm_cell.spice cmfb_amp.spice trim_cap.spice)

# Magic reuses a .mag that it finds, so every build starts from an empty folder.
layout: $(SETUP) $(LVS_VIEWS)
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/fl_ind.tcl > magic.log 2>&1
	@! grep -i "error parsing" $(LAYOUT)/magic.log
	@test -s $(LAYOUT)/fl_ind.gds || { echo "Magic wrote no fl_ind.gds"; exit 1; }
	$(PYTHON) layout/finish_gds.py $(LAYOUT)/fl_ind.gds

# LVS views: the schematics without their estimated wire loads (elements
# named cw...), which LVS refuses as ideal. A continuation line goes with its
# element; comments and every other line are kept as they are.
$(LVS)/%.spice: circuits/%.spice
	@mkdir -p $(LVS)
	awk '/^[ \t]*[cC][wW]/ {drop = 1; next} \
	     /^[ \t]*\+/ {if (drop) next; print; next} \
	     /^[ \t]*\*/ || /^[ \t]*$$/ {print; next} \
	     {drop = 0; print}' $< > $@

layout-rules: $(SETUP)
	$(PYTHON) -m bilateral_ladder.layout_rules $(LAYOUT)/fl_ind.gds

plot: $(SETUP)
	$(PYTHON) layout/plot.py $(LAYOUT)/fl_ind.gds doc/fl_ind_layout.png

$(SETUP): requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build
