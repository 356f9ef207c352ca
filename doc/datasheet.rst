=============================
pufrise datasheet
=============================

1 Design
========

pufrise is a power-gated SRAM PUF hard macro for IHP SG13G2 on sg13_lv
devices. It returns a 64-bit key seed from an 8 by 8 array of 16-transistor
cells that sits on a supply island. The island is switched off and
clamped to ground between uses. A wake request ramps the island through a
PMOS header, the cells resolve their mismatch in two positive-feedback
stages, and the sequencer shifts the 64 bits out one per clock before it
switches the island off again. No figure uses trim, and the macro holds no
non-volatile storage and no error correction.

The cell is the two-stage ramp-up cell of "A Design of 2-Stage Voltage
Ramp-Up SRAM Physical Unclonable Function" (Section II.2). A cross-coupled
pair (P3, P4, N1, N4) is fed from the island through reset-controlled
pull-ups (P1, P2). Diode-connected loads (N2, N5) hang on both storage
nodes through a pull-down pair (N3, N6) that delayed reset (rstd) gates.
Each cell passes through four modes:

- M1, reset high: P1 and P2 are off and the loads hold both storage nodes low.
- M2, reset low and rstd still high: the loads keep the loop gain below
  one, so the pair has a single stable state. It amplifies its mismatch
  without latching and loses what the previous wake left on its storage
  nodes.
- M3, rstd low: the loads are cut and the pair latches from the amplified
  difference.
- M4, latched: the cell drives its bit line while its word line is selected.

Both storage nodes drive an inverter of equal size, so q and qb carry equal
loads, and the inverter on qb reaches the column bit line through a
transmission gate on the row word line. The bit read out is 1 where
v(q) > v(qb).

The device sizes of puf_cell are listed below. All are sg13_lv devices, and
each width is the total over the fingers.

==========  ==========  ======  ======  =======  ==================================
Device      Type        W (um)  L (um)  Fingers  Role
==========  ==========  ======  ======  =======  ==================================
P1, P2      pmos        0.3     1.2     1        Reset pull-ups, set the M2 current
P3, P4      pmos        2.4     0.5     1        Cross-coupled pull-ups
N1, N4      nmos        0.15    0.3     1        Cross-coupled pull-downs
N2, N5      nmos        2.4     1.2     4        Diode loads
N3, N6      nmos        1.0     0.3     1        Load switches on rstd
PA, NA      pmos, nmos  0.15    0.13    1        Output inverter on q
PB, NB      pmos, nmos  0.15    0.13    1        Output inverter on qb
NT, PT      nmos, pmos  0.15    0.13    1        Bit-line transmission gate
==========  ==========  ======  ======  =======  ==================================

The macro is built from the blocks below. vdda is always on, vddi is the
island and vddd supplies the logic.

=================  ======  ===========================================================
Block              Supply  Function
=================  ======  ===========================================================
puf_array          vddi    10 by 10 cells, 8 by 8 active, a dummy ring held in reset, word-line drivers
puf_header         vdda    PMOS header (44/0.3 um), MOS decoupling (300/2 um), island clamp, current-starved gate driver from ibias
puf_pgood          vdda    Schmitt trigger with keeper on vddi, power-good (pg)
puf_rstgen         vddi    Eight inverters, rst for the cells at tap 2 and rstd at tap 8
puf_colmux         vdda    Column-select drivers and transmission gates into the read bit line
puf_latch          vdda    Transparent-high read latch with output buffer
pufrise_seq        vddd    Sequencer in kit standard cells
=================  ======  ===========================================================

Every logic signal that enters an analog domain is rebuffered by an inverter
pair on the receiving rail (header enable on vdda, reset and word lines on
vddi, column selects and latch enable on vdda).

2 Pins
======

The macro has the pins below. The island rail vddi is internal.

=========  ======  =========  ============================================================
Pin        Domain  Direction  Function
=========  ======  =========  ============================================================
vdda               supply     Analog supply of header, power-good, read-out and bias
vddd               supply     Logic supply of the sequencer
vss                supply     Common ground
ibias      vdda    input      Bias current of the header driver, sunk only while the island is on
clk        vddd    input      Clock
rst_n      vddd    input      Asynchronous sequencer reset, active low
wake       vddd    input      Wake request, rising edge
key        vddd    output     Serial key bit
key_valid  vddd    output     High for one clock with each key bit
busy       vddd    output     Rises on the third rising clk edge after wake rises and stays high until the island is discharged; high while rst_n is low and for 10 clocks after rst_n is released
fault      vddd    output     Set when pg has not risen 48 clocks after the header enable, cleared by the next wake
=========  ======  =========  ============================================================

3 Operating conditions
======================

Every figure of Section 5 is given within the conditions below.

===========================================  =======  =======  =======  ====
Parameter                                    Minimum  Typical  Maximum  Unit
===========================================  =======  =======  =======  ====
vdda, vddd                                   1.08     1.20     1.32     V
vddd against vdda                            -0.24    0        0.24     V
Junction temperature                         -40      27       125      C
clk frequency                                         50                MHz
ibias, from a PMOS source on vdda                     1                 uA
wake width                                   2                          clocks
===========================================  =======  =======  =======  ====

The sign-off corners hold vdda and vddd equal. vddd 0.24 V above and below
vdda was run at the crossings of pufrise verification records, Section 2,
where every block kept working. A wake edge counts only after wake has been
seen low since rst_n was released, and a wake edge while busy is high is
ignored. A wake may follow the end of DOWN at once (Section 9.3).

4 Wake sequence
===============

4.1 States
----------

The sequencer takes one wake cycle through the states below. Counts are
clocks of clk.

======  =================================================  ===========================================
State   Length                                             Island and cells
======  =================================================  ===========================================
SLEEP   until a wake edge, seen through a 2-flop           Header off, island clamped, rst high
        synchroniser
RAMP    until pg has been seen low and then high through   Header on, island ramps, cells in M1
        a 2-flop synchroniser, at most 48 (then FAULT)
SETTLE  4                                                  Header gate at ground, cells in M1
EVAL    2                                                  rst low, cells in M2 and, after the reset
                                                           chain, in M3
READ    66                                                 Bit k selected at count k, on key with
                                                           key_valid 2 clocks later
DOWN    8                                                  Header off, island clamped, rst high
FAULT   8                                                  As DOWN, with fault high
======  =================================================  ===========================================

Bit k of the key is the cell in row k/8 and column k mod 8. The row and
column selects of bit k change together on a rising edge of clk. The read
latch is open during the high phase of clk and closes on the falling edge,
10 ns after the selects move, and the sequencer samples it on the next
rising edge. rst stays low until bit 63 is out.

4.2 Timing diagram
------------------

The plots show one wake at tt with seed 1, from the wake request to the
sixth key bit and, below, the evaluation of cell (0, 0) (run B,
``make wake-wave`` and ``make plots``, 2026-12-24, whole macro with the
extracted cell). Run B was made on the previous cell, with 2.4 um reset
pull-ups, 0.3 um loads and the 40 um header, and was not made again on the
present cell; the sequence and its clocked edges are the same, and the
present cell's M2 is longer (4.6 ns at tt on the cell bench). "rst (cells)" is reset rebuffered on the island by the
reset generator.

.. image:: wake.png

.. image:: wake_eval.png

The edges of the same run are given below, at half of each signal's rail.
The end of the cycle is the bench's own measure of the second fall of busy.

==========================================  =============  ==============
Event                                       Signal         After the wake
                                                           request (ns)
==========================================  =============  ==============
Header enabled, RAMP                        hdr_en rises   45.3
Island at 90% of vdda                       vddi           74.3
Power-good                                  pg rises       82.3
Reset released at the cells, M2             rst (cells)    205.8
Loads cut, M3                               rstd falls     209.7
First valid key bit                         key_valid      285.2
Header off, DOWN                            hdr_en falls   1565.3
Island below 10% of vdda                    vddi           1588.9
Cycle ends                                  busy falls     1725.7
==========================================  =============  ==============

In run B M2 lasts 3.9 ns, the delay of six stages of the reset generator,
and the island dips to 1.13 V (5.8% of vdda) when the 64 cells start to
evaluate, recovering within about 20 ns. With the present cell the reset
generator's capacitors are 1.8 um long, and the array bench of run C gives
a worst droop over its five power-ups of 7.3 to 7.5% at tt.

5 Electrical characteristics
============================

5.1 Runs
--------

Every figure of this section comes from one of the runs below. Each is
``signoff run``, ``signoff sim`` or a make target over them, with the models,
cells and mismatch seeds of the sign-off configuration, seed n for sample n.
puf_cell is drawn, so every bench that holds the array simulates the
extracted cell (Magic extraction of build/layout/puf_cell.gds). The header,
power-good, reset generator, column mux and latch are their transistor
schematics with estimated wire loads, and the sequencer is its gate netlist
in kit standard cells. No figure of this section comes from the model.

====  ===========  ===========================================================  ==============================
Run   Date         Command                                                      Netlist
====  ===========  ===========================================================  ==============================
B     2026-12-24   ``make wake-wave`` (macro deck with saved wake nodes, tt,    extracted previous cell
                   seeds 1 and 2), made on the previous cell
C     2026-12-24   ``.ci/run`` on a clean clone of commit 3d69c43: ``signoff    extracted cell, extracted tile
                   run signoff/puf_tile.toml`` and ``signoff run
                   signoff/pufrise.toml``
G     2026-12-24   ``make grid`` (array bench with grid = 1, tt, seeds 1 to 8)  extracted cell
R     2026-12-24   ``make remanence`` (ss_cold, seeds 1 and 2)                  extracted cell
====  ===========  ===========================================================  ==============================

5.2 Corners
-----------

The sign-off corners are listed below, with vddd equal to vdda at each.

=========  =======  ========  ======  ==================
Corner     Process  vdd (V)   T (C)   res, cap, hbt
=========  =======  ========  ======  ==================
tt         tt       1.20      27      typical
ss_cold    ss       1.08      -40     worst case
ff_hot     ff       1.32      125     best case
sf_cold    sf       1.08      -40     typical
fs_hot     fs       1.08      125     typical
=========  =======  ========  ======  ==================

5.3 Summary
-----------

The table gives the figures of the specification and of the project's own
rows at every corner where they were run, with the limit and the run. A dash
marks a corner at which the figure is not judged and was not run.

==========================  =================  ==========  ==========  ==========  ==========  ==========  =====
Figure                      Limit              tt          ss_cold     ff_hot      sf_cold     fs_hot      Run
==========================  =================  ==========  ==========  ==========  ==========  ==========  =====
Wake to first bit (ns)      at most 1000       285.04      305.12      285.01      305.09      305.07      C
Read errors of 64           0                  0           0           0           0           0           C
Flips, mean of 8 seeds (%)  at most 5          5.66        8.40        3.52        5.66        4.10        C
Uniqueness (%)              42 to 58           49.9, 50.8  \-          \-          \-          \-          C
Weight (%)                  40 to 60           50.0, 49.8  \-          \-          \-          \-          C
Sleep current (nA)          at most 200        \-          \-          183.0       \-          \-          C
Energy of one cycle (pJ)    at most 30         25.31       \-          \-          \-          \-          C
Island droop (%)            at most 10         7.51        5.85        9.28        7.25        7.65        C
Evaluation charge (fC)      at most 12.5       91.1        65.6        142.5       73.2        89.3        C
Remanence (mV)              at most 1          0.39        0.54        0.009       0.44        0.0005      C
==========================  =================  ==========  ==========  ==========  ==========  ==========  =====

Uniqueness and weight are given for seeds 1 and 2. Wake time, energy,
droop and evaluation charge are the worst seed, and the remanence is from
the nominal models. The flips row is missed at tt, ss_cold and sf_cold and
the evaluation charge at every corner; both stand in signoff/pending
(Section 5.8).

5.4 Wake time, read-out and energy
----------------------------------

The macro bench runs one whole cycle of the macro on transistors, from the
wake request to the second fall of busy, and checks each key bit against
the storage nodes of its cell. The figures at tt are given below (run C,
extracted cell).

====================================  ==========  ==========
Figure                                Run C       Run C
                                      seed 1      seed 2
====================================  ==========  ==========
Wake request to first valid bit (ns)  285.04      285.04
Read errors                           0           0
Key weight (%)                        43.8        37.5
Cycle, wake request to busy low (us)  1.725       1.725
Charge from vdda (pC)                 19.50       19.04
Charge from the bias branch (pC)      1.59        1.55
Energy at 1.2 V (pJ)                  25.31       24.71
====================================  ==========  ==========

The energy counts vdda and the bias source over the whole cycle. It rises
with supply and temperature. On the previous cell, at typical process with
vdda at 1.32 V, vddd at 1.08 V and 125 C, seed 1 took 35.85 pJ, and
35.31 pJ with vddd raised to 1.32 V (pufrise verification records, Section
2.8), above the 30 pJ that the energy row sets at tt. That crossing was not
run on the present cell.

5.5 Flips
---------

A flip is a bit that differs from the enrollment of the same seed at 1.2 V
and 27 C at any of the four extremes of supply and temperature (1.08 and
1.32 V at -40 and 125 C). Each extreme is a fresh power-up of header, reset
generator and array. The plot shows the mean over seeds 1 to 8 at each
corner and each seed's own figure (run C, extracted cell, drawn by
``python3 doc/plots.py`` from the run's array folders).

.. image:: flips.png

The mean meets the 5% of the flips row at ff_hot (3.52%) and fs_hot
(4.10%) and misses it at tt (5.66%), sf_cold (5.66%) and ss_cold (8.40%).
Single seeds range from 0 to 12.5%, and the spread of a mean over eight
seeds is about 1.8%. At the slow, cold corners the load and P3 thresholds
weigh more against N1's at 1.08 V and -40 C (pufrise design failures,
Section 3.14).

The flips row takes only the four extremes because a cell's offset drifts
smoothly with supply and temperature. The full 3 by 3 grid at tt (run G)
flips 5.66% of the bits, the same as the four extremes, and no bit flipped
at an inner point of the grid without also flipping at an extreme
(pufrise verification records, Section 4).

5.6 Uniqueness and weight
-------------------------

The chips bench holds eight copies of header, reset generator and array in
one deck. Each copy draws its own mismatch, so the copies are eight chips.
The fractional Hamming distance and weight are those of "Design Dependent
SRAM PUF Robustness Analysis" (Section II.D). The histogram gives the
distance of each of the 28 chip pairs for seeds 1 and 2 (run C, extracted
cell, drawn by ``python3 doc/plots.py`` from the chips dumps).

.. image:: chips_distance.png

The mean distance is 49.9% for seed 1 and 50.8% for seed 2, and single
pairs range from 37.5 to 64.1%. The weight over all 512 bits is 50.0% and
49.8%. No cell of any chip was left unresolved.

5.7 Supply and sleep
--------------------

The figures below cover the supply island, power-good and sleep (run C).

======================================  ===============  ===========  ===================  ==========
Figure                                  Limit            Result       Where                Netlist
======================================  ===============  ===========  ===================  ==========
Island at pg, share of vdda             at least 90%     99.83%       worst of 5 corners   schematic
Header enable to pg                     at most 300 ns   42.7 ns      ss_cold              schematic
Island droop while 64 cells evaluate    at most 10%      9.28%        ff_hot, worst seed   extracted
Sleep current, vdda and bias branch     at most 200 nA   183.0 nA     ff_hot               extracted
ibias above vdda asleep                 at most 50 mV    -0.17 mV     ff_hot               extracted
======================================  ===============  ===========  ===================  ==========

The sleep current is judged at ff, 1.32 V and 125 C, where leakage is
highest. The 44 um header leaks more than the 40 um one, which read
175.8 nA; the crossings of pufrise verification records, Section 2.5 were
run with the 40 um header.

5.8 Missed rows
---------------

Two rows of the sign-off configuration are missed with the drawn cell.
They are listed below with their worst and best figures (run C).

==============  ===============  ========================  ================================================
Row             Limit            Worst                     Best
==============  ===============  ========================  ================================================
flips           mean at most 5%  8.40% at ss_cold          3.52% at ff_hot, where the row is met
eval_charge     at most 12.5 fC  142.5 fC at ff_hot        63.3 fC at ss_cold (15.8 fC with the first cell)
==============  ===============  ========================  ================================================

The flips row is met at ff_hot and fs_hot only. The drawn array with its
extracted capacitors removed flips 6.84% at tt and 8.59% at ss_cold under
the same draws, against 5.66 and 8.40% with them, so the wiring does not
cause the excess (pufrise verification records, Section 6). Three recorded
attempts on the cell left the row open (pufrise design failures, Sections
3.12 to 3.14).

The evaluation charge of the present cell is five to eleven times the
12.5 fC of its row. The island droop that this budget protects stays within
its limit of 10% at every corner (Section 5.7).

6 Model
=======

A SystemVerilog real-number model of the macro carries each cell's
input-referred offset and a noise figure, both measured on the transistor
netlist of the same seed, and the header, power-good and reset-chain
timing from block runs of the same seed. Each cell resolves to the sign
of its offset plus a seeded noise draw when delayed reset falls. The
offset is the threshold step on the q-side diode load (N2) that balances
the cell in two power-ups with N2 raised and lowered by 1 mV, because the
settled M2 difference predicted only 54 to 55 of 64 bits (pufrise design
failures, Section 6.1). Its rows are below, with the corner and the number
of seeds at which each is judged. The figures come from the model and
model_timing benches of run C at tt, the model against the extracted
puf_cell in the array and the other blocks as schematic.

==================  ======================================================  ===========  ========  ============
Row                 Figure                                                  Limit        Seeds     Result
==================  ======================================================  ===========  ========  ============
model_wake          Model wake time against the transistors'                within 15%   tt, 2     0.015%
model_bits          Model key bits equal to the transistors' of 64          at least 62  tt, 8     63 to 64
noise_stretch       Cells whose offset is within three sigma of the noise   at most 1%   tt, 8     0 to 4.7%
==================  ======================================================  ===========  ========  ============

noise_stretch is a stretch row and is missed. The noise figure, 0.25 to
0.28 mV input-referred from 100 Hz to 1/(2 t_M2), is an estimate from the
cell's .noise output in M2 referred through the median M2 gain of the 64
cells, because ngspice has no periodic noise analysis and its devices are
silent in transient. The model wakes at 285.0 ns against 285.04 ns for the
transistors (seed 1), and both land on the same clock edge, so the agreement rests
on the clock quantisation of the sequencer.

7 Sequencer
===========

The sequencer is SystemVerilog, synthesised by Yosys to the kit's standard
cells, and the same gate netlist runs in every macro bench. Its
verification rows are below.

============  ========================================================  ===============  ==============
Row           Figure                                                    Limit            Result
============  ========================================================  ===============  ==============
logic_reset   Unknown outputs after reset, directed test in Icarus      0                0
logic_bench   Failures of the self-checking bench around the model      0                0
logic_checks  Checks made by that bench                                 at least 64      1167
flow_route    Route violations, stock OpenROAD flow                     0                0
flow_slack    Worst slack at slow and fast corners with 5% derate       at least 0 ns    0.124 ns
============  ========================================================  ===============  ==============

The directed test also covers a one-clock rst_n pulse during READ followed by
a wake, short wake pulses at four clock phases and a wake held across
reset (pufrise design review, DR-3 and DR-10). The self-checking bench
runs the sequencer around the real-number model and checks every key bit
against the model's cell, the wake time in clocks, the fault path with no
bias current, the same reset and short-wake cases and a second wake
straight after busy falls (``bash tests/logic/run_bench.sh``, 2026-12-24).
The stock OpenROAD flow (``make flow``, 2026-12-24) routes the sequencer
with no violation, and its worst slack is 0.124 ns (hold, fast corner),
with 4.889 ns of setup slack at the slow corner, on the routed layout with
extracted parasitics and a 5% derate. After
synthesis (``make synth``, 2026-12-24) the sequencer holds 24 flip-flops
and one latch in 2101 um2 of standard-cell area, before placement.

8 Layout
========

puf_cell and the tile puf_tile (6 by 6 cells, 4 by 4 active with their
ring) are drawn by a Magic script that places every device of puf_cell by
hand from the kit's device generators, with no router (``make layout``).
The cell is mirrored about its vertical axis, on which the bit line runs,
the deciding pairs sit next to the axis, and rst, rstd, wl and wlb cross
both halves on Metal3. qn carries a dummy pair equal to the bit-line gate
on qbn. The tile turns alternate rows by 180 degrees, so that a gradient
across the tile alternates between the halves of the cells (pufrise cell
and tile layout, Sections 1 to 3). The picture shows the tile.

.. image:: puf_tile.png

The dimensions and checks are given below.

============================  ========================  =======================================
Item                          Result                    Run
============================  ========================  =======================================
puf_cell pitch                10.38 by 8.48 um, 88 um2  ``make layout``, 2026-12-24
puf_cell.area_um2 (signoff)   95.3 um2, drawn box       C
puf_tile                      62.28 by 50.88 um         ``make layout``, 2026-12-24
DRC, kit KLayout deck         0 errors, both cells      C
LVS, netgen                   match, both cells         C
tile_resolved                 0 cells unresolved        C, tt, ss_cold and ff_hot, 2 seeds each
tile_extracted                1.56% (0 to 6.25%)        C, tt, mean of 8 seeds
Wiring capacitance, q and qb  4.67 and 4.68 fF          ``signoff extract``, 2026-12-24
============================  ========================  =======================================

The wiring capacitance leaves out the device junctions and gates. Only the
cell and the tile are drawn. The full array of 10 by 10 cells would measure
103.8 by 84.8 um at the same pitch, an estimate that leaves out the
word-line drivers. The header, power-good, reset generator, read-out and
the placed sequencer have no layout yet, so the macro has no area figure.

9 Integration
=============

9.1 Bias source
---------------

ibias must be fed with 1 uA from a current source on a supply equal to
vdda, such as a kit PMOS mirror. The header sinks it only while the island
is enabled. In sleep the pin rises towards the source supply, and the
source then carries almost nothing. A Norton source, or a source on a
higher rail, drives the idle pin above vdda, and its bias returns through
vdda at several times the sleep limit (pufrise design review, DR-6). The
sleep current of Section 5.7 includes the bias branch.

9.2 Helper data
---------------

The macro delivers the raw response. Key derivation, error correction and
helper data belong outside the macro, as in the fuzzy extractor of "Design
Dependent SRAM PUF Robustness Analysis" (Section II.A). The helper data is
made at enrollment from one response and kept in non-volatile memory as
public data, and each later response is corrected with it. The extractor
must be sized for the flips of Section 5.5, whose mean is up to 8.4% and
whose worst seed reached 12.5% of the bits against enrollment at 1.2 V
and 27 C, so enrollment should be made near those conditions. A later
release grows the array to 32 rows and pairs it with such an extractor
outside the macro.

9.3 Wakes in close succession
-----------------------------

A wake may follow the end of DOWN at once. The clamp empties the island, and
M2 erases what the storage nodes still hold: at ss_cold a wake 200 ns after
DOWN keeps 0.040 and 0.031 mV of a forced previous state in its M2
difference (seeds 1 and 2), against 1 mV for the remanence row, and no
longer off time up to 100 ms keeps more (``make remanence``, 2026-12-24,
extracted cell, pufrise verification records, Section 3). The cell bench's
remanence row holds every corner (Section 5.3). The host needs no off time
between wakes.

9.4 Clock, reset and supplies
-----------------------------

clk must run from the wake request until busy has risen and fallen again,
because the sequencer times the ramp, evaluation and read-out in clocks.
busy is still low just after the wake request: it rises on the third rising
clk edge after wake rises (two synchroniser flops and the edge detector).
rst_n may be asserted at any time. The macro then switches the island off
at once and holds busy high while rst_n is low and for 10 clocks after
rst_n is released: 2 clocks of the reset synchroniser and the 8 clocks of
DOWN, in which the island discharges. A wake must be at least 2 clocks
wide. When fault is set, power-good did not arrive within 48 clocks and the
cycle ended without a key. The next wake clears fault. The order in which
vdda and vddd come up was not simulated, so rst_n should be held low until
both are within their range.

10 References
=============

- M. Song, N. Liu, S. Zhou et al., "A Design of 2-Stage Voltage Ramp-Up
  SRAM Physical Unclonable Function", Chinese Journal of Electronics 33(2),
  2024.
- M. Cortez, S. Hamdioui, R. Ishihara, "Design Dependent SRAM PUF Robustness
  Analysis", Delft University of Technology.
