# ============================================================================
# Makefile   Build, key and tests of the pufrise macro
# ============================================================================

SHELL    := bash
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SYNTH    := build/synth/pufrise_seq.spice
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := build/layout/puf_cell.gds build/layout/puf_tile.gds
KEY_RUN  := build/signoff/pufrise.sim.macro/spec/macro/tt_sample_1
BENCH    ?=
CORNER   ?= tt
JOBS     ?= 2

# benches named by a sampled row of any configuration
SAMPLED  := $(sort $(shell awk '/^\[/ { if (sampled && bench) print bench; sampled = bench = "" } \
              $$1 == "figure" { split($$3, part, "[\".]"); bench = part[2] } \
              $$1 == "samples" { sampled = 1 } \
              END { if (sampled && bench) print bench }' signoff/*.toml))

.PHONY: all help synth layout pictures key sim sensitivity test pytest logic signoff clean

all: synth layout

help:
	@echo "make synth                     sequencer gate netlist in build/synth"
	@echo "make key                       one wake cycle of the whole macro at tt, prints the key"
	@echo "make sim BENCH=name CORNER=tt  one bench at one corner (--samples 2 where rows are sampled)"
	@echo "make sensitivity CORNER=tt     mismatch weights of puf_cell at enrollment and the four extremes"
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
# Layout of puf_cell and puf_tile
# ----------------------------------------------------------------------------

layout: $(LAYOUT)

$(LAYOUT) &: layout/puf_tile.tcl
	rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/puf_tile.tcl < /dev/null > build/layout.log 2>&1 && test -s build/layout/puf_tile.gds || { tail -20 build/layout.log; exit 1; }
	@tail -1 build/layout.log

pictures: $(LAYOUT)
	klayout -zz -rd gds=build/layout/puf_cell.gds -rd png=doc/puf_cell.png -rd width=900 -r layout/picture.py
	klayout -zz -rd gds=build/layout/puf_tile.gds -rd png=doc/puf_tile.png -rd width=900 -r layout/picture.py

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

# The weights come from altering the schematic's devices by name, so the
# drawn cell is left out.
sensitivity:
	$(SIGNOFF) sim signoff/pufrise.toml sensitivity --corner $(CORNER) --schematic --out build/sensitivity/$(CORNER)
	@cat build/sensitivity/$(CORNER)/spec/sensitivity/$(CORNER)/sensitivity.txt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run_logic.sh

signoff: $(SYNTH) $(LAYOUT)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
