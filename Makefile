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
SEED     ?= 1
CHECK    := build/model_check

# recorded runs, outside CI
EXP           ?= build/exp
WAVE          := build/wake
WAVE_RUN      := $(WAVE)/run/spec/macro/tt_sample_1
WAVE_NODES    := wake xdut.hdr_en xdut.xana.xhdr.hgate xdut.xana.vddi xdut.pg xdut.rst \
                 xdut.xana.rst_cell xdut.xana.rstd xdut.xana.xarr.xc0_0.q xdut.xana.xarr.xc0_0.qb \
                 key key_valid
CROSSINGS     := signoff/crossings/pufrise_crossings.toml
SUPPLY_TEMP   := ss_cold_high,ff_hot_low
PASSIVES      := ss_cold_bcs,ff_hot_wcs
LOGIC_LOW     := ff_hot_vddd_low,ss_cold_vddd_low
LOGIC_HIGH    := ff_hot_vddd_high,ss_cold_vddd_high
MACRO_CORNERS ?= $(LOGIC_LOW),$(LOGIC_HIGH)
PAIRED        := build/paired
PAIRED_CORNERS ?= tt,ss_cold
SENS_CAPS     := build/sensitivity/caps
TIMED         =  TIMEFORMAT="$@ $$bench: %R s wall, %U s user, %S s system"; time
# mean of every figure over the seeds of one run folder
MEANS         =  awk '{ sum[$$1] += $$3; count[$$1]++ } END { for (name in sum) printf "%-26s %10.4g\n", name, sum[name] / count[name] }'

# puf_cell extracted by signoff into folder $(1), with signoff's output in
# $(2) and its log in $(3)
extract_cell = $(SIGNOFF) extract signoff/pufrise.toml puf_cell --to $(1) --out $(2) > $(3) 2>&1 || { cat $(3); exit 1; }
# signoff/pufrise.toml copied to $(2) with netlist $(1) as the schematic of
# puf_cell in place of its layout, checked for the change
cell_config = sed 's|^layout = "build/layout/puf_cell.gds"|schematic = "$(1)"|' signoff/pufrise.toml > $(2); grep -q '$(1)' $(2)

# benches named by a sampled row of any configuration
SAMPLED  := $(sort $(shell awk '/^\[/ { if (sampled && bench) print bench; sampled = bench = "" } \
              $$1 == "figure" { split($$3, part, "[\".]"); bench = part[2] } \
              $$1 == "samples" { sampled = 1 } \
              END { if (sampled && bench) print bench }' signoff/*.toml))

.PHONY: all help synth layout pictures key sim model model-check sensitivity sensitivity-caps crossings crossings-macro remanence grid paired wake-wave plots test pytest logic flow signoff clean

all: synth layout

help:
	@echo "make synth                     sequencer gate netlist in build/synth"
	@echo "make key                       one wake cycle of the whole macro at tt, prints the key"
	@echo "make sim BENCH=name CORNER=tt  one bench at one corner (--samples 2 where rows are sampled)"
	@echo "make model JOBS=3              model against the transistors: bits and wake time at tt, seeds 1 and 2"
	@echo "make model-check SEED=1        model bits against the transistors at tt, one seed, failing below the bits row"
	@echo "make sensitivity CORNER=tt     mismatch weights of puf_cell at enrollment and the four extremes"
	@echo "make sensitivity-caps CORNER=tt  the same with the extracted cell's capacitors on the schematic's devices"
	@echo "make crossings JOBS=3          block benches at the crossing corners, recorded in build/crossings"
	@echo "make crossings-macro JOBS=3    whole macro with vddd 0.24 V below and above vdda (MACRO_CORNERS=...)"
	@echo "make remanence JOBS=3          second wake of the array after each off time, ss_cold, seeds 1 and 2"
	@echo "make grid JOBS=3               flips over the 3 by 3 supply and temperature grid, tt, seeds 1 to 8"
	@echo "make paired JOBS=3             drawn array with and without its extracted capacitors, tt and ss_cold, seeds 1 to 8"
	@echo "make wake-wave                 whole macro at tt with the wake nodes saved, table in build/wake"
	@echo "make plots                     datasheet plots in doc/ from the recorded runs and build/wake"
	@echo "make test                      pytest, the directed sequencer test and every signoff run"
	@echo "make pytest                    Python tests only"
	@echo "make logic                     directed sequencer test and the bench around the model, in Icarus"
	@echo "make flow                      stock OpenROAD flow on the sequencer, in build/flow"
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

$(LAYOUT) &: layout/puf_tile.tcl ip/puf_cell.spice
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

# ----------------------------------------------------------------------------
# Real-number model against the transistors
# ----------------------------------------------------------------------------

model: $(SYNTH) $(LAYOUT)
	mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/smoke.vvp model/pufrise_analog.sv tests/model/tb_model_smoke.sv
	vvp -n build/model/smoke.vvp
	$(SIGNOFF) sim signoff/pufrise.toml model --corner tt --samples 2 -j $(JOBS)
	$(SIGNOFF) sim signoff/pufrise.toml model_timing --corner tt --samples 2 -j $(JOBS)

# One seed outside signoff sim, which runs two seeds or none. The extracted
# cell comes from signoff extract, and the check fails listing the cells whose
# model bit is not the transistor bit.
model-check: $(LAYOUT)
	rm -rf $(CHECK) && mkdir -p $(CHECK)
	$(call extract_cell,$(CHECK)/extracted,$(CHECK)/signoff,$(CHECK)/extract.log)
	$(PYTHON) -m pufrise.model --seed $(SEED) --cell $(CHECK)/extracted/puf_cell.spice --out $(CHECK)

# The weights come from altering the schematic's devices by name, so the
# drawn cell is left out.
sensitivity:
	$(SIGNOFF) sim signoff/pufrise.toml sensitivity --corner $(CORNER) --schematic --out build/sensitivity/$(CORNER)
	@cat build/sensitivity/$(CORNER)/spec/sensitivity/$(CORNER)/sensitivity.txt

# The same bench on the schematic's devices with every capacitor of the
# extracted cell added inside puf_cell. The extracted nets carry the
# schematic's names, so the devices keep their names for the perturbations.
sensitivity-caps: $(LAYOUT)
	rm -rf $(SENS_CAPS) && mkdir -p $(SENS_CAPS)
	$(call extract_cell,$(SENS_CAPS)/extracted,$(SENS_CAPS)/signoff,$(SENS_CAPS)/extract.log)
	test $$(grep -c '^C' $(SENS_CAPS)/extracted/puf_cell.spice) -gt 0
	{ sed '/^\.ends/,$$d' ip/puf_cell.spice; echo '* capacitors of the extracted cell'; grep '^C' $(SENS_CAPS)/extracted/puf_cell.spice; echo '.ends puf_cell'; } > $(SENS_CAPS)/puf_cell.spice
	$(call cell_config,$(SENS_CAPS)/puf_cell.spice,$(SENS_CAPS)/pufrise.toml)
	$(SIGNOFF) sim $(SENS_CAPS)/pufrise.toml sensitivity --corner $(CORNER) --schematic --out $(SENS_CAPS)/$(CORNER)
	@cat $(SENS_CAPS)/$(CORNER)/spec/sensitivity/$(CORNER)/sensitivity.txt

# ----------------------------------------------------------------------------
# Recorded runs
# ----------------------------------------------------------------------------
# None of these runs in CI. Each bench's output is kept beside its runs, and
# the target fails only where a run gave no value, because missed rows at the
# crossings are results to record.

crossings: $(SYNTH) $(LAYOUT)
	@mkdir -p build/crossings
	@status=0; \
	for job in "header $(SUPPLY_TEMP),$(PASSIVES),$(LOGIC_LOW),$(LOGIC_HIGH)" \
	           "cell $(SUPPLY_TEMP),$(PASSIVES) --samples 2" \
	           "sleep $(SUPPLY_TEMP),$(PASSIVES),ff_hot_vddd_low,ff_hot_vddd_high" \
	           "array $(PASSIVES) --samples 2" \
	           "chips $(SUPPLY_TEMP),$(PASSIVES),ff_hot_vddd_low,ff_hot_vddd_high --samples 2"; do \
	  set -- $$job; bench=$$1; corners=$$2; shift 2; \
	  echo "== $$bench at $$corners"; \
	  { $(TIMED) $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corners $$@ -j $(JOBS) --out build/crossings/$$bench; } \
	    > build/crossings/$$bench.txt 2>&1; \
	  grep -E "^row |wall" build/crossings/$$bench.txt; \
	  ! grep -q "not measured" build/crossings/$$bench.txt || status=1; \
	done; \
	exit $$status

# About 20 CPU minutes a run, so it stands apart from the block benches.
crossings-macro: $(SYNTH) $(LAYOUT)
	@mkdir -p build/crossings
	@bench=macro; { $(TIMED) $(SIGNOFF) sim $(CROSSINGS) macro --corner $(MACRO_CORNERS) --samples 2 -j $(JOBS) --out build/crossings/macro; } \
	  > build/crossings/macro.txt 2>&1; \
	grep -E "^row |wall" build/crossings/macro.txt; \
	! grep -q "not measured" build/crossings/macro.txt

remanence: $(LAYOUT)
	@bench=remanence; { $(TIMED) $(SIGNOFF) sim signoff/pufrise.toml remanence --corner ss_cold --samples 2 -j $(JOBS) --out build/remanence; } \
	  > build/remanence.txt 2>&1 || { cat build/remanence.txt; exit 1; }
	@grep wall build/remanence.txt
	@for run in build/remanence/spec/remanence/*/; do echo "== $$run"; cat $$run/post.log; done

grid: $(LAYOUT)
	@bench=array; { $(TIMED) $(SIGNOFF) sim signoff/pufrise.toml array --corner tt --samples 8 --at grid=1 -j $(JOBS) --out build/grid; } \
	  > build/grid.txt 2>&1; \
	grep -E "^row |wall" build/grid.txt; \
	! grep -q "not measured" build/grid.txt
	@echo "== means over the seeds"
	@cat build/grid/spec/array/*/post.log | $(MEANS) | sort

# The drawn array with and without its extracted capacitors. Both variants
# simulate the same extracted cell netlist as the schematic, so every device
# keeps its place in the netlist and draws the same mismatch.
paired: $(LAYOUT)
	rm -rf $(PAIRED) && mkdir -p $(PAIRED)/with $(PAIRED)/without
	$(call extract_cell,$(PAIRED)/with,$(PAIRED)/extract,$(PAIRED)/extract.log)
	grep -v '^C' $(PAIRED)/with/puf_cell.spice > $(PAIRED)/without/puf_cell.spice
	test $$(grep -c '^C' $(PAIRED)/with/puf_cell.spice) -gt 0
	@for variant in with without; do \
	  $(call cell_config,$(PAIRED)/'$$variant'/puf_cell.spice,$(PAIRED)/$$variant.toml) || exit 1; \
	  bench=array; { $(TIMED) $(SIGNOFF) sim $(PAIRED)/$$variant.toml array --corner $(PAIRED_CORNERS) --schematic --samples 8 -j $(JOBS) --out $(PAIRED)/$$variant/run; } \
	    > $(PAIRED)/$$variant.txt 2>&1; \
	  echo "== $$variant"; grep -E "^row |wall" $(PAIRED)/$$variant.txt; \
	  ! grep -q "not measured" $(PAIRED)/$$variant.txt || exit 1; \
	done
	$(PYTHON) -m pufrise.paired $(PAIRED)/with/run $(PAIRED)/without/run

# ----------------------------------------------------------------------------
# Datasheet waveform and plots
# ----------------------------------------------------------------------------
# The wake run is a copy of the macro deck in build/wake with the wake nodes
# saved and written out, under a copy of the configuration that points the
# macro bench at it. signoff sim takes at least two samples, so seed 2 runs
# as well and only seed 1 is tabled.

wake-wave: $(SYNTH) $(LAYOUT)
	rm -rf $(WAVE) && mkdir -p $(WAVE)
	sed -e 's|^\.include \.\./ip/|.include $(CURDIR)/ip/|' \
	    -e 's|^\.include \([a-z_]*\.spice\)|.include $(CURDIR)/bench/\1|' \
	    -e '/^save key key_valid/a save $(WAVE_NODES)' \
	    -e '/^tran 50p/a set wr_singlescale\nset wr_vecnames\nwrdata wake_wave.raw $(foreach node,$(WAVE_NODES),v($(node)))' \
	    bench/macro.sp > $(WAVE)/macro.sp
	test $$(grep -c '^save $(firstword $(WAVE_NODES))\|^wrdata\|^\.include $(CURDIR)/' $(WAVE)/macro.sp) -eq 5
	sed -e 's|"bench/macro.sp"|"$(WAVE)/macro.sp"|' signoff/pufrise.toml > $(WAVE)/pufrise.toml
	grep -q '"$(WAVE)/macro.sp"' $(WAVE)/pufrise.toml
	@bench=macro; { $(TIMED) $(SIGNOFF) sim $(WAVE)/pufrise.toml macro --corner tt --samples 2 -j 2 --out $(WAVE)/run; } \
	  > $(WAVE)/run.txt 2>&1 || { tail -20 $(WAVE)/run.txt; exit 1; }
	@grep -E "^row |wall" $(WAVE)/run.txt
	@! grep -q "not measured" $(WAVE)/run.txt
	@$(PYTHON) -m pufrise.wave $(WAVE_RUN) $(WAVE)/wake_wave.txt > $(WAVE)/events.txt; status=$$?; cat $(WAVE)/events.txt; exit $$status

plots:
	$(PYTHON) doc/plots.py --wave $(WAVE)/wake_wave.txt --array $(EXP)/array_tt/spec $(EXP)/array_all/spec \
	  --chips $(EXP)/chips_tt --out doc

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run_logic.sh
	@mkdir -p build/logic
	bash tests/logic/run_bench.sh > build/logic/bench.txt || { cat build/logic/bench.txt; exit 1; }
	@cat build/logic/bench.txt
	@grep -qx "failures = 0" build/logic/bench.txt

flow:
	bash flow/run_flow.sh

signoff: $(SYNTH) $(LAYOUT)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
