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

3 Benches
=========

3.1 KLU stopped the macro bench at sf_cold
------------------------------------------

With the KLU solver option the whole-macro transient stopped at sf_cold with
'timestep too small' on the bias nodes, 33 ns after the header was enabled.
The same deck with the default sparse solver runs through. KLU saved only
about 10% of the run time, so it was taken out of the solver options.

3.2 Macro bench measured nothing
--------------------------------

The first run of the macro bench saved the key and storage nodes but not the
supplies, so every measure that scaled with v(vdda) failed after 24 minutes of
simulation. The supplies are saved now. The measures were then developed on a
saved raw file of one run, outside the sign-off folders, before the bench ran
again.
