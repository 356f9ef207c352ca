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
| busy | vddd | output | High from the wake request until the island is discharged, and for 8 clocks after rst_n |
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

The table below gives the figures of the whole sign-off run of 2026-12-23
(`signoff run signoff/pufrise.toml` on a clean clone, report in
build/signoff/pufrise/report.json). Those figures are from the schematic:
hand-written transistor subcircuits, the sequencer as kit standard cells, and
the kit's mismatch models with signoff's fixed seeds. puf_cell and puf_tile
have since been drawn, and the configuration now simulates the extracted
cell in every bench. The tile_extracted row and the cell figures marked
extracted were measured with `signoff sim` after that. The other rows have
not been run again on the extracted cell.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| readout_typical | 0 errors | 0 | tt, seeds 1 and 2 | met |
| readout | 0 errors | 0 | five corners, 2 seeds | met |
| wake_time | at most 1000 ns | 300.4 ns | worst of five corners | met |
| energy | at most 30 pJ | 15.0 pJ | tt, worst seed | met |
| sleep_current | at most 200 nA | 175.7 nA | ff_hot | met |
| flips | mean at most 5% | 10.2% | ss_cold, mean of 8 seeds (7.0% at ff_hot, the best corner) | missed |
| uniqueness | 42 to 58% | 49.4 and 51.5% | tt, 2 seeds | met |
| weight | 40 to 60% | 50.4% | tt, 2 seeds | met |
| logic_reset | 0 unknown | 0 | directed test in Icarus | met |
| tile_extracted | mean at most 10% | 1.6% | tt, mean of 8 seeds (0 to 6.25%), extracted tile against its schematic | met |
| model_wake, model_bits, logic_bench, logic_checks, flow_route, flow_slack | | not built | | pending |

The project adds rows of its own for the plan's budgets.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| pg_threshold | at least 90% of vdda | 99.85% | worst of five corners | met |
| ramp_time | at most 300 ns | 37.7 ns | ss_cold | met |
| island_droop | at most 10% | 6.5% | worst corner and seed | met |
| eval_charge | at most 12.5 fC | 41.0 fC | ff_hot, 2 seeds (16.4 fC at ss_cold), from `signoff sim` of the cell bench; 54.2 fC at tt on the extracted cell | missed |
| remanence | at most 1 mV | 0.23 mV | ss_cold on the schematic; 11.6 mV at tt on the extracted cell | missed |
| ibias_sleep | at most 50 mV | -0.17 mV | ff_hot | met |

Every open item stands in `signoff/pending` with its reason, so the run ends
SIGNOFF OPEN.

The drawn tile has its own configuration, signoff/puf_tile.toml, which ends
SIGNOFF PASS with the results below (`signoff run signoff/puf_tile.toml`).

| Check or row | Limit | Result | Where |
|---|---|---|---|
| drc | 0 errors | 0 | puf_cell and puf_tile, kit KLayout deck |
| lvs | match | match | puf_cell and puf_tile |
| tile_resolved | at most 0 cells | 0 | tt, ss_cold and ff_hot, 2 seeds each, extracted tile |

The layout and its verification are described in doc/layout.rst.

## 6 Use

Two commands cover the work:

```
make layout  # draw puf_cell and puf_tile into build/layout with Magic
make key     # synthesise the sequencer, run one wake cycle of the whole macro at tt, print the key, wake time and energy
make test    # pytest, the directed sequencer test, and signoff run on every configuration in signoff/
```

`make key` runs the macro bench at tt with two mismatch seeds and prints the
key of the first. `make pictures` renders doc/puf_cell.png and
doc/puf_tile.png with KLayout. `make help` lists every target, and one bench
runs at one corner with `make sim BENCH=array CORNER=ss_cold`, which takes two
mismatch seeds where a row on the bench is sampled.

## 7 Sign-off

The project needs the `signoff` tool, which judges the benches against the
limits of the specification (`signoff run signoff/pufrise.toml`). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason, and the macro is not
signed off while any does.

Other tools used: ngspice 45 with the kit's OSDI models, Magic with the kit's
device generators, KLayout, Yosys, Icarus Verilog, Python 3 with numpy and
pytest. `.ci/run` installs what it can and runs `make test`.

## 8 Run time

The benches took the times below, each measured with `signoff sim` at the
corner shown while nothing else ran, and the whole sign-off run on 8 cores.

| Bench | Runs in CI | Minutes a run |
|---|---|---|
| macro | 5 corners, 2 seeds | about 14 at tt, scaled by iterations (about 9,700 time points and 50,000 Newton iterations at reltol 1e-3 and trtol 2, against 13,600 and 71,000 at reltol 1e-4, which took 20); 20 to 32 measured while other work loaded the machine |
| sleep | ff_hot | 2.7 |
| array | 5 corners, 8 seeds | 1.5 at tt |
| chips | tt, 2 seeds | 2.9 |
| header | 5 corners | 0.03 |
| cell | 5 corners | 0.1 |
| reset | once | 0.05 |
| tile | tt, 8 seeds | 1.5 CPU minutes for all 8 seeds (two power-ups each), 3.6 for the planted fault with its layout build |
| powerup (puf_tile) | 3 corners, 2 seeds | 0.4 CPU minutes a corner |

One whole `make test` took 41 minutes of wall time and 277 core-minutes,
against the plan's aim of 30 minutes and 240 core-minutes for the main phase.
The macro bench alone took about 190 of those core-minutes against its budget of 70 then,
because the whole macro is about 4000 transistors over 2.1 us at reltol 1e-4.
At reltol 1e-3 with trtol 2 it takes about 30% fewer time points and iterations
(pufrise design failures, Section 4.13), still over the plan's 60 core-minutes for the ten macro runs.
The default trtol of 7 halves the run but stopped at sf_cold (Section 4.12). The planted fault took 3 minutes.

## 9 Documents

- doc/design_review.rst: findings of the plan's review and where each is covered.
- doc/failures.rst: design failures met, with cause and fix.
- doc/layout.rst: the drawn cell and tile, their matching and verification.
