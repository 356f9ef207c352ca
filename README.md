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
| Off time from DOWN to the next wake, for a response independent of the last | 10 | | | ms |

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

The tables below give the figures of the benches on 2026-12-23 and 24, each
from `signoff sim signoff/pufrise.toml BENCH` with the corners and seeds of
its rows, which are the models, cells and seeds of the sign-off run. The
whole `.ci/run` on a clean clone of 2026-12-24 gave the same figure for
every row of the table, the macro at tt and ff_hot included (285.2 and
285.1 ns, 0 read errors, 24.9 pJ at tt) with the sequencer synthesised
after its le latch change, and caught all four planted faults. puf_cell
is drawn, so every bench that holds the array simulates the extracted cell.
The other analog blocks are hand-written transistor subcircuits, the
sequencer is kit standard cells, and mismatch comes from the kit's models
with signoff's fixed seeds. The sequencer was synthesised again after its
le latch was changed for the stock flow (pufrise design failures, Section
7.1), and the macro figures at ss_cold, sf_cold and fs_hot come from that
netlist. Those at tt and ff_hot come from the netlist before the change.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| readout_typical | 0 errors | 0 | tt, seeds 1 and 2 | met |
| readout | 0 errors | 0 | every corner, seeds 1 and 2 | met |
| wake_time | at most 1000 ns | 305.5 ns | ss_cold, worst seed (285.2 ns at tt, 285.1 ns at ff_hot, 305.3 ns at sf_cold and fs_hot) | met |
| energy | at most 30 pJ | 24.9 pJ | tt, worst seed | met |
| sleep_current | at most 200 nA | 175.8 nA | ff_hot (whole sign-off run of 2026-12-24) | met |
| flips | mean at most 5% | 7.8% | ss_cold, mean of 8 seeds (6.5% at tt, 5.9% at ff_hot, 5.7% at sf_cold, 6.1% at fs_hot) | missed |
| flips_stretch | mean at most 2% | 5.7% at best | sf_cold | stretch, printed |
| uniqueness | 42 to 58% | 48.6 and 50.3% | tt, 2 seeds | met |
| weight | 40 to 60% | 47.1 and 47.9% | tt, 2 seeds | met |
| logic_reset | 0 unknown | 0 | directed test in Icarus | met |
| tile_extracted | mean at most 10% | 1.6% | tt, mean of 8 seeds (0 to 6.25%), extracted tile against its schematic | met |
| logic_bench | 0 failures | 0 | sequencer RTL around the real-number model in Icarus | met |
| logic_checks | at least 64 | 1167 | same run | met |
| flow_route | 0 violations | 0 | stock OpenROAD flow on the sequencer | met |
| flow_slack | at least 0 ns | 0.124 ns | hold at the fast corner (setup 4.889 ns at slow), routed with extracted parasitics, 5% derate | met |
| model_wake | within 15% | 0.08% | tt, seeds 1 and 2 (model 285.0 ns, transistors 285.2 ns) | met |
| model_bits | at least 62 of 64 | 63 | tt, worst of 8 seeds (64 in six of them) | met |
| noise_stretch | at most 1% | 1.6 to 4.7% | tt, 8 seeds, estimate from .noise (0.39 to 0.51 mV input-referred) | stretch, printed |

The flips row was met on the schematic of the same cell with estimated
wiring at tt, ss_cold and sf_cold (4.3, 3.2 and 3.7%), and is missed with
the drawn cell (pufrise design failures, Section 5.6).

The project adds rows of its own for the plan's budgets. pg_threshold and
ramp_time come from the header bench in the whole `.ci/run` on a clean clone
of 2026-12-24.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| pg_threshold | at least 90% of vdda | 99.86% | worst of five corners | met |
| ramp_time | at most 300 ns | 40.6 ns | ss_cold | met |
| island_droop | at most 10% | 8.1% | ff_hot, worst seed | met |
| eval_charge | at most 12.5 fC | 46.5 to 164.7 fC | ss_cold to ff_hot, seeds 1 and 2 | missed |
| remanence | at most 1 mV | 82.4 mV | tt (360.9 mV at ss_cold, 0.16 mV at ff_hot) | missed |
| ibias_sleep | at most 50 mV | -0.17 mV | ff_hot (whole sign-off run of 2026-12-24) | met |

Every open item stands in `signoff/pending` with its reason.

The drawn tile has its own configuration, signoff/puf_tile.toml, which ends
SIGNOFF PASS with the results below (`signoff run signoff/puf_tile.toml`,
2026-12-24).

| Check or row | Limit | Result | Where |
|---|---|---|---|
| drc | 0 errors | 0 | puf_cell and puf_tile, kit KLayout deck |
| lvs | match | match | puf_cell and puf_tile |
| tile_resolved | at most 0 cells | 0 | tt, ss_cold and ff_hot, 2 seeds each, extracted tile |

The layout and its verification are described in doc/layout.rst, and the
runs made outside CI (crossings, remanence of the whole array, the full grid
of supply and temperature) in doc/verification.rst.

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
`make crossings-macro`, `make remanence` and `make grid` make the runs that
doc/verification.rst records. They are not run in CI.

`make wake-wave` runs the macro deck at tt with the wake nodes saved and
tables the waveform of seed 1 in build/wake. It runs seeds 1 and 2, because
`signoff sim` takes no single sample, and took 68 CPU minutes on 2026-12-24
with other runs on the machine. `make plots` then draws the datasheet's
plots in doc/ from that table and from the array and chips runs of the
pufrise datasheet, Section 5.1, kept as build/exp/array_tt,
build/exp/array_all and build/exp/chips_tt (`EXP=...` names another
folder). Neither target runs in CI.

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

The benches took the CPU times below on 2026-12-23 and 24, measured on an
8-core machine that other simulations shared, so a run alone is faster.

| Bench | Runs in CI | CPU minutes a run |
|---|---|---|
| macro | 5 corners, 2 seeds | about 20 alone at tt, 31 to 45 with other runs on the machine |
| array | 5 corners, 8 seeds | about 1.5 at tt (five power-ups) |
| chips | tt, 2 seeds | about 6 |
| cell | 5 corners, 2 seeds and a nominal run | about 1 |
| sleep | ff_hot | about 5 |
| header | 5 corners | under 0.1 |
| reset | once | under 0.1 |
| tile | tt, 8 seeds | about 2 for all 8 seeds, and as much again for the planted fault |
| powerup (puf_tile) | 3 corners, 2 seeds | about 1.4 for all six runs |
| model | tt, 8 seeds | about 3.7, and the planted fault cell_bitline reruns all 8 seeds |
| model_timing | tt, 2 seeds | about 7.5 |
| logic | once | under 0.1 |
| flow | once | about 1.3 |

The whole `.ci/run` on a clean clone of 2026-12-24 on 8 cores took 90.2
minutes of wall time and 608.6 core-minutes for `make test`, against the
plan's 180 core-minutes (review finding R2-3, open). The ten macro runs,
eight of them at once, took 35 to 42 minutes of wall time each (2114 to
2545 s of transient analysis), and the CPU time of a run grows when every
core is busy. By the runs alone the
macro takes about 200 core-minutes, the array 60, the model benches with
their planted fault about 75 and the rest about 60. The macro bench keeps
gear at reltol 1e-4. trtol 2 at reltol 1e-3 took about 30% fewer time
points, but stopped at ss_cold once the sequencer was synthesised again,
and every looser setting stopped at some corner (pufrise design failures,
Sections 4.5 and 4.11 to 4.17). The array keeps reltol 1e-4 because reltol
1e-3 changed its bits, and KLU did not shorten it (Section 4.9).

## 9 Documents

- doc/datasheet.rst: the macro's datasheet, with pins, operating conditions, wake sequence, figures at every corner, layout and integration.
- doc/design_review.rst: findings of the plan's review and where each is covered.
- doc/failures.rst: design failures met, with cause and fix.
- doc/layout.rst: the drawn cell and tile, their matching and verification.
- doc/verification.rst: runs recorded outside CI (crossings, remanence of the whole array, the full supply and temperature grid).
