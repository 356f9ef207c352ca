# pufrise

pufrise is a power-gated SRAM PUF hard macro for IHP SG13G2 on sg13_lv
devices. It holds a 64-bit key seed in an 8 by 8 array of 16-transistor
two-stage ramp-up cells on a supply island that is off between uses. A wake
request turns the island on, the cells evaluate their mismatch in two positive
feedback stages, and the 64 bits are shifted out one per clock of a 50 MHz
clock before the island is switched off and clamped again. The macro runs from
1.08 to 1.32 V and from -40 to 125 C.

## 1 Pins

The macro has the ports below. vddi, the island rail, is internal.

| Port | Supply | Direction | Function |
|---|---|---|---|
| vdda | | supply | Analog supply: header, power-good, read-out |
| vddd | | supply | Logic supply of the sequencer |
| vss | | supply | Common ground |
| ibias | vdda | input | Bias current for the header driver, 1 uA from a PMOS source on vdda, sunk only while the island is on |
| clk | vddd | input | 50 MHz clock |
| rst_n | vddd | input | Asynchronous reset of the sequencer, active low |
| wake | vddd | input | Wake request, rising edge, at least 2 clocks wide, seen low after rst_n before an edge counts |
| key | vddd | output | Serial response bit |
| key_valid | vddd | output | High for one clock with each key bit |
| busy | vddd | output | Rises on the third rising clk edge after wake rises and stays high until the island is discharged; high while rst_n is low and for 10 clocks after rst_n is released |
| fault | vddd | output | Set when power-good did not come within 48 clocks, cleared by the next wake |

## 2 Operating conditions

Every figure of this datasheet holds over the conditions below.

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.08 | 1.20 | 1.32 | V |
| vddd against vdda (crossings run only) | -0.24 | 0 | 0.24 | V |
| Junction temperature | -40 | 27 | 125 | C |
| clk frequency | | 50 | | MHz |
| ibias | | 1 | | uA |

## 3 Operation

Each cell passes through four phases. In M1 reset holds the pull-ups P1 and
P2 off and the diode loads on, in M2 reset is released and the loads keep the
cross-coupled pair at a low loop gain while it amplifies its mismatch, in M3
delayed reset cuts the loads and the pair latches, and in M4 the latched
cell drives its bit line when its word line is selected.

The sequencer takes one wake cycle through the states below. Counts are
clocks of clk.

| State | Clocks | Island and cells |
|---|---|---|
| SLEEP | until a wake edge, seen 3 clocks after wake rises | Header off, island clamped, rst high |
| RAMP | until pg, seen low and then high through a 2-flop synchroniser (at most 48, then FAULT) | Header on, island ramps, cells in M1 |
| SETTLE | 4 | Header fully on, cells in M1 |
| EVAL | 2 | rst low, cells in M2 and, after the reset chain's delay, M3 |
| READ | 66 | Bit k of cell (row k/8, column k mod 8) selected at count k, on key with key_valid 2 clocks later |
| DOWN | 8 | Header off, island clamped, rst high |
| FAULT | 8 | As DOWN, fault high |

## 4 Blocks

The macro is built from the blocks below. vdda is always on, vddi is the
island and vddd is the logic supply.

```
             vdda                            vddd
              |                               |
 ibias ---> [puf_header] --vddi--+       [pufrise_seq] <-- clk, rst_n, wake
              ^ hdr_en           |          |   |   |   |
              |                  +--> [puf_pgood] -- pg --> (seq)
              |                  +--> [puf_rstgen] rst_cell, rstd
 hdr_en, rst, row[7:0] (seq) --------> [puf_array 10x10, 8x8 active] -- bl[7:0] -->
 col[7:0] (seq) --------------------------------------> [puf_colmux] -- rbl -->
 le (seq) --------------------------------------------> [puf_latch] -- dout --> (seq)
                                              key, key_valid, busy, fault <-- (seq)
```

Each analog block is one hand-written SPICE subcircuit in `ip/`, and the
sequencer is SystemVerilog in `rtl/`, synthesised by Yosys to the kit's
standard cells.

| Block | Supply | Function |
|---|---|---|
| puf_cell | vddi | 16T cell: reset pull-ups, cross-coupled pair, diode loads cut by delayed reset, equal output inverters, bit-line transmission gate |
| puf_array | vddi | 10 by 10 cells, ring held in reset, word-line drivers on vddi |
| puf_tile | vddi | 6 by 6 slice of puf_array (4 by 4 active cells and ring), drawn with puf_cell in `layout/` |
| puf_rstgen | vddi | Eight inverters, rst_cell at tap 2 and rstd at tap 8 |
| puf_header | vdda | PMOS header with a current-starved driver from ibias, island decoupling and clamp |
| puf_pgood | vdda | Schmitt trigger with keeper on vddi, pg output |
| puf_colmux | vdda | Column-select drivers and transmission gates into the read bit line |
| puf_latch | vdda | Transparent-high read latch with output buffer |
| pufrise_analog | | Wiring of the analog blocks |
| pufrise_seq | vddd | Sequencer: SLEEP, RAMP, SETTLE, EVAL, READ, DOWN, FAULT |
| pufrise | | Top: pufrise_analog and pufrise_seq |

## 5 Results

The tables below give the figures of the whole `.ci/run` on a clean clone of
commit 3d69c43 on 2026-12-24 (run C of the datasheet), which is `signoff run
signoff/pufrise.toml` with the corners and seeds of every row. puf_cell is
drawn, so every bench that holds the array simulates the extracted cell
(extracted). The header, power-good, reset generator, column mux and latch
are hand-written transistor schematics (schematic), the sequencer is kit
standard cells, and mismatch comes from the kit's models with signoff's
fixed seeds. The run ends SIGNOFF OPEN: every failing row stands in
`signoff/pending`, and all four planted faults are caught.

| Row | Limit | Result | Where | Netlist | Status |
|---|---|---|---|---|---|
| readout_typical | 0 errors | 0 | tt, seeds 1 and 2 | extracted cell | met |
| readout | 0 errors | 0 | every corner, seeds 1 and 2 | extracted cell | met |
| wake_time | at most 1000 ns | 305.12 ns | ss_cold, worst seed (285.04 ns at tt, 285.01 ns at ff_hot, 305.09 ns at sf_cold, 305.07 ns at fs_hot) | extracted cell | met |
| energy | at most 30 pJ | 25.31 pJ | tt, worst seed | extracted cell | met |
| sleep_current | at most 200 nA | 183.0 nA | ff_hot | extracted cell | met |
| flips | mean at most 5% | 8.40% | ss_cold, mean of 8 seeds (5.66% at tt, 3.52% at ff_hot, 5.66% at sf_cold, 4.10% at fs_hot) | extracted cell | missed at tt, ss_cold and sf_cold |
| flips_stretch | mean at most 2% | 3.52% at best | ff_hot | extracted cell | stretch, printed |
| uniqueness | 42 to 58% | 49.9 and 50.8% | tt, 2 seeds | extracted cell | met |
| weight | 40 to 60% | 50.0 and 49.8% | tt, 2 seeds | extracted cell | met |
| logic_reset | 0 unknown | 0 | directed test in Icarus | RTL | met |
| tile_extracted | mean at most 10% | 1.56% | tt, mean of 8 seeds (0 to 6.25%) | extracted tile against its schematic | met |
| logic_bench | 0 failures | 0 | sequencer RTL around the real-number model in Icarus | RTL and model | met |
| logic_checks | at least 64 | 1167 | same run | RTL and model | met |
| flow_route | 0 violations | 0 | stock OpenROAD flow on the sequencer | routed sequencer | met |
| flow_slack | at least 0 ns | 0.124 ns | worst of the slow and fast corners, routed with extracted parasitics, 5% derate | routed sequencer | met |
| model_wake | within 15% | 0.015% | tt, worse of seeds 1 and 2 | model against extracted cell | met |
| model_bits | at least 62 of 64 | 63 | tt, worst of 8 seeds (64 in seven of them) | model against extracted cell | met |
| noise_stretch | at most 1% | 0 to 4.7% | tt, 8 seeds, estimate from .noise | model against extracted cell | stretch, printed |

The flips row is met at ff_hot and fs_hot and missed at tt, ss_cold and
sf_cold. The schematic of the same cell flips 3.52% at tt and 7.23% at
ss_cold on the same seeds, but the drawn and the schematic array do not
draw the same mismatch. The drawn array with its extracted capacitors
removed flips 6.84% at tt and 8.59% at ss_cold under the same draws, so the
wiring does not cause the excess (pufrise verification records, Section 6). Three
recorded attempts on the cell left the row open (pufrise design failures,
Sections 3.12 to 3.14).

The project adds rows of its own for the plan's budgets, from the same run.

| Row | Limit | Result | Where | Netlist | Status |
|---|---|---|---|---|---|
| pg_threshold | at least 90% of vdda | 99.83% | worst of five corners (tt) | schematic | met |
| ramp_time | at most 300 ns | 42.7 ns | ss_cold | schematic | met |
| island_droop | at most 10% | 9.28% | ff_hot, worst of 8 seeds | extracted cell | met |
| eval_charge | at most 12.5 fC | 63.3 to 142.5 fC | ss_cold to ff_hot, seeds 1 and 2 | extracted cell | missed |
| remanence | at most 1 mV | 0.54 mV | ss_cold, nominal (0.39 mV at tt, 0.009 at ff_hot, 0.44 at sf_cold, 0.0005 at fs_hot) | extracted cell | met |
| ibias_sleep | at most 50 mV | -0.17 mV | ff_hot | extracted cell | met |

Every open item stands in `signoff/pending` with its reason.

The drawn tile has its own configuration, signoff/puf_tile.toml, which ends
SIGNOFF PASS in the same run.

| Check or row | Limit | Result | Where |
|---|---|---|---|
| drc | 0 errors | 0 | puf_cell and puf_tile, kit KLayout deck |
| lvs | match | match | puf_cell and puf_tile |
| tile_resolved | at most 0 cells | 0 | tt, ss_cold and ff_hot, 2 seeds each, extracted tile |
| puf_cell.area_um2 | | 95.3 um2 | drawn box of the cell; the pitch is 10.38 by 8.48 um (88.0 um2) |

The layout and its verification are described in doc/layout.rst, and the
runs made outside CI (crossings, remanence of the whole array, the full grid
of supply and temperature, and the drawn array with and without its
extracted capacitors) in doc/verification.rst.

## 6 Use

The commands below cover the work:

```
make layout  # draw puf_cell and puf_tile into build/layout with Magic
make key     # synthesise the sequencer, run one wake cycle of the whole macro at tt, print the key, wake time and energy
make test    # pytest, the directed sequencer test, and signoff run on every configuration in signoff/
make model   # model against the transistors at tt, seeds 1 and 2 (bits, noise and wake time)
make flow    # stock OpenROAD flow on the sequencer at the slow and fast corners, in build/flow
```

`make key` runs the macro bench at tt with two mismatch seeds and prints the
key of the first. `make pictures` renders doc/puf_cell.png and
doc/puf_tile.png with KLayout. `make help` lists every target, and one bench
runs at one corner with `make sim BENCH=array CORNER=ss_cold`, which takes two
mismatch seeds where a row on the bench is sampled. `make crossings`,
`make crossings-macro`, `make remanence`, `make grid` and `make paired`
make the runs that doc/verification.rst records, and `make sensitivity`
and `make sensitivity-caps` print the mismatch weights of the cell. They
are not run in CI.

`make wake-wave` runs the macro deck at tt with the wake nodes saved and
tables the waveform of seed 1 in build/wake. It runs seeds 1 and 2 at once,
because `signoff sim` takes no single sample. `make plots` then draws the
datasheet's plots in doc/ from that table and from array and chips runs
kept as build/exp/array_tt, build/exp/array_all and build/exp/chips_tt
(`EXP=...` names another folder). `python3 doc/plots.py` without `--wave`
draws only the flips and distance plots, as the present ones were drawn
from the whole CI run. Neither target runs in CI.

## 7 Sign-off

The project needs the `signoff` tool, which judges the benches against the
limits of the specification (`signoff run signoff/pufrise.toml`). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason, and the macro is not
signed off while any does.

Other tools used: ngspice 45 with the kit's OSDI models, Magic with the kit's
device generators, KLayout, Yosys, Icarus Verilog, OpenROAD with the stock
OpenROAD flow scripts (ORFS) and the kit's platform, Python 3 with numpy and
pytest. `.ci/run` installs what it can and runs `make test`. The datasheet
plots also need matplotlib (`python3 -m pip install matplotlib`), which CI
does not install because `make test` draws no plot.

## 8 Run time

The table gives each bench's core-minutes in the whole `.ci/run` on a clean
clone of commit 3d69c43 on 8 cores (run C of the datasheet), from
`python3 -m pufrise.runtime build/signoff/pufrise/spec`. Each run of a
bench is one single-threaded process, so the time from its command file to
its last written file is the core time it held. With eight runs at once on
eight cores, a run takes longer than alone.

| Bench | Runs in CI | Core-minutes, all runs |
|---|---|---|
| macro | 5 corners, 2 seeds | 297.3 (27 to 31 a run) |
| array | 5 corners, 8 seeds | 79.9 |
| model | tt, 8 seeds | 26.7 |
| model_timing | tt, 2 seeds | 13.9 |
| cell | 5 corners, 2 seeds and a nominal run | 12.5 |
| chips | tt, 2 seeds | 10.0 |
| sleep | ff_hot | 6.6 |
| tile | tt, 8 seeds | 1.7 |
| flow | once | 1.2 |
| header | 5 corners | 0.1 |
| logic | once | under 0.1 |
| reset | once | under 0.1 |
| total of the benches of signoff/pufrise.toml | 94 runs | 449.9 |

The planted faults are run after the benches, at once, and took 7.3
minutes of wall time; signoff/puf_tile.toml, pytest and the logic tests
took about half a minute before them, and the benches 57.3 minutes.

The whole `.ci/run` took 65.1 minutes of wall time and 465.6
core-minutes for `make test`, which `.ci/run` prints, against a limit of
70 minutes of wall time and the plan's 180 core-minutes (review finding
R2-3, open). The ten macro runs set the wall time: eight of them run at
once and the other two after them. The macro bench uses KLU, an ideal
200 ps bench clock on clk and 0.5 ns steps at most, at gear and reltol
1e-4, because every looser setting stopped at some corner (pufrise design
failures, Sections 4.5, 4.11 to 4.18). The array keeps reltol 1e-4 because
reltol 1e-3 changed its bits, and KLU did not shorten it (Section 4.9).

## 9 Documents

- doc/datasheet.rst: the macro's datasheet, with pins, operating conditions, wake sequence, figures at every corner, layout and integration.
- doc/design_review.rst: findings of the plan's review and where each is covered.
- doc/failures.rst: design failures met, with cause and fix.
- doc/layout.rst: the drawn cell and tile, their matching and verification.
- doc/verification.rst: runs recorded outside CI (crossings, remanence of the whole array, the full supply and temperature grid, the drawn array with and without its extracted capacitors).
