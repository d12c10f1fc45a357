# ============================================================================
# Makefile    filter at tt, tests, sign-off and sweeps
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/ladder.toml
BENCHES := ac func hd3 noise wake idd pd gm_loop cmfb_loop cmfb_start port
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
SETUP   := build/.setup

.PHONY: all check test signoff corners clean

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

$(SETUP): requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build
