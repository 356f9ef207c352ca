=============================
pufrise verification records
=============================

1 Record
========

The runs in this document are made outside CI by make targets and are
recorded here rather than gated. They take the benches of the sign-off
configuration to the crossings of the specification's ranges, measure how
long the whole array keeps its previous state between wakes, and sweep the
flips over the full grid of supply and temperature, and compare the drawn
array with and without its extracted capacitors under the same draws.

Sections 3, 4 and 6 come from the present cell (0.6/1.2 um load fingers,
1.2 um reset pull-ups, hand-drawn at 88 um2). Section 2 comes from the
previous cell and drawing and the header of 40 um, and was not run again on
the present cell.

Every run is a ``signoff sim`` of the benches that CI runs. Each bench that
holds puf_cell (cell, array, chips, sleep, remanence and macro) simulates
the extracted cell, because puf_cell has a layout key in
signoff/pufrise.toml. The header, power-good, reset generator, column mux and
latch are their schematics, and the sequencer and the bench logic are kit
standard cells. Only the paired run of Section 6 uses ``--schematic``, to
put the extracted netlist, with and without its capacitors, in place of the
schematic. Mismatch
samples take signoff's fixed seeds, seed n for sample n with ``--seed`` left
at 0, so "seeds 1 and 2" are the runs named sample_1 and sample_2.

The targets below start the runs. None of them runs in CI. The CPU time is
the user and system time of the ``signoff sim`` commands and of every
ngspice run below them, measured while other work shared the machine, so
wall times are longer than on an idle machine.

=====================  ===================================================  ==============
Target                 Runs                                                 CPU minutes
=====================  ===================================================  ==============
make crossings         header, cell, sleep, array and chips at the          126.7
                       crossings (Section 2)
make crossings-macro   whole macro at the vddd crossings, run here at       79.0
                       tt_hot_vddd_low only (Section 2.8)
make remanence         remanence bench at ss_cold, seeds 1 and 2            38.4
                       (Section 3)
make grid              array bench with grid = 1 at tt, seeds 1 to 8        27.5
                       (Section 4)
make paired            array bench on the extracted cell with and without   66.5
                       its capacitors, tt and ss_cold, seeds 1 to 8
                       (Section 6)
=====================  ===================================================  ==============

Each target takes ``JOBS=N`` for the number of ngspice runs at once.

2 Crossings
===========

2.1 Corners
-----------

The locked corners put slow transistors with cold, low supply and slow
passives, and fast transistors with hot, high supply and fast passives. The
crossings take each of those apart. Slow and cold is taken at 1.32 V,
because ss_cold already holds it at 1.08 V. The crossings are the corners
below, added by
signoff/crossings/pufrise_crossings.toml, which includes signoff/pufrise.toml.
signoff lets a configuration add corners of its own beside the locked ones,
but in signoff/pufrise.toml every row without a corner list of its own
(pg_threshold, ramp_time and remanence) would then be judged at them in CI,
so they are kept in a configuration of their own.

=================  =======  ========  ========  ======  ================  ===========================================
Corner             Process  vdda (V)  vddd (V)  T (C)   res, cap, hbt     Crossing
=================  =======  ========  ========  ======  ================  ===========================================
ss_cold_high       ss       1.32      1.32      -40     wcs               slow and cold at high supply
ff_hot_low         ff       1.08      1.08      125     bcs               fast and hot at low supply
ss_cold_bcs        ss       1.08      1.08      -40     bcs               slow transistors, fast passives
ff_hot_wcs         ff       1.32      1.32      125     wcs               fast transistors, slow passives
ff_hot_vddd_low    ff       1.32      1.08      125     bcs               vddd 0.24 V below vdda
ff_hot_vddd_high   ff       1.08      1.32      125     bcs               vddd 0.24 V above vdda
ss_cold_vddd_low   ss       1.32      1.08      -40     wcs               vddd 0.24 V below vdda
ss_cold_vddd_high  ss       1.08      1.32      -40     wcs               vddd 0.24 V above vdda
tt_hot_vddd_low    tt       1.32      1.08      125     typ               vddd below vdda, single macro run
=================  =======  ========  ========  ======  ================  ===========================================

Each bench runs at the crossings that bear on it. The array bench sets its
own supply and temperature for each pass, so only the passive crossings are
new to it. The cell bench has no vddd. The vddd crossings of the sleep and
chips benches are run at fast process only, where a logic input that sits
0.24 V below the rail of its receiver leaks most.

======  ===================================================  ====================
Bench   Corners                                              Seeds
======  ===================================================  ====================
header  all eight block crossings                            nominal models
cell    ss_cold_high, ff_hot_low, ss_cold_bcs, ff_hot_wcs    nominal, 1 and 2
sleep   those four, ff_hot_vddd_low, ff_hot_vddd_high        nominal models
array   ss_cold_bcs, ff_hot_wcs                              1 and 2
chips   the four of the cell, ff_hot_vddd_low,               1 and 2
        ff_hot_vddd_high
======  ===================================================  ====================

``make crossings JOBS=3`` runs, for each bench, the command below with that
bench's corners, and keeps its output in build/crossings/BENCH.txt::

    signoff sim signoff/crossings/pufrise_crossings.toml BENCH --corner CORNERS [--samples 2] -j 3 --out build/crossings/BENCH

2.2 Rows at the crossings
-------------------------

The table below gives every row that these benches carry, as ``signoff
sim`` judged it against the specification's limit at the crossings of
Section 2.1. A row is "not measured" where a run gave no value.

=============  ===============  ============================  ===================================  ============
Row            Limit            Worst at the crossings        Where                                Status
=============  ===============  ============================  ===================================  ============
pg_threshold   at least 90%     99.90%                        ss_cold_high                         met
ramp_time      at most 300 ns   40.56 ns                      ss_cold_vddd_high                    met
eval_charge    at most 12.5 fC  176.4 fC (45.9 to 176.4)      ff_hot_wcs, seed 2                   missed
remanence      at most 1 mV     361.6 mV (0.010 to 361.6)     ss_cold_bcs, nominal                 missed
sleep_current  at most 200 nA   175.8 nA                      ff_hot_wcs                           not measured
ibias_sleep    at most 50 mV    -0.17 mV                      ff_hot_wcs                           not measured
island_droop   at most 10%      7.92%                         ff_hot_wcs, seed 2                   met
flips          mean at most 5%  10.16%                        ss_cold_bcs, mean of seeds 1 and 2   missed
flips_stretch  at most 2%       10.16%                        ss_cold_bcs, mean of seeds 1 and 2   missed
uniqueness     42 to 58%        48.66% (48.66 to 50.33)       ss_cold_high, seed 1                 met
weight         40 to 60%        48.63% (48.63 to 50.78)       ss_cold_bcs, seed 1                  met
=============  ===============  ============================  ===================================  ============

sleep_current and ibias_sleep are not measured because the sleep run at
ss_cold_bcs stopped (Section 2.9). Every other run gave its figures. The
rows that are missed here (eval_charge, remanence and flips) are also missed
at the locked corners and stand in signoff/pending.

2.3 Header and power-good
-------------------------

The header bench (schematic header and power-good, kit inverters on vddd)
gives the figures below at the eight block crossings.

=================  =======  ==========  =========  =========  ==========  ==========
Corner             pg (ns)  vddi at pg  Ramp (ns)  Droop (%)  Cycle (pJ)  Sleep (nA)
                            (% vdda)
=================  =======  ==========  =========  =========  ==========  ==========
ss_cold_high       34.44    99.90       27.59      5.07       15.42       0.55
ff_hot_low         34.53    99.93       25.89      6.79       11.56       88.0
ss_cold_bcs        39.51    99.94       31.37      6.69       9.76        0.49
ff_hot_wcs         32.43    99.92       24.19      5.26       17.99       92.5
ff_hot_vddd_low    31.96    99.91       24.12      6.42       17.73       92.5
ff_hot_vddd_high   34.49    99.92       25.86      6.78       11.56       88.0
ss_cold_vddd_low   34.57    99.90       27.66      5.07       15.41       0.55
ss_cold_vddd_high  40.56    99.95       31.96      5.50       10.08       0.52
=================  =======  ==========  =========  =========  ==========  ==========

pg is the time from the enable on vddd to pg, the ramp runs to 90% of vdda,
the droop is that of the 1 ns evaluation load, and the sleep figure is the
header's own leakage from vdda and the bias line.

The header works at every crossing. With vddd 0.24 V below vdda at ff and
125 C, the case of design-review finding DR-5, pg comes at 31.96 ns against
31.88 ns at ff_hot with equal rails, and the sleep leakage is 92.5 nA at
both, so the rebuffer on vdda takes the low logic level without a stall. At
every vddd crossing pg moves by at most 0.13 ns from the corner that differs
only in vddd (ff_hot, ss_cold, ff_hot_low or ss_cold_high, the first two
from ``signoff sim signoff/pufrise.toml header`` at the locked corners).

2.4 Cell
--------

The cell bench (extracted puf_cell, schematic reset generator) gives the
figures below. The evaluation charge and the M2 time are from seeds 1 and 2,
and the remanence is that of the row, from the nominal models, with the
values of seeds 1 and 2 beside it.

=============  ==============  ========  ==============  ============  =======
Corner         Charge (fC)     M2 (ns)   Remanence (mV)  Remanence     Read
               seeds 1, 2                nominal         seeds 1, 2
=============  ==============  ========  ==============  ============  =======
ss_cold_high   65.0, 83.7      2.8       238.6           223.9, 221.7  right
ff_hot_low     88.5, 119.5     2.8       0.41            0.36, 0.40    right
ss_cold_bcs    45.9, 50.9      4.3       361.6           349.1, 345.8  right
ff_hot_wcs     128.6, 176.4    2.2       0.010           0.11, 0.08    right
=============  ==============  ========  ==============  ============  =======

Read is the bench's read_ok, from the fresh run and both forced runs.

The cell evaluates and reads right at every crossing. For comparison,
``signoff sim signoff/pufrise.toml cell --corner ss_cold,ff_hot --samples 2``
on the same extracted cell gives 46.1 and 51.1 fC with a remanence of
360.8 mV at ss_cold, and 128.3 and 176.0 fC with 0.16 mV at ff_hot. The
passive crossings therefore move the cell by less than 1 fC and 1 mV, and
the high supply at ss_cold_high lowers the remanence to 238.6 mV. The
evaluation charge misses the 12.5 fC of its row everywhere, and the
remanence row is missed at both slow crossings, by the residue that pufrise
design failures, Section 3.9 describes. Both rows are missed at the locked
corners as well. At the fast crossings the storage nodes discharge within
the 160 ns of DOWN and the remanence row is met.

2.5 Sleep current
-----------------

The sleep bench (whole macro with the extracted puf_cell, island off, clock
running) gives the figures below.

=================  ==============  ===================  ================
Corner             Current (nA)    ibias above vdda     vddi asleep
                                   (mV)                 (mV)
=================  ==============  ===================  ================
ss_cold_high       0.24            -0.0002              0.00000007
ff_hot_low         160.4           -0.15                0.00007
ss_cold_bcs        no value        no value             no value
ff_hot_wcs         175.8           -0.17                0.00006
ff_hot_vddd_low    175.6           -0.17                0.00006
ff_hot_vddd_high   160.5           -0.15                0.00007
=================  ==============  ===================  ================

The sleep current stays within the 200 nA of its row wherever it was
measured, and the vddd crossings move it by less than 0.2 nA, so no logic
input leaks through its rebuffer while asleep. The run at ss_cold_bcs gave no
value: ngspice stopped with 'timestep too small' at 91 ns, just after a clock
edge, on xhost.clk_b (Section 2.9).

2.6 Array
---------

The array bench (extracted puf_cell, schematic header, reset generator and
column mux) gives the figures below at the passive crossings, seeds 1 and 2.
Each flips figure is against that seed's own enrollment at 1.2 V and 27 C.

=============  ====  =========  ====================  =========  ==========  ==========
Corner         Seed  Flips (%)  Worst extreme (%)     Droop (%)  M2 agrees   Unresolved
                                                                 (%)
=============  ====  =========  ====================  =========  ==========  ==========
ss_cold_bcs    1     12.50      6.25 (hot_high)       5.87       76.6        0
ss_cold_bcs    2     7.81       4.69 (cold_low)       5.81       82.8        0
ff_hot_wcs     1     12.50      7.81 (hot_high)       7.88       71.9        0
ff_hot_wcs     2     6.25       3.13 (three tied)     7.92       82.8        0
=============  ====  =========  ====================  =========  ==========  ==========

The means over seeds 1 and 2 are 10.16% at ss_cold_bcs and 9.38% at
ff_hot_wcs against the 5% of the flips row.

For comparison, ``signoff sim signoff/pufrise.toml array --corner
ss_cold,ff_hot --samples 2`` on the same extracted cell gives 12.50 and
7.81% at ss_cold and 10.94 and 6.25% at ff_hot. Fast passives at ss_cold
leave the flips of both seeds unchanged, and slow passives at ff_hot add
one flipped bit to seed 1 (12.50 against 10.94%). The droop stays below
8% at both crossings. The flips row is missed here as it is at every locked
corner.

2.7 Chips
---------

The chips bench (eight copies of header, reset generator and array with the
extracted puf_cell) gives the figures below, seeds 1 and 2.

=================  ===========================  ===========================
Corner             Inter-chip distance (%)      Weight (%)
                   seeds 1, 2                   seeds 1, 2
=================  ===========================  ===========================
ss_cold_high       48.66, 49.33                 48.83, 50.39
ff_hot_low         50.28, 49.33                 50.59, 50.00
ss_cold_bcs        49.16, 50.06                 48.63, 50.20
ff_hot_wcs         50.33, 49.16                 50.78, 49.80
ff_hot_vddd_low    50.11, 49.16                 50.78, 49.80
ff_hot_vddd_high   50.28, 49.33                 50.59, 50.00
=================  ===========================  ===========================

No cell of any chip was left unresolved. Uniqueness and weight hold within
their rows at every crossing, although both rows are judged at tt only. The
responses at ff_hot_vddd_high equal those at ff_hot_low, which differs only
in vddd.

2.8 Whole macro
---------------

The whole macro takes about 20 CPU minutes a run on an idle machine, so
its vddd crossings stand as a case that has not been run. It is eight runs
(four corners, seeds 1 and 2):

::

    make crossings-macro JOBS=3
    # signoff sim signoff/crossings/pufrise_crossings.toml macro
    #   --corner ff_hot_vddd_low,ss_cold_vddd_low,ff_hot_vddd_high,ss_cold_vddd_high
    #   --samples 2 -j 3 --out build/crossings/macro

One crossing was run at typical process, with vdda at 1.32 V, vddd at
1.08 V and 125 C (``make crossings-macro MACRO_CORNERS=tt_hot_vddd_low
JOBS=2``, extracted puf_cell, sequencer as kit cells). It gave the figures
below.

====  ===========  ===============  ===========  ==========
Seed  Read errors  First bit (ns)   Energy (pJ)  Key weight
                                                 (%)
====  ===========  ===============  ===========  ==========
1     0            285.31           35.85        48.4
2     0            285.32           35.50        53.1
====  ===========  ===============  ===========  ==========

The sequencer on the low logic rail drives the analog blocks through a
whole cycle: every bit is read right, and the first bit comes well within
the 1 us of the wake_time row. The energy exceeds the 30 pJ of the energy
row, which is judged at tt, 1.2 V and 27 C only. To tell the crossing from
the supply and temperature, the deck of seed 1 was run again with vddd
raised to 1.32 V (``.param vddd=1.32`` in its run.sp, then ``ngspice -b
run.sp``). With
equal rails it read 35.31 pJ, no read error, the same key and the first bit
at 285.19 ns, so the low logic rail adds 0.54 pJ and 0.12 ns, and the energy
above 30 pJ comes from 1.32 V and 125 C at typical process.

2.9 Failures at the crossings
-----------------------------

Every block kept working at every crossing: the header reached pg, every
cell resolved and read right, no chip left a cell unresolved, and the
rebuffered logic inputs took vddd 0.24 V above and below vdda. The misses
and the one run without figures are listed below, with the energy of the
macro run, whose row is not judged at this crossing.

=======  ===========================  =============================================  ==========================================
Bench    Crossing                     Seen                                           Cause
=======  ===========================  =============================================  ==========================================
sleep    ss_cold_bcs                  ngspice stopped with 'timestep too small' at   The bench's reltol of 1e-3 at slow process
                                      91 ns on xhost.clk_b, so no figures            and -40 C (pufrise design failures,
                                                                                     Section 4.8). The same deck with reltol
                                                                                     1e-4 read 0.095 nA.
cell     ss_cold_high, ss_cold_bcs    remanence 238.6 and 361.6 mV against 1 mV      Residue kept through M2, as at the locked
                                                                                     corners (pufrise design failures,
                                                                                     Section 3.9).
cell     all four                     evaluation charge 45.9 to 176.4 fC against     As at the locked corners (pufrise design
                                      12.5 fC, highest at ff_hot_wcs                 failures, Section 3.2), where the
                                                                                     extracted cell reads up to 176.0 fC.
array    ss_cold_bcs, ff_hot_wcs      flips 10.16% and 9.38% (means of seeds 1       As at the locked corners (pufrise design
                                      and 2) against 5%                              failures, Section 3.5).
macro    tt_hot_vddd_low              energy 35.85 and 35.50 pJ against the 30 pJ    The supply of 1.32 V and 125 C. With equal
                                      of the energy row, which is judged at tt only  rails seed 1 reads 35.31 pJ (Section 2.8).
=======  ===========================  =============================================  ==========================================

3 Remanence of the whole array
==============================

The cells start a wake from whatever their storage nodes still hold. While
the island is clamped, rstd is at ground and the diode loads are cut, so the
storage nodes discharge only by leakage, and M2 must erase what is left
(pufrise design failures, Sections 3.10 and 3.11). The remanence bench
measures how much of a forced previous state a second wake keeps, over off
times from the sequencer's shortest to 100 ms.

3.1 Bench
---------

bench/remanence.sp holds the circuit of the array bench (logic drivers on
vddd, header, reset generator, array with the extracted puf_cell, column mux
as bit-line load) and wakes it twice in one transient. Each wake holds the
header enable 160 ns before rst is released, as the array bench does. DOWN
switches the header off and raises rst 260 ns after the start, and the off
time runs from there to the next header enable, while the header's clamp
holds the island. The second wake is read when its rstd falls (M2) and
60 ns after rst is released (final).

The first wake forces every cell into one state through an NMOS switch on q
(or on qb) that is held on until 220 ns. Each storage node carries such a
switch, so the loads of q and qb stay equal. The switches draw no mismatch
and come after the array, so every cell keeps its draw, and their gates are
parked at -0.3 V after the forcing so that their leakage takes no part in the
discharge. Each off time is run twice, once with every q and once with every
qb pulled low, and a fresh power-up from an operating point with the island
clamped gives each cell's own bit. A cell whose own bit differs from the
forced state shows in its second wake whether the residue or its mismatch
decides, and every cell is such a cell in exactly one of the two runs. The
step limit of each run is 1/500 of the off time, at least 5 ns.

The bench prints, for each off time:

- repeat_OFF_pct, the share of the 64 cells whose second wake returns the
  forced state against their own bit. An independent draw repeats none, a
  full memory all 64.
- rem_OFF_mv, half the difference of the M2 difference between the run with
  qb and the run with q pulled low, averaged over the 64 cells. It is the
  cell bench's remanence taken over the whole array.
- independent_off_ms, the shortest swept off time at which neither it nor
  any longer one repeats a bit.

3.2 Results
-----------

``make remanence JOBS=2``, which runs ``signoff sim signoff/pufrise.toml
remanence --corner ss_cold --samples 2 -j 2 --out build/remanence``, gave the
figures below at ss_cold (ss, 1.08 V, -40 C, wcs passives) with seeds 1 and 2
on the extracted puf_cell of the present drawing (2026-12-24, 38.4 CPU
minutes, 19.4 minutes of wall time with other runs on the machine).

==========  ===================  ===================  ===================  ===================
Off time    Repeated (%)         Repeated (%)         Residue (mV)         Residue (mV)
            seed 1               seed 2               seed 1               seed 2
==========  ===================  ===================  ===================  ===================
200 ns      1.56                 0                    0.040                0.031
1 ms        1.56                 0                    0.00006              0.0001
2 ms        1.56                 0                    0.00001              -0.00004
5 ms        1.56                 0                    0.000001             0.00003
10 ms       1.56                 0                    -0.000002            0.0004
100 ms      1.56                 0                    0.00000009           -0.00000005
==========  ===================  ===================  ===================  ===================

A wake as prompt as the sequencer allows, 200 ns after DOWN raised rst,
keeps 0.040 and 0.031 mV of the forced state in its M2 difference, against
the 1 mV of the remanence row, where the previous cell kept 268 and 340 mV
and repeated 89 and 100% of the forced bits. Seed 2 repeats no forced bit
at any off time, so its independent_off_ms is the shortest swept off time,
0.0002 ms. In seed 1 one cell of 64 (1.56%) takes the forced state against
its fresh bit at every off time, 100 ms included, where the residue is
below 0.0000001 mV, so it is not kept by the residue: its fresh power-up,
which starts from an operating point, and its wakes from a clamped island
decide it differently. The bench therefore prints no independent_off_ms for
seed 1, since every swept off time repeats that bit.

The fresh responses have weights of 50.0% (seed 1) and 48.4% (seed 2) and a
mean M2 difference of 4.83 and 4.47 mV. Only ss_cold was run. It is the
corner where the previous cell kept the most, and the cell bench's
remanence row, which CI runs at every corner with the nominal models, holds
the other corners.

4 Flips over the supply and temperature grid
============================================

The array bench compares each power-up with enrollment at 1.2 V and 27 C at
the four extremes of supply and temperature only. The flips row rests on the
assumption that those four bound the flips over the whole range, and the
full 3 by 3 grid of supply (1.08, 1.2 and 1.32 V) and temperature (-40, 27
and 125 C) checks it.

4.1 Bench
---------

The grid is the array bench itself with its parameter grid set to 1, which
adds four passes to the five of the gated bench: cold_mid (1.2 V, -40 C),
hot_mid (1.2 V, 125 C), room_low (1.08 V, 27 C) and room_high (1.32 V,
27 C). Every pass is a new transient from a fresh operating point, as in the
gated bench, so the first five passes are those of the gated bench at the
same seed. The post-processing adds two figures when inner points are
present:

- flips_extremes_pct, the share of bits that differ from enrollment at any of
  the four extremes, which is the gated bench's flips_pct,
- flips_inner_only_pct, the share of bits that differ at an inner point of
  the grid and at none of the four extremes.

4.2 Results
-----------

``make grid JOBS=2``, which runs ``signoff sim signoff/pufrise.toml array
--corner tt --samples 8 --at grid=1 -j 2 --out build/grid``, gave the figures
below at tt with seeds 1 to 8 on the extracted puf_cell of the present
drawing (2026-12-24, 27.5 CPU minutes, 13.9 minutes of wall time). Each value
is the share of the 64 bits that differ from that seed's enrollment.

======  =====  =====  =====  =====  =====  =====  =====  =====  ========  ==========
Seed    1.08   1.2    1.32   1.08   1.32   1.08   1.2    1.32   Extremes  Inner only
        -40    -40    -40    27     27     125    125    125
======  =====  =====  =====  =====  =====  =====  =====  =====  ========  ==========
1       4.69   1.56   1.56   1.56   1.56   1.56   3.13   3.13   7.81      0
2       1.56   1.56   1.56   0      0      3.13   4.69   4.69   7.81      0
3       1.56   1.56   0      0      0      0      0      0      1.56      0
4       3.13   0      0      1.56   0      0      0      0      3.13      0
5       1.56   3.13   1.56   0      0      0      0      1.56   4.69      0
6       6.25   3.13   1.56   3.13   1.56   1.56   1.56   1.56   7.81      0
7       0      0      0      0      1.56   1.56   1.56   3.13   3.13      0
8       3.13   0      6.25   1.56   3.13   3.13   3.13   4.69   9.38      0
Mean    2.73   1.37   1.56   0.98   0.98   1.37   1.76   2.34   5.66      0
======  =====  =====  =====  =====  =====  =====  =====  =====  ========  ==========

The column heads give the supply in V over the temperature in C. The grid
as a whole flips 5.66% of the bits (mean of the 8 seeds), the same as the
four extremes alone, and no bit of any seed flips at an inner point without
also flipping at one of the extremes, so the four extremes bound the flips
figure at tt on these seeds. The cold, low supply flips most (2.73%), then
the hot, high supply (2.34%). The mean of 5.66% misses the 5% of the flips
row. The schematic of the same cell gave 3.71% at tt on the same seeds
(pufrise design failures, Section 3.14), but that comparison is not under
the same draws; Section 6 compares the drawn array with and without its
extracted capacitors under the same draws. The previous cell gave 7.81%
here.

5 Run time
==========

The runs of this document took the CPU and wall times below, with the
number of ngspice runs at once given as -j. Other work shared the machine
throughout, so the wall times are longer than on an idle machine. None of
these runs is part of CI, whose budget they do not touch.

=================================================  ===  ===========  ============
Run                                                -j   CPU minutes  Wall minutes
=================================================  ===  ===========  ============
header at eight crossings                          3    0.2          0.1
cell at four crossings, nominal and seeds 1, 2     3    10.0         3.4
sleep at six crossings                             3    30.9         12.4
array at two crossings, seeds 1, 2                 2    10.2         5.3
chips at six crossings, seeds 1, 2                 2    75.4         40.3
make crossings, total of the five above                 126.7
make crossings-macro, tt_hot_vddd_low, seeds 1, 2  2    79.0         39.8
make remanence, seeds 1 and 2, previous cell       1    45.1         48.3
make grid, seeds 1 to 8, previous cell             2    49.7         25.6
make remanence, seeds 1 and 2, present cell        2    38.4         19.4
make grid, seeds 1 to 8, present cell              2    27.5         13.9
make paired, tt and ss_cold, seeds 1 to 8          4    66.5         17.1
cell at ss_cold and ff_hot, for comparison         1    4.9          5.2
array at ss_cold and ff_hot, for comparison        1    13.6         13.6
sleep deck at ss_cold_bcs with reltol 1e-4         1    14.8         15.1
macro deck of seed 1, vddd at 1.32 V               1    33.6         33.7
=================================================  ===  ===========  ============

The five crossing benches were run one at a time with the commands that
``make crossings`` runs.

6 Drawn array with and without its extracted capacitors
=======================================================

The drawn and the schematic cell hold different devices (the extracted cell
has its junction areas, its fingers merged and two dummies), so the kit
draws their mismatch from other random numbers and the two arrays cannot be
compared seed by seed (pufrise design failures, Sections 4.7 and 5.6). The
paired run compares the drawn array with itself instead: the extracted
netlist of puf_cell once as extracted and once with every capacitor line
removed. Both variants keep every device, with the same parameters and in
the same order, so each seed draws the same mismatch in both, and what
differs is the wiring capacitance alone.

6.1 Bench
---------

``make paired JOBS=4`` extracts puf_cell with ``signoff extract``, writes
the extracted netlist with and without its 80 capacitor lines, and runs for
each the array bench through a copy of signoff/pufrise.toml whose puf_cell
entry names that netlist as its schematic: ``signoff sim
build/paired/VARIANT.toml array --corner tt,ss_cold --schematic --samples 8
-j 4``. pufrise/paired.py then compares the two runs of each seed:

- enroll_diff_pct, the share of the 64 enrolled bits that differ between
  the variants,
- any_diff_pct, the share of bits that differ between the variants at
  enrollment or at any of the four extremes,
- flips_first_pct and flips_second_pct, the flips figure of each variant,
- m2_shift_mv, the mean over the 64 cells of the enrolled M2 difference with
  the capacitors less that without them.

6.2 Results
-----------

The run of 2026-12-24 on the present drawing gave the figures below (drawn
cell, extracted netlist, 66.5 CPU minutes).

================  ==============  ============  =============  ================  ==============
Run               Enrolled bits   Any pass      Flips (%)      Flips (%)         M2 shift (mV)
                  differing (%)   differing     with           without
                                  (%)           capacitors     capacitors
================  ==============  ============  =============  ================  ==============
tt, seed 1        1.56            1.56          7.81           7.81              -0.016
tt, seed 2        3.13            7.81          7.81           12.50             -0.091
tt, seed 3        0               1.56          1.56           3.13              0.298
tt, seed 4        0               0             3.13           3.13              -0.051
tt, seed 5        1.56            4.69          4.69           7.81              0.069
tt, seed 6        1.56            1.56          7.81           7.81              0.311
tt, seed 7        0               3.13          3.13           3.13              0.115
tt, seed 8        6.25            6.25          9.38           9.38              0.254
tt, mean          1.76            3.32          5.66           6.84              0.111
ss_cold, seed 1   0               6.25          4.69           3.13              -0.102
ss_cold, seed 2   0               6.25          12.50          12.50             0.269
ss_cold, seed 3   0               6.25          4.69           4.69              -0.254
ss_cold, seed 4   0               10.94         9.38           14.06             0.136
ss_cold, seed 5   0               9.38          12.50          10.94             0.050
ss_cold, seed 6   0               4.69          9.38           10.94             -0.176
ss_cold, seed 7   3.13            3.13          6.25           6.25              -0.924
ss_cold, seed 8   0               4.69          7.81           6.25              -0.199
ss_cold, mean     0.39            6.45          8.40           8.59              -0.150
================  ==============  ============  =============  ================  ==============

The extracted capacitors change the flips of the drawn array little: 5.66%
with them and 6.84% without at tt, 8.40 and 8.59% at ss_cold (means of the 8
seeds), and the mean M2 difference moves by 0.11 and -0.15 mV, against a
mean M2 difference of 6.8 mV at tt (Section 4.2, mean of the 8 seeds). They change the enrolled bit of 1.8% of the cells at
tt and 0.4% at ss_cold. The drawn array's excess over the schematic's 3.7%
at tt and 7.8% at ss_cold (pufrise design failures, Section 3.14) is
therefore not the work of the wiring capacitance, which on its own lowers
the flips slightly. What remains between the two are the draws themselves
and the extracted devices' junction areas, which the kit's mismatch model
does not separate. The row's 5% is missed with and without the capacitors
at both corners.
