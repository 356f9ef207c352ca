=============================
pufrise cell and tile layout
=============================

1 Design
========

puf_cell and puf_tile are drawn by one Magic script, layout/puf_tile.tcl.
Every device comes from the kit's generators (sg13_lv_nmos and
sg13_lv_pmos) and is placed by hand at coordinates computed from the
generated extents; every wire is drawn explicitly, and there is no router.
The script reads the width, length and finger count of each device from
ip/puf_cell.spice when it runs, so a re-sized schematic needs only
``make layout``. ``make pictures`` renders the two pictures below from the
GDS files.

.. image:: puf_cell.png

The cell is mirrored about its vertical axis: the qb half is the mirror
image of the q half, but for the bit-line gate and the wiring of its dummy
(below). The bit line is a Metal4 line on the axis. From the vss rail up,
the cell holds two rows of diode-load fingers (N2, N5) with the load
switches (N3, N6) beside them, a row with N1 and N4, the buffer NMOS and the
bit-line gate NMOS, a band where the two halves are cross-coupled, a row
with P3 and P4, the buffer PMOS and the bit-line gate PMOS, and the reset
pull-ups P1 and P2 beside P3 and P4 under the vddi rail. The substrate taps
lie under the vss rail and the well taps under the vddi rail. rst, rstd, wl
and wlb are Metal3 lines across the whole cell, over the devices, each at
the same height in both halves.

N1, N2 and P3 start next to the axis, so the pairs that decide (N1/N4,
N2/N5, P3/P4) are the devices nearest to it. The fingers of each load are
folded into two rows, the upper one taking an odd finger, and their gates
run through both rows as one poly line to a poly bar above; the nl bar lies
between the rows. Parallel instances in the schematic (such as xmn2a to
xmn2d) are read as the fingers of one device. A Metal2 spine over the first
contacts of N1, N2 and P3 carries q (qb in the other half) from the loads up
to P3. The gates of N1 and P3 are one poly strip, and so are the gates of
the buffer pair. Two Metal1 lines cross the band: the qb line joins the qb
spine to the strip of N1 and P3 and to the qb buffer, and the q line one
level higher joins the q spine to the strip of N4 and P4 and to the q
buffer. Each storage node thus reaches one gate strip at the lower level and
one at the upper.

The bit-line gate (NT, PT) sits in the qb half, passing qbn. Its mirror
image in the q half is a dummy pair of the same size with drain and source
on qn. The dummy gates are tied to qn as well: the LVS of signoff drops a
dummy only when drain, gate and source share one net, and with the gates on
vss and vddi it reported one NMOS and one PMOS more in the layout than in the
schematic and an unmatched qn. A Metal3 stub on qn mirrors the bit-line stub
that joins the bit-line gate to the axis.

2 Matching
==========

The extracted cell gives the wiring capacitances below, summed over every
coupling that Magic reports (``signoff extract signoff/puf_tile.toml
puf_cell``, signoff 1.6c, the layout of the sizes in ip/puf_cell.spice).
The device junctions and gates are not included.

========  ===============  =========================================
Net       Wiring (fF)      Largest couplings (fF)
========  ===============  =========================================
q         4.67             vss 1.71, qb 1.17, nl 0.61, vddi 0.54
qb        4.68             vss 1.83, q 1.17, nlb 0.61, vddi 0.46
qn        1.51             vss 0.53, vddi 0.37, wl 0.19, q 0.16
qbn       0.96             bl 0.47, vss 0.16, vddi 0.12, qb 0.07
========  ===============  =========================================

q and qb differ by 0.01 fF. In the extracted tile of the sign-off run below,
q and qb of each of the 16 active cells differ by 0.004 to 0.021 fF. qn
carries 0.55 fF more than qbn: the Metal2 riser that ties the dummy gates
to qn crosses the wl and wlb lines, while qbn reaches the word lines only
through the bit-line gate's pads. Each storage node couples to its own
buffer output by 0.16 fF (q to qn) and 0.07 fF (qb to qbn).

3 Tile
======

.. image:: puf_tile.png

puf_tile places the cell 6 by 6. Odd grid rows are turned by 180 degrees,
as in "A Design of 2-Stage Voltage Ramp-Up SRAM Physical Unclonable
Function" (Section II.3), so that the q half changes sides from row to row
and a gradient across the tile favours q in one row and qb in the next.
Neighbouring rows share their rails, and the bit lines of each column join
on the axis. Grid rows and columns 0 and 5 are the dummy ring, in the order
and with the nets of ip/puf_tile.spice.

Metal3 bridges join rst, rstd, wl and wlb between neighbouring active cells
only. Over the side columns, two Metal4 lines run the full height: the vddi
line joins every vddi rail and holds the ring's rst, rstd and wlb high, and
the vss line joins every vss rail and holds the ring's wl low. The ring
cells of the top and bottom rows tie their own lines to their rails with
short Metal4 lines. Two Metal4 spines over the first active column join rst
and rstd of the four active rows.

The ports of puf_tile are labelled on metal in the top cell, in the order
of ip/puf_tile.spice.

============  =====  =================================================
Port          Layer  Function
============  =====  =================================================
vddi          M4     Island supply, side-column line
vss           M4     Ground, side-column line
rst           M4     Reset of the active cells, spine
rstd          M4     Delayed reset of the active cells, spine
wl0 - wl3     M3     Word lines of active rows 0 to 3
wlb0 - wlb3   M3     Inverted word lines of active rows 0 to 3
bl0 - bl3     M4     Bit lines of active columns 0 to 3
============  =====  =================================================

The ring's bit lines (bldl, bldr) are internal.

4 Verification
==============

The cell pitch is 10.38 by 8.48 um (88.0 um2) and the tile measures 62.28
by 50.88 um. signoff prints puf_cell.area_um2 = 95.3 um2, the drawn
bounding box, which includes the half rail below the cell and the n-well
above the well taps.

``signoff run signoff/puf_tile.toml -j 2`` ends SIGNOFF PASS: the kit's
KLayout deck finds no error in either cell, netgen matches both with their
schematics, and tile_resolved is met. The tile_resolved row runs
bench/powerup.sp on the extracted tile, with a kit PMOS header from vdda,
kit MIM decoupling and puf_rstgen driving rst and rstd.

================  ==================  =========================================
Row               Limit               Result
================  ==================  =========================================
tile_resolved     0 cells             0 at tt, ss_cold and ff_hot, 2 seeds each
tile_extracted    mean at most 10%    1.56% at tt, mean of 8 seeds
================  ==================  =========================================

The mean M2 difference of the extracted tile in the same run was 5.2 and
7.9 mV at tt, 4.2 and 4.5 mV at ss_cold and 7.1 and 12.0 mV at ff_hot
(seeds 1 and 2).

tile_extracted is a row of signoff/pufrise.toml, whose tile bench powers the
extracted tile and its schematic under the same draws. ``signoff sim
signoff/pufrise.toml tile --corner tt --samples 8 -j 1`` on this drawing
gives a mean diff_pct of 1.56% (0% for six of seeds 1 to 8 and 6.25%, one
cell of 16, for the other two), an M2 difference of 4.8 to 7.9 mV and a
shift from schematic to layout of -0.27 to 0.50 mV. The extracted tile holds
two dummies a cell, whose drain, gate and source share one net, and
pufrise/netlist.py writes them after the matched devices, so the matched
devices keep the schematic's draws (pufrise design failures, Section 5.9).

The planted fault tests/faults/tile_metal.patch adds a Metal3 line over the
q half only, beside rstd and joined to q. It raises the wiring capacitance
of q from 4.67 to 6.15 fF (1.17 fF to rstd against 0.12 fF on qb), and
with the dummies set aside as above the tile bench gives a mean diff_pct
of 54.7% (37.5 to 75% over seeds 1 to 8), so tile_extracted fails.

The script was also run on four other size sets, each checked by DRC and
by LVS against a schematic of the same sizes, and all passed both. Sizes
are width over length per finger in um; devices not named keep the sizes
of the first set, which were the schematic's before the loads were
lengthened (P3, P4 2.4/0.5; N1, N4 0.15/0.3; N3, N6 1/0.3).

=====  =========================================================================================  ===============
Set    Sizes                                                                                      Pitch (um)
=====  =========================================================================================  ===============
1      N2, N5 4 fingers of 0.15/0.3; P1, P2 0.3/2.4                                               10.02 by 8.02
2      N2, N5 4 fingers of 0.3/0.5; P1, P2 0.3/3                                                  11.22 by 8.02
3      N2, N5 3 fingers of 0.3/0.4; P1, P2 0.3/1.2                                                7.94 by 8.02
4      N2, N5 4 fingers of 0.6/0.8; N1, N4 0.3/0.5; N3, N6 1.5/0.5; P1, P2 0.5/1.5; P3, P4 3/0.6  9.18 by 9.08
=====  =========================================================================================  ===============
