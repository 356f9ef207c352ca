* ============================================================================
* puf_tile.spice   6 by 6 slice of puf_array for the drawn tile
* ============================================================================

.subckt puf_tile vddi vss rst rstd wl0 wl1 wl2 wl3 wlb0 wlb1 wlb2 wlb3 bl0 bl1 bl2 bl3

* Grid rows and columns 0 and 5 are the dummy ring. Instances follow the grid
* row by row with the ring cells in place, as in puf_array, because ngspice
* draws mismatch in netlist order. Ring cells keep rst and rstd at vddi and
* their word line off.

* grid row 0
xd0     vddi vss vddi vddi vss vddi bldl     puf_cell
xd1     vddi vss vddi vddi vss vddi bl0      puf_cell
xd2     vddi vss vddi vddi vss vddi bl1      puf_cell
xd3     vddi vss vddi vddi vss vddi bl2      puf_cell
xd4     vddi vss vddi vddi vss vddi bl3      puf_cell
xd5     vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 1
xd6     vddi vss vddi vddi vss vddi bldl     puf_cell
xc0_0   vddi vss rst  rstd wl0 wlb0 bl0      puf_cell
xc0_1   vddi vss rst  rstd wl0 wlb0 bl1      puf_cell
xc0_2   vddi vss rst  rstd wl0 wlb0 bl2      puf_cell
xc0_3   vddi vss rst  rstd wl0 wlb0 bl3      puf_cell
xd7     vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 2
xd8     vddi vss vddi vddi vss vddi bldl     puf_cell
xc1_0   vddi vss rst  rstd wl1 wlb1 bl0      puf_cell
xc1_1   vddi vss rst  rstd wl1 wlb1 bl1      puf_cell
xc1_2   vddi vss rst  rstd wl1 wlb1 bl2      puf_cell
xc1_3   vddi vss rst  rstd wl1 wlb1 bl3      puf_cell
xd9     vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 3
xd10    vddi vss vddi vddi vss vddi bldl     puf_cell
xc2_0   vddi vss rst  rstd wl2 wlb2 bl0      puf_cell
xc2_1   vddi vss rst  rstd wl2 wlb2 bl1      puf_cell
xc2_2   vddi vss rst  rstd wl2 wlb2 bl2      puf_cell
xc2_3   vddi vss rst  rstd wl2 wlb2 bl3      puf_cell
xd11    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 4
xd12    vddi vss vddi vddi vss vddi bldl     puf_cell
xc3_0   vddi vss rst  rstd wl3 wlb3 bl0      puf_cell
xc3_1   vddi vss rst  rstd wl3 wlb3 bl1      puf_cell
xc3_2   vddi vss rst  rstd wl3 wlb3 bl2      puf_cell
xc3_3   vddi vss rst  rstd wl3 wlb3 bl3      puf_cell
xd13    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 5
xd14    vddi vss vddi vddi vss vddi bldl     puf_cell
xd15    vddi vss vddi vddi vss vddi bl0      puf_cell
xd16    vddi vss vddi vddi vss vddi bl1      puf_cell
xd17    vddi vss vddi vddi vss vddi bl2      puf_cell
xd18    vddi vss vddi vddi vss vddi bl3      puf_cell
xd19    vddi vss vddi vddi vss vddi bldr     puf_cell

.ends puf_tile
