# ============================================================================
# Makefile   Build, key and tests of the pufrise macro
# ============================================================================

SHELL    := bash
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SYNTH    := build/synth/pufrise_seq.spice
KEY_RUN  := build/signoff/pufrise.sim.macro/spec/macro/tt_sample_1

.PHONY: all synth key test pytest logic signoff clean

all: synth

# ----------------------------------------------------------------------------
# Sequencer gate netlist
# ----------------------------------------------------------------------------

synth: $(SYNTH)

$(SYNTH): rtl/pufrise_seq.sv synth/pufrise_seq.ys $(wildcard synth/*.py)
	mkdir -p build/synth
	yosys -q -s synth/pufrise_seq.ys -l build/synth/yosys.log

# ----------------------------------------------------------------------------
# Main job: one wake cycle of the whole macro at typical
# ----------------------------------------------------------------------------

key: $(SYNTH)
	$(SIGNOFF) sim signoff/pufrise.toml macro --corner tt --samples 2 -j 2
	$(PYTHON) -m pufrise.key $(KEY_RUN)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run_logic.sh

signoff: $(SYNTH)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
