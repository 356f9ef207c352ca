# ============================================================================
# Makefile   Build, key and tests of the pufrise macro
# ============================================================================

SHELL    := bash
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SYNTH    := build/synth/pufrise_seq.spice
KEY_RUN  := build/signoff/pufrise.sim.macro/spec/macro/tt_sample_1
BENCH    ?=
CORNER   ?= tt
JOBS     ?= 2

# benches named by a sampled row of any configuration
SAMPLED  := $(sort $(shell awk '/^\[/ { if (sampled && bench) print bench; sampled = bench = "" } \
              $$1 == "figure" { split($$3, part, "[\".]"); bench = part[2] } \
              $$1 == "samples" { sampled = 1 } \
              END { if (sampled && bench) print bench }' signoff/*.toml))

.PHONY: all help synth key sim test pytest logic signoff clean

all: synth

help:
	@echo "make synth                     sequencer gate netlist in build/synth"
	@echo "make key                       one wake cycle of the whole macro at tt, prints the key"
	@echo "make sim BENCH=name CORNER=tt  one bench at one corner (--samples 2 where rows are sampled)"
	@echo "make test                      pytest, the directed sequencer test and every signoff run"
	@echo "make pytest                    Python tests only"
	@echo "make logic                     directed sequencer test in Icarus"
	@echo "make signoff                   signoff run on every configuration in signoff/"
	@echo "make clean                     remove build/"
	@echo "benches with sampled rows: $(SAMPLED)"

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
# One bench at one corner
# ----------------------------------------------------------------------------

sim: $(SYNTH)
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name CORNER=name"; exit 2; }
	$(SIGNOFF) sim signoff/pufrise.toml $(BENCH) --corner $(CORNER) -j $(JOBS) \
	  $(if $(filter $(BENCH),$(SAMPLED)),--samples 2)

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
