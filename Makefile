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

.PHONY: all check test signoff corners crossings noise-split model-runs hd3-levels two-tone spectra mismatch q-codes q-mismatch ripple-mismatch plots bench-times layout layout-rules plot clean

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
# They run side by side, each into a log of its own that is printed after
# all have ended: the drawn inductor's runs wait mostly on one long port
# run at ss_cold, and the filter's runs fill the cores meanwhile. The two
# share the cores rather than take all of them each, so that no more runs
# than cores compete (eight runs of ac at once took about 10% more CPU time
# each than one alone).
CORES      := $(shell nproc)
SIDE_JOBS  := $(shell echo $$(( $(CORES) / 4 > 0 ? $(CORES) / 4 : 1 )))
MAIN_JOBS  := $(shell echo $$(( $(CORES) - $(SIDE_JOBS) > 0 ? $(CORES) - $(SIDE_JOBS) : 1 )))

signoff: $(SETUP)
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    jobs=$(MAIN_JOBS); case $$config in */fl_ind.toml) jobs=$(SIDE_JOBS);; esac; \
	    signoff run $$config -j $$jobs > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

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

# Two-tone spectra of the model and of the transistors at every corner, and
# the hd3 bench at 300, 600 and 1200 mVpp beside the model's HD3 at the same
# levels. A third-order product rises 12 dB against its tone for each
# doubling, so the rise tells the circuit's figures from the simulator's
# floor near -100 dBc. The levels are the benches' tone_peak, the peak of
# one side (of one tone, in the two_tone bench).
SPECTRA     := build/spectra
HD3_LEVELS  := build/hd3_levels
TONE_PEAKS  := 0.075,0.15,0.3
LEVEL_JOBS  ?= 3

# The hd3 rows hold at 300 mVpp only, so signoff fails the sweep whenever a
# larger tone misses them. Its status is therefore not used, and the spectra
# step fails instead when any of the fifteen figures is missing.
hd3-levels: $(SETUP) layout
	signoff sim $(CONFIG) hd3 -j $(LEVEL_JOBS) --samples 0 --out $(HD3_LEVELS) \
	    --corner $(shell echo $(CORNERS) | tr ' ' ',') --at tone_peak=$(TONE_PEAKS) \
	    || test -s $(HD3_LEVELS)/spec/values.csv

# The two_tone bench, transistors with the extracted inductor, at 300 and
# 600 mVpp of both tones together; no row reads it, so its status stands.
TWO_TONE       := build/two_tone
TWO_TONE_PEAKS := 0.0375,0.075

two-tone: $(SETUP) layout
	signoff sim $(CONFIG) two_tone -j $(LEVEL_JOBS) --samples 0 --out $(TWO_TONE) \
	    --corner $(shell echo $(CORNERS) | tr ' ' ',') --at tone_peak=$(TWO_TONE_PEAKS)

spectra: model-runs hd3-levels two-tone
	$(PYTHON) -m bilateral_ladder.spectra $(MODEL_RUNS)/spec/model $(SPECTRA) \
	    --levels $(HD3_LEVELS)/spec/values.csv --two-tone $(TWO_TONE)

# ----------------------------------------------------------------------------
# Model under mismatch at tt
# ----------------------------------------------------------------------------
# The block benches run once without mismatch and once per mismatch sample,
# and the model draws its dies from their spreads around the model bench's
# parameters at tt. The ac bench's own samples (extracted) are run beside
# them for comparison. The sample runs take about 25 minutes on three cores.
MISMATCH         := build/mismatch
MISMATCH_SAMPLES ?= 40
MISMATCH_JOBS    ?= 3
MODEL_BLOCKS     := gm_cell trim_cap sf_buf ladder_loads

mismatch: model-runs
	signoff sim $(CONFIG) $(MODEL_BLOCKS) --corner tt -j $(MISMATCH_JOBS) --out $(MISMATCH)/nominal
	signoff sim $(CONFIG) $(MODEL_BLOCKS) --corner tt -j $(MISMATCH_JOBS) --out $(MISMATCH)/blocks \
	    --samples $(MISMATCH_SAMPLES)
	signoff sim $(CONFIG) ac --corner tt -j $(MISMATCH_JOBS) --out $(MISMATCH)/ac
	$(PYTHON) -m bilateral_ladder.mismatch --blocks $(MISMATCH)/blocks --nominal $(MISMATCH)/nominal \
	    --ac $(MISMATCH)/ac --parameters $(MODEL_RUNS)/spec/model/tt/model_trimmed.json --out $(MISMATCH)

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# The PNG files in doc/ come from the model runs, the two_tone runs and
# noise and wake runs of their own, written by bilateral_ladder/plots.py.
# The noise runs (two corners) and the wake run go side by side, three
# ngspice runs in all.
# The layout picture is remade by the plot target after the runs, because
# model-runs rebuilds the layout first.
PLOT_RUNS := build/plots

plots: model-runs two-tone
	signoff sim $(CONFIG) noise --corner tt,ss_hot --samples 0 -j 2 --out $(PLOT_RUNS)/noise & noise=$$!; \
	    signoff sim $(CONFIG) wake --corner tt --samples 0 -j 1 --out $(PLOT_RUNS)/wake; wake=$$?; \
	    wait $$noise && test $$wake -eq 0
	$(PYTHON) -m bilateral_ladder.plots --model $(MODEL_RUNS)/spec/model --noise $(PLOT_RUNS)/noise/spec/noise \
	    --wake $(PLOT_RUNS)/wake/spec/wake/tt --two-tone $(TWO_TONE)/spec/two_tone/tt_tone_peak_0.0375 --out doc
	$(MAKE) --no-print-directory plot

# ----------------------------------------------------------------------------
# Bench cost
# ----------------------------------------------------------------------------
# One run of each bench at tt, one after another, with the CPU time that
# bash's time gives for it (ngspice and the bench's own Python), for the
# datasheet's table of bench times. Run it on an otherwise idle machine,
# and compare only runs made close together, because the machine's speed
# drifts by up to 40% within an hour.
BENCH_TIMES  := build/bench_times
TIMED_BENCHES := $(addprefix ladder:,$(BENCHES) model gm_cell bias_gen trim_cap sf_buf ctrl ladder_loads) fl_ind:port

# The extracted inductor's Q at codes 0, 3 and 7 at every corner, and over
# ten mismatch samples at tt, each sample with its own bias_gen. CI runs the
# same port bench at the five corners alone.
Q_RUNS    := build/q
Q_SAMPLES ?= 10
Q_JOBS    ?= 3

q-codes: $(SETUP) layout
	signoff sim signoff/fl_ind.toml port -j $(Q_JOBS) --out $(Q_RUNS)/corners \
	    --corner $(shell echo $(CORNERS) | tr ' ' ',')

# signoff fails the sweep if any sample misses a row, and the sweep is
# recorded all the same; the target fails only when a figure is missing.
q-mismatch: $(SETUP) layout
	signoff sim crossings/fl_ind.samples.toml port --corner tt -j $(Q_JOBS) --out $(Q_RUNS)/mismatch \
	    --samples $(Q_SAMPLES) || test -s $(Q_RUNS)/mismatch/spec/values.csv
	@grep -c "inv_q_code3_mismatch,tt sample" $(Q_RUNS)/mismatch/spec/values.csv | \
	    awk -v want=$(Q_SAMPLES) '{ if ($$1 != want) { print "q-mismatch: " $$1 " of " want " samples"; exit 1 } }'

# Ripple and the other response rows over forty mismatch samples at ss_cold,
# where the ripple was widest, on the extracted inductor.
RIPPLE_RUNS    := build/ripple_mismatch
RIPPLE_SAMPLES ?= 40
RIPPLE_JOBS    ?= 6

ripple-mismatch: $(SETUP) layout
	signoff sim $(CONFIG) ac --corner ss_cold -j $(RIPPLE_JOBS) --out $(RIPPLE_RUNS) \
	    --samples $(RIPPLE_SAMPLES) || test -s $(RIPPLE_RUNS)/spec/values.csv
	@grep -c "^ripple_mismatch,ss_cold sample" $(RIPPLE_RUNS)/spec/values.csv | \
	    awk -v want=$(RIPPLE_SAMPLES) '{ if ($$1 != want) { print "ripple-mismatch: " $$1 " of " want " samples"; exit 1 } }'

bench-times: SHELL := /bin/bash
bench-times: $(SETUP) layout
	@mkdir -p $(BENCH_TIMES); echo "config bench wall_s user_s" > $(BENCH_TIMES)/times.txt; \
	for entry in $(TIMED_BENCHES); do \
	    config=$${entry%%:*}; bench=$${entry##*:}; TIMEFORMAT="$$config $$bench %R %U"; \
	    { time signoff sim signoff/$$config.toml $$bench --corner tt --samples 0 \
	        --out $(BENCH_TIMES)/$$config.$$bench > $(BENCH_TIMES)/$$config.$$bench.log 2>&1; } \
	        2>> $(BENCH_TIMES)/times.txt || { echo "$$config $$bench failed"; exit 1; }; \
	done; cat $(BENCH_TIMES)/times.txt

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
