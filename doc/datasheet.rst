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
- M2, reset low and rstd still high: the loads keep the loop gain near 0.4,
  so the pair amplifies its mismatch without latching.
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
P1, P2      pmos        0.3     2.4     1        Reset pull-ups, set the M2 current
P3, P4      pmos        2.4     0.5     1        Cross-coupled pull-ups
N1, N4      nmos        0.15    0.3     1        Cross-coupled pull-downs
N2, N5      nmos        0.6     0.3     4        Diode loads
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
puf_header         vdda    PMOS header (40/0.3 um), MOS decoupling (250/2 um), island clamp, current-starved gate driver from ibias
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
busy       vddd    output     High from the wake request until the island is discharged, and for 8 clocks after rst_n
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
Off time from DOWN to the next wake          10                         ms
===========================================  =======  =======  =======  ====

The sign-off corners hold vdda and vddd equal. vddd 0.24 V above and below
vdda was run at the crossings of pufrise verification records, Section 2,
where every block kept working. A wake edge counts only after wake has been
seen low since rst_n was released, and a wake edge while busy is high is
ignored. The off time is that of Section 9.3.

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
extracted cell). "rst (cells)" is reset rebuffered on the island by the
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

M2 lasts 3.9 ns, the delay of six stages of the reset generator. The
island dips to 1.13 V (5.8% of vdda) when the 64 cells start to evaluate,
and it recovers within about 20 ns.

5 Electrical characteristics
============================

5.1 Runs
--------

Every figure of this section comes from one of the runs below. Each run is
``signoff sim`` or ``signoff run`` with the models, cells and mismatch seeds
of the sign-off configuration, seed n for sample n. puf_cell is drawn, so
every bench that holds the array simulates the extracted cell (Magic
extraction of build/layout/puf_cell.gds). The header, power-good, reset
generator, column mux and latch are their transistor schematics with
estimated wire loads, and the sequencer is its gate netlist in kit standard
cells. No figure comes from the model.

====  ===========  ==================================================================================  ==========
Run   Date         Command                                                                             Netlist
====  ===========  ==================================================================================  ==========
A     2026-12-23   ``signoff sim signoff/pufrise.toml macro --corner tt --samples 2``                  extracted cell
B     2026-12-24   ``make wake-wave`` (macro deck with saved wake nodes, tt, seeds 1 and 2)            extracted cell
C     2026-12-24   ``signoff run signoff/pufrise.toml``, whole sign-off run                            extracted cell
D     2026-12-23   ``signoff sim signoff/pufrise.toml array --corner ss_cold,ff_hot,sf_cold,fs_hot``   extracted cell
                   ``--samples 8``
E     2026-12-24   ``signoff sim signoff/pufrise.toml array --corner tt --samples 8``                  extracted cell
F     2026-12-23   ``signoff sim signoff/pufrise.toml chips --corner tt --samples 2``                  extracted cell
G     2026-12-23   ``signoff sim signoff/pufrise.toml cell --samples 2``, five corners                 extracted cell
H     2026-12-24   ``.ci/run`` on a clean clone, header bench of ``signoff run signoff/pufrise.toml``  schematic
I     2026-12-23   ``signoff sim signoff/pufrise.toml tile --corner tt --samples 8``                   extracted tile against its schematic
J     2026-12-24   ``signoff run signoff/puf_tile.toml``                                               extracted tile
K     2026-12-24   ``signoff sim signoff/pufrise.toml macro --corner ss_cold,sf_cold,fs_hot``          extracted cell
                   ``--samples 2``, sequencer synthesised after its le latch change
====  ===========  ==================================================================================  ==========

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
Wake to first bit (ns)      at most 1000       285.2       305.5       285.1       305.3       305.3       A, C, K
Read errors of 64           0                  0           0           0           0           0           A, C, K
Flips, mean of 8 seeds (%)  at most 5          6.45        7.81        5.86        5.66        6.05        D, E
Uniqueness (%)              42 to 58           48.6, 50.3  \-          \-          \-          \-          F
Weight (%)                  40 to 60           47.1, 47.9  \-          \-          \-          \-          F
Sleep current (nA)          at most 200        \-          \-          175.8       \-          \-          C
Energy of one cycle (pJ)    at most 30         24.9        \-          \-          \-          \-          A
Island droop (%)            at most 10         6.38        5.81        8.13        6.37        6.41        D, E
Evaluation charge (fC)      at most 12.5       82.0        49.7        164.7       59.6        87.7        G
Remanence (mV)              at most 1          82.4        360.9       0.16        252.3       4.5         G
==========================  =================  ==========  ==========  ==========  ==========  ==========  =====

Uniqueness and weight are given for seeds 1 and 2. Wake time, energy,
droop and evaluation charge are the worst seed, and the remanence is from
the nominal models. The macro figures at ss_cold, sf_cold and fs_hot come
from run K, with the sequencer synthesised again after its le latch was
changed for the stock flow (pufrise design failures, Section 7.1), and
their energy is 18.0, 19.1 and 23.4 pJ (worst seed). The flips, evaluation charge and remanence rows are missed and stand
in signoff/pending (Section 5.8).

5.4 Wake time, read-out and energy
----------------------------------

The macro bench runs one whole cycle of the macro on transistors, from the
wake request to the second fall of busy, and checks each key bit against
the storage nodes of its cell. The figures at tt are given below. Run B is
run A repeated on the current layout with the wake nodes saved, and the
two agree to 0.01 pC.

====================================  ==========  ==========  ==========  ==========
Figure                                Run A       Run A       Run B       Run B
                                      seed 1      seed 2      seed 1      seed 2
====================================  ==========  ==========  ==========  ==========
Wake request to first valid bit (ns)  285.23      285.24      285.23      285.24
Read errors                           0           0           0           0
Key weight (%)                        40.6        51.6        40.6        51.6
Cycle, wake request to busy low (us)  1.726       1.726       1.726       1.726
Charge from vdda (pC)                 19.17       19.15       19.17       19.16
Charge from the bias branch (pC)      1.59        1.55        1.59        1.55
Energy at 1.2 V (pJ)                  24.91       24.84       24.91       24.84
====================================  ==========  ==========  ==========  ==========

The energy counts vdda and the bias source over the whole cycle. It rises
with supply and temperature. At typical process with vdda at 1.32 V, vddd
at 1.08 V and 125 C, seed 1 took 35.85 pJ, and 35.31 pJ with vddd raised to
1.32 V (pufrise verification records, Section 2.8), above the 30 pJ that
the energy row sets at tt.

5.5 Flips
---------

A flip is a bit that differs from the enrollment of the same seed at 1.2 V
and 27 C at any of the four extremes of supply and temperature (1.08 and
1.32 V at -40 and 125 C). Each extreme is a fresh power-up of header, reset
generator and array. The plot shows the mean over seeds 1 to 8 at each
corner and each seed's own figure (runs D and E, extracted cell, made by
``make plots``).

.. image:: flips.png

The mean misses the 5% of the flips row at every corner. It is highest at
ss_cold (7.81%) and lowest at sf_cold (5.66%), and single seeds range from 0
to 12.5%. The spread of a mean over eight seeds is about 1.8%. Most flips
come at the hot extremes, except at ss_cold and sf_cold, where the cold
extreme at 1.08 V flips as many bits or more.

The flips row takes only the four extremes because a cell's offset drifts
smoothly with supply and temperature. The full 3 by 3 grid was recorded at
tt on an earlier drawing of the cell, which flipped 7.81% at the extremes,
and no bit flipped at an inner point of the grid without also flipping at
an extreme (pufrise verification records, Section 4).

5.6 Uniqueness and weight
-------------------------

The chips bench holds eight copies of header, reset generator and array in
one deck. Each copy draws its own mismatch, so the copies are eight chips.
The fractional Hamming distance and weight are those of "Design Dependent
SRAM PUF Robustness Analysis" (Section II.D). The histogram gives the
distance of each of the 28 chip pairs for seeds 1 and 2 (run F, extracted
cell, made by ``make plots`` from the chips dumps).

.. image:: chips_distance.png

The mean distance is 48.6% for seed 1 and 50.3% for seed 2, and single
pairs range from 34.4 to 62.5%. The weight over all 512 bits is 47.1% and
47.9%. No cell of any chip was left unresolved.

5.7 Supply and sleep
--------------------

The figures below cover the supply island, power-good and sleep.

======================================  ===============  ===========  ===================  =====
Figure                                  Limit            Result       Where                Run
======================================  ===============  ===========  ===================  =====
Island at pg, share of vdda             at least 90%     99.86%       worst of 5 corners   H
Header enable to pg                     at most 300 ns   40.6 ns      ss_cold              H
Island droop while 64 cells evaluate    at most 10%      8.13%        ff_hot, seed 6       D
Sleep current, vdda and bias branch     at most 200 nA   175.8 nA     ff_hot               C
ibias above vdda asleep                 at most 50 mV    -0.17 mV     ff_hot               C
======================================  ===============  ===========  ===================  =====

The sleep current is judged at ff, 1.32 V and 125 C, where leakage is
highest. At the crossings it read 0.24 nA at ss_cold_high and 160.4 nA at
ff_hot_low (pufrise verification records, Section 2.5).

5.8 Missed rows
---------------

Three rows of the sign-off configuration are missed with the drawn cell.
They are listed below with their worst and best figures.

==============  ===============  ========================  ================================================
Row             Limit            Worst                     Best
==============  ===============  ========================  ================================================
flips           mean at most 5%  7.81% at ss_cold          5.66% at sf_cold (3.2 to 4.3% on the schematic)
eval_charge     at most 12.5 fC  164.7 fC at ff_hot        46.5 fC at ss_cold (15.8 fC with the first cell)
remanence       at most 1 mV     360.9 mV at ss_cold       0.16 mV at ff_hot, where the row is met
==============  ===============  ========================  ================================================

The drawn cell flips more than its schematic, which met the flips row at
tt, ss_cold and sf_cold with 10 fF of estimated wiring on each storage node
(4.3, 3.2 and 3.7%). The extracted cell carries 9.8 fF on q and on qb, with
2.8 fF between them and 2.0 fF from each storage node to the inverter that
it drives. The kit draws mismatch from other random numbers when junction areas
are given, so the drawn and the schematic array are not compared under the
same draws (pufrise design failures, Section 5.6).

The evaluation charge of the re-sized cell is four to thirteen times the
12.5 fC of its row. The island droop that this budget protects stays within
its limit of 10% at every corner (Section 5.7).

The remanence row is met only at ff_hot, where leakage empties the storage
nodes within DOWN. Elsewhere the diode loads leave M2 a loop gain near 0.4,
so M2 does not erase the previous state (pufrise design failures,
Section 3.9). Section 9.3 gives the off time that this requires.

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
of seeds at which each is judged. The figures come from ``signoff sim
signoff/pufrise.toml model`` and ``model_timing`` at tt on 2026-12-24, the
model against the extracted puf_cell in the array and the other blocks as
schematic.

==================  ======================================================  ===========  ========  ============
Row                 Figure                                                  Limit        Seeds     Result
==================  ======================================================  ===========  ========  ============
model_wake          Model wake time against the transistors'                within 15%   tt, 2     0.08%
model_bits          Model key bits equal to the transistors' of 64          at least 62  tt, 8     63 to 64
noise_stretch       Cells whose offset is within three sigma of the noise   at most 1%   tt, 8     1.6 to 4.7%
==================  ======================================================  ===========  ========  ============

noise_stretch is a stretch row and is missed. The noise figure, 0.39 to
0.51 mV input-referred from 100 Hz to 1/(2 t_M2), is an estimate from the
cell's .noise output in M2 referred through the median M2 gain of the 64
cells, because ngspice has no periodic noise analysis and its devices are
silent in transient. The model wakes at 285.0 ns against 285.2 ns for the
transistors, and both land on the same clock edge, so the agreement rests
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
ring) are drawn by a Magic script from the kit's device generators
(``make layout``). The q half of the cell is the mirror image of the qb half,
so every matched pair is one generated device placed twice with one
orientation, and the metal on q and qb is equal (pufrise cell and tile
layout, Section 2). Alternate rows of the tile are mirrored so that
neighbouring rows share a rail. The picture shows the tile.

.. image:: puf_tile.png

The dimensions and checks are given below.

============================  ====================  =======================================
Item                          Result                Run
============================  ====================  =======================================
puf_cell                      19.67 by 16.54 um     ``make layout``, 2026-12-24
puf_tile                      118.02 by 99.24 um    ``make layout``, 2026-12-24
DRC, kit KLayout deck         0 errors, both cells  J
LVS, netgen                   match, both cells     J
tile_resolved                 0 cells unresolved    J, tt, ss_cold and ff_hot, 2 seeds each
tile_extracted                1.6% of 16 bits       I, mean of 8 seeds (0 to 6.25%)
Extracted capacitance, q, qb  9.8 fF each           extraction of run E, 2026-12-24
============================  ====================  =======================================

Only the cell and the tile are drawn. The full array of 10 by 10 cells
would measure 196.7 by 165.4 um at the same pitch, an estimate that leaves
out the word-line drivers. The header, power-good, reset generator,
read-out and the placed sequencer have no layout yet, so the macro has no
area figure.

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
must be sized for the flips of Section 5.5, whose mean is up to 7.8% and
whose worst seed reached 12.5% of the bits against enrollment at 1.2 V
and 27 C, so enrollment should be made near those conditions. A later
release grows the array to 32 rows and pairs it with such an extractor
outside the macro.

9.3 Off time between wakes
--------------------------

The clamp empties the island, but the storage nodes of the cells discharge
only by leakage. A wake that follows another within a short time starts from
the previous state and can repeat the previous key. At ss_cold a wake 200 ns
after DOWN repeated 89 and 100% of the forced bits (seeds 1 and 2), part of
the key followed the residue up to 5 ms, and no bit repeated from 10 ms on
(``make remanence``, 2026-12-23, extracted cell, pufrise verification
records, Section 3). The host must therefore leave at least 10 ms from the
start of DOWN to the next wake when it needs a response independent of the
last one. Only ss_cold was run, and leakage is far higher at 125 C.

9.4 Clock, reset and supplies
-----------------------------

clk must run from the wake request until busy falls, because the sequencer
times the ramp, evaluation and read-out in clocks. rst_n may be asserted at
any time. The macro then switches the island off at once and holds busy
for 8 clocks while the island discharges. A wake must be at least 2 clocks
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
