=============================
pufrise cell and tile layout
=============================

1 Design
========

puf_cell and puf_tile are drawn by one Magic script, layout/puf_tile.tcl,
from the kit's device generators. ``make layout`` writes
build/layout/puf_cell.gds and build/layout/puf_tile.gds, and ``make pictures``
renders the two pictures below from them.

.. image:: puf_cell.png

The cell has a row of NMOS devices below a row of PMOS devices in one n-well,
between a vss rail with substrate taps and a vddi rail with well taps. Every
device size is taken from one table at the top of the script, which holds the
sizes of ip/puf_cell.spice. Placement and wiring are computed from the
generated devices, so a re-sized cell is an edit of that table and a rerun.
Two other size sets, with channels of 1 to 3 um, widths up to 1 um and three
or four diode-load fingers, were drawn that way, and both passed DRC and LVS
against a schematic of the same sizes.

Drains and sources of each row are wired on Metal1 into a channel of
horizontal Metal2 tracks on the outer side of the row, and gates into a
channel between the rows. Vertical Metal3 straps join the tracks of q, qb,
qn and qbn. The bit line is a Metal3 line at the right edge of the cell, and
rst, rstd, wl and wlb are Metal2 tracks across the whole cell.

2 Matching
==========

The q half is drawn on the left of the cell axis, and the qb half is its
mirror image, so every matched pair (P1/P2, P3/P4, N1/N4, N2/N5, N3/N6 and the
two output inverters) is one generated device placed twice, with vertical
gates in both places. q and qb share one track in each channel, q on its own
half and qb on the other, so that both see the same neighbours. Where q or qb
reaches a gate in the other half it takes its own short crossing track. The
two crossing tracks are in opposite order in the NMOS and PMOS gate channels,
so that q runs next to wlb and qb next to wl. Drawn in the same order in
both channels, qb carried 0.28 fF more than q, most of it to the word lines,
and the array's flips at tt were 7.6% instead of 6.5% (array bench, extracted
cell, mean of seeds 1 to 8). Every
track of a q-side net is extended to the mirror image of its qb-side twin, so
the metal on q and qb is equal, and qn carries an open stub that mirrors the
run of qbn to the bit-line gate. In the drain and source channels the track
of q lies next to the devices and that of qn beyond nl or pq, which keeps
the coupling from the inverter outputs back onto the storage nodes low.

The bit-line gate (NT, PT) sits beyond the qb half. It loads only qbn, as in
the schematic.

The extracted cell gives the wiring capacitances below, summed over every
coupling that Magic reports (extraction of signoff 1.6c, as used by every
bench). The largest single terms are q to qb (2.8 fF) and each storage node
to its own inverter output (2.0 fF), along the Metal3 straps.

========  ===============
Net       Capacitance (fF)
========  ===============
q         9.8
qb        9.8
qn        5.3
qbn       6.1
========  ===============

3 Tile
======

.. image:: puf_tile.png

puf_tile places the cell 6 by 6, with odd grid rows mirrored about their
lower edge, so that neighbouring rows share a rail. Grid rows and columns 0
and 5 are the dummy ring. Metal2 bridges join rst, rstd, wl and wlb between
neighbouring active cells only. Ring cells hold rst, rstd and wlb at vddi and
wl at vss: in the side columns through two Metal3 lines that run the full
height and also join every vddi and vss rail, and in the top and bottom rows
through short Metal3 ties to the rail of the cell. Two Metal3 spines over the
first active column join rst and rstd of the four active rows.

The ports of puf_tile are labelled on metal in the top cell, in the order of
ip/puf_tile.spice.

==========  =====  =================================================
Port        Layer  Function
==========  =====  =================================================
vddi        M3     Island supply, side-column line
vss         M3     Ground, side-column line
rst         M3     Reset of the active cells, spine
rstd        M3     Delayed reset of the active cells, spine
wl0 - wl3   M2     Word lines of active rows 0 to 3
wlb0 - wlb3 M2     Inverted word lines of active rows 0 to 3
bl0 - bl3   M3     Bit lines of active columns 0 to 3
==========  =====  =================================================

The ring's bit lines (bldl, bldr) are internal.

4 Verification
==============

signoff/puf_tile.toml lists puf_cell and puf_tile with their layouts and
schematics. The kit's KLayout deck finds no error in either, and netgen
matches both with their schematics. The cell measures 19.7 by 16.5 um and the
tile 118.0 by 99.2 um.

The tile_resolved row runs bench/powerup.sp on the extracted tile. A kit PMOS
header switch from vdda ramps the island with kit MIM decoupling, puf_rstgen
drives rst and rstd, and the bench prints the active cells left unresolved at
the end and the mean M2 difference when rstd falls.

The tile bench of signoff/pufrise.toml (``python3 -m pufrise.tile``) powers
the extracted tile and then its schematic up in the same deck under the same
seed, and prints the share of the 16 active cells whose bit differs
(diff_pct), the mean M2 difference of the extracted tile (dv_m2_mv) and the
mean shift of the M2 difference from schematic to layout (m2_shift_mv).
Before simulating, pufrise/netlist.py merges the extracted fingers, matches
every extracted net to its schematic net by colour refinement of the device
graph, and writes the devices in the schematic's expansion order, so that
each device takes its schematic twin's mismatch draw. Ring cells that
connectivity cannot tell apart (such as the six cells on bldl) take their
draws in the order of first appearance, which cannot change a result because
they are connected alike and never evaluate.

The kit's MOS models draw a device's mismatch from another set of random
numbers when junction areas are given. Both tiles are therefore simulated
with areas given: the extracted ones, and for the schematic those that the
model computes for itself (pufrise.netlist.junctions, checked against the
model on one device of one and of twelve fingers).

The table below gives the results of the drawn tile. tile_resolved comes from
``signoff run signoff/puf_tile.toml`` and tile_extracted from
``signoff sim signoff/pufrise.toml tile --corner tt --samples 8``, both on
the extracted layout of the cell sizes in ip/puf_cell.spice.

================  ==================  ===========================================
Row               Limit               Result
================  ==================  ===========================================
tile_resolved     0 cells             0 at tt, ss_cold and ff_hot, 2 seeds each
tile_extracted    mean at most 10%    1.6% (0 to 6.25% over seeds 1 to 8), tt
================  ==================  ===========================================

The M2 difference moves by 0.3 to 3.4 mV on average from schematic to layout
under the same draws, against a spread of 17 to 27 mV. The planted fault
tests/faults/tile_metal.patch adds a Metal2 line on q alone and must make
tile_extracted fail.
