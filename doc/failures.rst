=============================
pufrise design failures
=============================

1 Record
========

Each note below is a failure that a bench showed during design, with its
cause and the fix that the design now carries. Figures are from the schematic
(the kit's cell SPICE for the sequencer, hand-written subcircuits for the rest).

2 Island supply
===============

2.1 Power-good rose too early
-----------------------------

A plain Schmitt-trigger inverter on vddi raised pg when the island was at only
80 to 94% of vdda over the corners, against the 90% that the sequencer relies
on. The rising threshold of a Schmitt stage in this supply range sits near mid
rail. A weak PMOS keeper on the input stage, switched off by pg, now raises
the rising threshold to 92.9 to 96.5% of vdda (static sweep, all corners). The
header bench reads the island at 99.8 to 100% of vdda when pg rises, because
the island ramps faster than pg.

2.2 Sleep leakage of the header driver
--------------------------------------

The first header drew 251 nA asleep at ff, 1.32 V, 125 C. The long
sg13_lv_nmos devices of the bias mirror and the starved pull-down have a lower
threshold than short ones, so they leaked with the gate at ground. Minimum
length series switches, off in sleep, now break every path from vdda to
ground, and the header PMOS has a 0.3 um channel. The header bench reads
92 nA at ff_hot.

2.3 Clamp and header on together at turn-off
--------------------------------------------

With the clamp gate driven from the same edge as the header gate, the clamp
turned on before the header was off and drew a crowbar pulse from vdda. The
clamp enable is now slowed so that it turns on after the header gate is high.

2.4 Bench load on the wrong rail
--------------------------------

The header bench first loaded pg with an inverter on vdda. The pg input of
the sequencer is a standard cell on vddd, and the load now sits there.

3 Cell and reset generator
==========================

3.1 M2 held a latched state
---------------------------

With minimum-size cross-coupled PMOS (P3, P4) and diode loads of a quarter of
the pull-down strength, the cell at ss, 1.08 V, -40 C kept a latched state
through M2 when it started from a 0.3 V remanent difference, so it returned
its previous bit. P3 and P4 were widened to 0.6/0.3 um for the lowest threshold magnitude,
and the diode loads were made twelve fingers of the N1 geometry, so the M2
loop gain stays far below one. The cell bench now reads a remanence of
0.23 mV at ss_cold from a 279 mV residue.

3.2 Evaluation charge over budget
---------------------------------

The plan allows 0.8 pC for 64 cells (12.5 fC a cell). The cell bench reads
16 fC at ss_cold, 25 fC at tt and 41 fC at ff_hot with mismatch seeds 1 and
2, so the row eval_charge is unmet. With nominal models the balanced cell
hung near metastability in M3 and read up to 61 fC, so the row now takes
samples. The charge is M2 current through P1, P3 and the diode loads for the M2
time, plus the M3 pull-up of the winning node. Three re-sizings were tried:

- P1 and P2 lengthened to 2.5 and 5 um. The charge rose to 62 and 75 fC at
  ff_hot, because the slower M3 pull-up stretched the buffer crowbar, and the
  remanence grew to 17 to 290 mV.
- Small diode loads with a short N1. The cell latched in M2 at ss_cold
  (q held at 0.63 V against 0 V for 200 ns) or kept its old state.
- P1 at 2 um, P3 and P4 at 0.3/0.3 um, minimum-length N1, three-finger
  0.45/0.6 um diodes and a MIM-loaded delay chain. This reached 18 to 38.5 fC
  but doubled the flips at tt (10.9% against 5.9% over four seeds), because
  N1 and N4 then decide in M3 with their own mismatch. It was not adopted.

At ss_cold P1 is left with about 0.08 V of overdrive, while at ff_hot its M2
current is about 4.6 times larger, and an inverter chain's delay spreads only
about 3 times between those corners. The island droop that the budget
protects stays within its 10% limit (about 5% at tt in the array bench).

3.3 Reset chain with long-channel stages
----------------------------------------

Long-channel inverters held M2 near 4 ns at every corner, which doubled the
M2 charge at tt and ff_hot. The stages are now minimum inverters loaded with
NMOS gate capacitors, so M2 tracks the cell (4.3 ns at ss_cold, 2.8 ns at tt,
2.1 ns at ff_hot).

3.4 Cell bench measures
-----------------------

Measures of one transient did not carry to the next after reset, rst_cell
and rstd follow the island down during power-down so a plain fall=2 caught
the wrong edge, and the bit line sat at mid rail at the operating point so a
read 1 was never timed. The bench passes figures through variables, times
the second power-up with a delay, and starts the bit line low.

3.5 Decision set in M3 and weights that moved with supply and temperature
-------------------------------------------------------------------------

The first cell missed the flips row at every corner (7.0 to 10.2%). The
sensitivity bench (``make sensitivity``, Section 3.6) traced the decision at
tt to the N1 and N4 threshold (51%), the N3 and N6 threshold (32%) and the
diode loads (10%), with the width term of P1 and P2 rising from 1% to 8% of
the decision between 1.08 V, -40 C and 1.32 V, 125 C. It predicted 9.1%
flips at tt against the 8.4% that the sign-off run measured. The cell now
has:

- N1 and the diode loads at one length (0.3 um) and in a width ratio of 1:4,
  so both sit at the same bias and their weights keep a fixed ratio,
- P1 and P2 at 0.3/2.4 um, which halves their width error at the same current,
- P3 and P4 at 2.4/0.5 um, whose low source-gate voltage leaves P1 enough drop
  at 1.08 V and -40 C to keep P3 degenerated in M2,
- N3 and N6 at 1/0.3 um, off the minimum length where the 2 nm length
  mismatch moves the threshold.

The array bench, run in ngspice on the deck that signoff writes with the cell
substituted (schematic cell with 10 fF of estimated wiring on each storage
node), gave 4.3% at tt (seeds 1 to 8), 3.2% at ss_cold (seeds 1 to 16) and
3.7% at sf_cold (seeds 1 to 8). The decision is still shared by two terms,
the N1 threshold (67% at tt) and the load threshold (31%), whose ratio holds
within 10% over the four extremes. The sign of the M2 difference agrees with
the final bit in about 87% of cells, so M3 still adds the N1 offset a second
time (Section 3.9).

3.6 Sensitivity bench started from a balanced operating point
-------------------------------------------------------------

The first sensitivity bench released reset 0.5 ns after a DC operating point,
where both storage nodes sit balanced near ground. It predicted 1.6% flips
for a cell with long N1 (0.15/2 um) and short diode loads, and the array
bench measured 30%. Through the island ramp and the 120 ns of M1 before
reset is released, that cell latches on leakage: the nominal cell sat at
q 0.0 V and qb 0.11 V at -40 C, because a long sg13_lv_nmos has a threshold
some 0.1 V below that of a 0.3 um one and is several times stronger per
square in weak inversion. The bench now ramps the island and holds M1 for
120 ns as the array does, which also moved its prediction for the first cell
from 13.1% to 9.1% against 8.4% measured.

3.7 Large reset pull-ups sagged the island
------------------------------------------

P1 and P2 at 0.45/3.6 um, for a smaller width error, gave 11.7% flips at tt
(array bench, seeds 1 to 8) against 3.3% at 0.3/2.4 um. Their channel charge,
drawn from vddi as rst_cell falls, pulled the island down by 7% at the start
of M2, and by a different amount at each supply and temperature.

3.8 Shorter M2 and faster delayed reset
---------------------------------------

Halving the gate capacitors of the reset chain (a shorter M2) raised the
flips at ss_cold from 5.7% to 13.3%, and a rstd driver three times stronger
raised the predicted flips at tt from 5.3% to 6.2% (sensitivity bench). A
chain with doubled capacitors gave 5.9%, no better within the spread of
eight seeds. The chain is unchanged.

3.9 Remanence and evaluation charge of the new cell
---------------------------------------------------

The diode loads at a quarter of the strength they had leave M2 with a loop
gain near 0.4 instead of 0.1, so M2 no longer erases the residue of the
previous state within the 2.8 ns at tt or 4.3 ns at ss_cold. The cell bench
reads a remanence of 85 to 99 mV at tt and 371 to 384 mV at ss_cold
(seeds 1 and 2, schematic). Three attempts were recorded: loads of 6, 8 and 12
fingers (270 to 348 mV at ss_cold with 10 fF of wiring on each storage node)
and P1 at 0.3/1.2 um for twice the M2 current (28 mV at tt, 437 mV at
ss_cold). With the drawn wiring the first cell lost its remanence too
(Section 5.5). The evaluation charge rose to 44 to 121 fC a cell (cell bench,
five corners, seeds 1 and 2), chiefly from the slower regeneration with
P3 and P4 at 2.4/0.5 um, while the island droop stays below 6.1% in the
array bench. The remanence run on the whole array (``make remanence``)
states the off time after which a wake gives an independent response.

3.10 A prompt second wake repeats the key
-----------------------------------------

The remanence bench (whole array, extracted puf_cell, ss_cold, seeds 1 and 2)
forces every cell into one state, clamps the island for an off time and
wakes the array again. After 200 ns, about the shortest off time that the
sequencer allows, the second wake returned the forced state in 89 and 100%
of the cells whose own bit is the other one, after 1 ms in 25 and 17%,
after 5 ms in 6.3 and 1.6%, and from 10 ms on in none. While the island is
clamped, rstd is at ground and the diode loads are cut, so the storage nodes
lose their charge only by leakage, which is slowest at -40 C, and the next
M2 amplifies what is left. The datasheet then asked for at least 10 ms
between the start of DOWN and the next wake, which a wake within 1 us of its
request rules out. The cell of Section 3.13 clears the residue within M2
instead: a wake 200 ns after DOWN keeps 0.040 and 0.031 mV of the forced
state (same bench and seeds, pufrise verification records, Section 3), and
the datasheet has no off time.

3.11 M2 too slow for the DOWN residue
-------------------------------------

The cell of 2.4/0.5 um cross-coupled PMOS, 0.3/2.4 um reset pull-ups and four
load fingers of the N1 geometry ended M2 at ss, 1.08 V, -40 C with 224 mV of
the 316 mV that DOWN left (schematic, cell bench, nominal models). Its DC
curves in M2 cross only once (loop gain 0.27 at balance, m2_transfer bench),
so the schematic cell held no second stable state. The M2 time constant, set
by the P3 and P4 gates on the opposite storage node and by the triode
pull-ups that feed the pq nodes, was about a third of the 4.3 ns M2. Shorter
P3 and P4 (0.13 um) left 6 mV, and 1.2 um pull-ups 0.05 mV, with the same M2.

3.12 Load fingers of the N1 geometry kept a share of the decision
-----------------------------------------------------------------

Sixteen load fingers of the N1 geometry (0.15/0.3 um) hold the N1 to load
current ratio near 1:16 at every corner, and with 1.2 um pull-ups and
2.4/0.13 um P3 and P4 the cell met remanence at every corner with the first
reset chain. Their summed threshold sigma, a quarter of N1's, still carried
10 to 19% of the decision, the load switch N3 another 3 to 5% and the P3
threshold 1 to 4%, each moving with supply and temperature, so the flips
rose to 7.8% at tt (array bench, schematic, seeds 1 to 8; the sensitivity
bench predicts 7.4%). The loads went back to 64 times the area of N1.

3.13 Short P3 and long loads turned the decision at the cold extreme
--------------------------------------------------------------------

Four load fingers of 0.6/1.2 um against N1 at 0.15/0.3 um, with P3 and P4 at
2.4/0.13 um and the 0.3/2.4 um pull-ups, gave 4.1% flips at tt (array bench,
schematic, seeds 1 to 8) and 28 mV of remanence at ss_cold. The large load
gates slowed M2, and the P3 threshold term (3.9 mV sigma at 0.13 um) tripled
from enrollment to 1.08 V and -40 C (sensitivity bench). The present cell
keeps these loads, puts P3 and P4 back at 0.5 um (2.0 mV), shortens the
pull-ups to 1.2 um and lengthens M2 to 7.1 ns at ss_cold with 1.8 um
capacitors in the reset chain. It meets remanence at every corner, drawn
and as a schematic.

3.14 Flips at the cold corners with the present cell
----------------------------------------------------

The present cell reads 3.7% flips at tt and 2.0% at ff_hot (array bench,
schematic, seeds 1 to 8), but 7.8% at ss_cold and 5.7% at sf_cold, and the
sensitivity bench predicts 8.0% at ss_cold, most of it at 1.08 V and -40 C.
There the N1 threshold falls from 86 to 77% of the decision, the load
threshold rises from 5.5 to 11.3% and the P3 threshold from 1.4 to 4.5%. The
long load fingers have a threshold and a temperature coefficient of their
own, so at ss and -40 C their offset, and that of P3, weigh more against
N1's. Sections 3.11 to 3.14 record the three attempts on this cell (sixteen
short loads, short P3 with long loads, and the present cell). None met both
remanence and flips, so the cell that meets remanence with the best flips is
kept. A load with the N1 threshold behaviour and an area large enough to
stay under 2% of the decision was not found, and the flips row stands in
signoff/pending with its best figures.

3.15 Island droop of the present cell at ff_hot
-----------------------------------------------

The present cell draws 123 to 204 fC from the island at ff_hot (cell bench,
schematic and drawn), and the drawn array drooped by 9.81 to 10.04% there
(array bench, seeds 1 to 8), over the island_droop row's 10% in two seeds.
A decoupling of 7 pF in place of 6 pF lowered the worst seed only to 9.93%,
so the droop is chiefly the drop across the header while all 64 cells draw
their M2 current, not the charge of the first nanosecond. The header is now
44 um wide in place of 40 um, with the 7 pF kept, and the droop is 9.05 to
9.28% (``signoff sim signoff/pufrise.toml array --corner ff_hot --samples
8``, drawn cell). With this header the schematic array flips 3.52% at tt and
7.23% at ss_cold (``signoff sim signoff/pufrise.toml array --corner
tt,ss_cold --schematic --samples 8``), against 3.71 and 7.81% with the
40 um header.

4 Benches
=========

4.1 Solver stops in the macro bench at sf_cold
----------------------------------------------

With the KLU solver option the whole-macro transient stopped at sf_cold with
'timestep too small' on the bias nodes, 33 ns after the header was enabled.
Without KLU, but with the default reltol of 1e-3 that halves the run time,
it stopped in the same way at the fall of rstd, when all 64 cells regenerate
at once. The macro bench then ran with the configured gear integration and
reltol of 1e-4, which passes there, and without KLU. The sleep bench, which
has no such event, keeps reltol at 1e-3. Sections 4.4 to 4.6 give the cure
and the present settings.

4.2 Macro bench measured nothing
--------------------------------

The first run of the macro bench saved the key and storage nodes but not the
supplies, so every measure that scaled with v(vdda) failed after 24 minutes of
simulation. The supplies are saved now. The measures were then developed on a
saved raw file of one run, outside the sign-off folders, before the bench ran
again.

4.3 Operating points that did not converge
------------------------------------------

The first whole sign-off run failed in three ways: the array's operating point
at ss, 1.32 V, -40 C did not converge for two of eight seeds (gmin and source
stepping both failed), the macro's operating point at ss_cold did not converge
and its transient then ran past the 30-minute time-out, and one macro run at
ff_hot stopped with 'timestep too small'. Every node now has 1 Tohm to ground
(the rshunt option), which lets the operating points converge at once, and
the macro bench may run for 60 minutes. The next whole run completed every
bench at every corner.

4.4 Bias pin pulled down in under a nanosecond
----------------------------------------------

Macro runs with trtol 20 or reltol 1e-3 stopped with 'timestep too small' on
ibias at sf_cold (511 ns) and ss_cold (347 ns), and on clk at tt (1.85 us).
The pin was suspected first. It holds a few fF, and at the wake the pass
switch pulled it from vdda to the mirror level at 2.2 to 6.6 V/ns and drew
5 to 9 uA from the bias line (header bench, five corners). The pass switch
now has its own enable, raised by a long PMOS over about 2 ns, and the pin
falls at 0.23 to 1.1 V/ns with a kick under 3 uA. pg comes 1 to 3 ns later
than before (40.6 ns at ss_cold), and the header's sleep leakage is unchanged
(92.5 nA at ff_hot).

A capacitor of 20 to 100 fF on the pin was tried first. Its charge lands on
nbias when the switch closes and steps the header on, so the island ramp at
tt shortened from 27 to between 16 and 11 ns. It was not adopted.

The pin was not the cause of the stops (Section 4.5). The two stops on ibias
were not reproduced on the landed netlist in six runs cut short after the
event (seeds 1 and 2, ss_cold to 420 ns with trtol 20, sf_cold to 600 ns with
trtol 20 and with reltol 1e-3).

4.5 Newton failing at every step size
-------------------------------------

Every stop of the macro bench had the same form. Newton failed at one step
and then at every shorter one down to 1.25e-12 of the maximum step, and 100
iterations a step (itl4) did not help. The stops came where many nodes
switch within one step: the fall of rstd, when all 64 cells regenerate, and
the flops of the sequencer just after a clock edge at ss_cold. The step
before the stop at sf_cold was 290 ps, taken while rstd fell.

The node named in the message is the first device in netlist order that
asked for limiting in the failed iteration, not the cause. The bench's bias
mirror is the first device of the deck and the clock inverter the next, so
the stops were reported on ibias and clk, and later on the bias reference
(xbias.bref) and the clock buffer (xhost.clk_b). A 1 pF capacitor on bref
left the stop at 415 ns unchanged. In the ngspice source a failed step is
retried without a return to the last accepted solution, and the OSDI
interface evaluates the models at the previous iterate, so each shorter
attempt starts from the failed one. That would explain why shorter steps
never recover.

The table below lists the runs on the present netlist (1 ns maximum step
unless given). The runs with reltol 5e-4 and 2.5e-4 show that a tighter
tolerance does not by itself make a run safe. Only the configured gear
integration at reltol 1e-4 has run at every corner with both seeds.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Settings
     - Result
   * - gear, reltol 1e-3, 5 ns steps, tt
     - stop at the rstd fall, 393.7 ns
   * - gear, reltol 1e-3, 2 ns steps, tt
     - stop at the rstd fall, 393.7 ns
   * - gear, reltol 1e-3, 5 ns steps, KLU, tt
     - stop after a clock edge, 229.9 ns
   * - gear, reltol 1e-3, tt
     - ran, 6327 time points
   * - gear, reltol 1e-3, KLU, ss_cold
     - seed 1 stopped after a clock edge at 1.012 us, seed 2 ran
   * - gear, reltol 5e-4, KLU, ss_cold seed 2
     - stop at the rstd fall, 415.4 ns
   * - trapezoidal, reltol 1e-3, 5 ns steps, tt and sf_cold
     - ran, 4548 and 4500 time points
   * - trapezoidal, reltol 1e-3, 5 ns steps, ss_cold
     - stop during the island ramp, 255.0 ns
   * - trapezoidal, reltol 1e-3, KLU
     - sf_cold ran with both seeds; ss_cold seed 2 stopped after a clock edge
       at 431.6 ns
   * - trapezoidal with xmu 0.3, reltol 1e-3, KLU, ss_cold seed 2
     - stop at the rstd fall, 395.4 ns
   * - trapezoidal, reltol 5e-4, KLU
     - ran at tt, ss_cold and ff_hot with both seeds (6080 to 6279 time
       points); sf_cold seed 1 stopped at the rstd fall, 394.2 ns
   * - trapezoidal, reltol 2.5e-4, KLU
     - sf_cold ran with both seeds (7308 and 7486 time points); ss_cold
       stopped at the rstd fall with both seeds, 395.6 ns
   * - gear, reltol 1e-4 (configured)
     - ran at tt and ss_cold (13105 and 13853 time points, seed 1)

4.6 A sine clock stalled the solver
-----------------------------------

A host clock made of a 50 MHz sine squared by a kit inverter, which puts no
breakpoint at each edge, stopped at 39.5 ns at tt with the landed reltol of
1e-4 (xhost.clk_b). Newton failed where the inverter's slow input entered its
switching region after a 1 ns step. The host clock is now a pulse with
200 ps edges through a kit buffer pair.

4.7 New devices change every mismatch draw
------------------------------------------

Draws follow netlist order, and the header comes before the array in every
deck, so a device with mismatch added to the header gives every cell another
draw. A two-instance test deck showed that an instance with mm_ok=0 draws
nothing, while a cap_cmim left at its default mm_ok=1 shifts the draws of the
devices after it. Any such change, like a re-sized cell, gives each seed a
new response, so flips are only ever compared against an enrollment of the
same netlist.

4.8 Sleep bench stopped at a slow, cold crossing
------------------------------------------------

At the crossing ss_cold_bcs (ss transistors with bcs passives, 1.08 V,
-40 C) the sleep bench stopped with 'timestep too small' at 91 ns on
xhost.clk_b, just after a clock edge, and gave no figures. The bench runs at
reltol 1e-3, and at slow process and -40 C the flops of the sequencer stop
Newton after a clock edge, as in Section 4.5. The same deck with reltol 1e-4
ran to the end and read 0.095 nA. The sleep rows are judged at ff_hot only,
so CI is not affected. The bench is unchanged, and a run of it at a slow,
cold corner needs reltol 1e-4.

4.9 Array bench over its run-time budget
----------------------------------------

One array run of five power-ups took about 2.6 CPU minutes at tt, so the
40 runs of CI took about 100 core-minutes against the plan's 40. Each pass
set its supply with alterparam, whose reset parses the kit's model libraries
again, about 10 s a pass. The supplies and logic pulses are now altered in
place, which gives the same bits and M2 differences at tt (seed 1), and the
passes run at trtol 20, which takes 205 instead of 280 time points a pass
with the same bits and M2 differences within 4 mV. At reltol 1e-3 the M2
differences moved by up to 22 mV and three bits changed (tt, seed 1), and
with trtol 20 as well the run stopped with 'timestep too small' on the bias
reference, so the array keeps reltol 1e-4. A run now takes about 1.5 CPU
minutes at tt (179 s of CPU for two seeds, ``signoff sim signoff/pufrise.toml
array --corner tt --samples 2``, 2026-12-24), so the 40 runs take about 60
core-minutes. An iteration costs about 13 ms for some 1700 PSP devices, and
KLU in place of the default sparse solver took 19.9 s for a pass against
18.9 s (tt, seed 1, the deck before trtol 20), so the run is bound by the
evaluation of the kit's device models and not by the solver.

4.10 Macro runs stopped by the time-out
---------------------------------------

In the whole run of 2026-12-24 on 8 cores the ten macro runs started eight
at a time beside other simulations. The two at ff_hot finished after 57
minutes of wall time, and those at tt, ss_cold and sf_cold were stopped by
the bench's time-out of 60 minutes, so their rows gave no figure. The
time-out is now 120 minutes. A run takes about 20 CPU minutes alone at tt.

4.11 The node named in a stop is the first free node of the deck
----------------------------------------------------------------

The stops were reported on xbias.bref, ibias, xhost.clk_b and clk. These are
the fifth, sixth, eighth and ninth nodes of the deck, after vdda, vddd, vbias
and vbref, which sources fix, and the message names the first node that
failed the convergence test. A trapezoidal run at reltol 1e-3 with 5 ns steps
(ss_cold, seed 2) stopped at 90.94 ns, 0.8 ns after a clock edge. It stopped
there, with the same 221 time points, with rshunt 1e10 instead of 1e12, with
gmin 1e-10, with KLU and with itl4 1000. With itl4 1000 each of the twelve
shorter attempts used all 1000 iterations. So a shunt, a capacitor on the
named node, another solver or more iterations would not have mended it. The
failed step was 183 to 366 ps long and spanned the ripple through the
sequencer's counter logic (count_next1, then the D inverters of x112 and
x113, 0.9 to 1.0 ns after the edge). The configured gear run at reltol 1e-4
crosses that ripple in 25 ps steps. The kit's PSP 103 Verilog-A has no
$limit, so nothing bounds a Newton update, and the first attempt at the
operating point already gives NaN on xbias.bref before gmin stepping
converges (seen with ``set ngdebug``). No bench node, and no pin
capacitance in the IP, was changed for the stops.

4.12 Longer steps stopped at events between clock edges
-------------------------------------------------------

Gear at reltol 1e-3 with 5 ns steps at most stopped twice. At tt, seed 1, it
stopped at 30.7 ns, in the step after a 110 ps step, 0.6 ns after the clock
edge that releases the reset synchroniser. At ss_cold, seed 2 (with itl4
1000), it stopped at 277 ns, late in the island ramp and 7 ns after a clock
edge, in the step after steps of 1.1 to 1.6 ns. With 1 ns steps the same
settings ran at tt, ss_cold and sf_cold (seed 1) but stopped at sf_cold,
seed 2 (Section 4.15). The 1 ns step saves nothing at the edges, where the
truncation error sets the steps, but it bounds the step into events that no
clock edge precedes, such as the end of the island ramp and the rstd fall.

4.13 Looser truncation stopped after the first clock edges
----------------------------------------------------------

At ss_cold, seed 2, with 5 ns steps and itl4 1000, trapezoidal integration
at reltol 1e-3 stopped at 90.9 ns and gear at reltol 1e-3 with trtol 20 at
130.5 ns, both in the gate ripple after a clock edge. Trapezoidal at reltol
1e-3 took 28% fewer time points than gear in Section 4.5, and trtol 20 would
take about 30% fewer, but neither is safe here.

4.14 Settings that bought nothing
---------------------------------

- Newton tolerance. reltol 1e-3 with trtol 2 and reltol 1e-4 with trtol 20
  give the same truncation tolerance, and took the same 9623 time points at
  sf_cold (seed 1), with 50251 and 53197 iterations. The time points, not
  the iterations a step (4.0 to 4.8 a step tried in every run), set the run
  time.
- itl4. The stopped runs' counts show that ngspice gives every transient
  step at least 100 iterations, whatever itl4 says. 300 let the tt run of
  Section 4.12 past 30.7 ns, but only because that run took another path from
  29.9 ns on, and 1000 did not help at ss_cold (Section 4.11).
- newtrunc. The kit's ngspice is built with the predictor, so the option is
  taken, but at reltol 1e-3 it took 1461 time points to 450 ns against 1459
  without it (ss_cold, seed 2).
- Gear of order 3 (maxord 3) at reltol 1e-4 had used more than 32 CPU
  minutes at ss_cold (seed 2) when it was stopped, more than the 31.5 that
  trtol 2 took for the whole run.
- A smaller circuit, a shorter stop or an earlier wake. The cycle is 96
  clocks, set by the sequencer. The wake at 185 ns keeps one clock of margin
  after the earliest that the sequencer takes after reset, and the run stops
  when busy falls after the power-down.

4.15 The default trtol stopped at sf_cold
-----------------------------------------

Gear at reltol 1e-3 with the default trtol of 7 and 1 ns steps took 6367 to
6532 time points and 35 to 38 thousand Newton iterations a run, against 13.6
thousand and 71 thousand at reltol 1e-4, with the same figures: first_bit_ns
285.22 and 285.24 against 285.23 and 285.24, and energy_pj 24.99 and 24.85
against 24.91 and 24.84, at tt. It ran at tt, ss_cold and sf_cold with seed
1, and at ss_cold with seed 2, but stopped at sf_cold, seed 2, at 1.612 us,
1.6 ns after a rising clock edge of the read-out (on xbias.bref, Section
4.11). The edges of the host clock take about 45 of the 66 time points of
each clock period, chiefly in the gate ripple after the rising edge, so a
run crosses some 190 ripples, and a setting must cross every one. At tt,
seed 1, one of the 64 cells also resolved the other way than at reltol 1e-4,
so the key of ``make key`` follows the solver in that cell.

4.16 Macro bench at trtol 2
---------------------------

The macro bench then ran gear at reltol 1e-3 with trtol 2 and 1 ns steps
at most, set by its own ``.option`` line, which is 2.9 times the configured
truncation tolerance. It ran at all five corners with seeds 1 and 2,
sf_cold seed 2 included, with 9042 to 9923 time points and 45 to 52
thousand Newton iterations, 30% fewer than at reltol 1e-4, with the same figures: at tt,
first_bit_ns 285.234 and 285.239 against 285.233 and 285.239, energy_pj
24.90 and 24.83 against 24.91 and 24.84, and the same key in every cell.
That is about 14 CPU minutes a run on an idle machine, against 20 at
reltol 1e-4 and the plan's 6, so the bench stayed over its budget
(Section 4.17 ends this setting).

4.17 trtol 2 stopped once the sequencer was synthesised again
-------------------------------------------------------------

The le enable latch of the sequencer was changed for a hold miss in the
stock flow (Section 7.1), which gives a new gate netlist. With it the macro
bench at reltol 1e-3 and trtol 2 ran at sf_cold (seeds 1 and 2) and at
ss_cold (seed 2), but stopped at ss_cold, seed 1, with 'timestep too small'
at 1.807 us on xhost.clk_b, in the gate ripple after a rising clock edge of
the read-out (``signoff sim signoff/pufrise.toml macro --corner
ss_cold,sf_cold --samples 2``, 2026-12-24). The setting depended on the
exact ripple of one netlist, so the bench is back at the configured gear
integration at reltol 1e-4, and the run time of Section 4.16 is given up.

4.18 The present cell stopped in the island ramp at ss_cold
------------------------------------------------------------

With the present cell, the 44 um header, KLU and the ideal bench clock, the
whole sign-off run (``.ci/run`` on a clean clone, 2026-12-24) ran nine of
the ten macro runs, but ss_cold, seed 1, stopped with 'timestep too small'
at 275.8 ns on ibias, about 30 ns into the island ramp, with Newton failing
at every step size as in Section 4.5. The same deck without KLU stopped at
the same time (on xbias.bref), so the solver was not the cause. With the
kit buffer pair driving clk, or with KLU, the ideal clock and 0.5 ns steps
at most, the run passed 400 ns. The bench now takes 0.5 ns steps at most,
which also reached 400 ns in less CPU time than the stopped run took to
reach 275.8 ns (355 against 654 s, both with other runs on the machine).

5 Layout
========

5.1 Extracted tile leaned towards one bit
-----------------------------------------

The first drawn cell gave qb 16.6 fF and q 12.5 fF. The track of qb in each
gate channel lay next to the word-line tracks, and qbn ran beside qb over the
whole qb half to reach the bit-line gate. In the tile bench the M2 difference
of every cell moved by 4.5 to 7.1 mV towards q, and 17.2% of the bits
differed from the schematic (tt, mean of 8 seeds). q and qb now share their
home tracks, take short crossing tracks of their own, and every track of the
q half is extended to the mirror image of its qb twin. The channels also keep
q apart from qn. The extracted cell carries 10.9 fF on q and 11.1 fF on qb,
and the tile bench reads 1.6% (mean of 8 seeds, 0 to 6.25%).

5.2 Extracted and schematic tiles drew unlike mismatch
------------------------------------------------------

With its devices sorted into schematic order the extracted tile still gave
M2 differences unrelated to the schematic's, and 56% of the bits differed.
The kit's MOS models take a device's draw from another set of random numbers
when source and drain areas are given than when the model computes them, so
an extracted device never got its schematic twin's draw. Both tiles are now
simulated with areas given: the extracted ones, and for the schematic those
that the model computes itself. The schematic, shuffled with its fingers split
and sorted back, gives 0% and equal M2 differences against itself.

5.3 Metal2 area at the rail vias
--------------------------------

The first tile had 30 Metal2 minimum-area errors (M2.d) where the Metal3
lines of the ring join the Metal1 rails, because the Metal2 between Via1 and
Via2 was only the size of the vias. It is now 0.4 by 0.4 um.

5.4 Tile power-up stopped at ss_cold
------------------------------------

With the header gate driven through 1 kohm and no other load, the schematic
tile stopped at ss_cold (seed 1) with 'timestep too small' on hgate, 16 ns
into the gate ramp. The gate now carries the 10 fF wire load of the header's
gate, and the tile bench runs at ss_cold and ff_hot as well (0% and 3.1%,
two seeds each, outside CI).

5.5 Drawn cell keeps more of its previous state
-----------------------------------------------

With the extracted cell in the cell bench (tt, seeds 1 and 2) the remanence
is 11.6 mV against the row's 1 mV (0.00001 mV on the schematic), and the
evaluation charge is 54 fC against 25 fC on the schematic. A first drawn cell
with q coupled 3.8 fF to qn gave 24.9 mV. The minimum-width devices get
dogbone contacts, so their junction areas are about twice those that the
model assumes for a schematic, and each storage node carries about 11 fF of
extracted capacitance that the schematic has no estimate for. The storage
nodes therefore start the second wake with 135 mV instead of 93 mV. The
cell of Section 3.13, drawn again by hand (pufrise layout, Section 1),
meets the row at every corner (pufrise verification records, Section 3).

5.6 Drawn cell flips more than its schematic
--------------------------------------------

The re-sized cell, drawn and extracted, gave 7.6% flips at tt (array bench,
mean of seeds 1 to 8, 0 to 14.1%) against 4.3% for its schematic with 10 fF
of estimated wiring on each storage node. The crossing tracks of q and qb
lay in the same order in both gate channels, so qb ran next to both word
lines and carried 0.28 fF more than q. With the tracks in opposite order the
two nodes differ by 0.06 fF and the flips are 6.5% (same seeds), still
above the row's 5%. Two trials on copies of the extracted netlist explain
little more: the storage-node to inverter-output coupling (2.0 fF) moved to
ground gave 6.6% and the junction areas left to the model 7.4% (seeds 1 to
4 only, against 6.3% for the drawn cell on the same seeds), and the q to qb
coupling (2.8 fF) moved to ground gave 9.6% at ss_cold (seeds 1 to 6,
against 8.1% drawn). The kit draws
mismatch from other random numbers when junction areas are given, so the
drawn and the schematic array are not compared under the same draws, and
the spread of a mean over eight seeds is about 1.8%. The drawn cell gives
7.8% at ss_cold, 5.9% at ff_hot, 5.7% at sf_cold and 6.1% at fs_hot (means
of seeds 1 to 8), and the flips row stands in signoff/pending.

5.7 Tile power-up stopped at tt
-------------------------------

With the re-sized cell the schematic tile stopped at tt (seed 5) with
'timestep too small' on hgate, 14 ns into the gate ramp, although the gate
carried its wire load. The gate is now driven through 10 kohm, nearer the
starved driver of the header than 1 kohm, and a 50 fF gate load passed as
well. The tile bench then reads 1.6% at tt (mean of 8 seeds).

5.8 Dummy gates on the rails failed LVS
---------------------------------------

The hand-drawn cell mirrors the bit-line gate on qbn with a dummy pair of
the same size on qn, so that both buffer outputs carry the same junctions.
With the dummy gates on vss and vddi, as a dummy is usually tied off, the
LVS of signoff reported one NMOS and one PMOS more in the layout than in the
schematic and left qn unmatched: it drops a device only when its drain, gate
and source share one net. The dummy gates are now tied to qn, which adds
their gate capacitance to qn as the bit-line gate's channel adds to qbn, and
both cells match.

5.9 Shorted dummies stopped the tile bench
------------------------------------------

The tile bench sorts the extracted devices into the schematic's order, so
that both draw the same mismatch (Section 5.2). With the dummies of Section
5.8 the extracted tile held 648 devices after merging fingers against 576
in the schematic, and the sort stopped. pufrise/netlist.py now sets aside
every device whose drain, gate and source share one net and writes it after
the matched devices, so the matched devices keep their draws. A dummy with
one terminal on another net still stops the sort, as any unmatched device
does.

6 Model
=======

The figures of this section come from the model bench and the model_timing
bench at tt (``signoff sim signoff/pufrise.toml model --corner tt`` and the
same for model_timing, 2026-12-24) and from plain ngspice runs of the same
decks, all with the extracted puf_cell and the schematics of the other blocks.

6.1 Settled M2 difference did not predict the bits
--------------------------------------------------

The first offsets were each cell's settled M2 difference, with delayed reset
held high, divided by its M2 gain. Their sign agreed with the bits read from
the power-up in only 55 and 54 of 64 cells (seeds 1 and 2), against the 62
of the model_bits row. Once the loads are cut in M3, the cross-coupled pair
adds an imbalance of its own, which outweighs the M2 difference in about one
cell in seven. The offsets are now the threshold step on the q-side diode
load (N2) that balances each cell through the whole evaluation. Two
power-ups with N2 raised and lowered by 1 mV are interpolated at the last
point at which both storage-node differences are still within 50 mV, and a
cell that decides alike in both runs keeps the sign of those decisions.

6.2 Evaluation from an operating point decided differently
----------------------------------------------------------

A cheaper evaluation, started from an operating point with the island up
and the cells in M1, decided as the power-up from the header in only 58 of
64 cells (seed 1). Released after a settled M2 it agreed in 62 and 64
cells (seeds 1 and 2), so one seed was at the row's limit before any noise.
M2 lasts 3.8 ns, too short to erase the state that M1 leaves, as the
remanence row shows. Both evaluate runs therefore repeat the whole power-up
from the header with the stimulus of the bits run.

6.3 Gain referred to N1 varied threefold
----------------------------------------

Referred to the threshold of N1, the M2 gain ranged from 0.16 to 0.91 over
the 64 cells (seed 1, operating point with delayed reset held high). N1
works in weak inversion in M2, so its own threshold draw sets its
transconductance. Referred to N2 the gain ranges from 1.37 to 2.57, with a
spread of 13%, so the noise of one cell refers to the input of every cell.
The offsets and the noise figure are referred to N2.

6.4 One read a bit was far over the run-time budget
---------------------------------------------------

Read through the one column mux of pufrise_analog, a bit took about 80 time
points and 6 s of CPU time, because every time point evaluates all of the
array's devices, so 64 reads would take about 6 CPU minutes a seed. The
bench gives every column its own column mux and latch, each connected to its
own bit line only, so every bit line carries one mux gate as in the macro,
and reads one row a clock with le held high, 8 reads in all. A seed still
takes about 3.7 CPU minutes (bits run 95 to 122 s, both evaluate runs 48 to
69 s, seeds 1 to 8 on a machine shared with other simulations), against the
plan's 1.5, and this stays open. The model_timing bench takes about 7.5 CPU
minutes a seed, 7.4 of them in the whole-macro run to the first valid bit,
against the plan's 6.

6.5 Offset file passed down from a parent
-----------------------------------------

Icarus 13 refused to bind a ``parameter string`` of pufrise_analog to a
parameter of the module around it ("Unable to bind variable"). OFFSET_FILE
is an untyped parameter, which Icarus passes down and the model opens as a
file name.

6.6 Noise analysis with the transient saves
-------------------------------------------

Run in the same deck as the transients, the noise analysis saved nothing
after their save list, and it did not run while its input source had no AC
value. The noise now runs in a deck of its own with the default saves, and
vdda carries an AC value of 1 in every deck of the bench.

6.7 Noise referred through the gain of one cell
-----------------------------------------------

The noise figure was first the output noise of cell (0, 0) divided by that
cell's own M2 gain at the delayed-reset fall. That gain follows the cell's
M2 difference, and over seeds 1 to 8 it ranged from 0.93 (seed 3, where the
cell sat at -55 mV) to 1.79, while the output noise moved only from 0.63 to
0.79 mV. The noise figure therefore ranged from 0.30 to 0.85 mV, and
noise_unstable_pct from 0 to 10.9%, chiefly with the state of one cell. The
gains of all 64 cells at the fall range from about 0.45 to 4.6, so the
output noise is now divided by their median. The gain of the settled M2
state would need two more operating points of the array, about 30 s of CPU
time a seed.

7 Logic and flow
================

7.1 Reset release seen as a clock-gating hold miss
--------------------------------------------------

The first run of the stock flow on the sequencer ended with a hold slack of
-4.01 ns at the fast corner (``bash flow/run_flow.sh``, 2026-12-24, routed
layout with extracted parasitics). The le enable latch was cleared by the
synchronised reset, so synthesis folded reset_n into the latch gate. The
timer then took the reset release, which comes just after a rising edge, for
a gate enable that changes while clk is high and must wait for the falling
edge. Hold repair filled the reset net with delay cells and still missed.
The latch is now open only while clk is low and is cleared through its data
input, which state and count hold low in reset, and rst_n clears le at the
output gate, where it has no hold relation to clk. The next run gave a worst
hold slack of 0.124 ns (fast corner) and a worst setup slack of 4.889 ns
(slow corner) with no routing violation, and the directed sequencer test
still passes.

7.2 Offset check of the logic bench followed the model's noise
--------------------------------------------------------------

The logic bench checks that at least 32 cells lie more than six noise sigma
from zero and read as their offset's sign. Its offsets were drawn (sigma
4 mV) when the model's default noise was 0.2 mV. When that default became
the measured 0.4 mV, only 28 cells counted and the check failed
(``bash tests/logic/run_bench.sh``, 2026-12-24). The bench now sets the
model's noise to the 0.2 mV its test input was made for.

