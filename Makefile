# ============================================================================
# Makefile    filter at tt, tests, sign-off and sweeps
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/ladder.toml
BENCHES := ac func hd3 noise wake idd pd gm_loop cmfb_loop cmfb_start port
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
SETUP   := build/.setup

CROSSINGS        := crossings/ladder.crossings.toml
CROSSING_BENCHES := gm_cell bias_gen trim_cap sf_buf ctrl gm_loop cmfb_loop port \
                    ac hd3 noise cmfb_start
CROSSING_CORNERS := ff_hot_3v0 ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs \
                    $(foreach corner,$(CORNERS),$(corner)_cm1v5 $(corner)_cm1v8)

.PHONY: all check test signoff corners crossings clean

# ----------------------------------------------------------------------------
# Main job: every bench at tt, then the results table
# ----------------------------------------------------------------------------
all: $(SETUP)
	signoff sim $(CONFIG) $(BENCHES) --corner tt
	@cat build/signoff/ladder.sim.*/spec/table.md 2>/dev/null || true

# ----------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ----------------------------------------------------------------------------
check: test signoff

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Longer sweeps, outside CI
# ----------------------------------------------------------------------------
corners: $(SETUP)
	signoff sim $(CONFIG) $(BENCHES) --corner $(shell echo $(CORNERS) | tr ' ' ',')

# Takes hours: each block's shortest bench and the filter's ac, hd3, noise and
# start-up benches at every crossing of the ranges.
crossings: $(SETUP)
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j 2 --out build/crossings \
	    --corner $(shell echo $(CROSSING_CORNERS) | tr ' ' ',')

$(SETUP): requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build
