# pufrise

pufrise is a power-gated SRAM PUF hard macro for IHP SG13G2 on sg13_lv
devices. It holds a 64-bit key seed in an 8 by 8 array of 16-transistor
two-stage ramp-up cells on a supply island that is off between uses. A wake
request turns the island on, the cells evaluate their mismatch in two positive
feedback stages, and the 64 bits are shifted out one per clock of a 50 MHz
clock before the island is switched off and clamped again. The macro runs from
1.08 to 1.32 V and from -40 to 125 C.

## 1 Blocks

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
| puf_rstgen | vddi | Eight inverters, rst_cell at tap 2 and rstd at tap 8 |
| puf_header | vdda | PMOS header with a current-starved driver from ibias, island decoupling and clamp |
| puf_pgood | vdda | Schmitt trigger with keeper on vddi, pg output |
| puf_colmux | vdda | Column-select drivers and transmission gates into the read bit line |
| puf_latch | vdda | Transparent-high read latch with output buffer |
| pufrise_analog | | Wiring of the analog blocks |
| pufrise_seq | vddd | Sequencer: SLEEP, RAMP, SETTLE, EVAL, READ, DOWN, FAULT |
| pufrise | | Top: pufrise_analog and pufrise_seq |

## 2 Results

RESULTS

## 3 Use

Two commands cover the work:

```
make key     # synthesise the sequencer, run one wake cycle of the whole macro at tt, print the key, wake time and energy
make test    # pytest, the directed sequencer test, and signoff run on every configuration in signoff/
```

`make key` runs the macro bench at tt with two mismatch seeds and prints the
key of the first.

## 4 Sign-off

The project needs the `signoff` tool, which judges the benches against the
limits of the specification (`signoff run signoff/pufrise.toml`). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason, and the macro is not
signed off while any does.

Other tools used: ngspice 45 with the kit's OSDI models, Yosys, Icarus
Verilog, Python 3 with numpy and pytest. `.ci/run` installs what it can and
runs `make test`.

## 5 Run time

RUNTIME

## 6 Documents

- doc/design_review.rst: findings of the plan's review and where each is covered.
- doc/failures.rst: design failures met, with cause and fix.
